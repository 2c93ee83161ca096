set root [pwd]
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set votes [expr {[info exists env(MODEL_VOTES)] ? $env(MODEL_VOTES) : 19}]
set level 1.615
set pair_code 32

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every deck starts with the corner's models, the netlist of this run and the column's levels
proc deck {name title body} {
    global root work stdcells env
    set text "$title\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    append text ".include $root/netlist/column.spice\n.include $root/benches/array.spice\n"
    append text $body
    write_text [file join $work $name.sp] $text
    return $name
}

# ngspice returns 0 after many failures, so its log is searched as well
proc finished {name channel} {
    global logs done
    append logs($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set done($name) [expr {[catch {close $channel} message] ? "exit: $message" : "ok"}]
    }
}

proc run_decks {names} {
    global work logs done
    foreach name $names {
        set logs($name) ""
        # in the run folder, where the decks' own wrdata files belong
        set here [pwd]
        cd $work
        set channel [open "|ngspice -b [file join $work $name.sp] 2>@1" r]
        cd $here
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $name $channel]
    }
    foreach name $names {
        if {![info exists done($name)]} { vwait done($name) }
    }
    foreach name $names {
        write_text [file join $work $name.log] $logs($name)
        if {$done($name) ne "ok"} { fail "ngspice on $name: $done($name)" }
        foreach line [split $logs($name) "\n"] {
            if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|no such vector|not found} $line]} {
                fail "ngspice on $name: $line"
            }
        }
    }
}

proc figure {name text key} {
    if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "$name printed no $key"
    }
    return $value
}

# static sources of the 10x benches around a balanced pair
set sources {
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 3.0
vcharge charge 0 0
vgain gain_src 0 {vddd}
rgain gain_src gain_hi 1k
vrs rs_src 0 {vddd}
rrs rs_src rs 1k
vzero zero 0 0
rlatch zero latch 1k
rsel0 zero rd_sel0 1k
rsel1 zero rd_sel1 1k
rsel2 zero rd_sel2 1k
rstep zero ref_step 1k
rrst zero rst 1k
rtx zero tx 1k
vrow_b_off rs_b 0 0
vtx_b tx_b 0 0
vrst_b rst_b 0 {vdd}
}

# the column core at a code, balanced until 4 us, with fd driven through 10 kohm
proc balanced {code wave} {
    global root sources
    return ".include $root/benches/hookup.spice
.include $root/benches/controls.spice
.param code=$code halfstep=0
$sources
vfd fd_src 0 pwl($wave)
rfd fd_src fd_a 10k
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k
vaz az_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
raz az_src az 1k"
}

# pair at the balanced point: transconductance, source share, output impedance, noise density
set pair [deck pair "model bench: the pair at its balanced point, its output impedance and noise density" "
.include $root/benches/hookup.spice
.include $root/benches/controls.spice
.param code=$pair_code halfstep=0
$sources
vfd fd_a 0 dc $level ac 1
vbal bal_src 0 dc 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k
vaz az_src 0 dc 0 pwl(0 {vddd} 1 {vddd})
raz az_src az 1k
iinj_cg 0 out_cg dc 0 ac 0
iinj_cs line_d_col 0 dc 0 ac 0

* the outputs go to ac ground through these once the transient is over
vshort_cg out_cg short_cg 0
cshort_cg short_cg 0 1e-18
vshort_cs line_d_col short_cs 0
cshort_cs short_cs 0 1e-18

* held nodes pinned through noiseless 1 gohm to the levels that the transient left, since
* a dc analysis would let them float on their switches' leakage
vhold hold 0 dc 1.3
rhold hold xcolumn.xcg.vg 1g noisy=0
vhold_p hold_p 0 dc 1.5
rhold_p hold_p inp 1g noisy=0
vhold_n hold_n 0 dc 1.5
rhold_n hold_n inn 1g noisy=0
rhold_lp xcolumn.xcomp.latch_p xcolumn.xcomp.xsecond.level 1g noisy=0
rhold_ln xcolumn.xcomp.latch_n xcolumn.xcomp.xsecond.level 1g noisy=0

.control
save v(out_cg) v(line_d_col) v(line_s_col) v(xcolumn.xcg.vg) v(inp) v(inn) i(vshort_cg) i(vshort_cs)
tran 20n 6u
meas tran vg_held find v(xcolumn.xcg.vg) at=5.8u
meas tran inp_held find v(inp) at=5.8u
meas tran inn_held find v(inn) at=5.8u
set vg_held = \$&vg_held
set inp_held = \$&inp_held
set inn_held = \$&inn_held
alter vhold_p = \$inp_held
alter vhold_n = \$inn_held

* the gate drifts on its switches' leakage against the 1 gohm pin, so the pin's level is
* set by secant steps until the operating point has the gate at its held value
alter vhold = \$vg_held
op
let gate = v(xcolumn.xcg.vg)
set gate_low = \$&gate
let raised = \$vg_held + 0.1
set raised = \$&raised
alter vhold = \$raised
op
let slope = (v(xcolumn.xcg.vg) - \$gate_low) / 0.1
set slope = \$&slope
let pin = \$vg_held + (\$vg_held - \$gate_low) / \$slope
set pin = \$&pin
alter vhold = \$pin
op
let pin = \$pin + (\$vg_held - v(xcolumn.xcg.vg)) / \$slope
set pin = \$&pin
alter vhold = \$pin
op
let vg_pin_error_mv = 1000 * (v(xcolumn.xcg.vg) - \$vg_held)
print vg_pin_error_mv

ac lin 1 10k 10k
let gain_ac = real(v(out_cg) - v(line_d_col))
let attenuation = mag(v(inp) - v(inn)) / gain_ac
print gain_ac attenuation

* short-circuit current of each side per volt on fd
alter cshort_cg = 1
alter cshort_cs = 1
ac lin 1 10k 10k
let i_cs = -real(i(vshort_cs))
let i_cg = real(i(vshort_cg))
let source_share = real(v(line_s_col))
print i_cs i_cg source_share
alter cshort_cg = 1e-18
alter cshort_cs = 1e-18

* equal and opposite currents into the two outputs give each side's impedance
alter @vfd\[acmag\] = 0
alter @iinj_cg\[acmag\] = 1
alter @iinj_cs\[acmag\] = 1
ac lin 1 10k 10k
let z_side = real(v(out_cg) - v(line_d_col)) / 2
print z_side

alter @vfd\[acmag\] = 1
alter @iinj_cg\[acmag\] = 0
alter @iinj_cs\[acmag\] = 0
* the noise analysis saves nothing under the transient's save list
save all
noise v(out_cg, line_d_col) vfd dec 10 1k 1meg 1
print inoise_total
setplot
setplot previous
wrdata $work/density.txt inoise_spectrum
.endc
.end
"]

# the load alone at every code with the half step open, and code 0 with it closed
set load_body "vdda vdda 0 {vdd}\nvlr vlr 0 1.5\nvhi hi 0 {vdd}\nvlo lo 0 0\n"
set load_control ".control\nop\n"
for {set code 0} {$code <= 64} {incr code} {
    set trim [expr {$code == 64 ? 0 : $code}]
    set ports "out$code vlr hi hi hi lo hi"
    for {set bit 0} {$bit < 6} {incr bit} {
        append ports [expr {($trim >> $bit) & 1 ? " hi lo" : " lo hi"}]
    }
    append ports [expr {$code == 64 ? " hi lo" : " lo hi"}]
    append load_body "vout$code out$code 0 1.6\nxcode$code $ports vdda 0 load\n"
    set label [expr {$code == 64 ? "r_half" : "r_$code"}]
    append load_control "let $label = 0.1 / -i(vout$code)\necho \"$label = \$&$label\"\n"
}
set load [deck load "model bench: load resistance of every trim code" "$load_body$load_control.endc\n.end\n"]

# slow fd ramp after the balance, for the nonlinearity
set ramp [deck ramp "model bench: slow ramp of fd after the balance" "
[balanced $pair_code "0 $level 6u $level 38u [expr {$level - 0.06}]"]

.control
save v(out_cg) v(line_d_col) v(fd_a)
* the record starts 2 us into the ramp, so the output's lag behind it is constant
tran 50n 38u 8u
let out = v(out_cg) - v(line_d_col)
wrdata $work/ramp.txt v(fd_a) out
.endc
.end
"]

# 1x follower gain and clipping: the range bench's own deck
set range_text [read_text $root/benches/range1x.sp]
set range_lines [lrange [split $range_text "\n"] 1 end]
set range_body ""
foreach line $range_lines {
    if {[regexp {^\.include\s+(\S+)} $line -> path]} {
        set path [file normalize [file join $root benches $path]]
        if {[string match */column.spice $path] || [string match */array.spice $path]} continue
        set line ".include $path"
    }
    append range_body "$line\n"
}
set range [deck range "model bench: 1x follower gain and clipping" $range_body]

# block runs, two at a time
set started [clock milliseconds]
run_decks [list $pair $ramp]
run_decks [list $range $load]
set pin_error [figure pair [read_text [file join $work pair.log]] vg_pin_error_mv]
if {abs($pin_error) > 1.0} { fail "the held gate sits $pin_error mV off its held level in the ac runs" }

set figures ""
foreach name {pair load range} {
    set text [read_text [file join $work $name.log]]
    foreach key [dict get {pair {gain_ac i_cs i_cg source_share attenuation z_side inoise_total}
                           range {follower_gain clip_1x_v} load {}} $name] {
        append figures "$key = [figure $name $text $key]\n"
    }
    if {$name eq "load"} {
        foreach line [split $text "\n"] {
            if {[regexp {^(r_\d+|r_half) = (\S+)$} $line -> key value]} { append figures "$key = $value\n" }
        }
    }
}
append figures "pair_code = $pair_code\nramp_level = $level\ncelsius = $env(SIGNOFF_TEMP)\n"
write_text [file join $work figures.txt] $figures

# parameters
set parameters [file join $work params.txt]
if {[catch {exec python3 -m analysis.model_fit [file join $work figures.txt] [file join $work ramp.txt] \
        [file join $work density.txt] $env(SIGNOFF_NETLIST) $parameters 2>@1} fitted]} {
    fail "parameter fit: $fitted"
}
puts $fitted

# the model alone: gain of every code, the code nearest 10 and its step gain, read noise
set model_bench [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s column_model_tb "-DMODEL_PARAMS=\"$parameters\"" \
        -o $model_bench model/column_model.sv tb/column_model_tb.sv 2>@1} message]} {
    if {[regexp -nocase {error} $message]} { fail "model compile: $message" }
}
if {[catch {exec vvp -n $model_bench "+gain_code=[file join $work gain_code.txt]" 2>@1} model_log]} {
    fail "model run: $model_log"
}
write_text [file join $work model.log] $model_log
set step_code [figure model $model_log step_code]
set model_gain [figure model $model_log model_gain]
set dr_db [figure model $model_log dr_db]
puts $model_log

# the column core at that code: the same 30 mV step after the balance
set step [deck step "model bench: 30 mV step on fd after the balance at the model's code" "
[balanced $step_code "0 $level 6u $level 7u [expr {$level - 0.03}]"]

.control
save v(out_cg) v(line_d_col) v(fd_a)
tran 20n 10u
let diff = v(out_cg) - v(line_d_col)
meas tran before find diff at=5.8u
meas tran after find diff at=10u
meas tran fd_before find v(fd_a) at=5.8u
meas tran fd_after find v(fd_a) at=10u
let transistor_gain = (before - after) / (fd_before - fd_after)
print transistor_gain
.endc
.end
"]
run_decks [list $step]
set transistor_gain [figure step [read_text [file join $work step.log]] transistor_gain]

# calibration over a few noise seeds and mismatch draws with the shipped votes
set calibration_bench [file join $work calibration_tb.vvp]
if {[catch {exec iverilog -g2012 -s calibration_tb "-DMODEL_PARAMS=\"$parameters\"" \
        -P calibration_tb.SEEDS=16 -P calibration_tb.DRAWS=4 -P calibration_tb.FIRST_DRAW=1 \
        -P calibration_tb.VOTES=$votes -o $calibration_bench \
        rtl/column_ctrl.sv model/column_model.sv tb/calibration_tb.sv 2>@1} message]} {
    if {[regexp -nocase {error} $message]} { fail "calibration compile: $message" }
}
if {[catch {exec vvp -n $calibration_bench 2>@1} calibration_log]} {
    fail "calibration run: $calibration_log"
}
write_text [file join $work calibration.log] $calibration_log
if {[catch {exec python3 -m analysis.calibration_errors [file join $work calibration.log] 64 2>@1} summary]} {
    fail "calibration summary: $summary"
}
puts $summary

set error [expr {100.0 * ($model_gain / $transistor_gain - 1.0)}]
puts "step_code = $step_code"
puts "model_gain = [format %.5f $model_gain]"
puts "transistor_gain = [format %.5f $transistor_gain]"
puts "gain_error_signed_pct = [format %.4f $error]"
puts "gain_error_pct = [format %.4f [expr {abs($error)}]]"
puts "dr_db = [format %.3f $dr_db]"
puts "bench_seconds = [expr {([clock milliseconds] - $started) / 1000}]"
