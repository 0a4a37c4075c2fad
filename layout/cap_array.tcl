# Capacitor array layout

source [file join [file dirname [info script]] cap_array_units.tcl]

set pitch_x 10.1
set pitch_y 10.3
set a_wire 0.5
set chain 1.0
set s_line 1.6
set bridge 2.0

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rectangle {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint the smallest legal via box centred on a point
proc via {type x y} {
    set half [dict get {via4 0.59} $type]
    rectangle $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    rectangle $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc group {row column} {
    return [lindex $::unit_rows $row $column]
}

proc gap_y {gap} {
    return [expr {($gap + 0.5) * $::pitch_y}]
}

# Unit outline, from the rules of the kit's cap_draw: metal3 bottom plate with its via3 strip on the
# east side, metal4 top plate over the capm contact. All offsets are from the unit's origin.
set plate_x [expr {($unit_side + 1.86) / 2.0}]
set plate_y [expr {$unit_side / 2.0 + 0.2}]
set top_west [expr {-$plate_x + 0.395}]
set top_east [expr {$top_west + $unit_side - 0.39}]
set top_y [expr {$unit_side / 2.0 - 0.195}]
set top_x [expr {($top_west + $top_east) / 2.0}]

set rows [llength $unit_rows]
set columns [llength [lindex $unit_rows 0]]
set west [expr {-$plate_x}]
set east [expr {($columns - 1) * $pitch_x + $plate_x}]

# Make the unit and place every one
load cap_array -silent
puts "cap_array: placing [expr {$rows * $columns}] units of $unit_side um"
set parameters [magic::gencell_defaults sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $unit_side l $unit_side]]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]
load cap_array
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place $unit [format xu_r%02d_c%02d $row $column] [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

puts "cap_array: tying dummies"

# Join each dummy's plates and bridge it to the dummies east and north on metal4
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[group $row $column] ne "dummy"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rectangle metal4 [expr {$x + $top_east - 0.2}] [expr {$y - $bridge / 2}] [expr {$x + $plate_x - 0.1}] [expr {$y + $bridge / 2}]
        if {$column + 1 < $columns && [group $row [expr {$column + 1}]] eq "dummy"} {
            rectangle metal4 [expr {$x + $plate_x - 0.3}] [expr {$y - $bridge / 2}] \
                [expr {$x + $pitch_x + $top_west + 0.2}] [expr {$y + $bridge / 2}]
        }
        if {$row + 1 < $rows && [group [expr {$row + 1}] $column] eq "dummy"} {
            rectangle metal4 [expr {$x + $top_x - $bridge / 2}] [expr {$y + $top_y - 0.2}] \
                [expr {$x + $top_x + $bridge / 2}] [expr {$y + $pitch_y - $top_y + 0.2}]
        }
    }
}

puts "cap_array: wiring input columns"

# Chain the plates of each input column, top plates on metal4 near the middle and bottom plates on
# metal3 at the east end, 3.6 um apart so that the chains add almost nothing from S to A.
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    for {set row 1} {$row < $rows - 2} {incr row} {
        set name [group $row $column]
        if {$name ni {cin_p cin_n} || [group [expr {$row + 1}] $column] ne $name} continue
        set y [expr {$row * $pitch_y}]
        rectangle metal4 [expr {$x + $top_x - $chain / 2}] [expr {$y + $top_y - 0.2}] \
            [expr {$x + $top_x + $chain / 2}] [expr {$y + $pitch_y - $top_y + 0.2}]
        rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$y + $plate_y - 0.1}] \
            [expr {$x + $plate_x}] [expr {$y + $pitch_y - $plate_y + 0.1}]
    }
}

# Drop AP from the top of its columns into the gap under the top ring, and AN from the bottom of
# its columns into the gap over the bottom ring. Both run out west to their pins.
set ap_y [gap_y [expr {$rows - 2}]]
set an_y [gap_y 0]
set ap_end 0
set an_end 0
set top [expr {($rows - 2) * $pitch_y}]
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {[group [expr {$rows - 2}] $column] eq "cin_p"} {
        rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$top + $plate_y - 0.1}] [expr {$x + $plate_x}] [expr {$ap_y + $a_wire / 2}]
        set ap_end [expr {$x + $plate_x}]
    }
    if {[group 1 $column] eq "cin_n"} {
        rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$an_y - $a_wire / 2}] [expr {$x + $plate_x}] [expr {$pitch_y - $plate_y + 0.1}]
        set an_end [expr {$x + $plate_x}]
    }
}
rectangle metal3 [expr {$west - 1.0}] [expr {$ap_y - $a_wire / 2}] $ap_end [expr {$ap_y + $a_wire / 2}]
rectangle metal3 [expr {$west - 1.0}] [expr {$an_y - $a_wire / 2}] $an_end [expr {$an_y + $a_wire / 2}]

puts "cap_array: wiring feedback units"

# Take Y out of each feedback unit through the gap on its dummy side and east through the ring
set y_pins {}
for {set row 1} {$row < $rows - 1} {incr row} {
    set column [expr {$columns - 2}]
    set name [group $row $column]
    if {$name ni {cfb_p cfb_n}} continue
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    if {[group [expr {$row - 1}] $column] eq "dummy"} {
        set wire_y [gap_y [expr {$row - 1}]]
        rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$wire_y - $a_wire / 2}] [expr {$x + $plate_x}] [expr {$y - $plate_y + 0.1}]
    } else {
        set wire_y [gap_y $row]
        rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$y + $plate_y - 0.1}] [expr {$x + $plate_x}] [expr {$wire_y + $a_wire / 2}]
    }
    rectangle metal3 [expr {$x + $plate_x - $chain}] [expr {$wire_y - $a_wire / 2}] [expr {$east + 1.0}] [expr {$wire_y + $a_wire / 2}]
    dict set y_pins [expr {$name eq "cfb_p" ? "YP" : "YN"}] $wire_y
}

puts "cap_array: wiring top plates"

# Run a metal5 line from the top SP unit of each column up to a bus over the top ring row, and from
# the bottom SN unit down to one over the bottom row, so that both buses lie over dummies only
set sp_bus [expr {($rows - 1) * $pitch_y}]
set sn_bus 0.0
set lines {}
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x + $top_x}]
    set sp_row 0
    set sn_row 0
    for {set row 1} {$row < $rows - 1} {incr row} {
        switch [group $row $column] {
            cin_p - cfb_p { set sp_row $row }
            cin_n - cfb_n { if {$sn_row == 0} { set sn_row $row } }
        }
    }
    if {$sp_row > 0} {
        set y [expr {$sp_row * $pitch_y}]
        via via4 $x $y
        rectangle metal5 [expr {$x - $s_line / 2}] [expr {$y - $s_line / 2}] [expr {$x + $s_line / 2}] [expr {$sp_bus + $s_line / 2}]
    }
    if {$sn_row > 0} {
        set y [expr {$sn_row * $pitch_y}]
        via via4 $x $y
        rectangle metal5 [expr {$x - $s_line / 2}] [expr {$sn_bus - $s_line / 2}] [expr {$x + $s_line / 2}] [expr {$y + $s_line / 2}]
    }
    lappend lines $x
}

# Start both buses over the west ring column, where the level above takes S down over the dummies
set line_west [expr {$top_x - $s_line / 2}]
set line_east [expr {[lindex $lines end] + $s_line / 2}]

puts "cap_array: labelling ports"

# Label ports in schematic order
pin AP metal3 [expr {$west - 1.0}] [expr {$ap_y - $a_wire / 2}] $west [expr {$ap_y + $a_wire / 2}]
pin AN metal3 [expr {$west - 1.0}] [expr {$an_y - $a_wire / 2}] $west [expr {$an_y + $a_wire / 2}]
pin SP metal5 $line_west [expr {$sp_bus - $s_line / 2}] $line_east [expr {$sp_bus + $s_line / 2}]
pin SN metal5 $line_west [expr {$sn_bus - $s_line / 2}] $line_east [expr {$sn_bus + $s_line / 2}]
foreach name {YP YN} {
    set wire_y [dict get $y_pins $name]
    pin $name metal3 $east [expr {$wire_y - $a_wire / 2}] [expr {$east + 1.0}] [expr {$wire_y + $a_wire / 2}]
}
pin VSS metal4 [expr {$plate_x - 0.3}] [expr {-$bridge / 2}] [expr {$pitch_x + $top_west + 0.2}] [expr {$bridge / 2}]

select top cell
set bounds [box values]
puts "cap_array: [format {%.2f x %.2f um} [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]"

gds write cap_array
quit -noprompt
