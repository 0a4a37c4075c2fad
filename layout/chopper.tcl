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
