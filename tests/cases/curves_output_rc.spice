* ---------------------------------------------------------------------------
* curves_output_rc.spice: RC output stand-in for pesto_loop
* ---------------------------------------------------------------------------
* Test input only. The input is matched with 50 ohm a side, and the output
* is 300 ohm across 0.2 pF between the pins, so S22 differs from S11 and
* from a plain resistor. The 1 Gohm shunts give the AC-coupled pins a DC
* path. The trim pins are left unconnected inside.

.subckt pesto_loop rf_inp rf_inn rf_outp rf_outn
+ trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 trim_q3 trim_q2 trim_q1 trim_q0 iref vcc vss

rinp     rf_inp   vss      50
rinn     rf_inn   vss      50
rout     rf_outp  rf_outn  300
cout     rf_outp  rf_outn  0.2p
rdcp     rf_outp  vss      1g
rdcn     rf_outn  vss      1g
.ends pesto_loop
