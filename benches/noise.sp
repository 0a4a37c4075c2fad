noise bench: .noise in each held phase for the chopped estimate
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc

* Supply and static pins
vsup vdd 0 {vdd}
ven en 0 {vdd}

* Differential source behind the electrodes
vcm src_n 0 0.9
vdiff src_p src_n dc 0 ac 1
xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p

* Clock-buffer inputs held in phase 1, SETTLE and PRESET off
.param phase_two=0
vp1n p1n 0 {phase_two * vdd}
vp2 p2 0 {phase_two * vdd}
vpo1n po1n 0 {phase_two * vdd}
vsettlen settlen 0 {vdd}
vpresetn presetn 0 {vdd}

xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ vdd 0 frontend
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p

* Hold S at DC only: common mode at VCM_REF, where SETTLE leaves it, and differential at Y, as the
* pseudo-resistors would. With SETTLE and PRESET off, S sees less than gmin and its level is
* otherwise left to junction leakage. The 1e13 H chokes cut the hold below 1e-15 S from 0.1 Hz up,
* and every part of it is noiseless.
bhold_p hold_p_error 0 v = v(xdut.vcm_ref) + (v(xdut.yp) - v(xdut.yn)) / 2 - v(xdut.sp)
bhold_n hold_n_error 0 v = v(xdut.vcm_ref) - (v(xdut.yp) - v(xdut.yn)) / 2 - v(xdut.sn)
lhold_p hold_p_error hold_p 1e13
lhold_n hold_n_error hold_n 1e13
ghold_p hold_p 0 hold_p 0 1
ghold_n hold_n 0 hold_n 0 1
gdrive_p 0 xdut.sp hold_p 0 1m
gdrive_n 0 xdut.sn hold_n 0 1m

* Allow more Newton iterations for the nA bias currents, as the ac bench does, so that ngspice does
* not fall back to a transient operating point
.option itl1=2000

.control
set num_threads=1
option numdgt=7
set wr_singlescale
set wr_vecnames

* Operating point in phase 1
echo "noise: operating point in phase 1"
op
* The tail is read by its name in the extracted core, so this bench needs the drawn core
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xcore.xfirst_ts))
let s_cm_minus_vcm_ref_mv = 1000 * ((v(xdut.sp) + v(xdut.sn)) / 2 - v(xdut.vcm_ref))
let out_cm_minus_vcm_ref_mv = 1000 * ((v(out_p) + v(out_n)) / 2 - v(xdut.vcm_ref))
let vcm_ref_error_a_mv = 1000 * abs(v(xdut.vcm_ref) - v(vdd) / 2)
print tail_vsd_mv s_cm_minus_vcm_ref_mv out_cm_minus_vcm_ref_mv vcm_ref_error_a_mv

* Phase 1
echo "noise: phase 1"
noise v(out_p,out_n) vdiff dec 20 0.1 1meg 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
wrdata noise_phase1.txt all

* Operating point in phase 2
echo "noise: operating point in phase 2"
alterparam phase_two=1
reset
op
let vcm_ref_error_b_mv = 1000 * abs(v(xdut.vcm_ref) - v(vdd) / 2)
print vcm_ref_error_b_mv

* VCM_REF against VDD/2, worse phase. S follows VCM_REF through the hold, so only this shows a
* VCM_REF left low by a transient operating point.
let vcm_ref_error_mv = max(op1.vcm_ref_error_a_mv, vcm_ref_error_b_mv)
print vcm_ref_error_mv

* Phase 2
echo "noise: phase 2"
noise v(out_p,out_n) vdiff dec 20 0.1 1meg 1
setplot noise3
let gain = onoise_spectrum / inoise_spectrum
wrdata noise_phase2.txt all
.endc
.end
