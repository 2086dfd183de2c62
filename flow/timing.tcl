# ==========================================================================================
# timing.tcl  slack at slow and fast with 5 % derate
# ==========================================================================================

set results $::env(JD_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---- derate ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- worst slack per corner --------------------------------------------------------------
proc worst_slack_of {corner kind} {
    set value [sta::worst_slack -$kind -corner $corner]
    if {![string is double -strict $value]} {
        puts stderr "no worst slack for $corner $kind: $value"
        exit 1
    }
    return [format %.4f $value]
}

foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [worst_slack_of $corner max]"
    puts "hold_slack_${corner}_ns = [worst_slack_of $corner min]"
}

# ---- antennas on the routed wires ----------------------------------------------------------
set antenna_report [file join [file dirname [file normalize $results/6_final.odb]] antenna.rpt]
check_antennas -report_file $antenna_report
set antenna_violations [ant::antenna_violation_count]
puts "antenna_violations = $antenna_violations"
