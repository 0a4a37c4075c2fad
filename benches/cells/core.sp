Core clock charge left on the summing nodes over one chopping period

.option gmin=1e-15
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/second_stage.spice
.include $ROOT/circuits/clock_buffers.spice
.include $ROOT/benches/electrodes.inc

* 20 kHz chopping from a 2.56 MHz clock at DT = 3, the run starting in the middle of phase 1
.param tclk=390.625n
.param gap=4

* supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}
xcurrent ibias bench_current

* electrodes returned to 0.9 V
xelectrodes src_p src_n in_p in_n electrodes
vsrcp src_p 0 0.9
vsrcn src_n 0 0.9

* core, its summing nodes held at VCM_REF for a time constant of seconds
xcore in_p in_n sp sn yp yn out_p out_n op on ph1 ph1b ph2 ph2b phf1 phf1b phf2 phf2b
+ pho1 pho2 pho1b pho2b ns bp bpc bnc cmc vdd 0 core
rholdp sp vcm_ref 1T
rholdn sn vcm_ref 1T

* Outputs held at the common mode and the stage's outputs at mid-supply. The second stage only gives CMC.
voutp out_p 0 {vdd/2}
voutn out_n 0 {vdd/2}
vop op 0 {vdd/2}
von on 0 {vdd/2}
xbias ibias en vcm_ref ready nb ns bp bpc bnc enable disable vdd 0 bias
xsecond op on out_p out_n vcm_ref nb bp cmc enable disable vdd 0 second_stage

* Logic outputs with 1 ns edges, in the phase generator's order: PH1 breaks at count 64, PH2 and the
* output and feedback phases make at 64 + gap, PH2 breaks at 128, PH1 and the other phases make at 128 + gap
vp1n p1n 0 pulse 0 {vdd} {32*tclk} 1n 1n {(64+gap)*tclk-1n} {128*tclk}
vp2 p2 0 pulse 0 {vdd} {(32+gap)*tclk} 1n 1n {(64-gap)*tclk-1n} {128*tclk}
vpo1n po1n 0 pulse 0 {vdd} {(32+gap)*tclk} 1n 1n {64*tclk-1n} {128*tclk}
vsettlen settlen 0 {vdd}
vpresetn presetn 0 {vdd}
xclk p1n p2 po1n settlen presetn ph1 ph1b ph2 ph2b pho1 pho1b pho2 pho2b phf1 phf1b phf2 phf2b
+ settle settleb presetb ph1_pin ph2_pin vdd 0 clock_buffers
cpin1 ph1_pin 0 1p
cpin2 ph2_pin 0 1p

* differential test current for the summing-node capacitance
itestp 0 sp dc 0 ac 1
itestn sn 0 dc 0 ac 1

.control
set num_threads=1
save sp sn

* Measure the capacitance of each summing node in phase 1
echo "charge: summing-node capacitance"
ac lin 1 10k 10k
let cs = 2/(2*pi*10e3*mag(v(sp)-v(sn)))
let cs_pf = cs*1e12
echo "cs_pf = $&cs_pf"

* Chop through one period: PH1 breaks at 12.5 us and PH2 at 37.5 us
echo "charge: chopping"
tran 2n 42u
let vd = v(sp) - v(sn)
let tclk = 390.625e-9
let gap = 4

* Take each step from before the break to after the make, so that the gap's edges count too
let t_before = 32*tclk - 1u
let t_after = (32+gap)*tclk + 2u
meas tran d2_before find vd at=$&t_before
meas tran d2_after find vd at=$&t_after
let into2 = d2_after - d2_before
let t_before = 96*tclk - 1u
let t_after = (96+gap)*tclk + 2u
meas tran d1_before find vd at=$&t_before
meas tran d1_after find vd at=$&t_after
let into1 = d1_after - d1_before

* Read the common-mode step too, which shows that the edges do reach S
let vc = (v(sp) + v(sn))/2
meas tran c1_before find vc at=$&t_before
meas tran c1_after find vc at=$&t_after
let cm_step1_uv = (c1_after - c1_before)*1e6

* Demodulate by the phase and refer the charge to the input as dq / (2 Cin)
let step1_uv = into1*1e6
let step2_uv = into2*1e6
let dq = ac1.cs*(into1 - into2)/2
let dq_fc = dq*1e15
let signed_offset_uv = dq/(2*10e-12)*1e6
let offset_uv = abs(signed_offset_uv)
echo "step1_uv = $&step1_uv"
echo "step2_uv = $&step2_uv"
echo "cm_step1_uv = $&cm_step1_uv"
echo "dq_fc = $&dq_fc"
echo "signed_offset_uv = $&signed_offset_uv"
echo "offset_uv = $&offset_uv"
.endc
.end
