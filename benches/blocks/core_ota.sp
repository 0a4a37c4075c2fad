Analog core, held phases, loop gains and bandwidth
.option gmin=1e-15
.param ph=1

* supply and controls
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpho1 pho1 0 {vdd*ph}
vpho2 pho2 0 {vdd*(1-ph)}
vpho1b pho1b 0 {vdd*(1-ph)}
vpho2b pho2b 0 {vdd*ph}

* bench current with source resistance and pin capacitance
iref vdd ibs 5u
rref vdd ibs 50meg
rpin ibs ibias 1k
cpin ibias 0 2p

* core
xbias ibias en vcm_ref ready nb ns bp bpc bnc enable disable vdd 0 bias
xfirst sp sn fp fn cp cn op on pho1b pho2b ns bp bpc bnc cmcl vdd 0 first_stage
xchop fp fn cp cn pho1 pho2 0 chopper_out
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd 0 second_stage

* common-mode loop break, Tian probe between the diode and the loads
vcmb cmc cmcl dc 0 ac 0
icmb 0 cmc dc 0 ac 0

* differential loop break at the outputs, the feedback side is sensed by the chopper model
vdmp out_p outpf dc 0 ac 0
vdmn out_n outnf dc 0 ac 0

* feedback chopper model, phase 1 straight and phase 2 crossed
eyp1 yp yp2 outpf 0 {ph}
eyp2 yp2 0 outnf 0 {1-ph}
eyn1 yn yn2 outnf 0 {ph}
eyn2 yn2 0 outpf 0 {1-ph}

* input and feedback capacitors, 100 GOhm for the DC level
vinp ap 0 dc 0.9 ac 0
vinn an 0 dc 0.9 ac 0
cinp ap sp 10p
cinn an sn 10p
cfbp sp yp 100f
cfbn sn yn 100f
rfbp sp yp 100g
rfbn sn yn 100g

* loads, with the feedback capacitor's share on the outputs
clp out_p 0 10p
cln out_n 0 10p
cfp outpf 0 100f
cfn outnf 0 100f

.control
set num_threads=1
let phase = 1
while phase >= 0

  * select the held phase
  if phase = 1
    set tag = a
  else
    set tag = b
    alterparam ph=0
    reset
  end

  * operating point
  op
  let supply_ua = -i(vsup)*1e6
  let tail_vsd = v(vdd)-v(xfirst.ts)
  let vcm_ref = v(vcm_ref)
  let out_cm = (v(out_p)+v(out_n))/2
  let s_cm = (v(sp)+v(sn))/2
  let o_cm = (v(op)+v(on))/2
  let f_level = (v(fp)+v(fn))/2
  let out_dm_mv = (v(out_p)-v(out_n))*1e3
  let ready = v(ready)
  let pho1_level = v(pho1)
  echo "pho1_level_$tag = $&pho1_level"
  echo "supply_ua_$tag = $&supply_ua"
  echo "tail_vsd_$tag = $&tail_vsd"
  echo "vcm_ref_$tag = $&vcm_ref"
  echo "out_cm_$tag = $&out_cm"
  echo "s_cm_$tag = $&s_cm"
  echo "o_cm_$tag = $&o_cm"
  echo "f_level_$tag = $&f_level"
  echo "out_dm_mv_$tag = $&out_dm_mv"
  echo "ready_$tag = $&ready"
  let nb_drop_mv = (v(ibias)-v(nb))*1e3
  echo "nb_drop_mv_$tag = $&nb_drop_mv"

  * differential loop, voltage injection into the sense side
  alter @vdmp[acmag]=0.5
  alter @vdmn[acmag]=-0.5
  ac dec 20 1m 1g
  let tdm = -(v(out_p)-v(out_n))/(v(outpf)-v(outnf))
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac ugf_dm when tdm_db=0 fall=last
  meas ac ph_dm find tdm_ph at=ugf_dm
  let pm_dm = 180+ph_dm
  let ugf_dm_khz = ugf_dm/1e3
  let aol = db((v(out_p)-v(out_n))/(v(sp)-v(sn)))
  meas ac aol_db find aol at=1m
  let aota = db((v(out_p)-v(out_n))/(v(sp)-v(sn)))
  meas ac ugf_ota when aota=0
  let ugf_ota_khz = ugf_ota/1e3
  let are = real((v(out_p)-v(out_n))/(v(sp)-v(sn)))
  meas ac are_low find are at=1m
  let ota_sign = are_low/abs(are_low)
  echo "ota_sign_$tag = $&ota_sign"
  echo "gain_ol_db_$tag = $&aol_db"
  echo "ugf_ota_khz_$tag = $&ugf_ota_khz"
  echo "ugf_loop_khz_$tag = $&ugf_dm_khz"
  echo "pm_dm_deg_$tag = $&pm_dm"

  * common-mode loop, Tian probe at the load gates
  alter @vdmp[acmag]=0
  alter @vdmn[acmag]=0
  alter @vcmb[acmag]=1
  ac dec 20 1m 1g
  let vx = v(cmc)
  let ix = i(vcmb)
  set plot_voltage = $curplot
  alter @vcmb[acmag]=0
  alter @icmb[acmag]=1
  ac dec 20 1m 1g
  let vx2 = v(cmc)
  let ix2 = i(vcmb)
  let tcm = -1/(1-1/(2*({$plot_voltage}.ix*vx2-{$plot_voltage}.vx*ix2)+{$plot_voltage}.vx+ix2))
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac ugf_cm when tcm_db=0 fall=last
  meas ac ph_cm find tcm_ph at=ugf_cm
  meas ac tcm_dc find tcm_db at=1m
  let pm_cm = 180+ph_cm
  let ugf_cm_khz = ugf_cm/1e3
  echo "gain_cm_loop_db_$tag = $&tcm_dc"
  echo "ugf_cm_khz_$tag = $&ugf_cm_khz"
  echo "pm_cm_deg_$tag = $&pm_cm"

  * closed-loop response to a differential input
  alter @icmb[acmag]=0
  alter @vinp[acmag]=0.5
  alter @vinn[acmag]=-0.5
  ac dec 20 1 10meg
  let hcl = db(v(out_p)-v(out_n))
  meas ac gain_cl_db find hcl at=500
  let edge = gain_cl_db-3
  meas ac bw when hcl=edge fall=last
  let bw_khz = bw/1e3
  echo "gain_cl_db_$tag = $&gain_cl_db"
  echo "bw_khz_$tag = $&bw_khz"
  alter @vinp[acmag]=0
  alter @vinn[acmag]=0

  let phase = phase-1
end
.endc
.end
