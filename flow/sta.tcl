set results $::env(SEQUENCER_RESULTS)
set reports $::env(SEQUENCER_REPORTS)
set corner $::env(SEQUENCER_CORNER)

read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 > $reports/hold_$corner.rpt
