psrr bench: 50 Hz on the supply with a 500 Hz differential tone, chopping at DT = 3
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Supply with 100 mVpp at 50 Hz
* The bench current keeps its own fixed supply, so only the VDD pin is disturbed. The phase
* generator's bridges also stay at the corner's {vdd}, and the clock buffers take the swing.
vsup vdd 0 sin({vdd} 50m 50 0 0 0)

* Static pins
ven en 0 {vdd}
vdt1 dt1 0 {vdd}
vdt0 dt0 0 {vdd}

* Clock straight into the logic
vphase_control phase_control 0 0
aphase_clock phase_control phase_clk phase_oscillator
.model phase_oscillator d_osc cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* 500 Hz, 1 mVpp differential on a steady 0.9 V common mode
vsig_p src_p 0 sin(0.9 0.25m 500 0 0 0)
vsig_n src_n 0 sin(0.9 0.25m 500 0 0 180)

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
save v(src_p) v(src_n) v(vdd) v(out_p) v(out_n)
tran 400n 21.8m
let vin = v(src_p) - v(src_n)
let vsup = v(vdd)
let vout = v(out_p) - v(out_n)
let vout_cm = (v(out_p) + v(out_n)) / 2

* Write 16 digits, because steps of a few ps near 20 ms round to repeated times at the default
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vin vsup vout vout_cm
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
