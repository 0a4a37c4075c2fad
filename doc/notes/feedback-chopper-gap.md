# Feedback chopper opened for the whole dead time

The first whole-circuit chop run at tt read a gain of 39.05 dB, below the 39.5 dB limit, while the
held-phase ac bench read 39.89 dB.

## Cause

CHfb took the input chopper's phases, so the feedback capacitors floated for the whole gap of
DT + 1 clocks. Switch charge that depends on the output level moved the summing nodes by about
0.7 mV at full signal when CHfb opened. With CHout holding its phase, the first stage integrated that
error open-loop for the 1.56 us gap at DT = 3, and the output fell by about 3.5 mV before the loop
closed again. The loss is proportional to the signal, so it reads as gain.

## Fix

CHfb now follows the output chopper's phase, which changes only at the make edge, with its own
break-before-make of about 2 ns from the clock buffers (PHF1, PHF1B, PHF2, PHF2B). The loop stays
closed through the input chopper's gap, and the outputs are never shorted. The same chop run then
read 39.89 dB and the ripple fell from 0.47 mVpp to 0.04 mVpp. The input chopper keeps the full
dead time, which the phase rows measure.
