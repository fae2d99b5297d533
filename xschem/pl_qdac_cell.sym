v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* pl_qdac_cell.sym: Q DAC unit cell
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=out dir=inout}
B 5 -52.5 -22.5 -47.5 -17.5 {name=en dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=vb dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {Q} -10 -12.5 0 0 0.3 0.3 {}
T {out} 4 -38 0 0 0.12 0.12 {}
T {en} -27 -26 0 0 0.12 0.12 {}
T {vb} -27 14 0 0 0.12 0.12 {}
T {vss} 4 26 0 0 0.12 0.12 {}
T {@name} 35 -35 0 0 0.18 0.18 {}
