# Routed layout counts

foreach name {CHECK_ODB CHECK_REPORT CHECK_ANTENNA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "route_check: $name is not set"
    }
}
read_db $::env(CHECK_ODB)

# Check antennas on the final routes
set antenna_nets [check_antennas -report_file $::env(CHECK_ANTENNA_REPORT)]

# Count signal nets that have pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "route_check: [$net getName] has no wire"
        incr unrouted
    }
}

# Count the whole design as one open if the router's own test disagrees
if {$unrouted == 0 && ![design_is_routed]} {
    puts "route_check: design_is_routed reports an open that the net count missed"
    set unrouted 1
}

# Write the report
set report [open $::env(CHECK_REPORT) w]
puts $report "antenna_nets $antenna_nets"
puts $report "unrouted_nets $unrouted"
close $report
puts "route_check: $antenna_nets antenna nets, $unrouted unrouted nets"
