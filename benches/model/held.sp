model held: OTA response, summing-node load and offsets with the choppers held
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}

* Electrodes at 0.9 V, 1 V differential AC
vcm src_n 0 0.9
vdiff src_p src_n dc 0 ac 1
xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p

* Held phase, SETTLE and PRESET off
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

* Hold S at DC only, as the noise bench does: common mode at VCM_REF and differential at Y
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
option numdgt=10
set wr_singlescale
set wr_vecnames

* Output offset in each held phase, unity gain at DC through the hold, and VCM_REF against VDD/2
op
let out_a = v(out_p) - v(out_n)
echo "out_offset_a_v = $&out_a"
let vcm_ref_error_a_mv = 1000 * abs(v(xdut.vcm_ref) - v(vdd) / 2)
echo "vcm_ref_error_a_mv = $&vcm_ref_error_a_mv"
alterparam phase_two=1
reset
op
let out_b = v(out_p) - v(out_n)
echo "out_offset_b_v = $&out_b"
let vcm_ref_error_b_mv = 1000 * abs(v(xdut.vcm_ref) - v(vdd) / 2)
echo "vcm_ref_error_b_mv = $&vcm_ref_error_b_mv"

* OTA response and the summing-node balance, phase 1
alterparam phase_two=0
reset
ac dec 10 0.01 10meg
let vs = v(xdut.sp) - v(xdut.sn)
let va = v(xdut.xcore.ap) - v(xdut.xcore.an)
let vy = v(xdut.yp) - v(xdut.yn)
let vo = v(out_p) - v(out_n)
let ota_re = real(vo / vs)
let ota_im = imag(vo / vs)
let balance_re = real((va - vs) / vs)
let balance_im = imag((va - vs) / vs)
let feedback_re = real((vy - vs) / vs)
let feedback_im = imag((vy - vs) / vs)
wrdata held_ac.txt ota_re ota_im balance_re balance_im feedback_re feedback_im
.endc
.end
