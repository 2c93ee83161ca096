# device sizes, w and l in um
set sizes {
    pixel {tx {0.5 0.5} rst {0.5 0.5} mcs {1.0 1.0} rs {1.0 0.5}}
}

set out [lindex $argv end]
file mkdir $out
drc off
snap internal
units microns

# a cell left from the last run would be loaded and painted over
proc start {cell} {
    file delete -force $::out/$cell.mag
    load $cell -silent
}

proc size {cell device} {
    return [dict get $::sizes $cell $device]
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
        rect m1 [expr {$xb - 0.33}] [expr {$y - 0.13}] [expr {$xb + 0.33}] [expr {$y + 0.13}]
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
    rect m1 0.0 0.15 4.0 0.55

    # ports
    pin vss m1 0.0 0.15 4.0 0.55
    pin pd m1 [expr {$xa - 0.08}] [expr {$ypd - 0.13}] [expr {$xa + 0.08}] [expr {$ypd + 0.13}]
    pin fd m1 [expr {$xa - 0.08}] [expr {$yfd - 0.08}] [expr {$xa + 0.08}] [expr {$yfd + 0.08}]
    pin rd m1 [expr {$xa - 0.08}] [expr {$yrd - 0.13}] [expr {$xa + 0.08}] [expr {$yrd + 0.13}]
    pin line_s m1 [expr {$xb - 0.08}] [expr {$yls - 0.08}] [expr {$xb + 0.08}] [expr {$yls + 0.08}]
    pin line_d m1 [expr {$xb - 0.08}] [expr {$yld - 0.08}] [expr {$xb + 0.08}] [expr {$yld + 0.08}]
    pin tx m1 [expr {$xpoly - 0.08}] [expr {($ya1 + $ya2) / 2 - 0.08}] [expr {$xpoly + 0.08}] [expr {($ya1 + $ya2) / 2 + 0.08}]
    pin rst m1 [expr {$xpoly - 0.08}] [expr {($ya3 + $ya4) / 2 - 0.08}] [expr {$xpoly + 0.08}] [expr {($ya3 + $ya4) / 2 + 0.08}]
    pin rs m1 [expr {$xrs - 0.08}] [expr {($yb3 + $yb4) / 2 - 0.08}] [expr {$xrs + 0.08}] [expr {($yb3 + $yb4) / 2 + 0.08}]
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
    save $::out/$cell.mag
}

pixel
finish pixel
quit -noprompt
