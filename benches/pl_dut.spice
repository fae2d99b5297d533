* ------------------------------------------------------------
* pl_dut.spice: pesto_loop as xdut in the shared fixture
* ------------------------------------------------------------

xdut rf_inp rf_inn rf_outp rf_outn trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ trim_q3 trim_q2 trim_q1 trim_q0 iref vcc 0 pesto_loop
