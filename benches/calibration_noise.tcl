# calibration in the model over noise seeds and mismatch draws at one corner, for rising
# vote counts until the decision noise stays within its budget line by two standard errors
lassign $argv corner parameters out
if {$out eq "" || ![file exists $parameters]} {
    puts stderr "usage: tclsh benches/calibration_noise.tcl CORNER PARAMETERS OUT (parameters from the model bench)"
    exit 1
}
set seeds 100
set draws 64
set budget_pct 0.3
set largest_count 31
file mkdir $out

proc fail {message} {
    puts stderr "calibration noise: $message"
    exit 1
}

# the calibration runs at the temperature of the model bench's block runs
set channel [open $parameters r]
set celsius ""
foreach line [split [read $channel] "\n"] {
    if {[regexp {^temp_ref\s+(\S+)$} $line -> value]} { set celsius $value }
}
close $channel
if {![string is double -strict $celsius]} { fail "no temp_ref in $parameters" }

# one Icarus build and run a vote count, with the noise silenced when quiet is set
proc start {name votes seeds noise} {
    global parameters out draws celsius
    set bench [file join $out $name.vvp]
    if {[catch {exec iverilog -g2012 -s calibration_tb "-DMODEL_PARAMS=\"$parameters\"" \
            -P calibration_tb.SEEDS=$seeds -P calibration_tb.DRAWS=$draws -P calibration_tb.FIRST_DRAW=1 \
            -P calibration_tb.VOTES=$votes -P calibration_tb.NOISE_SCALE=$noise \
            -P calibration_tb.TEMP_C=$celsius -o $bench \
            rtl/column_ctrl.sv model/column_model.sv tb/calibration_tb.sv 2>@1} message]} {
        if {[regexp -nocase {error} $message]} { fail "$name: $message" }
    }
    # opened for writing, so that its output goes straight to the log while it runs
    return [open "|vvp -n $bench > [file join $out $name.log] 2>@1" w]
}

proc finish {name channel} {
    if {[catch {close $channel} message]} { fail "$name: $message" }
}

# the errors and the noise's effect of one vote count, from analysis.calibration_errors
proc judge {name count} {
    global out draws budget_pct
    if {[catch {exec python3 -m analysis.calibration_errors noise [file join $out $name.log] $count \
            [file join $out quiet.log] $draws $budget_pct 2>@1} printed]} {
        fail "$name: $printed"
    }
    set figures {}
    foreach line [split $printed "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} { fail "$name: unread line $line" }
        dict set figures $key $value
    }
    return $figures
}

# the noiseless calibration of every draw
finish quiet [start quiet 1 1 0.0]

set table [file join $out results.txt]
set channel [open $table w]
puts $channel "corner votes worst_pct p99_pct p99_se_pct noise_rms_pct noise_rms_se_pct margin_pct noise_p99_pct fails beyond_2pct holds"
set chosen 0
for {set votes 1} {$votes <= $largest_count && !$chosen} {incr votes 4} {
    set counts [list $votes]
    if {$votes + 2 <= $largest_count} { lappend counts [expr {$votes + 2}] }
    set running {}
    foreach count $counts { lappend running $count [start votes_$count $count $seeds 1.0] }
    foreach {count pipe} $running { finish votes_$count $pipe }

    foreach count $counts {
        if {$chosen} break
        set figures [judge votes_$count [expr {$seeds * $draws}]]
        set holds [dict get $figures holds]
        set line [format "%s %d %.3f %.3f %.3f %.3f %.3f %.3f %.3f %d %d %s" $corner $count \
            [dict get $figures cal_error_worst_pct] [dict get $figures cal_error_p99_pct] \
            [dict get $figures cal_error_p99_se_pct] [dict get $figures noise_rms_pct] \
            [dict get $figures noise_rms_se_pct] [dict get $figures noise_margin_pct] \
            [dict get $figures noise_p99_pct] \
            [dict get $figures cal_fail_count] [dict get $figures cal_beyond_2pct] [expr {$holds ? "yes" : "no"}]]
        puts $channel $line
        flush $channel
        puts $line
        if {$holds} { set chosen $count }
    }
}
close $channel
if {!$chosen} {
    puts "$corner: no vote count up to $largest_count holds the decision-noise line of $budget_pct% by two standard errors"
    exit 1
}
puts "$corner: chosen votes $chosen"
