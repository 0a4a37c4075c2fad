# Magic DRC of the routed phase generator

set gds $::env(MAGIC_GDS)
set report $::env(MAGIC_REPORT)

# Read the GDS and check the whole top cell
gds read $gds
if {[lsearch [cellname list allcells] phase_gen] < 0} {
    puts "magic_drc: no phase_gen cell in $gds"
    exit 1
}
load phase_gen
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup

# List each rule with its count, then the total
set count [drc list count total]
set handle [open $report w]
foreach {rule boxes} [drc listall why] {
    puts "magic_drc: [llength $boxes] x $rule"
}
puts $handle "magic_drc_errors $count"
close $handle
puts "magic_drc: $count errors"
quit -noprompt
