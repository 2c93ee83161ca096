# calibration in the model over noise seeds and mismatch draws at one corner, for rising
# vote counts until the decision noise stays within its budget line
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

# one Icarus build and run a vote count, with the noise silenced when quiet is set
proc start {name votes seeds noise} {
    global parameters out draws
    set bench [file join $out $name.vvp]
    if {[catch {exec iverilog -g2012 -s calibration_tb "-DMODEL_PARAMS=\"$parameters\"" \
            -P calibration_tb.SEEDS=$seeds -P calibration_tb.DRAWS=$draws -P calibration_tb.FIRST_DRAW=1 \
            -P calibration_tb.VOTES=$votes -P calibration_tb.NOISE_SCALE=$noise -o $bench \
            rtl/column_ctrl.sv model/column_model.sv tb/calibration_tb.sv 2>@1} message]} {
        if {[regexp -nocase {error} $message]} { fail "$name: $message" }
    }
    # opened for writing, so that its output goes straight to the log while it runs
    return [open "|vvp -n $bench > [file join $out $name.log] 2>@1" w]
}

proc finish {name channel} {
    if {[catch {close $channel} message]} { fail "$name: $message" }
}

proc errors {name count} {
    global out
    set results {}
    set channel [open [file join $out $name.log] r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^calibration seed (\d+) draw (\d+) code (\d+) half 1 fail ([01]) verify \S+ error_pct (\S+) chord_error_pct (\S+)$} \
                $line -> seed draw code failed error chord]} {
            dict set results [list $seed $draw] [list $error $code $failed $chord]
        } elseif {[string match "calibration *" $line] || [string match "timeout*" $line]} {
            if {![string match "calibrations = *" $line]} { fail "$name: $line" }
        }
    }
    close $channel
    if {[dict size $results] != $count} { fail "$name: [dict size $results] of $count calibrations" }
    return $results
}

proc percentile {values share} {
    set ordered [lsort -real $values]
    set rank [expr {max(1, int(ceil($share * [llength $ordered])))}]
    return [lindex $ordered [expr {$rank - 1}]]
}

# the noiseless calibration of every draw
finish quiet [start quiet 1 1 0.0]
set quiet [errors quiet $draws]

set table [file join $out results.txt]
set channel [open $table w]
puts $channel "corner votes worst_pct p99_pct noise_rms_pct noise_p99_pct fails beyond_2pct holds"
set chosen 0
for {set votes 1} {$votes <= $largest_count && !$chosen} {incr votes 4} {
    set counts [list $votes]
    if {$votes + 2 <= $largest_count} { lappend counts [expr {$votes + 2}] }
    set running {}
    foreach count $counts { lappend running $count [start votes_$count $count $seeds 1.0] }
    foreach {count pipe} $running { finish votes_$count $pipe }

    foreach count $counts {
        if {$chosen} break
        set absolute {}
        set added {}
        set squares 0.0
        set fails 0
        set beyond 0
        dict for {key value} [errors votes_$count [expr {$seeds * $draws}]] {
            lassign $value error code failed chord
            set draw [lindex $key 1]
            set reference [lindex [dict get $quiet [list 1 $draw]] 3]
            lappend absolute [expr {abs($error)}]
            # judged on the chord that the search decides, against the same column's noiseless
            # calibration; the budget's lines add in quadrature, so the noise line is an rms figure
            set squares [expr {$squares + ($chord - $reference) ** 2}]
            lappend added [expr {abs($chord) - abs($reference)}]
            incr fails $failed
            if {abs($error) > 2.0} { incr beyond }
        }
        set noise_rms [expr {sqrt($squares / [llength $added])}]
        set noise_p99 [percentile $added 0.99]
        set holds [expr {$noise_rms <= $budget_pct}]
        set line [format "%s %d %.3f %.3f %.3f %.3f %d %d %s" $corner $count [tcl::mathfunc::max {*}$absolute] \
            [percentile $absolute 0.99] $noise_rms $noise_p99 $fails $beyond [expr {$holds ? "yes" : "no"}]]
        puts $channel $line
        flush $channel
        puts $line
        if {$holds} { set chosen $count }
    }
}
close $channel
if {!$chosen} {
    puts "$corner: no vote count up to $largest_count holds the decision-noise line of $budget_pct%"
    exit 1
}
puts "$corner: chosen votes $chosen"
