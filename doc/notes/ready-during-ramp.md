# READY glitches during a supply ramp

READY pulsed to 0.32 V at tt and 0.68 V at fast_hot during a ramp without bench current, and rose too
early at slow_cold (at 1.07 V of supply).

## Cause

Regular PMOS devices with a threshold near 1 V left the inverter chain undriven at low supply, and the
supply-sense mirror took its gate through the EN switch, whose level follows the supply in a ramp.

## Fix

The inverters use regular PMOS with L = 0.5 um and small MIM capacitors that hold the chain in the
not-ready state. The mirror gate comes from the IBIAS pin directly, and the sense PMOS is gated by
DISABLE.
