set results $env(FLOW_RESULTS)
set report [file join $env(FLOW_WORK) final_drc.rpt]

read_db [file join $results 6_final.odb]

# check the final database again, since fill cells are placed after the detailed route
set antenna_nets [check_antennas]
file delete $report
drt::check_drc -output_file $report

set channel [open $report]
set text [read $channel]
close $channel
set markers [regexp -all -line {^violation type:} $text]
if {$markers == 0 && [string trim $text] ne ""} {
  error "unreadable DRC report $report"
}
puts "drc_markers = $markers"
puts "antenna_nets = $antenna_nets"

# area of the placed cells without fill, and of the die
set block [ord::get_db_block]
set cells 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set cells [expr {$cells + [$master getWidth] * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
puts [format "cell_area_um2 = %.1f" [expr {$cells / $units / $units}]]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $units / $units}]]
