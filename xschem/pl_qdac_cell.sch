v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_qdac_cell.sch: Q DAC unit cell, one LSB
------------------------------------------------------------} -420 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -280 0 1 {name=p1 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 -220 0 1 {name=p4 lab=vss}
T {Two fingers of w=1.2u l=5u, the finger of the
fixed sink, so the sink and the DAC track.} -420 -160 0 0 0.15 0.15 {}

T {switch, 1 um a finger} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MS l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vss}
N 20 -170 20 -150 {}

T {sink, about 4.4 uA at tt} 100 -120 0 0 0.2 0.2 {}
T {One long device in place of a stack: a tenth of
the devices to simulate, and a high output resistance.} 100 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1 l=5u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l4 lab=vb}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=vss}
