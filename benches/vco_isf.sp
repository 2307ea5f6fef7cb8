* vco impulse sensitivity: the tran bench at one tuning point, with charge pulses from benches/vco_isf.py
.param vdd=1.2 vt=@VTUNE@

* SUPPLIES, LOADS AND KICK as in benches/vco_tran.sp
vdd vdd 0 dc {vdd}
vtee tee 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias_meter pwl(0 0 1n 0 1.01n 200u)
vibias ibias_meter ibias dc 0
xdut vdd 0 vtune ibias outp outn vco
ltee_p tee outp 100n
ltee_n tee outn 100n
cblock_p outp load_p 10p
cblock_n outn load_n 10p
rload_p load_p 0 50
rload_n load_n 0 50
ikick xdut.tn xdut.tp pulse(0 2u 1n 1p 1p 1p)
.option trtol=1

* INJECTION: a current from the first node to the second through the source, so its charge enters the second
iinj @FROM@ @TO@ ISF_PULSES

* The step is also the largest step, so that every run of a study keeps one time grid between its pulses
.control
set filetype=ascii
save v(xdut.tp) v(xdut.tn) v(xdut.cs) @SAVED@
tran ISF_STEP @STOP@ 0 ISF_STEP
write isf.raw
.endc
.end
