v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail mirror, 1:11, with 1 dummy at each row end} 0 -200 0 0 0.4 0.4 {}
T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2
l=1u
w=352u
ng=44
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MD1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MD2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MD3
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD4
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
