* fingers.spice: extracted-style netlist for the finger merge tests
.subckt pair a b g vdd vss
X0 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 a g b vdd sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 b g a vdd sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X5 b g a vdd sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X6 a vss b vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X7 a g b vss npn13g2 nx=1
X8 a g b vss npn13g2 nx=1
X9 a vss cap_cmim l=8.2u w=8.2u
Cw0 a b 3.5e-14
.ends
