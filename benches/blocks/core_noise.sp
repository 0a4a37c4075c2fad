Analog core, noise in a held phase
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
xfirst sp sn fp fn cp cn op on pho1b pho2b ns bp bpc bnc cmc vdd 0 first_stage
xchop fp fn cp cn pho1 pho2 0 chopper_out
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd 0 second_stage

* feedback in phase 1 with the 100 GOhm DC path
vdm ap an dc 0 ac 1
vinn an 0 0.9
cinp ap sp 10p
cinn an sn 10p
cfbp sp out_p 100f
cfbn sn out_n 100f
rfbp sp out_p 100g
rfbn sn out_n 100g
clp out_p 0 10p
cln out_n 0 10p

.control
set num_threads=1
noise v(out_p,out_n) vdm dec 10 10 100k 1
setplot noise1

* input-referred density at 1 and 10 kHz
let irn_1k_nv = inoise_spectrum[20]*1e9
let irn_10k_nv = inoise_spectrum[30]*1e9
let noise_freq_hz = frequency[20]
echo "noise_freq_hz = $&noise_freq_hz"
echo "irn_1k_nv = $&irn_1k_nv"
echo "irn_10k_nv = $&irn_10k_nv"

* check that the nulling resistor is noisy
let rnull_out_nv = onoise_r.xsecond.xoutrp.x0.rbody_thermal[20]*1e9
echo "rnull_out_nv = $&rnull_out_nv"
.endc
.end
