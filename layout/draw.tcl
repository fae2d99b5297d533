# ---------------------------------------------------------------------------
# draw.tcl: shared Magic procedures of the drawn blocks
# ---------------------------------------------------------------------------

# The kit's devices are read read-only, so that their layers reach the
# output intact. Coordinates in every script are um.
proc start {cell} {
    global dev
    set build build/layout/$cell
    source $build/devices.tcl
    gds readonly true
    gds rescale false
    foreach name [array names dev *,bbox] {
        gds read $build/[lindex [split $name ,] 0].gds
    }
    load $cell -silent
    snap internal
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# device origin at (x, y); orient is Magic's (0 90 180 270 h v 90h ...),
# about that origin
proc place {use name x y {orient 0}} {
    box position 0um 0um
    select clear
    if {$orient eq "0"} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
    identify $use
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc finish {cell} {
    select top cell
    property FIXED_BBOX {}
    file mkdir build/gds
    gds write build/gds/$cell.gds
}
