# ==============================================================================
# report.tcl   Routed timing, power and clock-to-output of the logic
# ==============================================================================

set results  $::env(FLOW_RESULTS)
set reports  $::env(FLOW_REPORTS)
set platform $::env(PLATFORM_DIR)
set sdc      $::env(FLOW_SDC)
set vcd      $::env(FLOW_VCD)
set scope    $::env(FLOW_VCD_SCOPE)

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb

# Clock tree names
# The tree builder names its buffers and nets after the clock port in[0], and
# OpenSTA drops the parasitics of such names when it reads them back from SPEF.
# They are renamed without brackets before extraction.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string match clk* $name] && [string first {[} $name] >= 0} {
        $inst rename [string map {[ _ ] _ \\ {}} $name]
    }
}
foreach net [$block getNets] {
    set name [$net getName]
    if {[string match clk* $name] && [string first {[} $name] >= 0} {
        $net rename [string map {[ _ ] _ \\ {}} $name]
    }
}

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $reports/bedsa_logic.spef
read_spef $reports/bedsa_logic.spef

read_sdc $sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

proc write_report {path body} {
    with_output_to_variable text { uplevel 1 $body }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

write_report $reports/check_setup.rpt {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}

# Each corner is timed against its own control window.
foreach corner {slow fast} {
    bedsa_port_windows $corner
    write_report $reports/timing_$corner.rpt {
        puts "setup_slack_ns [format %.4f [worst_slack -max -corner $corner]]"
        puts "hold_slack_ns [format %.4f [worst_slack -min -corner $corner]]"
        report_checks -path_delay max -corner $corner -group_path_count 3 -fields {slew cap fanout} -digits 3
        report_checks -path_delay min -corner $corner -group_path_count 3 -fields {slew cap fanout} -digits 3
    }
}

# Clock-to-output
# Arrival at each output port from the clock edge at in[0], through the routed
# tree. The latest and earliest arrivals bound the control window. The
# co-simulation bridges take each edge's arrival midway between its late and
# early timing, which removes the 5% derate of the constraints again.
proc arrival {port corner min_max {to -to}} {
    set end [lindex [find_timing_paths $to $port -path_delay $min_max -corner $corner] 0]
    return [get_property [lindex [get_property $end points] end] arrival]
}

proc edge_arrival {port corner to} {
    return [expr {([arrival $port $corner max $to] + [arrival $port $corner min $to]) / 2.0}]
}

set file [open $reports/clock_to_output.rpt w]
foreach corner {slow fast typ} {
    foreach port [get_ports out*] {
        puts $file [format "%-8s %-5s max %.4f min %.4f rise %.4f fall %.4f" \
            [get_full_name $port] $corner [arrival $port $corner max] [arrival $port $corner min] \
            [edge_arrival $port $corner -rise_to] [edge_arrival $port $corner -fall_to]]
    }
}
close $file

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# Activity from the gate-level workload simulation of the routed netlist.

read_vcd -scope $scope $vcd
write_report $reports/power_typ.rpt {
    report_power -corner typ -digits 4
}
write_report $reports/activity.rpt {
    report_activity_annotation -report_unannotated
}
