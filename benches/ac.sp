ac bench: loop gains and bandwidth with the choppers held
.include $ROOT/benches/electrodes.inc

* Front end wired with loop-break sources
* The wiring repeats frontend.spice, with a series source between each output and CHfb (differential
* loop) and between the CMFB output and the first-stage loads (common-mode loop). The common-mode
* break is a voltage injection alone: near the crossover the CMFB drive's impedance at CMC is not
* small against the load gates, so this reads the common-mode loop's phase margin high.
.subckt held in_p in_n out_p out_n ibias p1n p2 po1n settlen presetn vdd vss dm=0 cm=0
xcore in_p in_n sp sn yp yn out_pf out_nf op on ph1 ph1b ph2 ph2b phf1 phf1b phf2 phf2b
+ pho1 pho2 pho1b pho2b ns bp bpc bnc cmcf vdd vss core
xpres sp sn yp yn settle settleb presetb vcm_ref bp vdd vss pseudo_res
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd vss second_stage
xbias ibias vdd vcm_ref ready nb ns bp bpc bnc enable disable vdd vss bias
xclk p1n p2 po1n settlen presetn ph1 ph1b ph2 ph2b pho1 pho1b pho2 pho2b phf1 phf1b phf2 phf2b
+ settle settleb presetb ph1_pin ph2_pin vdd vss clock_buffers
cpin1 ph1_pin vss 2p
cpin2 ph2_pin vss 2p
vbreak_p out_pf out_p dc 0 ac {dm}
vbreak_n out_nf out_n dc 0 ac {dm} 180
vbreak_cm cmcf cmc dc 0 ac {cm}

* Hold S at DC only: common mode at VCM_REF, where SETTLE leaves it, and differential at Y, as the
* pseudo-resistors would. With SETTLE and PRESET off, S sees less than gmin, so the operating point
* otherwise falls back to a transient one that leaves S up to 88 mV off. The 1e12 H chokes cut the
* hold below 1e-15 S from 1 Hz up, and every part of it is noiseless.
bhold_p hold_p_error 0 v = v(vcm_ref) + (v(yp) - v(yn)) / 2 - v(sp)
bhold_n hold_n_error 0 v = v(vcm_ref) - (v(yp) - v(yn)) / 2 - v(sn)
lhold_p hold_p_error hold_p 1e12
lhold_n hold_n_error hold_n 1e12
ghold_p hold_p 0 hold_p 0 1
ghold_n hold_n 0 hold_n 0 1
gdrive_p 0 sp hold_p 0 1m
gdrive_n 0 sn hold_n 0 1m
.ends

* Allow more Newton iterations, because the nA settle bias needs more than 100 with SETTLE high,
* and at slow_cold the held phase with SETTLE low needed more than 500. Without them ngspice falls
* back to a transient operating point, which leaves VCM_REF hundreds of mV low.
.option itl1=2000

* Held phase, SETTLE and stimulus of the present run, set by alterparam
.param phase_b=0 settle=0 dm=0 cm=0 closed=0

* Supply and phase levels
vsup vdd 0 {vdd}
vp1n p1n 0 {phase_b * vdd}
vp2 p2 0 {phase_b * vdd}
vpo1n po1n 0 {phase_b * vdd}
vsettlen settlen 0 {(1 - settle) * vdd}
vpresetn presetn 0 {vdd}

* Electrodes at 0.9 V, 1 V differential AC for the closed-loop runs
vsrc_p src_p 0 dc 0.9 ac {closed / 2}
vsrc_n src_n 0 dc 0.9 ac {closed / 2} 180
xel src_p src_n in_p in_n electrodes
xib ibias bench_current
cl1 out_p 0 10p
cl2 out_n 0 10p
xh in_p in_n out_p out_n ibias p1n p2 po1n settlen presetn vdd 0 held dm={dm} cm={cm}

* Settle resistance probe with its own bias, SETTLE high, S driven at VCM_REF
xprobe_ib probe_ibias bench_current
xprobe_bias probe_ibias vdd probe_vcm probe_ready probe_nb probe_ns probe_bp probe_bpc probe_bnc
+ probe_enable probe_disable vdd 0 bias
xprobe_pres probe_sp probe_sn probe_vcm probe_vcm vdd 0 vdd probe_vcm probe_bp vdd 0 pseudo_res
eprobe_p probe_sp_dc 0 probe_vcm 0 1
eprobe_n probe_sn 0 probe_vcm 0 1
vprobe probe_sp probe_sp_dc dc 0 ac 1

.control
set num_threads=1

* Runs: loop kind 0 differential, 1 common mode, 2 closed loop
compose run_phase values 0 1 0 1 0 1 0 1 0 1
compose run_settle values 0 0 0 0 1 1 1 1 0 0
compose run_kind values 0 0 1 1 0 0 1 1 2 2
let pm = vector(8)
let ugf_hz = vector(8)
let peak = vector(8)
let gain_10hz_db = vector(8)
let tail_vsd = vector(2)
let s_offset = vector(2)
let out_offset = vector(2)
let bw_hz = vector(2)
let gain_500 = vector(2)
let settle_res = 0
let vcm_ref_error = vector(10)
let run = 0

while run < 10
  let phase_now = run_phase[run]
  let settle_now = run_settle[run]
  let kind_now = run_kind[run]
  let dm_now = 0.5 * (kind_now = 0)
  let cm_now = 1 * (kind_now = 1)
  let closed_now = 1 * (kind_now = 2)
  alterparam phase_b = $&phase_now
  alterparam settle = $&settle_now
  alterparam dm = $&dm_now
  alterparam cm = $&cm_now
  alterparam closed = $&closed_now
  reset
  echo "ac: run $&run, phase $&phase_now, settle $&settle_now, kind $&kind_now"

  * Record VCM_REF of the loop and of the probe against VDD/2 at every operating point
  op
  let half_vdd = v(vdd) / 2
  let const.vcm_ref_error[run] = 1000 * max(abs(v(xh.vcm_ref) - half_vdd), abs(v(probe_vcm) - half_vdd))
  if kind_now = 2
    let index = run - 8
    * The tail is read by its name in the extracted core, so this bench needs the drawn core
    let const.tail_vsd[index] = 1000 * (v(vdd) - v(xh.xcore.xfirst_ts))
    let const.s_offset[index] = 1000 * ((v(xh.sp) + v(xh.sn)) / 2 - v(xh.vcm_ref))
    let const.out_offset[index] = 1000 * ((v(out_p) + v(out_n)) / 2 - v(xh.vcm_ref))
  end

  ac dec 40 1 100meg
  set ac_plot = $curplot
  if run = 0
    let const.settle_res = mag((v(probe_sp) - v(probe_vcm)) / vprobe#branch)[0]
  end

  * Define loop gains as minus return over forward
  if kind_now < 2
    if kind_now = 0
      let loop = -(v(out_p) - v(out_n)) / (v(xh.out_pf) - v(xh.out_nf))
    else
      let loop = -v(xh.cmc) / v(xh.cmcf)
    end
    let mag_db = db(loop)
    let phase_deg = 180 / pi * cph(loop)

    * Read the plateau from the phase peak up to the feedthrough notch near 1 MHz. At fast_hot the
    * pseudo-resistors take over from Cfb below about 5 Hz, and the loop gain rising there must not
    * pass for the SETTLE plateau. Above the notch the phase of the feedthrough would win the search.
    let hz = real(frequency)
    let loop_mag = mag(loop)
    let notch_hz = vecmax(hz * (loop_mag le vecmin(loop_mag)))
    let below_notch = hz lt notch_hz
    let phase_below = phase_deg * below_notch - 1000 * (1 - below_notch)
    let phase_peak_hz = vecmax(hz * (phase_below ge vecmax(phase_below)))

    * Take phase margin at the first unity crossing
    meas ac ugf when mag_db=0 fall=1
    meas ac phase_at find phase_deg at=ugf
    meas ac dc_db find mag_db at=10
    let const.pm[run] = 180 + phase_at
    let const.ugf_hz[run] = ugf
    let const.peak[run] = vecmax(loop_mag * (hz ge phase_peak_hz) * below_notch)
    let const.gain_10hz_db[run] = dc_db
  else
    * Closed-loop bandwidth from the 500 Hz gain
    let index = run - 8
    let gain_db = db(v(out_p) - v(out_n))
    meas ac ref find gain_db at=500
    let edge = ref - 3
    meas ac bw when gain_db=edge fall=last
    let const.gain_500[index] = ref
    let const.bw_hz[index] = bw
    if run = 8
      set closed_a_plot = $ac_plot
    else
      let gain_a_db = {$closed_a_plot}.gain_db
      let gain_b_db = gain_db
      set wr_singlescale
      set wr_vecnames
      wrdata ac_gain.dat gain_a_db gain_b_db
    end
  end
  setplot const
  let run = run + 1
end

* Report
let pm_dm_a_deg = pm[0]
let pm_dm_b_deg = pm[1]
let pm_cm_a_deg = pm[2]
let pm_cm_b_deg = pm[3]
let pm_dm_settle_deg = min(pm[4], pm[5])
let pm_cm_settle_deg = min(pm[6], pm[7])
let ugf_dm_a_khz = ugf_hz[0] / 1000
let ugf_cm_a_khz = ugf_hz[2] / 1000
let loop_gain_dm_a_db = gain_10hz_db[0]
print pm_dm_a_deg pm_dm_b_deg pm_cm_a_deg pm_cm_b_deg pm_dm_settle_deg pm_cm_settle_deg
print ugf_dm_a_khz ugf_cm_a_khz loop_gain_dm_a_db

* SETTLE loops must reach above unity, or their crossing is a tangent
let settle_plateau_dm_a = peak[4]
let settle_plateau_dm_b = peak[5]
let settle_plateau = min(min(peak[4], peak[5]), min(peak[6], peak[7]))
let settle_res_mohm = settle_res / 1e6
print settle_plateau_dm_a settle_plateau_dm_b settle_plateau settle_res_mohm

* Operating point, worse held phase
let tail_vsd_a_mv = tail_vsd[0]
let tail_vsd_b_mv = tail_vsd[1]
let tail_vsd_mv = min(tail_vsd[0], tail_vsd[1])
let s_cm_minus_vcm_ref_a_mv = s_offset[0]
let s_cm_minus_vcm_ref_b_mv = s_offset[1]
if abs(s_offset[0]) > abs(s_offset[1])
  let s_cm_minus_vcm_ref_mv = s_offset[0]
else
  let s_cm_minus_vcm_ref_mv = s_offset[1]
end
let out_cm_minus_vcm_ref_mv = out_offset[0]
print tail_vsd_a_mv tail_vsd_b_mv tail_vsd_mv
print s_cm_minus_vcm_ref_a_mv s_cm_minus_vcm_ref_b_mv s_cm_minus_vcm_ref_mv out_cm_minus_vcm_ref_mv

* VCM_REF against VDD/2, worst operating point. S follows VCM_REF through the hold, so only this
* shows a VCM_REF left low by a transient operating point.
let vcm_ref_error_mv = vecmax(vcm_ref_error)
print vcm_ref_error_mv

* Closed-loop bandwidth, worse held phase
let bw_khz = min(bw_hz[0], bw_hz[1]) / 1000
let gain_500_a_db = gain_500[0]
let gain_500_b_db = gain_500[1]
print bw_khz gain_500_a_db gain_500_b_db
.endc
.end
