# Bench current sunk with EN low

With EN low the IBIAS pin still sank the whole bench current, 5.05 uA at every corner
(`make standby` before the fix), although every branch inside the IP was off.

## Cause

The five input diodes stayed on the pin so that the pin kept a level when the block was disabled.
Only the gate line NB was switched, so the diodes took the bench current in every state.

## Fix

The diodes take their gate from the pin and their drain through an LVT switch that ENABLE turns on.
With EN low the switch opens, and a small PMOS pulls the pin to VDD, so the pin keeps a defined
level and a bench source that is a PMOS mirror from the supply has no voltage left to drive a
current. Every mirror takes its gate from the pin, ahead of the switch, so the switch's drop does
not enter any ratio. The supply-sense mirror of the ready detector still hangs on the pin, and with
the pin at VDD it holds VOK low, so READY stays low while the block is disabled.

The standby bench feeds the pin from such a mirror on a supply of its own at the corner's VDD. The
ideal 5 uA source of the other benches would force its current into any pin level and show 5 uA
flowing into VDD through the pull-up. The same bench then raises EN and reads the pin current again,
which shows that the mirror delivers the bench current when the block is enabled.

| corner | IBIAS with EN low, before | IBIAS with EN low, after | IBIAS with EN high | supply with EN low |
|---|---|---|---|---|
| tt | 5054 nA | 0.004 nA | 4991 nA | 5.8 nA |
| slow_cold | 5052 nA | 0.0001 nA | 4982 nA | 0.03 nA |
| fast_hot | 5056 nA | 0.56 nA | 4999 nA | 717 nA |

The supply current with EN low is leakage, mostly in the clock buffers at fast_hot, and did not
change. The figures come from `make standby` (`doc/records/standby.csv`), the EN-high column from
the same runs' logs (`ibias_enabled_na`).

The ready detector's supply threshold is unchanged. In a supply ramp with EN high and the bench
current present, READY rises at 1.31, 1.35 and 1.24 V of supply at tt, slow_cold and fast_hot
(1.31, 1.35 and 1.24 V before), and without the bench current it stays below 8 mV
(`signoff sim benches/blocks/core.toml core_startup`, schematic). The start-up bench's ramp and
EN-rise cases settle in 0.30, 0.35 and 0.30 ms (`signoff sim signoff/frontend.toml startup`).
