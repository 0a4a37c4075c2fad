Capacitor array ratio

.option gmin=1e-15

* every net held at mid-supply by a source, so each branch current is one coupling
xcaps ap an sp sn yp yn vss cap_array
vap ap 0 {vdd/2} ac 0
van an 0 {vdd/2} ac 0
vsp sp 0 {vdd/2} ac 0
vsn sn 0 {vdd/2} ac 0
vyp yp 0 {vdd/2} ac 0
vyn yn 0 {vdd/2} ac 0
vss vss 0 0

.control
set num_threads=1

* drive SP and read the currents into AP and YP at 1 MHz
echo "array: driving SP"
alter vsp ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cin_p_pf = mag(vap#branch)/omega/1e-12
let cfb_p_ff = mag(vyp#branch)/omega/1e-15
let ratio_p = 20*log10(cin_p_pf*1e3/cfb_p_ff)
echo "cin_p_pf = $&cin_p_pf"
echo "cfb_p_ff = $&cfb_p_ff"
echo "ratio_p_db = $&ratio_p"
set cin_p = "$&cin_p_pf"
set ratio_p = "$&ratio_p"

* drive SN instead
echo "array: driving SN"
alter vsp ac = 0
alter vsn ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cin_n_pf = mag(van#branch)/omega/1e-12
let cfb_n_ff = mag(vyn#branch)/omega/1e-15
let ratio_n = 20*log10(cin_n_pf*1e3/cfb_n_ff)
echo "cin_n_pf = $&cin_n_pf"
echo "cfb_n_ff = $&cfb_n_ff"
echo "ratio_n_db = $&ratio_n"

* keep the side further from 40 dB
let ratio_p = $ratio_p
let ratio_db = ratio_p
if abs(ratio_n - 40) > abs(ratio_p - 40)
  let ratio_db = ratio_n
end
let cin_mismatch_pct = 100*($cin_p - cin_n_pf)/cin_n_pf
echo "ratio_db = $&ratio_db"
echo "cin_mismatch_pct = $&cin_mismatch_pct"
.endc
.end
