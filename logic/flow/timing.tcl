# slack of the routed test_entry at one corner, its Liberty alone, with the final parasitics
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
