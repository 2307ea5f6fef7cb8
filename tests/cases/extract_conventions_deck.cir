* The kit deck's netlist: its MIM capacitors are read, its MOS devices are not
.SUBCKT top A B CS TUNE VSS
M$1 A B CS VSS sg13_lv_nmos L=0.13u W=3.5u AS=0.665p AD=1.19p PS=3.88u PD=7.68u
+ rfmode=0
C$2 n_5 A cap_cmim w=28u l=28u A=784p P=112u m=1
C$3 B VSS 1f
.ENDS top
