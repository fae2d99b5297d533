v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_bias.sch: delta-VBE references, sink gates and base levels
------------------------------------------------------------} -420 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=vcc}
C {iopin.sym} -400 -420 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -360 0 0 {name=p5 lab=vbs}
C {opin.sym} -400 -340 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -320 0 0 {name=p7 lab=vbf}
C {opin.sym} -400 -300 0 0 {name=p8 lab=vcb}
C {opin.sym} -400 -280 0 0 {name=p9 lab=vfb}
T {A sink unit is sg13_lv_nmos w=5u l=0.5u. Every output is the gate
of diode-connected units carrying 50 uA each at tt.} -200 -440 0 0 0.15 0.15 {}

T {------------------------------------------------------------
iref mirror
------------------------------------------------------------} -420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN[1:0] l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {two units take iref,
50 uA each} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 240 0 0 0 {name=R1 w=0.5u l=10u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=vbn}
T {16 mV at iref, keeps
pad capacitance off vbn} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 480 30 0 1 {name=l8 lab=vss}
T {2 pF against sink
drain kickback} 420 50 0 0 0.15 0.15 {}

T {------------------------------------------------------------
rsil delta-VBE core and vbs
------------------------------------------------------------} -420 260 0 0 0.2 0.2 {}
T {I_s = VT ln 8 / RS, so I_s times any rsil resistor is a fixed multiple of VT} -200 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MS1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=pgs}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=pgs}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vcc}
T {diode on the 64-unit side;
wide and long for VSG near
0.55 V at slow and low CLM} -60 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MS2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 220 400 0 0 {name=l14 lab=pgs}
C {lab_pin.sym} 260 430 0 1 {name=l15 lab=nbs}
C {lab_pin.sym} 260 400 0 1 {name=l16 lab=vcc}
T {same current into
the 8-unit side} 180 450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=QS1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 370 0 1 {name=l17 lab=nbs}
C {lab_pin.sym} 460 400 0 0 {name=l18 lab=nbs}
C {lab_pin.sym} 500 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l20 lab=vss}
T {8 units, diode, set
the base line nbs} 420 450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QS8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 1 {name=l21 lab=pgs}
C {lab_pin.sym} 700 400 0 0 {name=l22 lab=nbs}
C {lab_pin.sym} 740 430 0 1 {name=l23 lab=ess}
C {lab_pin.sym} 740 400 0 1 {name=l24 lab=vss}
T {64 units at the same
current leave VT ln 8
across RS; 8 against 64
keep its mismatch near
2% (1 sigma)} 660 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 960 400 0 0 {name=RS w=1u l=330u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 1 {name=l25 lab=ess}
C {lab_pin.sym} 960 430 0 1 {name=l26 lab=vss}
T {2.3 kohm rsil like R1,
25 uA a side at tt} 900 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MS3[1:0] l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 1180 400 0 0 {name=l28 lab=pgs}
C {lab_pin.sym} 1220 430 0 1 {name=l29 lab=vbs}
C {lab_pin.sym} 1220 400 0 1 {name=l30 lab=vcc}
T {two copies give
50 uA to vbs} 1140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNS l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l31 lab=vbs}
C {lab_pin.sym} 1420 400 0 0 {name=l32 lab=vbs}
C {lab_pin.sym} 1460 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l34 lab=vss}
T {one sink unit,
diode} 1380 450 0 0 0.15 0.15 {}

T {------------------------------------------------------------
rppd delta-VBE core and vbp
------------------------------------------------------------} -420 660 0 0 0.2 0.2 {}
T {I_p = VT ln 8 / RP, so I_p times any rppd resistor is a fixed multiple of VT} -200 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=pgp}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=pgp}
C {lab_pin.sym} 20 800 0 1 {name=l38 lab=vcc}
T {diode on the
64-unit side} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 220 800 0 0 {name=l40 lab=pgp}
C {lab_pin.sym} 260 830 0 1 {name=l41 lab=nbp}
C {lab_pin.sym} 260 800 0 1 {name=l42 lab=vcc}
T {same current into
the 8-unit side} 180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=QP1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 770 0 1 {name=l43 lab=nbp}
C {lab_pin.sym} 460 800 0 0 {name=l44 lab=nbp}
C {lab_pin.sym} 500 830 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l46 lab=vss}
T {8 units, diode} 420 850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=QP8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 770 0 1 {name=l47 lab=pgp}
C {lab_pin.sym} 700 800 0 0 {name=l48 lab=nbp}
C {lab_pin.sym} 740 830 0 1 {name=l49 lab=esp}
C {lab_pin.sym} 740 800 0 1 {name=l50 lab=vss}
T {64 units, VT ln 8
across RP} 660 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=RP w=2u l=17.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 1 {name=l51 lab=esp}
C {lab_pin.sym} 960 830 0 1 {name=l52 lab=vss}
T {2.3 kohm rppd like R2,
25 uA a side at tt} 900 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP3[1:0] l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=pgp}
C {lab_pin.sym} 1220 830 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 1220 800 0 1 {name=l56 lab=vcc}
T {two copies give
50 uA to vbp} 1140 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNP l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 1420 800 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1460 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l60 lab=vss}
T {one sink unit,
diode} 1380 850 0 0 0.15 0.15 {}

T {------------------------------------------------------------
frequency DAC reference vbf
------------------------------------------------------------} -420 1060 0 0 0.2 0.2 {}
T {vbf = 25 uA x (MI2 count + MP4 count) / MNF count. The counts set the
blend of iref against the rppd current, half each here.} -200 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNI l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=ci}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
T {one vbn unit copies
half of iref} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MCI l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l65 lab=pgi}
C {lab_pin.sym} 220 1200 0 0 {name=l66 lab=nbs}
C {lab_pin.sym} 260 1230 0 1 {name=l67 lab=ci}
C {lab_pin.sym} 260 1200 0 1 {name=l68 lab=vss}
T {cascode on a VBE: MNI sits
near its diode's VDS, and
the copy ignores vcc} 180 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MI1[1:0] l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 460 1200 0 0 {name=l70 lab=pgi}
C {lab_pin.sym} 500 1230 0 1 {name=l71 lab=pgi}
C {lab_pin.sym} 500 1200 0 1 {name=l72 lab=vcc}
T {diode, two units
of 25 uA} 420 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MI2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 700 1200 0 0 {name=l74 lab=pgi}
C {lab_pin.sym} 740 1230 0 1 {name=l75 lab=vbf}
C {lab_pin.sym} 740 1200 0 1 {name=l76 lab=vcc}
T {iref share,
1 unit} 660 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP4 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 940 1200 0 0 {name=l78 lab=pgp}
C {lab_pin.sym} 980 1230 0 1 {name=l79 lab=vbf}
C {lab_pin.sym} 980 1200 0 1 {name=l80 lab=vcc}
T {rppd share,
1 unit} 900 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l81 lab=vbf}
C {lab_pin.sym} 1180 1200 0 0 {name=l82 lab=vbf}
C {lab_pin.sym} 1220 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l84 lab=vss}
T {one sink unit,
diode} 1140 1250 0 0 0.15 0.15 {}

T {------------------------------------------------------------
start-up
------------------------------------------------------------} -420 1460 0 0 0.2 0.2 {}
T {Both cores have a zero-current state. While vbs or vbp is low, su follows vcc
and a vbn unit pulls each mirror diode down, so the cores conduct from about
vcc = 0.8 V on. Once both outputs are up, su falls and the kick carries nothing.} -200 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MKS l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l85 lab=pgs}
C {lab_pin.sym} -20 1640 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 20 1670 0 1 {name=l87 lab=ks}
C {lab_pin.sym} 20 1640 0 1 {name=l88 lab=vss}
T {kick from iref,
50 uA at most} -60 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1640 0 0 {name=MWS l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1610 0 1 {name=l89 lab=ks}
C {lab_pin.sym} 220 1640 0 0 {name=l90 lab=su}
C {lab_pin.sym} 260 1670 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 260 1640 0 1 {name=l92 lab=vss}
T {switch} 180 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1640 0 0 {name=MKP l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1610 0 1 {name=l93 lab=pgp}
C {lab_pin.sym} 460 1640 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 500 1670 0 1 {name=l95 lab=kp}
C {lab_pin.sym} 500 1640 0 1 {name=l96 lab=vss}
T {kick from iref} 420 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1640 0 0 {name=MWP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1610 0 1 {name=l97 lab=kp}
C {lab_pin.sym} 700 1640 0 0 {name=l98 lab=su}
C {lab_pin.sym} 740 1670 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 740 1640 0 1 {name=l100 lab=vss}
T {switch} 660 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1640 0 0 {name=MPU l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1610 0 1 {name=l101 lab=vcc}
C {lab_pin.sym} 940 1640 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 980 1670 0 1 {name=l103 lab=su}
C {lab_pin.sym} 980 1640 0 1 {name=l104 lab=vcc}
T {always on, about
3 uA pull-up} 900 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1640 0 0 {name=MPD1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1610 0 1 {name=l105 lab=su}
C {lab_pin.sym} 1180 1640 0 0 {name=l106 lab=vbs}
C {lab_pin.sym} 1220 1670 0 1 {name=l107 lab=pd}
C {lab_pin.sym} 1220 1640 0 1 {name=l108 lab=vss}
T {su low only when
vbs is up} 1140 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1640 0 0 {name=MPD2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1610 0 1 {name=l109 lab=pd}
C {lab_pin.sym} 1420 1640 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1460 1670 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1460 1640 0 1 {name=l112 lab=vss}
T {and vbp is up} 1380 1690 0 0 0.15 0.15 {}

T {------------------------------------------------------------
R1 replica level vrep
------------------------------------------------------------} -420 1860 0 0 0.2 0.2 {}
T {vcc - vrep is the 64-unit branch current times 7.7 kohm rsil: 0.19 V at tt, 7.2 to 7.5 VT at every corner} -200 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 2000 0 0 {name=RR1 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l113 lab=vcc}
C {lab_pin.sym} 0 2030 0 1 {name=l114 lab=vrm}
T {3.9 kohm, upper half} -60 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 240 2000 0 0 {name=RR2 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1970 0 1 {name=l115 lab=vrm}
C {lab_pin.sym} 240 2030 0 1 {name=l116 lab=vrep}
T {lower half} 180 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 2000 0 0 {name=QR[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1970 0 1 {name=l117 lab=vrep}
C {lab_pin.sym} 460 2000 0 0 {name=l118 lab=nbs}
C {lab_pin.sym} 500 2030 0 1 {name=l119 lab=err}
C {lab_pin.sym} 500 2000 0 1 {name=l120 lab=vss}
T {copy of the 64-unit branch:
its collector ignores vcc} 420 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 720 2000 0 0 {name=RRE w=1u l=330u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1970 0 1 {name=l121 lab=err}
C {lab_pin.sym} 720 2030 0 1 {name=l122 lab=vss}
T {copy of RS} 660 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 2000 0 0 {name=C4 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 1970 0 1 {name=l123 lab=vrep}
C {lab_pin.sym} 960 2030 0 1 {name=l124 lab=vss}
T {2 pF: vrep rises with
vcb and vfb at power-up} 900 2050 0 0 0.15 0.15 {}

T {------------------------------------------------------------
vcb hold
------------------------------------------------------------} -420 2260 0 0 0.2 0.2 {}
T {RC1 and RC2 match RR1 and RR2. QCS sinks 25 uA less the CB base current, set
by the pair's difference current, so vcb stays at vrep (about 400 ohm seen from the load at tt).} -200 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 2400 0 0 {name=RC1 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 0 2430 0 1 {name=l126 lab=cm}
T {replica of RR1} -60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 240 2400 0 0 {name=RC2 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2370 0 1 {name=l127 lab=cm}
C {lab_pin.sym} 240 2430 0 1 {name=l128 lab=vcb}
T {replica of RR2} 180 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 2400 0 0 {name=QCA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 2370 0 1 {name=l129 lab=cwa}
C {lab_pin.sym} 460 2400 0 0 {name=l130 lab=vrep}
C {lab_pin.sym} 500 2430 0 1 {name=l131 lab=ce}
C {lab_pin.sym} 500 2400 0 1 {name=l132 lab=vss}
T {pair side on vrep,
4 units for offset} 420 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 2400 0 0 {name=QCB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 2370 0 1 {name=l133 lab=cwb}
C {lab_pin.sym} 700 2400 0 0 {name=l134 lab=vcb}
C {lab_pin.sym} 740 2430 0 1 {name=l135 lab=ce}
C {lab_pin.sym} 740 2400 0 1 {name=l136 lab=vss}
T {pair side on vcb} 660 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MCT l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l137 lab=ce}
C {lab_pin.sym} 940 2400 0 0 {name=l138 lab=vbs}
C {lab_pin.sym} 980 2430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 2400 0 1 {name=l140 lab=vss}
T {50 uA tail; gm
follows 1/rsil} 900 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MCWA[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l141 lab=vcc}
C {lab_pin.sym} 1180 2400 0 0 {name=l142 lab=cwa}
C {lab_pin.sym} 1220 2430 0 1 {name=l143 lab=cwa}
C {lab_pin.sym} 1220 2400 0 1 {name=l144 lab=vcc}
T {diode, small for a
fast node} 1140 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MCY[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l145 lab=vcc}
C {lab_pin.sym} 1420 2400 0 0 {name=l146 lab=cwa}
C {lab_pin.sym} 1460 2430 0 1 {name=l147 lab=cy}
C {lab_pin.sym} 1460 2400 0 1 {name=l148 lab=vcc}
T {QCA current, 1:1} 1380 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 2400 0 0 {name=QCY[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 2370 0 1 {name=l149 lab=cy}
C {lab_pin.sym} 1660 2400 0 0 {name=l150 lab=cy}
C {lab_pin.sym} 1700 2430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1700 2400 0 1 {name=l152 lab=vss}
T {diode, 2 units} 1620 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 2700 0 0 {name=QCX[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2670 0 1 {name=l153 lab=cx}
C {lab_pin.sym} -20 2700 0 0 {name=l154 lab=cy}
C {lab_pin.sym} 20 2730 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l156 lab=vss}
T {takes the QCA current
out of cx, 2 units} -60 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2700 0 0 {name=MCWB[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2670 0 1 {name=l157 lab=vcc}
C {lab_pin.sym} 220 2700 0 0 {name=l158 lab=cwb}
C {lab_pin.sym} 260 2730 0 1 {name=l159 lab=cwb}
C {lab_pin.sym} 260 2700 0 1 {name=l160 lab=vcc}
T {diode} 180 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2700 0 0 {name=MCX[2:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2670 0 1 {name=l161 lab=vcc}
C {lab_pin.sym} 460 2700 0 0 {name=l162 lab=cwb}
C {lab_pin.sym} 500 2730 0 1 {name=l163 lab=cx}
C {lab_pin.sym} 500 2700 0 1 {name=l164 lab=vcc}
T {QCB current x 1.5:
cx gets 12.5 uA at balance} 420 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 2700 0 0 {name=QCD[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 2670 0 1 {name=l165 lab=cx}
C {lab_pin.sym} 700 2700 0 0 {name=l166 lab=cx}
C {lab_pin.sym} 740 2730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 740 2700 0 1 {name=l168 lab=vss}
T {2 units, diode,
low-impedance node} 660 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 2700 0 0 {name=QCS[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 2670 0 1 {name=l169 lab=vcb}
C {lab_pin.sym} 940 2700 0 0 {name=l170 lab=cx}
C {lab_pin.sym} 980 2730 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 980 2700 0 1 {name=l172 lab=vss}
T {shunt, 4 units, 25 uA at
no load, above the base current} 900 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=C2 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 2670 0 1 {name=l173 lab=vcb}
C {lab_pin.sym} 1200 2730 0 1 {name=l174 lab=vss}
T {2 pF CB base ground,
dominant pole of the hold} 1140 2750 0 0 0.15 0.15 {}

T {------------------------------------------------------------
vfb hold
------------------------------------------------------------} -420 2960 0 0 0.2 0.2 {}
T {Same circuit as the vcb hold, for the feedback pair's base current.} -200 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 3100 0 0 {name=RF1 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 1 {name=l175 lab=vcc}
C {lab_pin.sym} 0 3130 0 1 {name=l176 lab=fm}
T {replica of RR1} -60 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 240 3100 0 0 {name=RF2 w=1u l=556u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 3070 0 1 {name=l177 lab=fm}
C {lab_pin.sym} 240 3130 0 1 {name=l178 lab=vfb}
T {replica of RR2} 180 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 3100 0 0 {name=QFA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 3070 0 1 {name=l179 lab=fwa}
C {lab_pin.sym} 460 3100 0 0 {name=l180 lab=vrep}
C {lab_pin.sym} 500 3130 0 1 {name=l181 lab=fe}
C {lab_pin.sym} 500 3100 0 1 {name=l182 lab=vss}
T {pair side on vrep} 420 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 3100 0 0 {name=QFB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 3070 0 1 {name=l183 lab=fwb}
C {lab_pin.sym} 700 3100 0 0 {name=l184 lab=vfb}
C {lab_pin.sym} 740 3130 0 1 {name=l185 lab=fe}
C {lab_pin.sym} 740 3100 0 1 {name=l186 lab=vss}
T {pair side on vfb} 660 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3100 0 0 {name=MFT l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3070 0 1 {name=l187 lab=fe}
C {lab_pin.sym} 940 3100 0 0 {name=l188 lab=vbs}
C {lab_pin.sym} 980 3130 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 980 3100 0 1 {name=l190 lab=vss}
T {50 uA tail} 900 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3100 0 0 {name=MFWA[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l191 lab=vcc}
C {lab_pin.sym} 1180 3100 0 0 {name=l192 lab=fwa}
C {lab_pin.sym} 1220 3130 0 1 {name=l193 lab=fwa}
C {lab_pin.sym} 1220 3100 0 1 {name=l194 lab=vcc}
T {diode} 1140 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3100 0 0 {name=MFY[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3070 0 1 {name=l195 lab=vcc}
C {lab_pin.sym} 1420 3100 0 0 {name=l196 lab=fwa}
C {lab_pin.sym} 1460 3130 0 1 {name=l197 lab=fy}
C {lab_pin.sym} 1460 3100 0 1 {name=l198 lab=vcc}
T {QFA current, 1:1} 1380 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 3100 0 0 {name=QFY[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 3070 0 1 {name=l199 lab=fy}
C {lab_pin.sym} 1660 3100 0 0 {name=l200 lab=fy}
C {lab_pin.sym} 1700 3130 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1700 3100 0 1 {name=l202 lab=vss}
T {diode} 1620 3150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 3400 0 0 {name=QFX[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3370 0 1 {name=l203 lab=fx}
C {lab_pin.sym} -20 3400 0 0 {name=l204 lab=fy}
C {lab_pin.sym} 20 3430 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l206 lab=vss}
T {takes the QFA current
out of fx} -60 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3400 0 0 {name=MFWB[1:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3370 0 1 {name=l207 lab=vcc}
C {lab_pin.sym} 220 3400 0 0 {name=l208 lab=fwb}
C {lab_pin.sym} 260 3430 0 1 {name=l209 lab=fwb}
C {lab_pin.sym} 260 3400 0 1 {name=l210 lab=vcc}
T {diode} 180 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3400 0 0 {name=MFX[2:0] l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3370 0 1 {name=l211 lab=vcc}
C {lab_pin.sym} 460 3400 0 0 {name=l212 lab=fwb}
C {lab_pin.sym} 500 3430 0 1 {name=l213 lab=fx}
C {lab_pin.sym} 500 3400 0 1 {name=l214 lab=vcc}
T {QFB current x 1.5} 420 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 3400 0 0 {name=QFD[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 3370 0 1 {name=l215 lab=fx}
C {lab_pin.sym} 700 3400 0 0 {name=l216 lab=fx}
C {lab_pin.sym} 740 3430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 740 3400 0 1 {name=l218 lab=vss}
T {diode} 660 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 3400 0 0 {name=QFS[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 3370 0 1 {name=l219 lab=vfb}
C {lab_pin.sym} 940 3400 0 0 {name=l220 lab=fx}
C {lab_pin.sym} 980 3430 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 980 3400 0 1 {name=l222 lab=vss}
T {shunt, 25 uA at no load, over
twice the largest base current} 900 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3400 0 0 {name=C3 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 3370 0 1 {name=l223 lab=vfb}
C {lab_pin.sym} 1200 3430 0 1 {name=l224 lab=vss}
T {2 pF, own decoupling} 1140 3450 0 0 0.15 0.15 {}
