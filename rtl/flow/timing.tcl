read_db $::env(ROUTED_DB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)

# idle after calibration: the 50 MHz clock runs and every input holds still
if {$::env(CHECK) eq "power"} {
  set_power_activity -input -activity 0.0
  set_power_activity -input_port clk -activity 2.0
  report_power -digits 9 > $::env(REPORT)
  exit
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay $::env(CHECK) -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $::env(REPORT)
report_check_types -violators >> $::env(REPORT)

puts "worst_slack [format %.3f [worst_slack -$::env(CHECK)]]"
