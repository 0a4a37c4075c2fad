standby bench: supply current with EN low and the clock running
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Supply and static pins
vsup vdd 0 {vdd}
.param enabled=0
ven en 0 {enabled * vdd}
vdt1 dt1 0 {vdd}
vdt0 dt0 0 {vdd}

* Clock straight into the logic
vphase_control phase_control 0 0
aphase_clock phase_control phase_clk phase_oscillator
.model phase_oscillator d_osc cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* Electrodes at a steady 0.9 V
vsig_p src_p 0 0.9
vsig_n src_n 0 0.9

* Bench current from a PMOS mirror on its own supply at the corner's VDD, through an ammeter
* The ideal source of the other benches would force its 5 uA into the pin at any level, while a
* mirror stops at its supply. The pin is pulled to VDD when disabled, so only such a source shows
* the current that really flows.
vbench_supply bench_supply 0 {vdd}
ibench_reference bench_gate 0 5u
xbench_diode bench_gate bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbench_mirror bench_out bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias bench_out ibias 0

xelectrodes src_p src_n in_p in_n electrodes
cload_p out_p 0 10p
cload_n out_n 0 10p
xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ vdd 0 frontend
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p

.control
set num_threads=1
save vsup#branch vibias#branch v(ibias) v(out_p) v(out_n) v(ready) v(ph1_pin) v(ph2_pin)

* Average over the second half to skip any start from a transient operating point
tran 100n 200u
meas tran supply_average avg vsup#branch from=100u to=200u
meas tran supply_early avg vsup#branch from=100u to=150u
meas tran supply_late avg vsup#branch from=150u to=200u
meas tran ibias_average avg vibias#branch from=100u to=200u
meas tran ibias_v avg v(ibias) from=100u to=200u
meas tran out_p_v avg v(out_p) from=100u to=200u
meas tran out_n_v avg v(out_n) from=100u to=200u
meas tran ready_v avg v(ready) from=100u to=200u
meas tran ph1_v avg v(ph1_pin) from=100u to=200u
meas tran ph2_v avg v(ph2_pin) from=100u to=200u
let standby_na = -supply_average * 1e9
let standby_drift_na = (supply_early - supply_late) * 1e9
let ibias_na = ibias_average * 1e9
print standby_na standby_drift_na ibias_na ibias_v out_p_v out_n_v ready_v ph1_v ph2_v

* Check the same source with EN high, where the pin must sink the bench current
alterparam enabled=1
reset
tran 100n 40u
meas tran ibias_enabled avg vibias#branch from=20u to=40u
let ibias_enabled_na = ibias_enabled * 1e9
print ibias_enabled_na
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
