* ---------------------------------------------------------------------------
* series_attenuator.spice: 50 ohm series stand-in for pesto_loop
* ---------------------------------------------------------------------------
* Test input only. Each side passes through 50 ohm from input to output,
* so between 50 ohm terminations S21 is 2/3 and S11 is 1/3, and with
* noiseless loads F = 1 + T / 290. The 1 Gohm shunts give the AC-coupled
* pins a DC path. The trim pins are left unconnected inside.

.subckt pesto_loop rf_inp rf_inn rf_outp rf_outn
+ trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 trim_q3 trim_q2 trim_q1 trim_q0 iref vcc vss

rserp    rf_inp   rf_outp  50
rsern    rf_inn   rf_outn  50
rdcp     rf_inp   vss      1g
rdcn     rf_inn   vss      1g
.ends pesto_loop
