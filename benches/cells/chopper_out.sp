Output chopper on-resistance

.option gmin=1e-15
.param vdrop=1m

* Hold the folding nodes at 0.33 V. The core_ota operating point puts them at 0.327 V (tt), 0.333 V (slow_cold)
* and 0.332 V (fast_hot), set by the cascode bias rather than by VDD, so one level serves every corner.
.param vfold=0.33

* supply and phase 1 held
vss vss 0 0
vpho1 pho1 0 {vdd}
vpho2 pho2 0 0

* folding nodes at their level, cascode sources 1 mV lower
xchop fp fn cp cn pho1 pho2 vss chopper_out
vfp fp 0 {vfold}
vfn fn 0 {vfold}
vcp cp 0 {vfold-vdrop}
vcn cn 0 {vfold-vdrop}

.control
set num_threads=1

* measure phase 1, crossed
echo "switch: phase 1"
op
let supply = v(pho1)
let ron_p1_fp = 1e-3/abs(i(vcn))/1e3
let ron_p1_fn = 1e-3/abs(i(vcp))/1e3
echo "ron_p1_fp_kohm = $&ron_p1_fp"
echo "ron_p1_fn_kohm = $&ron_p1_fn"

* swap the held phase
alter vpho1 dc = 0
alter vpho2 dc = $&supply

* measure phase 2, straight
echo "switch: phase 2"
op
let ron_p2_fp = 1e-3/abs(i(vcp))/1e3
let ron_p2_fn = 1e-3/abs(i(vcn))/1e3
echo "ron_p2_fp_kohm = $&ron_p2_fp"
echo "ron_p2_fn_kohm = $&ron_p2_fn"

* report the worst switch
let ron_kohm = max(max(op1.ron_p1_fp, op1.ron_p1_fn), max(ron_p2_fp, ron_p2_fn))
echo "ron_kohm = $&ron_kohm"
.endc
.end
