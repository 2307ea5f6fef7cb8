* xcp_pair as Magic writes it, one finger a line, for the width edit of the VCO study
.subckt xcp_pair DA DB CS VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=18.6032p ps=89.12u w=1.5u l=0.13u pre_layout=0
X1 DA DB CS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
X3 DB DA CS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X7 CS DA DB VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X11 CS DB DA VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
Cw0 CS DA 4.95882e-15
Cw3 DA DB 1.74921e-15
.ends xcp_pair
