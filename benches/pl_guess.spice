* ------------------------------------------------------------
* pl_guess.spice: operating-point guess for pesto_loop as xdut
* ------------------------------------------------------------

* operating-point guess
* Without it Newton starts from zero and the stepping methods can stall
* on some codes at fast.
.nodeset v(xdut.vbn)=0.42 v(xdut.vcb)={vdd-0.19} v(xdut.vfb)={vdd-0.19}
+ v(xdut.xcore.n1p)={vdd-0.25} v(xdut.xcore.n1n)={vdd-0.25}
+ v(xdut.n2p)={vdd-0.3} v(xdut.n2n)={vdd-0.3}
+ v(xdut.ifp)=0.45 v(xdut.ifn)=0.45 v(xdut.itail)=0.4
+ v(rf_inp)=0.45 v(rf_inn)=0.45
