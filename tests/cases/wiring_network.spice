* a hand network in KLayout-PEX's form: a gate side G with two MIM nodes, and VTUNE between two fingers
.SUBCKT hand VT
X1 X1.d G.g X1.s VSS sg13_lv_nmos w=2e-06
+ l=1.3e-07
X2 X2.d H.g X2.s VSS sg13_lv_nmos w=2e-06 l=1.3e-07
R1 G.g G.pad 60
R2 G.pad G.m1 15
R3 G.m1 G.1.MIM 1
R4 G.m1 G.2.MIM 1
R5 X1.d VT 1
R6 X1.s VT 1
R7 X2.d VT 1
R8 X2.s VT 1
R9 H.g H.pad 60
R10 A B 3
.ENDS hand
