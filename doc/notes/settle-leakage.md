# Settle device leakage against the pseudo-resistor

With 0.42/4 pseudo-resistor devices, the pseudo-resistor was about 1.2 TOhm at 70 C, but the settle
device's junction at S was about 614 GOhm, so a floating S followed Y by only 0.28 and sat mostly at
VCM_REF.

## Fix

The pseudo-resistor devices were widened to W = 3 um, which gives 342 GOhm at 70 C (still above the
100 GOhm target) and a follow ratio of 0.55. S still sits about halfway between Y and VCM_REF when hot.
A lower-leakage settle device is the remaining fix and is not done yet. The preset devices added later (see the note on the summing-node preset) have their wells at VCM_REF too.
