v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump: sink and feed mirrors 1:4 from IREF, source mirror 1:1 from PB, switches MSN and MSP, UP inverted by MIN and MIP} 0 -200 0 0 0.4 0.4 {}
T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSINK1
l=3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MSINK2
l=3u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=NS}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MSINKD1
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MSINKD2
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MSINKD3
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSINKD4
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MFEED1
l=3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MFEED2
l=3u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1140 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MFEEDD1
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MFEEDD2
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MFEEDD3
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MFEEDD4
l=3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 30 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MSOURCE1
l=4u
w=108u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 30 0 0 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1940 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MSOURCE2
l=4u
w=108u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 30 0 0 {name=l53 sig_type=std_logic lab=PS}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 -30 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MSOURCED1
l=4u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -30 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MSOURCED2
l=4u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 30 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MSOURCED3
l=4u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -30 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MSOURCED4
l=4u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 30 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 -30 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 0 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MSN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 -30 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2900 30 0 0 {name=l75 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2900 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=MSP
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3060 30 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3020 0 0 0 {name=l78 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 3060 -30 0 0 {name=l79 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3060 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 0 {name=l81 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 3180 0 0 0 {name=l82 sig_type=std_logic lab=UP}
C {lab_pin.sym} 3220 30 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 30 0 0 {name=l85 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 3340 0 0 0 {name=l86 sig_type=std_logic lab=UP}
C {lab_pin.sym} 3380 -30 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=IREF}
C {iopin.sym} -200 20 0 0 {name=p4 lab=UP}
C {iopin.sym} -200 60 0 0 {name=p5 lab=DN}
C {iopin.sym} -200 100 0 0 {name=p6 lab=OUT}
