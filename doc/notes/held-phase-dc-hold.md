# Held-phase operating point taken from a transient

With SETTLE and PRESET off, the ac bench reached its operating point at slow_cold only through
ngspice's transient fallback. It then linearised the circuit with S 74 to 88 mV above VCM_REF and a
tail Vsd near 190 mV, while the chopped circuit holds S within 0.12 mV of VCM_REF.

## Cause

Each summing node sees less than 1e-15 S with SETTLE and PRESET off, so its DC level is left to
junction leakage and Newton iterations cannot settle it. Ten copies of the front end in one deck
made it worse, because gmin and source stepping had to succeed for all of them at once. The
transient fallback stops long before S settles, so its result is arbitrary.

## Fix

The held-phase benches now hold S at DC only. A behavioural source compares S with the level that
the chopped circuit keeps (common mode at VCM_REF, differential equal to that of Y) and feeds the
error back into S through a 1e12 H choke, which removes the hold above 1 Hz (1e13 H in the noise
bench, which starts at 0.1 Hz). Every part of the hold is noiseless. The ac bench also runs its ten
cases one at a time with `alterparam` and `reset`, and allows 500 Newton iterations because the nA
settle bias needs more than 100 with SETTLE high.

No run now shows the transient fallback, and S sits within 1e-8 mV of VCM_REF at every corner.

| corner | tail Vsd (mV) | S minus VCM_REF (mV) | bandwidth (kHz) |
|---|---|---|---|
| tt | 483 | -5.6e-11 | 4.89 |
| slow_cold | 257 | -1.4e-11 | 4.53 |
| fast_hot | 740 | -9.7e-9 | 5.17 |

The figures come from the extracted core with the other blocks from the schematic, made by
`signoff sim signoff/frontend.toml ac -j 2 --out build/held/ac_final`.
