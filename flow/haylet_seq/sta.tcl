# ------------------------------------------------------------------
# sta.tcl  Routed sequencer timed at one Liberty corner
# ------------------------------------------------------------------
read_liberty $::env(HAYLET_LIBERTY)
read_db $::env(HAYLET_ODB)
read_spef $::env(HAYLET_SPEF)

set ::clock_tree_built 1
read_sdc $::env(HAYLET_SDC)

# Figures
# Filler and tap cells are left out of the cell count.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} {
        incr cells
    }
}
puts "haylet setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "haylet hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "haylet cells $cells"

# Unconstrained endpoints and worst paths
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
