Common-mode tap with a DC operating point
vsup vdd 0 1.62
rtop vdd vcm_ref 450k
rbottom vcm_ref 0 450k
cdecouple vcm_ref 0 240p
.control
set num_threads=1
echo "tap: operating point"
op
let vcm_ref_error_mv = 1000 * abs(v(vcm_ref) - v(vdd) / 2)
print vcm_ref_error_mv
.endc
.end
