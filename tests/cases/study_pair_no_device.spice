* xcp_pair on another model, where the width edit of the VCO study finds no device
.subckt xcp_pair DA DB CS VSS
XM1 DA DB CS VSS sg13_hv_nmos w=12u l=0.45u ng=8 m=1
XM2 DB DA CS VSS sg13_hv_nmos w=12u l=0.45u ng=8 m=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends
