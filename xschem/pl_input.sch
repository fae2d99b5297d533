v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_input.sch: common-base input and feedback summing stage
------------------------------------------------------------} -420 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -420 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 1 {name=p3 lab=rf_inp}
C {iopin.sym} -400 -380 0 1 {name=p4 lab=rf_inn}
C {iopin.sym} -400 -360 0 1 {name=p5 lab=n1p}
C {iopin.sym} -400 -340 0 1 {name=p6 lab=n1n}
C {iopin.sym} -400 -320 0 1 {name=p7 lab=fbp}
C {iopin.sym} -400 -300 0 1 {name=p8 lab=fbn}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vcb}
C {ipin.sym} -400 -260 0 0 {name=p10 lab=vfb}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 -220 0 1 {name=p12 lab=ftail}

T {------------------------------------------------------------
shared loads R1
------------------------------------------------------------} -420 -160 0 0 0.2 0.2 {}
T {150 ohm: with the feedback pair held to low G, gives
forward gain against loop gain, so S21 of 15 dB comes at Q near 7} -200 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -300 -80 0 0 {name=R1P w=2e-6 l=41.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -110 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -300 -50 0 0 {name=l2 lab=n1p}
C {sg13g2_pr/rsil.sym} -200 -80 0 0 {name=R1N w=2e-6 l=41.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -110 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} -200 -50 0 0 {name=l4 lab=n1n}
T {n1 pole near 2x the n2 pole: 6.3 um leaves room for the drawn
n1 wiring of the 16-unit array (about 68 fF a side). 5.2 um took
S21 at the 7.5 GHz bandwidth bound past 17 dB at fast} -100 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 20 0 0 {name=CN1P w=6.3e-6 l=6.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -300 -10 0 0 {name=l5 lab=n1p}
C {lab_pin.sym} -300 50 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 20 0 0 {name=CN1N w=6.3e-6 l=6.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -200 -10 0 0 {name=l7 lab=n1n}
C {lab_pin.sym} -200 50 0 0 {name=l8 lab=vss}

T {------------------------------------------------------------
common-base pair, 16 units a side
------------------------------------------------------------} -420 120 0 0 0.2 0.2 {}
T {16 units at 0.52 mA, four times the feedback units: 1/gm + re/16 near 50 ohm} -200 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 220 0 0 {name=QCBP[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 190 0 1 {name=l9 lab=n1p}
C {lab_pin.sym} -320 220 0 0 {name=l10 lab=vcb}
C {lab_pin.sym} -280 250 0 1 {name=l11 lab=rf_inp}
C {lab_pin.sym} -280 220 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 220 0 0 {name=QCBN[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 190 0 1 {name=l13 lab=n1n}
C {lab_pin.sym} -120 220 0 0 {name=l14 lab=vcb}
C {lab_pin.sym} -80 250 0 1 {name=l15 lab=rf_inn}
C {lab_pin.sym} -80 220 0 1 {name=l16 lab=vss}
T {0.52 mA sink, 10.4 unit cells of 50 uA} -200 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MSP l=0.5u w=52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l17 lab=rf_inp}
C {lab_pin.sym} -320 360 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -280 390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -280 360 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=MSN l=0.5u w=52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 330 0 1 {name=l21 lab=rf_inn}
C {lab_pin.sym} -120 360 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -80 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 360 0 1 {name=l24 lab=vss}

T {------------------------------------------------------------
feedback pair, 4 units a side
------------------------------------------------------------} 100 -160 0 0 0.2 0.2 {}
T {collector of the side driven from n3p lands on n1p, so
the loop is negative at DC and rings near 180 degrees} 300 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -60 0 0 {name=QFP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -90 0 1 {name=l25 lab=n1p}
C {lab_pin.sym} 180 -60 0 0 {name=l26 lab=fbp}
C {lab_pin.sym} 220 -30 0 1 {name=l27 lab=efp[3:0]}
C {lab_pin.sym} 220 -60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -60 0 0 {name=QFN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -90 0 1 {name=l29 lab=n1n}
C {lab_pin.sym} 380 -60 0 0 {name=l30 lab=fbn}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=efn[3:0]}
C {lab_pin.sym} 420 -60 0 1 {name=l32 lab=vss}
T {86 ohm a unit keeps G_fb at tt, which sets S21 at the
bandwidth bound. Four units halve the base resistance,
the largest noise source at fast} 300 20 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 200 60 0 0 {name=RDP[3:0] w=2e-6 l=23.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 30 0 0 {name=l33 lab=efp[3:0]}
C {lab_pin.sym} 200 90 0 0 {name=l34 lab=ftail}
C {sg13g2_pr/rsil.sym} 400 60 0 0 {name=RDN[3:0] w=2e-6 l=23.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 30 0 0 {name=l35 lab=efn[3:0]}
C {lab_pin.sym} 400 90 0 0 {name=l36 lab=ftail}
T {2 kohm base bias: high against the n3 drive through the 1 pF coupling} 300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RBP w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l37 lab=vfb}
C {lab_pin.sym} 200 230 0 0 {name=l38 lab=fbp}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RBN w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l39 lab=vfb}
C {lab_pin.sym} 400 230 0 0 {name=l40 lab=fbn}
