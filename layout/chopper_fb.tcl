# Feedback chopper layout

source [file join [file dirname [info script]] chopper.tcl]

set nmos_w 2.5
set nmos_l 0.15
set pmos_w 4
set pmos_l 0.35
set pitch 2.4

load chopper_fb -silent
puts "chopper_fb: placing devices"
gate_chopper chopper_fb OUT_P OUT_N YP YN PH2 $nmos_w $nmos_l $pmos_w $pmos_l $pitch

select top cell
lassign [box values] left bottom right top
puts "chopper_fb: [expr {($right - $left) / 200.0}] x [expr {($top - $bottom) / 200.0}] um, writing GDS"
gds write chopper_fb
quit -noprompt
