* A pair in the RF form with tied dummies, a mirror device in the quasi-static form, and a varactor cell below
.subckt top A B CS TUNE VSS
XM1 A B CS VSS sg13_lv_nmos w=14u l=0.13u ng=4 m=1 rfmode=1
XM2 B A CS VSS sg13_lv_nmos w=14u l=0.13u ng=4 m=1 rfmode=1
XMD VSS VSS VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMT CS B VSS VSS sg13_lv_nmos w=32u l=1u ng=4 m=1
xvar A TUNE VSS varactor
.ends top
.subckt varactor P TUNE VSS
XMV TUNE G TUNE VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1
XC G P cap_cmim w=28u l=28u m=1
.ends varactor
