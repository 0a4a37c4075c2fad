# Common-mode feedback without enough authority

With the CMFB diode fed only by its sense pairs, the first-stage loads could reach at most twice their
nominal current. That cannot overcome the sinks when the input pair is cut off, which is the latch
state of an enable rise with the outputs at the supply.

## Fix

A fixed 2 uA PMOS source feeds the diode node, so each load swings from 0 to 8 uA around its 2 uA
operating point, above the 5 uA sink. The outputs are also pulled to VSS while EN is low. The startup
bench's EN-rise case starts from S and OUT at the supply.
