# Routed timing at one corner

foreach name {STA_ODB STA_SDC STA_CORNER STA_LIBERTY STA_RULES STA_SPEF STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta: $name is not set"
    }
}
foreach path [concat $::env(STA_ODB) $::env(STA_SDC) $::env(STA_LIBERTY) $::env(STA_RULES)] {
    if {![file readable $path]} {
        error "sta: cannot read $path"
    }
}
set corner $::env(STA_CORNER)

# Load the routed design with this corner's library
foreach library $::env(STA_LIBERTY) {
    read_liberty $library
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed parasitics with this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# Collect the constraint warnings
with_output_to_variable setup_text { check_setup -verbose }

# Find the worst slack of each check
set worst [dict create]
foreach path_end [find_timing_paths -path_delay min_max -group_path_count 100000 \
                      -endpoint_path_count 1 -unique_paths_to_endpoint] {
    set role [string map {" " _} [$path_end check_role]]
    set key "[$path_end min_max] $role"
    set slack [expr {[$path_end slack] * 1e9}]
    if {![dict exists $worst $key] || $slack < [dict get $worst $key]} {
        dict set worst $key $slack
    }
}

# Write the report
set report [open $::env(STA_REPORT) w]
puts $report "corner $corner"
foreach library $::env(STA_LIBERTY) {
    puts $report "liberty $library"
}
puts $report "rules $::env(STA_RULES)"
foreach line [split [string trim $setup_text] "\n"] {
    if {[string trim $line] ne ""} {
        puts $report "check_setup $line"
    }
}
puts $report [format "worst max %.4f" [worst_slack -max]]
puts $report [format "worst min %.4f" [worst_slack -min]]
foreach key [lsort [dict keys $worst]] {
    puts $report [format "role %s %.4f" $key [dict get $worst $key]]
}
close $report

# Print the worst paths for the log
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
puts "sta: $corner written to $::env(STA_REPORT)"
