model blocks: capacitor array in the core, Miller capacitors and pseudo-resistors
.include $ROOT/benches/electrodes.inc
.include miller.inc

vsup vdd 0 {vdd}

* Capacitor array inside the core, one differential drive at a time, S held at AC ground by its sources
* CHin is held straight, so that IN drives A through its gates, and CHfb is held open.
.param drive_a=0 drive_y=0
xcore inp inn sp sn yp yn outp outn core_op core_op 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd vdd 0 probe_ns probe_bp probe_bpc probe_bnc core_cmc vdd 0 core
vcore_op core_op 0 0.7
vcore_cmc core_cmc 0 {vdd - 0.7}
vinp inp 0 dc {vdd / 2} ac {drive_a / 2}
vinn inn 0 dc {vdd / 2} ac {drive_a / 2} 180
vyp yp 0 dc {vdd / 2} ac {drive_y / 2}
vyn yn 0 dc {vdd / 2} ac {drive_y / 2} 180
vsp sp 0 dc {vdd / 2}
vsn sn 0 dc {vdd / 2}
voutp outp 0 {vdd / 2}
voutn outn 0 {vdd / 2}

* Miller capacitor of one side, as the second stage's netlist has it
xmiller miller_top 0 miller
vmiller miller_top 0 dc 0 ac 1

* Pseudo-resistors with their own bias: SETTLE low, SETTLE high, PRESET on
xprobe_ib probe_ibias bench_current
xprobe_bias probe_ibias vdd probe_vcm probe_ready probe_nb probe_ns probe_bp probe_bpc probe_bnc
+ probe_enable probe_disable vdd 0 bias
xpseudo pseudo_sp pseudo_sn probe_vcm probe_vcm 0 vdd vdd probe_vcm probe_bp vdd 0 pseudo_res
xsettle settle_sp settle_sn probe_vcm probe_vcm vdd 0 vdd probe_vcm probe_bp vdd 0 pseudo_res
xpreset preset_sp preset_sn probe_vcm probe_vcm 0 vdd 0 probe_vcm probe_bp vdd 0 pseudo_res
epseudo pseudo_dc 0 probe_vcm 0 1
esettle settle_dc 0 probe_vcm 0 1
epreset preset_dc 0 probe_vcm 0 1
vpseudo pseudo_sp pseudo_dc dc 0 ac 1
vsettle settle_sp settle_dc dc 0 ac 1
vpreset preset_sp preset_dc dc 0 ac 1
epseudo_n pseudo_sn 0 probe_vcm 0 1
esettle_n settle_sn 0 probe_vcm 0 1
epreset_n preset_sn 0 probe_vcm 0 1

.control
set num_threads=1
let w = 2 * pi * 1e3

* Check the probe's VCM_REF against VDD/2. Three settle replicas load this tap, so it reads about
* 3.5 mV, against about 2 mV with the one of the front end.
op
let vcm_ref_error_mv = 1000 * abs(v(probe_vcm) - v(vdd) / 2)
echo "vcm_ref_error_mv = $&vcm_ref_error_mv"

* Measure the array at 1 kHz, A and Y driven in turn
alterparam drive_a=1
reset
ac lin 1 1k 1k
let cin_f = abs(imag(vsp#branch)) / w / 0.5
echo "cin_f = $&cin_f"
alterparam drive_a=0
alterparam drive_y=1
reset
ac lin 1 1k 1k
let cfb_f = abs(imag(vsp#branch)) / w / 0.5
echo "cfb_f = $&cfb_f"
let miller_f = abs(imag(vmiller#branch)) / w
echo "miller_f = $&miller_f"

* Pseudo-resistor conductance far below its corner, settle and preset at 1 Hz
ac lin 1 1e-4 1e-4
let rp_ohm = 1 / abs(real(vpseudo#branch))
echo "rp_ohm = $&rp_ohm"
ac lin 1 1 1
let rsettle_ohm = 1 / abs(real(vsettle#branch))
echo "rsettle_ohm = $&rsettle_ohm"
let rpreset_ohm = 1 / abs(real(vpreset#branch))
echo "rpreset_ohm = $&rpreset_ohm"

.endc
.end
