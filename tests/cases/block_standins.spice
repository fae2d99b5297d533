* ---------------------------------------------------------------------------
* block_standins.spice: known networks in place of the drawn cells
* ---------------------------------------------------------------------------

* 50 ohm channel, 100 fF to ground a side, 20 fF across: load 140 fF
.subckt pl_qctl vq n2p n2n vcc
r1  n2p n2n 50
cp  n2p 0   100f
cn  n2n 0   100f
cpn n2p n2n 20f
.ends pl_qctl

* 75 ohm a side to ground: 150 ohm differential, S11 of 20*log10(0.2)
.subckt pl_input vcc vss rf_inp rf_inn n1p n1n fbp fbn vcb vfb vbn ftail
rp  rf_inp vss 75
rn  rf_inn vss 75
rn1p n1p vcc 1k
rn1n n1n vcc 1k
rft ftail vcc 100
.ends pl_input

* differential gain of 2 from n1 to n2, inverted: 6.02 dB at 180 degrees
.subckt pl_gain vcc vss n1p n1n n2p n2n n3p n3n fbp fbn vbn
ep  n2p mid n1n n1p 1
en  n2n mid n1p n1n 1
vm  mid vss 1.2
r3p n3p vcc 1k
r3n n3n vcc 1k
.ends pl_gain
