First stage transconductance, outputs held, choppers held in phase 1
.option gmin=1e-15
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/chopper_out.spice
.include $ROOT/circuits/second_stage.spice

* supply and held phase 1
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpho1 pho1 0 {vdd}
vpho2 pho2 0 0
vpho1b pho1b 0 0
vpho2b pho2b 0 {vdd}

* bench current with source resistance and pin capacitance
iref vdd ibs 5u
rref vdd ibs 50meg
rpin ibs ibias 1k
cpin ibias 0 2p

* core as in the front end
xbias ibias en vcm_ref ready nb ns bp bpc bnc enable disable vdd 0 bias
xfirst sp sn fp fn cp cn op on pho1b pho2b ns bp bpc bnc cmc vdd 0 first_stage
xchop fp fn cp cn pho1 pho2 0 chopper_out
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd 0 second_stage

* feedback, straight in phase 1, with 100 GOhm for the summing-node level
eyp yp 0 out_p 0 1
eyn yn 0 out_n 0 1
vinp ap 0 dc 0.9 ac 0
vinn an 0 dc 0.9 ac 0
cinp ap sp 10p
cinn an sn 10p
cfbp sp yp 100f
cfbn sn yn 100f
rfbp sp yp 100g
rfbn sn yn 100g
clp out_p 0 10p
cln out_n 0 10p

* Hold the outputs. The resistors start open so that the first operating point is the closed core's,
* then the sources take that level and the resistors close to 1 mOhm.
vhop hop 0 dc 0
vhon hon 0 dc 0
rhop op hop 1e18
rhon on hon 1e18

.control
set num_threads=1

* closed core
op
let op_level = v(op)
let on_level = v(on)
let s_cm = (v(sp)+v(sn))/2
echo "op_closed = $&op_level"
echo "on_closed = $&on_level"
echo "s_cm = $&s_cm"

* hold the outputs at the closed-core levels
alter @vhop[dc] = op_level
alter @vhon[dc] = on_level
alter @rhop[resistance] = 1e-3
alter @rhon[resistance] = 1e-3
op
let tail_vsd = v(vdd)-v(xfirst.ts)
let op_held = v(op)
let on_held = v(on)
let hold_p_na = i(vhop)*1e9
let hold_n_na = i(vhon)*1e9
echo "tail_vsd = $&tail_vsd"
echo "op_held = $&op_held"
echo "on_held = $&on_held"
echo "hold_p_na = $&hold_p_na"
echo "hold_n_na = $&hold_n_na"

* differential drive at 1 kHz
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 1k 1k
let gm = mag((i(vhop)-i(vhon))/(v(sp)-v(sn)))
let gm_us = gm*1e6
let sd_mv = mag(v(sp)-v(sn))*1e3
echo "input_mv = $&sd_mv"
echo "gm_us = $&gm_us"
.endc
.end
