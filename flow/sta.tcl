# ------------------------------------------------------------------------------------------
# sta.tcl  routed sequencer at slow and fast Liberty, with an on-chip-variation derate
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
# The derate is read back from the timing itself: the arrival at the end of the worst
# register-to-register path before and after the derate (late paths at the slow corner, early
# paths at the fast corner). Every cell and net on such a path is derated, its clock root
# included, so the arrivals' ratio is the derate that the slack below was computed with.
proc reg_arrival {corner kind} {
  set ends [find_timing_paths -corner $corner -path_delay $kind \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {[llength $ends] == 0} { error "no register-to-register path at the $corner corner" }
  return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}
set late_before  [reg_arrival slow max]
set early_before [reg_arrival fast min]

set early [expr {1.0 - $derate / 100.0}]
set late  [expr {1.0 + $derate / 100.0}]
set_timing_derate -early $early -cell_delay
set_timing_derate -late  $late  -cell_delay
set_timing_derate -early $early -net_delay
set_timing_derate -late  $late  -net_delay

set late_pct  [expr {100.0 * ([reg_arrival slow max] / $late_before - 1.0)}]
set early_pct [expr {100.0 * (1.0 - [reg_arrival fast min] / $early_before)}]
puts [format "derate_late_pct = %.3f" $late_pct]
puts [format "derate_early_pct = %.3f" $early_pct]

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
