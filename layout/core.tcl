# Core layout

set gap 4.0
set chopper_gap 6.0
set a_wire 0.5
set s_line 1.6

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rectangle {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a via box with its enclosures, centred on a point
proc via {type x y} {
    set half [dict get {via1 0.16 via2 0.185 via3 0.16 via4 0.59} $type]
    rectangle $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal `from` up to metal `to`, with a metal3 pad for its minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level == 3 && $from < 3} {
            rectangle metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Draw a wire between two points on one axis, ends included
proc wire {layer x0 y0 x1 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rectangle $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    rectangle $layer $x0 $y0 $x1 $y1
    label $name c $layer
    catch {port make}
}

# Run a metal4 line from y to the north or south edge and label its end there
proc edge_pin {name x y {side ""}} {
    if {$side eq ""} {
        set side [expr {$y > $::axis ? "north" : "south"}]
    }
    set edge [set ::$side]
    rectangle metal4 [expr {$x - 0.2}] [expr {$edge > $y ? $y - 0.2 : $y + 0.2}] [expr {$x + 0.2}] $edge
    set inner [expr {$edge > $y ? $edge - 0.4 : $edge + 0.4}]
    pin $name metal4 [expr {$x - 0.2}] $inner [expr {$x + 0.2}] $edge
    lappend ::pins($name) [format "%.2f %.2f" $x $edge]
}

# Read a cell's bounding box, in um of its own frame
proc extent {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    return [lmap value [box values] {expr {$value * $scale}}]
}

# Read one label's rectangle. findlabel leaves the box alone when it finds nothing, so a box still on
# the whole cell is an error.
proc label_rect {cell name} {
    load $cell
    select top cell
    set whole [box values]
    findlabel $name
    if {[box values] eq $whole} {
        error "core: $cell has no label $name"
    }
    set scale [cif scale out]
    return [lmap value [box values] {expr {$value * $scale}}]
}

# Place a cell's origin at (x, y) um, upright or turned by m135 (x, y -> -y, -x)
proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell [dict get {upright 0 turned 90h} $orient] child 0 0 parent [um $x] [um $y]
    set ::placed($cell) [list $orient $x $y]
}

# Give a label's rectangle in the core's frame, after the cell's placement
proc rect_of {cell name} {
    lassign $::placed($cell) orient x y
    lassign $::labels($cell,$name) x0 y0 x1 y1
    if {$orient eq "upright"} {
        return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return [list [expr {$x - $y1}] [expr {$y - $x1}] [expr {$x - $y0}] [expr {$y - $x0}]]
}

proc centre_of {cell name} {
    lassign [rect_of $cell $name] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Read the blocks and their pins
gds readonly true
foreach block {chopper_in cap_array chopper_fb first_stage chopper_out} {
    gds read $block.gds
}
set stage_pins2 {BP BPC BNC CMC CP CN PHO1B PHO2B}
set stage_pins3 {SP SN FP FN OP ON NS VDD VSS}
set block_pins [dict create chopper_in {IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS} \
    chopper_fb {OUT_P OUT_N YP YN PH1 PH1B PH2 PH2B VDD VSS} \
    chopper_out {FP FN CP CN PHO1 PHO2 VSS} \
    cap_array {AP AN SP SN YP YN VSS} \
    first_stage [concat $stage_pins2 $stage_pins3]]
dict for {cell names} $block_pins {
    foreach name $names {
        set labels($cell,$name) [label_rect $cell $name]
    }
}
set stage_box [extent first_stage]
set in_box [extent chopper_in]
set fb_box [extent chopper_fb]
set out_box [extent chopper_out]
set array_box [extent cap_array]

load core -silent
puts "core: placing blocks"

# Place the array at the origin; its S buses are mirror images about the axis
place cap_array upright 0 0
lassign $array_box array_west south array_east north
set axis [expr {([lindex [centre_of cap_array SP] 1] + [lindex [centre_of cap_array SN] 1]) / 2.0}]

# Turn the first stage so that its inputs face the array, SP above SN, on the array's axis
lassign $stage_box stage_x0 stage_y0 stage_x1 stage_y1
set stage_x [expr {$array_west - $gap + $stage_y0}]
place first_stage turned $stage_x $axis
set stage_east [expr {$stage_x - $stage_y0}]
set stage_west [expr {$stage_x - $stage_y1}]
set stage_north [expr {$axis - $stage_x0}]
set stage_south [expr {$axis - $stage_x1}]

# Put the output chopper above the stage, 2.8 um clear of it for the pins' stacks and CN's turn. Its
# CP stub, which ends 1.6 um past the outer column, then lies over the stage's CP pin.
lassign [centre_of first_stage CP] cp_x
set out_column [expr {[lindex $labels(chopper_out,CP) 0] - 0.1}]
set out_x [expr {$cp_x - $out_column + 1.35}]
set out_y [expr {$stage_north + 2.8 - [lindex $out_box 1]}]
place chopper_out upright $out_x $out_y

# Put the input chopper west of the stage and the feedback chopper east of the array, on the axis
lassign $in_box in_x0 in_y0 in_x1 in_y1
set in_x [expr {$stage_west - $chopper_gap - $in_x1}]
set in_y [expr {$axis - ($in_y0 + $in_y1) / 2.0}]
place chopper_in upright $in_x $in_y
lassign $fb_box fb_x0 fb_y0 fb_x1 fb_y1
set fb_x [expr {$array_east + $chopper_gap - $fb_x0}]
set fb_y [expr {$axis - ($fb_y0 + $fb_y1) / 2.0}]
place chopper_fb upright $fb_x $fb_y

puts "core: routing S"

# Take each S bus down the west ring column to the stage's input, over dummies whose metal4 is VSS.
# The two routes are mirror images about the axis and meet no other net.
lassign [rect_of cap_array SP] bus_x0
set column_x [expr {$bus_x0 + $s_line / 2.0}]
foreach name {SP SN} {
    lassign [rect_of cap_array $name] - bus_y0 - bus_y1
    set bus_y [expr {($bus_y0 + $bus_y1) / 2.0}]
    lassign [rect_of first_stage $name] - pin_y0 - pin_y1
    set pin_y [expr {($pin_y0 + $pin_y1) / 2.0}]
    set stack_x [expr {$stage_east + 2.0}]
    wire metal3 [expr {$stage_east - 0.2}] $pin_y [expr {$stage_east + 0.8}] $pin_y
    via via3 [expr {$stage_east + 0.8}] $pin_y
    wire metal4 [expr {$stage_east + 0.8}] $pin_y $stack_x $pin_y
    via via4 $stack_x $pin_y
    wire metal5 $stack_x $pin_y $column_x $pin_y $s_line
    set edge [expr {$bus_y > $axis ? $north : $south}]
    wire metal5 $column_x $pin_y $column_x $bus_y $s_line
    rectangle metal5 [expr {$column_x - $s_line / 2.0}] $bus_y [expr {$column_x + $s_line / 2.0}] $edge
    set inner [expr {$edge > $axis ? $edge - 0.4 : $edge + 0.4}]
    pin $name metal5 [expr {$column_x - $s_line / 2.0}] $inner [expr {$column_x + $s_line / 2.0}] $edge
    lappend pins($name) [format "%.2f %.2f" $column_x $edge]
}

puts "core: routing the first stage"

# Bring the stage's metal2 pins out past its edge, where a stack reaches metal4
foreach name $stage_pins2 {
    lassign [rect_of first_stage $name] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {$y0 > $axis ? $stage_north + 0.6 : $stage_south - 0.6}]
    rectangle metal2 $x0 [expr {min($y0, $y)}] $x1 [expr {max($y1, $y)}]
    stack $x $y 2 [expr {$name eq "PHO1B" ? 3 : 4}]
    set reach($name) [list $x $y]
}

# Reach the stage's metal3 buses from above
foreach name {FP FN OP ON NS VDD VSS} {
    lassign [centre_of first_stage $name] x y
    via via3 $x $y
    set reach($name) [list $x $y]
}

# Biases, outputs and supplies go straight to the nearer edge
foreach name {BP BPC BNC CMC OP ON VDD VSS} {
    edge_pin $name {*}$reach($name)
}

# The stage's clocks turn west on metal3 and rise past its west end, away from CMC and the biases
lassign $reach(PHO1B) x y
set clock_x [expr {$stage_west - 1.5}]
wire metal3 $x $y $clock_x $y
via via3 $clock_x $y
edge_pin PHO1B $clock_x $y
lassign $reach(PHO2B) x y
set turn_y [expr {$y + 1.6}]
set clock_x [expr {$stage_west - 2.7}]
wire metal4 $x $y $x $turn_y
via via3 $x $turn_y
wire metal3 $x $turn_y $clock_x $turn_y
via via3 $clock_x $turn_y
edge_pin PHO2B $clock_x $turn_y

# Shield CMC from them with a VDD line taken from the stage's VDD bus, on metal2 between the two
# pins' extensions and on metal4 above
set shield_x [expr {([lindex $reach(PHO2B) 0] + [lindex $reach(CMC) 0]) / 2.0}]
lassign [centre_of first_stage VDD] - bus_y
via via2 $shield_x $bus_y
wire metal2 $shield_x $bus_y $shield_x [expr {$stage_north + 1.0}]
via via3 $shield_x $bus_y
edge_pin VDD $shield_x $bus_y north
lassign $reach(NS) ns_x ns_y
edge_pin NS $ns_x $ns_y south

puts "core: routing the output chopper"

# Each track or stub of the output chopper is met by a metal4 line, the tracks from the east
lassign [centre_of chopper_out CP] - stub_y
lassign $reach(CP) cp_x cp_y
wire metal4 $cp_x $cp_y $cp_x $stub_y
via via3 $cp_x $stub_y

# CN crosses the stage on metal4 and turns east below the chopper to its stub
lassign $reach(CN) cn_x cn_y
set turn_y [expr {$stage_north + 1.5}]
set cn_stub_x [expr {$out_x - $out_column + 1.35}]
wire metal4 $cn_x $cn_y $cn_x $turn_y
via via3 $cn_x $turn_y
wire metal3 $cn_x $turn_y $cn_stub_x $turn_y
via via3 $cn_stub_x $turn_y
wire metal4 $cn_stub_x $turn_y $cn_stub_x $stub_y
via via3 $cn_stub_x $stub_y

# FP and FN leave the stage west of their labels and run west on metal3 to the tracks' east ends
foreach name {FP FN} step {1.0 2.0} {
    lassign $reach($name) label_x label_y
    set x [expr {$label_x - $step}]
    lassign [rect_of chopper_out $name] - track_y0 track_x1 track_y1
    set track_y [expr {($track_y0 + $track_y1) / 2.0}]
    wire metal4 $label_x $label_y $x $label_y
    wire metal4 $x $label_y $x $track_y
    via via3 $x $track_y
    wire metal3 [expr {$track_x1 - 0.2}] $track_y $x $track_y
}

# Clocks rise from the middle of their lines, the supply from the rail's west end
foreach name {PHO1 PHO2} side {-1 1} {
    lassign [centre_of chopper_out $name] x y
    set x [expr {$x + $side * 0.6}]
    stack $x $y 2 4
    edge_pin $name $x $y
}
lassign [rect_of chopper_out VSS] x0 y0 x1 y1
set x [expr {$x0 + 0.3}]
set y [expr {($y0 + $y1) / 2.0}]
stack $x $y 1 4
edge_pin VSS $x $y

# Reach the inner nets of a transmission-gate chopper: the P jumper stub and the P supply go north
# from the west side, the N jumper stub and the N supply south from the east side, and the tracks
# from their ends inside the cell
proc chopper_access {cell track_p track_n jumper_p jumper_n} {
    lassign [rect_of $cell $jumper_p] x0 y0
    set jumper_y [lindex [centre_of $cell $jumper_p] 1]
    set reach($jumper_p) [list [expr {$x0 - 1.5}] $jumper_y north]
    lassign [rect_of $cell $jumper_n] - - x1
    set reach($jumper_n) [list [expr {$x1 + 1.5}] $jumper_y south]
    lassign [rect_of $cell $track_p] x0 y0 x1 y1
    set reach($track_p) [list [expr {$x0 + 0.2}] [expr {($y0 + $y1) / 2.0}] south]
    lassign [rect_of $cell $track_n] x0 y0 x1 y1
    set reach($track_n) [list [expr {$x1 - 0.2}] [expr {($y0 + $y1) / 2.0}] north]
    lassign [rect_of $cell VDD] x0 y0 x1 y1
    set reach(VDD) [list [expr {$x0 + 0.3}] [expr {($y0 + $y1) / 2.0}] north]
    stack {*}[lrange $reach(VDD) 0 1] 1 4
    lassign [rect_of $cell VSS] x0 y0 x1 y1
    set reach(VSS) [list [expr {$x1 - 0.3}] [expr {($y0 + $y1) / 2.0}] south]
    stack {*}[lrange $reach(VSS) 0 1] 1 4
    foreach name [list $jumper_p $jumper_n $track_p $track_n] {
        via via3 {*}[lrange $reach($name) 0 1]
    }
    return [array get reach]
}

# Extend a chopper's clock lines on metal2 to a pin at the west or east edge. Run north or south
# beside the jumpers' risers, a line put about 1 fF more on one A than on the other, which reaches S
# through Cin while A floats in the gap.
proc side_pins {cell side names {prefix ""}} {
    set edge [set ::$side]
    foreach name $names {
        lassign [rect_of $cell $name] x0 y0 x1 y1
        set end [expr {$side eq "west" ? $x0 : $x1}]
        rectangle metal2 $edge $y0 $end $y1
        set inner [expr {$side eq "west" ? $edge + 0.4 : $edge - 0.4}]
        set label [expr {$prefix eq "" ? $name : "$prefix[string range $name 2 end]"}]
        pin $label metal2 $edge $y0 $inner $y1
        lappend ::pins($label) [format "%.2f %.2f" $edge [expr {($y0 + $y1) / 2.0}]]
    }
}

puts "core: routing the input chopper"

# AP and AN run to the array's west pins along its A wires, on metal3
array set reach [chopper_access chopper_in IN_P IN_N AP AN]
foreach name {AP AN} {
    lassign $reach($name) x y
    lassign [rect_of cap_array $name] pin_x0 pin_y0 pin_x1 pin_y1
    set wire_y [expr {($pin_y0 + $pin_y1) / 2.0}]
    wire metal4 $x $y $x $wire_y
    via via3 $x $wire_y
    wire metal3 $x $wire_y [expr {$pin_x0 + 0.25}] $wire_y $a_wire
}
foreach name {IN_P IN_N VDD VSS} {
    edge_pin $name {*}$reach($name)
}
set west [expr {$in_x + $in_x0 - 2.0}]
side_pins chopper_in west {PH1 PH2 PH1B PH2B}

puts "core: routing the feedback chopper"

# YP and YN come east from the array on metal3 and go on to edge pins for the pseudo-resistors
array unset reach
array set reach [chopper_access chopper_fb OUT_P OUT_N YP YN]
foreach name {YP YN} {
    lassign $reach($name) x y side
    lassign [rect_of cap_array $name] pin_x0 pin_y0 pin_x1 pin_y1
    set wire_y [expr {($pin_y0 + $pin_y1) / 2.0}]
    wire metal3 [expr {$pin_x1 - 0.25}] $wire_y $x $wire_y $a_wire
    via via3 $x $wire_y
    wire metal4 $x $y $x $wire_y
    edge_pin $name $x $wire_y $side
}
foreach name {OUT_P OUT_N VDD VSS} {
    edge_pin $name {*}$reach($name)
}
set east [expr {$fb_x + $fb_x1 + 2.0}]
side_pins chopper_fb east {PH1 PH2 PH1B PH2B} PHF

puts "core: tying the array's dummies to a VSS pin"

# Run the first bridge of the south ring row, which is VSS, down to a pin
lassign [rect_of cap_array VSS] - - - bridge_top
lassign [centre_of cap_array VSS] x
rectangle metal4 [expr {$x - 0.5}] $south [expr {$x + 0.5}] $bridge_top
pin VSS metal4 [expr {$x - 0.5}] $south [expr {$x + 0.5}] [expr {$south + 0.4}]
lappend pins(VSS) [format "%.2f %.2f" $x $south]

# Report the pins and write the cell
foreach name [lsort [array names pins]] {
    puts "core: pin $name at [join $pins($name) {, }]"
}
select top cell
lassign [box values] llx lly urx ury
set scale [cif scale out]
puts [format "core: %.2f x %.2f um, writing GDS" [expr {($urx - $llx) * $scale}] [expr {($ury - $lly) * $scale}]]
gds write core
quit -noprompt
