Design review
=============

The plan was reviewed before any circuit was designed, and a second time later, by reading the
specification and the plan and working concrete cases through them. Nothing in either review was
simulated. The first cut and the first revision were then reviewed as built, each section saying
what was run for it. Each case that held is listed here with its fix and the run or test that covers
it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With EN strapped high during the supply ramp, the counter, the dead-time register and SETTLE
       start in random states and are never reset, so the summing nodes can keep the ramp's charge
       for a very long time.
     - High
     - The bias block drives READY once VDD and IBIAS are up. The phase generator is held in reset
       while EN or READY is low and leaves reset two clocks after both are high.
     - ``startup`` bench, ramp case, with EN high from time zero. The Verilator model starts from
       random register values with a fixed seed. The Icarus reset test comes with the logic benches
       and is on the pending list.
   * - R2
     - If the output chopper overlaps its two states for the whole gap, the NMOS cascodes share a
       source and split their current by their threshold mismatch for g of every 64 clocks,
       unchopped (6.7 uV per mV of mismatch at DT = 3).
     - High
     - CHout and CHload hold their state through the gap and change at the make edge of CHin and
       CHfb, make-before-break by a few nanoseconds.
     - ``chop`` bench runs at DT = 3 for the offset row. The ``phases`` bench prints the overlap.
   * - R3
     - At slow_cold a regular PMOS pair has no headroom at a VDD/2 input common mode, and regular
       transmission gates reach 69 kOhm.
     - High
     - LVT input pair and LVT gates in CHin and CHfb.
     - ``ac`` and ``noise`` rows at slow_cold. The ``ac`` bench prints the tail's Vsd.
   * - R4
     - The PMOS loads and the NMOS cascodes after CHout are unchopped, and their mismatch alone would
       use most of the offset budget.
     - High
     - CHload chops the load current sources together with CHout. The offset budget adds every
       unchopped term linearly.
     - ``offset`` row, 10 mismatch samples at every corner. ``make held_offset`` records the offset
       with CHload held (up to 1.54 mV, ``doc/records/chload_held.csv``).
   * - R5
     - Chopped, Cin and Cfb act as switched-capacitor resistors (1.25 MOhm and 125 MOhm), so the
       amplifier is DC-coupled with a gain of 100 and an electrode offset beyond about 8 mV
       saturates it.
     - Medium
     - The datasheet states DC coupling and the input range. The DC servo comes later.
     - ``startup`` bench, offset case (5 mV behind the electrodes). ``make input_range``
       (``doc/records/input_range.csv``).
   * - R6
     - A held-phase .noise run counts the pseudo-resistor noise at baseband, where chopping actually
       moves it to 20 kHz (about 2.2 uVrms wrongly in band).
     - High
     - The noise estimate folds each contribution by its domain with the odd harmonics of 20 kHz.
     - Known-answer tests of ``scripts/noise_fold.py``. ``noise`` row.
   * - R7
     - BSIM4's default gmin of 1 pS across every junction outweighs pseudo-resistors of 100 GOhm and
       sets the summing-node common mode.
     - Medium
     - Every bench sets gmin to 1e-15, and the sign-off configuration sets it for every run.
     - ``ac`` bench prints the summing-node common mode against VCM_REF.
   * - R8
     - A hard short across Cfb during SETTLE makes a follower through two switches into 10.5 pF
       with 25 to 38 degrees of margin at slow_cold.
     - Medium
     - SETTLE lowers a resistance instead of shorting. After the second review it ties each summing
       node to VCM_REF (S3 below).
     - ``pm_settle_differential`` and ``pm_settle_common_mode`` rows.
   * - R9
     - d_cosim drives every output to 0 at the operating point, so with plain encoding all switches
       are open and the held-phase benches linearise a broken circuit.
     - Medium
     - The phase generator's outputs are inverted where needed so that all zeros is the parked
       state (phase 1, SETTLE on). Held-phase benches drive the clock-buffer inputs from sources.
     - ``chop`` bench prints the gate levels at its operating point. ``ac`` and ``noise`` benches.
   * - R10
     - A run that starts with the pair's offset already stored on S may report a ripple that is not
       the steady state.
     - Low
     - The bench reports the drift of the summing nodes' differential voltage. A model run of 10 s
       from a zero start, at fast_hot with the pair offset of the worst ripple sample (1.96 mV),
       shows the pseudo-resistor loop storing that offset on S with a time constant of about 0.5 s.
       The ripple falls from 174 mVpp in the first 2 ms to a steady 24.4 mVpp after 3 s, so the chop
       bench reads the ripple before that loop has settled. At tt the pseudo-resistors are about 100
       times larger, so the same settling should take about 100 times longer (not run).
     - ``chop`` bench prints ``s_drift_uv_per_ms``. ``make model_ripple``
       (``doc/records/model_ripple.csv``, model with fast_hot parameters from the extracted core).
   * - R11
     - A 6 ms run with an analog 2.56 MHz clock has half a million time points, and 40 such runs
       may not fit in CI.
     - High
     - One chop run was timed before the runs were sized. The clock enters the logic without
       analog breakpoints where ngspice allows it.
     - ``chop`` bench prints ``cpu_s``. The README records CI's time.
   * - R12
     - A 1,100 um2 LVT pair adds about 2.4 pF at each summing node, and at gm1 = 300 uS the Miller
       capacitors would be about 90 pF.
     - Medium
     - gm1 of 50 to 100 uS, Cm of 15 to 30 pF, beta computed with Cgg.
     - ``bandwidth`` row at fast_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With the supply up and EN low, leakage can take the outputs and summing nodes to VDD. When
       EN rises, the pair carries nothing and the sinks pull the first-stage outputs down, so the
       outputs can stay latched at VDD.
     - High
     - The outputs are pulled to VSS while EN is low, and the CMFB can move the first-stage loads by
       more than half the tail current.
     - ``startup`` bench, EN-rise case starting from S and OUT at VDD. ``settle_ms`` is the worse of
       the ramp and the EN rise.
   * - S2
     - Binding rows are judged on schematics with an estimated 2 fF across Cfb. A drawn array with
       5 fF would lose 0.42 dB of gain unseen.
     - High
     - Analog configurations for the five drawn blocks, and chop, ac and noise benches that use
       their extracted netlists.
     - Not built yet. The drawn cells are on the pending list.
   * - S3
     - About 30 MOhm across Cfb during SETTLE puts a zero at 53 kHz and leaves about 19 degrees of
       margin, while a resistor large enough for 55 degrees cannot settle S within SETTLE.
     - High
     - The settle devices tie each summing node to VCM_REF, so the feedback stays capacitive at
       crossover.
     - ``pm_settle_differential`` and ``pm_settle_common_mode`` rows.
   * - S4
     - SETTLE released at a chopping edge freezes the peak of the triangle that the chopped output
       drives onto S, which acts as pair offset (19 mV for a 5 mV electrode offset).
     - High
     - SETTLE is released in the middle of a phase 1 (count 32 + g/2).
     - ``startup`` bench, offset case, prints the ripple after start-up.
   * - S5
     - The charge that CHin and CHfb leave on the floating plates lasts for the whole gap, so its
       offset grows with DT, and an offset row at one unstated DT can hide a miss at DT = 3.
     - Medium
     - The chop bench and its mismatch samples run at DT = 3, the longest gap. At DT = 0 the same
       10 samples a corner read at most 9.0 uV on the extracted core.
     - ``offset`` row. ``make offset_dt0`` (``doc/records/offset_dt0.csv``).

Changes made during the first cut
---------------------------------

The first whole-circuit runs led to three changes of the plan. The review of the first cut below
worked cases through all three and found them sound. Each is described in its note under
``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CHfb opened for the whole input gap, so output-dependent switch charge on the summing nodes
       was integrated open-loop for DT + 1 clocks. The gain read 39.05 dB at tt.
     - High
     - CHfb follows the output chopper's phase and changes only at the make edge, with its own
       break-before-make of about 2 ns (PHF1, PHF2 from the clock buffers).
     - ``gain`` and ``gain_typical`` rows. The ``phases`` bench prints ``feedback_gap_ns``.
   * - D2
     - The near-threshold settle devices saturate at a few nA, so summing nodes that start at a rail
       are still far from VCM_REF when SETTLE is released, and a 5 mV electrode offset then gives a
       350 mVpp triangle.
     - High
     - PRESET, asserted in reset and for four chopping periods after it, ties the summing nodes to
       VCM_REF through LVT PMOS devices with their wells at VCM_REF.
     - ``startup`` bench, all three cases. The EN-rise case starts from S at VDD and the others from
       S at 0 V.
   * - D3
     - Threshold mismatch of the unchopped cascodes moves the folding nodes differently in the two
       phases. Residual offsets reached 84 uV.
     - High
     - Both cascode pairs are 16/4.
     - ``offset`` row.

Review of the first cut
-----------------------

The first cut as built (circuits, benches, logic, notes and the results of a whole sign-off run of
the schematic) was read again and cases were worked through it. Apart from the offset spread, which
was computed from that run's samples and a 100-sample run at tt, nothing was simulated for the review
itself. A1 and A4 are rules for the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - A chopper clock that couples unequally onto SP and SN injects a charge whose sign follows the
       phase, which the loop turns into input offset (about 99 uV per fF at fast_hot). A couple of
       micrometres of parallel metal would use the offset margin.
     - High
     - CHload and its clocks sit at the top of the first stage, about 55 um from the pair. SP and SN
       leave the pair as a mirrored pair over and beside VDD metal. In each chopper the four gates
       are mirrored about the centre line, so every clock couples equally onto AP and AN (YP and YN).
       The extracted couplings are equal to the resolution of the extraction, and the largest
       unmatched one is 0.027 fF onto the load sources LA and LB, in the current path.
     - ``offset`` row on the extracted core. ``make coupling`` prints every clock's coupling per
       side (``doc/records/clock_coupling.txt``).
   * - A2
     - The settle devices spanned 2.5 to 57 MOhm over the corners, so at fast_hot the SETTLE loop
       never crossed unity and its phase margin was read at a tangent.
     - Medium
     - A replica of the settle device, biased at about 4 nA from BP, sets the settle gates while
       SETTLE is high. The settle devices are LVT. Their resistance is 20 to 25 MOhm at every
       corner (note ``settle-replica-bias``).
     - ``settle_loop_plateau`` row (at least 1, reads 7.1 to 8.1) and ``settle_resistance`` row
       (at least 8.5 MOhm), both printed by the ``ac`` bench at every corner.
   * - A3
     - The ``phases`` bench paired edges by index, and d_cosim's random outputs before reset added
       early edges, so the overlap and the feedback gap read -51953 ns at every corner.
     - Medium
     - Each make edge is paired with the nearest edge of the other phase, from 55 us on. The PHF,
       PHO and PH lines carry a wire-load estimate inside ``clock_buffers``.
     - ``output_chopper_overlap`` and ``feedback_chopper_break`` rows (1 to 10 ns) at every corner.
       The planted fault ``phf_no_break`` drives the feedback gap to -0.2 to -0.4 ns and is caught.
   * - A4
     - Every fF from S to Y costs 0.086 dB of gain, and with the Cfb units in the middle of the array
       Y would cross about 45 um of S plates.
     - Medium
     - The Cfb units sit at the east edge of the array next to the dummy ring, and Y leaves through
       the gaps on its dummy side. The extracted S-to-Y wiring is 4.9 fF a side, all of it inside
       the unit between its own plates, where every Cin unit has the same.
     - ``ratio`` row of ``signoff/cap_array.toml`` (40.02 dB at every corner), ``gain`` row on the
       extracted array. The planted fault ``cap_array_y_over_s`` moves the ratio to 37.7 dB and is
       caught.
   * - A5
     - The drift figure compared the halves of one 500 Hz period, so it read the signal on S.
     - Low
     - The drift is the slope of a least-squares fit of constant, ramp and the 500 Hz harmonics.
       R10 is decided by the model run recorded in ``doc/records/model_ripple.csv``.
     - Known-answer tests of ``scripts/chop_measure.py`` with a 500 Hz component on S, in both signs.
   * - A6
     - The offsets of 100 samples at tt had a standard deviation of 14.0 uV and three samples beyond
       30 uV.
     - High
     - A threshold-sensitivity run of every device group showed the NMOS cascodes as 12 of the 14 uV.
       The input pair is 40/2, the NMOS cascodes 32/8 and the CHin PMOS 3.5/0.35 (note
       ``offset-spread``).
     - ``make offset_sensitivity`` and ``make offset100`` (``doc/records/offset100.csv``).
   * - A7
     - With SETTLE and PRESET off the held-phase operating point at slow_cold came from ngspice's
       transient fallback, with S 88 mV above VCM_REF.
     - Medium
     - The ``ac`` and ``noise`` benches hold S at the chopped circuit's level at DC only, through a
       1e12 H choke that opens within the sweep, and solve one case at a time (note
       ``held-phase-dc-hold``).
     - ``ac`` and ``noise`` benches at every corner, which print ``s_cm_minus_vcm_ref_mv`` and show no
       fallback note.
   * - A8
     - The EN-rise case of the ``startup`` bench spent 200 us with EN low, which discharged S and OUT
       before EN rose.
     - Medium
     - The case starts enabled with S and OUT at VDD, gives EN a 10 ns low pulse and releases it at
       100 ns (note ``enrise-start-state``).
     - ``startup`` bench, which prints the starting levels of S and OUT (1.60 to 1.96 V over the
       corners).
   * - A9
     - The input range was stated but not shown.
     - Low
     - A make target sweeps a DC electrode offset of 0 to 10 mV at every corner.
     - ``make input_range`` (``doc/records/input_range.csv``).

Changes made after the review of the first cut
----------------------------------------------

These changes were read again in the review of the first revision as built, below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The residual offset spread (A6).
     - High
     - Input pair 40/2, NMOS cascodes 32/8, CHin PMOS 3.5/0.35.
     - ``offset`` row, ``make offset100``.
   * - E2
     - The settle resistance spread (A2).
     - Medium
     - Replica-biased LVT settle devices, with BP as a new port of ``pseudo_res``.
     - ``settle_loop_plateau`` and ``settle_resistance`` rows.
   * - E3
     - The SETTLE release put a 0.58 V spike on the undecoupled VCM_REF tap, and PRESET about
       0.2 V, which moved the output common mode for about 1.4 ms.
     - Medium
     - 240 pF of LVT gate capacitance on VCM_REF in the bias block (note ``vcm-ref-decoupling``).
     - ``startup`` bench, which prints the VCM_REF steps at each edge (under 0.25 mV).
   * - E4
     - A checkerboard array put each S strap over the other side's top plates (491 fF from SP to SN
       in a first extraction).
     - Medium
     - Whole columns of Cin_P and Cin_N in the order P N N P, whose centroids still coincide.
     - ``ratio`` row, ``make coupling``.

Review of the first revision as built
-------------------------------------

The circuits, the ac and chop benches, the model's block decks and bench script, the phase generator
and the extracted netlists of the five drawn blocks were read again, and one operating point with
the choppers held was run at slow_cold and fast_hot. No chop, noise or mismatch run was made for the
review itself. The fixes below were made afterwards, and each names the run or test that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The front end joined the five drawn blocks with ideal nets, so the S, Y and A routes and the
       clock lines between blocks carried no capacitance. At 99 uV per fF, the worst sample's 21.6 uV
       of room was about 0.22 fF of parallel metal.
     - High
     - The core is drawn as one cell (``layout/core.tcl``) with its routes, and every row of the front
       end simulates its extraction. No clock couples onto SP or SN in the extraction. The first
       drawing ran the input chopper's clocks beside the A risers (note ``core-a-clock-coupling``),
       which the nominal ripple showed, and they now leave sideways.
     - ``clock_charge`` row of ``signoff/core.toml``, with a planted SP-beside-PHO2B fault. Every row
       of ``signoff/frontend.toml``, the ``offset`` row among them. ``make offset100``.
   * - B2
     - The coupling record checked chosen node pairs. The extracted first stage had 4.35 aF from
       PHO1B onto CMC against 123.6 aF from PHO2B.
     - Medium
     - ``make coupling`` lists every net of the extracted core against every clock and names the
       largest unmatched coupling onto S and onto any other net. A VDD strap between the load and
       CHload rows of the first stage, and a VDD line beside the core's CMC route, bring CMC to
       4.3 and 5.0 aF in the stage.
     - ``make coupling`` (``doc/records/clock_coupling.txt``).
   * - B3
     - An operating point with the choppers held fell back to a transient one at slow_cold and left
       VCM_REF at 0.37 V instead of 0.81 V, and the only guard, S minus VCM_REF, read zero.
     - Medium
     - ``scripts/op_check.py`` voids a run whose log shows ngspice's transient fallback. The ac,
       noise and model decks allow 2000 Newton iterations and print VCM_REF against VDD/2.
     - ``vcm_ref_ac`` and ``vcm_ref_noise`` rows (at most 3 mV), ``op_check`` as the post of the ac
       and noise benches and inside the model bench.
   * - B4
     - The gain read 39.84, 40.10 and 40.34 dB at 0, 4 and 8 mV of electrode offset at slow_cold.
     - Medium
     - The circuit's gain does not move. The electrodes' DC settles through the chopped input's load
       in 2.3 ms, and the one-period phasor read that ramp as signal (note
       ``gain-electrode-offset``). The gain is now read from a fit of a ramp and the 500 Hz harmonics
       to the chopping-period average.
     - ``gain_electrode_offset`` row (4 mV at every corner), ``make input_range``, known-answer tests
       of ``scripts/chop_measure.py``.
   * - B5
     - The README's CI time was stale, and the model bench repeats a whole chop run at each corner to
       read one gain.
     - Low
     - The README gives the time of the last clean-clone run. The model bench keeps its own chop run,
       because the sign-off runs every bench in its own folder and benches share no results. It
       starts that run first and makes its block runs beside it, so it costs about one chop run of
       wall time a corner.
     - CI time in the README.

Changes made in this revision
-----------------------------

These changes have not had an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The NMOS sinks carried most of the input noise (2.00 to 2.18 uVrms), which left no room for
       the DC servo's capacitors at S.
     - Medium
     - Each 1 uA sink unit is two 2/12 devices in series, on a gate line NS of its own from a BP unit
       into a diode of the same stack. NB, which the CMFB tails share, is unchanged, because their
       drains sit at 0.24 V at slow_cold. The NMOS cascode's diode is 0.42/12, which holds F at
       0.42 V.
     - ``noise`` row, ``transconductance`` row of ``signoff/first_stage.toml``, ac rows at every
       corner.
   * - F2
     - With EN low the IBIAS pin sank its 5 uA.
     - Low
     - The input diodes take their drain through an LVT switch on ENABLE and their gate from the pin,
       which a PMOS pulls to VDD while EN is low.
     - ``make standby`` (``doc/records/standby.csv``), ``startup`` bench.
   * - F3
     - The documents printed the ripple stretch row as met, though 28 of 100 samples at tt exceed
       it, and common-mode margins from a voltage injection alone, which reads high.
     - Low
     - Both stated plainly.
     - ``make offset100``, ``ripple_stretch`` in ``signoff/pending``.
