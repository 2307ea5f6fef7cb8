* finger study case: the pair side whose gate is on TN as four fingers, X2 and X4 written source first and X4
* standing for two; the other side, a dummy and a varactor side of 38 fingers are on nets of their own
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
X1 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X2 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.33e-12 ps=3.88e-06 pd=7.76e-06 pre_layout=0 rfmode=1
X4 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=7e-13 ad=6e-13 ps=4e-06 pd=3.5e-06 pre_layout=0 rfmode=1 m=2
X5 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1 m=4
X6 VSS VSS VSS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06 pre_layout=0 m=4
X7 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.9e-13 ps=2.38e-06 pd=2.4e-06 pre_layout=0 rfmode=1 m=38
.ends vco
