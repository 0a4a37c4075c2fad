Capacitor array values

.option gmin=1e-15

* array with every net but one grounded through a source
xdut ap an sp sn yp yn 0 cap_array
vap ap 0 0 ac 0
van an 0 0 ac 0
vsp sp 0 0 ac 0
vsn sn 0 0 ac 0
vyp yp 0 0 ac 0
vyn yn 0 0 ac 0

.control
set num_threads=1

* drive S and read the current into each plate at 1 MHz
alter vsp ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cin_p_pf = mag(vap#branch)/omega/1e-12
let cfb_p_ff = mag(vyp#branch)/omega/1e-15
alter vsp ac = 0
alter vsn ac = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cin_n_pf = mag(van#branch)/omega/1e-12
let cfb_n_ff = mag(vyn#branch)/omega/1e-15
let cin_p_pf = ac1.cin_p_pf
let cfb_p_ff = ac1.cfb_p_ff
let ratio_p = cin_p_pf*1e3/cfb_p_ff
let ratio_n = cin_n_pf*1e3/cfb_n_ff
let cin_mismatch_pct = 100*(cin_p_pf - cin_n_pf)/cin_n_pf
print cin_p_pf cin_n_pf cfb_p_ff cfb_n_ff ratio_p ratio_n cin_mismatch_pct
.endc
.end
