* ---------------------------------------------------------------------------
* synthetic_ring.spice: fixed tank of known decay in place of pesto_loop
* ---------------------------------------------------------------------------
* Test input only. A linear transconductor drives a parallel tank at
* 7.50 GHz whose ring envelope falls as exp(-t/(2 R C)), 3 ns at 3333 ohm.
* The trim pins are left unconnected inside.

.subckt pesto_loop rf_inp rf_inn rf_outp rf_outn
+ trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 trim_q3 trim_q2 trim_q1 trim_q0 iref vcc vss

* input termination
rinp     rf_inp   vss      60
rinn     rf_inn   vss      60

* tank
gin      vss      tank     rf_inp   rf_inn   10m
ltank    tank     vss      1n
ctank    tank     vss      0.45p
rtank    tank     vss      3333

* 50 ohm output drivers
eoutp    drvp     vss      tank vss 0.5
eoutn    drvn     vss      tank vss -0.5
routp    drvp     rf_outp  50
routn    drvn     rf_outn  50

* supply and reference loads
rvcc     vcc      vss      1k
riref    iref     vss      10k
.ends pesto_loop
