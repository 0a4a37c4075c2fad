# SETTLE loop gain below unity at fast_hot

With the settle gates at VSS, the settle resistance was 2.5 MOhm at fast_hot. The SETTLE loop gain
then peaked at 0.88, so the crossing that the ac bench reported at 6 Hz was a tangent on the
pseudo-resistor slope, and its 143 deg was not a margin.

## Cause

The plateau of the SETTLE loop is about 2 pi GBW Cfb Rsettle, which needs Rsettle above about
3 MOhm. A grounded gate gives the settle devices a source-gate voltage of VCM_REF, which follows the
supply and not the threshold, so the resistance spread over 2.5 to 57 MOhm.

## Fix

The settle gates are now driven from a replica of the settle device (two LVT PMOS of 0.42/12 um,
source and well at VCM_REF) that carries 4 nA, taken from BP by a 1/64 NMOS divider. In weak
inversion the resistance is set by the thermal voltage over that current, so it stays between
20 and 25 MOhm. The settle devices became LVT, because the standard PMOS cannot carry 2 nA at
slow_cold with its gate anywhere above VSS. pseudo_res gained the BP port.

| corner | Rsettle (MOhm) | settle_plateau | PM with SETTLE, differential (deg) | startup (ms) |
|---|---|---|---|---|
| tt | 20.2 | 7.09 | 98.0 | |
| slow_cold | 20.2 | 7.39 | 97.8 | 0.35 |
| fast_hot | 24.5 | 8.10 | 96.9 | 0.30 |

The ac bench reads the plateau from the loop's phase peak upward, because at fast_hot the
pseudo-resistors take over from Cfb below about 5 Hz and the loop gain rises again there.

The figures come from the extracted core with the other blocks from the schematic, made by
`signoff sim signoff/frontend.toml ac -j 2 --out build/held/ac_final` and
`signoff sim signoff/frontend.toml startup --corner slow_cold,fast_hot -j 2 --out build/held/startup`.
