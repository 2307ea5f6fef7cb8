* stand-in oscillator for the impulse sensitivity function: an ideal LC tank with a smooth limiting negative conductance
* The tank is that of noise_tank.spice: 685 ohm, 592.9 pH and 118.9 fF across tp and tn, with the inductor's centre
* tap grounded. The negative conductance has a loop gain of 1.9 and limits as tanh over 0.3 V. The run starts from
* 0.6 V across the tank with no current in the inductor, near the settled swing of 0.65 V.
.param rtank=685 gloop=1.9 vlimit=0.3
rtank tp tn {rtank}
lhalf_p tp 0 296.45p
lhalf_n 0 tn 296.45p
ctank tp tn 118.9f
bneg tp tn i = {-gloop / rtank * vlimit} * tanh(v(tp, tn) / {vlimit})

* CHARGE: into tp and out of tn
iinject tn tp ISF_PULSES

.ic v(tp)=0.3 v(tn)=-0.3
.control
set filetype=ascii
tran ISF_STEP 15n 0 ISF_STEP uic
write isf.raw v(tp) v(tn)
.endc
.end
