v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_qdac.sch: Q DAC giving the Q PMOS gate voltage
------------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=trim_q3}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=trim_q2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=trim_q1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=trim_q0}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 80 0 1 {name=p8 lab=vq}
T {----------------------------------------
n2 replica and subtraction
----------------------------------------} 0 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 40 -60 0 0 {name=R1
w=0.5u
l=156u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -90 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 40 -30 0 1 {name=l2 lab=vrep}
T {n2 replica level, 0.25 V below vcc
2.2 kohm carrying 2 x 29 cells
at every code} -260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=vrep}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=vq}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vq}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vcc}
T {replica, two Q PMOS fingers
vq 0.15 V at code 0 (29 cells)} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=M2
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vrep}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vq}
C {lab_pin.sym} 780 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=vcc}
T {copy of the replica into vss
Replica, copy and mirror pair draw
twice the sink at every code.} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=M3
l=1u
w=100u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -30 0 1 {name=l11 lab=vrep}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=ndac}
C {lab_pin.sym} 1180 30 0 1 {name=l13 lab=ndac}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M4
l=1u
w=100u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l15 lab=vrep}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=ndac}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=vq}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=vcc}
T {DAC mirror 1:1, 100u/1u hv
Low overdrive keeps ndac near 0.3 V, where the
DAC switches still conduct at the slow corner.
Long L keeps the copy accurate while vq moves.} 1120 60 0 0 0.2 0.2 {}
T {----------------------------------------
fixed sink and DAC cells
----------------------------------------} 0 190 0 0 0.25 0.25 {}
T {Q cell   about 2.2 uA   ten w=2.7u l=0.5u in series on vbn
switch   w=1u l=0.13u per Q cell
Every weight is a number of Q cells, so the sink and the DAC
track exactly. The long stack raises the sink output resistance.} -560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 460 0 0 {name=M5
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 430 0 1 {name=l19 lab=vq}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 60 460 0 1 {name=l21 lab=vss}
N 60 490 60 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 540 0 0 {name=M6
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 540 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 60 540 0 1 {name=l23 lab=vss}
N 60 570 60 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 620 0 0 {name=M7
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 620 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 60 620 0 1 {name=l25 lab=vss}
N 60 650 60 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=M8
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 60 700 0 1 {name=l27 lab=vss}
N 60 730 60 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 780 0 0 {name=M9
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 780 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 60 780 0 1 {name=l29 lab=vss}
N 60 810 60 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 860 0 0 {name=M10
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 860 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 60 860 0 1 {name=l31 lab=vss}
N 60 890 60 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 940 0 0 {name=M11
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 940 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 60 940 0 1 {name=l33 lab=vss}
N 60 970 60 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1020 0 0 {name=M12
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1020 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 60 1020 0 1 {name=l35 lab=vss}
N 60 1050 60 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1100 0 0 {name=M13
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1100 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 60 1100 0 1 {name=l37 lab=vss}
N 60 1130 60 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1180 0 0 {name=M14
l=0.5u
w=2.7u
ng=1
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1180 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 60 1210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 60 1180 0 1 {name=l40 lab=vss}
T {fixed sink
29 cells, 14.5 LSB} -20 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=S1
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=ndac}
C {lab_pin.sym} 280 460 0 0 {name=l42 lab=trim_q0}
C {lab_pin.sym} 320 460 0 1 {name=l43 lab=vss}
N 320 490 320 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=M15
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 540 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 320 540 0 1 {name=l45 lab=vss}
N 320 570 320 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=M16
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 620 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 320 620 0 1 {name=l47 lab=vss}
N 320 650 320 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M17
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 700 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 320 700 0 1 {name=l49 lab=vss}
N 320 730 320 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M18
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 780 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 320 780 0 1 {name=l51 lab=vss}
N 320 810 320 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=M19
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 860 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 320 860 0 1 {name=l53 lab=vss}
N 320 890 320 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=M20
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 940 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 320 940 0 1 {name=l55 lab=vss}
N 320 970 320 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=M21
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1020 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 320 1020 0 1 {name=l57 lab=vss}
N 320 1050 320 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M22
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1100 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 320 1100 0 1 {name=l59 lab=vss}
N 320 1130 320 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=M23
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1180 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 320 1180 0 1 {name=l61 lab=vss}
N 320 1210 320 1230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=M24
l=0.5u
w=2.7u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1260 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 320 1290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 1260 0 1 {name=l64 lab=vss}
T {bit 0
2 cells} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 460 0 0 {name=S2
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 430 0 1 {name=l65 lab=ndac}
C {lab_pin.sym} 540 460 0 0 {name=l66 lab=trim_q1}
C {lab_pin.sym} 580 460 0 1 {name=l67 lab=vss}
N 580 490 580 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 540 0 0 {name=M25
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 540 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 580 540 0 1 {name=l69 lab=vss}
N 580 570 580 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=M26
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 620 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 580 620 0 1 {name=l71 lab=vss}
N 580 650 580 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=M27
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 700 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 580 700 0 1 {name=l73 lab=vss}
N 580 730 580 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 780 0 0 {name=M28
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 780 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 580 780 0 1 {name=l75 lab=vss}
N 580 810 580 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 860 0 0 {name=M29
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 860 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 580 860 0 1 {name=l77 lab=vss}
N 580 890 580 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 940 0 0 {name=M30
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 940 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 580 940 0 1 {name=l79 lab=vss}
N 580 970 580 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1020 0 0 {name=M31
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1020 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 580 1020 0 1 {name=l81 lab=vss}
N 580 1050 580 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=M32
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1100 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 580 1100 0 1 {name=l83 lab=vss}
N 580 1130 580 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1180 0 0 {name=M33
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1180 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 580 1180 0 1 {name=l85 lab=vss}
N 580 1210 580 1230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1260 0 0 {name=M34
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1260 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 580 1290 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 580 1260 0 1 {name=l88 lab=vss}
T {bit 1
4 cells} 500 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 460 0 0 {name=S3
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 430 0 1 {name=l89 lab=ndac}
C {lab_pin.sym} 800 460 0 0 {name=l90 lab=trim_q2}
C {lab_pin.sym} 840 460 0 1 {name=l91 lab=vss}
N 840 490 840 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 540 0 0 {name=M35
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 540 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 840 540 0 1 {name=l93 lab=vss}
N 840 570 840 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 620 0 0 {name=M36
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 620 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 840 620 0 1 {name=l95 lab=vss}
N 840 650 840 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 700 0 0 {name=M37
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 700 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 840 700 0 1 {name=l97 lab=vss}
N 840 730 840 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 780 0 0 {name=M38
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 780 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 840 780 0 1 {name=l99 lab=vss}
N 840 810 840 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 860 0 0 {name=M39
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 860 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 840 860 0 1 {name=l101 lab=vss}
N 840 890 840 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 940 0 0 {name=M40
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 940 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 840 940 0 1 {name=l103 lab=vss}
N 840 970 840 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1020 0 0 {name=M41
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1020 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 840 1020 0 1 {name=l105 lab=vss}
N 840 1050 840 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1100 0 0 {name=M42
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1100 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 840 1100 0 1 {name=l107 lab=vss}
N 840 1130 840 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1180 0 0 {name=M43
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1180 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 840 1180 0 1 {name=l109 lab=vss}
N 840 1210 840 1230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1260 0 0 {name=M44
l=0.5u
w=2.7u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1260 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 840 1290 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 840 1260 0 1 {name=l112 lab=vss}
T {bit 2
8 cells} 760 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 460 0 0 {name=S4
l=0.13u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 430 0 1 {name=l113 lab=ndac}
C {lab_pin.sym} 1060 460 0 0 {name=l114 lab=trim_q3}
C {lab_pin.sym} 1100 460 0 1 {name=l115 lab=vss}
N 1100 490 1100 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M45
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 540 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 1100 540 0 1 {name=l117 lab=vss}
N 1100 570 1100 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 620 0 0 {name=M46
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 620 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1100 620 0 1 {name=l119 lab=vss}
N 1100 650 1100 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 700 0 0 {name=M47
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 700 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1100 700 0 1 {name=l121 lab=vss}
N 1100 730 1100 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M48
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 780 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1100 780 0 1 {name=l123 lab=vss}
N 1100 810 1100 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 860 0 0 {name=M49
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 860 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 1100 860 0 1 {name=l125 lab=vss}
N 1100 890 1100 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 940 0 0 {name=M50
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 940 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1100 940 0 1 {name=l127 lab=vss}
N 1100 970 1100 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1020 0 0 {name=M51
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1020 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 1100 1020 0 1 {name=l129 lab=vss}
N 1100 1050 1100 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=M52
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1100 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1100 1100 0 1 {name=l131 lab=vss}
N 1100 1130 1100 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1180 0 0 {name=M53
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1180 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 1100 1180 0 1 {name=l133 lab=vss}
N 1100 1210 1100 1230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1260 0 0 {name=M54
l=0.5u
w=2.7u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1260 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 1100 1290 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1100 1260 0 1 {name=l136 lab=vss}
T {bit 3
16 cells} 1020 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 460 0 0 {name=S5
l=0.13u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 430 0 1 {name=l137 lab=ndac}
C {lab_pin.sym} 1320 460 0 0 {name=l138 lab=trim_q3}
C {lab_pin.sym} 1360 460 0 1 {name=l139 lab=vss}
N 1360 490 1360 510 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 540 0 0 {name=S6
l=0.13u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 540 0 0 {name=l140 lab=trim_q2}
C {lab_pin.sym} 1360 540 0 1 {name=l141 lab=vss}
N 1360 570 1360 590 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 620 0 0 {name=S7
l=0.13u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 620 0 0 {name=l142 lab=trim_q1}
C {lab_pin.sym} 1360 620 0 1 {name=l143 lab=vss}
N 1360 650 1360 670 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 700 0 0 {name=S8
l=0.13u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 700 0 0 {name=l144 lab=trim_q0}
C {lab_pin.sym} 1360 700 0 1 {name=l145 lab=vss}
N 1360 730 1360 750 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 780 0 0 {name=M55
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 780 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 1360 780 0 1 {name=l147 lab=vss}
N 1360 810 1360 830 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 860 0 0 {name=M56
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 860 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 1360 860 0 1 {name=l149 lab=vss}
N 1360 890 1360 910 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 940 0 0 {name=M57
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 940 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1360 940 0 1 {name=l151 lab=vss}
N 1360 970 1360 990 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1020 0 0 {name=M58
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1020 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 1360 1020 0 1 {name=l153 lab=vss}
N 1360 1050 1360 1070 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1100 0 0 {name=M59
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1100 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1360 1100 0 1 {name=l155 lab=vss}
N 1360 1130 1360 1150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1180 0 0 {name=M60
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1180 0 0 {name=l156 lab=vbn}
C {lab_pin.sym} 1360 1180 0 1 {name=l157 lab=vss}
N 1360 1210 1360 1230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1260 0 0 {name=M61
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1260 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 1360 1260 0 1 {name=l159 lab=vss}
N 1360 1290 1360 1310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1340 0 0 {name=M62
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1340 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 1360 1340 0 1 {name=l161 lab=vss}
N 1360 1370 1360 1390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1420 0 0 {name=M63
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1420 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 1360 1420 0 1 {name=l163 lab=vss}
N 1360 1450 1360 1470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1500 0 0 {name=M64
l=0.5u
w=2.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1500 0 0 {name=l164 lab=vbn}
C {lab_pin.sym} 1360 1530 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1360 1500 0 1 {name=l166 lab=vss}
T {code 15 only
4 cells} 1280 370 0 0 0.2 0.2 {}
T {Code 14 leaves one cell in the replica. Code 15 would leave minus one,
and vq would settle wherever the output resistances balance.
4 more cells behind all four switches in series (4u, four in a
row) pull the mirror into triode, so vq rises near vrep and the
Q PMOS is off at every corner.} 1480 500 0 0 0.2 0.2 {}
