* a whole extracted vco cut down for the start-up study: four pair fingers a side in the RF form, two of them
* with drain and source exchanged, a varactor finger, a tail finger, a buffer finger and a dummy on VSS
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
X1 TAIL IBIAS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=1.52e-12 ps=8.38e-06 pd=8.38e-06 pre_layout=0
X2 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1
X3 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X4 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X5 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X6 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X7 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X8 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X9 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X10 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X11 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X12 VSS VSS VSS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0
X13 TP VDD TN VSS inductor3 w=8e-06 s=2e-06 d=7e-05 nr_r=2 lfa=6.43e-12 lfb=6.43e-12
C1 TP TN 1e-15
.ends vco
