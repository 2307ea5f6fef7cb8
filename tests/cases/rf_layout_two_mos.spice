* Two MOS fingers, as many as the gates of the layout that tests/test_rf_layout.py draws in whole(): as two
* devices in case, as one device with m=2 in merged; other and three hold one and three, garbled an m that is no count
.subckt case VDD VSS
X1 D1 G1 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0
X2 D2 G2 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0
R1 D1 D2 10
.ends case
.subckt other A
X1 A A A A sg13_lv_nmos w=1e-06 l=1.4e-07
.ends other
.subckt merged VDD VSS
X1 D1 G1 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0 m=2
.ends merged
.subckt three VDD VSS
X1 D1 G1 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0 m=2
X2 D2 G2 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0
.ends three
.subckt garbled VDD VSS
X1 D1 G1 VSS VSS sg13_lv_nmos w=1e-06 l=1.4e-07 pre_layout=0 m=two
.ends garbled
