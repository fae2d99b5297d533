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
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n2p}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=rf_outp}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 140 -230 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 100 -200 0 0 {name=l6 lab=n2p}
C {lab_pin.sym} 140 -170 0 1 {name=l7 lab=rf_outp}
C {lab_pin.sym} 140 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 -230 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 220 -200 0 0 {name=l10 lab=n2p}
C {lab_pin.sym} 260 -170 0 1 {name=l11 lab=rf_outp}
C {lab_pin.sym} 260 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -230 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 340 -200 0 0 {name=l14 lab=n2p}
C {lab_pin.sym} 380 -170 0 1 {name=l15 lab=rf_outp}
C {lab_pin.sym} 380 -200 0 1 {name=l16 lab=vss}
T {4 units at 0.75 mA each
low 1/gm, under the IKF knee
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
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 70 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} -20 100 0 0 {name=l24 lab=n2n}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=rf_outn}
C {lab_pin.sym} 20 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 100 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 140 70 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 100 100 0 0 {name=l28 lab=n2n}
C {lab_pin.sym} 140 130 0 1 {name=l29 lab=rf_outn}
C {lab_pin.sym} 140 100 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 100 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 70 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 220 100 0 0 {name=l32 lab=n2n}
C {lab_pin.sym} 260 130 0 1 {name=l33 lab=rf_outn}
C {lab_pin.sym} 260 100 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 100 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 70 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 340 100 0 0 {name=l36 lab=n2n}
C {lab_pin.sym} 380 130 0 1 {name=l37 lab=rf_outn}
C {lab_pin.sym} 380 100 0 1 {name=l38 lab=vss}
T {4 units at 0.75 mA each
low 1/gm, under the IKF knee} 480 60 0 0 0.2 0.2 {}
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
