# Current mirrors ratioed by width

The first tail mirror gave 2.3 uA instead of 4 uA, and the output branches 5.7 uA instead of 10 uA.

## Cause

Narrow-width effects in the kit's models: a 1 um PMOS carries 2.2 times the current per micrometre of
a 4 um one, and a 16 um PMOS 0.76 times. NMOS devices show the same trend.

## Fix

Every ratio is made from repeated identical unit devices (1 uA per PMOS 4/1 unit, 1 uA per NMOS 2/8
unit), never from a wider device.
