chop bench: whole front end chopping at DT = 3
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Dead-time code and DC electrode offset
.param dt=3 electrode_offset=0

* Supply and static pins
vsup vdd 0 {vdd}
ven en 0 {vdd}
vdt1 dt1 0 {vdd * floor(dt / 2)}
vdt0 dt0 0 {vdd * (dt - 2 * floor(dt / 2))}

* Clock straight into the logic
* CLK feeds only the phase generator, so a digital source serves; an analog clock with
* real edges costs about twenty times the time points and is exercised in the phases bench.
vphase_control phase_control 0 0
aphase_clock phase_control phase_clk phase_oscillator
.model phase_oscillator d_osc cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* 500 Hz, 1 mVpp differential behind the electrodes, on the electrode offset
vsig_p src_p 0 sin({0.9 + electrode_offset / 2} 0.25m 500 0 0 0)
vsig_n src_n 0 sin({0.9 - electrode_offset / 2} 0.25m 500 0 0 180)

xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p
xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ vdd 0 frontend
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p

.control
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) vsup#branch v(vdd) v(xdut.sp) v(xdut.sn) v(xdut.vcm_ref)
save v(xdut.ph1) v(xdut.pho1) v(xdut.settle)
tran 200n 4.05m
* Show the parked state at the operating point
let parked_ph1_v = v(xdut.ph1)[0]
let parked_pho1_v = v(xdut.pho1)[0]
let parked_settle_v = v(xdut.settle)[0]
print parked_ph1_v parked_pho1_v parked_settle_v

let vin = v(src_p) - v(src_n)
let vout = v(out_p) - v(out_n)
let vout_cm = (v(out_p) + v(out_n)) / 2
let ivdd = vsup#branch
let vsup = v(vdd)
let vs_diff = v(xdut.sp) - v(xdut.sn)
let vs_cm = (v(xdut.sp) + v(xdut.sn)) / 2
let vcm_ref = v(xdut.vcm_ref)
* Write 16 digits, because steps of a few ps late in a run round to repeated times at the default
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata chop.dat vin vout vout_cm ivdd vsup vs_diff vs_cm vcm_ref
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
