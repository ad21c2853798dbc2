# ------------------------------------------------------------------------------------------
# sta.tcl  routed sequencer at slow and fast Liberty, 5 % derate
# ------------------------------------------------------------------------------------------

set results $::env(MARTEN_RESULTS)
set derate  $::env(MARTEN_DERATE_PCT)

# --- design and corners --------------------------------------------------------------------
read_db $results/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# The flow's extraction rules hold one corner, so both corners read the same parasitics.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# --- on-chip variation ---------------------------------------------------------------------
set early [expr {1.0 - $derate / 100.0}]
set late  [expr {1.0 + $derate / 100.0}]
set_timing_derate -early $early -cell_delay
set_timing_derate -late  $late  -cell_delay
set_timing_derate -early $early -net_delay
set_timing_derate -late  $late  -net_delay

# --- slack ---------------------------------------------------------------------------------
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts [format "setup_%s_ns = %.4f" $corner $setup]
  puts [format "hold_%s_ns = %.4f"  $corner $hold]
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# --- antenna -------------------------------------------------------------------------------
set antenna [check_antennas]
puts "antenna_nets = $antenna"
