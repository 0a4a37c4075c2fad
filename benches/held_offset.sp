held offset bench: output offset with the choppers held in each phase
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc

* Supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* Clock-buffer inputs, phase A first, SETTLE and PRESET off
vp1n p1n 0 0
vp2 p2 0 0
vpo1n po1n 0 0
vsettlen settlen 0 {vdd}
vpresetn presetn 0 {vdd}

* Both electrodes at 0.9 V
vquiet quiet 0 0.9
xelectrodes quiet quiet in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p
xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ vdd 0 frontend
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p

.control
set num_threads=1

* Phase A
op
let out_offset_a_mv = 1000 * (v(out_p) - v(out_n))
let s_offset_a_mv = 1000 * (v(xdut.sp) - v(xdut.sn))
let out_cm_a_mv = 500 * (v(out_p) + v(out_n))
print out_offset_a_mv s_offset_a_mv out_cm_a_mv

* Phase B, same sample
* The sources are altered rather than re-parsed, so the mismatch draw stays that of phase A.
let high = v(vdd)
alter vp1n dc = high
alter vp2 dc = high
alter vpo1n dc = high
op
let out_offset_b_mv = 1000 * (v(out_p) - v(out_n))
let s_offset_b_mv = 1000 * (v(xdut.sp) - v(xdut.sn))
let out_cm_b_mv = 500 * (v(out_p) + v(out_n))
print out_offset_b_mv s_offset_b_mv out_cm_b_mv
.endc
.end
