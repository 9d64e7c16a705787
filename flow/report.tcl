set results $::env(ENCODER_RESULTS)

# DESIGN AND CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# PATHS
foreach corner {slow fast} {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -format full_clock_expanded -fields {slew cap} -digits 3
  }
  puts "$corner corner: setup slack [format %.3f [worst_slack -corner $corner -max]] ns,\
    hold slack [format %.3f [worst_slack -corner $corner -min]] ns"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# FIGURES
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
puts "cell_count = $cells"
