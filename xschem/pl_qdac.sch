v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_qdac.sch: Q DAC giving the Q PMOS gate voltage
------------------------------------------------------------} -420 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -300 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=trim_q3}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=trim_q2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=trim_q1}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=trim_q0}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 -180 0 1 {name=p8 lab=vq}

T {fixed count} -420 -120 0 0 0.2 0.2 {}
C {code_shown.sym} -420 -80 0 0 {name=counts only_toplevel=false value=".param sink_cells = 31"}

T {------------------------------------------------------------
n2 replica and subtraction
------------------------------------------------------------} 0 -320 0 0 0.2 0.2 {}
T {n2 replica level, 0.27 V below vcc:
2.2 kohm carrying twice the sink at every code} 80 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 40 -160 0 0 {name=R1 w=0.5u l=156u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -190 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 40 -130 0 0 {name=l2 lab=vrep}

T {replica, two Q PMOS fingers} 360 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MR1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=vrep}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=vq}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vq}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vcc}
T {copy of the replica into vss} 620 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MR2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l7 lab=vrep}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vq}
C {lab_pin.sym} 680 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l10 lab=vcc}
T {DAC mirror 1:1. Low overdrive keeps ndac near 0.3 V, where the
DAC switches still conduct at slow. Long L keeps the copy
accurate while vq moves.} 880 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=MD1 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l11 lab=vrep}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=ndac}
C {lab_pin.sym} 940 30 0 1 {name=l13 lab=ndac}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=MD2 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=vrep}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=ndac}
C {lab_pin.sym} 1140 30 0 1 {name=l17 lab=vq}
C {lab_pin.sym} 1140 0 0 1 {name=l18 lab=vcc}

T {------------------------------------------------------------
fixed sink and DAC cells
------------------------------------------------------------} 0 120 0 0 0.2 0.2 {}
T {fixed sink, 15.5 LSB: lowers the loop gain at code 0,
where most 6.5 GHz trims at slow still stop} 100 210 0 0 0.15 0.15 {}
T {one long device, fingers
of w=1.2u l=5u as the cells} 100 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 0 {name=MK1 l=5u w='1.2u*sink_cells' ng='sink_cells' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 270 0 1 {name=l19 lab=vq}
C {lab_pin.sym} 0 300 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 40 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 40 330 0 1 {name=l22 lab=vss}

T {bit 0} 350 320 0 0 0.15 0.15 {}
C {xschem/pl_qdac_cell.sym} 400 460 0 0 {name=XQ0[0:0]}
C {lab_pin.sym} 400 400 0 1 {name=l41 lab=ndac}
C {lab_pin.sym} 350 440 0 0 {name=l42 lab=trim_q0}
C {lab_pin.sym} 350 480 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 400 520 0 1 {name=l44 lab=vss}
T {bit 1} 610 320 0 0 0.15 0.15 {}
C {xschem/pl_qdac_cell.sym} 660 460 0 0 {name=XQ1[1:0]}
C {lab_pin.sym} 660 400 0 1 {name=l45 lab=ndac}
C {lab_pin.sym} 610 440 0 0 {name=l46 lab=trim_q1}
C {lab_pin.sym} 610 480 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 660 520 0 1 {name=l48 lab=vss}
T {bit 2} 870 320 0 0 0.15 0.15 {}
C {xschem/pl_qdac_cell.sym} 920 460 0 0 {name=XQ2[3:0]}
C {lab_pin.sym} 920 400 0 1 {name=l49 lab=ndac}
C {lab_pin.sym} 870 440 0 0 {name=l50 lab=trim_q2}
C {lab_pin.sym} 870 480 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 920 520 0 1 {name=l52 lab=vss}
T {bit 3} 1130 320 0 0 0.15 0.15 {}
C {xschem/pl_qdac_cell.sym} 1180 460 0 0 {name=XQ3[7:0]}
C {lab_pin.sym} 1180 400 0 1 {name=l53 lab=ndac}
C {lab_pin.sym} 1130 440 0 0 {name=l54 lab=trim_q3}
C {lab_pin.sym} 1130 480 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 1180 520 0 1 {name=l56 lab=vss}

T {code 15 only} 1480 300 0 0 0.2 0.2 {}
T {shared chain, 4 um a finger} 1480 330 0 0 0.15 0.15 {}
T {Code 14 leaves three fingers in the replica, and code 15 alone
would leave one. Two extra cells behind all four switches in
series pull the mirror into triode at code 15, so vq rises near
vrep and the Q PMOS is off at every corner.} 1300 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 400 0 0 {name=MC3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l57 lab=ndac}
C {lab_pin.sym} 1400 400 0 0 {name=l58 lab=trim_q3}
C {lab_pin.sym} 1440 400 0 1 {name=l59 lab=vss}
N 1440 430 1440 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 480 0 0 {name=MC2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 480 0 0 {name=l60 lab=trim_q2}
C {lab_pin.sym} 1440 480 0 1 {name=l61 lab=vss}
N 1440 510 1440 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 560 0 0 {name=MC1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 560 0 0 {name=l62 lab=trim_q1}
C {lab_pin.sym} 1440 560 0 1 {name=l63 lab=vss}
N 1440 590 1440 620 {}
C {xschem/pl_qdac_cell.sym} 1440 680 0 0 {name=XE[1:0]}
C {lab_pin.sym} 1390 660 0 0 {name=l64 lab=trim_q0}
C {lab_pin.sym} 1390 700 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1440 740 0 1 {name=l66 lab=vss}
