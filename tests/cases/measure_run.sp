* tran bench stand-in for the post script
.include cells.spice
vdd vdd 0 dc 1.2
xdut vdd 0 vtune ibias outp outn vco
.control
tran 0.5p 10n
.endc
.end
