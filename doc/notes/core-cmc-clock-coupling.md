# CMC beside the load chopper's clocks

The first drawing of the core took PHO1B and PHO2B straight north from the stage's edge, with PHO2B's
metal4 line 2.6 um from CMC's for about 40 um. The extracted core had 1.44 fF from PHO2B to CMC against
0.006 fF from PHO1B, a step on the CMFB node that follows the phase, where the stage alone had been
brought down to about 0.005 fF from each. Moving both clock lines 8 um away still left 0.48 fF, because
long parallel metal4 lines couple over several um when nothing lies between them.

## Fix

PHO1B and PHO2B turn west on metal3 just outside the stage and rise past its west end, and a VDD line
from the stage's VDD bus runs between them and CMC, on metal2 between the pins' extensions and on
metal4 above. The extracted coupling onto CMC is now 0.023 fF from PHO2B and 0.006 fF from PHO1B.
