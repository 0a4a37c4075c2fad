# Output chopper layout

source [file join [file dirname [info script]] chopper.tcl]

set nmos_w 1
set nmos_l 0.15
set pitch 2.1

load chopper_out -silent
puts "chopper_out: placing devices"

# Place the four switches as mirror images about x = 0, in the order FP-CP, FN-CP, FP-CN, FN-CN.
# CP and CN are then joined by mirrored jumpers, so both clocks couple equally onto them.
# The outer switches close on PHO2 (straight) and the inner ones on PHO1 (crossed).
set columns [list [expr {-1.5 * $pitch}] [expr {-0.5 * $pitch}] [expr {0.5 * $pitch}] [expr {1.5 * $pitch}]]
lassign $columns x1 x2 x3 x4

set nmos [device sky130_fd_pr__nfet_01v8 w $nmos_w l $nmos_l nf 1 topc 0 botc 1 viagt 100]
load chopper_out

foreach x $columns {
    place $nmos $x 0
}

# Set the clock lines below the row and the signal tracks above it
set nmos_ring [nmos_ring $nmos_w]
set inner [list [expr {-$nmos_ring - 0.5}] [expr {-$nmos_ring - 0.2}]]
set outer [list [expr {-$nmos_ring - 1.1}] [expr {-$nmos_ring - 0.8}]]
set strap_top [expr {$nmos_ring + 1.9}]
set track_a [expr {$nmos_ring + 0.2}]
set track_b [expr {$nmos_ring + 1.55}]
set jumper [expr {$nmos_ring + 0.875}]

puts "chopper_out: wiring switches"

# Wire each switch to its straps and clock line
foreach x $columns {
    if {$x == $x2 || $x == $x3} {
        nmos_wiring $x $nmos_w $strap_top {*}$inner
    } else {
        nmos_wiring $x $nmos_w $strap_top {*}$outer
    }
}

# Drop the folding node tracks onto their straps
foreach {x y} [list $x1 $track_a $x3 $track_a] {
    via via2 [expr {$x - 0.28}] $y
}
foreach {x y} [list $x2 $track_b $x4 $track_b] {
    via via2 [expr {$x + 0.28}] $y
}

puts "chopper_out: labelling ports"

# Draw the tracks, jumpers, lines and rail as labelled ports
pin FP metal3 [expr {$x1 - 0.465}] [expr {$track_a - 0.2}] [expr {$x3 - 0.1}] [expr {$track_a + 0.2}]
pin FN metal3 [expr {$x2 + 0.1}] [expr {$track_b - 0.2}] [expr {$x4 + 0.465}] [expr {$track_b + 0.2}]
pin CP metal2 [expr {$x1 + 0.1}] [expr {$jumper - 0.15}] [expr {$x2 - 0.1}] [expr {$jumper + 0.15}]
pin CN metal2 [expr {$x3 + 0.1}] [expr {$jumper - 0.15}] [expr {$x4 - 0.1}] [expr {$jumper + 0.15}]
jumper_access [expr {($x1 + $x2) / 2.0}] $jumper [expr {$x1 - 1.6}]
jumper_access [expr {($x3 + $x4) / 2.0}] $jumper [expr {$x4 + 1.6}]
pin PHO1 metal2 [expr {$x2 - 0.6}] [lindex $inner 0] [expr {$x3 + 0.6}] [lindex $inner 1]
pin PHO2 metal2 [expr {$x1 - 0.6}] [lindex $outer 0] [expr {$x4 + 0.6}] [lindex $outer 1]
pin VSS metal1 [expr {$x1 - 2.965}] [expr {$nmos_ring - 0.2}] [expr {$x4 + 2.965}] [expr {$nmos_ring + 0.03}]

select top cell
lassign [box values] left bottom right top
puts "chopper_out: [expr {($right - $left) / 200.0}] x [expr {($top - $bottom) / 200.0}] um, writing GDS"
gds write chopper_out
quit -noprompt
