chload held bench: chopping at DT = 3 with the load chopper held in one phase
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Phase of the held load chopper, 1 or 2
.param load_phase=1

* Front end with the load chopper's gates brought out
* The wiring repeats frontend.spice, except that PHO1B and PHO2B of the first stage come from the
* ports pho1b_held and pho2b_held. The buffers still drive their own PHO1B and PHO2B nets.
.subckt frontend_chload IN_P IN_N OUT_P OUT_N IBIAS EN READY PH1_PIN PH2_PIN P1N P2 PO1N SETTLEN PRESETN
+ PHO1B_HELD PHO2B_HELD VDD VSS
xcore IN_P IN_N SP SN YP YN OUT_P OUT_N OP ON PH1 PH1B PH2 PH2B PHF1 PHF1B PHF2 PHF2B
+ PHO1 PHO2 PHO1B_HELD PHO2B_HELD NS BP BPC BNC CMC VDD VSS core
xpres SP SN YP YN SETTLE SETTLEB PRESETB VCM_REF BP VDD VSS pseudo_res
xsecond OP ON OUT_P OUT_N VCM_REF NB BP CMC ENABLE DISABLE VDD VSS second_stage
xbias IBIAS EN VCM_REF READY NB NS BP BPC BNC ENABLE DISABLE VDD VSS bias
xclk P1N P2 PO1N SETTLEN PRESETN PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B PHF1 PHF1B PHF2 PHF2B
+ SETTLE SETTLEB PRESETB PH1_PIN PH2_PIN VDD VSS clock_buffers
.ends

* Supply and static pins
vsup vdd 0 {vdd}
ven en 0 {vdd}
vdt1 dt1 0 {vdd}
vdt0 dt0 0 {vdd}

* Hold the load chopper, gates active low
vpho1b pho1b_held 0 {vdd * (load_phase - 1)}
vpho2b pho2b_held 0 {vdd * (2 - load_phase)}

* Clock straight into the logic
vphase_control phase_control 0 0
aphase_clock phase_control phase_clk phase_oscillator
.model phase_oscillator d_osc cntl_array=[-1 1] freq_array=[2.56e6 2.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* 500 Hz, 1 mVpp differential behind the electrodes
vsig_p src_p 0 sin(0.9 0.25m 500 0 0 0)
vsig_n src_n 0 sin(0.9 0.25m 500 0 0 180)

xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
cload_p out_p 0 10p
cload_n out_n 0 10p
xdut in_p in_n out_p out_n ibias en ready ph1_pin ph2_pin p1n p2 po1n settlen presetn
+ pho1b_held pho2b_held vdd 0 frontend_chload
cpin1 ph1_pin 0 2p
cpin2 ph2_pin 0 2p

.control
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) vsup#branch v(vdd) v(xdut.sp) v(xdut.sn) v(xdut.vcm_ref)
tran 200n 4.05m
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
wrdata chload.dat vin vout vout_cm ivdd vsup vs_diff vs_cm vcm_ref
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
