# ============================================================================
# corner_timing.tcl  Final slacks and applied derate at one corner
# ============================================================================
foreach library $::env(CORNER_LIBERTY) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Corner and slacks
# ----------------------------------------------------------------------------
puts "corner $::env(CORNER)"
foreach library [get_libs *] {
    puts "liberty [get_property $library filename]"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# ----------------------------------------------------------------------------
# Applied derate
# ----------------------------------------------------------------------------
# The derate is measured, not read back from the SDC. The worst path between
# two registers is timed from the launching register's output to the
# endpoint, once as constrained and once with every derate removed.
proc register_path {delay} {
    set path [find_timing_paths -path_delay $delay \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {[llength $path] != 1} {
        error "no register to register path for $delay delay"
    }
    set points [get_property $path points]
    return [list [get_property [lindex $points 0] pin] [get_property [lindex $points end] pin]]
}

proc path_span {delay start end} {
    set path [find_timing_paths -path_delay $delay -through $start -to $end]
    set points [get_property $path points]
    return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

set spans {}
foreach {side delay} {late max early min} {
    lassign [register_path $delay] start end
    dict set spans $side [list $start $end [path_span $delay $start $end]]
}

unset_timing_derate

dict for {side span} $spans {
    lassign $span start end derated
    set plain [path_span [expr {$side eq "late" ? "max" : "min"}] $start $end]
    if {$plain <= 0.0} {
        error "derate $side: path from [get_full_name $start] has no delay"
    }
    puts [format "derate %s %.5f from %s to %s, %.4f ns against %.4f ns" \
        $side [expr {$derated / $plain}] [get_full_name $start] [get_full_name $end] $derated $plain]
}
