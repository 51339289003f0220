# CORNER SESSION
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# An unconstrained register or an unclocked path would leave a slack unjudged.
if { ![check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks] } {
  puts stderr "slack: check_setup found problems at $::env(FLOW_CORNER)"
  exit 1
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "slack: no finite slack at $::env(FLOW_CORNER)"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $::env(FLOW_CORNER) $setup]
puts [format "hold_slack_%s_ns = %.4f" $::env(FLOW_CORNER) $hold]

# CELLS AND AREA
# Fill, decap and tap cells are left out of the count and the cell area.
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]] } { continue }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set core [$block getCoreArea]
set width [ord::dbu_to_microns [$core dx]]
set height [ord::dbu_to_microns [$core dy]]
puts [format "size: %d cells, %.0f um2 of cells in a core of %.1f x %.1f um (%.0f um2)" \
  $cells $area $width $height [expr { $width * $height }]]
exit 0
