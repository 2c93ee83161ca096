package require json

set project [file dirname [file dirname [file normalize [info script]]]]
set work [file join $project build flow]
set config [file join $project flow config.mk]
set flow [list make -C $work -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config NUM_CORES=2]

set stage [file join ihp-sg13g2 column_ctrl base]
set results [file join $work results $stage]
set logs [file join $work logs $stage]
set reports [file join $work reports $stage]

# yosys-abc hangs under a long TMPDIR
set env(TMPDIR) /tmp

proc fail {message} {
  puts stderr $message
  exit 1
}

proc run {log args} {
  if {[catch {exec {*}$args >& $log}]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "[lindex $args 0] failed, see $log"
  }
}

proc figures {log names} {
  set channel [open $log]
  set text [read $channel]
  close $channel
  set found {}
  foreach name $names {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
      fail "$log gives no $name"
    }
    dict set found $name $value
  }
  return $found
}

proc metric {file key} {
  if {![file exists $file]} {
    fail "the flow wrote no $file"
  }
  set channel [open $file]
  set metrics [json::json2dict [read $channel]]
  close $channel
  if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    fail "$file gives no $key"
  }
  return [dict get $metrics $key]
}

# flow from a clean folder
file delete -force $work
file mkdir $work
set started [clock seconds]
run [file join $work flow.log] {*}$flow
set env(FLOW_RESULTS) $results
set env(FLOW_WORK) $work
set env(FLOW_SDC) [file join $project flow constraint.sdc]

proc flow_variable {flow name} {
  set printed [exec {*}$flow --no-print-directory print-$name]
  if {![regexp -line "^$name: (.+)\$" $printed -> value] || [llength $value] == 0} {
    fail "the flow names no $name"
  }
  return $value
}

# timing, one corner a session
set env(RCX_RULES) [flow_variable $flow RCX_RULES]
set setup {}
set hold {}
set electrical {slew_violations {} capacitance_violations {} fanout_violations {}}
foreach corner {slow fast} {
  set env(FLOW_CORNER) $corner
  set env(FLOW_LIBRARIES) [flow_variable $flow [string toupper $corner]_LIB_FILES]
  set log [file join $work timing_$corner.log]
  run $log openroad -no_init -no_splash -exit -threads 1 [file join $project flow timing.tcl]
  set found [figures $log {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations}]
  lappend setup [dict get $found setup_slack_ns]
  lappend hold [dict get $found hold_slack_ns]
  foreach kind [dict keys $electrical] {
    dict lappend electrical $kind [dict get $found $kind]
  }
}

# violations, from the detailed route and again on the final database
# each kind takes the larger of its two counts, because both see the same markers
set log [file join $work layout.log]
run $log openroad -no_init -no_splash -exit -threads 1 [file join $project flow layout.tcl]
set final [figures $log {drc_markers antenna_nets cell_area_um2 die_area_um2}]
set route [file join $logs 5_2_route.json]
set drc [expr {max([metric $route detailedroute__route__drc_errors], [dict get $final drc_markers])}]
set antenna [expr {max([metric $route detailedroute__antenna__violating__nets], [dict get $final antenna_nets])}]

# slew, capacitance and fanout, each at its worse corner
set violations [expr {$drc + $antenna}]
dict for {kind counts} $electrical {
  incr violations [tcl::mathfunc::max {*}$counts]
}

# typical power from the flow's final report
set finish [file join $reports 6_finish.rpt]
if {![file exists $finish]} {
  fail "the flow wrote no $finish"
}
set channel [open $finish]
set lines [split [read $channel] \n]
close $channel
set power ""
set first [lsearch -exact $lines "Corner: typ"]
if {$first >= 0} {
  set total [lsearch -start $first -regexp $lines {^Total\s}]
  set power [lindex [lindex $lines $total] 4]
}
if {![string is double -strict $power]} {
  fail "$finish gives no total power at the typical corner"
}

puts stderr "flow and reports took [expr {[clock seconds] - $started}] s"
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts [format "logic_power_uw = %.2f" [expr {$power * 1e6}]]
puts [format "logic_cell_area_um2 = %.1f" [dict get $final cell_area_um2]]
puts [format "logic_die_area_um2 = %.1f" [dict get $final die_area_um2]]
