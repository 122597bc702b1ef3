# ---------------------------------------------------------------------------
# timing.tcl   Worst slack of the routed SAR control at one corner
# ---------------------------------------------------------------------------

set results $::env(QUACOL_RESULTS)

read_liberty $::env(QUACOL_LIB)
read_db      $results/6_final.odb
set ::clock_tree_built 1
read_sdc     $::env(QUACOL_SDC)
read_spef    $results/6_final.spef

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
check_antennas

# ---------------------------------------------------------------------------
# Paths for the log
# ---------------------------------------------------------------------------

foreach port {cmc clkc} {
    lassign [gating_pins $port] clock enable
    puts "gate of $port: clock [get_full_name $clock], enable [get_full_name $enable]"
    report_checks -to $enable -path_delay min_max -format full_clock_expanded
}
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
