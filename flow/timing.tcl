read_liberty $::env(TIMING_LIBERTY)
read_db [file join $::env(TIMING_RESULTS) 6_final.odb]
read_sdc [file join $::env(TIMING_RESULTS) 6_final.sdc]
# parasitics of the flow's own extraction after routing
read_spef [file join $::env(TIMING_RESULTS) 6_final.spef]
report_parasitic_annotation

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint with its slack
puts "endpoints [expr {[llength [all_outputs]] + [llength [all_registers -data_pins]]}]"
report_checks -path_delay $::env(TIMING_CHECK) -format end -group_path_count 10000 -digits 4

# worst path
report_checks -path_delay $::env(TIMING_CHECK) -fields {slew capacitance} -digits 4
