# Output chopper overlap too short

The make-before-break overlap of PHO1 and PHO2 came out at 0.9 ns at tt with L = 1 um in the delay
inverters, too short to be sure of no gap at the folding nodes.

## Fix

L = 2 um in the delay inverters, which gives 2.5 to 4.7 ns over the corners.
