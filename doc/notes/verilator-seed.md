# Verilator registers always started at zero

The phase generator is meant to start from random register values with a fixed seed, but every run
started from zeros.

## Cause

ngspice's Verilator shim ignores d_cosim's sim_args and frees its Verilator context at the end of
setup, so +verilator+rand+reset and +verilator+seed never reach the model. vlnggen also names its
output after the first source argument and exits 0 when Verilator fails.

## Fix

rtl/cosim.mk builds a patched copy of the installed shim, which passes sim_args to the context before
the model is made and keeps the context alive. It feeds vlnggen a generated one-line .v file and
checks the log and the output itself.
