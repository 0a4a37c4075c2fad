# Input chopper layout

source [file join [file dirname [info script]] chopper.tcl]

set nmos_w 4
set nmos_l 0.15
set pmos_w 3.5
set pmos_l 0.35
set pitch 2.4

load chopper_in -silent
puts "chopper_in: placing devices"

# Place the four gates as mirror images about x = 0, in the order IN_P-AP, IN_N-AP, IN_P-AN, IN_N-AN.
# AP and AN are then joined by mirrored jumpers, so every clock couples equally onto both outputs.
# The outer gates switch on PH2 (straight) and the inner ones on PH1 (crossed).
set columns [list [expr {-1.5 * $pitch}] [expr {-0.5 * $pitch}] [expr {0.5 * $pitch}] [expr {1.5 * $pitch}]]
lassign $columns x1 x2 x3 x4

set nmos [device sky130_fd_pr__nfet_01v8_lvt w $nmos_w l $nmos_l nf 1 topc 0 botc 1 viagt 100]
set pmos [device sky130_fd_pr__pfet_01v8_lvt w $pmos_w l $pmos_l nf 1 topc 1 botc 0 viagb 100]
load chopper_in

# Stack the PMOS row 1 um of gap above the NMOS tap ring
set nmos_ring [nmos_ring $nmos_w]
set pmos_ring [pmos_ring $pmos_w]
set nwell_half [expr {$pmos_w / 2.0 + 0.92}]
set nwell_bottom [expr {$nmos_ring + 1.0}]
set pmos_y [expr {$nwell_bottom + $nwell_half}]

foreach x $columns {
    place $nmos $x 0
    place $pmos $x $pmos_y
}

# Set the clock lines below and above the rows, and the signal tracks between them
set nmos_inner [list [expr {-$nmos_ring - 0.5}] [expr {-$nmos_ring - 0.2}]]
set nmos_outer [list [expr {-$nmos_ring - 1.1}] [expr {-$nmos_ring - 0.8}]]
set pmos_inner [list [expr {$pmos_y + $pmos_ring + 0.2}] [expr {$pmos_y + $pmos_ring + 0.5}]]
set pmos_outer [list [expr {$pmos_y + $pmos_ring + 0.8}] [expr {$pmos_y + $pmos_ring + 1.1}]]
set strap_top [expr {$pmos_y - $pmos_w / 2.0 - 0.18 + 0.32}]
set track_a [expr {$nmos_ring + 0.2}]
set track_b [expr {$nmos_ring + 1.0}]
set jumper [expr {$nmos_ring + 0.6}]

puts "chopper_in: wiring gates"

# Wire each gate to its straps and clock lines
foreach x $columns {
    if {$x == $x2 || $x == $x3} {
        set nline $nmos_inner
        set pline $pmos_inner
    } else {
        set nline $nmos_outer
        set pline $pmos_outer
    }
    nmos_wiring $x $nmos_w $strap_top {*}$nline
    pmos_wiring $x $pmos_y $pmos_w {*}$pline
}

# Merge the wells of the PMOS row
rectangle nwell [expr {$x1 - 1.155}] [expr {$pmos_y - $nwell_half}] [expr {$x4 + 1.155}] [expr {$pmos_y + $nwell_half}]

# Drop the input tracks onto their straps
foreach {x y} [list $x1 $track_a $x3 $track_a] {
    via via2 [expr {$x - 0.28}] $y
}
foreach {x y} [list $x2 $track_b $x4 $track_b] {
    via via2 [expr {$x + 0.28}] $y
}

puts "chopper_in: labelling ports"

# Draw the jumpers, tracks, lines and rails as labelled ports
pin IN_P metal3 [expr {$x1 - 0.465}] [expr {$track_a - 0.2}] [expr {$x3 - 0.1}] [expr {$track_a + 0.2}]
pin IN_N metal3 [expr {$x2 + 0.1}] [expr {$track_b - 0.2}] [expr {$x4 + 0.465}] [expr {$track_b + 0.2}]
pin AP metal2 [expr {$x1 + 0.1}] [expr {$jumper - 0.15}] [expr {$x2 - 0.1}] [expr {$jumper + 0.15}]
pin AN metal2 [expr {$x3 + 0.1}] [expr {$jumper - 0.15}] [expr {$x4 - 0.1}] [expr {$jumper + 0.15}]
pin PH1 metal2 [expr {$x2 - 0.6}] [lindex $nmos_inner 0] [expr {$x3 + 0.6}] [lindex $nmos_inner 1]
pin PH1B metal2 [expr {$x2 - 0.6}] [lindex $pmos_inner 0] [expr {$x3 + 0.6}] [lindex $pmos_inner 1]
pin PH2 metal2 [expr {$x1 - 0.6}] [lindex $nmos_outer 0] [expr {$x4 + 0.6}] [lindex $nmos_outer 1]
pin PH2B metal2 [expr {$x1 - 0.6}] [lindex $pmos_outer 0] [expr {$x4 + 0.6}] [lindex $pmos_outer 1]
pin VDD metal1 [expr {$x1 - 0.865}] [expr {$pmos_y - $pmos_ring - 0.03}] [expr {$x4 + 0.865}] [expr {$pmos_y - $pmos_ring + 0.2}]
pin VSS metal1 [expr {$x1 - 0.765}] [expr {$nmos_ring - 0.2}] [expr {$x4 + 0.765}] [expr {$nmos_ring + 0.03}]

select top cell
lassign [box values] left bottom right top
puts "chopper_in: [expr {($right - $left) / 200.0}] x [expr {($top - $bottom) / 200.0}] um, writing GDS"
gds write chopper_in
quit -noprompt
