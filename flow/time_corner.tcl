# =============================================================================
# time_corner.tcl      Final trim logic timed at one Liberty corner
# =============================================================================

# -----------------------------------------------------------------------------
# Design, corner and parasitics
# -----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

report_units
puts "timing clocks [llength [all_clocks]]"

# -----------------------------------------------------------------------------
# Worst slack
# -----------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# -----------------------------------------------------------------------------
# Derate as applied
# -----------------------------------------------------------------------------

# The derate is measured rather than taken from the SDC: the arrival of one
# register-to-register path, clock tree included, is compared with the same
# path after unset_timing_derate. No external delay lies on such a path, so
# the ratio is the derate on cells and nets together.
proc path_arrival {clock_pin delay} {
    set ends [find_timing_paths -from $clock_pin -path_delay $delay -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no $delay path from [get_full_name $clock_pin]"
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    return [list [get_full_name [get_property $last pin]] [get_property $last arrival]]
}

set clock_pins {}
foreach pin [all_registers -clock_pins] {
    lappend clock_pins [get_full_name $pin]
}
set clock_pins [lsort $clock_pins]
if {[llength $clock_pins] == 0} {
    error "no register clock pins"
}
set probe [get_pins [lindex $clock_pins 0]]

set late_derated  [path_arrival $probe max]
set early_derated [path_arrival $probe min]
unset_timing_derate
set late_plain    [path_arrival $probe max]
set early_plain   [path_arrival $probe min]

if {[lindex $late_derated 0] ne [lindex $late_plain 0] ||
    [lindex $early_derated 0] ne [lindex $early_plain 0]} {
    error "derate probe paths moved when the derate was removed"
}

puts "timing derate_probe [get_full_name $probe]"
puts [format "timing late_ratio %.6f"  [expr {[lindex $late_derated 1]  / [lindex $late_plain 1]}]]
puts [format "timing early_ratio %.6f" [expr {[lindex $early_derated 1] / [lindex $early_plain 1]}]]
