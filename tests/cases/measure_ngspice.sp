* tran bench stand-in that writes an ASCII raw file
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
r1 g b 1g
.ends
.include cells.spice
vdd vdd 0 pwl(0 0 1p 1.2)
vtune vtune 0 0
ibias 0 ibias_meter dc 200u
vibias ibias_meter ibias dc 0
rbias ibias 0 1k
rp outp 0 1k
rn outn 0 1k
xdut vdd 0 vtune ibias outp outn vco
.control
set num_threads=1
set filetype=ascii
tran 0.5p 5n 0 0.5p
write tran_vt000.raw
.endc
.end
