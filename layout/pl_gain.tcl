# ---------------------------------------------------------------------------
# pl_gain.tcl: layout of the second gain stage and its followers
# ---------------------------------------------------------------------------

source layout/draw.tcl
start pl_gain

# ---------------------------------------------------------------- floorplan
# Gain pair in ABBA groups about the centre with a dummy at each end,
# followers above it (P left, N right), capacitors over both rows. The n1
# and n2 pairs swap tracks at the centre, so both nets of a pair see the
# same stubs.

set pitch    6.3
set yf       8.0
set yr      -4.8
set xm     -26.55
set ym     -16.4
set n1lo    {-4.4 -3.8}
set n1hi    {-2.6 -2.0}
set n2lo    {2.3 2.9}
set n2hi    {4.8 5.4}
set vccbus  {10.3 11.5}
set tailbus {-6.15 -4.93}
set taprow  {-19.05 -18.15}
set pattern {p n n p p n n p p n n p p n n p}

# degeneration resistor: half width, and its upper contact above its origin
lassign [lindex [lsort -real -index 1 $dev(re,m1)] end] rx1 ry1 rx2 ry2
set rhalf [expr {($rx1 + $rx2) / 2}]

# x measured outward from the centre line on side s (-1 left, +1 right)
proc srect {layer s a1 y1 a2 y2} {
    set x1 [expr {$s * $a1}]
    set x2 [expr {$s * $a2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc spin {name layer s a1 y1 a2 y2} {
    set x1 [expr {$s * $a1}]
    set x2 [expr {$s * $a2}]
    pin $name $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# as srect, about a unit centred at x
proc urect {layer x s a1 y1 a2 y2} {
    set x1 [expr {$x + $s * $a1}]
    set x2 [expr {$x + $s * $a2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# The x net takes the lower track on the left and the upper one on the
# right, the y net the other two.
proc track {net xnet lo hi s} {
    if {($net eq $xnet) == ($s < 0)} { return $lo }
    return $hi
}

proc buses {xnet ynet lo hi reach} {
    lassign $lo l1 l2
    lassign $hi h1 h2
    pin  $xnet m3 -$reach $l1 -1.2 $l2
    rect m3 1.2 $h1 $reach $h2
    pin  $ynet m3 -$reach $h1 0.5 $h2
    rect m3 -0.5 $l1 $reach $l2
    rect m3 -0.5 $l1 0.5 $h2
    rect m4 -2.3 $l1 -1.3 $h2
    rect m4 -2.3 $h1 2.3 $h2
    rect via3 -2.2 [expr {$l1 + 0.1}] -1.4 [expr {$l2 - 0.1}]
    rect via3 1.4 [expr {$h1 + 0.1}] 2.2 [expr {$h2 - 0.1}]
}

# base strip of an npn at (x, y) to a Metal3 track
proc base {x y s band} {
    lassign $band b1 b2
    urect m1 $x $s 0.9 [expr {$y - 1.26}] 1.95 [expr {$y - 1.02}]
    urect m1 $x $s 1.25 [expr {$y - 1.8}] 1.95 [expr {$y - 1.02}]
    urect via1 $x $s 1.35 [expr {$y - 1.7}] 1.85 [expr {$y - 1.2}]
    set top [expr {max($y - 1.15, $b2)}]
    set bottom [expr {min($y - 1.75, $b1)}]
    urect m2 $x $s 1.3 $bottom 1.9 $top
    urect via2 $x $s 1.35 [expr {$b1 + 0.1}] 1.85 [expr {$b2 - 0.1}]
}

# ---------------------------------------------------------------- gain pair

buses n1n n1p $n1lo $n1hi 49.5
buses n2p n2n $n2lo $n2hi 51.8

set count(p) 0
set count(n) 0
for {set i 1} {$i <= 16} {incr i} {
    set x [expr {($i - 8.5) * $pitch}]
    set s [expr {$x < 0 ? -1 : 1}]
    set type [lindex $pattern [expr {$i - 1}]]
    set k $count($type)
    incr count($type)
    if {$type eq "p"} {
        set b n1p
        set c n2n
    } else {
        set b n1n
        set c n2p
    }
    place qg$type$k npn13G2 $x 0
    place rg$type$k re [expr {$x - $rhalf}] $yr

    # emitter to its resistor
    rect m2 [expr {$x - 0.4}] [expr {$yr + $ry1 - 0.05}] [expr {$x + 0.4}] -0.6
    rect via1 [expr {$x - 0.3}] [expr {$yr + $ry1}] [expr {$x + 0.3}] [expr {$yr + $ry2}]

    base $x 0 $s [track $b n1n $n1lo $n1hi $s]

    # collector up to n2
    lassign [track $c n2p $n2lo $n2hi $s] c1 c2
    rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 2.05
    rect via1 [expr {$x - 0.35}] 1.5 [expr {$x + 0.35}] 1.95
    rect m2 [expr {$x - 0.45}] 1.4 [expr {$x + 0.45}] $c2
    rect via2 [expr {$x - 0.35}] [expr {$c1 + 0.1}] [expr {$x + 0.35}] [expr {$c2 - 0.1}]
}

# tail end of the resistors
rect m1 -49.8 [lindex $tailbus 0] 49.8 [lindex $tailbus 1]

# dummies, every terminal to the substrate tap on the outer ring
foreach s {-1 1} {
    set x [expr {$s * 8.5 * $pitch}]
    place qd[expr {$s < 0 ? 0 : 1}] npn13G2 $x 0
    rect m1 [expr {$x - 0.975}] -1.26 [expr {$x + 0.975}] 1.25
    urect m1 $x $s 0.9 -0.5 3.75 0.5
    urect ptapc $x $s 2.75 -0.4 3.05 0.4
    urect via1 $x $s 3.3 -0.4 3.65 0.4
    urect m2 $x $s 3.2 [lindex $taprow 0] 3.75 0.5
    urect via1 $x $s 3.3 [expr {[lindex $taprow 0] + 0.1}] 3.65 [expr {[lindex $taprow 1] - 0.1}]
}

# ---------------------------------------------------------------- followers

foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$s * ($k + 0.5) * $pitch}]
        place qff$side$k npn13G2 $x $yf
        base $x $yf $s [track n2$side n2p $n2lo $n2hi $s]

        # collector up to vcc
        rect m1 [expr {$x - 0.925}] [expr {$yf + 1.01}] [expr {$x + 0.925}] [lindex $vccbus 1]
        rect via1 [expr {$x - 0.35}] [expr {[lindex $vccbus 0] + 0.15}] [expr {$x + 0.35}] [expr {[lindex $vccbus 1] - 0.15}]
    }

    # emitters joined on Metal2
    spin n3$side m2 $s [expr {0.5 * $pitch - 0.925}] [expr {$yf - 0.6}] [expr {7.5 * $pitch + 0.925}] [expr {$yf + 0.6}]
}

pin vcc m2 -55.8 [lindex $vccbus 0] 55.8 [lindex $vccbus 1]

# ---------------------------------------------------------------- loads

# Rotated a quarter turn, each load stands at the end of the follower row,
# its outer contact on vcc and its inner one dropping to the lower n2 track.
foreach s {-1 1} {
    place r2[expr {$s < 0 ? "p" : "n"}] rl [expr {$s < 0 ? -55.2 : 51.6}] 14.4 90
    srect m1 $s 55.23 [lindex $vccbus 0] 55.73 [lindex $vccbus 1]
    srect via1 $s 55.33 [expr {[lindex $vccbus 0] + 0.1}] 55.63 [expr {[lindex $vccbus 1] - 0.1}]
    srect m1 $s 51.07 4.5 51.57 5.5
    srect via1 $s 51.17 4.6 51.47 5.4
    srect m2 $s 51.04 [lindex $n2lo 0] 51.6 5.5
    srect via2 $s 51.14 [expr {[lindex $n2lo 0] + 0.1}] 51.5 [expr {[lindex $n2lo 1] - 0.1}]
}

# ---------------------------------------------------------------- tail

place mt mt $xm $ym

# source and drain strips, widened for Via1
set k 0
foreach strip [lsort -real -index 0 $dev(mt,m1)] {
    set x1 [expr {[lindex $strip 0] + $xm - 0.05}]
    set x2 [expr {[lindex $strip 2] + $xm + 0.05}]
    rect m1 $x1 $ym $x2 [expr {$ym + 10}]
    if {$k % 2 == 0} {
        rect via1 $x1 [expr {$ym + 0.5}] $x2 [expr {$ym + 4.5}]
    } else {
        rect via1 $x1 [expr {$ym + 5.5}] $x2 [expr {$ym + 9.5}]
    }
    incr k
}

# drain to gtail, source to the tap row
rect m2 -26.6 [expr {$ym + 5.4}] 26.6 [lindex $tailbus 1]
rect via1 -26.5 [expr {[lindex $tailbus 0] + 0.1}] 26.5 [expr {[lindex $tailbus 1] - 0.1}]
rect m2 -26.6 [lindex $taprow 0] 26.6 [expr {$ym + 4.6}]
rect via1 -26.5 [expr {[lindex $taprow 0] + 0.1}] 26.5 [expr {[lindex $taprow 1] - 0.1}]

# gate contacts and strap
foreach finger $dev(mt,poly) {
    set x1 [expr {[lindex $finger 0] + $xm}]
    set x2 [expr {[lindex $finger 2] + $xm}]
    rect poly $x1 [expr {$ym - 1.05}] $x2 [expr {$ym - 0.18}]
    rect pc [expr {$x1 + 0.1}] [expr {$ym - 0.95}] [expr {$x2 - 0.1}] [expr {$ym - 0.6}]
}
pin vbn m1 $xm [expr {$ym - 1.0}] [expr {-$xm}] [expr {$ym - 0.55}]

# substrate tap
rect ptap -57.2 [lindex $taprow 0] 57.2 [lindex $taprow 1]
rect ptapc -57.05 [expr {[lindex $taprow 0] + 0.1}] 57.05 [expr {[lindex $taprow 1] - 0.1}]
pin vss m1 -57.3 [lindex $taprow 0] 57.3 [lindex $taprow 1]

# ---------------------------------------------------------------- capacitors

# CN2 keeps its inner edge 4 um off the centre line, C3 its outer edge at
# 14.05 um under the CC join
set cn2_w [expr {[lindex $dev(cn2,bbox) 2] + [lindex $dev(cn2,bbox) 0]}]
set c3_w  [expr {[lindex $dev(c3,bbox) 2] + [lindex $dev(c3,bbox) 0]}]
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    place cn2$side cn2 [expr {$s < 0 ? -4.0 - $cn2_w : 4.0}] -8.5
    place cc$side cc [expr {$s < 0 ? -56.0 : 30.2}] -14.6
    place c3$side c3 [expr {$s < 0 ? -14.05 : 14.05 - $c3_w}] -20.0

    # CN2 top plate down to the lower n2 track
    set y [expr {([lindex $n2lo 0] + [lindex $n2lo 1]) / 2}]
    srect m6 $s 1.1 [expr {$y - 0.85}] 4.8 [expr {$y + 0.85}]
    srect m4 $s 1.3 [expr {$y - 0.5}] 2.3 [expr {$y + 0.5}]
    srect m3 $s 1.3 [expr {$y - 0.5}] 2.3 [expr {$y + 0.5}]
    foreach via {via5 via4 via3} {
        srect $via $s 1.4 [expr {$y - 0.4}] 2.2 [expr {$y + 0.4}]
    }

    # CC and C3 top plates down to the follower emitters
    srect m6 $s 27.0 [expr {$yf - 0.85}] 30.8 [expr {$yf + 0.85}]
    srect m5 $s 27.25 [expr {$yf - 0.45}] 28.15 [expr {$yf + 0.45}]
    srect m4 $s 27.2 [expr {$yf - 0.5}] 28.2 [expr {$yf + 0.5}]
    srect m3 $s 27.2 [expr {$yf - 0.5}] 28.2 [expr {$yf + 0.5}]
    foreach via {via5 via4 via3 via2} {
        srect $via $s 27.3 [expr {$yf - 0.4}] 28.1 [expr {$yf + 0.4}]
    }
    srect m6 $s 13.9 -14.0 30.8 -11.0

    # CN2 and C3 bottom plates to the tail's source plate
    srect m5 $s 5.0 -10.9 14.65 -9.0
    srect m4 $s 7.9 -16.1 10.1 -13.9
    srect m3 $s 7.9 -16.1 10.1 -13.9
    foreach via {via4 via3 via2} {
        srect $via $s 8.0 -16.0 10.0 -14.0
    }

    # CC bottom plate is the feedback port
    spin fb$side m5 $s 56.0 -1.0 57.2 1.0
}

finish pl_gain
quit -noprompt
