* ------------------------------------------------------------
* pl_fixture.spice: test fixture around the pesto_loop macro
* ------------------------------------------------------------
* Expects .param fcode and qcode before the include.

.include spice/pl_core.spice
.include spice/pesto_loop.spice
.include benches/pl_sources.spice

xdut rf_inp rf_inn rf_outp rf_outn trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ trim_q3 trim_q2 trim_q1 trim_q0 iref vcc 0 pesto_loop

.include benches/pl_guess.spice
