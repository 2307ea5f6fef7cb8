* vco and varactor as the extracted study puts them together, for the RF form and the routing allowance
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
XMBP OUTP GBP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XCBP GBP TP cap_cmim w=8u l=8u m=1
XMBN OUTN GBN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1 rfmode=0
XCBN GBN TN cap_cmim w=8u l=8u m=1
xpair TP TN CS VSS xcp_pair
xtank TP TN VDD VSS spiral_tank
xvar TP TN VTUNE VVAR VSS varactor_coupled
.ends

.subckt varactor_coupled VP VN VTUNE VB VSS
X0 VTUNE gp VTUNE VSS sg13_lv_nmos ad=0.38p pd=2.38u as=55.4992p ps=0.43704m w=2u l=0.18u pre_layout=0
X1 VTUNE gn VTUNE VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.18u pre_layout=0
X7 VTUNE VTUNE VTUNE VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.18u pre_layout=0
X17 gn VN cap_cmim l=28u w=28u
.ends varactor_coupled
