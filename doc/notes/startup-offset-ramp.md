# Electrode offset case hidden by the supply ramp

The first start-up run with 5 mV behind the electrodes used a supply ramp, and the output took about
2.4 ms to approach its final level, so the run ended unsettled.

## Cause

With the supply at zero, the switch junctions clamp the input pins. The electrodes then recover
through their own 51 kOhm and 47 nF, a 2.4 ms time constant that has nothing to do with the circuit.

## Fix

The offset case keeps the supply up and raises EN at 200 us, with the electrodes already at their
levels, which is the state that the settle release has to handle.
