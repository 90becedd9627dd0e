# Final timing and power of the routed sequencer

set results $::env(SEQUENCER_RESULTS)
set out $::env(SEQUENCER_FIGURES)

read_db $results/6_final.odb

# Read the three corners
define_corners slow fast typ
foreach corner {slow fast typ} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# Extract the parasitics for each corner
# The flow's rules give one nominal extraction, scaled here by 11% up at slow and down
# at fast, the spread of the kit's RC corners. adjust_rc scales from its previous factor,
# so the corners share one extraction.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
foreach {corner factor} {typ 1.0 slow 1.11 fast 0.89} {
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $out/$corner.spef
  read_spef -corner $corner $out/$corner.spef
}

# Read the constraints as after the clock tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose > $out/check_setup.rpt

# Report setup and hold at slow and fast
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/${corner}_hold.rpt
}

# Report power at typical
# dec can flip once a strobe, every 8 to 10 ticks, and START comes once a frame of 200
# ticks. rst_n and test_en hold still while frames run.
set_power_activity -input_ports dec -activity 0.1
set_power_activity -input_ports start -activity 0.005
set_power_activity -input_ports {rst_n test_en} -activity 0.0
report_power -scene typ -digits 6 > $out/typ_power.rpt

# Count the die and its cells
set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller]} { incr cells }
}
puts "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "cells $cells"
