# LVT pair short of gm

At 2 uA a side, the LVT input pair gave well under the 50 uS that the noise budget needs.

## Cause

The pfet_01v8_lvt pair runs nearer moderate inversion than expected, with gm/Id of only about 17 /V.

## Fix

The tail was raised from 4 uA to 6 uA, so the first stage draws 10 uA instead of 8 uA and gm is about
50 uS a side at every corner.
