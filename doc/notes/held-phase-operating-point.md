# Held-phase operating point at slow_cold

At slow_cold the operating point of the ac bench converges only through ngspice's transient fallback
(gmin and source stepping fail), and signoff notes it. The chop and noise benches converge directly.

## Cause

With SETTLE and PRESET off, each summing node connects only to its pseudo-resistor, whose conductance
at 0 C is far below the 1e-15 S of gmin. The node's DC level is physically undefined to within that
conductance, and Newton iterations cannot settle it. A shunt of 1e-15 S from every node to ground
(rshunt) let source stepping converge but pulled S to 0.35 V, which shows how little holds the node.

## Status

Fixed later by a DC-only hold of the summing nodes in the held-phase benches (note
`held-phase-dc-hold`). Until then the transient fallback landed the summing nodes within 0.1 V of
VCM_REF at slow_cold.
