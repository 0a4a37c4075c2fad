Datasheet
=========

The leyden-chop front end is a capacitively coupled chopper instrumentation amplifier for ECG and
EMG electrodes on SKY130. Its gain of 100 (40 dB) is set by Cin = 10 pF and Cfb = 100 fF. The input
chopper modulates the electrode signal to 20 kHz ahead of Cin, the output chopper demodulates it at
the folding nodes of the first stage, and the feedback chopper returns the output to the modulated
domain ahead of Cfb. The input pair's offset and flicker noise therefore appear at 20 kHz, where
they leave a ripple on the output instead of a DC error. A load chopper (CHload) chops the PMOS loads
of the first stage together with the output chopper, so their mismatch is removed too.

The OTA has two stages: a folded-cascode first stage with an LVT PMOS input pair (gm1 about 50 uS)
and class A Miller second stages with a continuous-time common-mode feedback to VCM_REF = VDD/2.
Back-to-back pseudo-resistors across each Cfb set the summing-node common mode. A small synthesised
phase generator divides the 2.56 MHz clock by 128, inserts the input chopper's dead time and runs the
start-up sequence.

The choppers, the capacitor array and the first stage are drawn, and placed and wired as one cell,
the core. Every transistor figure of the front end below comes from a simulation in which the core is
its extracted netlist (capacitance only), with the routes between its blocks, and the bias, second
stage, pseudo-resistors and clock buffers are schematics with estimated wire loads. This is called
the extracted core below. A real-number
SystemVerilog model of the whole front end, described in its own section, takes its parameters from
simulations of the same netlists at each corner.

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

Operation
---------

Apply VDD, the 5 uA bias current into IBIAS and the 2.56 MHz clock, and set EN high. The phase
generator is held in reset while EN or READY is low and leaves it two clocks after both are high, so
EN can be strapped high through the supply ramp. After reset, PRESET ties the summing nodes to
VCM_REF for four chopping periods (200 us), and SETTLE then holds them near VCM_REF through about
20 MOhm until the middle of phase 1 of the 33rd period (about 1.61 ms). From then on the output
follows the electrodes with a gain of 100. The outputs settle to within 10 mV of their final level
within 0.35 ms of the supply ramp or of EN at every corner (see Start-up), and the gain and offset
figures below are read from 2 ms on.

DT sets the input chopper's dead time to DT + 1 clock periods (390 ns to 1.56 us). Every figure below
is taken at DT = 3, which gives the most time for the switch charge to settle, and the residual offset
at DT = 0 is given too. DT may be changed while running, and the new gap applies from the next
chopping period.

The amplifier is DC-coupled for electrode offsets (see Input range), so the electrode offset must stay
within plus or minus 4 mV.

Characteristics
---------------

Run: ``signoff run signoff/frontend.toml`` in the clean-clone CI run of 2026-12-25 (SIGNOFF PASS),
extracted core, all three corners (tt: 1.8 V, 27 C; slow_cold: ss, 1.62 V, 0 C, resistors and
capacitors high; fast_hot: ff, 1.98 V, 70 C, resistors and capacitors low). Mismatch rows use 10 fixed-seed samples a corner.
Records made outside CI name their make target and record file. The plots were drawn by ``make
plots`` from that run and from a ``make model_spectrum`` run of the same day.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Max
     - Limit
   * - Gain
     - 500 Hz, 1 mVpp through the electrodes, DT = 3
     - 39.85 dB
     - 39.89 dB
     - 39.5 to 40.5 dB
   * - Gain with 4 mV of electrode offset
     - as above, DC offset behind the electrodes
     - 39.84 dB
     - 39.89 dB
     - 39.5 to 40.5 dB (the project's own row)
   * - Residual input offset
     - chopping, DT = 3, 30 samples
     - 0.11 uV
     - 12.2 uV
     - at most 30 uV
   * - Residual input offset at DT = 0
     - 30 samples (``make offset_dt0``)
     - 0.03 uV
     - 10.7 uV
     - at most 30 uV
   * - Residual input offset spread
     - tt, DT = 3, 100 samples (``make offset100``)
     - standard deviation 5.1 uV
     - worst 16.0 uV
     -
   * - Input noise, 0.5 Hz to 1 kHz
     - estimate, electrodes included
     - 1.28 uVrms
     - 1.44 uVrms
     - at most 2.5 uVrms
   * - Closed-loop bandwidth
     - held phase, through the electrodes
     - 4.54 kHz
     - 5.18 kHz
     - at least 3 kHz
   * - Phase margin, differential loop
     - held phases
     - 89.8 deg
     - 90.0 deg
     - at least 55 deg
   * - Phase margin, common-mode loop
     - held phases; voltage injection alone at CMC, which reads this loop's margin high
     - 74.2 deg
     - 86.4 deg
     - at least 55 deg
   * - Phase margin with SETTLE high
     - worse held phase, differential and common mode; the common-mode figure from a voltage
       injection alone at CMC, which reads that loop's margin high
     - 74.2 deg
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
     - 79.7 uW
     -
     - at most 250 uW
   * - Standby current from VDD
     - EN low, ``make standby`` (``doc/records/standby.csv``)
     - 0.03 nA
     - 717 nA
     -
   * - Start-up
     - supply ramp with EN high, and EN rise from S and OUT at VDD
     - 0.30 ms
     - 0.35 ms
     - at most 5 ms
   * - Model against transistors
     - magnitude of the 500 Hz gain difference
     - 0.070 dB
     - 0.097 dB
     - at most 0.2 dB
   * - VCM_REF against VDD/2
     - every held-phase operating point of the ac and noise benches
     - 1.52 mV
     - 1.93 mV
     - at most 3 mV (the project's own row)
   * - Output ripple at 20 kHz (stretch)
     - 30 samples, read from 2 to 4 ms
     - 2.7 mVpp
     - 91.6 mVpp
     - under 100 mVpp
   * - Output ripple at 20 kHz, 100 samples (stretch)
     - tt, read from 2 to 4 ms (``make offset100``, ``doc/records/offset100.csv``)
     - 1.0 mVpp
     - 256 mVpp
     - under 100 mVpp: missed, 28 of 100 samples above
   * - CMRR at 50 Hz (stretch)
     - 3 samples a corner, ``make cmrr`` (``doc/records/cmrr.csv``)
     - 98.1 dB
     - 112.6 dB
     - above 90 dB
   * - PSRR at 50 Hz
     - 3 samples a corner, ``make psrr`` (``doc/records/psrr.csv``)
     - 92.3 dB
     - 114.1 dB
     -

The CMRR row is recorded outside CI, on the extracted core, and read back by the sign-off.

.. image:: img/chop_tt.png

.. image:: img/gain_held.png

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate. ``benches/noise.sp`` runs
.noise with the choppers held in each phase, and ``scripts/noise_fold.py`` shifts every source between
the input and output choppers by the odd harmonics of 20 kHz (up to the 19th) before integrating over
0.5 Hz to 1 kHz. The held-phase density is flicker noise up to tens of kHz, which chopping
moves to 20 kHz and beyond. The dashed lines give the flat density that carries the chopped estimate
over the band: 41.6 nV/rtHz at tt, 40.4 nV/rtHz at slow_cold and 45.5 nV/rtHz at fast_hot (the
sign-off run above). The input pair and the NMOS sinks of the first stage carry most of it, and the
electrode resistors about a tenth of the power. Each sink unit is two 2/12 devices in series on a
gate line of its own, which gives it about half the gm of the 2/8 unit that it replaced, and cut the
estimate from 2.00 to 2.18 uVrms to 1.28 to 1.44 uVrms.

.. image:: img/noise_density.png

Start-up
--------

The start-up bench ramps VDD with EN high from time zero, and in a second case raises EN with the
summing nodes and outputs forced to VDD. The figure is the time until the output common mode and the
chopping-period average of the differential output stay within 10 mV of their final values:
0.30 ms at tt and fast_hot and 0.35 ms at slow_cold (limit 5 ms, the sign-off run above, extracted
core).

.. image:: img/startup.png

Power-down
----------

With EN low the bias block turns every current off, the outputs are pulled to VSS, and the phase
generator parks the choppers in phase 1 with SETTLE and PRESET on. ``make standby`` runs the whole
front end for 200 us with EN low and the clock running, and averages the current from VDD over the
last 100 us (``doc/records/standby.csv``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Current from VDD
     - Current into IBIAS
   * - tt
     - 5.8 nA
     - 0.004 nA
   * - slow_cold
     - 0.03 nA
     - 0.0001 nA
   * - fast_hot
     - 717 nA
     - 0.56 nA

The fast_hot figure is leakage at 70 C. A one-off operating point with a supply for each block,
which is not kept as a record, put 719 of its 721 nA in the clock buffers. The phase generator's own leakage is not included,
because it is simulated as logic with no supply pin. With EN low the input diodes' drain is opened by
a switch and a small PMOS pulls the IBIAS pin to VDD, so your bias generator must be able to rise to
VDD. The bench feeds the pin from a PMOS mirror at the corner's VDD, which then carries almost
nothing.

Offsets with the choppers held
------------------------------

With the clock-buffer inputs held, the loop closes at DC through the pseudo-resistors with unity gain,
so the output offset is the amplifier's own offset in that phase. It changes sign between the two
phases, which is what the choppers remove. ``make held_offset`` records 10 samples a corner in
``doc/records/held_offset.csv`` (extracted core). At tt and fast_hot the output offset lies within
plus or minus 1.6 mV. At slow_cold the operating point with the choppers held is poorly defined,
because the summing nodes are held only by femtoampere currents: 6 of the 10 samples needed ngspice's
transient fallback and are marked doubtful, and single samples read up to 19 mV, while the
summing-node offset stays within 1.6 mV at every corner.

With chopping on and only the load chopper CHload held in one phase, the loads' mismatch is no
longer chopped. The residual offset of the same 10 samples then reads 51 uV to 1.21 mV over the
corners (worst at slow_cold, sample 2), up to 40 times the limit (``make held_offset``,
``doc/records/chload_held.csv``, extracted core).

Timing
------

The phase generator divides CLK by 128. With g = DT + 1, PH1 is high for counts g to 63 and PH2 for
counts 64 + g to 127. The output and load choppers, and the feedback chopper, change only at the make
edge of PH1 and PH2: the output and load choppers make before they break (2.6 to 4.8 ns of overlap),
and the feedback chopper breaks before it makes (about 2 ns), so the loop stays closed through the
input chopper's gap. After reset, PRESET ties the summing nodes to VCM_REF for four chopping periods,
and SETTLE holds them near VCM_REF through about 20 MOhm until the middle of the 33rd period's phase 1
(about 1.61 ms). The figures below are those of the phases bench in the sign-off run above
(the clock buffers with estimated wire loads, driving the extracted core with the first stage's
bias held at its typical levels).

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
     - 390.1 ns
   * - Input chopper gap, DT = 3
     - 1562.4 ns
     - 1562.5 ns
     - 1562.1 ns
   * - Output chopper overlap (make before break)
     - 3.3 ns
     - 4.8 ns
     - 2.6 ns
   * - Feedback chopper gap (break before make)
     - 2.3 ns
     - 3.3 ns
     - 2.0 ns

Phase generator
---------------

``rtl/phase_gen.sv`` is verified by three benches of its own, each run once by the sign-off:

* ``logic``: a self-checking testbench in Verilator (``rtl/tb/phase_gen_tb.sv``) around the
  real-number model. It checks the divide ratio, the gap for each DT, that PH1 and PH2 never overlap,
  that the output and feedback chopper phase changes at every make edge and nowhere else, PRESET and
  SETTLE in order after reset, a DT change while running, EN and READY dropped while running, and
  that the model's output is the input times 100 (39.5 to 40.5 dB) once settled. 0 failures.
* ``reset``: an Icarus testbench (``rtl/tb/phase_gen_reset_tb.sv``) that starts every register
  unknown and runs EN high through a READY rise, EN low and both low. 0 unknown outputs.
* ``flow``: ``flow/run.sh`` (``make flow``) takes the logic through the stock OpenROAD flow on
  sky130_fd_sc_hd, routed, and times it with the routed parasitics at both supply ends with a 5%
  derate. The kit's Liberty stops at 1.60 V (ss_100C_1v60) and 1.95 V (ff_n40C_1v95), so these stand
  for the slow end (1.62 V) and the fast end (1.98 V). No library covers 1.98 V. The flow's routing
  DRC, the platform's KLayout deck, Magic's full deck, the antenna check and the unrouted-net count
  all give 0. The cells clkdlybuf4s15 and a2111oi_0 are kept out, because the platform's GDS of them
  fails licon.8a in Magic.

The figures below come from the ``flow`` bench of the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack (output budget at the slow corner)
     - 7.81 ns
     - at least 0
   * - Worst hold slack (removal at the fast corner)
     - 0.103 ns
     - at least 0
   * - Violations
     - 0
     - 0
   * - Cells, die
     - 88 cells besides fill and taps, 62.2 x 62.2 um
     -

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
     - 39.85 to 39.89 dB
     - 897 / 808 / 987 mV
     - under 1 mVpp
   * - 4 mV
     - 0.38 V
     - 39.84 to 39.89 dB
     - 898 / 817 / 982 mV
     - 9 to 10 mVpp
   * - 8 mV
     - 0.76 to 0.77 V
     - 39.85 to 39.89 dB
     - 789 / 788 / 850 mV
     - 18 to 19 mVpp
   * - 10 mV
     - 0.96 to 0.97 V
     - 39.84 to 39.89 dB
     - 693 / 692 / 753 mV
     - 22 to 24 mVpp

Up to 4 mV the output common mode stays within 10 mV of its rest level. Beyond that the CMFB sense
pairs saturate and the common mode falls by up to 235 mV at 10 mV, while the gain stays within
0.01 dB. Only positive offsets were swept, and the circuit is symmetric. The ``gain_electrode_offset``
row of the sign-off holds the gain at 4 mV at every corner. Keep the electrode offset within plus or
minus 4 mV until the DC servo of a later revision exists.

Supply and common-mode rejection
--------------------------------

``make psrr`` runs the chopping front end with 100 mVpp of 50 Hz on VDD and a 500 Hz, 1 mVpp
differential tone, and refers the differential output at 50 Hz to the input through the 500 Hz gain
(``doc/records/psrr.csv``, 3 mismatch samples a corner, extracted core). ``make cmrr`` does the same
with 100 mVpp of 50 Hz common mode on both electrodes (``doc/records/cmrr.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - PSRR, samples 1 / 2 / 3
     - Differential output over the supply's 50 Hz
     - Output common mode over the supply's 50 Hz
   * - tt
     - 105.4 / 111.6 / 105.3 dB
     - -65.5 / -71.7 / -65.4 dB
     - -6.0 dB
   * - slow_cold
     - 94.5 / 92.3 / 102.3 dB
     - -54.7 / -52.4 / -62.4 dB
     - -6.1 dB
   * - fast_hot
     - 114.1 / 110.2 / 103.8 dB
     - -74.3 / -70.3 / -63.9 dB
     - -6.0 dB

The worst sample gives 92.3 dB (slow_cold, sample 2), and the samples of one corner spread by up to
10 dB. A run without mismatch was not made for this revision, so how much of the leak does not come
from mismatch is not known. The output common mode follows VDD/2 by design, since VCM_REF
is half the supply. In this bench the phase generator's outputs stay at the corner's fixed supply
while the clock buffers see the 50 Hz.

Real-number model
-----------------

``model/frontend_model.sv`` is a real-number SystemVerilog model of the analog front end, driven by
the phase generator's own outputs. It runs in Verilator and Icarus and takes one step on every edge
of CLK (195 ns). Every quantity is differential, with each capacitor and resistor one side's value.
In each step it conserves the charge on the summing nodes S:

* Cin (vS - vA) + Cfb (vS - vY) + Cp vS changes only by the current through the pseudo-resistors Rp
  (S to Y), and through the settle or preset devices (S to VCM_REF) while SETTLE or PRESET is on.
* While the input chopper is closed, A is the electrode pin, crossed in phase 2, and the pins and S
  are solved together, with each electrode as 51 kOhm in parallel with 47 nF. The charge that Cin
  takes from the pins at every reversal is the switched-capacitor resistance of 1/(4 fchop Cin).
  During the gap A floats and keeps the charge on Cin.
* Y is the output, crossed in phase 2 by the feedback chopper.
* The first stage's current gm1 (vS + Vos,pair), multiplied by the output chopper's sign, plus the
  unchopped offset Vos,rest, is integrated on the Miller capacitor Cm with a DC gain A0, followed by
  a second pole f2 and an output limit of 1.5 V. The limit is assumed and is not taken from a
  simulation.
* Input-referred noise is a seeded Gaussian source, flat at the density from .noise up to two poles
  at 8 kHz, so that the chopper does not fold it a second time.

The pair's offset, chopped by the output chopper, leaves a triangle of about gm1 Vos,pair / (2 fchop
Cm) peak to peak on the output, which is the ripple.

The ``model`` bench (``scripts/model_bench.py``) finds the parameters at each corner from simulations
of the same netlists that the sign-off uses:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - Cin, Cfb
     - AC of the extracted core, driven at IN through the input chopper held straight and at Y with
       the feedback chopper open, S held by sources (``benches/model/blocks.sp``)
   * - Cp
     - charge balance at S in a closed-loop AC of the whole front end held in phase 1, at 1 kHz
       (``benches/model/held.sp``)
   * - gm1 / Cm, A0, f2
     - the same AC, OTA output over the S voltage: unity-gain frequency, lowest-frequency gain, and
       the phase lag beyond 90 deg at a tenth of the unity-gain frequency
   * - Cm
     - AC of the second stage's Miller capacitors as the netlist gives them
   * - Rp, settle and preset resistance
     - AC of the pseudo-resistor block with its own bias, SETTLE low, SETTLE high, PRESET on
   * - Vos,pair and Vos,rest
     - output offsets with the choppers held in phase A and B: half their difference and minus half
       their sum
   * - noise density
     - the noise bench's folded estimate over 0.5 Hz to 1 kHz, divided by the square root of the
       bandwidth

The bench then runs the model with the chop bench's stimulus (500 Hz, 1 mVpp through the electrode
model, DT = 3, noise off) and runs the transistors' chop deck in the same command, and prints the
magnitude of the difference of the two 500 Hz gains. The model's bandwidth comes from a sine sweep
with the choppers held in phase 1, and its noise from 2 s of its output with no input.

Model and transistors side by side, from the ``model`` bench of the sign-off run above (the
transistor gain is the chop deck run inside the same command; the held bandwidth and noise of the
transistors are the ``ac`` and ``noise`` benches of the same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain, model / transistors
     - 39.955 / 39.885 dB
     - 39.946 / 39.849 dB
     - 39.962 / 39.880 dB
   * - Gain error (the row)
     - 0.070 dB
     - 0.097 dB
     - 0.082 dB
   * - Bandwidth, held phase, model / transistors
     - 4.84 / 4.90 kHz
     - 4.48 / 4.54 kHz
     - 5.27 / 5.18 kHz
   * - Input noise, model output / .noise estimate
     - 1.31 / 1.32 uVrms
     - 1.27 / 1.28 uVrms
     - 1.43 / 1.44 uVrms
   * - Residual offset, model / transistors, no mismatch
     - 0.82 / 0.29 uV
     - 0.93 / 0.10 uV
     - 0.72 / 0.80 uV
   * - Ripple, model / transistors, no mismatch
     - 0.02 / 0.76 mVpp
     - 0.02 / 0.62 mVpp
     - 0.05 / 0.93 mVpp
   * - Cin, Cfb, Cp
     - 10.49 pF, 104.8 fF, 0.97 pF
     - 11.94 pF, 119.4 fF, 0.95 pF
     - 9.16 pF, 91.5 fF, 0.75 pF
   * - gm1, Cm
     - 52.1 uS, 15.6 pF
     - 53.4 uS, 17.5 pF
     - 49.6 uS, 13.8 pF
   * - A0, f2
     - 128 dB, 2.7 MHz
     - 129 dB, 4.7 MHz
     - 122 dB, 1.8 MHz
   * - Pseudo-resistor Rp, settle resistance
     - 27 TOhm, 20.2 MOhm
     - 284 TOhm, 20.2 MOhm
     - 284 GOhm, 24.5 MOhm
   * - Noise density
     - 41.6 nV/rtHz
     - 40.4 nV/rtHz
     - 45.5 nV/rtHz

The model reads about 0.08 dB more gain than the transistors at every corner. It leaves out the
switches' on-resistance, their charge injection and the feedback chopper's 2 ns break. Without
mismatch the transistors' ripple comes mostly from clock feedthrough and switch charge, which the
model does not have, so the model's ripple is only the pair-offset triangle. Its noise is the .noise
estimate put back as a source, so the agreement in that row shows only that the source is scaled
right.

Records made on the model, each by one make target, with the parameters of a ``model`` bench run at
that corner:

* ``make model_ripple`` (``doc/records/model_ripple.csv``): 10 s at fast_hot from a zero start, with
  the pair offset of the worst ripple sample (fast_hot sample 4, -1.24 mV, from the held-phase
  record). The ripple falls from 110 mVpp in the first 2 ms, where the chop bench reads 91.6 mVpp on
  the transistors, to 24 mVpp after 1 s and a steady 15.4 mVpp after about 3 s. The pseudo-resistors
  store the pair's offset on S with a time constant of about 0.4 s at fast_hot. At tt they are about
  100 times larger, so the same settling should take about 100 times longer (not run).
* ``make model_spectrum`` (``doc/records/model_spectrum.csv``): 4 s of output at tt with the chop
  stimulus and noise. Gain 39.95 dB, THD -73 dB, SNR 48.7 dB in 0.5 Hz to 1 kHz for 1 mVpp, input
  noise 1.30 uVrms.
* ``make model_linearity`` (``doc/records/model_linearity.csv``): the gain at tt stays at 39.95 dB
  within 0.01 dB from 1 to 30 mVpp and drops once the output reaches the model's assumed 1.5 V limit
  (35 mVpp). The model has no other nonlinearity, so this record shows only where the output limits.
  The transistors' large-signal behaviour is in Input range.
* ``make model_fault`` (``doc/records/model_fault.csv``): the planted Miller capacitor fault (44 x 88
  um units instead of 44 x 44 um) on a copy at tt. Cm goes from 15.6 to 31.1 pF, and the model's
  bandwidth falls from 4.84 to 2.42 kHz with the transistors' from 4.90 to 2.53 kHz, which fails the
  bandwidth row.

.. image:: img/model_spectrum.png

Changes from the organic reference design
-----------------------------------------

This design departs from the all-PMOS organic-transistor front end described in the Core Solver
Overview (sections chopper.py, Front-end stimulus, corners.py and Calibration Status). That design
has a fully differential core with a cross-coupled positive-feedback load, an eight-switch PMOS
commutator chopper at 225 Hz with finite break-before-make edges, and AC coupling to the dry
electrodes. Its calibrated figures are 21.37 dB of gain and 12.59 uVrms of input noise chopped, and
22.9 dB, 549 Hz and 37 uVrms unchopped.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Gain set by Cin/Cfb in a closed loop, instead of by a cross-coupled positive-feedback load
     - Complementary SKY130 devices give a stable loop with an exact gain of 100, and there is no
       latch state to screen for. The mismatch samples of the offset row show that no sample rails.
   * - Complementary devices with an LVT PMOS input pair and LVT transmission gates in the input and
       feedback choppers
     - At slow_cold a regular pfet_01v8 of W/L 20/1 needs Vsg = 1.03 V at 1 uA, above the 0.81 V
       left by a VDD/2 input common mode, and a regular gate of W = 4 um has 69 kOhm at 0.9 V.
   * - Input chopper ahead of Cin, and a third chopper CHfb on the feedback capacitors
     - The summing nodes are in the modulated domain, so the feedback must be modulated again before
       Cfb.
   * - Output and load choppers switch at the make edge of the input and feedback choppers, make
       before break by a few ns, and hold their phase through the gap
     - A gap at the folding nodes collapses them, and an overlap for the whole gap lets the unchopped
       cascode mismatch act for g of every 64 clocks.
   * - A fourth chopper CHload at the sources of the PMOS load cascodes
     - Without it the loads' mismatch is unchopped and would need thousands of um2 a device to stay
       under 10 uV.
   * - Break-before-make only in the input and feedback choppers
     - They keep the reference's finite break-before-make edges, since an overlap would short the
       electrodes or the outputs. The output and load choppers overlap instead, because a gap
       collapses the folding nodes.
   * - Chopping at 20 kHz instead of 225 Hz
     - The chopping frequency must lie well above the 1 kHz signal band and the pair's flicker
       corner. A higher chopping frequency also makes the ripple smaller, because the pair's offset
       is integrated on Cm for half a period.
   * - DC coupling through the chopped capacitors, instead of AC coupling at the electrodes
     - Chopped, Cin and Cfb act as switched-capacitor resistors of 1.25 and 125 MOhm, so the gain is
       100 down to DC. The input range is therefore plus or minus 4 mV of electrode offset, until a
       DC servo is added.
   * - A phase generator with a synchronised reset, PRESET and SETTLE
     - The summing nodes would otherwise keep the supply ramp's charge for seconds to hours, and
       the near-threshold settle devices cannot bring them from a rail.

Layout
------

Each drawn block is one Magic Tcl script under ``layout/`` that places the PDK's device generators,
and ``layout/core.tcl`` places the five blocks' GDS as one cell and draws the routes between them.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - chopper_in, chopper_fb
     - 13.3 x 13.9 um, 13.3 x 12.9 um
     - four gates in one row, mirrored about the centre, so every clock couples equally onto AP and AN
       (YP and YN)
   * - chopper_out
     - 12.2 x 5.5 um
     - as the other choppers, exact symmetry on CP and CN
   * - cap_array
     - 233.0 x 120.6 um
     - whole columns of Cin_P and Cin_N (P N N P), common centroid, dummy ring, Cfb units at the east
       edge so that Y crosses no S plate
   * - first_stage
     - 38.3 x 131.1 um
     - pair in two rows D A B B A D over D B A A B D, stacked sinks as a checkerboard, cascodes and
       loads A B B A, CHload and its clocks at the top, 55 um from the pair, behind a VDD strap
   * - core
     - 410.7 x 120.6 um
     - the array at the centre, the first stage turned west of it with SP above SN on the array's
       axis, S in mirror-image metal5 routes over the array's VSS dummies, no clock beside S, A or Y,
       chopper clocks to pins at the west and east edges

``make coupling`` lists the extracted coupling of every net of the core onto every chopper clock
(``doc/records/clock_coupling.txt``). No clock couples onto SP or SN at all. Onto any other signal or
bias net the largest unmatched coupling is 0.59 fF, from PHO2B onto IN_N, where the electrodes' 47 nF
swamp it. Onto the output chopper's C nodes it is 0.18 fF, whose charge refers to the input as well
under 1 uV, and AP and AN see at most 0.10 fF more from one output-chopper clock than the other side,
which the clock of the opposite phase cancels.

.. image:: img/layout_core.png

.. image:: img/layout_cap_array.png

.. image:: img/layout_first_stage.png

.. image:: img/layout_chopper_in.png

Limitations
-----------

* The ripple misses its stretch limit in 28 of 100 samples at tt (worst 256 mVpp, ``make
  offset100``). It is about 90 times the input pair's offset. The model shows the pseudo-resistors
  storing that offset on the summing nodes within seconds at fast_hot, and about 100 times more
  slowly at tt. A ripple-reduction loop is planned for a later revision.
* The amplifier is DC-coupled for electrode offsets. Keep them within plus or minus 4 mV.
* The input chopper's on-resistance at slow_cold is 4.73 kOhm against its limit of 5 kOhm, since its
  PMOS was halved to cut the residual offset spread.
* The noise figure is an estimate from .noise in the held phases, since ngspice has no periodic noise
  analysis.
* The bias, second stage, pseudo-resistors and clock buffers are schematics with estimated wire
  loads. Only the core is drawn.
* With EN low the IBIAS pin is pulled to VDD, so the bias generator that drives it must reach VDD.
* The model's output limit of 1.5 V is assumed, and the model has no switch resistance, charge
  injection or clock feedthrough.
