# First stage layout

# set device sizes, w per finger
set pair_w 20
set pair_l 2
set pair_nf 2
set tail_w 4
set tail_l 1
set sink_w 2
set sink_l 12
set ncas_w 16
set ncas_l 8
set pcas_w 8
set pcas_l 4
set load_w 4
set load_l 4
set chop_w 2
set chop_l 0.35

# set bus positions, mirrored about x = 0
set vdd_x 12.4
set vss_x 11.6
set out_x 3.5
set k_x 1.8
set l_x 3.6
set pin_y -13.6
set overhang 0.3

# set gaps between arrays
set well_gap 1.6
set tap_gap 1.2

# format microns
proc um {value} {
    return [format %.3fum $value]
}

# paint one box
proc rectangle {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# paint a via with its enclosures
proc via {layer x y} {
    set half [expr {$layer eq "via1" ? 0.16 : 0.185}]
    rectangle $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strap {y x1 x2} {
    rectangle metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc bus {x y1 y2} {
    rectangle metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc ring_line {y x1 x2} {
    rectangle metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# label a port
proc pin {name layer x1 y1 x2 y2} {
    rectangle $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# label an inner net
proc tag {name layer x1 y1 x2 y2} {
    rectangle $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# place a device by its centre
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# generate and check one device
proc device {name parameters} {
    set parameters [magic::gencell_defaults $name sky130 $parameters]
    set parameters [sky130::${name}_check $parameters]
    set cell [magic::gencell_makecell sky130::$name {*}$parameters]
    puts "layout: $name [dict get $parameters w]/[dict get $parameters l] x[dict get $parameters nf] is $cell"
    return $cell
}

# The offsets below were measured on the kit's generated cells and must follow any generator update.
proc half_x {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
}

proc half_y {kind w} {
    return [expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}]
}

proc column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# find the gate band, widened for a via
proc band {kind w y side} {
    set inner [expr {$w / 2.0 + ($kind eq "p" ? 0.205 : 0.16)}]
    if {$side eq "top"} {
        return [list [expr {$y + $inner}] [expr {$y + $inner + 0.26}]]
    }
    return [list [expr {$y - $inner - 0.26}] [expr {$y - $inner}]]
}

proc band_y {kind w y side} {
    lassign [band $kind $w $y $side] low high
    return [expr {($low + $high) / 2.0}]
}

# join finger pads to the gate strap
proc gate {kind w l nf x y side {contact 1}} {
    lassign [band $kind $w $y $side] low high
    set half [expr {max($nf * ($l + 0.29) / 2.0 - 0.165, 0.2)}]
    rectangle metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$contact} {
        via via1 $x [expr {($low + $high) / 2.0}]
    }
}

# tie a ring line to a bus
proc ring_tie {y xfrom xbus} {
    set step [expr {$xbus > $xfrom ? 0.5 : -0.5}]
    set xvia [expr {$xbus - $step}]
    ring_line $y $xfrom $xvia
    via via1 $xvia $y
    strap $y $xvia $xbus
    via via2 $xbus $y
}

# generate devices
# The inner chopper units get no ring metal, because the contact rows of two narrow abutted rings
# come closer than 0.19 um.
set pair_cell [device sky130_fd_pr__pfet_01v8_lvt [dict create w $pair_w l $pair_l nf $pair_nf guard 1 viagb 100 viagt 100]]
set tail_cell [device sky130_fd_pr__pfet_01v8 [dict create w $tail_w l $tail_l nf 1 guard 1 viagb 100]]
set sink_cell [device sky130_fd_pr__nfet_01v8 [dict create w $sink_w l $sink_l nf 1 guard 1 viagb 100]]
set ncas_cell [device sky130_fd_pr__nfet_01v8 [dict create w $ncas_w l $ncas_l nf 1 guard 1 viagb 100]]
set pcas_cell [device sky130_fd_pr__pfet_01v8_lvt [dict create w $pcas_w l $pcas_l nf 1 guard 1 viagb 100]]
set load_cell [device sky130_fd_pr__pfet_01v8_lvt [dict create w $load_w l $load_l nf 1 guard 1 viagb 100]]
set chop_cell [device sky130_fd_pr__pfet_01v8_lvt [dict create w $chop_w l $chop_l nf 1 guard 1 viagb 100]]
set chop_inner_cell [device sky130_fd_pr__pfet_01v8_lvt [dict create w $chop_w l $chop_l nf 1 guard 1]]

load first_stage
snap internal
set started [exec date +%s%3N]

# place the input pair, D A B B A D over D B A A B D
set hx [half_x $pair_l $pair_nf]
set hy [half_y p $pair_w]
set edge [expr {6 * $hx - 0.16}]
set half_pitch [expr {($pair_l + 0.29) / 2.0}]
set sp_x [expr {-(3 * $hx - $half_pitch)}]
set fp_x [expr {-($hx + $half_pitch)}]
set pair_top [expr {2 * $hy}]
set pair_bottom [expr {-2 * $hy}]

# keep the supply buses and input pins clear of the pair
set vss_x [expr {max($vss_x, $edge + 0.6)}]
set vdd_x [expr {max($vdd_x, $edge + 1.4)}]
set pin_y [expr {min($pin_y, $pair_bottom - 1.94)}]
set row_y [expr {$hy}]
foreach row {{D A B B A D} {D B A A B D}} {
    set top_y [band_y p $pair_w $row_y top]
    set bottom_y [band_y p $pair_w $row_y bottom]
    set ts_y [list [expr {$row_y + 0.3 * $pair_w}] [expr {$row_y - 0.3 * $pair_w}]]
    set fp_y [expr {$row_y + 0.1 * $pair_w}]
    set fn_y [expr {$row_y - 0.1 * $pair_w}]
    foreach y [concat $ts_y $fp_y $fn_y $top_y $bottom_y] {
        strap $y -$edge $edge
    }
    ring_line [expr {$row_y + $hy}] -$edge $edge
    ring_line [expr {$row_y - $hy}] -$edge $edge
    set x [expr {-5 * $hx}]
    foreach unit $row {
        place $pair_cell $x $row_y
        set drain_y [expr {$unit eq "A" ? $fp_y : $fn_y}]
        for {set k 0} {$k <= $pair_nf} {incr k} {
            set column_x [column $x $pair_l $pair_nf $k]
            if {$k % 2 == 0} {
                foreach y $ts_y {
                    via via1 $column_x $y
                }
            } elseif {$unit ne "D"} {
                via via1 $column_x $drain_y
            }
        }
        switch $unit {
            A {
                gate p $pair_w $pair_l $pair_nf $x $row_y top
            }
            B {
                gate p $pair_w $pair_l $pair_nf $x $row_y bottom
            }
            D {
                # Short the dummy's gate, drain and source to the ring, so that LVS drops it.
                set left [expr {[column $x $pair_l $pair_nf 0] - 0.115}]
                set right [expr {[column $x $pair_l $pair_nf $pair_nf] + 0.115}]
                rectangle metal1 $left [expr {$row_y + $pair_w / 2.0 - 0.1}] $right [expr {$row_y + $hy + 0.115}]
                rectangle metal1 $left [expr {$row_y - $pair_w / 2.0 + 0.1}] $right [expr {$row_y - $hy - 0.115}]
            }
        }
        set x [expr {$x + 2 * $hx}]
    }

    # connect the row to the buses
    foreach y $ts_y {
        via via2 0 $y
    }
    via via2 $fp_x $fp_y
    via via2 [expr {-$fp_x}] $fn_y
    via via2 $sp_x $top_y
    via via2 [expr {-$sp_x}] $bottom_y
    set row_y [expr {-$hy}]
}

# Shield the input pins, and mirror the strip above the pair so that SP and SN see the same supply.
set shield_y [expr {$pair_bottom - 0.84}]
foreach y [list $shield_y [expr {-$shield_y}]] {
    rectangle metal2 -$vdd_x [expr {$y - 0.2}] $vdd_x [expr {$y + 0.2}]
    foreach x [list -$vdd_x $vdd_x] {
        via via2 $x $y
    }
}
foreach x [list [expr {$sp_x - 0.8}] [expr {$sp_x + 0.8}] [expr {-$sp_x - 0.8}] [expr {-$sp_x + 0.8}]] {
    bus $x $pin_y [expr {$shield_y + 0.2}]
    via via2 $x $shield_y
}

# place the tail in one row
set tail_hx [half_x $tail_l 1]
set tail_hy [half_y p $tail_w]
set tail_y [expr {$pair_top + 0.265 + $well_gap + 0.265 + $tail_hy}]
set tail_edge [expr {6 * $tail_hx - 0.16}]
set tail_ts_y [expr {$tail_y + 0.2 * $tail_w}]
set tail_vdd_y [expr {$tail_y - 0.2 * $tail_w}]
set bp_y [band_y p $tail_w $tail_y top]
strap $tail_ts_y -$tail_edge $tail_edge
strap $tail_vdd_y -$vdd_x $vdd_x
strap $bp_y -$tail_edge $tail_edge
for {set i 0} {$i < 6} {incr i} {
    set x [expr {(2 * $i - 5) * $tail_hx}]
    place $tail_cell $x $tail_y
    via via1 [column $x $tail_l 1 0] $tail_ts_y
    via via1 [column $x $tail_l 1 1] $tail_vdd_y
    gate p $tail_w $tail_l 1 $x $tail_y top
}
via via2 0 $tail_ts_y
set ring_y [expr {$tail_y - $tail_hy}]
ring_line $ring_y -$tail_edge $tail_edge
foreach x [list -$vdd_x $vdd_x] {
    via via2 $x $tail_vdd_y
    ring_tie $ring_y [expr {$x > 0 ? $tail_edge : -$tail_edge}] $x
}

# Place the sinks as a checkerboard of stacks. Each unit is two rows of one column, the lower
# device on VSS and the upper one on F, joined on metal3 at the outer contact column.
set sink_hx [half_x $sink_l 1]
set sink_hy [half_y n $sink_w]
set sink_edge [expr {2 * $sink_hx - 0.16}]
set sink_base [expr {$tail_y + $tail_hy + 0.265 + 1.0 + $sink_hy}]
for {set row 0} {$row < 10} {incr row} {
    set y [expr {$sink_base + 2 * $row * $sink_hy}]
    set upper [expr {$row % 2}]
    set ns_y [band_y n $sink_w $y top]
    set fp_y [expr {$y + 0.3 * $sink_w}]
    set fn_y [expr {$y - 0.3 * $sink_w}]
    set middle_y [expr {$upper ? $y : $y + 0.3 * $sink_w}]
    strap $ns_y -$sink_edge $sink_edge
    if {$upper} {
        strap $fp_y -$sink_edge $sink_edge
        strap $fn_y -$sink_edge $sink_edge
    } else {
        strap $y -$vss_x $vss_x
    }
    set sides [expr {($row / 2) % 2 == 0 ? {P N} : {N P}}]
    foreach x [list -$sink_hx $sink_hx] side $sides {
        place $sink_cell $x $y
        set inner [column $x $sink_l 1 [expr {$x < 0 ? 1 : 0}]]
        set outer [column $x $sink_l 1 [expr {$x < 0 ? 0 : 1}]]
        if {$upper} {
            via via1 $inner [expr {$side eq "P" ? $fp_y : $fn_y}]
        } else {
            via via1 $inner $y
        }

        # join the stack's middle node
        set jumper_x [expr {$outer + ($x < 0 ? 0.55 : -0.55)}]
        via via1 $outer $middle_y
        strap $middle_y $outer $jumper_x
        via via2 $jumper_x $middle_y
        if {$upper} {
            bus $jumper_x [expr {$middle_y - 2 * $sink_hy + 0.3 * $sink_w - 0.2}] [expr {$middle_y + 0.2}]
        }
        gate n $sink_w $sink_l 1 $x $y top
    }
    if {$upper} {
        via via2 $fp_x $fp_y
        via via2 [expr {-$fp_x}] $fn_y
    } else {
        foreach x [list -$vss_x $vss_x] {
            via via2 $x $y
        }
    }
    via via2 0 $ns_y
    set ring_y [expr {$y - $sink_hy}]
    ring_line $ring_y -$sink_edge $sink_edge
    foreach x [list -$vss_x $vss_x] {
        ring_tie $ring_y [expr {$x > 0 ? $sink_edge : -$sink_edge}] $x
    }
    if {$row == 0} {
        set ns_first $ns_y
        set vss_bottom $ring_y
    }
}
set sink_fp_top $fp_y
set ns_last $ns_y

# place the NMOS cascodes, A B B A
set ncas_hx [half_x $ncas_l 1]
set ncas_hy [half_y n $ncas_w]
set ncas_edge [expr {4 * $ncas_hx - 0.16}]
set ncas_y [expr {$y + $sink_hy + $tap_gap + $ncas_hy}]
set ncas_op_y [expr {$ncas_y + 0.3 * $ncas_w}]
set ncas_on_y [expr {$ncas_y - 0.3 * $ncas_w}]
set cp_y [expr {$ncas_y + 0.1 * $ncas_w}]
set cn_y [expr {$ncas_y - 0.1 * $ncas_w}]
set bnc_y [band_y n $ncas_w $ncas_y top]
foreach strap_y [list $ncas_op_y $ncas_on_y $cp_y $cn_y $bnc_y] {
    strap $strap_y -$ncas_edge $ncas_edge
}
foreach x [list [expr {-3 * $ncas_hx}] -$ncas_hx $ncas_hx [expr {3 * $ncas_hx}]] side {A B B A} {
    place $ncas_cell $x $ncas_y
    set inner [column $x $ncas_l 1 [expr {$x < 0 ? 1 : 0}]]
    set outer [column $x $ncas_l 1 [expr {$x < 0 ? 0 : 1}]]
    via via1 $inner [expr {$side eq "A" ? $ncas_op_y : $ncas_on_y}]
    via via1 $outer [expr {$side eq "A" ? $cp_y : $cn_y}]
    gate n $ncas_w $ncas_l 1 $x $ncas_y top
}
via via2 -$out_x $ncas_op_y
via via2 $out_x $ncas_on_y
set ring_y [expr {$ncas_y - $ncas_hy}]
ring_line $ring_y -$ncas_edge $ncas_edge
foreach x [list -$vss_x $vss_x] {
    ring_tie $ring_y [expr {$x > 0 ? $ncas_edge : -$ncas_edge}] $x
}
set vss_top [expr {$ncas_y + $ncas_hy}]

# place the PMOS cascodes, A B B A
set pcas_hx [half_x $pcas_l 1]
set pcas_hy [half_y p $pcas_w]
set pcas_edge [expr {4 * $pcas_hx - 0.16}]
set pcas_y [expr {$vss_top + $tap_gap + 0.265 + $pcas_hy}]
set pcas_op_y [expr {$pcas_y + 0.3 * $pcas_w}]
set pcas_on_y [expr {$pcas_y - 0.3 * $pcas_w}]
set kp_y [expr {$pcas_y + 0.1 * $pcas_w}]
set kn_y [expr {$pcas_y - 0.1 * $pcas_w}]
set bpc_y [band_y p $pcas_w $pcas_y top]
foreach strap_y [list $pcas_op_y $pcas_on_y $kp_y $kn_y $bpc_y] {
    strap $strap_y -$pcas_edge $pcas_edge
}
foreach x [list [expr {-3 * $pcas_hx}] -$pcas_hx $pcas_hx [expr {3 * $pcas_hx}]] side {A B B A} {
    place $pcas_cell $x $pcas_y
    set inner [column $x $pcas_l 1 [expr {$x < 0 ? 1 : 0}]]
    set outer [column $x $pcas_l 1 [expr {$x < 0 ? 0 : 1}]]
    via via1 $inner [expr {$side eq "A" ? $pcas_op_y : $pcas_on_y}]
    via via1 $outer [expr {$side eq "A" ? $kp_y : $kn_y}]
    gate p $pcas_w $pcas_l 1 $x $pcas_y top
}
via via2 -$out_x $pcas_op_y
via via2 $out_x $pcas_on_y
via via2 -$k_x $kp_y
via via2 $k_x $kn_y
set ring_y [expr {$pcas_y - $pcas_hy}]
ring_line $ring_y -$pcas_edge $pcas_edge
foreach x [list -$vdd_x $vdd_x] {
    ring_tie $ring_y [expr {$x > 0 ? $pcas_edge : -$pcas_edge}] $x
}

# place the load sources on the cascodes' top ring
set load_hx [half_x $load_l 1]
set load_hy [half_y p $load_w]
set load_edge [expr {4 * $load_hx - 0.16}]
set load_y [expr {$pcas_y + $pcas_hy + $load_hy}]
if {abs($load_hx - $pcas_hx) > 0.001} {
    set load_y [expr {$load_y + $well_gap}]
    rectangle nwell [expr {-4 * $load_hx}] [expr {$pcas_y + $pcas_hy}] [expr {4 * $load_hx}] [expr {$load_y - $load_hy}]
}
set la_y [expr {$load_y + 0.25 * $load_w}]
set lb_y [expr {$load_y - 0.25 * $load_w}]
set cmc_y [band_y p $load_w $load_y top]
foreach strap_y [list $la_y $lb_y $cmc_y] {
    strap $strap_y -$load_edge $load_edge
}
strap $load_y -$vdd_x $vdd_x
foreach x [list [expr {-3 * $load_hx}] -$load_hx $load_hx [expr {3 * $load_hx}]] side {A B B A} {
    place $load_cell $x $load_y
    set inner [column $x $load_l 1 [expr {$x < 0 ? 1 : 0}]]
    set outer [column $x $load_l 1 [expr {$x < 0 ? 0 : 1}]]
    via via1 $inner [expr {$side eq "A" ? $la_y : $lb_y}]
    via via1 $outer $load_y
    gate p $load_w $load_l 1 $x $load_y top
}
via via2 -$l_x $la_y
via via2 $l_x $lb_y
set ring_y [expr {$load_y - $load_hy}]
ring_line $ring_y -$load_edge $load_edge
foreach x [list -$vdd_x $vdd_x] {
    via via2 $x $load_y
    ring_tie $ring_y [expr {$x > 0 ? $load_edge : -$load_edge}] $x
}

# Place the load chopper as chl1 chl4 chl3 chl2. KP and KN share the outer tracks, KP on the left
# half and KN on the right, so that each clock band couples to both equally.
set chop_hx [half_x $chop_l 1]
set chop_hy [half_y p $chop_w]
set chop_y [expr {$load_y + $load_hy + $well_gap + $chop_hy}]
set chop_edge [expr {$l_x + 0.15}]
set clock_edge [expr {4 * $chop_hx - 0.46}]
set k_tracks [list [expr {$chop_y + 0.375 * $chop_w}] [expr {$chop_y - 0.375 * $chop_w}]]
set chop_la_y [expr {$chop_y + 0.125 * $chop_w}]
set chop_lb_y [expr {$chop_y - 0.125 * $chop_w}]
set pho1b_y [band_y p $chop_w $chop_y top]
set pho2b_y [band_y p $chop_w $chop_y bottom]
foreach strap_y [list $chop_la_y $chop_lb_y] {
    strap $strap_y -$chop_edge $chop_edge
}
foreach strap_y $k_tracks {
    strap $strap_y [expr {-$l_x + 0.5}] -0.3
    strap $strap_y 0.3 [expr {$l_x - 0.5}]
}
foreach strap_y [list $pho1b_y $pho2b_y] {
    strap $strap_y -$clock_edge $clock_edge
}
rectangle nwell [expr {-4 * $chop_hx - 0.265}] [expr {$load_y + $load_hy}] [expr {4 * $chop_hx + 0.265}] [expr {$chop_y - $chop_hy}]

# Shield CMC from the chopper's lower clock band. Without the VDD strap, the CMC band of the load row
# faced only PHO2B and took 0.12 fF more of it than of PHO1B, a step on CMC that follows the phase.
set clock_shield_y [expr {$load_y + $load_hy + $well_gap / 2.0}]
rectangle metal2 -$vdd_x [expr {$clock_shield_y - 0.2}] $vdd_x [expr {$clock_shield_y + 0.2}]
foreach x [list -$vdd_x $vdd_x] {
    via via2 $x $clock_shield_y
}

set i 0
foreach {left right clock} {KP LA top KP LB bottom LA KN bottom LB KN top} {
    set x [expr {(2 * $i - 3) * $chop_hx}]
    place [expr {$i == 0 || $i == 3 ? $chop_cell : $chop_inner_cell}] $x $chop_y
    foreach k {0 1} net [list $left $right] {
        set tracks [expr {$net eq "LA" ? $chop_la_y : $net eq "LB" ? $chop_lb_y : $k_tracks}]
        foreach y $tracks {
            via via1 [column $x $chop_l 1 $k] $y
        }
    }
    gate p $chop_w $chop_l 1 $x $chop_y top [expr {$clock eq "top"}]
    gate p $chop_w $chop_l 1 $x $chop_y bottom [expr {$clock eq "bottom"}]
    incr i
}
foreach y $k_tracks {
    via via2 -$k_x $y
    via via2 $k_x $y
}
via via2 -$l_x $chop_la_y
via via2 $l_x $chop_lb_y
set ring_y [expr {$chop_y - $chop_hy}]
ring_line $ring_y [expr {-4 * $chop_hx + 0.025}] [expr {4 * $chop_hx - 0.025}]
foreach x [list -$vdd_x $vdd_x] {
    ring_tie $ring_y [expr {$x > 0 ? 4 * $chop_hx - 0.025 : -4 * $chop_hx + 0.025}] $x
}
set vdd_top [expr {$ring_y + $overhang}]

# draw the vertical buses
set pair_sp_y [expr {[band_y p $pair_w $hy top] + $overhang}]
set pair_fn_y [expr {-$hy - 0.1 * $pair_w - $overhang}]
set pair_ts_y [expr {-$hy - 0.3 * $pair_w - $overhang}]
foreach side {-1 1} {
    bus [expr {$side * $sp_x}] $pin_y $pair_sp_y
    bus [expr {$side * $fp_x}] $pair_fn_y [expr {$sink_fp_top + $overhang}]
    bus [expr {$side * $out_x}] [expr {$ncas_on_y - $overhang}] [expr {$pcas_op_y + $overhang}]
    bus [expr {$side * $k_x}] [expr {$kn_y - $overhang}] [expr {[lindex $k_tracks 0] + $overhang}]
    bus [expr {$side * $l_x}] [expr {$lb_y - $overhang}] [expr {$chop_la_y + $overhang}]
    bus [expr {$side * $vdd_x}] [expr {$shield_y - 0.2}] $vdd_top
    bus [expr {$side * $vss_x}] [expr {$vss_bottom - $overhang}] [expr {$vss_top + $overhang}]
}
bus 0 $pair_ts_y [expr {$tail_ts_y + $overhang}]
bus 0 [expr {$ns_first - $overhang}] [expr {$ns_last + $overhang}]

# label the ports
set label_y [expr {$pair_top + 0.265 + $well_gap / 2.0}]
pin SP metal3 [expr {$sp_x - 0.2}] $pin_y [expr {$sp_x + 0.2}] [expr {$pin_y + 0.4}]
pin SN metal3 [expr {-$sp_x - 0.2}] $pin_y [expr {-$sp_x + 0.2}] [expr {$pin_y + 0.4}]
pin FP metal3 [expr {$fp_x - 0.2}] [expr {$label_y - 0.2}] [expr {$fp_x + 0.2}] [expr {$label_y + 0.2}]
pin FN metal3 [expr {-$fp_x - 0.2}] [expr {$label_y - 0.2}] [expr {-$fp_x + 0.2}] [expr {$label_y + 0.2}]
pin CP metal2 -$ncas_edge [expr {$cp_y - 0.13}] [expr {-$ncas_edge + 0.4}] [expr {$cp_y + 0.13}]
pin CN metal2 [expr {$ncas_edge - 0.4}] [expr {$cn_y - 0.13}] $ncas_edge [expr {$cn_y + 0.13}]
set out_label_y [expr {($vss_top + $pcas_y - $pcas_hy) / 2.0}]
pin OP metal3 [expr {-$out_x - 0.2}] [expr {$out_label_y - 0.2}] [expr {-$out_x + 0.2}] [expr {$out_label_y + 0.2}]
pin ON metal3 [expr {$out_x - 0.2}] [expr {$out_label_y - 0.2}] [expr {$out_x + 0.2}] [expr {$out_label_y + 0.2}]
pin PHO1B metal2 -$clock_edge [expr {$pho1b_y - 0.13}] [expr {-$clock_edge + 0.4}] [expr {$pho1b_y + 0.13}]
pin PHO2B metal2 -$clock_edge [expr {$pho2b_y - 0.13}] [expr {-$clock_edge + 0.4}] [expr {$pho2b_y + 0.13}]
set ns_label_y [expr {($ns_first + $ns_last) / 2.0}]
pin NS metal3 -0.2 [expr {$ns_label_y - 0.2}] 0.2 [expr {$ns_label_y + 0.2}]
pin BP metal2 -$tail_edge [expr {$bp_y - 0.13}] [expr {-$tail_edge + 0.4}] [expr {$bp_y + 0.13}]
pin BPC metal2 -$pcas_edge [expr {$bpc_y - 0.13}] [expr {-$pcas_edge + 0.4}] [expr {$bpc_y + 0.13}]
pin BNC metal2 -$ncas_edge [expr {$bnc_y - 0.13}] [expr {-$ncas_edge + 0.4}] [expr {$bnc_y + 0.13}]
pin CMC metal2 -$load_edge [expr {$cmc_y - 0.13}] [expr {-$load_edge + 0.4}] [expr {$cmc_y + 0.13}]
pin VDD metal3 [expr {-$vdd_x - 0.2}] [expr {$label_y - 0.2}] [expr {-$vdd_x + 0.2}] [expr {$label_y + 0.2}]
pin VSS metal3 [expr {-$vss_x - 0.2}] [expr {$ns_label_y - 0.2}] [expr {-$vss_x + 0.2}] [expr {$ns_label_y + 0.2}]

# label inner nets for probing
tag TS metal3 -0.2 [expr {$label_y - 0.2}] 0.2 [expr {$label_y + 0.2}]
set k_label_y [expr {($load_y + $chop_y) / 2.0}]
tag KP metal3 [expr {-$k_x - 0.2}] [expr {$k_label_y - 0.2}] [expr {-$k_x + 0.2}] [expr {$k_label_y + 0.2}]
tag KN metal3 [expr {$k_x - 0.2}] [expr {$k_label_y - 0.2}] [expr {$k_x + 0.2}] [expr {$k_label_y + 0.2}]
tag LA metal3 [expr {-$l_x - 0.2}] [expr {$k_label_y - 0.2}] [expr {-$l_x + 0.2}] [expr {$k_label_y + 0.2}]
tag LB metal3 [expr {$l_x - 0.2}] [expr {$k_label_y - 0.2}] [expr {$l_x + 0.2}] [expr {$k_label_y + 0.2}]

# write the cell
select top cell
lassign [box values] llx lly urx ury
set scale [expr {[cif scale out] * 1.0}]
puts [format "layout: first_stage is %.2f x %.2f um, drawn in %d ms" \
    [expr {($urx - $llx) * $scale}] [expr {($ury - $lly) * $scale}] [expr {[exec date +%s%3N] - $started}]]
gds write first_stage
quit -noprompt
