* vco stand-in of sources and an RC, for a raw file that ngspice writes
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
* tank 0.1 mV apart for 20 ps from t = 0 as the bench's kick, then 0.6 +- 0.3 V at 20 GHz from 0.11 ns
VP TP KP sin(0.6 0.3 20g 0.11n)
VKP KP VSS pulse(0 50u 0 1p 1p 20p)
VN TN KN sin(0.6 -0.3 20g 0.11n)
VKN KN VSS pulse(0 -50u 0 1p 1p 20p)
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
