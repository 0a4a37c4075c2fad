Chopper switch on-resistance

.option gmin=1e-15
.param vdrop=1m

* supplies and held phases
vsup vdd 0 {vdd}
vss vss 0 0
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* input chopper at the electrode bias
xin inp inn ap an ph1 ph1b ph2 ph2b vdd vss chopper_in
vinp inp 0 0.9
vinn inn 0 0.9
vap ap 0 {0.9-vdrop}
van an 0 {0.9-vdrop}

* feedback chopper at the output common mode
xfb outp outn yp yn ph1 ph1b ph2 ph2b vdd vss chopper_fb
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vyp yp 0 {vdd/2-vdrop}
vyn yn 0 {vdd/2-vdrop}

.control
set num_threads=1

* phase 1
op
let supply = v(vdd)
let ron_in_p1_inp_kohm = 1e-3/abs(i(van))/1e3
let ron_in_p1_inn_kohm = 1e-3/abs(i(vap))/1e3
let ron_fb_p1_outp_kohm = 1e-3/abs(i(vyp))/1e3
let ron_fb_p1_outn_kohm = 1e-3/abs(i(vyn))/1e3

* phase 2
alter vph1 dc = 0
alter vph1b dc = $&supply
alter vph2 dc = $&supply
alter vph2b dc = 0
op
let ron_in_p2_inp_kohm = 1e-3/abs(i(vap))/1e3
let ron_in_p2_inn_kohm = 1e-3/abs(i(van))/1e3
let ron_fb_p2_outp_kohm = 1e-3/abs(i(vyn))/1e3
let ron_fb_p2_outn_kohm = 1e-3/abs(i(vyp))/1e3

* worst gate of each chopper
let ron_in_p1_inp_kohm = op1.ron_in_p1_inp_kohm
let ron_in_p1_inn_kohm = op1.ron_in_p1_inn_kohm
let ron_fb_p1_outp_kohm = op1.ron_fb_p1_outp_kohm
let ron_fb_p1_outn_kohm = op1.ron_fb_p1_outn_kohm
let ron_in_kohm = max(max(ron_in_p1_inp_kohm, ron_in_p1_inn_kohm), max(ron_in_p2_inp_kohm, ron_in_p2_inn_kohm))
let ron_fb_kohm = max(max(ron_fb_p1_outp_kohm, ron_fb_p1_outn_kohm), max(ron_fb_p2_outp_kohm, ron_fb_p2_outn_kohm))
print ron_in_p1_inp_kohm ron_in_p1_inn_kohm ron_in_p2_inp_kohm ron_in_p2_inn_kohm
print ron_fb_p1_outp_kohm ron_fb_p1_outn_kohm ron_fb_p2_outp_kohm ron_fb_p2_outn_kohm
print ron_in_kohm ron_fb_kohm
.endc
.end
