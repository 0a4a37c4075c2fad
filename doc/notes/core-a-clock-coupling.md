# Input chopper clocks beside the A risers

The first drawing of the core took every chopper clock to the north or south edge on a metal4 line
that rose from the middle of the chopper. At the input chopper those lines ran for about 50 um beside
the metal4 risers of AP (north) and AN (south). The extracted core had 1.16 fF from PH1B onto AP
against 0.11 fF onto AN, and 1.03 fF from PH2 onto AN against 0.08 fF onto AP. A chop run at tt
without mismatch read 11.1 mVpp of ripple, against 0.2 mVpp with the clocks' couplings onto A taken
out of the same netlist, and the gain read 0.2 dB low.

## Cause

A floats during the input chopper's gap, so the charge that a clock edge puts on it at the break
reaches S through Cin and stays there for the whole gap (1.56 us at DT = 3). With about 2 fC a gap
the loop carried a 20 kHz square current, which the Miller stages integrate into the ripple. The
gain itself did not move: its 500 Hz phasor was the same in both runs. The gain reading fell because
the ripple leaked into the drift fit of `scripts/chop_measure.py` (see the note on the gain reading
against the electrode offset).

Runs: `signoff sim signoff/frontend.toml chop --corner tt --samples 10 -j 4 --out build/work/chop_tt`
for the first figures, then the same deck run by hand with the clock couplings onto one group of nets
removed from the extracted core at a time (`build/work/var/`). Only the group AP and AN restored the
ripple.

## Fix

The input chopper's clock lines now run west on metal2 to pins at the west edge, and the feedback
chopper's east to pins at the east edge, so no clock runs beside a jumper's riser. The A risers cross
the clock lines once, at right angles. The extracted core now has at most 0.13 fF of unmatched clock
coupling onto A, from the output chopper's clocks, whose two phases couple equally and cancel, and
the nominal chop run at tt reads 0.76 mVpp (`build/work/chop_tt2`).
