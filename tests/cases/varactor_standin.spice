* Stand-in for varactor_array until its netlist is built: four kit units per half, as in benches/varactor_unit.sp
.subckt varactor_array VP VN VTUNE VSS
xp VTUNE VP VTUNE VSS sg13_lv_nmos w=10u l=0.13u ng=10 m=4
xn VTUNE VN VTUNE VSS sg13_lv_nmos w=10u l=0.13u ng=10 m=4
.ends varactor_array
