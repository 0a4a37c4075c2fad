Phases of the phase generator and clock buffers at DT 0 and 3

.param dt_high = 0
.option gmin=1e-15

* Supply
vsup VDD 0 {vdd}
vgnd VSS 0 0

* Clock from a 50 Ohm source with 2 ns edges
vclk clk_source 0 pulse 0 {vdd} 0 2n 2n 193.3125n 390.625n
rclk clk_source CLK 50
ccpin CLK 0 1p
aclk [CLK] [phase_clk] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* EN, then READY as the bias block gives it
ven en_source 0 pwl 0 0 1u 0 1.002u {vdd}
ren en_source EN 1k
vready ready_source 0 pwl 0 0 1.5u 0 1.502u {vdd}
rready ready_source READY 1k
vdt dt_source 0 {dt_high * vdd}
rdt1 dt_source DT1 1k
rdt0 dt_source DT0 1k

.include $ROOT/benches/phase_gen.inc

xclk P1N P2 PO1N SETTLEN PRESETN PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B PHF1 PHF1B PHF2 PHF2B
+ SETTLE SETTLEB PRESETB PH1_PIN PH2_PIN
+ VDD VSS clock_buffers

* Core as the switch load, signals at mid-supply
* The first stage's bias lines and outputs are held at their typical operating levels, so that the
* load chopper's gates see their working channel. The bias block's 240 pF tap would only slow the run.
vmid mid 0 {vdd / 2}
vop op 0 0.65
vns ns 0 0.87
vbnc bnc 0 1.09
vbp bp 0 {vdd - 1.05}
vbpc bpc 0 {vdd - 1.29}
vcmc cmc 0 {vdd - 0.66}
xcore mid mid mid mid mid mid mid mid op op PH1 PH1B PH2 PH2B PHF1 PHF1B PHF2 PHF2B
+ PHO1 PHO2 PHO1B PHO2B ns bp bpc bnc cmc VDD VSS core

* Settle devices and pins
csettle SETTLE 0 20f
csettleb SETTLEB 0 20f
cpreset PRESETB 0 20f
cpin1 PH1_PIN 0 1p
cpin2 PH2_PIN 0 1p

.control
set num_threads=1
save PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B PHF1 PHF1B PHF2 PHF2B VDD vsup#branch

* Run both codes
* Three whole periods follow the first, partial one, and each gap is taken
* from the later edge of a pair to the earlier edge of the next pair. Before reset
* d_cosim's outputs start at random, so the chopper edges are read from 55 us on.
let dead = vector(2)
let overlap = 1
let feedback_gap = 1
let skew = 0
let period = 0
let supply_ua = 0
let run = 0
while run < 2
  if run = 1
    alterparam dt_high = 1
    reset
  end
  tran 0.5u 210u
  let half = v(VDD)[0] / 2
  let shortest = 1
  let settled = 55u
  let k = 1
  while k <= 3
    meas tran ph1_fall when v(PH1)=$&half fall=$&k td=$&settled
    meas tran ph1b_rise when v(PH1B)=$&half rise=$&k td=$&settled
    meas tran ph2_rise when v(PH2)=$&half rise=$&k td=$&settled
    meas tran ph2b_fall when v(PH2B)=$&half fall=$&k td=$&settled
    meas tran ph2_fall when v(PH2)=$&half fall=$&k td=$&settled
    meas tran ph2b_rise when v(PH2B)=$&half rise=$&k td=$&settled
    meas tran ph1_rise when v(PH1)=$&half rise=$&k td=$&settled
    meas tran ph1b_fall when v(PH1B)=$&half fall=$&k td=$&settled
    let gap12 = min(ph2_rise, ph2b_fall) - max(ph1_fall, ph1b_rise)
    let gap21 = min(ph1_rise, ph1b_fall) - max(ph2_fall, ph2b_rise)
    let shortest = min(shortest, min(gap12, gap21))
    let skew = max(skew, max(abs(ph1_fall - ph1b_rise), abs(ph1_rise - ph1b_fall)))
    let skew = max(skew, max(abs(ph2_rise - ph2b_fall), abs(ph2_fall - ph2b_rise)))

    * Pair each make edge with the nearest edge of the other phase, after the first whole period
    meas tran pho1_rise when v(PHO1)=$&half rise=$&k td=$&settled
    let near = pho1_rise - 50n
    meas tran pho2_fall when v(PHO2)=$&half fall=1 td=$&near
    meas tran pho1b_fall when v(PHO1B)=$&half fall=1 td=$&near
    meas tran pho2b_rise when v(PHO2B)=$&half rise=1 td=$&near
    meas tran pho2_rise when v(PHO2)=$&half rise=$&k td=$&settled
    let near = pho2_rise - 50n
    meas tran pho1_fall when v(PHO1)=$&half fall=1 td=$&near
    meas tran pho2b_fall when v(PHO2B)=$&half fall=1 td=$&near
    meas tran pho1b_rise when v(PHO1B)=$&half rise=1 td=$&near
    let overlap = min(overlap, min(pho2_fall - pho1_rise, pho1_fall - pho2_rise))
    let skew = max(skew, max(abs(pho1_rise - pho1b_fall), abs(pho1_fall - pho1b_rise)))
    let skew = max(skew, max(abs(pho2_rise - pho2b_fall), abs(pho2_fall - pho2b_rise)))

    meas tran phf1_fall when v(PHF1)=$&half fall=$&k td=$&settled
    let near = phf1_fall - 50n
    meas tran phf1b_rise when v(PHF1B)=$&half rise=1 td=$&near
    meas tran phf2_rise when v(PHF2)=$&half rise=1 td=$&near
    meas tran phf2b_fall when v(PHF2B)=$&half fall=1 td=$&near
    meas tran phf2_fall when v(PHF2)=$&half fall=$&k td=$&settled
    let near = phf2_fall - 50n
    meas tran phf2b_rise when v(PHF2B)=$&half rise=1 td=$&near
    meas tran phf1_rise when v(PHF1)=$&half rise=1 td=$&near
    meas tran phf1b_fall when v(PHF1B)=$&half fall=1 td=$&near
    let gapf12 = min(phf2_rise, phf2b_fall) - max(phf1_fall, phf1b_rise)
    let gapf21 = min(phf1_rise, phf1b_fall) - max(phf2_fall, phf2b_rise)
    let feedback_gap = min(feedback_gap, min(gapf12, gapf21))
    let skew = max(skew, max(abs(phf1_rise - phf1b_fall), abs(phf1_fall - phf1b_rise)))
    let skew = max(skew, max(abs(phf2_rise - phf2b_fall), abs(phf2_fall - phf2b_rise)))
    let k = k + 1
  end
  let dead[run] = shortest
  if run = 0
    meas tran ph1_first when v(PH1)=$&half rise=1
    meas tran ph1_last when v(PH1)=$&half rise=3
    let period = (ph1_last - ph1_first) / 2
    meas tran supply avg i(vsup) from=$&ph1_first to=$&ph1_last
    let supply_ua = -supply * 1e6
  end
  let run = run + 1
end

* Report
let chop_khz = 1e-3 / period
let dead1_ns = dead[0] * 1e9
let dead4_ns = dead[1] * 1e9
let overlap_ns = overlap * 1e9
let skew_ns = skew * 1e9
let feedback_gap_ns = feedback_gap * 1e9
print chop_khz dead1_ns dead4_ns overlap_ns feedback_gap_ns skew_ns supply_ua
.endc
.end
