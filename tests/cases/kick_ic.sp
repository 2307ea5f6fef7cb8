* the tran bench's kick up to step 9: an .ic that holds the tank 0.1 mV apart while the operating point is solved
.include kick_tank.spice
vdd vdd 0 dc 1.2
xdut vdd 0 vtune ibias outp outn vco
.ic v(xdut.tp)=1.20005 v(xdut.tn)=1.19995
.control
set num_threads=1
set filetype=ascii
tran 0.1p 0.3n 0 0.1p
write kick.raw
.endc
.end
