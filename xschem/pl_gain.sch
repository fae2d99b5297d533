v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_gain.sch: second stage and tunable feedback followers
------------------------------------------------------------} -420 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -420 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=n1p}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=n1n}
C {iopin.sym} -400 -360 0 1 {name=p5 lab=n2p}
C {iopin.sym} -400 -340 0 1 {name=p6 lab=n2n}
C {iopin.sym} -400 -320 0 1 {name=p7 lab=n3p}
C {iopin.sym} -400 -300 0 1 {name=p8 lab=n3n}
C {iopin.sym} -400 -280 0 1 {name=p9 lab=fbp}
C {iopin.sym} -400 -260 0 1 {name=p10 lab=fbn}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=vbn}

T {------------------------------------------------------------
differential pair, 8 units a side
------------------------------------------------------------} -420 -160 0 0 0.2 0.2 {}
T {8 units at 0.375 mA each: re/8 small,
and the loop's signal current stays near a tenth of the bias} -200 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 -40 0 0 {name=QGP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -70 0 1 {name=l1 lab=n2n}
C {lab_pin.sym} -320 -40 0 0 {name=l2 lab=n1p}
C {lab_pin.sym} -280 -10 0 1 {name=l3 lab=gep[7:0]}
C {lab_pin.sym} -280 -40 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -40 0 0 {name=QGN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -70 0 1 {name=l5 lab=n2p}
C {lab_pin.sym} -120 -40 0 0 {name=l6 lab=n1n}
C {lab_pin.sym} -80 -10 0 1 {name=l7 lab=gen[7:0]}
C {lab_pin.sym} -80 -40 0 1 {name=l8 lab=vss}
T {36 ohm rppd a unit at the kit's shortest 0.5 um, 4.5 ohm a side:
degeneration of the load's material, so the gain is a ratio} 0 10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 40 0 0 {name=REP[7:0] w=5.35e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 10 0 0 {name=l37 lab=gep[7:0]}
C {lab_pin.sym} -300 70 0 0 {name=l38 lab=gtail}
C {sg13g2_pr/rppd.sym} -100 40 0 0 {name=REN[7:0] w=5.35e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 10 0 0 {name=l39 lab=gen[7:0]}
C {lab_pin.sym} -100 70 0 0 {name=l40 lab=gtail}
T {6 mA tail, 120 unit cells of 50 uA} -200 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 140 0 0 {name=MT l=0.5u w=600u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 110 0 1 {name=l9 lab=gtail}
C {lab_pin.sym} -220 140 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -180 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -180 140 0 1 {name=l12 lab=vss}

T {------------------------------------------------------------
loads R2 and n2 pole
------------------------------------------------------------} -420 180 0 0 0.2 0.2 {}
T {100 ohm rppd: 0.35 V drop at tt keeps the Q device's
shunt small, and rppd holds the n2 pole over temperature} -200 220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 280 0 0 {name=R2P w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 250 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} -300 310 0 0 {name=l14 lab=n2p}
C {sg13g2_pr/rppd.sym} -200 280 0 0 {name=R2N w=10e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 250 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} -200 310 0 0 {name=l16 lab=n2n}
T {n2 is the lowest fixed pole, so it carries the largest capacitor, less the drawn n2 wiring} -100 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 400 0 0 {name=CN2P w=19.6e-6 l=19.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -300 370 0 0 {name=l17 lab=n2p}
C {lab_pin.sym} -300 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 400 0 0 {name=CN2N w=19.6e-6 l=19.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -200 370 0 0 {name=l19 lab=n2n}
C {lab_pin.sym} -200 430 0 0 {name=l20 lab=vss}

T {------------------------------------------------------------
feedback followers and tuned pole n3
------------------------------------------------------------} 100 -160 0 0 0.2 0.2 {}
T {8 units: their base resistance noise reaches n1 through
the feedback pair, and re/8 widens the n3 range} 300 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -40 0 0 {name=QFFP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -70 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 180 -40 0 0 {name=l22 lab=n2p}
C {lab_pin.sym} 220 -10 0 1 {name=l23 lab=n3p}
C {lab_pin.sym} 220 -40 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -40 0 0 {name=QFFN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -70 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 380 -40 0 0 {name=l26 lab=n2n}
C {lab_pin.sym} 420 -10 0 1 {name=l27 lab=n3n}
C {lab_pin.sym} 420 -40 0 1 {name=l28 lab=vss}
T {C3: pole gm_f/C3 spans the tuning range as I_f moves 9:1, with the drawn n3 and fb wiring} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C3P w=8.95e-6 l=8.95e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 70 0 0 {name=l29 lab=n3p}
C {lab_pin.sym} 200 130 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C3N w=8.95e-6 l=8.95e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 70 0 0 {name=l31 lab=n3n}
C {lab_pin.sym} 400 130 0 0 {name=l32 lab=vss}
T {1 pF coupling: 20 ohm at 8 GHz against the 2 kohm base bias} 300 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=CCP w=25.8e-6 l=25.8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 210 0 0 {name=l33 lab=n3p}
C {lab_pin.sym} 200 270 0 0 {name=l34 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=CCN w=25.8e-6 l=25.8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 210 0 0 {name=l35 lab=n3n}
C {lab_pin.sym} 400 270 0 0 {name=l36 lab=fbn}
