* a KLayout-PEX network with a resistor whose value can't be read
.SUBCKT hand VT
R1 G.g G.pad sixty
.ENDS hand
