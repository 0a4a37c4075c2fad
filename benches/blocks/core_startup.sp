Analog core, start-up from the latch state and ready
.option gmin=1e-15
.param ten=10n
.param enfrac=1
.param ofrac=1
.param v0={vdd}
.param iset=5u

* supply, flat unless v0 is lowered for a ramp
vsup vdd 0 pwl(0 {v0} 10u {v0} 210u {vdd})

* enable, from enfrac of VDD to high at ten
ven en 0 pwl(0 {vdd*enfrac} {ten} {vdd*enfrac} {ten+100n} {vdd})

* choppers parked in phase 1
vpho1 pho1 0 {vdd}
vpho2 pho2 0 0
vpho1b pho1b 0 0
vpho2b pho2b 0 {vdd}

* bench current with source resistance and pin capacitance
iref vdd ibs {iset}
rref vdd ibs 50meg
rpin ibs ibias 1k
cpin ibias 0 2p

* core
xbias ibias en vcm_ref ready nb ns bp bpc bnc enable disable vdd 0 bias
xfirst sp sn fp fn cp cn op on pho1b pho2b ns bp bpc bnc cmc vdd 0 first_stage
xchop fp fn cp cn pho1 pho2 0 chopper_out
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd 0 second_stage

* Input and feedback capacitors in phase 1. The DC path is 30 MOhm, the settle value of
* the pseudo-resistors, so that the summing nodes recover within the run.
vinp ap 0 0.9
vinn an 0 0.9
cinp ap sp 10p
cinn an sn 10p
cfbp sp out_p 100f
cfbn sn out_n 100f
rfbp sp out_p 30meg
rfbn sn out_n 30meg
clp out_p 0 10p
cln out_n 0 10p

* latch state at the start
.ic v(sp)={vdd} v(sn)={vdd} v(op)={vdd*ofrac} v(on)={vdd*ofrac} v(out_p)={vdd} v(out_n)={vdd}

.control
set num_threads=1
save vdd en ready sp sn op on out_p out_n vcm_ref vsup#branch

* run 1, enabled at the start, so only the common-mode loop can leave the latch state
tran 0.2u 2m
let out_cm = (v(out_p)+v(out_n))/2
let cm_err = abs(out_cm-v(vcm_ref))
let s_cm = (v(sp)+v(sn))/2
meas tran t_out_escape when cm_err=0.1 fall=1
meas tran t_out_settle when cm_err=0.01 fall=last
meas tran out_cm_end find out_cm at=2m
meas tran s_cm_end find s_cm at=2m
meas tran vcm_ref_end find v(vcm_ref) at=2m
let out_dm = (v(out_p)-v(out_n))*1e3
meas tran out_dm_mv_end find out_dm at=2m
let t_out_escape_us = t_out_escape*1e6
let t_out_settle_us = t_out_settle*1e6
echo "latch_out_escape_us = $&t_out_escape_us"
echo "latch_out_settle_us = $&t_out_settle_us"
echo "latch_out_cm_end = $&out_cm_end"
echo "latch_s_cm_end = $&s_cm_end"
echo "latch_vcm_ref_end = $&vcm_ref_end"
echo "latch_out_dm_mv_end = $&out_dm_mv_end"

* run 2, as run 1 with O low, the state that holds OUT high with this output stage
alterparam ofrac=0
reset
tran 0.2u 2m
let out_cm = (v(out_p)+v(out_n))/2
let cm_err = abs(out_cm-v(vcm_ref))
let s_cm = (v(sp)+v(sn))/2
meas tran t_out_escape when cm_err=0.1 fall=1
meas tran t_out_settle when cm_err=0.01 fall=last
meas tran out_cm_end find out_cm at=2m
meas tran s_cm_end find s_cm at=2m
meas tran vcm_ref_end find v(vcm_ref) at=2m
let out_dm = (v(out_p)-v(out_n))*1e3
meas tran out_dm_mv_end find out_dm at=2m
let t_out_escape_us = t_out_escape*1e6
let t_out_settle_us = t_out_settle*1e6
meas tran out_cm_50u find out_cm at=50u
meas tran s_cm_50u find s_cm at=50u
echo "latch_olow_out_escape_us = $&t_out_escape_us"
echo "latch_olow_out_cm_50us = $&out_cm_50u"
echo "latch_olow_s_cm_50us = $&s_cm_50u"
echo "latch_olow_out_settle_us = $&t_out_settle_us"
echo "latch_olow_out_cm_end = $&out_cm_end"
echo "latch_olow_s_cm_end = $&s_cm_end"
echo "latch_olow_vcm_ref_end = $&vcm_ref_end"
echo "latch_olow_out_dm_mv_end = $&out_dm_mv_end"

* run 3, disabled for 100 us first
alterparam ofrac=1
alterparam enfrac=0
alterparam ten=100u
reset
tran 0.2u 2m
let out_cm = (v(out_p)+v(out_n))/2
let cm_err = abs(out_cm-v(vcm_ref))
let isup = -i(vsup)*1e6
meas tran off_supply_ua find isup at=90u
meas tran off_out_max max out_cm from=50u to=100u
meas tran off_ready find v(ready) at=90u
meas tran t_on_settle when cm_err=0.01 fall=last
meas tran on_out_cm_end find out_cm at=2m
meas tran on_supply_ua find isup at=2m
let t_on_settle_us = (t_on_settle-100e-6)*1e6
echo "disabled_supply_ua = $&off_supply_ua"
echo "disabled_out_max = $&off_out_max"
echo "disabled_ready = $&off_ready"
echo "enable_out_settle_us = $&t_on_settle_us"
echo "enable_out_cm_end = $&on_out_cm_end"
echo "enable_supply_ua = $&on_supply_ua"

* run 4, supply ramp with enable high and the bench current present
alterparam enfrac=1
alterparam v0=0
reset
tran 0.2u 400u
meas tran t_ready when v(ready)=0.8 rise=1
meas tran vdd_at_ready find v(vdd) at=t_ready
meas tran ready_end find v(ready) at=400u
let ready_margin = v(ready)-0.5*v(vdd)
let t_after = t_ready+2e-6
meas tran ready_margin_min min ready_margin from=$&t_after to=400u
echo "ramp_vdd_at_ready = $&vdd_at_ready"
echo "ramp_ready_margin_min = $&ready_margin_min"
echo "ramp_ready_end = $&ready_end"

* run 5, the same ramp without the bench current
alterparam iset=0
reset
tran 0.2u 400u
meas tran ready_max max v(ready)
echo "no_ibias_ready_max = $&ready_max"
.endc
.end
