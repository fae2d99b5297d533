v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_bias.sch: sink gate and base bias voltages
------------------------------------------------------------} -200 -640 0 0 0.3 0.3 {}
C {iopin.sym} -200 -340 0 1 {name=p_vcc lab=vcc}
C {iopin.sym} -200 -300 0 1 {name=p_vss lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p_iref lab=iref}
C {opin.sym} -200 -220 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -200 -180 0 0 {name=p_vcb lab=vcb}
C {opin.sym} -200 -140 0 0 {name=p_vfb lab=vfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M2
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 140 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=vss}
T {two sink units at 100 uA
so one unit mirrors 50 uA} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 0 0 0 {name=R1
w=0.5u
l=10u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 260 30 0 1 {name=l10 lab=vbn}
T {16 mV at iref, keeps pad
capacitance off vbn} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=vss}
T {2 pF holds vbn against
sink drain kickback} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=R2
w=1u
l=209u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 0 -170 0 1 {name=l14 lab=vcb}
T {1.47 k ohm at 130 uA gives vcc - 0.19 V
like the R1 drop, rsil tracks R1} 20 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -140 0 0 {name=M3
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -170 0 1 {name=l15 lab=vcb}
C {lab_pin.sym} 160 -140 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 200 -110 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 200 -140 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M4
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=vcb}
C {lab_pin.sym} 280 -140 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 320 -110 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l22 lab=vss}
T {two units, 130 uA at 1.3 V Vds
keeps base current error small} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -140 0 0 {name=C2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l23 lab=vcb}
C {lab_pin.sym} 520 -110 0 1 {name=l24 lab=vss}
T {2 pF CB base ground} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -440 0 0 {name=R3
w=1u
l=209u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -470 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 0 -410 0 1 {name=l26 lab=vfb}
T {same replica as R2} 20 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -380 0 0 {name=M5
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -410 0 1 {name=l27 lab=vfb}
C {lab_pin.sym} 160 -380 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 200 -350 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 200 -380 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=M6
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -410 0 1 {name=l31 lab=vfb}
C {lab_pin.sym} 280 -380 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 320 -350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 -380 0 1 {name=l34 lab=vss}
T {two units, feedback pair
base current is larger} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -380 0 0 {name=C3
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l35 lab=vfb}
C {lab_pin.sym} 520 -350 0 1 {name=l36 lab=vss}
T {2 pF, own decoupling} 540 -340 0 0 0.2 0.2 {}
