read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design sequencer
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
check_setup -verbose

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
