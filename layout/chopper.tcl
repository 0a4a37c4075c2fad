# Chopper layout helpers

# Snap a length in um to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# Paint a box given by two opposite corners in um
proc rectangle {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Paint the smallest legal via box centred on a point
proc via {type x y} {
    set half [dict get {via1 0.13 via2 0.14} $type]
    rectangle $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a port's metal and label it
proc pin {name layer x0 y0 x1 y1} {
    rectangle $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Make one device cell from the kit's generator
proc device {type args} {
    set parameters [magic::gencell_defaults $type sky130 [dict create {*}$args]]
    set parameters [sky130::${type}_check $parameters]
    return [magic::gencell_makecell sky130::$type {*}$parameters]
}

# Place a cell with its origin at (x, y) um
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Bring a jumper out on metal3 between the tracks, from its centre x to end_x, so that the level
# above can reach it. The stub is 0.33 um wide to enclose the via by 0.065 um on every side.
proc jumper_access {x y end_x} {
    via via2 $x $y
    set start [expr {$end_x < $x ? $x + 0.165 : $x - 0.165}]
    rectangle metal3 $start [expr {$y - 0.165}] $end_x [expr {$y + 0.165}]
}

# The offsets below were read off the generator's single-finger cells: an L 0.15 NMOS with its gate
# contact at the bottom, and an L 0.35 PMOS with its gate contact at the top. Recheck them if L changes.

# Find the outer edge of the tap ring
proc nmos_ring {width} { return [expr {$width / 2.0 + 0.715}] }
proc pmos_ring {width} { return [expr {$width / 2.0 + 0.74}] }

# Wire one NMOS at (x, 0): straps from both diffusions up to strap_top, gate down to its line.
# Vias sit 0.03 um in from metal ends, which gives the 0.085 um enclosure on two opposite sides.
proc nmos_wiring {x width strap_top line_bottom line_top} {
    set diff_top [expr {$width / 2.0 + 0.155}]
    set diff_bottom [expr {-$width / 2.0 + 0.155}]

    # Drop each diffusion onto a metal2 strap
    foreach side {-1 1} {
        set inner [expr {$x + $side * 0.105}]
        set outer [expr {$x + $side * 0.365}]
        rectangle metal1 $inner [expr {$diff_top - 0.32}] $outer $diff_top
        via via1 [expr {$x + $side * 0.235}] [expr {$diff_top - 0.16}]
        rectangle metal2 [expr {$x + $side * 0.1}] [expr {$diff_top - 0.32}] [expr {$x + $side * 0.465}] $strap_top
    }

    # Run the gate down to its clock line
    rectangle metal1 [expr {$x - 0.145}] [expr {$line_bottom - 0.03}] [expr {$x + 0.145}] [expr {$diff_bottom - 0.16}]
    via via1 $x [expr {($line_bottom + $line_top) / 2.0}]
}

# Wire one PMOS at (x, y): vias under both diffusions onto the straps, gate up to line_top
proc pmos_wiring {x y width line_bottom line_top} {
    set diff_top [expr {$y + $width / 2.0 - 0.18}]
    set diff_bottom [expr {$y - $width / 2.0 - 0.18}]

    # Land the straps on both diffusions
    foreach side {-1 1} {
        rectangle metal1 [expr {$x + $side * 0.205}] $diff_bottom [expr {$x + $side * 0.465}] [expr {$diff_bottom + 0.32}]
        via via1 [expr {$x + $side * 0.335}] [expr {$diff_bottom + 0.16}]
    }

    # Run the gate up to its clock line
    rectangle metal1 [expr {$x - 0.155}] [expr {$diff_top + 0.205}] [expr {$x + 0.155}] [expr {$line_top + 0.03}]
    via via1 $x [expr {($line_bottom + $line_top) / 2.0}]
}

# Draw four transmission gates as mirror images about x = 0, in the order P-jumper_p, N-jumper_p,
# P-jumper_n, N-jumper_n. The jumpers are then mirrored, so every clock couples equally onto both.
# The inner gates switch on inner_phase and the outer ones on the other phase.
proc gate_chopper {cell track_p track_n jumper_p jumper_n inner_phase nmos_w nmos_l pmos_w pmos_l pitch} {
    set columns [list [expr {-1.5 * $pitch}] [expr {-0.5 * $pitch}] [expr {0.5 * $pitch}] [expr {1.5 * $pitch}]]
    lassign $columns x1 x2 x3 x4

    set nmos [device sky130_fd_pr__nfet_01v8_lvt w $nmos_w l $nmos_l nf 1 topc 0 botc 1 viagt 100]
    set pmos [device sky130_fd_pr__pfet_01v8_lvt w $pmos_w l $pmos_l nf 1 topc 1 botc 0 viagb 100]
    load $cell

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
    set track_b [expr {$nmos_ring + 1.55}]
    set jumper [expr {$nmos_ring + 0.875}]

    puts "$cell: wiring gates"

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

    # Drop the crossing tracks onto their straps
    foreach {x y} [list $x1 $track_a $x3 $track_a] {
        via via2 [expr {$x - 0.28}] $y
    }
    foreach {x y} [list $x2 $track_b $x4 $track_b] {
        via via2 [expr {$x + 0.28}] $y
    }

    puts "$cell: labelling ports"

    # Draw the jumpers, tracks, lines and rails as labelled ports
    pin $track_p metal3 [expr {$x1 - 0.465}] [expr {$track_a - 0.2}] [expr {$x3 - 0.1}] [expr {$track_a + 0.2}]
    pin $track_n metal3 [expr {$x2 + 0.1}] [expr {$track_b - 0.2}] [expr {$x4 + 0.465}] [expr {$track_b + 0.2}]
    pin $jumper_p metal2 [expr {$x1 + 0.1}] [expr {$jumper - 0.15}] [expr {$x2 - 0.1}] [expr {$jumper + 0.15}]
    pin $jumper_n metal2 [expr {$x3 + 0.1}] [expr {$jumper - 0.15}] [expr {$x4 - 0.1}] [expr {$jumper + 0.15}]
    jumper_access [expr {($x1 + $x2) / 2.0}] $jumper [expr {$x1 - 1.6}]
    jumper_access [expr {($x3 + $x4) / 2.0}] $jumper [expr {$x4 + 1.6}]
    foreach phase {PH1 PH2} {
        if {$phase eq $inner_phase} {
            pin $phase metal2 [expr {$x2 - 0.6}] [lindex $nmos_inner 0] [expr {$x3 + 0.6}] [lindex $nmos_inner 1]
            pin ${phase}B metal2 [expr {$x2 - 0.6}] [lindex $pmos_inner 0] [expr {$x3 + 0.6}] [lindex $pmos_inner 1]
        } else {
            pin $phase metal2 [expr {$x1 - 0.6}] [lindex $nmos_outer 0] [expr {$x4 + 0.6}] [lindex $nmos_outer 1]
            pin ${phase}B metal2 [expr {$x1 - 0.6}] [lindex $pmos_outer 0] [expr {$x4 + 0.6}] [lindex $pmos_outer 1]
        }
    }

    # Run the rails 2.2 um past the rings, where the level above lands its supply vias
    pin VDD metal1 [expr {$x1 - 3.065}] [expr {$pmos_y - $pmos_ring - 0.03}] [expr {$x4 + 3.065}] [expr {$pmos_y - $pmos_ring + 0.2}]
    pin VSS metal1 [expr {$x1 - 2.965}] [expr {$nmos_ring - 0.2}] [expr {$x4 + 2.965}] [expr {$nmos_ring + 0.03}]
}
