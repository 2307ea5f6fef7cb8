v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor array, 80 um on each tank side, l 0.13 um, with 1 dummy at each row end} 0 -200 0 0 0.4 0.4 {}
T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MVP1
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 0 0 0 {name=MVP2
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=VP}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 0 0 0 {name=MVP3
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=VP}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 0 0 0 {name=MVP4
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=VP}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 0 0 0 {name=MVP5
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 0 0 0 {name=MVP6
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 0 0 0 {name=MVP7
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l25 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=VP}
C {lab_pin.sym} 980 30 0 0 {name=l27 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 0 0 0 {name=MVP8
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1140 30 0 0 {name=l31 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1140 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 0 0 0 {name=MVP9
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1300 30 0 0 {name=l35 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1440 0 0 0 {name=MVP10
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1460 30 0 0 {name=l39 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1460 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 0 0 0 {name=MVP11
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1620 30 0 0 {name=l43 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1760 0 0 0 {name=MVP12
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 0 {name=l45 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1780 30 0 0 {name=l47 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1920 0 0 0 {name=MVP13
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 0 {name=l49 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1940 30 0 0 {name=l51 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1940 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 0 0 0 {name=MVP14
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l53 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2060 0 0 0 {name=l54 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2100 30 0 0 {name=l55 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2100 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2240 0 0 0 {name=MVP15
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -30 0 0 {name=l57 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2220 0 0 0 {name=l58 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2260 30 0 0 {name=l59 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2260 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2400 0 0 0 {name=MVP16
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l61 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2420 30 0 0 {name=l63 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2420 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2560 0 0 0 {name=MVP17
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -30 0 0 {name=l65 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2540 0 0 0 {name=l66 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2580 30 0 0 {name=l67 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2580 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2720 0 0 0 {name=MVP18
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2740 -30 0 0 {name=l69 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2700 0 0 0 {name=l70 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2740 30 0 0 {name=l71 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2740 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2880 0 0 0 {name=MVP19
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 -30 0 0 {name=l73 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2860 0 0 0 {name=l74 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2900 30 0 0 {name=l75 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2900 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3040 0 0 0 {name=MVP20
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3060 -30 0 0 {name=l77 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3020 0 0 0 {name=l78 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3060 30 0 0 {name=l79 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3060 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3200 0 0 0 {name=MVP21
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 0 {name=l81 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3180 0 0 0 {name=l82 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3220 30 0 0 {name=l83 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3220 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3360 0 0 0 {name=MVP22
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -30 0 0 {name=l85 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3340 0 0 0 {name=l86 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3380 30 0 0 {name=l87 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3380 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3520 0 0 0 {name=MVP23
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3540 -30 0 0 {name=l89 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3500 0 0 0 {name=l90 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3540 30 0 0 {name=l91 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3540 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3680 0 0 0 {name=MVP24
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3700 -30 0 0 {name=l93 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3660 0 0 0 {name=l94 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3700 30 0 0 {name=l95 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3700 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3840 0 0 0 {name=MVP25
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3860 -30 0 0 {name=l97 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3820 0 0 0 {name=l98 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3860 30 0 0 {name=l99 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3860 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4000 0 0 0 {name=MVP26
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -30 0 0 {name=l101 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3980 0 0 0 {name=l102 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4020 30 0 0 {name=l103 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4020 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4160 0 0 0 {name=MVP27
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4180 -30 0 0 {name=l105 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4140 0 0 0 {name=l106 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4180 30 0 0 {name=l107 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4180 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4320 0 0 0 {name=MVP28
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4340 -30 0 0 {name=l109 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4300 0 0 0 {name=l110 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4340 30 0 0 {name=l111 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4340 0 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4480 0 0 0 {name=MVP29
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4500 -30 0 0 {name=l113 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4460 0 0 0 {name=l114 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4500 30 0 0 {name=l115 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4500 0 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4640 0 0 0 {name=MVP30
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4660 -30 0 0 {name=l117 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4620 0 0 0 {name=l118 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4660 30 0 0 {name=l119 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4660 0 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4800 0 0 0 {name=MVP31
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 -30 0 0 {name=l121 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4780 0 0 0 {name=l122 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4820 30 0 0 {name=l123 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4820 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4960 0 0 0 {name=MVP32
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4980 -30 0 0 {name=l125 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4940 0 0 0 {name=l126 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4980 30 0 0 {name=l127 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 4980 0 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5120 0 0 0 {name=MVP33
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5140 -30 0 0 {name=l129 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5100 0 0 0 {name=l130 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5140 30 0 0 {name=l131 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5140 0 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5280 0 0 0 {name=MVP34
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5300 -30 0 0 {name=l133 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5260 0 0 0 {name=l134 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5300 30 0 0 {name=l135 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5300 0 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5440 0 0 0 {name=MVP35
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5460 -30 0 0 {name=l137 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5420 0 0 0 {name=l138 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5460 30 0 0 {name=l139 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5460 0 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5600 0 0 0 {name=MVP36
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 -30 0 0 {name=l141 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5580 0 0 0 {name=l142 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5620 30 0 0 {name=l143 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5620 0 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5760 0 0 0 {name=MVP37
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5780 -30 0 0 {name=l145 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5740 0 0 0 {name=l146 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5780 30 0 0 {name=l147 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5780 0 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5920 0 0 0 {name=MVP38
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5940 -30 0 0 {name=l149 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5900 0 0 0 {name=l150 sig_type=std_logic lab=VP}
C {lab_pin.sym} 5940 30 0 0 {name=l151 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 5940 0 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6080 0 0 0 {name=MVP39
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6100 -30 0 0 {name=l153 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6060 0 0 0 {name=l154 sig_type=std_logic lab=VP}
C {lab_pin.sym} 6100 30 0 0 {name=l155 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6100 0 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6240 0 0 0 {name=MVP40
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6260 -30 0 0 {name=l157 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6220 0 0 0 {name=l158 sig_type=std_logic lab=VP}
C {lab_pin.sym} 6260 30 0 0 {name=l159 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6260 0 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6400 0 0 0 {name=MVN1
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6420 -30 0 0 {name=l161 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6380 0 0 0 {name=l162 sig_type=std_logic lab=VN}
C {lab_pin.sym} 6420 30 0 0 {name=l163 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6420 0 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6560 0 0 0 {name=MVN2
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6580 -30 0 0 {name=l165 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6540 0 0 0 {name=l166 sig_type=std_logic lab=VN}
C {lab_pin.sym} 6580 30 0 0 {name=l167 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6580 0 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6720 0 0 0 {name=MVN3
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6740 -30 0 0 {name=l169 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6700 0 0 0 {name=l170 sig_type=std_logic lab=VN}
C {lab_pin.sym} 6740 30 0 0 {name=l171 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6740 0 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6880 0 0 0 {name=MVN4
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6900 -30 0 0 {name=l173 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6860 0 0 0 {name=l174 sig_type=std_logic lab=VN}
C {lab_pin.sym} 6900 30 0 0 {name=l175 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 6900 0 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7040 0 0 0 {name=MVN5
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7060 -30 0 0 {name=l177 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7020 0 0 0 {name=l178 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7060 30 0 0 {name=l179 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7060 0 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7200 0 0 0 {name=MVN6
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7220 -30 0 0 {name=l181 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7180 0 0 0 {name=l182 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7220 30 0 0 {name=l183 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7220 0 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7360 0 0 0 {name=MVN7
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7380 -30 0 0 {name=l185 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7340 0 0 0 {name=l186 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7380 30 0 0 {name=l187 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7380 0 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7520 0 0 0 {name=MVN8
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7540 -30 0 0 {name=l189 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7500 0 0 0 {name=l190 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7540 30 0 0 {name=l191 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7540 0 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7680 0 0 0 {name=MVN9
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7700 -30 0 0 {name=l193 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7660 0 0 0 {name=l194 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7700 30 0 0 {name=l195 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7700 0 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7840 0 0 0 {name=MVN10
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7860 -30 0 0 {name=l197 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7820 0 0 0 {name=l198 sig_type=std_logic lab=VN}
C {lab_pin.sym} 7860 30 0 0 {name=l199 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7860 0 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8000 0 0 0 {name=MVN11
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8020 -30 0 0 {name=l201 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 7980 0 0 0 {name=l202 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8020 30 0 0 {name=l203 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8020 0 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8160 0 0 0 {name=MVN12
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8180 -30 0 0 {name=l205 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8140 0 0 0 {name=l206 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8180 30 0 0 {name=l207 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8180 0 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8320 0 0 0 {name=MVN13
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8340 -30 0 0 {name=l209 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8300 0 0 0 {name=l210 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8340 30 0 0 {name=l211 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8340 0 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8480 0 0 0 {name=MVN14
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8500 -30 0 0 {name=l213 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8460 0 0 0 {name=l214 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8500 30 0 0 {name=l215 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8500 0 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8640 0 0 0 {name=MVN15
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8660 -30 0 0 {name=l217 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8620 0 0 0 {name=l218 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8660 30 0 0 {name=l219 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8660 0 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8800 0 0 0 {name=MVN16
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8820 -30 0 0 {name=l221 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8780 0 0 0 {name=l222 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8820 30 0 0 {name=l223 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8820 0 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8960 0 0 0 {name=MVN17
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8980 -30 0 0 {name=l225 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8940 0 0 0 {name=l226 sig_type=std_logic lab=VN}
C {lab_pin.sym} 8980 30 0 0 {name=l227 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 8980 0 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9120 0 0 0 {name=MVN18
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9140 -30 0 0 {name=l229 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9100 0 0 0 {name=l230 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9140 30 0 0 {name=l231 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9140 0 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9280 0 0 0 {name=MVN19
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9300 -30 0 0 {name=l233 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9260 0 0 0 {name=l234 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9300 30 0 0 {name=l235 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9300 0 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9440 0 0 0 {name=MVN20
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9460 -30 0 0 {name=l237 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9420 0 0 0 {name=l238 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9460 30 0 0 {name=l239 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9460 0 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9600 0 0 0 {name=MVN21
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9620 -30 0 0 {name=l241 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9580 0 0 0 {name=l242 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9620 30 0 0 {name=l243 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9620 0 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9760 0 0 0 {name=MVN22
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9780 -30 0 0 {name=l245 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9740 0 0 0 {name=l246 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9780 30 0 0 {name=l247 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9780 0 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9920 0 0 0 {name=MVN23
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9940 -30 0 0 {name=l249 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9900 0 0 0 {name=l250 sig_type=std_logic lab=VN}
C {lab_pin.sym} 9940 30 0 0 {name=l251 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 9940 0 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10080 0 0 0 {name=MVN24
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10100 -30 0 0 {name=l253 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10060 0 0 0 {name=l254 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10100 30 0 0 {name=l255 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10100 0 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10240 0 0 0 {name=MVN25
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10260 -30 0 0 {name=l257 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10220 0 0 0 {name=l258 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10260 30 0 0 {name=l259 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10260 0 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10400 0 0 0 {name=MVN26
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10420 -30 0 0 {name=l261 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10380 0 0 0 {name=l262 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10420 30 0 0 {name=l263 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10420 0 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10560 0 0 0 {name=MVN27
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10580 -30 0 0 {name=l265 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10540 0 0 0 {name=l266 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10580 30 0 0 {name=l267 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10580 0 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10720 0 0 0 {name=MVN28
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10740 -30 0 0 {name=l269 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10700 0 0 0 {name=l270 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10740 30 0 0 {name=l271 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10740 0 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10880 0 0 0 {name=MVN29
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10900 -30 0 0 {name=l273 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10860 0 0 0 {name=l274 sig_type=std_logic lab=VN}
C {lab_pin.sym} 10900 30 0 0 {name=l275 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 10900 0 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11040 0 0 0 {name=MVN30
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11060 -30 0 0 {name=l277 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11020 0 0 0 {name=l278 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11060 30 0 0 {name=l279 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11060 0 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11200 0 0 0 {name=MVN31
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11220 -30 0 0 {name=l281 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11180 0 0 0 {name=l282 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11220 30 0 0 {name=l283 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11220 0 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11360 0 0 0 {name=MVN32
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11380 -30 0 0 {name=l285 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11340 0 0 0 {name=l286 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11380 30 0 0 {name=l287 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11380 0 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11520 0 0 0 {name=MVN33
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11540 -30 0 0 {name=l289 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11500 0 0 0 {name=l290 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11540 30 0 0 {name=l291 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11540 0 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11680 0 0 0 {name=MVN34
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11700 -30 0 0 {name=l293 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11660 0 0 0 {name=l294 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11700 30 0 0 {name=l295 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11700 0 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11840 0 0 0 {name=MVN35
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 11860 -30 0 0 {name=l297 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11820 0 0 0 {name=l298 sig_type=std_logic lab=VN}
C {lab_pin.sym} 11860 30 0 0 {name=l299 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11860 0 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12000 0 0 0 {name=MVN36
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12020 -30 0 0 {name=l301 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 11980 0 0 0 {name=l302 sig_type=std_logic lab=VN}
C {lab_pin.sym} 12020 30 0 0 {name=l303 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12020 0 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12160 0 0 0 {name=MVN37
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12180 -30 0 0 {name=l305 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12140 0 0 0 {name=l306 sig_type=std_logic lab=VN}
C {lab_pin.sym} 12180 30 0 0 {name=l307 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12180 0 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12320 0 0 0 {name=MVN38
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12340 -30 0 0 {name=l309 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12300 0 0 0 {name=l310 sig_type=std_logic lab=VN}
C {lab_pin.sym} 12340 30 0 0 {name=l311 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12340 0 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12480 0 0 0 {name=MVN39
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12500 -30 0 0 {name=l313 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12460 0 0 0 {name=l314 sig_type=std_logic lab=VN}
C {lab_pin.sym} 12500 30 0 0 {name=l315 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12500 0 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12640 0 0 0 {name=MVN40
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12660 -30 0 0 {name=l317 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12620 0 0 0 {name=l318 sig_type=std_logic lab=VN}
C {lab_pin.sym} 12660 30 0 0 {name=l319 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12660 0 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 12800 0 0 0 {name=MD1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12820 -30 0 0 {name=l321 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12780 0 0 0 {name=l322 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12820 30 0 0 {name=l323 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12820 0 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 12960 0 0 0 {name=MD2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12980 -30 0 0 {name=l325 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12940 0 0 0 {name=l326 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12980 30 0 0 {name=l327 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 12980 0 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13120 0 0 0 {name=MD3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13140 -30 0 0 {name=l329 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13100 0 0 0 {name=l330 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13140 30 0 0 {name=l331 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13140 0 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13280 0 0 0 {name=MD4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13300 -30 0 0 {name=l333 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13260 0 0 0 {name=l334 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13300 30 0 0 {name=l335 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13300 0 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13440 0 0 0 {name=MD5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13460 -30 0 0 {name=l337 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13420 0 0 0 {name=l338 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13460 30 0 0 {name=l339 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13460 0 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13600 0 0 0 {name=MD6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13620 -30 0 0 {name=l341 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13580 0 0 0 {name=l342 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13620 30 0 0 {name=l343 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13620 0 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13760 0 0 0 {name=MD7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13780 -30 0 0 {name=l345 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13740 0 0 0 {name=l346 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13780 30 0 0 {name=l347 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13780 0 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 13920 0 0 0 {name=MD8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13940 -30 0 0 {name=l349 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13900 0 0 0 {name=l350 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13940 30 0 0 {name=l351 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 13940 0 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VP}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VN}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 20 0 0 {name=p4 lab=VSS}
