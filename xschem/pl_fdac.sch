v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_fdac.sch: frequency DAC for the feedback path
------------------------------------------------------------} -1000 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -980 -1000 0 1 {name=p1 lab=vcc}
C {iopin.sym} -980 -980 0 1 {name=p2 lab=vss}
C {ipin.sym} -980 -960 0 0 {name=p3 lab=trim_f4}
C {ipin.sym} -980 -940 0 0 {name=p4 lab=trim_f3}
C {ipin.sym} -980 -920 0 0 {name=p5 lab=trim_f2}
C {ipin.sym} -980 -900 0 0 {name=p6 lab=trim_f1}
C {ipin.sym} -980 -880 0 0 {name=p7 lab=trim_f0}
C {ipin.sym} -980 -860 0 0 {name=p8 lab=vbn}
C {opin.sym} -980 -840 0 1 {name=p9 lab=ifp}
C {opin.sym} -980 -820 0 1 {name=p10 lab=ifn}
C {opin.sym} -980 -800 0 1 {name=p11 lab=itail}
T {unit cell   one sg13_lv_nmos w=1.13u l=1u on vbn, about 7.6 uA at tt
A group is a switch chain above an array of unit cells. The array range
is the group's weight, and each cell is its own instance.
law   I = (13 + n(segment) x trim_f[2:0] + 8 trim_f3 + 24 trim_f4
           + 16 trim_f3 trim_f4) cells, n = 1, 2, 3, 7 for segments 0 to 3
The segment LSBs follow the measured tune curve, which needs about
7% more current a code for even steps in fc.} -1000 -720 0 0 0.15 0.15 {}
T {------------------------------------------------------------
turn-around and mirrors
------------------------------------------------------------} -1000 -420 0 0 0.2 0.2 {}
T {PMOS turn-around, up to 0.9 mA} -1000 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -240 0 0 {name=MTP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -900 -270 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -940 -240 0 0 {name=l2 lab=dac}
C {lab_pin.sym} -900 -210 0 1 {name=l3 lab=dac}
C {lab_pin.sym} -900 -240 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -240 0 0 {name=MTP2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -270 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} -760 -240 0 0 {name=l6 lab=dac}
C {lab_pin.sym} -720 -210 0 1 {name=l7 lab=mir}
C {lab_pin.sym} -720 -240 0 1 {name=l8 lab=vcc}
T {follower mirror, 1:1 a side
The switched cells hang on dac, so n3 sees only one drain.} -1000 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -100 0 0 {name=MM1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 -130 0 1 {name=l9 lab=mir}
C {lab_pin.sym} -940 -100 0 0 {name=l10 lab=mir}
C {lab_pin.sym} -900 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -900 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -100 0 0 {name=MMP l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -130 0 1 {name=l13 lab=ifp}
C {lab_pin.sym} -760 -100 0 0 {name=l14 lab=mir}
C {lab_pin.sym} -720 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -720 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -100 0 0 {name=MMN l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -130 0 1 {name=l17 lab=ifn}
C {lab_pin.sym} -580 -100 0 0 {name=l18 lab=mir}
C {lab_pin.sym} -540 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -540 -100 0 1 {name=l20 lab=vss}
T {feedback tail, twice the follower current
plus a fixed 0.9 mA, kept low because its
collector noise reaches n1 directly} -1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 120 0 0 {name=MMT l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 90 0 1 {name=l21 lab=itail}
C {lab_pin.sym} -940 120 0 0 {name=l22 lab=mir}
C {lab_pin.sym} -900 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -900 120 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 120 0 0 {name=MTF l=0.5u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 90 0 1 {name=l25 lab=itail}
C {lab_pin.sym} -760 120 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -720 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -720 120 0 1 {name=l28 lab=vss}
T {0.9 mA, 18 sink units} -760 180 0 0 0.15 0.15 {}
T {------------------------------------------------------------
segmented cell groups on dac
------------------------------------------------------------} -400 -1120 0 0 0.2 0.2 {}
T {switches   w=2u l=0.13u a cell, 4 um at least, so each drops a few mV
at the slow corner with 1.08 V on the pin} -400 -1040 0 0 0.15 0.15 {}
T {fixed offset, one wide device
13 cells} -440 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -870 0 0 {name=MOFF l=1u w=14.69u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -900 0 1 {name=l29 lab=dac}
C {lab_pin.sym} -420 -870 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -380 -840 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -380 -870 0 1 {name=l32 lab=vss}
T {13 cells} -360 -830 0 0 0.15 0.15 {}
T {bit 0
1 cell} -180 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -870 0 0 {name=MSG0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -900 0 1 {name=l33 lab=dac}
C {lab_pin.sym} -160 -870 0 0 {name=l34 lab=trim_f0}
C {lab_pin.sym} -120 -840 0 1 {name=l35 lab=sg0}
C {lab_pin.sym} -120 -870 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -770 0 0 {name=MUG0 l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -800 0 1 {name=l37 lab=sg0}
C {lab_pin.sym} -160 -770 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -120 -740 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -120 -770 0 1 {name=l40 lab=vss}
T {bit 1
2 cells} 80 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -870 0 0 {name=MSG1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -900 0 1 {name=l41 lab=dac}
C {lab_pin.sym} 100 -870 0 0 {name=l42 lab=trim_f1}
C {lab_pin.sym} 140 -840 0 1 {name=l43 lab=sg1}
C {lab_pin.sym} 140 -870 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -770 0 0 {name=MUG1[1:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -800 0 1 {name=l45 lab=sg1}
C {lab_pin.sym} 100 -770 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 140 -740 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 140 -770 0 1 {name=l48 lab=vss}
T {bit 2
4 cells} 340 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -870 0 0 {name=MSG2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -900 0 1 {name=l49 lab=dac}
C {lab_pin.sym} 360 -870 0 0 {name=l50 lab=trim_f2}
C {lab_pin.sym} 400 -840 0 1 {name=l51 lab=sg2}
C {lab_pin.sym} 400 -870 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -770 0 0 {name=MUG2[3:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -800 0 1 {name=l53 lab=sg2}
C {lab_pin.sym} 360 -770 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 400 -740 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 400 -770 0 1 {name=l56 lab=vss}
T {bit 3, segment 1 start
8 cells} 600 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -870 0 0 {name=MSG3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -900 0 1 {name=l57 lab=dac}
C {lab_pin.sym} 620 -870 0 0 {name=l58 lab=trim_f3}
C {lab_pin.sym} 660 -840 0 1 {name=l59 lab=sg3}
C {lab_pin.sym} 660 -870 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -770 0 0 {name=MUG3[7:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -800 0 1 {name=l61 lab=sg3}
C {lab_pin.sym} 620 -770 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 660 -740 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 660 -770 0 1 {name=l64 lab=vss}
T {bit 4, segment 2 start
24 cells} 860 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -870 0 0 {name=MSG4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -900 0 1 {name=l65 lab=dac}
C {lab_pin.sym} 880 -870 0 0 {name=l66 lab=trim_f4}
C {lab_pin.sym} 920 -840 0 1 {name=l67 lab=sg4}
C {lab_pin.sym} 920 -870 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -770 0 0 {name=MUG4[23:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -800 0 1 {name=l69 lab=sg4}
C {lab_pin.sym} 880 -770 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 920 -740 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 -770 0 1 {name=l72 lab=vss}
T {segment 3 start
16 cells} 1120 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -870 0 0 {name=MSG34_0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 1 {name=l73 lab=dac}
C {lab_pin.sym} 1140 -870 0 0 {name=l74 lab=trim_f3}
C {lab_pin.sym} 1180 -840 0 1 {name=l75 lab=sg34_0}
C {lab_pin.sym} 1180 -870 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -770 0 0 {name=MSG34_1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -800 0 1 {name=l77 lab=sg34_0}
C {lab_pin.sym} 1140 -770 0 0 {name=l78 lab=trim_f4}
C {lab_pin.sym} 1180 -740 0 1 {name=l79 lab=sg34}
C {lab_pin.sym} 1180 -770 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -670 0 0 {name=MUG34[15:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -700 0 1 {name=l81 lab=sg34}
C {lab_pin.sym} 1140 -670 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1180 -640 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 -670 0 1 {name=l84 lab=vss}
T {bit 0 in segments 1 and 3
1 cell} 1380 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -870 0 0 {name=MSH0_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -900 0 1 {name=l85 lab=dac}
C {lab_pin.sym} 1400 -870 0 0 {name=l86 lab=trim_f0}
C {lab_pin.sym} 1440 -840 0 1 {name=l87 lab=sh0_0}
C {lab_pin.sym} 1440 -870 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -770 0 0 {name=MSH0_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -800 0 1 {name=l89 lab=sh0_0}
C {lab_pin.sym} 1400 -770 0 0 {name=l90 lab=trim_f3}
C {lab_pin.sym} 1440 -740 0 1 {name=l91 lab=sh0}
C {lab_pin.sym} 1440 -770 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -670 0 0 {name=MUH0 l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -700 0 1 {name=l93 lab=sh0}
C {lab_pin.sym} 1400 -670 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1440 -640 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1440 -670 0 1 {name=l96 lab=vss}
T {bit 1 in segments 1 and 3
2 cells} -440 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -170 0 0 {name=MSH1_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -200 0 1 {name=l97 lab=dac}
C {lab_pin.sym} -420 -170 0 0 {name=l98 lab=trim_f1}
C {lab_pin.sym} -380 -140 0 1 {name=l99 lab=sh1_0}
C {lab_pin.sym} -380 -170 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -70 0 0 {name=MSH1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -100 0 1 {name=l101 lab=sh1_0}
C {lab_pin.sym} -420 -70 0 0 {name=l102 lab=trim_f3}
C {lab_pin.sym} -380 -40 0 1 {name=l103 lab=sh1}
C {lab_pin.sym} -380 -70 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 30 0 0 {name=MUH1[1:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 0 0 1 {name=l105 lab=sh1}
C {lab_pin.sym} -420 30 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} -380 60 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -380 30 0 1 {name=l108 lab=vss}
T {bit 2 in segments 1 and 3
4 cells} -180 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -170 0 0 {name=MSH2_0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 1 {name=l109 lab=dac}
C {lab_pin.sym} -160 -170 0 0 {name=l110 lab=trim_f2}
C {lab_pin.sym} -120 -140 0 1 {name=l111 lab=sh2_0}
C {lab_pin.sym} -120 -170 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -70 0 0 {name=MSH2_1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 1 {name=l113 lab=sh2_0}
C {lab_pin.sym} -160 -70 0 0 {name=l114 lab=trim_f3}
C {lab_pin.sym} -120 -40 0 1 {name=l115 lab=sh2}
C {lab_pin.sym} -120 -70 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 30 0 0 {name=MUH2[3:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 1 {name=l117 lab=sh2}
C {lab_pin.sym} -160 30 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} -120 60 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -120 30 0 1 {name=l120 lab=vss}
T {bit 0 in segments 2 and 3
2 cells} 80 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -170 0 0 {name=MSK0_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -200 0 1 {name=l121 lab=dac}
C {lab_pin.sym} 100 -170 0 0 {name=l122 lab=trim_f0}
C {lab_pin.sym} 140 -140 0 1 {name=l123 lab=sk0_0}
C {lab_pin.sym} 140 -170 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -70 0 0 {name=MSK0_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -100 0 1 {name=l125 lab=sk0_0}
C {lab_pin.sym} 100 -70 0 0 {name=l126 lab=trim_f4}
C {lab_pin.sym} 140 -40 0 1 {name=l127 lab=sk0}
C {lab_pin.sym} 140 -70 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 30 0 0 {name=MUK0[1:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 1 {name=l129 lab=sk0}
C {lab_pin.sym} 100 30 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 140 60 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l132 lab=vss}
T {bit 1 in segments 2 and 3
4 cells} 340 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -170 0 0 {name=MSK1_0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 1 {name=l133 lab=dac}
C {lab_pin.sym} 360 -170 0 0 {name=l134 lab=trim_f1}
C {lab_pin.sym} 400 -140 0 1 {name=l135 lab=sk1_0}
C {lab_pin.sym} 400 -170 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -70 0 0 {name=MSK1_1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 1 {name=l137 lab=sk1_0}
C {lab_pin.sym} 360 -70 0 0 {name=l138 lab=trim_f4}
C {lab_pin.sym} 400 -40 0 1 {name=l139 lab=sk1}
C {lab_pin.sym} 400 -70 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 30 0 0 {name=MUK1[3:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 1 {name=l141 lab=sk1}
C {lab_pin.sym} 360 30 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 400 60 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l144 lab=vss}
T {bit 2 in segments 2 and 3
8 cells} 600 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -170 0 0 {name=MSK2_0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -200 0 1 {name=l145 lab=dac}
C {lab_pin.sym} 620 -170 0 0 {name=l146 lab=trim_f2}
C {lab_pin.sym} 660 -140 0 1 {name=l147 lab=sk2_0}
C {lab_pin.sym} 660 -170 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -70 0 0 {name=MSK2_1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -100 0 1 {name=l149 lab=sk2_0}
C {lab_pin.sym} 620 -70 0 0 {name=l150 lab=trim_f4}
C {lab_pin.sym} 660 -40 0 1 {name=l151 lab=sk2}
C {lab_pin.sym} 660 -70 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 30 0 0 {name=MUK2[7:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 1 {name=l153 lab=sk2}
C {lab_pin.sym} 620 30 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 660 60 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l156 lab=vss}
T {bit 0 in segment 3
3 cells} 860 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -170 0 0 {name=MSJ0_0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 1 {name=l157 lab=dac}
C {lab_pin.sym} 880 -170 0 0 {name=l158 lab=trim_f0}
C {lab_pin.sym} 920 -140 0 1 {name=l159 lab=sj0_0}
C {lab_pin.sym} 920 -170 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -70 0 0 {name=MSJ0_1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l161 lab=sj0_0}
C {lab_pin.sym} 880 -70 0 0 {name=l162 lab=trim_f3}
C {lab_pin.sym} 920 -40 0 1 {name=l163 lab=sj0_1}
C {lab_pin.sym} 920 -70 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 30 0 0 {name=MSJ0_2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l165 lab=sj0_1}
C {lab_pin.sym} 880 30 0 0 {name=l166 lab=trim_f4}
C {lab_pin.sym} 920 60 0 1 {name=l167 lab=sj0}
C {lab_pin.sym} 920 30 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 130 0 0 {name=MUJ0[2:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l169 lab=sj0}
C {lab_pin.sym} 880 130 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 920 160 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l172 lab=vss}
T {bit 1 in segment 3
6 cells} 1120 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -170 0 0 {name=MSJ1_0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 1 {name=l173 lab=dac}
C {lab_pin.sym} 1140 -170 0 0 {name=l174 lab=trim_f1}
C {lab_pin.sym} 1180 -140 0 1 {name=l175 lab=sj1_0}
C {lab_pin.sym} 1180 -170 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -70 0 0 {name=MSJ1_1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 1 {name=l177 lab=sj1_0}
C {lab_pin.sym} 1140 -70 0 0 {name=l178 lab=trim_f3}
C {lab_pin.sym} 1180 -40 0 1 {name=l179 lab=sj1_1}
C {lab_pin.sym} 1180 -70 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 30 0 0 {name=MSJ1_2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l181 lab=sj1_1}
C {lab_pin.sym} 1140 30 0 0 {name=l182 lab=trim_f4}
C {lab_pin.sym} 1180 60 0 1 {name=l183 lab=sj1}
C {lab_pin.sym} 1180 30 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 130 0 0 {name=MUJ1[5:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 1 {name=l185 lab=sj1}
C {lab_pin.sym} 1140 130 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 1180 160 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1180 130 0 1 {name=l188 lab=vss}
T {bit 2 in segment 3
12 cells} 1380 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -170 0 0 {name=MSJ2_0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -200 0 1 {name=l189 lab=dac}
C {lab_pin.sym} 1400 -170 0 0 {name=l190 lab=trim_f2}
C {lab_pin.sym} 1440 -140 0 1 {name=l191 lab=sj2_0}
C {lab_pin.sym} 1440 -170 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -70 0 0 {name=MSJ2_1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -100 0 1 {name=l193 lab=sj2_0}
C {lab_pin.sym} 1400 -70 0 0 {name=l194 lab=trim_f3}
C {lab_pin.sym} 1440 -40 0 1 {name=l195 lab=sj2_1}
C {lab_pin.sym} 1440 -70 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 30 0 0 {name=MSJ2_2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 0 0 1 {name=l197 lab=sj2_1}
C {lab_pin.sym} 1400 30 0 0 {name=l198 lab=trim_f4}
C {lab_pin.sym} 1440 60 0 1 {name=l199 lab=sj2}
C {lab_pin.sym} 1440 30 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 130 0 0 {name=MUJ2[11:0] l=1u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 100 0 1 {name=l201 lab=sj2}
C {lab_pin.sym} 1400 130 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 1440 160 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1440 130 0 1 {name=l204 lab=vss}
