v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO: cross-coupled pair, centre-tapped tank, MOS varactors, filtered tail, open-drain buffers} 0 -200 0 0 0.4 0.4 {}
T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MBP
l=0.13u
w=6u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CBP
w=8u
l=8u
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 160 -30 0 0 {name=l5 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 160 30 0 0 {name=l6 sig_type=std_logic lab=TP}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RBP
w=0.5u
l=40u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=GBP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 0 0 0 {name=MBN
l=0.13u
w=6u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=GBN}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CBN
w=8u
l=8u
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=GBN}
C {lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=TN}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RBN
w=0.5u
l=40u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=GBN}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RBH
w=0.5u
l=30u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 30 0 0 {name=l18 sig_type=std_logic lab=VBUF}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RBL
w=0.5u
l=20u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 1120 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RVH
w=0.5u
l=25u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 30 0 0 {name=l22 sig_type=std_logic lab=VVAR}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RVL
w=0.5u
l=50u
b=0
m=1
body=VSS
model=rppd
spiceprefix=X
}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 1440 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 20 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -200 60 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -200 100 0 0 {name=p6 lab=OUTN}
C {xcp_pair.sym} 0 400 0 0 {name=xpair}
C {lab_pin.sym} 0 410 0 0 {name=l1001 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 430 0 0 {name=l1002 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 450 0 0 {name=l1003 sig_type=std_logic lab=CS}
C {lab_pin.sym} 0 470 0 0 {name=l1004 sig_type=std_logic lab=VSS}
C {spiral_tank.sym} 200 400 0 0 {name=xtank}
C {lab_pin.sym} 200 410 0 0 {name=l1005 sig_type=std_logic lab=TP}
C {lab_pin.sym} 200 430 0 0 {name=l1006 sig_type=std_logic lab=TN}
C {lab_pin.sym} 200 450 0 0 {name=l1007 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 470 0 0 {name=l1008 sig_type=std_logic lab=VSS}
C {varactor_coupled.sym} 400 400 0 0 {name=xvar}
C {lab_pin.sym} 400 410 0 0 {name=l1009 sig_type=std_logic lab=TP}
C {lab_pin.sym} 400 430 0 0 {name=l1010 sig_type=std_logic lab=TN}
C {lab_pin.sym} 400 450 0 0 {name=l1011 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 400 470 0 0 {name=l1012 sig_type=std_logic lab=VVAR}
C {lab_pin.sym} 400 490 0 0 {name=l1013 sig_type=std_logic lab=VSS}
C {mirror_n.sym} 600 400 0 0 {name=xmirror}
C {lab_pin.sym} 600 410 0 0 {name=l1014 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 430 0 0 {name=l1015 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 450 0 0 {name=l1016 sig_type=std_logic lab=VSS}
C {cmim_array.sym} 800 400 0 0 {name=xshunt}
C {lab_pin.sym} 800 410 0 0 {name=l1017 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 430 0 0 {name=l1018 sig_type=std_logic lab=VSS}
C {spiral_tail.sym} 1000 400 0 0 {name=xsource}
C {lab_pin.sym} 1000 410 0 0 {name=l1019 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1000 430 0 0 {name=l1020 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1000 450 0 0 {name=l1021 sig_type=std_logic lab=VSS}
