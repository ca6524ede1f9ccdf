# arutrim_csa trim search: the routed block's figures, from the flow's final database.
# openroad -exit flow/figures.tcl, with RESULTS (the flow's results folder) and CDL_OUT set.
# Prints 'name = number' lines: worst setup and hold slack at the slow and the fast corner on the
# extracted parasitics (6_final.spef), with the specification's 5 % derate, antenna violations of
# the routed wires, areas; writes the routed netlist as CDL for LVS.
set results $::env(RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# the specification's 5 % derate: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# worst slack over every path group (the clock's and the asynchronous reset's), in ns
proc worst {scene minmax} {
  set worst 1e30
  foreach pe [find_timing_paths -scenes $scene -path_delay $minmax -group_path_count 1 -sort_by_slack] {
    set worst [expr {min($worst, [$pe slack] * 1e9)}]
  }
  if {$worst > 1e29} { error "no $minmax path at $scene" }
  return $worst
}
set setup 1e30
set hold 1e30
foreach scene {slow fast} {
  set s [worst $scene max]
  set h [worst $scene min]
  puts "setup_slack_${scene}_ns = [format %.3f $s]"
  puts "hold_slack_${scene}_ns = [format %.3f $h]"
  set setup [expr {min($setup, $s)}]
  set hold [expr {min($hold, $h)}]
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"

check_antennas
puts "antenna_violations = [ant::antenna_violation_count]"

set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set w [expr {double([$die dx]) / $dbu}]
set h [expr {double([$die dy]) / $dbu}]
puts "width_um = [format %.2f $w]"
puts "height_um = [format %.2f $h]"
puts "area_um2 = [format %.1f [expr {$w * $h}]]"
set cells 0.0
set n 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller]} continue
  set cells [expr {$cells + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  incr n
}
puts "cell_area_um2 = [format %.1f $cells]"
puts "cells = $n"

write_cdl -masters $platform/cdl/sg13g2_stdcell.cdl $::env(CDL_OUT)
