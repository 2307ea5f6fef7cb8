* Ideal series R and C per half, 5 ohm and 100 fF, for checking the varactor figures against 1/(2 pi f R C)
.subckt varactor_array VP VN VTUNE VSS
rp VP mp 5
cp mp VTUNE 100f
rn VN mn 5
cn mn VTUNE 100f
.ends varactor_array
