* Stand-ins for mirror_n and mirror_p until their netlists are built: one diode and one output device each
.subckt mirror_n IN OUT VSS
xref IN IN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xout OUT IN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=11
.ends mirror_n

.subckt mirror_p IN OUT VDD
xref IN IN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xout OUT IN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=2
.ends mirror_p
