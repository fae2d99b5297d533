* ------------------------------------------------------------
* pl_core.spice: recursive loop core with Q control
* ------------------------------------------------------------

.subckt pl_core vcc vss rf_inp rf_inn n2p n2n ifp ifn itail vcb vfb vbn vq

* input, summing and feedback pair
xinput vcc vss rf_inp rf_inn n1p n1n fbp fbn vcb vfb vbn itail pl_input

* second stage and feedback followers
xgain  vcc vss n1p n1n n2p n2n ifp ifn fbp fbn vbn pl_gain

* Q control
xqctl  vq n2p n2n vcc pl_qctl

* wire-load estimates
* Plain capacitors stand for routing until the cells are drawn and extracted.
cw_n1p  n1p  vss 8f
cw_n1n  n1n  vss 8f
cw_fbp  fbp  vss 6f
cw_fbn  fbn  vss 6f
cw_n2p  n2p  vss 10f
cw_n2n  n2n  vss 10f
cw_ifp  ifp  vss 15f
cw_ifn  ifn  vss 15f
cw_tail itail vss 15f

.ends pl_core
