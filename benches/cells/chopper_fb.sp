Feedback chopper on-resistance

.option gmin=1e-15
.param vdrop=1m

* supplies and phase 1 held
vsup vdd 0 {vdd}
vss vss 0 0
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* outputs at their common mode, feedback side 1 mV lower
xchop outp outn yp yn ph1 ph1b ph2 ph2b vdd vss chopper_fb
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vyp yp 0 {vdd/2-vdrop}
vyn yn 0 {vdd/2-vdrop}

.control
set num_threads=1

* measure phase 1, straight
echo "switch: phase 1"
op
let supply = v(vdd)
let ron_p1_outp = 1e-3/abs(i(vyp))/1e3
let ron_p1_outn = 1e-3/abs(i(vyn))/1e3
echo "ron_p1_outp_kohm = $&ron_p1_outp"
echo "ron_p1_outn_kohm = $&ron_p1_outn"

* swap the held phase
alter vph1 dc = 0
alter vph1b dc = $&supply
alter vph2 dc = $&supply
alter vph2b dc = 0

* measure phase 2, crossed
echo "switch: phase 2"
op
let ron_p2_outp = 1e-3/abs(i(vyn))/1e3
let ron_p2_outn = 1e-3/abs(i(vyp))/1e3
echo "ron_p2_outp_kohm = $&ron_p2_outp"
echo "ron_p2_outn_kohm = $&ron_p2_outn"

* report the worst gate
let ron_kohm = max(max(op1.ron_p1_outp, op1.ron_p1_outn), max(ron_p2_outp, ron_p2_outn))
echo "ron_kohm = $&ron_kohm"
.endc
.end
