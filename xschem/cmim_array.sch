v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail shunt: 2 x 2 cap_cmim units of 18.2 x 18.2 um, top plates on TOP} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 150 -30 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 150 30 0 0 {name=l4 sig_type=std_logic lab=BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C4
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -30 0 0 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 450 30 0 0 {name=l8 sig_type=std_logic lab=BOTTOM}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=BOTTOM}
