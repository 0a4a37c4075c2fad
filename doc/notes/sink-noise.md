# Sink noise above the budget

The first sinks (NMOS 4/4 units) made about six times the pair's noise power, and the first noise
estimate read 2.88 uVrms against the 2.5 uVrms limit.

## Cause

The sinks carry the pair current plus the cascode current at a modest overdrive, so their gm was close
to the pair's.

## Fix

Longer units (2/8) at 1 uA each lowered the sink gm, and the larger cascodes (see the note on cascode
mismatch) removed most of the baseband flicker. The estimate is now 2.01 to 2.15 uVrms over the
corners (sign-off run of 2026-12-23). The sinks still dominate the modulated part, so source degeneration is the next step if more
margin is needed.
