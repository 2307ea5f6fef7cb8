* the tran bench's kick: 4 aC across the tank in 3 ps from a balanced operating point
.include kick_tank.spice
vdd vdd 0 dc 1.2
xdut vdd 0 vtune ibias outp outn vco
ikick xdut.tn xdut.tp pulse(0 2u 0 1p 1p 1p)
.control
set num_threads=1
set filetype=ascii
tran 0.1p 0.3n 0 0.1p
write kick.raw
.endc
.end
