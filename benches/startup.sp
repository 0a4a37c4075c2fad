startup bench: supply ramp, enable rise from a railed state, and a 5 mV electrode offset
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/electrodes.inc
.include $ROOT/benches/phase_gen.inc

* Scenario switches, set by the control section
* ramp: 100 us supply ramp, EN following the supply. enrise: S and OUT start at the supply and O at
* VSS with the circuit enabled, and EN is low for 10 ns before it rises at 100 ns, which resets the
* phase generator. offset: EN rises at 200 us with 5 mV behind the electrodes. The offset case keeps
* the supply up, because a ramp clamps the electrodes through the switch junctions and their 2.4 ms
* time constant would hide the settling being checked.
* S cannot be held at the supply through a long EN low, because DISABLE pulls VCM_REF to VSS and
* the preset and settle wells at VCM_REF then clamp S a diode above it. The enrise case therefore
* keeps EN low only long enough to reset the logic, and prints the levels it starts from.
.param ramp=1 railed=0 offset=0
.param en_high=0 en_fall=10n en_rise=20n en_edge={100u - 20n}

* Supply, EN and DT
vsup vdd 0 pwl(0 {(1 - ramp) * vdd} 100u {vdd})
ven en 0 pwl(0 {en_high * vdd} {en_fall} {en_high * vdd} {en_fall + 5n} 0 {en_rise} 0 {en_rise + en_edge} {vdd})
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

* Start O at VSS, the state that holds OUT high with this output stage
.ic v(xdut.op)=0 v(xdut.on)=0

.control
set num_threads=1
* Write 16 digits, because steps of a few ps late in a run round to repeated times at the default
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xdut.sp) v(xdut.sn) v(xdut.vcm_ref) v(xdut.presetb) v(xdut.settleb)

* Supply ramp with EN high from time zero
echo "startup: supply ramp"
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
let vcm_ref = v(xdut.vcm_ref)
wrdata startup_ramp.dat diff cm vcm_ref

* Measure the VCM_REF steps at the PRESET and SETTLE releases
meas tran t_preset when v(xdut.presetb)=0.8 rise=last
meas tran t_settle when v(xdut.settleb)=0.8 rise=last
let t_before = t_preset - 20n
let t_after = t_preset + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let ramp_vcm_ref_preset_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
let t_before = t_settle - 20n
let t_after = t_settle + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let ramp_vcm_ref_settle_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
print ramp_vcm_ref_preset_step_mv ramp_vcm_ref_settle_step_mv

* Enable pulse from S and OUT at the supply
echo "startup: enable rise from the railed state"
alterparam ramp=0
alterparam railed=1
alterparam en_high=1
alterparam en_fall=90n
alterparam en_rise=100n
alterparam en_edge=5n
reset
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
let vcm_ref = v(xdut.vcm_ref)
wrdata startup_enrise.dat diff cm vcm_ref

* Print the state at the EN rise
meas tran enrise_sp_start_v find v(xdut.sp) at=100n
meas tran enrise_sn_start_v find v(xdut.sn) at=100n
meas tran enrise_outp_start_v find v(out_p) at=100n
meas tran enrise_outn_start_v find v(out_n) at=100n

meas tran t_preset when v(xdut.presetb)=0.8 rise=last
meas tran t_settle when v(xdut.settleb)=0.8 rise=last
let t_before = t_preset - 20n
let t_after = t_preset + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let enrise_vcm_ref_preset_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
let t_before = t_settle - 20n
let t_after = t_settle + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let enrise_vcm_ref_settle_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
print enrise_vcm_ref_preset_step_mv enrise_vcm_ref_settle_step_mv

* Enable rise at 200 us with electrode offset
echo "startup: enable rise with electrode offset"
alterparam railed=0
alterparam offset=1
alterparam en_high=0
alterparam en_fall=10n
alterparam en_rise=200u
alterparam en_edge=10n
reset
tran 200n 4.5m
let diff = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n)) / 2
let vcm_ref = v(xdut.vcm_ref)
wrdata startup_offset.dat diff cm vcm_ref

meas tran t_preset when v(xdut.presetb)=0.8 rise=last
meas tran t_settle when v(xdut.settleb)=0.8 rise=last
let t_before = t_preset - 20n
let t_after = t_preset + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let offset_vcm_ref_preset_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
let t_before = t_settle - 20n
let t_after = t_settle + 300n
meas tran ref_before find v(xdut.vcm_ref) at=$&t_before
meas tran ref_high max v(xdut.vcm_ref) from=$&t_before to=$&t_after
meas tran ref_low min v(xdut.vcm_ref) from=$&t_before to=$&t_after
let rise = ref_high - ref_before
let fall = ref_before - ref_low
let offset_vcm_ref_settle_step_mv = (rise + fall + abs(rise - fall)) / 2 * 1e3
print offset_vcm_ref_preset_step_mv offset_vcm_ref_settle_step_mv
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
