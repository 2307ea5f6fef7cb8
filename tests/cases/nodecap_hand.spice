* Plain capacitors for the node capacitance check. By hand, A has 10 + 3 + 4 in series with 4 = 15 fF,
* B has 3 + 5 = 8 fF and VSS has 10 + 5 + 4 in series with 4 = 17 fF. R1 only gives n1 a DC path.
.subckt nodecap_hand A B VSS
C1 A VSS 10f
C2 A B 3f
C3 B VSS 5f
C4 A n1 4f
C5 n1 VSS
+ 4f
R1 n1 VSS 1e9
.ends nodecap_hand
