# Magic script errors that pass unnoticed

A Tcl error in a layout script run in batch stops the script before `gds write`, but Magic still
exits with status 0, so `make layout` kept the GDS of the previous run and reported success. Magic's
`findlabel` also leaves the box where it was when the label does not exist, so a lookup of a missing
pin quietly returned the whole cell.

## Fix

The layout rule of the Makefile fails when the Magic log has a line starting with "Error". The core
script compares the box after `findlabel` with the cell's bounding box and raises an error when they
are equal.
