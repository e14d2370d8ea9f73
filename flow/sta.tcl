# Routed sequencer at one corner, for scripts/flow_bench.py

# design at this corner
read_liberty $::env(SITAR_LIBERTY)
read_db $::env(SITAR_ODB)
read_sdc $::env(SITAR_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The flow's extraction rules are nominal. Coupling and ground capacitance
# are scaled to the kit's max or min rule set for this corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SITAR_RULES)
adjust_rc -cc_factor $::env(SITAR_CAP_SCALE) -gndc_factor $::env(SITAR_CAP_SCALE)
write_spef $::env(SITAR_SPEF)
read_spef $::env(SITAR_SPEF)

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraints
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
             -loops -generated_clocks]

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# size
set block [ord::get_db_block]
set microns [expr {double([$block getDefUnits])}]
set die [$block getDieArea]
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}

# figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "constraints_clean = $clean"
puts "cells = $cells"
puts "die_width_um = [format %.2f [expr {[$die dx] / $microns}]]"
puts "die_height_um = [format %.2f [expr {[$die dy] / $microns}]]"
