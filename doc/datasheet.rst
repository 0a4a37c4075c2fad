Datasheet
=========

The leyden-chop front end is a capacitively coupled chopper instrumentation amplifier for ECG and
EMG electrodes. Its gain of 100 (40 dB) is set by Cin = 10 pF and Cfb = 100 fF. The input chopper
modulates the electrode signal to 20 kHz ahead of Cin, the output chopper demodulates it at the
folding nodes of the first stage, and the feedback chopper returns the output to the modulated
domain ahead of Cfb. The input pair's offset and flicker noise therefore appear at 20 kHz, where
they leave a ripple on the output instead of a DC error.

Every figure here comes from the schematic with estimated wire loads. The layout of the choppers, the
capacitor array and the first stage has not been drawn, so none of them comes from an extracted
netlist yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - IN_P, IN_N
     - analog in
     - electrodes, each modelled as 51 kOhm in parallel with 47 nF, returned to 0.9 V
   * - IBIAS
     - analog in
     - 5 uA sunk by the IP
   * - CLK
     - digital in
     - 2.56 MHz, to the phase generator
   * - EN
     - digital in, static
     - 1 runs, 0 powers down (outputs pulled to VSS, choppers parked in phase 1)
   * - DT[1:0]
     - digital in, static
     - dead time of DT + 1 clock periods in the input chopper
   * - OUT_P, OUT_N
     - analog out
     - 40 dB differential output around VDD/2, 10 pF on each pin
   * - PH1, PH2
     - digital out
     - buffered input chopper phases
   * - READY
     - digital out
     - high once VDD and IBIAS are up, releases the phase generator's reset

Characteristics
---------------

Run: ``signoff run signoff/frontend.toml`` of 2026-12-23, schematic, all three corners
(tt: 1.8 V, 27 C; slow_cold: ss, 1.62 V, 0 C, resistors and capacitors high; fast_hot: ff, 1.98 V,
70 C, resistors and capacitors low). Mismatch rows use 10 fixed-seed samples a corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Max
     - Limit
   * - Gain
     - 500 Hz, 1 mVpp through the electrodes, DT = 3
     - 39.87 dB
     - 39.89 dB
     - 39.5 to 40.5 dB
   * - Residual input offset
     - chopping, DT = 3, 30 samples
     - 1.5 uV
     - 20.2 uV
     - at most 30 uV
   * - Input noise, 0.5 Hz to 1 kHz
     - estimate, electrodes included
     - 2.01 uVrms
     - 2.15 uVrms
     - at most 2.5 uVrms
   * - Closed-loop bandwidth
     - held phase, through the electrodes
     - 4.53 kHz
     - 5.30 kHz
     - at least 3 kHz
   * - Phase margin, differential loop
     - held phases
     - 89.8 deg
     - 90.0 deg
     - at least 55 deg
   * - Phase margin, common-mode loop
     - held phases
     - 74.0 deg
     - 85.9 deg
     - at least 55 deg
   * - Phase margin with SETTLE high
     - worse held phase, differential and common mode
     - 74.1 deg
     - 143.3 deg
     - at least 55 deg
   * - Power
     - 1.8 V, 27 C, analog blocks and clock buffers, bench current excluded
     - 77.1 uW
     -
     - at most 250 uW
   * - Start-up
     - supply ramp with EN high, and EN rise from S and OUT at VDD
     - 1.7 ms
     - 1.7 ms
     - at most 5 ms
   * - Output ripple at 20 kHz (stretch)
     - 30 samples
     - 6.0 mVpp
     - 193 mVpp
     - under 100 mVpp, missed
   * - CMRR at 50 Hz (stretch)
     - 100 mVpp common mode, tt, 3 samples (``make cmrr CORNERS=tt``)
     - 100.0 dB
     - 115.2 dB
     - above 90 dB

The noise figure is an estimate. ngspice has no periodic noise analysis, so ``benches/noise.sp`` runs
.noise with the choppers held in each phase, and ``scripts/noise_fold.py`` shifts every source between
the choppers by the odd harmonics of 20 kHz (up to the 19th) before integrating.

.. image:: img/chop_tt.png

.. image:: img/gain_held.png

Timing
------

The phase generator divides CLK by 128. With g = DT + 1, PH1 is high for counts g to 63 and PH2 for
counts 64 + g to 127. The output and load choppers, and the feedback chopper, change only at the make
edge of PH1 and PH2: the output and load choppers make before they break (2.5 to 4.7 ns of overlap),
and the feedback chopper breaks before it makes (about 2 ns), so the loop stays closed through the
input chopper's gap. After reset, PRESET ties the summing nodes to VCM_REF for four chopping periods,
and SETTLE holds them near VCM_REF through about 9 MOhm until the middle of the 33rd period's phase 1
(about 1.61 ms).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Chopping frequency
     - 20.0 kHz
     - 20.0 kHz
     - 20.0 kHz
   * - Input chopper gap, DT = 0
     - 390.6 ns
     - 390.5 ns
     - 390.3 ns
   * - Input chopper gap, DT = 3
     - 1562.4 ns
     - 1562.4 ns
     - 1562.2 ns

Input range
-----------

Chopped, Cin and Cfb behave at baseband as switched-capacitor resistors of 1.25 MOhm and 125 MOhm, so
the amplifier is DC-coupled with a gain of about 100. A DC electrode offset appears at the output
amplified: 5 mV behind the electrodes gives 0.48 V differential at tt (``startup`` bench, offset case,
with 11 to 13 mVpp of ripple after start-up over the corners). Offsets beyond about 8 mV saturate the output until the DC
servo of a later revision exists.

Limitations
-----------

* The ripple misses its stretch limit. It is about 78 times the input pair's offset, because the
  pseudo-resistors are far too slow to store that offset on the summing nodes.
* At slow_cold the held-phase benches reach their operating point only through ngspice's transient
  fallback, because the summing nodes connect to nothing stronger than about 1e-15 S with SETTLE and
  PRESET off.
* Edges of SETTLE and PRESET couple onto VCM_REF, which is a 225 kOhm resistor tap without decoupling.
* The real-number model, the logic benches, the phase generator's flow and every layout are not built
  yet. ``signoff/pending`` lists them.
