# Timing of a routed block

set results $::env(RESULTS_DIR)

# Time recovery and removal of the asynchronous reset
set sta_recovery_removal_checks_enabled 1

# Load both library corners and the routed design
#
# The flow extracts with the kit's one set of RC rules, so both corners read the
# same SPEF.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Apply the constraints against the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Report every check that lacks a constraint
check_setup -verbose

# Write the worst slack of each corner
set report [open $::env(TIMING_REPORT) w]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -scene $corner -$side]
    if {abs($slack) > 1e6} { error "no $check path at the $corner corner" }
    puts $report "${check}_slack_${corner}_ns = [format %.4f $slack]"
    report_checks -scenes $corner -path_delay $side -format full_clock_expanded -digits 3
  }
}
close $report
