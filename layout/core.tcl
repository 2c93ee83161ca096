# device sizes: w and l in um, then fingers; resistor kinds as w and l of one segment,
# load chains as counts of the unit (one segment of each kind), rsh as its kind and segment count
set sizes {
    pixel {tx {0.5 0.5} rst {0.5 0.5} mcs {1.0 1.0} rs {1.0 0.5}}
    load {
        kinds {rhigh {1.64 11.83} rppd {0.5 11.83}}
        units {rf 11 r5 4 r4 2 r3 1 r2 2 rb1 1 rp1 3 rb0 1 rp0 7 rbh 1 rph 15}
        msrc {16 1 4} mcas {16 1 4} mbyp {8 0.45 2} mdn {10 0.45 2} mdp {20 0.45 4}
        ms5n {10 0.45 2} ms5p {20 0.45 4} ms4n {10 0.45 2} ms4p {20 0.45 4}
        ms3n {10 0.45 2} ms3p {20 0.45 4} ms2n {10 0.45 2} ms2p {20 0.45 4}
        mp1n {2 0.45 1} mp1p {4 0.45 1} mp0n {2 0.45 1} mp0p {4 0.45 1}
        mphn {2 0.45 1} mphp {4 0.45 1}
    }
    cg_amp {
        kinds {rhigh {1.0 30}}
        mcg {6 1 6} mcas {12 1 2} ch {32 32}
        msi {11.5 4 1} mrep {2 1 1} mss {12.5 3.2 2}
        mt {12.5 3.2 2} mton {10 0.45 2} mtoff {10 0.45 2}
        mbaln {0.5 0.45 1} mbalp {0.5 0.4 1} moff {0.5 0.45 1}
        rsh {rhigh 5}
    }
}

# cells are saved by bare name from inside the output folder, so that a parent names
# its read-only child without a path, which would no longer match the child's GDS
set out [file normalize [lindex $argv end]]
file mkdir $out
cd $out
drc off
snap internal
units microns

# a cell left from the last run would be loaded and painted over
proc start {cell} {
    file delete -force $cell.mag
    load $cell -silent
}

proc size {cell device} {
    return [lmap value [dict get $::sizes $cell $device] {expr {double($value)}}]
}

proc place {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# contact of 0.16 um centred on x y, with a metal1 pad big enough for M1.d
proc cut {type x y {px 0.15} {py 0.18}} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
}

proc pixel {} {
    start pixel
    lassign [size pixel tx] wtx ltx
    lassign [size pixel rst] wrst lrst
    lassign [size pixel mcs] wmcs lmcs
    lassign [size pixel rs] wrs lrs

    # contacted diffusion end, gate to contact, and the uncontacted node between MCS and RS
    set pitch 4.0
    set end 0.34
    set mid 0.38
    set inner 0.30
    set y0 1.0

    # reset column: pd, TX, fd, RST, rd
    set xa 0.85
    set ya1 [expr {$y0 + $end}]
    set ya2 [expr {$ya1 + $ltx}]
    set ya3 [expr {$ya2 + $mid}]
    set ya4 [expr {$ya3 + $lrst}]
    set yatop [expr {$ya4 + $end}]
    rect hvndiff [expr {$xa - $wtx / 2}] $y0 [expr {$xa + $wtx / 2}] $yatop
    set ypd [expr {$y0 + 0.15}]
    set yfd [expr {($ya2 + $ya3) / 2}]
    set yrd [expr {$yatop - 0.15}]
    foreach y [list $ypd $yfd $yrd] {cut hvndc $xa $y}
    set xpoly [expr {$xa - $wtx / 2 - 0.14 - 0.15}]
    foreach {g1 g2 w} [list $ya1 $ya2 $wtx $ya3 $ya4 $wrst] {
        rect poly [expr {$xpoly - 0.15}] $g1 [expr {$xa + $w / 2 + 0.18}] $g2
        cut pc $xpoly [expr {($g1 + $g2) / 2}] 0.15 0.16
    }

    # readout column: line_s, MCS, inner node, RS, line_d
    set xb 2.85
    set yb1 [expr {$y0 + $end}]
    set yb2 [expr {$yb1 + $lmcs}]
    set yb3 [expr {$yb2 + $inner}]
    set yb4 [expr {$yb3 + $lrs}]
    set ybtop [expr {$yb4 + $end}]
    rect hvndiff [expr {$xb - $wmcs / 2}] $y0 [expr {$xb + $wmcs / 2}] $ybtop
    set yls [expr {$y0 + 0.15}]
    set yld [expr {$ybtop - 0.15}]
    foreach y [list $yls $yld] {
        foreach dx {-0.25 0.25} {cut hvndc [expr {$xb + $dx}] $y 0.08 0.13}
        rect m1 [expr {$xb - 0.45}] [expr {$y - 0.13}] [expr {$xb + 0.45}] [expr {$y + 0.13}]
    }
    set xmcs [expr {$xb - $wmcs / 2 - 0.14 - 0.15}]
    rect poly [expr {$xmcs - 0.15}] $yb1 [expr {$xb + $wmcs / 2 + 0.18}] $yb2
    cut pc $xmcs $yfd 0.15 0.16
    set xrs [expr {$xb + $wrs / 2 + 0.14 + 0.15}]
    rect poly [expr {$xb - $wrs / 2 - 0.18}] $yb3 [expr {$xrs + 0.15}] $yb4
    cut pc $xrs [expr {($yb3 + $yb4) / 2}] 0.15 0.16

    # fd to the MCS gate
    rect m1 [expr {$xa - 0.08}] [expr {$yfd - 0.08}] [expr {$xmcs + 0.08}] [expr {$yfd + 0.08}]

    # substrate tie along the bottom edge, no wider than the two columns, because a
    # wider tie grows the thick-oxide marker past the 4 um pitch
    set xtie1 [expr {$xa - $wtx / 2}]
    set xtie2 [expr {$xb + $wmcs / 2}]
    rect hvpsd $xtie1 0.2 $xtie2 0.5
    for {set x [expr {$xtie1 + 0.2}]} {$x < $xtie2 - 0.15} {set x [expr {$x + 0.6}]} {
        rect hvpsc [expr {$x - 0.08}] 0.27 [expr {$x + 0.08}] 0.43
    }
    rect m1 0.0 0.15 $pitch 0.55

    # column lines on metal2 and row lines on metal3 run through the cell, so that
    # pixels abut into an array at the pitch in both directions
    set ybottom -0.1
    set ytop [expr {$ybottom + $pitch}]
    set xrd $xa
    set xls [expr {$xb - 0.25}]
    set xld [expr {$xb + 0.25}]
    set ytx [expr {($ya1 + $ya2) / 2}]
    set yrst [expr {($ya3 + $ya4) / 2}]
    set yrs [expr {($yb3 + $yb4) / 2}]
    foreach {x y} [list $xrd $yrd $xls $yls $xld $yld] {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] $ytop
    }
    set rows [list $xpoly $ytx $y0 $xpoly $yrst [expr {$yrst - 0.17}] $xrs $yrs [expr {$yrs + 0.21}]]
    foreach {x y track} $rows {
        jog $x $y $track
        rect m3 0.0 [expr {$track - 0.15}] $pitch [expr {$track + 0.15}]
    }

    # ports, in the schematic's order
    lassign [list [lindex $rows 2] [lindex $rows 5] [lindex $rows 8]] ytrack_tx ytrack_rst ytrack_rs
    pin pd m1 [expr {$xa - 0.08}] [expr {$ypd - 0.13}] [expr {$xa + 0.08}] [expr {$ypd + 0.13}]
    pin fd m1 [expr {$xa - 0.08}] [expr {$yfd - 0.08}] [expr {$xa + 0.08}] [expr {$yfd + 0.08}]
    pin rd m2 [expr {$xrd - 0.13}] $ybottom [expr {$xrd + 0.13}] $ytop
    pin rs m3 0.0 [expr {$ytrack_rs - 0.15}] $pitch [expr {$ytrack_rs + 0.15}]
    pin tx m3 0.0 [expr {$ytrack_tx - 0.15}] $pitch [expr {$ytrack_tx + 0.15}]
    pin rst m3 0.0 [expr {$ytrack_rst - 0.15}] $pitch [expr {$ytrack_rst + 0.15}]
    pin line_d m2 [expr {$xld - 0.13}] $ybottom [expr {$xld + 0.13}] $ytop
    pin line_s m2 [expr {$xls - 0.13}] $ybottom [expr {$xls + 0.13}] $ytop
    pin vss m1 0.0 0.15 $pitch 0.55

    # thick oxide over the whole outline, so that it merges with the neighbours' (TGO.e)
    attach_marks pixel [list [list 44 0 0.0 $ybottom $pitch $ytop]]
}

# metal1 pad up to a metal3 track at the same x, over a metal2 jog long enough for M2.d
proc jog {x y track} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set y1 [expr {min($y, $track) - 0.15}]
    set y2 [expr {max(max($y, $track) + 0.15, $y1 + 0.56)}]
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

# via stack from metal n up to metal m, centred on x y
proc stack {x y from {to 4} {pad 1}} {
    if {$from == 1 && $pad} {rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# riser slots of b, s, d and g; the bulk and gate risers stand between source and drain
set slots {1 0 3 2}
set apart {}

# a terminal to be wired through the channel: device risers run on metal4, resistor and
# MIM drops come down on metal2
proc terminal {net x y side} {
    lappend ::terminals [list $net $x $y $side]
}

# multi-finger hv device in a cell of its own width, gates up, diffusion strip along x;
# sources strap down on metal1, drains across on metal2, gates on a poly bar above;
# each terminal rises from its own slot so that no two risers share an x. A net under
# dl or dr adds a dummy finger at that end, on the end contact's diffusion, with its
# gate contacted on its own and tied to that net
proc mos {type x y w l nf nets} {
    if {$type eq "n"} {
        lassign {hvndiff hvndc hvpsd hvpsc 0.5} diffusion contact tap tapcontact margin
    } else {
        lassign {hvpdiff hvpdc hvnsd hvnsc 0.97} diffusion contact tap tapcontact margin
    }
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set finger [expr {$w / $nf}]
    set pitch [expr {$l + 0.38}]
    set left [dict exists $nets dl]
    set right [dict exists $nets dr]
    set length [expr {0.68 + $nf * $l + ($nf - 1) * 0.38 + ($left + $right) * $pitch}]
    set width [expr {max($length + 2 * $margin, 2.9)}]
    set xd0 [expr {$x + ($width - $length) / 2}]
    set xe0 [expr {$xd0 + $length}]
    set xd [expr {$xd0 + $left * $pitch}]
    set xe [expr {$xe0 - $right * $pitch}]
    set yt [expr {$y + $finger}]
    set xb1 [expr {$x + 0.2}]
    set xb2 [expr {$x + $width - 0.2}]
    set xg1 [expr {$left ? $xd + 0.34 : $xb1}]
    set xg2 [expr {$right ? $xe - 0.34 : $xb2}]
    set xslot [expr {$x + 0.45}]

    rect $diffusion $xd0 $y $xe0 $yt
    foreach side {dl dr} gate [list [expr {$xd0 + 0.34}] [expr {$xe + 0.04}]] outer [list [expr {$xd0 + 0.15}] [expr {$xe0 - 0.15}]] {
        if {![dict exists $nets $side]} continue
        rect poly $gate [expr {$y - 0.18}] [expr {$gate + $l}] [expr {$yt + 0.6}]
        set xc [expr {$gate + $l / 2}]
        rect pc [expr {$xc - 0.08}] [expr {$yt + 0.37}] [expr {$xc + 0.08}] [expr {$yt + 0.53}]
        stack $xc [expr {$yt + 0.45}] 1 4
        terminal [dict get $nets $side] $xc [expr {$yt + 0.45}] below
        if {$side eq "dl"} {set xslot [expr {$xc + 0.65}]}
        rect $contact [expr {$outer - 0.08}] [expr {$y + 0.07}] [expr {$outer + 0.08}] [expr {$yt - 0.07}]
        rect m1 [expr {$outer - 0.08}] [expr {$y - 0.55}] [expr {$outer + 0.08}] [expr {$yt - 0.02}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate [expr {$xd + 0.34 + $k * ($l + 0.38)}]
        rect poly $gate [expr {$y - 0.18}] [expr {$gate + $l}] [expr {$yt + 0.6}]
        set xc [expr {$gate + $l / 2}]
        rect pc [expr {$xc - 0.08}] [expr {$yt + 0.37}] [expr {$xc + 0.08}] [expr {$yt + 0.53}]
    }
    rect poly [expr {$xd + 0.34}] [expr {$yt + 0.3}] [expr {$xe - 0.34}] [expr {$yt + 0.6}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$xd + 0.15 + $k * ($l + 0.38)}]
        if {$k == $nf} {set xc [expr {$xe - 0.15}]}
        rect $contact [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$yt - 0.07}]
        if {$k % 2 == 0} {
            rect m1 [expr {$xc - 0.08}] [expr {$y - 0.55}] [expr {$xc + 0.08}] [expr {$yt - 0.02}]
        } else {
            rect m1 [expr {$xc - 0.08}] [expr {$y + 0.02}] [expr {$xc + 0.08}] [expr {$yt - 0.02}]
            stack $xc [expr {$yt - 0.24}] 1 2
        }
    }

    # bars and tap
    rect m1 $xg1 [expr {$yt + 0.32}] $xg2 [expr {$yt + 0.58}]
    rect m2 $xb1 [expr {$yt - 0.41}] $xb2 [expr {$yt - 0.07}]
    rect m1 $xb1 [expr {$y - 0.55}] $xb2 [expr {$y - 0.3}]
    rect $tap $xd0 [expr {$y - 1.25}] $xe0 [expr {$y - 0.95}]
    rect $tapcontact [expr {$xd0 + 0.07}] [expr {$y - 1.18}] [expr {$xe0 - 0.07}] [expr {$y - 1.02}]
    rect m1 $xb1 [expr {$y - 1.23}] $xb2 [expr {$y - 0.97}]
    if {$type eq "p"} {
        rect nwell [expr {$xd0 - 0.62}] [expr {$y - 1.87}] [expr {$xe0 + 0.62}] [expr {$yt + 0.62}]
    }

    # risers
    set heights [list [expr {$y - 1.1}] [expr {$y - 0.425}] [expr {$yt - 0.24}] [expr {$yt + 0.45}]]
    foreach terminal {b s d g} height $heights from {1 1 2 1} slot $::slots {
        set xs [expr {$xslot + $slot * 0.65}]
        stack $xs $height $from 4 0
        terminal [dict get $nets $terminal] $xs $height below
    }
    return [expr {$x + $width}]
}

# resistor segment, body from y to y + l, contact rows 0.28 um beyond each end
proc segment {layer x y w l} {
    rect $layer $x $y [expr {$x + $w}] [expr {$y + $l}]
    foreach {p1 p2} [list [expr {$y - 0.43}] $y [expr {$y + $l}] [expr {$y + $l + 0.43}]] {
        rect poly $x $p1 [expr {$x + $w}] $p2
    }
    foreach yc [list [expr {$y - 0.28}] [expr {$y + $l + 0.28}]] {
        rect pc [expr {$x + 0.07}] [expr {$yc - 0.08}] [expr {$x + $w - 0.07}] [expr {$yc + 0.08}]
        rect m1 [expr {$x + 0.02}] [expr {$yc - 0.08}] [expr {$x + $w - 0.02}] [expr {$yc + 0.08}]
    }
}

# place of every segment in a row as kind, x, w and l; a pair names its kind third
# (rhigh when it names none), and a change of kind leaves 1 um so that the nSD over
# rhigh stays clear of an rppd. A segment under 1 um wide keeps 0.64 um to the next,
# room for its top drop beside it
proc row_shapes {x0 pairs kinds} {
    set shapes {}
    set x $x0
    set previous {}
    foreach pair $pairs {
        set kind [expr {[llength $pair] > 2 ? [lindex $pair 2] : "rhigh"}]
        lassign [lmap value [dict get $kinds $kind] {expr {double($value)}}] w l
        if {$previous ne {} && $kind ne $previous} {set x [expr {$x + 0.52}]}
        lappend shapes [list $kind $x $w $l]
        set x [expr {$x + $w + ($w < 1.0 ? 0.64 : 0.48)}]
        set previous $kind
    }
    return $shapes
}

proc row_width {shapes} {
    lassign [lindex $shapes 0] kind x0
    lassign [lindex $shapes end] kind x w
    return [expr {$x + $w - $x0}]
}

# one row of segments; each entry is a net pair, and a series chain folds so that the
# shared end of two neighbours sits on the same side and is strapped there. Top ends
# of different lengths are not strapped, and leave the row each on its own.
# Returns the sides of every segment and the runs that leave the row, as net, first
# segment, last segment, side
proc row_plan {pairs keep shapes} {
    set sides {}
    set previous {}
    foreach pair $pairs {
        lassign $pair a b
        lassign $previous bottom top
        if {$a eq $top || $b eq $bottom} {
            lappend sides [list $b $a]
        } else {
            lappend sides [list $a $b]
        }
        set previous [lindex $sides end]
    }
    set count [llength $sides]
    set runs {}
    foreach side {0 1} {
        set k 0
        while {$k < $count} {
            set net [lindex $sides $k $side]
            set length [lindex $shapes $k 3]
            set last $k
            while {$last + 1 < $count && [lindex $sides [expr {$last + 1}] $side] eq $net
                    && ($side == 0 || [lindex $shapes [expr {$last + 1}] 3] == $length)} {
                incr last
            }
            lappend runs [list $net $k $last $side]
            dict incr seen $net
            set k [expr {$last + 1}]
        }
    }
    set leaving {}
    foreach run $runs {
        set net [lindex $run 0]
        lappend leaving [list {*}$run [expr {[dict get $seen $net] > 1 || $net in $keep}]]
    }
    return [list $sides $leaving]
}

# where a run leaves: bottom ends at 0.8 w and top ends at 0.2 w, so that a top drop
# passes its own segment's bottom via. A segment under 1 um wide has no room for both:
# its bottom end drops from the middle and its top end from the gap to its right
proc drop_x {shape side} {
    lassign $shape kind x w
    if {$w < 1.0} {
        return [expr {$side == 0 ? $x + 0.5 * $w : $x + $w + 0.32}]
    }
    return [expr {$x + ($side == 0 ? 0.8 : 0.2) * $w}]
}

# draws the row and returns its implant marks, EXTBlock over each group of one kind and
# nSD over the rhigh groups. The kit's deck takes every contact under an EXTBlock that
# covers an rppd for an rppd contact, so the groups of the two kinds get separate boxes
proc row_draw {y shapes plan} {
    lassign $plan sides runs
    set layers {rhigh xres rppd pres}
    set groups {}
    set previous {}
    foreach shape $shapes {
        lassign $shape kind x w l
        segment [dict get $layers $kind] $x $y $w $l
        if {$kind eq $previous} {
            lset groups end 2 [expr {$x + $w}]
            lset groups end 3 [expr {max([lindex $groups end 3], $l)}]
        } else {
            lappend groups [list $kind $x [expr {$x + $w}] $l]
        }
        set previous $kind
    }
    foreach run $runs {
        lassign $run net first last side leaves
        lassign [lindex $shapes $first] kind x1 w l
        lassign [lindex $shapes $last] kind x2 w2
        set yc [expr {$side == 0 ? $y - 0.28 : $y + $l + 0.28}]
        rect m1 [expr {$x1 + 0.02}] [expr {$yc - 0.08}] [expr {$x2 + $w2 - 0.02}] [expr {$yc + 0.08}]
        if {$leaves} {
            set xv [drop_x [lindex $shapes $first] $side]
            if {$xv > $x1 + $w} {
                rect m1 [expr {$x1 + $w - 0.1}] [expr {$yc - 0.08}] $xv [expr {$yc + 0.08}]
            }
            stack $xv $yc 1 2
            terminal $net $xv $yc above
        }
    }
    set marks {}
    foreach group $groups {
        lassign $group kind x1 x2 l
        set box [list [expr {$x1 - 0.18}] [expr {$y - 0.61}] [expr {$x2 + 0.18}] [expr {$y + $l + 0.61}]]
        lappend marks [list 111 0 {*}$box]
        if {$kind eq "rhigh"} {lappend marks [list 7 0 {*}$box]}
    }
    return $marks
}

# channel of metal3 tracks between the band above and the devices below; nets whose
# spans do not overlap share a track, and the pairs in ::apart never take neighbouring
# tracks where their spans overlap. Returns the number of tracks
proc channel_plan {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    array unset ::track
    foreach span $order {
        lassign $span net x1 x2
        set partners {}
        foreach pair $::apart {
            if {$net in $pair} {lappend partners {*}[lsearch -all -inline -not -exact $pair $net]}
        }
        set slot -1
        for {set k 0} {$slot < 0} {incr k} {
            if {$k == [llength $ends]} {lappend ends -1e9}
            if {[lindex $ends $k] + 0.5 >= $x1} continue
            set clash 0
            foreach partner $partners {
                if {![info exists ::track($partner)]} continue
                lassign $::track($partner) other p1 p2
                if {abs($other - $k) <= 1 && $p1 < $x2 && $x1 < $p2} {set clash 1}
            }
            if {!$clash} {set slot $k}
        }
        lset ends $slot $x2
        set ::track($net) [list $slot $x1 $x2]
    }
    return [llength $ends]
}

proc span {net x1 x2} {
    return [list $net [expr {$x1 - 0.2}] [expr {max($x2 + 0.2, $x1 + 0.8)}]]
}

proc channel_draw {y0} {
    foreach entry $::terminals {
        lassign $entry net x y side
        set yt [expr {$y0 + 0.3 + [lindex $::track($net) 0] * 0.6}]
        if {$side eq "below"} {
            rect m4 [expr {$x - 0.15}] [expr {min($y, $yt - 0.15)}] [expr {$x + 0.15}] [expr {max($y, $yt + 0.15)}]
            rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        } else {
            rect m2 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        }
    }
    foreach net [array names ::track] {
        lassign $::track($net) slot x1 x2
        set yt [expr {$y0 + 0.3 + $slot * 0.6}]
        rect m3 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        set ::pins($net) [list $x1 [expr {$yt - 0.15}] [expr {$x1 + 0.6}] [expr {$yt + 0.15}]]
    }
}

# MIM capacitor with its bottom plate on a metal5 tab and its top plate brought out on
# metal6 to a metal5 island; both come down to metal2 as drops. Vias stay 0.81 um off the
# MIM (MIM to Via4) and the island stays clear of the wide plate
proc mim {x y w l top bottom} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m5 [expr {$x + 1.0}] [expr {$y - 3.0}] [expr {$x + 3.0}] [expr {$y - 0.6}]
    stack [expr {$x + 2.0}] [expr {$y - 2.4}] 2 5
    rect m6 [expr {$x + 6.0}] [expr {$y - 5.2}] [expr {$x + 8.0}] [expr {$y + 1.0}]
    rect m5 [expr {$x + 5.5}] [expr {$y - 5.7}] [expr {$x + 8.5}] [expr {$y - 3.6}]
    rect via5 [expr {$x + 6.69}] [expr {$y - 4.71}] [expr {$x + 7.31}] [expr {$y - 4.09}]
    stack [expr {$x + 5.9}] [expr {$y - 5.3}] 2 5
    return [list [list $bottom [expr {$x + 2.0}] [expr {$y - 2.4}]] [list $top [expr {$x + 5.9}] [expr {$y - 5.3}]]]
}

# Magic leaves the rhigh implant block (EXTBlock 111/0) and nSD (7/0) out of its GDS and
# cannot draw the thick-oxide marker (44/0) itself, so such shapes are written here as a
# small GDS cell and read back read-only, which keeps its layers in every GDS Magic writes
proc record {type data} {
    return [binary format SuSu [expr {[string length $data] + 4}] $type]$data
}

proc marks {cell boxes} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set name $cell
    if {[string length $name] % 2} {append name "\0"}
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $stamp] [record 0x0206 layout]
    append data [record 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append data [record 0x0502 $stamp] [record 0x0606 $name]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000)}}] a b c d
        append data [record 0x0800 ""] [record 0x0D02 [binary format S $layer]]
        append data [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
        append data [record 0x1100 ""]
    }
    append data [record 0x0700 ""] [record 0x0400 ""]
    set path [file join $::out $cell.gds]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
    gds readonly true
    gds read $path
}

proc attach_marks {cell boxes} {
    marks ${cell}_marks $boxes
    load $cell
    box values 0 0 0 0
    getcell ${cell}_marks child 0 0 parent 0 0
    load ${cell}_marks
    file delete -force ${cell}_marks.mag
    save ${cell}_marks
    load $cell
}

# a block: devices in one row at the bottom, the resistor row and any MIM above, a
# channel between them. A device named in over stands above the channel, centred on
# the row devices from first to last, and its risers come down to the channel
proc assemble {cell devices pairs kinds ports {cap {}} {over {}}} {
    start $cell
    set ::terminals {}
    array unset ::pins
    set sizes [dict get $::sizes $cell]

    set x 0.0
    set top 0.0
    set edges {}
    foreach {name type nets} $devices {
        lassign [dict get $sizes $name] dw dl nf
        lappend edges $x
        set x [mos $type $x 1.3 $dw $dl $nf $nets]
        set top [expr {max($top, 1.3 + double($dw) / $nf + 0.65)}]
    }
    lappend edges $x
    set width $x

    # the device over the row: its width as mos draws it, and its risers' slots
    set xrow 0.6
    set points {}
    if {$over ne {}} {
        lassign $over name type nets first last
        lassign [dict get $sizes $name] dw dl nf
        set margin [expr {$type eq "n" ? 0.5 : 0.97}]
        set length [expr {0.68 + $nf * $dl + ($nf - 1) * 0.38}]
        set overwidth [expr {max($length + 2 * $margin, 2.9)}]
        set centre [expr {([lindex $edges $first] + [lindex $edges [expr {$last + 1}]] - $overwidth) / 2}]

        # its risers come down where the row's go up, so none may share an x with them
        set risers [lmap e $::terminals {lindex $e 1}]
        for {set step 0} {$step < 200} {incr step} {
            set xover [expr {$centre + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
            set clear 1
            foreach slot $::slots {
                set xslot [expr {$xover + 0.45 + $slot * 0.65}]
                foreach xr $risers {
                    if {abs($xslot - $xr) < 0.55} {set clear 0}
                }
            }
            if {$clear} break
        }
        if {!$clear} {error "no riser slots clear for $name"}
        foreach terminal {b s d g} slot $::slots {
            lappend points [list [dict get $nets $terminal] [expr {$xover + 0.45 + $slot * 0.65}]]
        }
        set xrow [expr {[lindex $edges [expr {$last + 1}]] + 2.0}]
    }

    # plan the channel from every terminal's x before the band above is placed
    set keep [concat $ports [lsort -unique [lmap e $::terminals {lindex $e 0}]] [lmap p $points {lindex $p 0}]]
    set shapes [row_shapes 0.0 $pairs $kinds]
    set rowwidth [row_width $shapes]
    set capwidth [expr {$cap eq {} ? 0 : [lindex $cap 0] + 3.0}]
    if {$over eq {}} {set xrow [expr {max(0.6, ($width - $rowwidth - $capwidth) / 2)}]}
    set shapes [row_shapes $xrow $pairs $kinds]
    set plan [row_plan $pairs $keep $shapes]
    set xcap [expr {$xrow + $rowwidth + 3.0}]
    lappend points {*}[lmap e $::terminals {lrange $e 0 1}]
    foreach run [lindex $plan 1] {
        lassign $run net first last side leaves
        if {$leaves} {lappend points [list $net [drop_x [lindex $shapes $first] $side]]}
    }
    if {$cap ne {}} {
        lassign $cap cw cl ctop cbottom
        lappend points [list $cbottom [expr {$xcap + 2.0}]] [list $ctop [expr {$xcap + 5.9}]]
    }
    foreach point $points {
        lassign $point net xp
        lappend xs($net) $xp
    }
    set spans {}
    foreach net [array names xs] {
        set sorted [lsort -real $xs($net)]
        lappend spans [span $net [lindex $sorted 0] [lindex $sorted end]]
    }
    set tracks [channel_plan $spans]
    set ychannel [expr {$top + 1.0}]
    set yband [expr {$ychannel + 0.3 + $tracks * 0.6 + 1.5}]

    set yrow [expr {$yband + 0.5}]
    set marks [row_draw $yrow $shapes $plan]
    if {$cap ne {}} {
        foreach entry [mim $xcap [expr {$yband + 6.0}] $cw $cl $ctop $cbottom] {
            terminal {*}$entry above
        }
    }
    if {$over ne {}} {
        mos $type $xover [expr {$yband + 1.3}] $dw $dl $nf $nets
    }

    attach_marks $cell $marks
    channel_draw $ychannel
    foreach port $ports {pin $port m3 {*}$::pins($port)}
}

# the series chains of a row as net pairs; a chain of n segments gets n - 1 inner
# nodes, a chain that names a kind gets its pairs marked with it, and a name listed
# in parallel gets its segments side by side between the same two nets
proc chain_pairs {counts chains parallel} {
    set pairs {{vss vss}}
    foreach chain $chains {
        lassign $chain name from to kind
        set n [dict get $counts $name]
        for {set k 1} {$k <= $n} {incr k} {
            if {$name in $parallel} {
                set pair [list $from $to]
            } else {
                set a [expr {$k == 1 ? $from : "${name}_[expr {$k - 1}]"}]
                set b [expr {$k == $n ? $to : "${name}_$k"}]
                set pair [list $a $b]
            }
            if {$kind ne ""} {lappend pair $kind}
            lappend pairs $pair
        }
    }
    lappend pairs {vss vss}
    return $pairs
}

set load_devices {
    msrc p {d casc g vcmfb s vdda b vdda}
    mcas p {d out g vbpc s casc b vdda}
    mbyp p {d out g byp s vdda b vdda}
    mdn n {d top g en s out b vss}
    mdp p {d top g enb s out b vdda}
    ms5n n {d t5a g trim5b s t4a b vss}
    ms5p p {d t5a g trim5 s t4a b vdda}
    ms4n n {d t4a g trim4b s t3a b vss}
    ms4p p {d t4a g trim4 s t3a b vdda}
    ms3n n {d t3a g trim3b s t2a b vss}
    ms3p p {d t3a g trim3 s t2a b vdda}
    ms2n n {d t2a g trim2b s t1a b vss}
    ms2p p {d t2a g trim2 s t1a b vdda}
    mp1n n {d p1s g trim1b s t0a b vss}
    mp1p p {d p1s g trim1 s t0a b vdda}
    mp0n n {d p0s g trim0b s tha b vss}
    mp0p p {d p0s g trim0 s tha b vdda}
    mphn n {d phs g halfb s vlr b vss}
    mphp p {d phs g half s vlr b vdda}
}
set load_chains {
    {rf top t5a} {r5 t5a t4a} {r4 t4a t3a} {r3 t3a t2a} {r2 t2a t1a}
    {rb1 t1a t0a} {rp1 t1a p1s} {rb0 t0a tha} {rp0 t0a p0s} {rbh tha vlr} {rph tha phs}
}

# the load's chains as net pairs: a chain of n units is n rhigh and n rppd segments in
# series, and each chain starts with the kind that the one before it ended with, so that
# a kind changes only once a chain. A name listed in parallel puts its units side by
# side, joined between the two kinds. The dummies take the kind of their neighbours
proc unit_pairs {counts chains parallel} {
    set other {rhigh rppd rppd rhigh}
    set kind rhigh
    set pairs [list [list vss vss $kind]]
    foreach chain $chains {
        lassign $chain name from to
        set n [dict get $counts $name]
        set kinds [list $kind [dict get $other $kind]]
        if {$name in $parallel} {
            foreach k $kinds a [list $from ${name}_m] b [list ${name}_m $to] {
                for {set j 0} {$j < $n} {incr j} {lappend pairs [list $a $b $k]}
            }
        } else {
            set nodes [list $from]
            for {set j 1} {$j < 2 * $n} {incr j} {lappend nodes ${name}_$j}
            lappend nodes $to
            for {set j 0} {$j < 2 * $n} {incr j} {
                lappend pairs [list [lindex $nodes $j] [lindex $nodes $j+1] [lindex $kinds [expr {$j >= $n}]]]
            }
        }
        set kind [lindex $kinds 1]
    }
    lappend pairs [list vss vss $kind]
    return $pairs
}
set load_ports {out vlr vcmfb vbpc en enb byp trim0 trim0b trim1 trim1b trim2 trim2b
    trim3 trim3b trim4 trim4b trim5 trim5b half halfb vdda vss}

# the cascoded source and the disconnect switch under the out end, the trim switches
# under the quiet end
proc load_cell {} {
    set sizes [dict get $::sizes load]
    set pairs [unit_pairs [dict get $sizes units] $::load_chains r2]
    assemble load $::load_devices $pairs [dict get $sizes kinds] $::load_ports
}

# both column loads in one cell, their segments interleaved A B A B in one row; the
# two share every port but out, en and enb, and each keeps its own inner nodes
proc load_pair_cell {} {
    set sizes [dict get $::sizes load]
    dict set ::sizes load_pair $sizes
    set own {out en enb}
    set devices {}
    set rows {}
    foreach side {cs cg} {
        set rename {}
        foreach {name type nets} $::load_devices {
            foreach net [dict values $nets] {
                if {$net in $own} {
                    dict set rename $net ${net}_$side
                } elseif {$net ni $::load_ports} {
                    dict set rename $net ${side}_$net
                }
            }
        }
        foreach {name type nets} $::load_devices {
            lappend devices $name $type [dict map {terminal net} $nets {
                expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}
            }]
        }
        set pairs [unit_pairs [dict get $sizes units] $::load_chains r2]
        set ends [list [lindex $pairs 0] [lindex $pairs end]]
        set pairs [lrange $pairs 1 end-1]
        lappend rows [lmap pair $pairs {
            set nets [lmap net [lrange $pair 0 1] {
                if {[dict exists $rename $net]} {
                    dict get $rename $net
                } elseif {$net ni $::load_ports} {
                    string cat ${side}_$net
                } else {
                    set net
                }
            }]
            concat $nets [lrange $pair 2 end]
        }]
    }
    set pairs [list [lindex $ends 0]]
    foreach a [lindex $rows 0] b [lindex $rows 1] {lappend pairs $a $b}
    lappend pairs [lindex $ends 1]
    set ports {out_cs out_cg vlr vcmfb vbpc en_cs enb_cs en_cg enb_cg byp trim0 trim0b trim1 trim1b
        trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b half halfb vdda vss}
    assemble load_pair $devices $pairs [dict get $sizes kinds] $ports
}

# the mcg stack in one row, its end dummies as one more finger on the outer diffusion
# of the end units (cg_mid and line_s), with the cascode over the stack; the hold
# switches next to it, then the tail units in a row
proc cg_amp_cell {} {
    set sizes [dict get $::sizes cg_amp]
    set stack {
        mcg n {d c1 g vg s cg_mid b vss dl vss}
        mcg n {d c1 g vg s c2 b vss}
        mcg n {d c3 g vg s c2 b vss}
        mcg n {d c3 g vg s c4 b vss}
        mcg n {d c5 g vg s c4 b vss}
        mcg n {d c5 g vg s line_s b vss dr vss}
    }
    set hold {
        mbaln n {d out_cg g bal s vg b vss}
        mbalp p {d out_cg g balb s vg b vdda}
        moff n {d vg g gain_hib s vss b vss}
    }
    set tail {mss n {d line_s g vbt s vss b vss}}
    for {set k 0} {$k < 8} {incr k} {
        lappend tail mt n {d tail g vbt s vss b vss}
    }
    set rest {
        mton n {d line_s g gain_hi s tail b vss}
        mtoff n {d vdda g gain_hib s tail b vss}
        msi p {d casc_g g vbp s vdda b vdda}
        mrep n {d casc_g g casc_g s shift b vss}
    }
    lassign [dict get $sizes rsh] kind segments
    set pairs [chain_pairs [list rsh $segments] [list [list rsh shift line_s $kind]] {}]
    set ports {out_cg line_s vbt vbp bal balb gain_hi gain_hib vdda vss}
    lassign [dict get $sizes ch] cw cl
    set over {mcas n {d out_cg g casc_g s cg_mid b vss} 0 5}

    # out_cg's track beside vg's put 24 fF across them, 1.6% of the hold cap; the held
    # gate followed the output, and the column's trim search at tt ended at code 62, not 45
    set ::apart {{out_cg vg}}
    assemble cg_amp [concat $stack $hold $tail $rest] $pairs [dict get $sizes kinds] $ports [list $cw $cl vg vss] $over
    set ::apart {}
}

proc finish {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc $cell: $count"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
    drc off
    save $cell
    gds write $cell
}

pixel
finish pixel
load_cell
finish load
cg_amp_cell
finish cg_amp
load_pair_cell
finish load_pair
quit -noprompt
