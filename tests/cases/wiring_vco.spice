* the tank side of our extraction of the vco, cut down: spiral, coupling capacitors, varactors and pair
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
X54 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38
X76 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X77 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X78 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X79 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X80 CS TN TP VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=1.19e-12 ad=6.65e-13 ps=7.68e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X81 TN TP CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X82 CS TP TN VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X83 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12 ps=3.88e-06 pd=7.68e-06 pre_layout=0 rfmode=1
X85 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38
X166 TP VDD TN VSS inductor3 w=8e-06 s=2e-06 d=7e-05 nr_r=2 lfa=6.43e-12 lfb=6.43e-12
X172 xvar_GP TP cap_cmim w=28u l=28u
X173 xvar_GN TN cap_cmim w=28u l=28u
C27 TP TN 1.764e-15
.ends vco
