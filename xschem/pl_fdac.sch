v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_fdac.sch: frequency DAC for the feedback path
------------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=trim_f4}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=trim_f3}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=trim_f2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=trim_f1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=trim_f0}
C {ipin.sym} -400 80 0 0 {name=p8 lab=vbn}
C {opin.sym} -400 120 0 1 {name=p9 lab=ifp}
C {opin.sym} -400 160 0 1 {name=p10 lab=ifn}
C {opin.sym} -400 200 0 1 {name=p11 lab=itail}
T {A cell   8.75 uA   five w=4.68u l=0.5u in series on vbn
B cell   23.2 uA   two w=4.83u l=0.5u in series on vbn
Series units hold the cell ratio to the vbn diode within 1.5% over corners,
where one narrow device drifts by 10%. The widths set the unit values and
m sets every weight, so a re-fit edits only w or m.} -400 340 0 0 0.2 0.2 {}
T {switch   w=5u l=0.13u per A cell, w=15u per B cell in each series pair
Switch width follows cell current, so every path drops under 20 mV
at the slow corner with the output at 0.45 V. Above about 0.5 V there
the switches saturate and act as cascodes.} -400 500 0 0 0.2 0.2 {}
T {----------------------------------------
follower sink, positive side
----------------------------------------} 340 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M1
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l1 lab=dacp}
C {lab_pin.sym} 380 -100 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 420 -100 0 1 {name=l3 lab=vss}
N 420 -70 420 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M2
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -20 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 420 -20 0 1 {name=l5 lab=vss}
N 420 10 420 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M3
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 60 0 1 {name=l7 lab=vss}
N 420 90 420 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M4
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 140 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 420 140 0 1 {name=l9 lab=vss}
N 420 170 420 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=M5
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 220 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 420 250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l12 lab=vss}
T {offset I0
9 A cells, 79 uA} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=S1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -130 0 1 {name=l13 lab=dacp}
C {lab_pin.sym} 620 -100 0 0 {name=l14 lab=trim_f0}
C {lab_pin.sym} 660 -100 0 1 {name=l15 lab=vss}
N 660 -70 660 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -20 0 0 {name=M6
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -20 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 660 -20 0 1 {name=l17 lab=vss}
N 660 10 660 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M7
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 660 60 0 1 {name=l19 lab=vss}
N 660 90 660 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 140 0 0 {name=M8
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 140 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 660 140 0 1 {name=l21 lab=vss}
N 660 170 660 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M9
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 660 220 0 1 {name=l23 lab=vss}
N 660 250 660 270 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M10
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 660 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l26 lab=vss}
T {bit 0 lower
1 A cell, 9 uA} 580 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=S2
l=0.13u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -130 0 1 {name=l27 lab=dacp}
C {lab_pin.sym} 860 -100 0 0 {name=l28 lab=trim_f1}
C {lab_pin.sym} 900 -100 0 1 {name=l29 lab=vss}
N 900 -70 900 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -20 0 0 {name=M11
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -20 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 900 -20 0 1 {name=l31 lab=vss}
N 900 10 900 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M12
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 60 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 900 60 0 1 {name=l33 lab=vss}
N 900 90 900 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 0 {name=M13
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 140 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 900 140 0 1 {name=l35 lab=vss}
N 900 170 900 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=M14
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 220 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 900 220 0 1 {name=l37 lab=vss}
N 900 250 900 270 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M15
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 900 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 900 300 0 1 {name=l40 lab=vss}
T {bit 1 lower
2 A cells, 18 uA} 820 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=S3
l=0.13u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -130 0 1 {name=l41 lab=dacp}
C {lab_pin.sym} 1100 -100 0 0 {name=l42 lab=trim_f2}
C {lab_pin.sym} 1140 -100 0 1 {name=l43 lab=vss}
N 1140 -70 1140 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -20 0 0 {name=M16
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -20 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1140 -20 0 1 {name=l45 lab=vss}
N 1140 10 1140 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=M17
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 60 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1140 60 0 1 {name=l47 lab=vss}
N 1140 90 1140 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 140 0 0 {name=M18
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 140 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1140 140 0 1 {name=l49 lab=vss}
N 1140 170 1140 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 220 0 0 {name=M19
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 220 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1140 220 0 1 {name=l51 lab=vss}
N 1140 250 1140 270 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=M20
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 300 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1140 330 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1140 300 0 1 {name=l54 lab=vss}
T {bit 2 lower
4 A cells, 35 uA} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -100 0 0 {name=S4
l=0.13u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -130 0 1 {name=l55 lab=dacp}
C {lab_pin.sym} 1340 -100 0 0 {name=l56 lab=trim_f3}
C {lab_pin.sym} 1380 -100 0 1 {name=l57 lab=vss}
N 1380 -70 1380 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -20 0 0 {name=M21
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -20 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1380 -20 0 1 {name=l59 lab=vss}
N 1380 10 1380 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 60 0 0 {name=M22
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 60 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1380 60 0 1 {name=l61 lab=vss}
N 1380 90 1380 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=M23
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 140 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1380 140 0 1 {name=l63 lab=vss}
N 1380 170 1380 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=M24
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 220 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1380 220 0 1 {name=l65 lab=vss}
N 1380 250 1380 270 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=M25
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 300 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1380 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 300 0 1 {name=l68 lab=vss}
T {bit 3 lower
8 A cells, 70 uA} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=S5
l=0.13u
w=5u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l69 lab=dacp}
C {lab_pin.sym} 1580 -100 0 0 {name=l70 lab=trim_f4}
C {lab_pin.sym} 1620 -100 0 1 {name=l71 lab=vss}
N 1620 -70 1620 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=M26
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -20 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1620 -20 0 1 {name=l73 lab=vss}
N 1620 10 1620 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=M27
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 60 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1620 60 0 1 {name=l75 lab=vss}
N 1620 90 1620 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=M28
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 140 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1620 140 0 1 {name=l77 lab=vss}
N 1620 170 1620 190 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M29
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 220 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1620 220 0 1 {name=l79 lab=vss}
N 1620 250 1620 270 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M30
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 300 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l82 lab=vss}
T {bit 4 step
18 A cells, 158 uA} 1540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -100 0 0 {name=S6
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1860 -130 0 1 {name=l83 lab=dacp}
C {lab_pin.sym} 1820 -100 0 0 {name=l84 lab=trim_f0}
C {lab_pin.sym} 1860 -100 0 1 {name=l85 lab=vss}
N 1860 -70 1860 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -20 0 0 {name=S7
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -20 0 0 {name=l86 lab=trim_f4}
C {lab_pin.sym} 1860 -20 0 1 {name=l87 lab=vss}
N 1860 10 1860 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 60 0 0 {name=M31
l=0.5u
w=4.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 60 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1860 60 0 1 {name=l89 lab=vss}
N 1860 90 1860 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 140 0 0 {name=M32
l=0.5u
w=4.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 140 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1860 170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1860 140 0 1 {name=l92 lab=vss}
T {bit 0 upper
1 B cell, 23 uA} 1780 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -100 0 0 {name=S8
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -130 0 1 {name=l93 lab=dacp}
C {lab_pin.sym} 2060 -100 0 0 {name=l94 lab=trim_f1}
C {lab_pin.sym} 2100 -100 0 1 {name=l95 lab=vss}
N 2100 -70 2100 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -20 0 0 {name=S9
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -20 0 0 {name=l96 lab=trim_f4}
C {lab_pin.sym} 2100 -20 0 1 {name=l97 lab=vss}
N 2100 10 2100 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 60 0 0 {name=M33
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 60 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 2100 60 0 1 {name=l99 lab=vss}
N 2100 90 2100 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 140 0 0 {name=M34
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 140 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 2100 170 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2100 140 0 1 {name=l102 lab=vss}
T {bit 1 upper
2 B cells, 46 uA} 2020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -100 0 0 {name=S10
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -130 0 1 {name=l103 lab=dacp}
C {lab_pin.sym} 2300 -100 0 0 {name=l104 lab=trim_f2}
C {lab_pin.sym} 2340 -100 0 1 {name=l105 lab=vss}
N 2340 -70 2340 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -20 0 0 {name=S11
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -20 0 0 {name=l106 lab=trim_f4}
C {lab_pin.sym} 2340 -20 0 1 {name=l107 lab=vss}
N 2340 10 2340 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 60 0 0 {name=M35
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 60 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2340 60 0 1 {name=l109 lab=vss}
N 2340 90 2340 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 140 0 0 {name=M36
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 140 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2340 170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2340 140 0 1 {name=l112 lab=vss}
T {bit 2 upper
4 B cells, 93 uA} 2260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -100 0 0 {name=S12
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -130 0 1 {name=l113 lab=dacp}
C {lab_pin.sym} 2540 -100 0 0 {name=l114 lab=trim_f3}
C {lab_pin.sym} 2580 -100 0 1 {name=l115 lab=vss}
N 2580 -70 2580 -50 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -20 0 0 {name=S13
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -20 0 0 {name=l116 lab=trim_f4}
C {lab_pin.sym} 2580 -20 0 1 {name=l117 lab=vss}
N 2580 10 2580 30 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 60 0 0 {name=M37
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 60 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 2580 60 0 1 {name=l119 lab=vss}
N 2580 90 2580 110 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 140 0 0 {name=M38
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 140 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 2580 170 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2580 140 0 1 {name=l122 lab=vss}
T {bit 3 upper
8 B cells, 186 uA} 2500 -210 0 0 0.2 0.2 {}
T {----------------------------------------
follower sink, negative side
----------------------------------------} 340 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M39
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=l123 lab=dacn}
C {lab_pin.sym} 380 1000 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 420 1000 0 1 {name=l125 lab=vss}
N 420 1030 420 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=M40
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1080 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 420 1080 0 1 {name=l127 lab=vss}
N 420 1110 420 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=M41
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1160 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 420 1160 0 1 {name=l129 lab=vss}
N 420 1190 420 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=M42
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1240 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 420 1240 0 1 {name=l131 lab=vss}
N 420 1270 420 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=M43
l=0.5u
w=4.68u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1320 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 420 1350 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 420 1320 0 1 {name=l134 lab=vss}
T {offset I0
9 A cells, 79 uA} 340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=S14
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 970 0 1 {name=l135 lab=dacn}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=trim_f0}
C {lab_pin.sym} 660 1000 0 1 {name=l137 lab=vss}
N 660 1030 660 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1080 0 0 {name=M44
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1080 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 660 1080 0 1 {name=l139 lab=vss}
N 660 1110 660 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1160 0 0 {name=M45
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1160 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 660 1160 0 1 {name=l141 lab=vss}
N 660 1190 660 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1240 0 0 {name=M46
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1240 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 660 1240 0 1 {name=l143 lab=vss}
N 660 1270 660 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=M47
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1320 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 660 1320 0 1 {name=l145 lab=vss}
N 660 1350 660 1370 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=M48
l=0.5u
w=4.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1400 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 660 1430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 660 1400 0 1 {name=l148 lab=vss}
T {bit 0 lower
1 A cell, 9 uA} 580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=S15
l=0.13u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 970 0 1 {name=l149 lab=dacn}
C {lab_pin.sym} 860 1000 0 0 {name=l150 lab=trim_f1}
C {lab_pin.sym} 900 1000 0 1 {name=l151 lab=vss}
N 900 1030 900 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1080 0 0 {name=M49
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1080 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 900 1080 0 1 {name=l153 lab=vss}
N 900 1110 900 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1160 0 0 {name=M50
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1160 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 900 1160 0 1 {name=l155 lab=vss}
N 900 1190 900 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1240 0 0 {name=M51
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1240 0 0 {name=l156 lab=vbn}
C {lab_pin.sym} 900 1240 0 1 {name=l157 lab=vss}
N 900 1270 900 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1320 0 0 {name=M52
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1320 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 900 1320 0 1 {name=l159 lab=vss}
N 900 1350 900 1370 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=M53
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1400 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 900 1430 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 900 1400 0 1 {name=l162 lab=vss}
T {bit 1 lower
2 A cells, 18 uA} 820 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=S16
l=0.13u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 970 0 1 {name=l163 lab=dacn}
C {lab_pin.sym} 1100 1000 0 0 {name=l164 lab=trim_f2}
C {lab_pin.sym} 1140 1000 0 1 {name=l165 lab=vss}
N 1140 1030 1140 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1080 0 0 {name=M54
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1080 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 1140 1080 0 1 {name=l167 lab=vss}
N 1140 1110 1140 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1160 0 0 {name=M55
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1160 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 1140 1160 0 1 {name=l169 lab=vss}
N 1140 1190 1140 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1240 0 0 {name=M56
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1240 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 1140 1240 0 1 {name=l171 lab=vss}
N 1140 1270 1140 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1320 0 0 {name=M57
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1320 0 0 {name=l172 lab=vbn}
C {lab_pin.sym} 1140 1320 0 1 {name=l173 lab=vss}
N 1140 1350 1140 1370 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1400 0 0 {name=M58
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1400 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 1140 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1140 1400 0 1 {name=l176 lab=vss}
T {bit 2 lower
4 A cells, 35 uA} 1060 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 0 {name=S17
l=0.13u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 970 0 1 {name=l177 lab=dacn}
C {lab_pin.sym} 1340 1000 0 0 {name=l178 lab=trim_f3}
C {lab_pin.sym} 1380 1000 0 1 {name=l179 lab=vss}
N 1380 1030 1380 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1080 0 0 {name=M59
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1080 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} 1380 1080 0 1 {name=l181 lab=vss}
N 1380 1110 1380 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1160 0 0 {name=M60
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1160 0 0 {name=l182 lab=vbn}
C {lab_pin.sym} 1380 1160 0 1 {name=l183 lab=vss}
N 1380 1190 1380 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1240 0 0 {name=M61
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1240 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 1380 1240 0 1 {name=l185 lab=vss}
N 1380 1270 1380 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1320 0 0 {name=M62
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1320 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 1380 1320 0 1 {name=l187 lab=vss}
N 1380 1350 1380 1370 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1400 0 0 {name=M63
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1400 0 0 {name=l188 lab=vbn}
C {lab_pin.sym} 1380 1430 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1380 1400 0 1 {name=l190 lab=vss}
T {bit 3 lower
8 A cells, 70 uA} 1300 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=S18
l=0.13u
w=5u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 1 {name=l191 lab=dacn}
C {lab_pin.sym} 1580 1000 0 0 {name=l192 lab=trim_f4}
C {lab_pin.sym} 1620 1000 0 1 {name=l193 lab=vss}
N 1620 1030 1620 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=M64
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1080 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 1620 1080 0 1 {name=l195 lab=vss}
N 1620 1110 1620 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1160 0 0 {name=M65
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1160 0 0 {name=l196 lab=vbn}
C {lab_pin.sym} 1620 1160 0 1 {name=l197 lab=vss}
N 1620 1190 1620 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1240 0 0 {name=M66
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1240 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 1620 1240 0 1 {name=l199 lab=vss}
N 1620 1270 1620 1290 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=M67
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1320 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 1620 1320 0 1 {name=l201 lab=vss}
N 1620 1350 1620 1370 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M68
l=0.5u
w=4.68u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1400 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 1620 1430 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l204 lab=vss}
T {bit 4 step
18 A cells, 158 uA} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1000 0 0 {name=S19
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1860 970 0 1 {name=l205 lab=dacn}
C {lab_pin.sym} 1820 1000 0 0 {name=l206 lab=trim_f0}
C {lab_pin.sym} 1860 1000 0 1 {name=l207 lab=vss}
N 1860 1030 1860 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1080 0 0 {name=S20
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1080 0 0 {name=l208 lab=trim_f4}
C {lab_pin.sym} 1860 1080 0 1 {name=l209 lab=vss}
N 1860 1110 1860 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1160 0 0 {name=M69
l=0.5u
w=4.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1160 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 1860 1160 0 1 {name=l211 lab=vss}
N 1860 1190 1860 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1240 0 0 {name=M70
l=0.5u
w=4.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1240 0 0 {name=l212 lab=vbn}
C {lab_pin.sym} 1860 1270 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1860 1240 0 1 {name=l214 lab=vss}
T {bit 0 upper
1 B cell, 23 uA} 1780 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=S21
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 970 0 1 {name=l215 lab=dacn}
C {lab_pin.sym} 2060 1000 0 0 {name=l216 lab=trim_f1}
C {lab_pin.sym} 2100 1000 0 1 {name=l217 lab=vss}
N 2100 1030 2100 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1080 0 0 {name=S22
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1080 0 0 {name=l218 lab=trim_f4}
C {lab_pin.sym} 2100 1080 0 1 {name=l219 lab=vss}
N 2100 1110 2100 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1160 0 0 {name=M71
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1160 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} 2100 1160 0 1 {name=l221 lab=vss}
N 2100 1190 2100 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1240 0 0 {name=M72
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1240 0 0 {name=l222 lab=vbn}
C {lab_pin.sym} 2100 1270 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2100 1240 0 1 {name=l224 lab=vss}
T {bit 1 upper
2 B cells, 46 uA} 2020 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1000 0 0 {name=S23
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2340 970 0 1 {name=l225 lab=dacn}
C {lab_pin.sym} 2300 1000 0 0 {name=l226 lab=trim_f2}
C {lab_pin.sym} 2340 1000 0 1 {name=l227 lab=vss}
N 2340 1030 2340 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1080 0 0 {name=S24
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 1080 0 0 {name=l228 lab=trim_f4}
C {lab_pin.sym} 2340 1080 0 1 {name=l229 lab=vss}
N 2340 1110 2340 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1160 0 0 {name=M73
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 1160 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 2340 1160 0 1 {name=l231 lab=vss}
N 2340 1190 2340 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1240 0 0 {name=M74
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 1240 0 0 {name=l232 lab=vbn}
C {lab_pin.sym} 2340 1270 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2340 1240 0 1 {name=l234 lab=vss}
T {bit 2 upper
4 B cells, 93 uA} 2260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1000 0 0 {name=S25
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 970 0 1 {name=l235 lab=dacn}
C {lab_pin.sym} 2540 1000 0 0 {name=l236 lab=trim_f3}
C {lab_pin.sym} 2580 1000 0 1 {name=l237 lab=vss}
N 2580 1030 2580 1050 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1080 0 0 {name=S26
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 1080 0 0 {name=l238 lab=trim_f4}
C {lab_pin.sym} 2580 1080 0 1 {name=l239 lab=vss}
N 2580 1110 2580 1130 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1160 0 0 {name=M75
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 1160 0 0 {name=l240 lab=vbn}
C {lab_pin.sym} 2580 1160 0 1 {name=l241 lab=vss}
N 2580 1190 2580 1210 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1240 0 0 {name=M76
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 1240 0 0 {name=l242 lab=vbn}
C {lab_pin.sym} 2580 1270 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2580 1240 0 1 {name=l244 lab=vss}
T {bit 3 upper
8 B cells, 186 uA} 2500 890 0 0 0.2 0.2 {}
T {mirrors onto n3
the switched cells added 0.14 to 0.42 pF at n3,
so n3 sees only the last drain} -260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=MP1
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 770 0 1 {name=l245 lab=vcc}
C {lab_pin.sym} -220 800 0 0 {name=l246 lab=dacp}
C {lab_pin.sym} -180 830 0 1 {name=l247 lab=dacp}
C {lab_pin.sym} -180 800 0 1 {name=l248 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 800 0 0 {name=MP2
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 770 0 1 {name=l249 lab=vcc}
C {lab_pin.sym} -80 800 0 0 {name=l250 lab=dacp}
C {lab_pin.sym} -40 830 0 1 {name=l251 lab=mirp}
C {lab_pin.sym} -40 800 0 1 {name=l252 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 800 0 0 {name=MM1
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 770 0 1 {name=l253 lab=mirp}
C {lab_pin.sym} 60 800 0 0 {name=l254 lab=mirp}
C {lab_pin.sym} 100 830 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 100 800 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MM2
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 770 0 1 {name=l257 lab=ifp}
C {lab_pin.sym} 200 800 0 0 {name=l258 lab=mirp}
C {lab_pin.sym} 240 830 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l260 lab=vss}
T {mirrors onto n3
the switched cells added 0.14 to 0.42 pF at n3,
so n3 sees only the last drain} -260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1100 0 0 {name=MP3
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 1070 0 1 {name=l261 lab=vcc}
C {lab_pin.sym} -220 1100 0 0 {name=l262 lab=dacn}
C {lab_pin.sym} -180 1130 0 1 {name=l263 lab=dacn}
C {lab_pin.sym} -180 1100 0 1 {name=l264 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1100 0 0 {name=MP4
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 1070 0 1 {name=l265 lab=vcc}
C {lab_pin.sym} -80 1100 0 0 {name=l266 lab=dacn}
C {lab_pin.sym} -40 1130 0 1 {name=l267 lab=mirn}
C {lab_pin.sym} -40 1100 0 1 {name=l268 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1100 0 0 {name=MM3
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 1070 0 1 {name=l269 lab=mirn}
C {lab_pin.sym} 60 1100 0 0 {name=l270 lab=mirn}
C {lab_pin.sym} 100 1130 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 100 1100 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=MM4
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 1070 0 1 {name=l273 lab=ifn}
C {lab_pin.sym} 200 1100 0 0 {name=l274 lab=mirn}
C {lab_pin.sym} 240 1130 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 240 1100 0 1 {name=l276 lab=vss}
T {----------------------------------------
feedback tail, twice each switched cell
----------------------------------------} 340 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M77
l=0.5u
w=4.83u
ng=1
m=57
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2070 0 1 {name=l277 lab=itail}
C {lab_pin.sym} 380 2100 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 420 2100 0 1 {name=l279 lab=vss}
N 420 2130 420 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2180 0 0 {name=M78
l=0.5u
w=4.83u
ng=1
m=57
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 2180 0 0 {name=l280 lab=vbn}
C {lab_pin.sym} 420 2210 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 420 2180 0 1 {name=l282 lab=vss}
T {fixed tail
57 B cells
1.3 mA at 0.4 V} 340 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=S27
l=0.13u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 2070 0 1 {name=l283 lab=itail}
C {lab_pin.sym} 620 2100 0 0 {name=l284 lab=trim_f0}
C {lab_pin.sym} 660 2100 0 1 {name=l285 lab=vss}
N 660 2130 660 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2180 0 0 {name=M79
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2180 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 660 2180 0 1 {name=l287 lab=vss}
N 660 2210 660 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2260 0 0 {name=M80
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2260 0 0 {name=l288 lab=vbn}
C {lab_pin.sym} 660 2260 0 1 {name=l289 lab=vss}
N 660 2290 660 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=M81
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2340 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 660 2340 0 1 {name=l291 lab=vss}
N 660 2370 660 2390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=M82
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2420 0 0 {name=l292 lab=vbn}
C {lab_pin.sym} 660 2420 0 1 {name=l293 lab=vss}
N 660 2450 660 2470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2500 0 0 {name=M83
l=0.5u
w=4.68u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2500 0 0 {name=l294 lab=vbn}
C {lab_pin.sym} 660 2530 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 660 2500 0 1 {name=l296 lab=vss}
T {bit 0 lower
2 A cells, 18 uA} 580 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=S28
l=0.13u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 2070 0 1 {name=l297 lab=itail}
C {lab_pin.sym} 860 2100 0 0 {name=l298 lab=trim_f1}
C {lab_pin.sym} 900 2100 0 1 {name=l299 lab=vss}
N 900 2130 900 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2180 0 0 {name=M84
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2180 0 0 {name=l300 lab=vbn}
C {lab_pin.sym} 900 2180 0 1 {name=l301 lab=vss}
N 900 2210 900 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2260 0 0 {name=M85
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2260 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 900 2260 0 1 {name=l303 lab=vss}
N 900 2290 900 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2340 0 0 {name=M86
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2340 0 0 {name=l304 lab=vbn}
C {lab_pin.sym} 900 2340 0 1 {name=l305 lab=vss}
N 900 2370 900 2390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2420 0 0 {name=M87
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2420 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 900 2420 0 1 {name=l307 lab=vss}
N 900 2450 900 2470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2500 0 0 {name=M88
l=0.5u
w=4.68u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2500 0 0 {name=l308 lab=vbn}
C {lab_pin.sym} 900 2530 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 900 2500 0 1 {name=l310 lab=vss}
T {bit 1 lower
4 A cells, 35 uA} 820 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2100 0 0 {name=S29
l=0.13u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 2070 0 1 {name=l311 lab=itail}
C {lab_pin.sym} 1100 2100 0 0 {name=l312 lab=trim_f2}
C {lab_pin.sym} 1140 2100 0 1 {name=l313 lab=vss}
N 1140 2130 1140 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2180 0 0 {name=M89
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2180 0 0 {name=l314 lab=vbn}
C {lab_pin.sym} 1140 2180 0 1 {name=l315 lab=vss}
N 1140 2210 1140 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2260 0 0 {name=M90
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2260 0 0 {name=l316 lab=vbn}
C {lab_pin.sym} 1140 2260 0 1 {name=l317 lab=vss}
N 1140 2290 1140 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2340 0 0 {name=M91
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2340 0 0 {name=l318 lab=vbn}
C {lab_pin.sym} 1140 2340 0 1 {name=l319 lab=vss}
N 1140 2370 1140 2390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2420 0 0 {name=M92
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2420 0 0 {name=l320 lab=vbn}
C {lab_pin.sym} 1140 2420 0 1 {name=l321 lab=vss}
N 1140 2450 1140 2470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2500 0 0 {name=M93
l=0.5u
w=4.68u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2500 0 0 {name=l322 lab=vbn}
C {lab_pin.sym} 1140 2530 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1140 2500 0 1 {name=l324 lab=vss}
T {bit 2 lower
8 A cells, 70 uA} 1060 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2100 0 0 {name=S30
l=0.13u
w=5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 2070 0 1 {name=l325 lab=itail}
C {lab_pin.sym} 1340 2100 0 0 {name=l326 lab=trim_f3}
C {lab_pin.sym} 1380 2100 0 1 {name=l327 lab=vss}
N 1380 2130 1380 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2180 0 0 {name=M94
l=0.5u
w=4.68u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 2180 0 0 {name=l328 lab=vbn}
C {lab_pin.sym} 1380 2180 0 1 {name=l329 lab=vss}
N 1380 2210 1380 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2260 0 0 {name=M95
l=0.5u
w=4.68u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 2260 0 0 {name=l330 lab=vbn}
C {lab_pin.sym} 1380 2260 0 1 {name=l331 lab=vss}
N 1380 2290 1380 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2340 0 0 {name=M96
l=0.5u
w=4.68u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 2340 0 0 {name=l332 lab=vbn}
C {lab_pin.sym} 1380 2340 0 1 {name=l333 lab=vss}
N 1380 2370 1380 2390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2420 0 0 {name=M97
l=0.5u
w=4.68u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 2420 0 0 {name=l334 lab=vbn}
C {lab_pin.sym} 1380 2420 0 1 {name=l335 lab=vss}
N 1380 2450 1380 2470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2500 0 0 {name=M98
l=0.5u
w=4.68u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 2500 0 0 {name=l336 lab=vbn}
C {lab_pin.sym} 1380 2530 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1380 2500 0 1 {name=l338 lab=vss}
T {bit 3 lower
16 A cells, 140 uA} 1300 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=S31
l=0.13u
w=5u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2070 0 1 {name=l339 lab=itail}
C {lab_pin.sym} 1580 2100 0 0 {name=l340 lab=trim_f4}
C {lab_pin.sym} 1620 2100 0 1 {name=l341 lab=vss}
N 1620 2130 1620 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=M99
l=0.5u
w=4.68u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2180 0 0 {name=l342 lab=vbn}
C {lab_pin.sym} 1620 2180 0 1 {name=l343 lab=vss}
N 1620 2210 1620 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2260 0 0 {name=M100
l=0.5u
w=4.68u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2260 0 0 {name=l344 lab=vbn}
C {lab_pin.sym} 1620 2260 0 1 {name=l345 lab=vss}
N 1620 2290 1620 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M101
l=0.5u
w=4.68u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2340 0 0 {name=l346 lab=vbn}
C {lab_pin.sym} 1620 2340 0 1 {name=l347 lab=vss}
N 1620 2370 1620 2390 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2420 0 0 {name=M102
l=0.5u
w=4.68u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2420 0 0 {name=l348 lab=vbn}
C {lab_pin.sym} 1620 2420 0 1 {name=l349 lab=vss}
N 1620 2450 1620 2470 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=M103
l=0.5u
w=4.68u
ng=1
m=36
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2500 0 0 {name=l350 lab=vbn}
C {lab_pin.sym} 1620 2530 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1620 2500 0 1 {name=l352 lab=vss}
T {bit 4 step
36 A cells, 315 uA} 1540 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2100 0 0 {name=S32
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1860 2070 0 1 {name=l353 lab=itail}
C {lab_pin.sym} 1820 2100 0 0 {name=l354 lab=trim_f0}
C {lab_pin.sym} 1860 2100 0 1 {name=l355 lab=vss}
N 1860 2130 1860 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2180 0 0 {name=S33
l=0.13u
w=15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2180 0 0 {name=l356 lab=trim_f4}
C {lab_pin.sym} 1860 2180 0 1 {name=l357 lab=vss}
N 1860 2210 1860 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2260 0 0 {name=M104
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2260 0 0 {name=l358 lab=vbn}
C {lab_pin.sym} 1860 2260 0 1 {name=l359 lab=vss}
N 1860 2290 1860 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2340 0 0 {name=M105
l=0.5u
w=4.83u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2340 0 0 {name=l360 lab=vbn}
C {lab_pin.sym} 1860 2370 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 1860 2340 0 1 {name=l362 lab=vss}
T {bit 0 upper
2 B cells, 46 uA} 1780 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2100 0 0 {name=S34
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 2070 0 1 {name=l363 lab=itail}
C {lab_pin.sym} 2060 2100 0 0 {name=l364 lab=trim_f1}
C {lab_pin.sym} 2100 2100 0 1 {name=l365 lab=vss}
N 2100 2130 2100 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2180 0 0 {name=S35
l=0.13u
w=15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 2180 0 0 {name=l366 lab=trim_f4}
C {lab_pin.sym} 2100 2180 0 1 {name=l367 lab=vss}
N 2100 2210 2100 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2260 0 0 {name=M106
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 2260 0 0 {name=l368 lab=vbn}
C {lab_pin.sym} 2100 2260 0 1 {name=l369 lab=vss}
N 2100 2290 2100 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2340 0 0 {name=M107
l=0.5u
w=4.83u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 2340 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 2100 2370 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2100 2340 0 1 {name=l372 lab=vss}
T {bit 1 upper
4 B cells, 93 uA} 2020 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2100 0 0 {name=S36
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2340 2070 0 1 {name=l373 lab=itail}
C {lab_pin.sym} 2300 2100 0 0 {name=l374 lab=trim_f2}
C {lab_pin.sym} 2340 2100 0 1 {name=l375 lab=vss}
N 2340 2130 2340 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2180 0 0 {name=S37
l=0.13u
w=15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 2180 0 0 {name=l376 lab=trim_f4}
C {lab_pin.sym} 2340 2180 0 1 {name=l377 lab=vss}
N 2340 2210 2340 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2260 0 0 {name=M108
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 2260 0 0 {name=l378 lab=vbn}
C {lab_pin.sym} 2340 2260 0 1 {name=l379 lab=vss}
N 2340 2290 2340 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2340 0 0 {name=M109
l=0.5u
w=4.83u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 2340 0 0 {name=l380 lab=vbn}
C {lab_pin.sym} 2340 2370 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 2340 2340 0 1 {name=l382 lab=vss}
T {bit 2 upper
8 B cells, 186 uA} 2260 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2100 0 0 {name=S38
l=0.13u
w=15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 2070 0 1 {name=l383 lab=itail}
C {lab_pin.sym} 2540 2100 0 0 {name=l384 lab=trim_f3}
C {lab_pin.sym} 2580 2100 0 1 {name=l385 lab=vss}
N 2580 2130 2580 2150 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2180 0 0 {name=S39
l=0.13u
w=15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 2180 0 0 {name=l386 lab=trim_f4}
C {lab_pin.sym} 2580 2180 0 1 {name=l387 lab=vss}
N 2580 2210 2580 2230 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2260 0 0 {name=M110
l=0.5u
w=4.83u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 2260 0 0 {name=l388 lab=vbn}
C {lab_pin.sym} 2580 2260 0 1 {name=l389 lab=vss}
N 2580 2290 2580 2310 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2340 0 0 {name=M111
l=0.5u
w=4.83u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 2340 0 0 {name=l390 lab=vbn}
C {lab_pin.sym} 2580 2370 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 2580 2340 0 1 {name=l392 lab=vss}
T {bit 3 upper
16 B cells, 371 uA} 2500 1990 0 0 0.2 0.2 {}
