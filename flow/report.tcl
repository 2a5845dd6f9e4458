# SLACK AND AREA
# Each corner is read apart, with the SDC's derates and the extracted parasitics.
set stream [open $::env(REPORTS_DIR)/6_figures.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream "setup $corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $stream "hold $corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts $stream "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $units / $units}]]"
close $stream

# CELL KINDS
# One line a cell with a timing view: its kind from Liberty, then its output pins.
# Fill, tap and decap cells have none, and the final netlist leaves them out. The
# antenna diode has a timing view but no output, so it is listed as passive.
set flops {}
foreach register [all_registers -edge_triggered -cells] {
  dict set flops [get_property $register ref_name] 1
}
set stream [open $::env(REPORTS_DIR)/6_cell_kinds.rpt w]
set names {}
foreach instance [get_cells *] {
  lappend names [get_property $instance ref_name]
}
foreach name [lsort -unique $names] {
  set cell [lindex [get_lib_cells -quiet */$name] 0]
  if {$cell eq ""} continue
  if {[dict exists $flops $name]} {
    set kind flop
  } elseif {[get_property $cell is_buffer]} {
    set kind buffer
  } elseif {[get_property $cell is_inverter]} {
    set kind inverter
  } else {
    set kind logic
  }
  set outputs {}
  foreach pin [get_lib_pins -of_objects $cell] {
    if {[get_property $pin direction] eq "output"} {
      lappend outputs [get_name $pin]
    }
  }
  if {[llength $outputs] == 0} {
    set kind passive
  }
  puts $stream "$name $kind [lsort $outputs]"
}
close $stream

# WORST PATHS
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      > $::env(REPORTS_DIR)/6_paths_${corner}_$delay.rpt
  }
}
