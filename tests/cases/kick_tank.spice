* stand-in tank for the kick: 580 pH centre-tapped with 0.73 ohm, 119 fF and 700 ohm across TP and TN
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
L1 VDD A 290p
R1 A TP 0.365
L2 VDD B 290p
R2 B TN 0.365
C1 TP TN 119f
RP TP TN 700
RO OUTP VSS 1k
RN OUTN VSS 1k
RT VTUNE VSS 1k
RI IBIAS VSS 1k
.ends
