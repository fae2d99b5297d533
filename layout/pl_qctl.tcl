# ---------------------------------------------------------------------------
# pl_qctl.tcl: layout of the Q-control PMOS
# ---------------------------------------------------------------------------

source layout/draw.tcl
start pl_qctl

set pitch   0.83
set strips  81
set gates   80
set right   66.70

# device
# Even strips go to n2p and odd ones to n2n, so both sides see the same
# strip count and wire length.
place xm1 mq 0 0

# source and drain strips, widened for Via1
for {set k 0} {$k < $strips} {incr k} {
    set x [expr {0.07 + $k * $pitch}]
    rect m1 [expr {$x - 0.05}] 0 [expr {$x + 0.21}] 5.0
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.05}] 2.95 [expr {$x + 0.21}] 4.55
    } else {
        rect via1 [expr {$x - 0.05}] 0.45 [expr {$x + 0.21}] 2.05
    }
}

# drain and source buses
pin n2p m2 -0.2 2.85 [expr {$right + 0.2}] 4.65
pin n2n m2 -0.2 0.35 [expr {$right + 0.2}] 2.15

# gate contacts and strap
for {set k 0} {$k < $gates} {incr k} {
    set x [expr {0.34 + $k * $pitch}]
    rect poly $x 5.18 [expr {$x + 0.45}] 6.05
    rect pc [expr {$x + 0.07}] 5.6 [expr {$x + 0.38}] 5.95
}
pin vq m1 0.3 5.55 [expr {$right - 0.3}] 6.0

# well tap
rect nwell -0.62 -3.2 [expr {$right + 0.62}] 0
rect ntapc 0 -2.4 $right -1.4
pin vcc m1 0 -2.45 $right -1.35

finish pl_qctl
quit -noprompt
