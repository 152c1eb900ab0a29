set results $::env(RESULTS_DIR)
set figures [open $::env(REPORTS_DIR)/timing_figures.txt w]

proc figure { name value } {
    puts $::figures "$name = $value"
    puts "$name = $value"
}

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $library
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

# worst slack, clock to the outputs, chop against its own channel's lo[1], and the pair's
# channels against each other, at each corner
set outputs {}
foreach port [all_outputs] {
    lappend outputs [get_full_name $port]
}
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded -fields {slew cap}
    figure "setup_slack_ns.$corner" [worst_slack -corner $corner -max]
    figure "hold_slack_ns.$corner" [worst_slack -corner $corner -min]

    set delay [expr {$corner == "slow" ? "max" : "min"}]
    set path_ends [find_timing_paths -from [all_registers -clock_pins] -to [all_outputs] \
        -path_delay $delay -corner $corner -group_path_count 100 -endpoint_path_count 1]
    if { [llength $path_ends] != [llength $outputs] } {
        error "found [llength $path_ends] paths from the clock to the [llength $outputs] lo and chop lines at $corner"
    }
    set arrivals {}
    foreach path_end $path_ends {
        set arrival [get_property [lindex [get_property $path_end points] end] arrival]
        set arrival_at([get_full_name [get_property $path_end endpoint]]) $arrival
        lappend arrivals $arrival
    }
    set arrivals [lsort -real $arrivals]
    figure "clk_to_lo_ns.$corner" [expr {$delay == "max" ? [lindex $arrivals end] : [lindex $arrivals 0]}]

    set skew 0.0
    foreach line [lsearch -all -inline -regexp $outputs {chopb?$}] {
        set lo1 "[regsub {chopb?$} $line {}]lo\[1\]"
        set skew [expr {max($skew, abs($arrival_at($line) - $arrival_at($lo1)))}]
    }
    figure "chop_skew_ns.$corner" [format %.4f $skew]

    set cos_lines [lsearch -all -inline -glob $outputs {cos_*}]
    if { [llength $cos_lines] > 0 } {
        set skew 0.0
        foreach line $cos_lines {
            set sin_line [regsub {^cos_} $line {sin_}]
            set skew [expr {max($skew, abs($arrival_at($line) - $arrival_at($sin_line)))}]
        }
        figure "channel_skew_ns.$corner" [format %.4f $skew]
    }
    array unset arrival_at
}

# max_fanout_violation_count crashes OpenROAD where no fanout limit is set, and the kit's
# Liberty sets none, so slew and capacitance are the electrical limits counted
report_check_types -violators -max_slew -max_capacitance
figure "slew_violations" [sta::max_slew_violation_count]
figure "capacitance_violations" [sta::max_capacitance_violation_count]
figure "antenna_violations" [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]

set area 0.0
set cells 0
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master getType] == "CORE" } {
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
        incr cells
    }
}
figure "cell_area_um2" [format %.2f $area]
figure "cells" $cells

close $figures
