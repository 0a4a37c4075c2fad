# Input chopper layout

source [file join [file dirname [info script]] chopper.tcl]

set nmos_w 4
set nmos_l 0.15
set pmos_w 3.5
set pmos_l 0.35
set pitch 2.4

load chopper_in -silent
puts "chopper_in: placing devices"
gate_chopper chopper_in IN_P IN_N AP AN PH1 $nmos_w $nmos_l $pmos_w $pmos_l $pitch

select top cell
lassign [box values] left bottom right top
puts "chopper_in: [expr {($right - $left) / 200.0}] x [expr {($top - $bottom) / 200.0}] um, writing GDS"
gds write chopper_in
quit -noprompt
