# ==============================================================================
# ring_core.tcl
# Layout of the four-stage CASFAI ring core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# w is the width of one finger (the kit's generators take it so), nf the
# fingers of one generated device, rows the generated devices that make one
# schematic device. Total width = w * nf * rows must equal the w of spice/*.sp.
# cover, where given, is the share of each source and drain that is
# contacted (%). M2 and M3 join x, y and s2, and with full contacts their
# metal1 columns alone coupled 2.9 fF (M2) and 1.7 fF (M3) across the gates.
set sizes {
    m1       {kind sg13_lv_pmos w 10   l 0.2  nf 6  rows 1}
    m2       {kind sg13_lv_pmos w 5    l 0.13 nf 4  rows 1 cover 30}
    m3       {kind sg13_lv_nmos w 3    l 0.13 nf 4  rows 1 cover 40}
    mx       {kind sg13_lv_pmos w 1.5  l 0.5  nf 4  rows 1}
    rs       {kind rppd         w 1    l 0.6}
    ry       {kind rppd         w 2    l 3}
    pair     {kind sg13_lv_nmos w 8    l 0.13 nf 4  rows 1}
    switch   {kind sg13_lv_nmos w 8    l 0.13 nf 8  rows 1}
    hold     {kind sg13_lv_nmos w 4    l 0.13 nf 2  rows 1}
    tail     {kind sg13_lv_nmos w 1    l 0.5  nf 16 rows 8}
    ravg     {kind rppd         w 0.5  l 38}
    rx       {kind rppd         w 0.5  l 30   pieces 2}
    short    {kind sg13_lv_pmos w 4    l 0.13 nf 4  rows 1}
    invn     {kind sg13_lv_nmos w 0.5  l 1    nf 1  rows 1}
    invp     {kind sg13_lv_pmos w 1    l 1    nf 1  rows 1}
    kicksrc  {kind sg13_lv_nmos w 1    l 0.5  nf 32 rows 2}
    kickarm  {kind sg13_lv_nmos w 4    l 0.13 nf 1  rows 1}
}

proc size {device key} {
    return [dict get $::sizes $device $key]
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Coordinates are in um, snapped to the 5 nm grid.
proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# horizontal and vertical wires of width w between two points
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.15}]
}

set metals {metal1 metal2 metal3 metal4 metal5}

# one via from metal n to n+1, with pads on both metals (0.3 um high, pw wide)
proc via {n x y {pw 0.3}} {
    set lower [lindex $::metals [expr {$n - 1}]]
    set upper [lindex $::metals $n]
    set h [expr {$pw / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$y + 0.15}]
    rect $upper [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Pads in a stack are 0.5 um wide: a 0.3 um square of metal2 alone is under
# the minimum area (M2.d).
proc stack {from to x y {pw 0.5}} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y $pw
    }
}

# substrate (psd) or well (nsd) tie along x at height y, with vias up to metal3
proc tie {type x1 x2 y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.15}] [expr {$x2 - 0.02}] [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.5}]} {
        stack 1 3 $x $y
    }
}

proc pin {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

# At l >= 0.42 um the generator's full-length source and drain vias come
# within 0.1 um of the metal2 gate bars (M2.b), so those devices take
# shorter ones (viasrc, viadrn 70).
#
# Each device is a cell of its own, drawn by the kit's generator about (0, 0).
# Gates are joined by metal2 bars above and below the fingers (via on the gate
# contacts); sources and drains have metal2 strips over each column.
proc device {cell device {more {}}} {
    set kind [size $device kind]
    set p [dict merge [sg13g2::${kind}_defaults] {guard 0 doports 0}]
    if {$kind eq "rppd"} {
        dict set p bar 0
        foreach key {w l} {dict set p $key [size $device $key]}
    } else {
        dict set p conn_gates 1
        foreach key {w l nf} {dict set p $key [size $device $key]}
        if {[dict exists $::sizes $device cover]} {
            dict set p diffcov [size $device cover]
            dict set p viasrc 0
            dict set p viadrn 0
        }
    }
    set p [dict merge $p $more]
    load $cell -silent
    box 0 0 0 0
    sg13g2::${kind}_draw $p
    return $cell
}

# finger pitch, column x and geometry of a generated MOS about its centre
proc pitch {device} {
    return [expr {[size $device l] + 0.38}]
}

proc column {device k} {
    return [expr {($k - [size $device nf] / 2.0) * [pitch $device]}]
}

proc half_width {device} {
    return [expr {[size $device nf] * [pitch $device] / 2.0 + 0.15}]
}

proc gate_bar {device} {
    return [expr {[size $device w] / 2.0 + 0.22}]
}

proc extent {device} {
    return [expr {[size $device w] / 2.0 + 0.37}]
}

proc head {device} {
    return [expr {[size $device l] / 2.0 + 0.24}]
}

proc res_extent {device} {
    return [expr {[size $device l] / 2.0 + 0.43}]
}

# metal3 strap across the device at dy, joined by via2 to the columns listed
proc strap {device x y dy columns {x1 {}} {x2 {}} {w 0.3}} {
    set left  [expr {$x + [column $device 0]}]
    set right [expr {$x + [column $device [size $device nf]]}]
    if {$x1 ne {}} {set left  [expr {min($left, $x1)}]}
    if {$x2 ne {}} {set right [expr {max($right, $x2)}]}
    hwire metal3 $left $right [expr {$y + $dy}] $w
    foreach k $columns {
        rect via2 [expr {$x + [column $device $k] - 0.1}] [expr {$y + $dy - 0.1}] \
                  [expr {$x + [column $device $k] + 0.1}] [expr {$y + $dy + 0.1}]
    }
}

proc columns {device parity} {
    set found {}
    for {set k $parity} {$k <= [size $device nf]} {incr k 2} {
        lappend found $k
    }
    return $found
}

# metal3 line on a gate bar (side 1 above, -1 below), via2 at the bar's middle
proc gate_line {device x y side x1 x2} {
    set yb [expr {$y + $side * [gate_bar $device]}]
    hwire metal3 $x1 $x2 $yb
    rect via2 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
    return $yb
}

# via2 from a resistor head (side 1 top, -1 bottom) to a metal3 line
proc head_line {device x y side x1 x2} {
    set yh [expr {$y + $side * [head $device]}]
    hwire metal3 $x1 $x2 $yh
    rect via2 [expr {$x - 0.1}] [expr {$yh - 0.1}] [expr {$x + 0.1}] [expr {$yh + 0.1}]
    return $yh
}

# Contacts that cover part of a finger (cover, in %) sit at its middle.
# Each column listed gets a via pad near the contact's top (side 1) or
# bottom (-1) end and a metal3 strap out to xl, so that the source and drain
# columns' metal overlaps only over the contacts. Returns the strap's height.
proc pad_strap {device x y side columns xl} {
    set reach [expr {[size $device cover] / 200.0 * ([size $device w] - 0.15) - 0.15}]
    set yp [snap [expr {$y + $side * $reach}]]
    set xs [list $xl]
    foreach k $columns {
        set xk [expr {$x + [column $device $k]}]
        lappend xs $xk
        rect metal2 [expr {$xk - 0.15}] [expr {$yp - 0.25}] [expr {$xk + 0.15}] [expr {$yp + 0.25}]
        foreach cut {via1 via2} {
            rect $cut [expr {$xk - 0.1}] [expr {$yp - 0.1}] [expr {$xk + 0.1}] [expr {$yp + 0.1}]
        }
    }
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yp
    return $yp
}

# ------------------------------------------------------------------------------
# CASFAI load
# ------------------------------------------------------------------------------

# One column of devices about x = 0 with metal3 straps and gate lines out to
# metal4 lines, one for each of the load's own nets. x runs on the left
# beside the supply line, and out, s2 and y on the right, with a vss shield
# between s2 and y. x, y and s2 are the nodes of the active inductor, and
# any capacitance between them bridges M2 and M3 and costs loop gain, so no
# two of them run side by side. The supply and bias rows run across the
# whole cell, so that loads and stages placed side by side join by abutment.
# The columns follow the widest device, and so the M1 finger count.
proc load_columns {} {
    global load
    set core [expr {[size ry w] / 2.0 + 0.2}]
    foreach device {m1 m2 m3 mx} {
        set core [expr {max($core, [half_width $device])}]
    }
    set load(x)      [snap [expr {-$core - 0.6}]]
    set load(supply) [expr {$load(x) - 0.6}]
    set load(left)   [expr {$load(supply) - 0.4}]
    set load(out)    [snap [expr {$core + 0.6}]]
    set load(s2)     [expr {$load(out) + 0.6}]
    set load(shield) [expr {$load(s2) + 0.6}]
    set load(y)      [expr {$load(shield) + 0.6}]
    set load(right)  [expr {$load(y) + 0.4}]
    foreach net {out s2 x y} {set load(${net}rows) {}}
}

proc load_cell {} {
    global load
    load_columns
    device load_m1 m1
    device load_m2 m2
    device load_m3 m3
    device load_mx mx {viasrc 70 viadrn 70}
    device load_rs rs
    device load_ry ry
    load casfai_load -silent
    set l $load(left)
    set r $load(right)
    set rows {}

    # well tie
    set y -0.5
    tie nsd [expr {$l + 0.4}] [expr {$r - 0.4}] $y
    hwire metal3 $l $r $y
    lappend rows vdd $y

    # MX: vdd to x, gate vbx
    set y [expr {$y - 0.6 - [extent mx]}]
    place load_mx 0 $y
    lappend rows vbx [gate_line mx 0 $y 1 $l $r]
    strap mx 0 $y 0.3 [columns mx 1] $l $r
    lappend rows vdd [expr {$y + 0.3}]
    strap mx 0 $y -0.3 [columns mx 0] $load(x) $load(x)
    lappend load(xrows) [expr {$y - 0.3}]

    # M1: vdd to out, gate x
    set y [expr {$y - [extent mx] - 0.4 - [extent m1]}]
    place load_m1 0 $y
    lappend load(xrows) [gate_line m1 0 $y 1 $load(x) 0]
    strap m1 0 $y 2 [columns m1 1] $l $r 0.6
    lappend rows vdd [expr {$y + 2}]
    strap m1 0 $y -2 [columns m1 0] {} $load(out) 0.6
    lappend load(outrows) [expr {$y - 2}]

    # M2: y to s2, gate vb2, in a well of its own tied to s2
    set well_bottom [expr {$y - [size m1 w] / 2.0 - 0.31}]
    rect nwell $l 0 $r $well_bottom
    set y [expr {$well_bottom - 0.8 - 0.31 - [size m2 w] / 2.0}]
    place load_m2 0 $y
    lappend rows vb2 [gate_line m2 0 $y 1 $l $r]
    lappend load(s2rows) [pad_strap m2 0 $y 1 [columns m2 0] $load(s2)]
    lappend load(yrows) [pad_strap m2 0 $y -1 [columns m2 1] $load(y)]
    set half [half_width m2]
    set yt [expr {$y - [extent m2] - 0.5}]
    tie nsd [expr {-$half}] $half $yt
    hwire metal3 [expr {-$half}] $load(s2) $yt
    lappend load(s2rows) $yt
    rect nwell [expr {-$half - 0.31}] [expr {$y + [size m2 w] / 2.0 + 0.31}] \
               [expr {$half + 0.31}] [expr {$yt - 0.45}]
    set y [expr {$yt + [extent m2]}]

    # M3: x to y, gate va
    set y [expr {$y - [extent m2] - 1.2 - [extent m3]}]
    place load_m3 0 $y
    lappend load(xrows) [pad_strap m3 0 $y 1 [columns m3 0] $load(x)]
    lappend load(yrows) [pad_strap m3 0 $y -1 [columns m3 1] $load(y)]
    lappend rows va [gate_line m3 0 $y -1 $l $r]

    # RY: y to vss. It sits above RS, so that its vss head lies between the
    # y and s2 heads.
    set y [expr {$y - [extent m3] - 0.8 - [res_extent ry]}]
    place load_ry 0 $y
    lappend load(yrows) [head_line ry 0 $y 1 -0.5 $load(y)]
    lappend rows vss [head_line ry 0 $y -1 $l $r]

    # RS: out to s2
    set y [expr {$y - [res_extent ry] - 0.8 - [res_extent rs]}]
    place load_rs 0 $y
    lappend load(outrows) [head_line rs 0 $y 1 -0.3 $load(out)]
    lappend load(s2rows) [head_line rs 0 $y -1 -0.3 $load(s2)]

    # substrate tie
    set y [expr {$y - [res_extent rs] - 0.6}]
    tie psd [expr {$l + 0.4}] [expr {$r - 0.4}] $y
    hwire metal3 $l $r $y
    lappend rows vss $y
    set load(bottom) [expr {$y - 0.5}]
    set load(rows) $rows

    # supply lines join the load's own rows; the shield runs beside s2 and y
    # down to the vss rows
    foreach net {vdd vss} {
        set ys {}
        foreach {name yv} $rows {
            if {$name eq $net} {lappend ys $yv}
        }
        vwire metal4 $load(supply) [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
        foreach yv $ys {
            via 3 $load(supply) $yv
        }
    }
    vwire metal4 $load(shield) [tcl::mathfunc::max {*}$load(s2rows)] [tcl::mathfunc::min {*}$ys]
    foreach yv $ys {
        via 3 $load(shield) $yv
    }

    # metal4 lines of the load's own nets, to the cell's bottom edge
    foreach net {out s2 x y} {
        set ys $load(${net}rows)
        set top [tcl::mathfunc::max {*}$ys]
        set bottom [expr {$net eq "s2" ? [tcl::mathfunc::min {*}$ys] : $load(bottom)}]
        vwire metal4 $load($net) $top $bottom
        foreach yv $ys {
            via 3 $load($net) $yv
        }
    }
    foreach {net yv} $rows {
        pin $net metal3 $l $yv
    }
    foreach net {out x y} {
        pin $net metal4 $load($net) $load(bottom)
    }
}

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

# Magic writes rppd without its EXTBlock (111/0), and the kit's deck then sees
# no resistor. This adds it to each cell that holds a resistor body (128/0):
# the body and its poly heads grown by 0.18 um, as the kit's PCell draws it.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body, poly, block = (layout.layer(n, 0) for n in (128, 5, 111))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if not bodies.is_empty():
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((bodies + heads).merged().sized(180))
layout.write(sys.argv[1])
}

proc write_gds {cell path} {
    load $cell
    select top cell
    gds write $path
    exec $::env(PYTHON_EXE) -c $::extblock $path
}

# ------------------------------------------------------------------------------
# Combs
# ------------------------------------------------------------------------------

# A device of many short fingers is drawn as rows at a 2 um pitch below
# (x, y0), its sources and drains combed out to metal2 bars between the
# rows and its gates joined at the right end by a metal2 line. The drains
# (even columns) land on the even bars, the sources on the odd bars.
# Returns the heights of the bars, top down.
proc comb {cell device x y0} {
    set rows [size $device rows]
    set half [expr {[column $device [size $device nf]] + 0.1}]
    set gx [comb_gate $device $x]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 - 2.0 * $r}]
        place $cell $x $yr
        foreach parity {0 1} {
            set up [expr {($parity + $r) % 2 == 0 ? 1 : -1}]
            foreach k [columns $device $parity] {
                vwire metal2 [expr {$x + [column $device $k]}] $yr [expr {$yr + $up * 1.0}] 0.2
            }
        }
        foreach s {1 -1} {
            hwire metal1 [expr {$x + $half - 0.2}] $gx [expr {$yr + $s * [gate_bar $device]}] 0.16
            via 1 $gx [expr {$yr + $s * [gate_bar $device]}]
        }
    }
    vwire metal2 $gx [expr {$y0 + [gate_bar $device]}] \
        [expr {$y0 - 2.0 * ($rows - 1) - [gate_bar $device]}] 0.3
    set bars {}
    for {set b 0} {$b <= $rows} {incr b} {
        set yb [expr {$y0 + 1.0 - 2.0 * $b}]
        hwire metal2 [expr {$x - $half + 0.15}] [expr {$x + $half - 0.15}] $yb 0.3
        lappend bars $yb
    }
    return $bars
}

proc comb_gate {device x} {
    return [expr {$x + [column $device [size $device nf]] + 0.6}]
}

# via2 every 2 um along a bar of a comb
proc via2_row {device x yb} {
    set half [expr {[column $device [size $device nf]] + 0.1}]
    for {set xv [expr {$x - $half + 0.5}]} {$xv < $x + $half - 0.3} {set xv [expr {$xv + 2.0}]} {
        rect via2 [expr {$xv - 0.1}] [expr {$yb - 0.1}] [expr {$xv + 0.1}] [expr {$yb + 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Delay stage
# ------------------------------------------------------------------------------

# Two loads side by side at the top, the resistor column at the right, and
# below the loads the pair, run switch, hold pair and tail about x = centre.
# The pair is one row of 2 nf + 2 fingers, A B B A in pairs of fingers with a
# dummy at each end, whose gate, drain and source all sit on src. The
# generator's own gate vias at this pitch break the metal1 spacing (M1.b), so
# the gate contacts are drawn out and given vias here.
proc stage_cell {} {
    global load stage
    set lw [expr {$load(right) - $load(left)}]
    set lp [expr {-$load(left)}]
    set ln [expr {$lp + $lw}]
    set width [expr {2 * $lw + 5.0}]
    set c [expr {($lp + $load(out) + $ln + $load(out)) / 2.0}]
    set stage(width) $width
    set stage(centre) $c
    set npair [size pair nf]
    set nall [expr {2 * $npair + 2}]
    dict set ::sizes pair_row [dict merge [dict get $::sizes pair] [list nf $nall]]
    dict set ::sizes hold_row [dict merge [dict get $::sizes hold] [list nf [expr {2 * [size hold nf]}]]]
    device stage_pair pair_row {conn_gates 0 viagate 0}
    device stage_switch switch
    device stage_hold hold_row
    device stage_tail tail {viagate 0}
    device stage_ravg ravg
    device stage_rx rx
    load delay_stage -silent
    set vss_line [expr {$lp + $load(supply)}]
    set run_line 1.0

    # loads
    place casfai_load $lp 0
    place casfai_load $ln 0
    foreach {net yv} $load(rows) {
        hwire metal3 0 $width $yv
    }
    set outp [expr {$lp + $load(out)}]
    set outn [expr {$ln + $load(out)}]
    set stage(outp) $outp
    set stage(outn) $outn
    set stage(vss_line) $vss_line

    # channel: the loads' x and y nets to the resistor column, whose heads
    # sit above the channel where the loads have no line across
    set top [expr {$load(bottom) - 0.5}]
    set rcol [expr {2 * $lw + 0.8}]
    set rtop [expr {$top + 8.0}]
    set k 0
    foreach {net x device} [list xp [expr {$lp + $load(x)}] rx   xn [expr {$ln + $load(x)}] rx \
                                 yp [expr {$lp + $load(y)}] ravg yn [expr {$ln + $load(y)}] ravg] {
        set yt [expr {$top - 0.6 * $k}]
        vwire metal4 $x $load(bottom) $yt
        via 3 $x $yt
        set xr [expr {$rcol + 1.2 * $k}]
        set yr [expr {$rtop - [res_extent $device]}]
        place stage_$device $xr $yr
        set yh [expr {$yr + [head $device]}]
        stack 2 4 $xr $yh
        vwire metal4 $xr $yh $yt
        via 3 $xr $yt
        hwire metal3 $x $xr $yt
        set stage($net) [list $xr [expr {$yr - [head $device]}]]
        incr k
    }
    lassign $stage(xp) xa ya
    lassign $stage(xn) xb yb
    hwire metal2 $xa $xb $ya 0.37
    lassign $stage(yp) xa ya
    lassign $stage(yn) xb yb
    stack 2 5 $xa $ya
    stack 2 5 $xb $yb
    set stage(ysum) $ya
    hwire metal5 0 $width $ya

    # pair
    set y [expr {$top - 2.2 - [extent pair_row]}]
    set stage(pair) $y
    place stage_pair $c $y
    set w2 [expr {[size pair_row w] / 2.0}]
    set ya [expr {$y + $w2 + 0.44}]
    set yb [expr {$y - $w2 - 0.44}]
    set stage(a) $ya
    set stage(b) $yb
    hwire metal3 [expr {$outp - 0.8}] [expr {$outn - 0.8}] $ya
    hwire metal3 [expr {$outp - 0.8}] [expr {$outn - 0.8}] $yb
    for {set f 1} {$f <= $npair * 2} {incr f} {
        set unit [expr {($f - 1) / 2}]
        set side [expr {($unit == 0 || $unit == $npair - 1) ? $ya : $yb}]
        if {$npair != 4} {set side [expr {$unit % 2 == ($unit / 2) % 2 ? $ya : $yb}]}
        set xf [expr {$c + [column pair_row $f] + [pitch pair_row] / 2.0}]
        rect via2 [expr {$xf - 0.1}] [expr {$side - 0.1}] [expr {$xf + 0.1}] [expr {$side + 0.1}]
        if {$side == $ya} {lappend acols [expr {$f % 2 ? $f + 1 : $f}]} else {lappend bcols [expr {$f % 2 ? $f + 1 : $f}]}
    }
    for {set f 0} {$f < $nall} {incr f} {
        set xf [expr {$c + [column pair_row $f] + [pitch pair_row] / 2.0}]
        foreach s {1 -1} {
            rect metal1 [expr {$xf - 0.13}] [expr {$y + $s * ($w2 + 0.14)}] \
                        [expr {$xf + 0.13}] [expr {$y + $s * ($w2 + 0.56)}]
            rect metal2 [expr {$xf - 0.15}] [expr {$y + $s * ($w2 + 0.2)}] \
                        [expr {$xf + 0.15}] [expr {$y + $s * ($w2 + 0.68)}]
            set yv [expr {$y + $s * ($w2 + 0.4)}]
            rect via1 [expr {$xf - 0.1}] [expr {$yv - 0.1}] [expr {$xf + 0.1}] [expr {$yv + 0.1}]
        }
    }
    foreach f [list 0 [expr {$nall - 1}]] col [list 0 $nall] {
        set xf [expr {$c + [column pair_row $f] + [pitch pair_row] / 2.0}]
        set xcol [expr {$c + [column pair_row $col]}]
        foreach s {1 -1} {
            rect metal1 [expr {$xcol - 0.15}] [expr {$y + $s * ($w2 - 0.3)}] \
                        [expr {$xcol + 0.15}] [expr {$y + $s * ($w2 + 0.3)}]
            rect metal1 [expr {min($xf, $xcol) - 0.15}] [expr {$y + $s * ($w2 + 0.14)}] \
                        [expr {max($xf, $xcol) + 0.13}] [expr {$y + $s * ($w2 + 0.3)}]
        }
    }
    strap pair_row $c $y 1.4 [lsort -unique -integer $acols] {} $outn 0.4
    strap pair_row $c $y -1.4 [lsort -unique -integer $bcols] $outp {} 0.4
    strap pair_row $c $y 0 [concat 0 [columns pair_row 1] $nall] {} {} 0.4
    set src [expr {$c - 0.6}]
    set tailx [expr {$c + 0.6}]
    via 3 $src $y
    via 3 $outn [expr {$y + 1.4}]
    via 3 $outp [expr {$y - 1.4}]

    # run switch: src to tail
    set y [expr {$y - [extent pair_row] - 0.9 - [extent switch]}]
    place stage_switch $c $y
    strap switch $c $y 1.5 [columns switch 0] {} {} 0.4
    strap switch $c $y -1.5 [columns switch 1] {} {} 0.4
    via 3 $src [expr {$y + 1.5}]
    vwire metal4 $src $stage(pair) [expr {$y + 1.5}]
    via 3 $tailx [expr {$y - 1.5}]
    set stage(run) [gate_line switch $c $y -1 $run_line $c]
    set ytail [expr {$y - 1.5}]

    # substrate tie left of the switch, on the vss line: without it the
    # lower switch and the hold pair lie over 20 um from the loads' ties and
    # the stage's bottom tie, and every part of N+Activ must lie within 20 um
    # of a substrate tie (SG13G2 Layout Rules, section 7.2 Latch-up, LU.b)
    set xt [expr {$c - [half_width switch] - 1.0}]
    tie psd 0.3 $xt $y
    hwire metal3 0 $xt $y
    via 3 $vss_line $y

    # hold pair: outp and outn to tail
    set y [expr {$y - [extent switch] - 0.5 - [extent hold_row]}]
    place stage_hold $c $y
    strap hold_row $c $y 0.8 {1} $outp {} 0.3
    strap hold_row $c $y 0 {0 2 4} {} {} 0.3
    strap hold_row $c $y -0.8 {3} {} $outn 0.3
    via 3 $outp [expr {$y + 0.8}]
    via 3 $outn [expr {$y - 0.8}]
    via 3 $tailx $y
    set stage(hold) [gate_line hold_row $c $y -1 $run_line $c]
    foreach x [list $outp $outn] {
        vwire metal4 $x $load(bottom) [expr {$y + ($x == $outp ? 0.8 : -0.8)}]
    }

    # tail, drains on the even bars
    set y0 [expr {$y - [extent hold_row] - 1.6}]
    set bars [comb stage_tail tail $c $y0]
    set b 0
    foreach yb $bars {
        if {$b % 2 == 0} {
            stack 2 4 $tailx $yb
            set drain $yb
        } else {
            hwire metal3 0 $width $yb
            via2_row tail $c $yb
            via 3 $vss_line $yb
        }
        incr b
    }
    vwire metal4 $tailx $ytail $drain
    set ybottom [expr {[lindex $bars end] - 0.8}]
    set gx [comb_gate tail $c]
    vwire metal2 $gx $y0 $ybottom 0.3
    via 2 $gx $ybottom
    hwire metal3 0 $width $ybottom
    set stage(tailg) $ybottom

    # substrate tie and the stage's vss line
    set yt [expr {$ybottom - 0.9}]
    tie psd 0.3 [expr {$width - 0.3}] $yt
    hwire metal3 0 $width $yt
    via 3 $vss_line $yt
    vwire metal4 $vss_line [expr {$load(bottom) + 0.5}] $yt
    set stage(tie) $yt
    set stage(bottom) [expr {$yt - 0.5}]

    # labels of the stage's own test
    pin inp metal3 [expr {$outp - 0.8}] $stage(a)
    pin inn metal3 [expr {$outp - 0.8}] $stage(b)
    pin outp metal4 $outp $stage(pair)
    pin outn metal4 $outn $stage(pair)
    pin run metal3 $run_line $stage(run)
    pin hold metal3 $run_line $stage(hold)
    pin tailg metal3 0 $stage(tailg)
    pin ysum metal5 0 $stage(ysum)
    pin vss metal3 0 $yt
    foreach {net yv} $load(rows) {
        if {$net ne "vss"} {pin $net metal3 0 $yv}
    }
}

proc erase_strip {layer x1 x2 y} {
    box [snap $x1]um [snap [expr {$y - 0.16}]]um [snap $x2]um [snap [expr {$y + 0.16}]]um
    erase $layer
}

# ------------------------------------------------------------------------------
# Ring core
# ------------------------------------------------------------------------------

# Four stages side by side at the stage pitch; their supply, bias, tail gate
# and ysum lines join by abutment. Each stage's outputs run on metal5 at the
# height of the next stage's input lines: outp lands on the left end of inp,
# outn on the right end of inn, so both wires are one pitch long. Stage 1's
# landings are swapped (p4 on the left end of inn, n4 on the right end of
# inp), so both return wires are three pitches long; they run 1.5 um outside
# the forward tracks. The enable and kick devices sit in a block below stage 1.

# device terminal: via2 on column k at height y + dy, metal3 out to xe and
# via3 there
proc terminal {device x y k dy xe} {
    set xk [expr {$x + [column $device $k]}]
    set yk [expr {$y + $dy}]
    hwire metal3 $xk $xe $yk
    rect via2 [expr {$xk - 0.1}] [expr {$yk - 0.1}] [expr {$xk + 0.1}] [expr {$yk + 0.1}]
    via 3 $xe $yk
}

# gate bar (side 1 top, -1 bottom) up to metal4, returns its height; the
# via2 takes no pad of its own, which would come within 0.205 um of the
# source and drain strips (M2.b)
proc gate_stack {device x y side} {
    set yg [expr {$y + $side * [gate_bar $device]}]
    rect via2 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
    via 3 $x $yg 0.5
    return $yg
}

# metal4 from (x, y) to a metal3 track at yt
proc drop {x y yt} {
    vwire metal4 $x $y $yt
    via 3 $x $yt
}

# metal2 over both gate bars of a one-finger device; the PMOS generator
# draws them as crosses under the metal2 minimum area (M2.d)
proc fill_bars {device x y} {
    set w2 [expr {[size $device w] / 2.0}]
    foreach s {1 -1} {
        rect metal2 [expr {$x - 0.255}] [expr {$y + $s * ($w2 + 0.075)}] \
                    [expr {$x + 0.255}] [expr {$y + $s * ($w2 + 0.365)}]
    }
}

proc ring_cell {} {
    global stage load
    device ring_short short
    device ring_arm kickarm
    device ring_invp invp {topc 1 botc 0 viasrc 70 viadrn 70}
    device ring_invn invn {topc 0 botc 1 viasrc 0 viadrn 0}
    device ring_kick kicksrc {viagate 0}
    load ring_core -silent
    set pitch $stage(width)
    set ya $stage(a)
    set yb $stage(b)
    set outp $stage(outp)
    set outn $stage(outn)
    set left [expr {$outp - 1.6}]
    set right [expr {$outn - 1.1}]

    # stages
    for {set k 0} {$k < 4} {incr k} {
        place delay_stage [expr {$k * $pitch}] 0
    }

    # run and hold: stages 2 to 4 run, stage 1 takes en and d1 from below
    set vdd_rows {}
    foreach {net yv} $load(rows) {
        if {$net eq "vdd"} {lappend vdd_rows $yv}
    }
    set vdd_low [tcl::mathfunc::min {*}$vdd_rows]
    for {set k 1} {$k < 4} {incr k} {
        set x0 [expr {$k * $pitch}]
        vwire metal4 [expr {$x0 + 2.0}] $stage(run) $vdd_low
        via 3 [expr {$x0 + 2.0}] $stage(run)
        via 3 [expr {$x0 + 2.0}] $vdd_low
        hwire metal3 [expr {$x0 + $stage(vss_line)}] [expr {$x0 + 1.0}] $stage(hold)
        via 3 [expr {$x0 + $stage(vss_line)}] $stage(hold)
    }

    # input landings; the input lines are drawn 0.65 um longer at the left
    for {set k 0} {$k < 4} {incr k} {
        set x0 [expr {$k * $pitch}]
        foreach yv [list $ya $yb] {
            hwire metal3 [expr {$x0 + $left}] [expr {$x0 + $outp - 0.8}] $yv
        }
    }

    # forward wires, stage k to k + 1
    for {set k 0} {$k < 3} {incr k} {
        set x0 [expr {$k * $pitch}]
        set x1 [expr {$x0 + $pitch}]
        set n [expr {$k + 1}]
        hwire metal5 [expr {$x0 + $outp}] [expr {$x1 + $left}] $ya
        via 4 [expr {$x0 + $outp}] $ya
        stack 3 5 [expr {$x1 + $left}] $ya
        pin p$n metal5 [expr {$x0 + $outp + 3.0}] $ya
        hwire metal5 [expr {$x0 + $outn}] [expr {$x1 + $right}] $yb
        via 4 [expr {$x0 + $outn}] $yb
        stack 3 5 [expr {$x1 + $right}] $yb
        pin n$n metal5 [expr {$x0 + $outn + 3.0}] $yb
    }

    # crossed return, stage 4 to stage 1
    set x4 [expr {3 * $pitch}]
    set yp [expr {$yb - 1.5}]
    set yn [expr {$ya + 1.5}]
    hwire metal5 $left [expr {$x4 + $outp}] $yp
    via 4 [expr {$x4 + $outp}] $yp
    via 4 $left $yp
    drop $left $yp $yb
    pin p4 metal5 [expr {$x4 + $outp - 3.0}] $yp
    hwire metal5 $right [expr {$x4 + $outn}] $yn
    via 4 [expr {$x4 + $outn}] $yn
    via 4 $right $yn
    drop $right $yn $ya
    pin n4 metal5 [expr {$x4 + $outn - 3.0}] $yn

    # ------------------------------------------------------------------
    # enable and kick block
    # ------------------------------------------------------------------

    # Metal3 tracks above the PMOS row (a) and below the NMOS row (b), metal4
    # verticals from each terminal; d1 and en come down from stage 1's hold
    # and run lines, p1 and n1 are stage 1's output lines drawn longer.
    set top [expr {$stage(tie) - 1.0}]
    foreach {net dy} {en 0 d1 0.7 d2 1.4 d3 2.1 vdd 2.8} {
        set ta($net) [expr {$top - $dy}]
    }
    set yP [expr {$ta(vdd) - 3.0}]
    set yN [expr {$yP - 6.2}]
    set bot [expr {$yN - 3.2}]
    foreach {net dy} {en 0 d1 0.7 d2 1.4 d3 2.1 vss 2.8} {
        set tb($net) [expr {$bot - $dy}]
    }
    set yK [expr {$tb(vss) - 2.5}]
    set ykt [expr {$yK - 2.0 * [size kicksrc rows] + 0.1}]

    set xen 1.6
    set xd1 2.4
    set xvss $stage(vss_line)
    set xvdd -1.0
    set xsht [expr {($outp + $outn) / 2.0}]
    set xkr [expr {$outp + 1.0}]
    set xka [expr {$xkr + 1.6}]
    set xkick [expr {$xka + 1.0}]
    set xinv [list [expr {$outn + 3.0}] [expr {$outn + 6.2}] [expr {$outn + 9.4}]]
    set xd2 [expr {$outn + 12.0}]
    set xd3 [expr {$outn + 12.8}]

    # stage 1 lines down to the block
    drop $xen $stage(run) $tb(en)
    via 3 $xen $stage(run)
    via 3 $xen $ta(en)
    drop $xd1 $stage(hold) $tb(d1)
    via 3 $xd1 $stage(hold)
    via 3 $xd1 $ta(d1)
    vwire metal4 $outp $stage(pair) [expr {$yN + 1.0}]
    vwire metal4 $outn $stage(pair) $yP
    vwire metal4 $xvss $stage(tie) $ykt
    drop $xd2 $ta(d2) $tb(d2)
    via 3 $xd2 $ta(d2)
    drop $xd3 $ta(d3) $tb(d3)
    via 3 $xd3 $ta(d3)

    # supply: vdd spine down the left side from the stages' vdd rows
    vwire metal4 $xvdd [lindex $vdd_rows 0] $ta(vdd) 0.6
    foreach yv $vdd_rows {
        hwire metal3 $xvdd 0 $yv
        via 3 $xvdd $yv 0.6
    }
    via 3 $xvdd $ta(vdd) 0.6

    # tracks
    set last [expr {[lindex $xinv 2] + 1.6}]
    hwire metal3 $xen [lindex $xinv 0] $ta(en)
    hwire metal3 $xd1 [lindex $xinv 1] $ta(d1)
    hwire metal3 [expr {[lindex $xinv 1] + 1.2}] $xd2 $ta(d2)
    hwire metal3 [expr {[lindex $xinv 2] + 1.2}] $xd3 $ta(d3)
    hwire metal3 $xvdd $last $ta(vdd)
    hwire metal3 $xen [lindex $xinv 0] $tb(en)
    hwire metal3 $xd1 [lindex $xinv 1] $tb(d1)
    hwire metal3 [expr {[lindex $xinv 1] + 1.2}] $xd2 $tb(d2)
    hwire metal3 $xka $xd3 $tb(d3)
    hwire metal3 $xvss $last $tb(vss)
    via 3 $xvss $tb(vss)

    # well and substrate ties on the supply tracks
    set wl [expr {$xsht - 1.2}]
    set wr [expr {$last + 0.4}]
    tie nsd [expr {$wl + 0.4}] $last $ta(vdd)
    rect nwell $wl [expr {$ta(vdd) + 0.6}] $wr [expr {$yP - [extent short] - 0.6}]
    tie psd 0.8 $last $tb(vss)

    # output short XSHT: p1 to n1, gate en
    place ring_short $xsht $yP
    fill_bars short $xsht $yP
    foreach k [columns short 0] {
        terminal short $xsht $yP $k 1.0 $outp
    }
    foreach k [columns short 1] {
        terminal short $xsht $yP $k 0 $outn
    }
    drop $xsht [gate_stack short $xsht $yP 1] $ta(en)

    # inverters XD1 to XD3: en to d1, d1 to d2, d2 to d3. Each device has
    # its gate contact on the side away from the other, and the generator
    # then centres it 0.095 um off its gate's middle. At w = 0.5 um the
    # NMOS takes no generated metal2 (it came within 0.2 um of the gate
    # bar, M2.b); its via1 and a longer metal2 pad are drawn here.
    set shift 0.095
    set gp [expr {[gate_bar invp] - $shift}]
    set gn [expr {[gate_bar invn] - $shift}]
    foreach x $xinv in {en d1 d2} out {d1 d2 d3} {
        place ring_invp $x $yP
        set ys [expr {$yP - $shift}]
        foreach k {0 1} {
            set xk [expr {$x + [column invp $k]}]
            rect metal2 [expr {$xk - 0.1}] [expr {$ys - 0.345}] [expr {$xk + 0.1}] [expr {$ys - 0.8}]
        }
        terminal invp $x $yP 0 -$shift [expr {$x - 1.2}]
        terminal invp $x $yP 1 -$shift [expr {$x + 1.2}]
        drop [expr {$x - 1.2}] $ys $ta(vdd)
        drop [expr {$x + 1.2}] $ys $ta($out)
        stack 2 4 $x [expr {$yP + $gp}]
        drop $x [expr {$yP + $gp}] $ta($in)

        place ring_invn $x $yN
        set ys [expr {$yN + $shift}]
        foreach k {0 1} {
            set xk [expr {$x + [column invn $k]}]
            rect via1 [expr {$xk - 0.1}] [expr {$ys - 0.1}] [expr {$xk + 0.1}] [expr {$ys + 0.1}]
            rect metal2 [expr {$xk - 0.15}] [expr {$ys - 0.1}] [expr {$xk + 0.15}] [expr {$ys + 0.6}]
        }
        terminal invn $x $yN 0 [expr {$shift + 0.35}] [expr {$x - 1.2}]
        terminal invn $x $yN 1 [expr {$shift + 0.35}] [expr {$x + 1.2}]
        drop [expr {$x - 1.2}] [expr {$ys + 0.35}] $tb(vss)
        drop [expr {$x + 1.2}] [expr {$ys + 0.35}] $tb($out)
        stack 2 4 $x [expr {$yN - $gn}]
        drop $x [expr {$yN - $gn}] $tb($in)
    }

    # kick arms XKR (p1 to kicka, gate en) and XKA (kicka to kick, gate d3)
    place ring_arm $xkr $yN
    place ring_arm $xka $yN
    fill_bars kickarm $xkr $yN
    fill_bars kickarm $xka $yN
    terminal kickarm $xkr $yN 0 1.0 $outp
    set xa [expr {$xkr + [column kickarm 1]}]
    set xb [expr {$xka + [column kickarm 0]}]
    hwire metal3 $xa $xb $yN
    foreach x [list $xa $xb] {
        rect via2 [expr {$x - 0.1}] [expr {$yN - 0.1}] [expr {$x + 0.1}] [expr {$yN + 0.1}]
    }
    terminal kickarm $xka $yN 1 -1.0 $xkick
    drop $xkr [gate_stack kickarm $xkr $yN -1] $tb(en)
    drop $xka [gate_stack kickarm $xka $yN -1] $tb(d3)

    # kick source XKS, drains on the even bars; its gate line runs up to
    # the right of the d3 drop
    set reach [column kicksrc [size kicksrc nf]]
    set xks [expr {max($reach + 0.9, $xd3 + 0.8 - $reach - 0.6)}]
    set bars [comb ring_kick kicksrc $xks $yK]
    set b 0
    foreach yb $bars {
        if {$b % 2 == 0} {
            stack 2 4 $xkick $yb
            set drain $yb
        } else {
            hwire metal3 $xvss [expr {$xks + $reach + 0.1}] $yb
            via2_row kicksrc $xks $yb
            via 3 $xvss $yb
        }
        incr b
    }
    vwire metal4 $xkick [expr {$yN - 1.0}] $drain
    set gx [comb_gate kicksrc $xks]
    stack 2 4 $gx $yK
    vwire metal4 $gx $yK $stage(tailg)
    via 3 $gx $stage(tailg)
    tie psd 0.3 [expr {$gx + 0.4}] $ykt
    hwire metal3 $xvss [expr {$gx + 0.4}] $ykt
    via 3 $xvss $ykt

    # ports
    foreach {net yv} [list vbx [dict get $load(rows) vbx] vb2 [dict get $load(rows) vb2] \
                           va [dict get $load(rows) va] tailg $stage(tailg)] {
        hwire metal3 -0.45 -0.15 $yv
        pin $net metal3 -0.45 $yv
    }
    hwire metal5 -0.45 -0.15 $stage(ysum)
    pin ysum metal5 -0.45 $stage(ysum)
    pin en metal4 $xen [expr {$stage(tie) - 0.5}]
    pin vdd metal4 $xvdd [expr {$stage(run)}]
    pin vss metal4 $xvss [expr {$yK - 1.0}]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# Run from the project's root. The GDS holds ring_core and, with their own
# port labels, the load and the delay stage that signoff checks on their own.
file mkdir build/layout
cd build/layout
load_cell
stage_cell
ring_cell
write_gds ring_core ring_core.gds
quit -noprompt
