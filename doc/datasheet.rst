Datasheet
=========

The leyden-chop front end is a capacitively coupled chopper instrumentation amplifier for ECG and
EMG electrodes. Its gain of 100 (40 dB) is set by Cin = 10 pF and Cfb = 100 fF. The input chopper
modulates the electrode signal to 20 kHz ahead of Cin, the output chopper demodulates it at the
folding nodes of the first stage, and the feedback chopper returns the output to the modulated
domain ahead of Cfb. The input pair's offset and flicker noise therefore appear at 20 kHz, where
they leave a ripple on the output instead of a DC error.

The choppers, the capacitor array and the first stage are drawn and extracted. Every figure of the
front end below comes from a simulation in which those five blocks are their extracted netlists
(capacitance only) and the bias, second stage, pseudo-resistors and clock buffers are schematics
with estimated wire loads. This is called the extracted core below.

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

Run: ``signoff run signoff/frontend.toml`` of 2026-12-24, extracted core, all three corners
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
     - 39.84 dB
     - 39.88 dB
     - 39.5 to 40.5 dB
   * - Residual input offset
     - chopping, DT = 3, 30 samples
     - 0.33 uV
     - 8.4 uV
     - at most 30 uV
   * - Residual input offset at DT = 0
     - 30 samples (``make offset_dt0``)
     - 0.35 uV
     - 9.0 uV
     - at most 30 uV
   * - Residual input offset spread
     - tt, DT = 3, 100 samples (``make offset100``)
     - standard deviation 6.5 uV
     - worst 17.9 uV
     -
   * - Input noise, 0.5 Hz to 1 kHz
     - estimate, electrodes included
     - 2.00 uVrms
     - 2.18 uVrms
     - at most 2.5 uVrms
   * - Closed-loop bandwidth
     - held phase, through the electrodes
     - 4.53 kHz
     - 5.17 kHz
     - at least 3 kHz
   * - Phase margin, differential loop
     - held phases
     - 89.8 deg
     - 90.0 deg
     - at least 55 deg
   * - Phase margin, common-mode loop
     - held phases
     - 74.5 deg
     - 86.5 deg
     - at least 55 deg
   * - Phase margin with SETTLE high
     - worse held phase, differential and common mode
     - 74.5 deg
     - 98.0 deg
     - at least 55 deg
   * - SETTLE loop plateau
     - largest loop gain of the SETTLE loops
     - 7.1
     - 8.1
     - at least 1
   * - Settle resistance
     - one settle device, SETTLE high
     - 20.2 MOhm
     - 24.5 MOhm
     - at least 8.5 MOhm
   * - Power
     - 1.8 V, 27 C, analog blocks and clock buffers, bench current excluded
     - 77.8 uW
     -
     - at most 250 uW
   * - Start-up
     - supply ramp with EN high, and EN rise from S and OUT at VDD
     - 0.30 ms
     - 0.35 ms
     - at most 5 ms
   * - Output ripple at 20 kHz (stretch)
     - 30 samples
     - 0.16 mVpp
     - 159 mVpp
     - under 100 mVpp, missed

   * - CMRR at 50 Hz (stretch)
     - 3 samples a corner, ``make cmrr`` (``doc/records/cmrr.csv``)
     - 98.1 dB
     - 119.5 dB
     - above 90 dB

The CMRR row is recorded outside CI, on the extracted core, and read back by the sign-off.

The noise figure is an estimate. ngspice has no periodic noise analysis, so ``benches/noise.sp`` runs
.noise with the choppers held in each phase, and ``scripts/noise_fold.py`` shifts every source between
the choppers by the odd harmonics of 20 kHz (up to the 19th) before integrating.

.. image:: img/chop_tt.png

.. image:: img/gain_held.png

Offsets with the choppers held
------------------------------

With the clock-buffer inputs held, the loop closes at DC through the pseudo-resistors with unity gain,
so the output offset is the amplifier's own offset in that phase. It changes sign between the two
phases, which is what the choppers remove. ``make held_offset`` records 10 samples a corner in
``doc/records/held_offset.csv`` (extracted core). At tt and fast_hot the output offset lies within
plus or minus 2.5 mV. At slow_cold the operating point with the choppers held is poorly defined,
because the summing nodes are held only by femtoampere currents, and single samples read up to
10 mV, while the summing-node offset stays within 1.9 mV at every corner.

With chopping on and only the load chopper CHload held in one phase, the loads' mismatch is no
longer chopped. The residual offset of the same 10 samples then reads 48 uV to 1.54 mV over the
corners (worst at slow_cold, sample 9), up to 50 times the limit (``make held_offset``,
``doc/records/chload_held.csv``, extracted core).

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
     - 390.2 ns
   * - Input chopper gap, DT = 3
     - 1562.4 ns
     - 1562.5 ns
     - 1562.2 ns
   * - Output chopper overlap (make before break)
     - 3.2 ns
     - 4.8 ns
     - 2.6 ns
   * - Feedback chopper gap (break before make)
     - 2.4 ns
     - 3.3 ns
     - 2.0 ns

Input range
-----------

Chopped, Cin and Cfb behave at baseband as switched-capacitor resistors of 1.25 MOhm and 125 MOhm, so
the amplifier is DC-coupled with a gain of about 96 for a DC electrode offset. ``make input_range``
sweeps a DC offset behind the electrodes at every corner (``doc/records/input_range.csv``, extracted
core):

.. list-table::
   :header-rows: 1

   * - DC electrode offset
     - Output DC
     - 500 Hz gain
     - Output common mode, tt / slow_cold / fast_hot
     - Ripple
   * - 0 mV
     - 0 V
     - 39.84 to 39.88 dB
     - 897 / 809 / 985 mV
     - under 0.3 mVpp
   * - 4 mV
     - 0.38 V
     - 40.09 to 40.10 dB
     - 894 / 837 / 965 mV
     - 8 to 9 mVpp
   * - 8 mV
     - 0.76 to 0.77 V
     - 40.28 to 40.34 dB
     - 758 / 989 / 792 mV
     - 16 to 18 mVpp
   * - 10 mV
     - 0.96 V
     - 40.38 to 40.43 dB
     - 662 / 1062 / 695 mV
     - 20 to 23 mVpp

Up to 4 mV the output common mode stays within 30 mV of its rest level. Beyond that the CMFB sense
pairs saturate and the common mode moves by up to 250 mV at 10 mV, while the gain rises by 0.5 dB.
Only positive offsets were swept, and the circuit is symmetric. Keep the electrode offset within
plus or minus 4 mV until the DC servo of a later revision exists.

Layout
------

Each drawn block is one Magic Tcl script under ``layout/`` that places the PDK's device generators.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - chopper_in, chopper_fb
     - 9.5 x 13.9 um, 9.5 x 12.9 um
     - four gates in one row, mirrored about the centre, so every clock couples equally onto AP and AN
       (YP and YN)
   * - chopper_out
     - 8.3 x 5.0 um
     - as the other choppers, exact symmetry on CP and CN
   * - cap_array
     - 233.0 x 120.6 um
     - whole columns of Cin_P and Cin_N (P N N P), common centroid, dummy ring, Cfb units at the east
       edge so that Y crosses no S plate
   * - first_stage
     - 38.1 x 113.2 um
     - pair in two rows D A B B A D over D B A A B D, sinks as a checkerboard, cascodes and loads
       A B B A, CHload and its clocks at the top, 55 um from the pair

``make coupling`` prints the extracted coupling of each chopper clock onto the P and N signal nodes
(``doc/records/clock_coupling.txt``). Onto SP and SN it is below the extraction's resolution, onto AP,
AN, YP and YN it is equal on both sides, and the largest difference, 0.027 fF, falls on the load
sources in the current path.

.. image:: img/layout_cap_array.png

.. image:: img/layout_first_stage.png

.. image:: img/layout_chopper_in.png

Limitations
-----------

* The ripple misses its stretch limit. It is about 80 times the input pair's offset, because the
  pseudo-resistors are far too slow to store that offset on the summing nodes.
* The input chopper's on-resistance at slow_cold is 4.73 kOhm against its limit of 5 kOhm, since its
  PMOS was halved to cut the residual offset spread.
* The sinks carry most of the input noise. Lowering their share needs the same degeneration in the
  bias block's NB reference.
* The real-number model, the logic benches and the phase generator's flow are not built yet.
  ``signoff/pending`` lists them.
