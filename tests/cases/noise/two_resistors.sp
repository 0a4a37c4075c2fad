Two resistors in series with the input

* electrode resistor ahead of the chopper, switch resistor inside it, silent load after an ideal gain
.subckt electrode a b
relectrode a b 51k
.ends electrode
.subckt switch a b
rsw a b 2k
.ends switch
.subckt load out
rload out 0 10k
.ends load
vin in 0 dc 0 ac 1
xelectrode in a electrode
xchop a b switch
cfilter b 0 1n
eamp out 0 b 0 100
xload out load

.control
set num_threads=1
noise v(out) vin dec 20 0.1 1meg 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_phase1.txt all
wrdata noise_phase2.txt all
.endc
.end
