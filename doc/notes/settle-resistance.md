# Settle resistance of about 30 MOhm with small charge

A strong-inversion device of about 30 MOhm needs a length near 1 mm and holds about a picocoulomb of
channel charge, far too much to release onto the summing nodes.

## Fix

A near-threshold PMOS of 0.42/12 um, which gives 9 MOhm at tt, 57 MOhm at slow_cold and 2.5 MOhm at
fast_hot, with a few fC of release charge. The settle loop's phase margin rows hold at every corner
with it.

Such a device cannot bring S from a rail, which the summing-node preset now does.

The spread of 2.5 to 57 MOhm later proved too wide: at fast_hot the SETTLE loop no longer crossed
unity. The settle gates now follow a replica bias (note `settle-replica-bias`).
