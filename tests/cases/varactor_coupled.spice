* varactor_rc.spice with 10 fF straight from VP to VN, which the tank sees twice over in each half
.subckt varactor_array VP VN VTUNE VSS
rp VP mp 5
cp mp VTUNE 100f
rn VN mn 5
cn mn VTUNE 100f
cpn VP VN 10f
.ends varactor_array
