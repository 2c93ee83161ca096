set root [pwd]
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set votes [expr {[info exists env(MODEL_VOTES)] ? $env(MODEL_VOTES) : 29}]
set pair_code 32

# rd levels of the calibration as the ladder sets them: the balance at VB_cal, where the reads
# balance, and the stored reset rd_store below it; the block runs balance at VB_cal
set vb_cal 1.645
set rd_store 0.008

# FD's drop below the balance at the quarter and three-quarter reads of the column bench (chord
# bench at tt), the two points of the gain row
set read_low 0.0119
set read_high 0.0348

# column-to-column sigma over mean of the uncalibrated gain at mid code, from the mismatch
# bench's 16 samples at each corner (signoff sim signoff/column.toml mismatch --samples 16),
# since a command bench runs once a sample and its nominal run draws no mismatch
set gain_spread {tt 0.01130 slow_cold 0.01774 fast_hot 0.01935}

# the kit's mismatch coefficients for the comparator's offset
set mismatch_lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib

# Vt step in the comparator's sensitivity runs, volts
set vt_step 0.01

# az release to latch in a calibration decision (9 clocks) and in a 10x read (11 clocks)
set decision_hold 4.5e-6
set read_interval 5.5e-6
set noise_low [format %.4g [expr {1 / (2 * 3.141592653589793 * $decision_hold)}]]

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
proc deck {name title body {solver ""}} {
    global root work stdcells env
    set text "$title\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    # klu factors the matrix several times faster, in decks that run transients only
    if {$solver eq "klu"} { append text ".option klu\n" }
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

# the column core at a code, balanced until 4 us and sampled when az falls, with fd driven
# through 10 kohm
proc balanced {code wave {az_end 4u}} {
    global root sources
    return ".include $root/benches/hookup.spice
.include $root/benches/controls.spice
.param code=$code halfstep=0
$sources
vfd fd_src 0 pwl($wave)
rfd fd_src fd_a 10k
vbal bal_src 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
rbal bal_src bal 1k
vaz az_src 0 pwl(0 {vddd} $az_end {vddd} [expr {[string map {u e-6} $az_end] + 5e-9}] 0)
raz az_src az 1k"
}

# pair at the balanced point: transconductance, source share, output impedance, noise density
set pair [deck pair "model bench: the pair at its balanced point, its output impedance and noise density" "
.include $root/benches/hookup.spice
.include $root/benches/controls.spice
.param code=$pair_code halfstep=0
$sources
vfd fd_a 0 dc $vb_cal ac 1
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

* the transient ran under klu, which has no .noise: the default solver from here on, with az
* and bal at their dc level also in the transient fallback of an operating point
option sparse
alter @vaz\[pwl\] = \[ 0 0 1 0 \]
alter @vbal\[pwl\] = \[ 0 0 1 0 \]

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

* the comparator's gain from its inputs to the latch's, and the noise at both from the hold of
* a calibration decision upward, the band that the second stage's release leaves to the latch;
* ngspice's integrated noise of each device does not add up at the latch, so the comparator's
* own part is what the latch's density keeps beyond the inputs' density through that gain
ac lin 1 100k 100k
let chain_gain = mag(v(xcolumn.xcomp.latch_p) - v(xcolumn.xcomp.latch_n)) / mag(v(inp) - v(inn))
print chain_gain
ac dec 10 $noise_low 1g
let chain_response = mag(v(xcolumn.xcomp.latch_p) - v(xcolumn.xcomp.latch_n)) / mag(v(inp) - v(inn))
wrdata $work/chain.txt chain_response
noise v(xcolumn.xcomp.latch_p, xcolumn.xcomp.latch_n) vfd dec 10 $noise_low 1g 1
setplot previous
wrdata $work/latch_density.txt onoise_spectrum
noise v(inp, inn) vfd dec 10 $noise_low 1g 1
setplot previous
wrdata $work/input_density.txt onoise_spectrum
.endc
.end
" klu]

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
[balanced $pair_code "0 $vb_cal 6u $vb_cal 38u [expr {$vb_cal - 0.06}]"]

.control
save v(out_cg) v(line_d_col) v(fd_a)
* the record starts 2 us into the ramp, so the output's lag behind it is constant
tran 50n 38u 8u
let out = v(out_cg) - v(line_d_col)
wrdata $work/ramp.txt v(fd_a) out
.endc
.end
" klu]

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

# the comparator after its release in the column's decision, the reset stored 3.5 us after the
# balance (7 clocks) and held until the latch, at nominal and with the Vt of one device of each
# pair of the preamplifiers raised by vt_step
set release 7.5e-6
set decide_at [expr {$release + 5e-9 + $decision_hold}]
set preamp_devices {
    xcolumn.xcomp.xfirst.xm1 sg13_hv_nmos
    xcolumn.xcomp.xfirst.xm3 sg13_hv_pmos
    xcolumn.xcomp.xfirst.xm4 sg13_hv_nmos
    xcolumn.xcomp.xsecond.xm1 sg13_hv_nmos
    xcolumn.xcomp.xsecond.xm3 sg13_hv_pmos
}
set offset_control "save v(xcolumn.xcomp.latch_p) v(xcolumn.xcomp.latch_n)\n"
set index 0
foreach {path model} [concat {none none} $preamp_devices] {
    set device "@n.$path.n$model\[delvto\]"
    if {$path ne "none"} { append offset_control "alter $device = $vt_step\n" }
    append offset_control "tran 20n [expr {$decide_at + 0.1e-6}]\n"
    append offset_control "let held = v(xcolumn.xcomp.latch_p) - v(xcolumn.xcomp.latch_n)\n"
    append offset_control "meas tran held_$index find held at=$decide_at\n"
    if {$path eq "none"} {
        append offset_control "meas tran latch_cm find v(xcolumn.xcomp.latch_p) at=$decide_at\nprint latch_cm\n"
    } else {
        append offset_control "alter $device = 0\n"
    }
    append offset_control "print held_$index\n"
    incr index
}
set offset [deck offset "model bench: comparator's held offset after its release, and its Vt sensitivities" "
[balanced $pair_code "0 $vb_cal" $release]

.control
$offset_control.endc
.end
" klu]

# gain at the pair code from the same 30 mV step after the balance at three temperatures
set temperatures {-40 27 105}
set temperature_control "save v(out_cg) v(line_d_col) v(fd_a)\n"
foreach celsius $temperatures {
    set name [string map {- m} $celsius]
    append temperature_control "option temp=$celsius
tran 20n 10u
let diff = v(out_cg) - v(line_d_col)
meas tran before_$name find diff at=5.8u
meas tran after_$name find diff at=10u
meas tran fd_before_$name find v(fd_a) at=5.8u
meas tran fd_after_$name find v(fd_a) at=10u
let gain_t_$name = (before_$name - after_$name) / (fd_before_$name - fd_after_$name)
print gain_t_$name
"
}
set temperature [deck temperature "model bench: gain at the pair code at [join $temperatures {, }] C" "
[balanced $pair_code "0 $vb_cal 6u $vb_cal 7u [expr {$vb_cal - 0.03}]"]

.control
$temperature_control.endc
.end
" klu]

# block runs, two at a time
set started [clock milliseconds]
run_decks [list $pair $ramp]
run_decks [list $range $load]
run_decks [list $offset $temperature]

# the latch alone at its inputs' level in the column: its threshold by bisection, at nominal
# and with the Vt (or the mobility) of one device of each pair moved
set latch_cm [figure offset [read_text [file join $work offset.log]] latch_cm]
set latch_devices {
    xm2 sg13_hv_nmos delvto
    xm4 sg13_hv_nmos delvto
    xm6 sg13_hv_pmos delvto
    xm8 sg13_hv_pmos delvto
    xm10 sg13_hv_pmos delvto
    xm2 sg13_hv_nmos factuo
    xm4 sg13_hv_nmos factuo
    xm6 sg13_hv_pmos factuo
}
set latch_control ""
set index 0
foreach {path model parameter} [concat {none none none} $latch_devices] {
    set device "@n.xprobe.$path.n$model\[$parameter\]"
    set moved [expr {$parameter eq "delvto" ? $vt_step : 1.0 + $vt_step}]
    set rest [expr {$parameter eq "delvto" ? 0 : 1}]
    if {$path ne "none"} { append latch_control "alter $device = $moved\n" }
    append latch_control "set low = -0.05
set high = 0.05
repeat 16
let middle = (\$low + \$high) / 2
set middle = \"\$&middle\"
let input = $latch_cm + \$middle
alter vp = \$&input
tran 5p 4n
let decided = v(q)\[length(v(q)) - 1\] gt v(qb)\[length(v(qb)) - 1\]
if decided eq \$sense
set high = \"\$middle\"
else
set low = \"\$middle\"
end
end
let threshold_$index = (\$low + \$high) / 2
print threshold_$index
"
    if {$path ne "none"} { append latch_control "alter $device = $rest\n" }
    incr index
}
set latch [deck latch "model bench: latch threshold and its sensitivities" "
xprobe inp inn clk q qb vdda 0 latch
vdda vdda 0 {vdd}
vp inp 0 $latch_cm
vn inn 0 $latch_cm
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
cq q 0 5f
cqb qb 0 5f

.control
save v(q) v(qb)
* the side that a large positive input decides
alter vp = [expr {$latch_cm + 0.05}]
tran 5p 4n
let decided = v(q)\[length(v(q)) - 1\] gt v(qb)\[length(v(qb)) - 1\]
set sense = \"\$&decided\"
$latch_control.endc
.end
" klu]
run_decks [list $latch]
set pin_error [figure pair [read_text [file join $work pair.log]] vg_pin_error_mv]
if {abs($pin_error) > 1.0} { fail "the held gate sits $pin_error mV off its held level in the ac runs" }

set figures ""
foreach name {pair load range temperature} {
    set text [read_text [file join $work $name.log]]
    foreach key [dict get {pair {gain_ac i_cs i_cg source_share attenuation z_side inoise_total chain_gain}
                           range {follower_gain clip_1x_v} load {} temperature {gain_t_m40 gain_t_27 gain_t_105}} $name] {
        append figures "$key = [figure $name $text $key]\n"
    }
    if {$name eq "load"} {
        foreach line [split $text "\n"] {
            if {[regexp {^(r_\d+|r_half) = (\S+)$} $line -> key value]} { append figures "$key = $value\n" }
        }
    }
}
if {![dict exists $gain_spread $corner] || [dict get $gain_spread $corner] <= 0} {
    fail "no gain spread from the mismatch bench for $corner"
}
append figures "pair_code = $pair_code\nramp_level = $vb_cal\ncelsius = $env(SIGNOFF_TEMP)\n"
append figures "vb_cal = $vb_cal\nrd_store = $rd_store\nread_low = $read_low\nread_high = $read_high\n"
append figures "read_interval = $read_interval\ndecision_hold = $decision_hold\n"
append figures "gain_sigma = [dict get $gain_spread $corner]\n"
write_text [file join $work figures.txt] $figures

# each sensitivity run against the nominal one, at the latch's inputs: cell, device, parameter,
# change, step
set sensitivities ""
set text [read_text [file join $work offset.log]]
set nominal [figure offset $text held_0]
set index 1
foreach {path model} $preamp_devices {
    set cell [dict get {xfirst preamp xsecond preamp_oos} [lindex [split $path .] 2]]
    set change [expr {[figure offset $text held_$index] - $nominal}]
    append sensitivities "$cell [lindex [split $path .] end] delvto $change $vt_step\n"
    incr index
}
set text [read_text [file join $work latch.log]]
set nominal [figure latch $text threshold_0]
set index 1
foreach {path model parameter} $latch_devices {
    set change [expr {[figure latch $text threshold_$index] - $nominal}]
    append sensitivities "latch $path $parameter $change $vt_step\n"
    incr index
}
write_text [file join $work sensitivities.txt] $sensitivities

# parameters
set parameters [file join $work params.txt]
if {[catch {exec python3 -m analysis.model_fit [file join $work figures.txt] [file join $work ramp.txt] \
        [file join $work density.txt] [file join $work chain.txt] [file join $work latch_density.txt] \
        [file join $work input_density.txt] [file join $work sensitivities.txt] \
        $env(SIGNOFF_NETLIST) $mismatch_lib $parameters 2>@1} fitted]} {
    fail "parameter fit: $fitted"
}
puts $fitted

# the model alone: gain of every code, the code nearest 10 and its step gain, read noise
set model_bench [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s column_model_tb "-DMODEL_PARAMS=\"$parameters\"" \
        -o $model_bench model/column_model.sv tb/column_model_tb.sv 2>@1} message]} {
    if {[regexp -nocase {error} $message]} { fail "model compile: $message" }
}
if {[catch {exec vvp -n $model_bench "+gain_code=[file join $work gain_code.txt]" \
        "+temp_c=$env(SIGNOFF_TEMP)" 2>@1} model_log]} {
    fail "model run: $model_log"
}
write_text [file join $work model.log] $model_log
set step_code [figure model $model_log step_code]
set model_gain [figure model $model_log model_gain]
set dr_db [figure model $model_log dr_db]
puts $model_log

# the column core at that code: the same 30 mV step after the balance
set step [deck step "model bench: 30 mV step on fd after the balance at the model's code" "
[balanced $step_code "0 $vb_cal 6u $vb_cal 7u [expr {$vb_cal - 0.03}]"]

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
" klu]
run_decks [list $step]
set transistor_gain [figure step [read_text [file join $work step.log]] transistor_gain]

# calibration over a few noise seeds and mismatch draws with the shipped votes
set calibration_bench [file join $work calibration_tb.vvp]
if {[catch {exec iverilog -g2012 -s calibration_tb "-DMODEL_PARAMS=\"$parameters\"" \
        -P calibration_tb.SEEDS=16 -P calibration_tb.DRAWS=4 -P calibration_tb.FIRST_DRAW=1 \
        -P calibration_tb.VOTES=$votes -P calibration_tb.TEMP_C=$env(SIGNOFF_TEMP) -o $calibration_bench \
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
