* ------------------------------------------------------------
* pesto_loop.spice: preselector macro top level
* ------------------------------------------------------------

.subckt pesto_loop rf_inp rf_inn rf_outp rf_outn
+ trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ trim_q3 trim_q2 trim_q1 trim_q0 iref vcc vss

* loop core
xcore   vcc vss rf_inp rf_inn n2p n2n ifp ifn itail vcb vfb vbn vq pl_core

* output followers
xoutbuf vcc vss n2p n2n rf_outp rf_outn vbn pl_outbuf

* frequency and Q DACs
xfdac   vcc vss trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vbn n2p n2n ifp ifn itail pl_fdac
xqdac   vcc vss trim_q3 trim_q2 trim_q1 trim_q0 vbn vq pl_qdac

* bias
xbias   vcc vss iref vbn vcb vfb pl_bias

* wire-load estimates
* Plain capacitors stand for routing until the blocks are drawn and extracted.
cw_vbn  vbn  vss 60f
cw_vcb  vcb  vss 10f
cw_vfb  vfb  vss 10f
cw_vq   vq   vss 10f
cw_outp rf_outp vss 15f
cw_outn rf_outn vss 15f
cw_inp  rf_inp  vss 15f
cw_inn  rf_inn  vss 15f

.ends pesto_loop
