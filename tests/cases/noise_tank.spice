* stand-in for the vco in the noise bench's tests: a plain parallel tank of 685 ohm, 592.9 pH and 118.9 fF across
* TP and TN, undamped by a noiseless negative conductance of loop gain 1.89 that limits smoothly (tanh) and
* turns on with IBIAS. The spiral's centre tap is VDD. The core draws 2.5 mA from VDD through a resistor.
.param rtank=685 gloop=1.89 vlimit=0.3
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
rtank TP TN {rtank}
lhalf_p TP VDD 296.45p
lhalf_n VDD TN 296.45p
ctank TP TN 118.9f
rref IBIAS VSS 1k
bneg TP TN i = {-gloop / rtank * vlimit} * tanh(v(TP, TN) / {vlimit}) * min(v(IBIAS, VSS) / 0.2, 1)
rcore VDD VSS 480
cvtune VTUNE VSS 1p
cout_p OUTP VSS 1p
cout_n OUTN VSS 1p
.ends
