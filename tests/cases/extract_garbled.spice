* pair, extracted by Magic
.subckt pair DA DB CS VSS
X0 DA DB CS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
Cw0 CS DA 4.9588#e-15
Cw1 CS DB 4e-15
.ends pair
