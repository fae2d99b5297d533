v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_outbuf.sch: output emitter followers to 50 ohm
------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 1 {name=p_vcc lab=vcc}
C {iopin.sym} -200 -260 0 1 {name=p_vss lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p_n2p lab=n2p}
C {ipin.sym} -200 -180 0 0 {name=p_n2n lab=n2n}
C {opin.sym} -200 -140 0 0 {name=p_rf_outp lab=rf_outp}
C {opin.sym} -200 -100 0 0 {name=p_rf_outn lab=rf_outn}
C {ipin.sym} -200 -60 0 0 {name=p_vbn lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QP[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n2p}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=rf_outp}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {8 units at 0.375 mA each: 1/gm + re/8 near 12 ohm,
so the gain after the loop lets the trim run a lower Q
no series resistor: the output match is not
specified, and one here cost 3.3 dB after the loop} 480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1
l=0.5u
w=5u
ng=1
m=60
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l17 lab=rf_outp}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l20 lab=vss}
T {60 sink units, 3.0 mA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QN[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} -20 100 0 0 {name=l24 lab=n2n}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=rf_outn}
C {lab_pin.sym} 20 100 0 1 {name=l26 lab=vss}
T {8 units at 0.375 mA each} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2
l=0.5u
w=5u
ng=1
m=60
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l39 lab=rf_outn}
C {lab_pin.sym} -20 240 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l42 lab=vss}
T {60 sink units, 3.0 mA} 40 250 0 0 0.2 0.2 {}
