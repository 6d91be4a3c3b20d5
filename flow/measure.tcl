# LOAD
foreach library $::env(QUADRANT_LIBERTY) {
    read_liberty $library
}
read_db $::env(QUADRANT_ODB)
read_spef $::env(QUADRANT_SPEF)

# The port budgets count from the built tree, and the constraints carry the 5 % derate
set ::clock_tree_built 1
source $::env(QUADRANT_SDC)
set_propagated_clock [all_clocks]

# TIMING
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# AREA AND POWER
if {$::env(QUADRANT_POWER)} {
    report_cell_usage
    set_power_activity -input -activity $::env(QUADRANT_ACTIVITY)
    report_power -digits 4
}
