model array: Cin and Cfb of the extracted core

* Core with the first stage switched off, one differential drive at a time, S held at AC ground
* CHin is held straight, so that IN drives A through its gates, and CHfb is held open. The first
* stage is off because its capacitance at S does not reach these currents, and a biased stage with
* held outputs drove the slow_cold operating point into ngspice's transient fallback.
.param drive_a=0 drive_y=0
xcore inp inn sp sn yp yn outp outn core_op core_op 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd vdd 0 vdd vdd 0 core
vsup vdd 0 {vdd}
vcore_op core_op 0 {vdd / 2}
vinp inp 0 dc {vdd / 2} ac {drive_a / 2}
vinn inn 0 dc {vdd / 2} ac {drive_a / 2} 180
vyp yp 0 dc {vdd / 2} ac {drive_y / 2}
vyn yn 0 dc {vdd / 2} ac {drive_y / 2} 180
vsp sp 0 dc {vdd / 2}
vsn sn 0 dc {vdd / 2}
voutp outp 0 {vdd / 2}
voutn outn 0 {vdd / 2}

* Allow more Newton iterations, as the other held decks do
.option itl1=2000

.control
set num_threads=1
let w = 2 * pi * 1e3

* Measure at 1 kHz, A and Y driven in turn
alterparam drive_a=1
reset
ac lin 1 1k 1k
let cin_f = abs(imag(vsp#branch)) / w / 0.5
echo "cin_f = $&cin_f"
alterparam drive_a=0
alterparam drive_y=1
reset
ac lin 1 1k 1k
let cfb_f = abs(imag(vsp#branch)) / w / 0.5
echo "cfb_f = $&cfb_f"
.endc
.end
