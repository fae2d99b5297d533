* ------------------------------------------------------------
* pl_core_wires.spice: wire-load estimates of pl_core
* ------------------------------------------------------------
* Plain capacitors stand for the links to blocks that are not drawn yet
* (n2 and the follower outputs to pl_outbuf, the feedback tail to
* pl_fdac). n1 and fb join only drawn cells, whose extraction holds their
* wiring. pl_core and the loop-gain bench both instantiate this
* subcircuit, so a value changed or removed here changes both.

.subckt pl_core_wires n1p n1n fbp fbn n2p n2n ifp ifn itail vss
cw_n2p  n2p   vss 10f
cw_n2n  n2n   vss 10f
cw_ifp  ifp   vss 15f
cw_ifn  ifn   vss 15f
cw_tail itail vss 15f
.ends pl_core_wires
