* vco stand-in for the tran post script, with one level of subcircuit below it
.subckt vco_core VDD VSS VTUNE IBIAS OUTP OUTN
XM1 TP TN TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
XM2 TN TP TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
XL1 TP TN VDD VSS inductor3
XC1 TP OUTP cap_cmim w=10u l=10u m=1
X1 OUTP VDD buffer
.ends vco

.subckt buffer OUT VDD
XP1 OUT
+ GATE VDD VDD sg13_lv_pmos w = 4u l = 0.13u ng=2 m=1
XR1 GATE VDD rppd w=0.5u l=5u m=1
.ends buffer
