startup bench: supply ramp, enable rise from a railed state, and a 5 mV electrode offset
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Scenario switches, set by the control section
* ramp: 100 us supply ramp, EN strapped to the supply; enrise: EN rises at 200 us with S and OUT
* starting at the supply; offset: EN rises at 200 us with 5 mV behind the electrodes. The offset
* case keeps the supply up, because a ramp clamps the electrodes through the switch junctions and
* their 2.4 ms time constant would hide the settling being checked.
.param ramp=1 railed=0 offset=0

* Supply, EN and DT
vsup vdd 0 pwl(0 {(1 - ramp) * vdd} 100u {vdd})
ven en 0 pwl(0 0 100u {ramp * vdd} 200u {ramp * vdd} 200.01u {vdd})
vdt1 dt1 vdd 0
vdt0 dt0 vdd 0

* Clock straight into the logic, as in the chop bench
vphase_control phase_control 0 0
aphase_clock phase_control phase_clk phase_oscillator
.model phase_oscillator d_osc cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* Electrodes at 0.9 V, or 5 mV apart
vsrc_p src_p 0 {0.9 + offset * 2.5m}
vsrc_n src_n 0 {0.9 - offset * 2.5m}
xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p

xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ vdd 0 frontend
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p
.ic v(xdut.sp)={railed * vdd} v(xdut.sn)={railed * vdd} v(out_p)={railed * vdd} v(out_n)={railed * vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)

* Supply ramp with EN high from time zero
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
wrdata startup_ramp.dat diff cm

* Enable rise from the railed state
alterparam ramp=0
alterparam railed=1
reset
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
wrdata startup_enrise.dat diff cm

* Enable rise with electrode offset
alterparam railed=0
alterparam offset=1
reset
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
wrdata startup_offset.dat diff cm
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
