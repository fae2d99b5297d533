v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pl_qctl.sch: Q control PMOS across the second-stage outputs
------------------------------------------------------------} -160 -260 0 0 0.3 0.3 {}
T {triode resistor across n2, W sets the lowest Q with vq near 0
and its capacitance is part of the n2 pole} 80 -120 0 0 0.2 0.2 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=vq}
C {iopin.sym} -200 -20 0 1 {name=p2 lab=n2p}
C {iopin.sym} -200 20 0 1 {name=p3 lab=n2n}
C {iopin.sym} -200 60 0 1 {name=p4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=400u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n2p}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n2n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vq}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
