# ----------------------------------------------------------------------------
# report.tcl   derated slack and violation count of the routed block
# ----------------------------------------------------------------------------
package require json

proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    return $path
}

proc metric {file key} {
    set metrics [json::json2dict [read [open [need $file]]]]
    if {![dict exists $metrics $key]} {
        fail "$file has no $key"
    }
    return [dict get $metrics $key]
}

set results $::env(RESULTS_DIR)
set logs    $::env(LOG_DIR)
set reports $::env(REPORT_DIR)
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Timing at the slow and fast corners
# ============================================================================
read_db [need $results/6_final.odb]
define_corners slow fast
read_liberty -corner slow [need $libs/sky130_fd_sc_hd__ss_100C_1v60.lib]
read_liberty -corner fast [need $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib]
read_sdc [need $::env(FLOW_SDC)]
set_propagated_clock [all_clocks]
read_spef -corner slow [need $::env(SPEF_SLOW)]
read_spef -corner fast [need $::env(SPEF_FAST)]

sta::redirect_string_begin
check_setup -verbose
set setup_problems [sta::redirect_string_end]
if {[string trim $setup_problems] ne ""} {
    puts $setup_problems
    fail "the constraints leave paths untimed"
}

set worst ""
foreach corner {slow fast} {
    foreach {check min_max} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene [sta::find_scene $corner] $min_max] * 1e9}]
        puts [format "# %-5s slack at %-4s %8.3f ns" $check $corner $slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
}

# ============================================================================
# Violations reported by the flow
# ============================================================================
need $reports/5_route_drc.rpt
set route  $logs/5_2_route.json
set finish $logs/6_report.json
set counts [list \
    "routing DRC"      [metric $route detailedroute__route__drc_errors] \
    "antenna nets"     [metric $route detailedroute__antenna__violating__nets] \
    "max slew"         [metric $finish finish__timing__drv__max_slew] \
    "max capacitance"  [metric $finish finish__timing__drv__max_cap] \
    "max fanout"       [metric $finish finish__timing__drv__max_fanout] \
    "setup"            [metric $finish finish__timing__drv__setup_violation_count] \
    "hold"             [metric $finish finish__timing__drv__hold_violation_count]]
set violations 0
foreach {name count} $counts {
    puts [format "# %-16s %d" $name $count]
    incr violations $count
}

puts [format "worst_slack_ns = %.3f" $worst]
puts "violations = $violations"
