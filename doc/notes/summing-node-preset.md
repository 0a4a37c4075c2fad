# Summing nodes left far from VCM_REF after power-up

A start-up run with 5 mV behind the electrodes, starting with the summing nodes at 0 V, ended with a
triangle of 350 mVpp on the outputs, and the summing-node common mode was still 0.2 V below VCM_REF
when SETTLE was released.

## Cause

The settle devices run near threshold to give megaohms with a few fC of charge, so they saturate at a
few nA and move 12 pF by only about 0.4 V a millisecond. With S far below the feedback nodes, the
pseudo-resistors conduct unevenly in the two phases, which acts as a large offset at S. A single
device cannot give both about 10 MOhm at rest and microamps from a rail, because R times the
saturation current is fixed by the thermal voltage in weak inversion.

## Fix

A second pair of devices (LVT PMOS, wells at VCM_REF) ties S to VCM_REF with microamps from either
rail while PRESET is asserted. The phase generator asserts PRESET in reset and releases it after four
chopping periods, well before SETTLE. With it, the same case settles in 0.75 to 1.2 ms with 11 to 13 mVpp of ripple over the corners (sign-off run of 2026-12-23).
A first try with NMOS preset devices biased the summing nodes 43 mV low in the held-phase benches,
because BSIM4 puts gmin across their junctions to VSS. The wells of the PMOS devices sit at VCM_REF.
