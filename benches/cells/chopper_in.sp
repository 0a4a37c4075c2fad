Input chopper on-resistance

.option gmin=1e-15
.param vdrop=1m

* supplies and phase 1 held
vsup vdd 0 {vdd}
vss vss 0 0
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* inputs at the electrode bias, outputs 1 mV lower
xchop inp inn ap an ph1 ph1b ph2 ph2b vdd vss chopper_in
vinp inp 0 0.9
vinn inn 0 0.9
vap ap 0 {0.9-vdrop}
van an 0 {0.9-vdrop}

.control
set num_threads=1

* measure phase 1, crossed
echo "switch: phase 1"
op
let supply = v(vdd)
let ron_p1_inp = 1e-3/abs(i(van))/1e3
let ron_p1_inn = 1e-3/abs(i(vap))/1e3
echo "ron_p1_inp_kohm = $&ron_p1_inp"
echo "ron_p1_inn_kohm = $&ron_p1_inn"

* swap the held phase
alter vph1 dc = 0
alter vph1b dc = $&supply
alter vph2 dc = $&supply
alter vph2b dc = 0

* measure phase 2, straight
echo "switch: phase 2"
op
let ron_p2_inp = 1e-3/abs(i(vap))/1e3
let ron_p2_inn = 1e-3/abs(i(van))/1e3
echo "ron_p2_inp_kohm = $&ron_p2_inp"
echo "ron_p2_inn_kohm = $&ron_p2_inn"

* report the worst gate
let ron_kohm = max(max(op1.ron_p1_inp, op1.ron_p1_inn), max(ron_p2_inp, ron_p2_inn))
echo "ron_kohm = $&ron_kohm"
.endc
.end
