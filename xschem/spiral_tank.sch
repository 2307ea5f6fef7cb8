v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank spiral, 2 turns, centre-tapped, w 8 um, s 2 um, 106 um across} 0 -200 0 0 0.4 0.4 {}
T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=LA}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=LB}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=LC}
C {iopin.sym} -200 20 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/inductor3.sym} 0 0 0 0 {name=L1
w=8u
s=2u
d=70u
nr_r=2
m=1
device=inductor3
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=LA}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=LC}
C {lab_pin.sym} 0 30 0 0 {name=l3 sig_type=std_logic lab=LB}
C {lab_pin.sym} 30 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
