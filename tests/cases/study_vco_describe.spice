* study case: the MOS devices of our extraction of the whole vco, with the tank spiral, a MIM and the wiring
* across the tank; xvar_GN's fingers are split over two lines
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
X1 VSS VSS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=2.72e-12 ad=1.52e-12 ps=1.668e-05 pd=8.38e-06 pre_layout=0 m=2
X2 TAIL IBIAS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=1.52e-12 ps=8.38e-06 pd=8.38e-06 pre_layout=0 m=22
X3 VSS IBIAS TAIL VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=1.52e-12 ps=8.38e-06 pd=8.38e-06 pre_layout=0 m=22
X14 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=1.52e-12 ps=8.38e-06 pd=8.38e-06 pre_layout=0 m=2
X15 VSS IBIAS IBIAS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=1.52e-12 ps=8.38e-06 pd=8.38e-06 pre_layout=0 m=2
X26 VSS VSS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06 as=1.52e-12 ad=2.72e-12 ps=8.38e-06 pd=1.668e-05 pre_layout=0 m=2
X53 VTUNE VTUNE VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0 m=4
X54 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38
X73 VTUNE VTUNE VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06 pre_layout=0 m=4
X74 VSS VSS VSS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06 pre_layout=0 m=4
X76 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X77 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X78 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X79 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X80 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X81 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X82 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X83 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X85 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=30
X86 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=8
X107 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=5.1e-13 ad=2.85e-13 ps=3.68e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X108 VSS GBP OUTP VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X109 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X110 VSS GBP OUTP VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=5.1e-13 ps=1.88e-06 pd=3.68e-06 pre_layout=0 rfmode=1
X153 OUTN GBN VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=5.1e-13 ad=2.85e-13 ps=3.68e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X154 VSS GBN OUTN VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X155 OUTN GBN VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X156 VSS GBN OUTN VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=5.1e-13 ps=1.88e-06 pd=3.68e-06 pre_layout=0 rfmode=1
X166 TP VDD TN VSS inductor3 w=8e-06 s=2e-06 d=7e-05 nr_r=2 lfa=6.43e-12 lfb=6.43e-12
X172 xvar_GP TP cap_cmim w=28u l=28u
C78 TP TN 4.26309e-15
.ends vco
