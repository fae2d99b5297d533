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
xwires n1p n1n fbp fbn n2p n2n ifp ifn itail vss pl_core_wires

.ends pl_core
