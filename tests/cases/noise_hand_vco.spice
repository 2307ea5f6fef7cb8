* the tank side of an extracted vco with its wiring, cut down for the noise hand check: spiral and feeds, one
* pair finger a side, varactors, buffer coupling and the spiral's oxide and substrate
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
X166 TP_feed VDD TN_feed VSS inductor3 w=8e-06 s=2e-06 d=7e-05 nr_r=2 lfa=6.43e-12 lfb=6.43e-12
Rwire_feed_tp TP TP_feed 0.4 tc1=0.0038
Rwire_feed_tn TN TN_feed 0.4 tc1=0.0038
X77 TP_pair TN_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
X79 TN_pair TP_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1
Rwire_pair_tp TP TP_pair 5.22
Rwire_pair_tn TN TN_pair 5.22
Rwire_cs CS CS_pair 1.1
X54 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38
X85 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38
X172 xvar_GP TP_plate cap_cmim w=28u l=28u
X173 xvar_GN TN_plate cap_cmim w=28u l=28u
X11 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X12 OUTN GBN VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1
X174 GBP TP cap_cmim w=10u l=10u
X175 GBN TN cap_cmim w=10u l=10u
C1 TP x166_sub_a 9.2e-15
C2 TN x166_sub_b 9.2e-15
R1 x166_sub_a VSS 850
R2 x166_sub_b VSS 850
.ends vco
