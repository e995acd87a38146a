read_liberty $::env(LIBERTY)
read_db $::env(ROUTED_DB)
read_spef $::env(SPEF_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
report_parasitic_annotation -report_unannotated

# PATHS
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# POWER
# Every input but the clock makes one transition in ten clock cycles, and the logic carries that on,
# so the total is an estimate and not a simulated activity.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6
