model blocks: Miller capacitors and pseudo-resistors
.include $ROOT/benches/electrodes.inc
.include miller.inc

vsup vdd 0 {vdd}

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

* Allow more Newton iterations, because the nA settle bias needs more than the default at slow_cold
.option itl1=2000

.control
set num_threads=1
let w = 2 * pi * 1e3

* Check the probe's VCM_REF against VDD/2. Three settle replicas load this tap, so it reads about
* 3.5 mV, against about 2 mV with the one of the front end.
op
let vcm_ref_error_mv = 1000 * abs(v(probe_vcm) - v(vdd) / 2)
echo "vcm_ref_error_mv = $&vcm_ref_error_mv"

* Measure the Miller capacitor at 1 kHz
ac lin 1 1k 1k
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
