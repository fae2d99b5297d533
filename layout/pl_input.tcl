# ---------------------------------------------------------------------------
# pl_input.tcl: layout of the input and feedback array
# ---------------------------------------------------------------------------

source layout/draw.tcl
start pl_input

# ----------------------------------------------------------------- helpers

# a device rectangle moved to a placement (orient 0 or 90)
proc moved {rectangle x y {orient 0}} {
    lassign $rectangle x1 y1 x2 y2
    if {$orient eq "90"} {
        return [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# x span about a centre, mirrored with side -1
proc span {xc side a b} {
    set x1 [expr {$xc + $side * $a}]
    set x2 [expr {$xc + $side * $b}]
    return [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# via onto a bus, 0.1 um inside its edges
proc tap {via x1 x2 net} {
    global bus
    lassign $bus($net) y1 y2
    rect $via $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------- floorplan
# Common-base units A and B interleaved about the centre, feedback units
# in the middle, a dummy at each end. At a 6.7 um pitch the pSD of
# neighbours abuts.

set pitch   6.7
set row     {D A B B A A B B A A B B A A B B A FP FN FN FP FP FN FN FP A B B A A B B A A B B A A B B A D}
set width   [expr {[llength $row] * $pitch / 2}]

# collector, base, emitter of each unit kind
array set unit {
    A   {n1p vcb rf_inp}
    B   {n1n vcb rf_inn}
    FP  {n1p fbp {}}
    FN  {n1n fbn {}}
}

# bus rows (y1 y2)
array set bus {
    vcc     {14.2  15.4}
    n1n     { 9.0  10.0}
    n1p     { 6.0   7.0}
    rf_inp  {-7.0  -6.0}
    vcb     {-8.6  -8.0}
    rf_inn  {-10.6 -9.6}
    fbp     {-12.2 -11.6}
    fbn     {-13.4 -12.8}
    vfb     {-14.6 -14.0}
}

# npn13G2 metal1 strips about its origin
set collector   {-0.925  1.01  0.925  1.25}
set base        {-0.975 -1.26  0.975 -1.02}

# ends of the straps
set collector_top   10.0
set emitter_foot   -10.6
set base_foot      -10.6
set feedback_foot  -13.4

# device rows
# The degeneration resistors hang from a fixed top end, so their row
# follows their length.
set degen_y        [expr {-15.67 - [lindex $dev(rd,poly) 1 1]}]
set sink_y         -22.0
set bias_y         -15.0
set load_y          13.5
set cap_y           11.0

# ----------------------------------------------------------------- buses

set array_reach [expr {$width - 9.2}]
foreach {net reach} [list n1p $array_reach n1n $array_reach rf_inp $array_reach \
        rf_inn $array_reach vcb $array_reach fbp 31.6 fbn 31.6 vfb 31.6 vcc 56.5] {
    lassign $bus($net) y1 y2
    pin $net m3 -$reach $y1 $reach $y2
}
foreach y {4.2 -5.0} {
    rect ptap [expr {-$width + 0.6}] $y [expr {$width - 0.6}] [expr {$y + 0.8}]
    rect ptapc [expr {-$width + 0.7}] [expr {$y + 0.1}] [expr {$width - 0.7}] [expr {$y + 0.7}]
}
rect m1 [expr {-$width + 0.6}] 4.2 [expr {$width - 0.6}] 5.0
pin vss m1 [expr {-$width + 0.6}] -5.0 [expr {$width - 0.6}] -4.2

# ----------------------------------------------------------------- array
# Straps of one kind have the same length whichever bus they tap, and the
# right half is the mirror image of the left.

for {set k 0} {$k < [llength $row]} {incr k} {
    set kind [lindex $row $k]
    set xc   [expr {($k + 0.5) * $pitch - $width}]
    set side [expr {$k < [llength $row] / 2 ? 1 : -1}]
    set orient [expr {$side > 0 ? "0" : "h"}]
    place q$k npn13G2 $xc 0 $orient

    # dummy: emitter, base and collector to the vss rails
    if {$kind eq "D"} {
        lassign [span $xc $side -2.6 -2.2] x1 x2
        rect m1 $x1 -5.0 $x2 5.0
        lassign [span $xc $side -2.6 -0.9] x1 x2
        rect m1 $x1 [lindex $base 1] $x2 [lindex $base 3]
        rect m1 $x1 [lindex $collector 1] $x2 [lindex $collector 3]
        rect m2 $x1 -0.3 $x2 0.3
        lassign [span $xc $side -2.6 -2.2] x1 x2
        rect via1 $x1 -0.3 $x2 0.3
        continue
    }
    lassign $unit($kind) c b e

    # collector up to its n1 bus
    set x1 [expr {$xc - 0.4}]
    set x2 [expr {$xc + 0.4}]
    rect m2 $x1 [lindex $collector 1] $x2 $collector_top
    rect via1 $x1 [lindex $collector 1] $x2 [lindex $collector 3]
    tap via2 $x1 $x2 $c

    # base, from the strip end down to vcb or a feedback bus
    # The strap keeps 1.75 um from the emitter strap to hold down the
    # input's capacitance to vcb.
    set foot [expr {$b eq "vcb" ? $base_foot : $feedback_foot}]
    lassign [span $xc $side 0.9 2.55] m1_1 m1_2
    rect m1 $m1_1 -1.45 $m1_2 [lindex $base 3]
    lassign [span $xc $side 2.0 2.5] s1 s2
    rect m2 $s1 $foot $s2 [lindex $base 3]
    lassign [span $xc $side 2.05 2.45] v1 v2
    rect via1 $v1 -1.38 $v2 -1.09
    tap via2 $s1 $s2 $b

    # emitter down to its input bus, or to its own degeneration resistor
    set x1 [expr {$xc - 0.25}]
    set x2 [expr {$xc + 0.25}]
    if {$e ne ""} {
        rect m2 $x1 $emitter_foot $x2 0
        tap via2 $x1 $x2 $e
    } else {
        place rd$k rd [expr {$xc - 1.0}] $degen_y
        lassign [moved [lindex $dev(rd,m1) 1] [expr {$xc - 1.0}] $degen_y] p1 p2 p3 p4
        rect m2 $x1 $p2 $x2 0
        rect via1 $x1 $p2 $x2 $p4
    }
}

# degeneration tail, under the outermost feedback units' resistors
set feedback_units [llength [lsearch -all $row F*]]
set tail_reach [expr {($feedback_units - 1) * $pitch / 2 + 1.0}]
lassign [moved [lindex $dev(rd,m1) 0] 0 $degen_y] p1 p2 p3 p4
pin ftail m1 -$tail_reach [expr {$p2 - 0.6}] $tail_reach $p4

# ----------------------------------------------------------------- feedback bias

# rb lies on its side; the outer end taps its feedback bus, the inner one vfb
foreach {net x side} {fbp -30.9 1 fbn 27.3 -1} {
    place rb$net rb $x $bias_y 90
    set ends {}
    foreach pad $dev(rb,m1) {
        lappend ends [moved $pad $x $bias_y 90]
    }
    if {$side < 0} {
        set ends [lreverse $ends]
    }
    foreach end $ends to [list $net vfb] {
        lassign $end p1 p2 p3 p4
        rect m2 $p1 $p2 $p3 [lindex $bus(fbp) 1]
        rect via1 $p1 $p2 $p3 $p4
    }
    foreach end $ends to [list $net vfb] {
        tap via2 [lindex $end 0] [lindex $end 2] $to
    }
}

# ----------------------------------------------------------------- loads

# r1 lies on its side above the n1 buses, its n1 end next to the capacitors
foreach {net x n1_end} {n1p -55.5 1 n1n 13.7 0} {
    place r1$net r1 $x $load_y 90
    for {set end 0} {$end < 2} {incr end} {
        lassign [moved [lindex $dev(r1,m1) $end] $x $load_y 90] p1 p2 p3 p4
        rect via1 $p1 $p2 $p3 $p4
        if {$end == $n1_end} {
            rect m2 $p1 [lindex $bus(n1p) 0] $p3 $p4
            tap via2 $p1 $p3 $net
        } else {
            rect m2 $p1 $p2 $p3 [lindex $bus(vcc) 1]
            tap via2 $p1 $p3 vcc
        }
    }
}

# top plates come down on TopMetal1 to their own bus
# inner plate edges 1.5 um either side of the centre line
set cap_w [expr {[lindex $dev(cn1,bbox) 2] + [lindex $dev(cn1,bbox) 0]}]
foreach {net x tab} [list n1p [expr {-1.5 - $cap_w}] -7.5 n1n 1.5 5.0] {
    place cn1$net cn1 $x $cap_y
    set tab_end [expr {$tab + 2.5}]
    rect m6 $tab [expr {[lindex $bus(n1p) 0] - 0.5}] $tab_end 12.0
    lassign $bus($net) y1 y2
    rect m5 $tab $y1 $tab_end $y2
    rect m4 $tab $y1 $tab_end $y2
    foreach via {via3 via4 via5} {
        tap $via [expr {$tab + 0.3}] [expr {$tab_end - 0.3}] $net
    }
}

# bottom plates joined between the capacitors and dropped to the vss rail
rect m5 -0.9 10.4 0.9 12.0
rect m4 -0.6 10.6 0.6 11.8
rect m3 -0.6 10.6 0.6 11.8
rect m2 -0.6 10.6 0.6 11.8
rect m1 -0.6 4.2 0.6 11.8
foreach via {via1 via2 via3 via4} {
    rect $via -0.5 10.7 0.5 11.7
}

# ----------------------------------------------------------------- input sinks

foreach {net x side} {rf_inp -48.1 1 rf_inn 40.76 -1} {
    set y  $sink_y
    set xm [expr {$x + 3.67}]
    place ms$net ms $x $y

    # drains (odd strips) on an M2 bar, up to the input bus
    for {set j 0} {$j < 9} {incr j} {
        set xs [expr {$x + 0.07 + $j * 0.88}]
        if {$j % 2} {
            rect m1 [expr {$xs - 0.05}] [expr {$y + 3.9}] [expr {$xs + 0.21}] [expr {$y + 5.9}]
            rect via1 [expr {$xs - 0.05}] [expr {$y + 4.0}] [expr {$xs + 0.21}] [expr {$y + 5.8}]
        } else {
            rect m1 $xs [expr {$y - 0.9}] [expr {$xs + 0.16}] [expr {$y + 0.1}]
        }
    }
    rect m2 $x [expr {$y + 3.9}] [expr {$x + 7.34}] [expr {$y + 5.9}]
    lassign [span $xm $side -2.07 -1.27] s1 s2
    rect m2 $s1 [expr {$y + 3.9}] $s2 [lindex $bus(rf_inp) 1]
    tap via2 $s1 $s2 $net

    # sources (even strips) and body to the vss rail
    lassign [span $xm $side -3.67 4.33] m1_1 m1_2
    rect m1 $m1_1 [expr {$y - 1.7}] $m1_2 [expr {$y - 0.5}]
    rect ptap [expr {$x - 0.1}] [expr {$y - 1.7}] [expr {$x + 7.44}] [expr {$y - 0.9}]
    rect ptapc $x [expr {$y - 1.6}] [expr {$x + 7.34}] [expr {$y - 1.0}]
    lassign [span $xm $side 3.93 4.33] v1 v2
    rect m1 $v1 [expr {$y - 1.7}] $v2 -4.6

    # gates contacted above the channel, out to vbn
    for {set j 0} {$j < 8} {incr j} {
        set xg [expr {$x + 0.34 + $j * 0.88}]
        rect poly $xg [expr {$y + 6.6}] [expr {$xg + 0.5}] [expr {$y + 7.55}]
        rect pc [expr {$xg + 0.09}] [expr {$y + 7.1}] [expr {$xg + 0.41}] [expr {$y + 7.45}]
    }
    lassign [span $xm $side -4.67 3.37] g1 g2
    rect m1 $g1 [expr {$y + 7.05}] $g2 [expr {$y + 7.5}]
    lassign [span $xm $side -4.67 -4.27] g1 g2
    rect m2 $g1 -25.4 $g2 [expr {$y + 7.5}]
    rect via1 $g1 [expr {$y + 7.05}] $g2 [expr {$y + 7.5}]
}
pin vbn m2 -49.1 -26.0 49.1 -25.4

finish pl_input
quit -noprompt
