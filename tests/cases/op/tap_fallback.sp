Common-mode tap with a transient operating point
* The divider and decoupling of VCM_REF at slow_cold: 225 kOhm at the tap and 240 pF, 54 us. With
* plain Newton iteration and both stepping methods switched off, ngspice 45 falls back to a transient
* operating point, which stops long before the tap settles.
vsup vdd 0 1.62
rtop vdd vcm_ref 450k
rbottom vcm_ref 0 450k
cdecouple vcm_ref 0 240p
.option noopiter gminsteps=0 srcsteps=0
.control
set num_threads=1
echo "tap: operating point"
op
let vcm_ref_error_mv = 1000 * abs(v(vcm_ref) - v(vdd) / 2)
print vcm_ref_error_mv
.endc
.end
