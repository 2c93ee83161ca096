set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/rtl"}]
file mkdir $work

proc fail {message} {
  puts stderr $message
  exit 1
}

# compile and run one Icarus bench, keeping its log
proc simulate {work top sources} {
  set bench [file join $work $top.vvp]
  exec iverilog -g2012 -Wall -s $top -o $bench {*}$sources >@ stdout 2>@ stderr
  set log [exec vvp -n $bench 2>@ stderr]
  set channel [open [file join $work $top.log] w]
  puts $channel $log
  close $channel
  return $log
}

proc count {log name bench} {
  set found [regexp -all -line -inline "^$name = (\\d+)\$" $log]
  if {[llength $found] != 2} {
    fail "$bench printed [expr {[llength $found] / 2}] counts of $name"
  }
  return [lindex $found 1]
}

set rtl {rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv}

# calibration and reads around the model
set log [simulate $work column_ctrl_tb [concat $rtl model/column_model.sv tb/column_ctrl_tb.sv]]
if {![regexp -line {^(PASS|FAIL) bench$} $log -> verdict]} {
  fail "the model bench ended without a verdict"
}
set failures [count $log failures "the model bench"]
if {($verdict eq "PASS") != ($failures == 0)} {
  fail "the model bench's verdict and failure count disagree"
}
if {![regexp -line {^worst_residual_pct = (\S+)$} $log -> residual]} {
  fail "the model bench printed no residual"
}
if {![regexp -line {^tracking_worst_steps = (\S+)$} $log -> tracking]} {
  fail "the model bench printed no tracking distance"
}
set contradictions [count $log single_vote_contradictions "the model bench"]
set durations {}
foreach name {calibration_clocks_1_vote calibration_clocks_19_votes step_clocks_10x_19_votes step_clocks_1x_19_votes} {
  lappend durations $name [count $log $name "the model bench"]
}

# outputs after reset, through the d_cosim wrapper
set log [simulate $work column_ctrl_reset_tb [concat $rtl tb/column_ctrl_reset_tb.sv]]
if {![regexp -line {^(PASS|FAIL) reset$} $log -> verdict]} {
  fail "the reset bench ended without a verdict"
}
set unknown [count $log unknown_outputs "the reset bench"]
if {$verdict eq "FAIL" && $unknown == 0} {
  fail "the reset bench failed with every output known, so it did not run through"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "worst_residual_pct = $residual"
puts "tracking_worst_steps = $tracking"
puts "single_vote_contradictions = $contradictions"
foreach {name clocks} $durations {
  puts "$name = $clocks"
}
