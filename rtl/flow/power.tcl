read_db $::env(ROUTED_DB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)

# idle after calibration: the 50 MHz clock runs and every input holds still
set_power_activity -input -activity 0.0
set_power_activity -input_port clk -activity 2.0

report_power -digits 9 > $::env(REPORT)
