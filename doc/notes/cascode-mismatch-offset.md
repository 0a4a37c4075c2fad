# Residual offset from cascode mismatch

The first sign-off run (10 mismatch samples a corner, DT = 3) read residual offsets up to 84 uV
against the 30 uV limit. The figures of each sample were almost the same at every corner, and a run
of the same samples at DT = 0 gave the same values (up to 79 uV), so the gaps were not the cause.

## Cause

The NMOS cascodes (4/1) sit after the output chopper and are never chopped. Their threshold mismatch
sets different levels at the two cascode sources, and the output chopper connects each folding node to
one and then the other. The folding node therefore moves by the mismatch every half period, and the
output conductance of the pair and the sink turns that into a current error that the output chopper
demodulates to DC. With 0.4 uS against gm1 of 50 uS and a few mV of mismatch, that is tens of uV. The
PMOS load cascodes after CHload act the same way on the chopped load sources.

## Fix

Both cascode pairs were made 16/4 (64 um2), the same W/L, which cuts their threshold mismatch by four.
The same ten samples at tt then read 5 to 19 uV. The change also moved the largest baseband noise
contributors, so the noise estimate fell from 2.23 to 2.05 uVrms at tt.

## Attempts recorded

| attempt | change | worst offset, 10 samples at tt |
|---|---|---|
| 1 | first cut | 80 uV |
| 2 | DT = 0 instead of 3 (diagnostic) | 79 uV |
| 3 | cascodes 16/4 | 19 uV |
