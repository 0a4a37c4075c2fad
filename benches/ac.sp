ac bench: loop gains and bandwidth with the choppers held
.include $ROOT/benches/electrodes.inc

* Front end wired with loop-break sources
* The wiring repeats frontend.spice, with a series source between each output and CHfb (differential
* loop) and between the CMFB output and the first-stage loads (common-mode loop).
.subckt held in_p in_n out_p out_n ibias p1n p2 po1n settlen presetn vdd vss dm=0 cm=0
xchin in_p in_n ap an ph1 ph1b ph2 ph2b vdd vss chopper_in
xcaps ap an sp sn yp yn vss cap_array
xchfb out_pf out_nf yp yn phf1 phf1b phf2 phf2b vdd vss chopper_fb
xpres sp sn yp yn settle settleb presetb vcm_ref vdd vss pseudo_res
xfirst sp sn fp fn cp cn op on pho1b pho2b nb bp bpc bnc cmcf vdd vss first_stage
xchout fp fn cp cn pho1 pho2 vss chopper_out
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd vss second_stage
xbias ibias vdd vcm_ref ready nb bp bpc bnc enable disable vdd vss bias
xclk p1n p2 po1n settlen presetn ph1 ph1b ph2 ph2b pho1 pho1b pho2 pho2b phf1 phf1b phf2 phf2b
+ settle settleb presetb ph1_pin ph2_pin vdd vss clock_buffers
cpin1 ph1_pin vss 2p
cpin2 ph2_pin vss 2p
vbreak_p out_pf out_p dc 0 ac {dm}
vbreak_n out_nf out_n dc 0 ac {dm} 180
vbreak_cm cmcf cmc dc 0 ac {cm}
.ends

* Supply and phase levels
vsup vdd 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0

* Electrodes at 0.9 V, 1 V differential AC for the closed-loop runs
vsrc_p src_p 0 dc 0.9 ac 0.5
vsrc_n src_n 0 dc 0.9 ac 0.5 180
vquiet quiet 0 0.9

* Phase A is phase 1 (PH1, PHO1), phase B is phase 2; SETTLE low unless named
.subckt corner_set src_p src_n vdd lo hi p1n p2 po1n settlen dm=0 cm=0
xel src_p src_n in_p in_n electrodes
xib ibias bench_current
cl1 out_p lo 10p
cl2 out_n lo 10p
xh in_p in_n out_p out_n ibias p1n p2 po1n settlen hi vdd lo held dm={dm} cm={cm}
.ends

xdm_a quiet quiet vdd lo hi lo lo lo hi corner_set dm=0.5
xdm_b quiet quiet vdd lo hi hi hi hi hi corner_set dm=0.5
xcm_a quiet quiet vdd lo hi lo lo lo hi corner_set cm=1
xcm_b quiet quiet vdd lo hi hi hi hi hi corner_set cm=1
xdm_as quiet quiet vdd lo hi lo lo lo lo corner_set dm=0.5
xdm_bs quiet quiet vdd lo hi hi hi hi lo corner_set dm=0.5
xcm_as quiet quiet vdd lo hi lo lo lo lo corner_set cm=1
xcm_bs quiet quiet vdd lo hi hi hi hi lo corner_set cm=1
xcl_a src_p src_n vdd lo hi lo lo lo hi corner_set
xcl_b src_p src_n vdd lo hi hi hi hi hi corner_set

.control
set num_threads=1
op
let tail_vsd_mv = 1000 * (v(vdd) - v(xcl_a.xh.xfirst.ts))
let s_cm_mv = 500 * (v(xcl_a.xh.sp) + v(xcl_a.xh.sn))
let vcm_ref_mv = 1000 * v(xcl_a.xh.vcm_ref)
let s_cm_minus_vcm_ref_mv = s_cm_mv - vcm_ref_mv
let out_cm_mv = 500 * (v(xcl_a.out_p) + v(xcl_a.out_n))
print tail_vsd_mv s_cm_mv vcm_ref_mv s_cm_minus_vcm_ref_mv out_cm_mv

ac dec 40 1 100meg

* Define loop gains as minus return over forward
let lg_dm_a = -(v(xdm_a.out_p) - v(xdm_a.out_n)) / (v(xdm_a.xh.out_pf) - v(xdm_a.xh.out_nf))
let lg_dm_b = -(v(xdm_b.out_p) - v(xdm_b.out_n)) / (v(xdm_b.xh.out_pf) - v(xdm_b.xh.out_nf))
let lg_dm_as = -(v(xdm_as.out_p) - v(xdm_as.out_n)) / (v(xdm_as.xh.out_pf) - v(xdm_as.xh.out_nf))
let lg_dm_bs = -(v(xdm_bs.out_p) - v(xdm_bs.out_n)) / (v(xdm_bs.xh.out_pf) - v(xdm_bs.xh.out_nf))
let lg_cm_a = -v(xcm_a.xh.cmc) / v(xcm_a.xh.cmcf)
let lg_cm_b = -v(xcm_b.xh.cmc) / v(xcm_b.xh.cmcf)
let lg_cm_as = -v(xcm_as.xh.cmc) / v(xcm_as.xh.cmcf)
let lg_cm_bs = -v(xcm_bs.xh.cmc) / v(xcm_bs.xh.cmcf)

* Take phase margin at the first unity crossing
foreach loop lg_dm_a lg_dm_b lg_dm_as lg_dm_bs lg_cm_a lg_cm_b lg_cm_as lg_cm_bs
  unlet ugf_hz phase_at dc_db
  let mag_db = db($loop)
  let phase_deg = 180 / pi * cph($loop)
  meas ac ugf_hz when mag_db=0 fall=1
  meas ac phase_at find phase_deg at=ugf_hz
  meas ac dc_db find mag_db at=10
  let pm = 180 + phase_at
  let {$loop}_pm = pm
  let {$loop}_ugf = ugf_hz
  let {$loop}_dc = dc_db
end
let pm_dm_a_deg = lg_dm_a_pm
let pm_dm_b_deg = lg_dm_b_pm
let pm_cm_a_deg = lg_cm_a_pm
let pm_cm_b_deg = lg_cm_b_pm
let pm_dm_settle_deg = min(lg_dm_as_pm, lg_dm_bs_pm)
let pm_cm_settle_deg = min(lg_cm_as_pm, lg_cm_bs_pm)
let ugf_dm_a_khz = lg_dm_a_ugf / 1000
let ugf_cm_a_khz = lg_cm_a_ugf / 1000
let loop_gain_dm_a_db = lg_dm_a_dc
print pm_dm_a_deg pm_dm_b_deg pm_cm_a_deg pm_cm_b_deg pm_dm_settle_deg pm_cm_settle_deg
print ugf_dm_a_khz ugf_cm_a_khz loop_gain_dm_a_db

* Closed-loop bandwidth from the 500 Hz gain, worse held phase
let gain_a_db = db(v(xcl_a.out_p) - v(xcl_a.out_n))
let gain_b_db = db(v(xcl_b.out_p) - v(xcl_b.out_n))
meas ac ref_a find gain_a_db at=500
meas ac ref_b find gain_b_db at=500
let edge_a = ref_a - 3
let edge_b = ref_b - 3
meas ac bw_a when gain_a_db=edge_a fall=last
meas ac bw_b when gain_b_db=edge_b fall=last
let bw_khz = min(bw_a, bw_b) / 1000
let gain_500_a_db = ref_a
let gain_500_b_db = ref_b
print bw_khz gain_500_a_db gain_500_b_db
set wr_singlescale
set wr_vecnames
wrdata ac_gain.dat gain_a_db gain_b_db
.endc
.end
