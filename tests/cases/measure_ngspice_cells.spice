* vco stand-in of sources and an RC, for a raw file that ngspice writes
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
* tank 0.1 mV apart at t = 0, as the bench's kick
VP TP VSS sin(0.60005 0.3 20g)
VN TN VSS sin(0.59995 -0.3 20g)
RT TAIL VSS 1k
RL VDD VSS 400
XM1 TP TN TAIL VSS sg13_lv_nmos w=12u l=0.13u
XM2 TN TP TAIL VSS sg13_lv_nmos w=12u l=0.13u
X1 VDD VSS rc
.ends

.subckt rc A B
R1 A MID 1k
C1 MID B 1p
XM3 B MID B B sg13_lv_nmos w=1u l=0.13u
.ends
