# Times the routed freq_search at the slow and fast Liberty corners in one
# session, with the SDC's 5% derate and propagated clocks, on the flow's
# extracted parasitics where it wrote them (else on the placement's
# estimate), and prints figures as 'name = value'.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
if { [file exists $::env(SPEF)] } {
  read_spef $::env(SPEF)
  puts "parasitics: $::env(SPEF)"
} else {
  source $::env(SETRC)
  estimate_parasitics -global_routing
  puts "parasitics: global-route estimate"
}

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# the Gray word's crossing is not timed (asynchronous clocks), but its bits
# must arrive within a lo_div period of one another: their arrival at the
# first synchroniser stage, slow corner (run.sh prints the spread)
puts "gray crossing:"
report_checks -unconstrained -to [get_pins -of_objects [get_cells gray_q1*] -filter "name == D"] \
  -group_path_count 100 -endpoint_path_count 1 -corner slow -format end

foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts [format "setup_%s_ns = %.4f" $corner $setup]
  puts [format "hold_%s_ns = %.4f" $corner $hold]
  puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}

# cells: every instance, and the logic alone (no tap, fill or decap)
set total 0
set logic 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  incr total
  set w [ord::dbu_to_microns [$master getWidth]]
  set h [ord::dbu_to_microns [$master getHeight]]
  set area [expr {$area + $w * $h}]
  if {![regexp {tapvpwrvgnd|fill|decap} [$master getName]]} { incr logic }
}
puts "cells_all = $total"
puts "cells_logic = $logic"
puts [format "cell_area_um2 = %.1f" $area]
set die [[ord::get_db_block] getDieArea]
puts [format "die_area_um2 = %.1f" [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]

# leakage at the fast corner, the sum of every cell's
report_power -corner fast
# (the view's supply is 1.95 V)
set leak [lindex [sta::design_power [sta::find_scene fast]] 2]
puts [format "leakage_fast_nw = %.3f" [expr {$leak * 1e9}]]
puts [format "leakage_fast_na = %.3f" [expr {$leak / 1.95 * 1e9}]]
