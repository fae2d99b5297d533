* ------------------------------------------------------------
* pl_fixture.spice: test fixture around the pesto_loop macro
* ------------------------------------------------------------
* Expects .param fcode and qcode before the include.

.include spice/pl_core.spice
.include spice/pl_core_wires.spice
.include spice/pesto_loop.spice
.include benches/pl_codes.spice
.include benches/pl_sources.spice
.include benches/pl_dut.spice
.include benches/pl_guess.spice
