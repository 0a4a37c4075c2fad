# Conditional in a bench include

An `.if` block in the phase generator's include, which chose between an analog and a digital clock,
made the sign-off runs stop with the kit's parameters undefined.

## Fix

The include holds no conditional. Each bench supplies its own clock: the phases bench an analog source
with 50 Ohm and 2 ns edges, the chop and startup benches a digital oscillator, which costs about a
twentieth of the time points.
