* cp charge left at OUT by a 100 ps overlap of UP and DN, at CORNER and TEMP (filled in by make cp-long)
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include NETLIST
.param up=1 dn=1 hold=100p

* UP and DN rise together at 1 ns with 20 ps edges, stay high for hold and fall together.
vdd vdd 0 1.2
iref vdd iref 50u
vup up 0 pulse(0 {up * 1.2} 1n 20p 20p {hold} 100n)
vdn dn 0 pulse(0 {dn * 1.2} 1n 20p 20p {hold} 100n)
vout out 0 0.6
xdut vdd 0 iref up dn out cp

* i(vout) is the current that the cp drives out of OUT, so a positive charge is sourced into the loop filter.
* The charge is integrated from 0.5 ns to 8 ns, and again to 6 ns to show that the tail has settled.
* UP alone is also held for 30 ns and 40 ns, so the difference is I x 10 ns without the switching charge.
* The source mirror's gate takes tens of ns to recover from the switching kick, so shorter holds overstate I.
.control
set num_threads=1

tran 1p 8n 0 1p
meas tran q_to8 integ i(vout) from=0.5n to=8n
meas tran q_to6 integ i(vout) from=0.5n to=6n
let q_fc = q_to8 * 1e15
let q6_fc = q_to6 * 1e15
echo overlap LABEL both q_fc $&q_fc q6_fc $&q6_fc

alterparam up=0
alterparam dn=0
reset
tran 1p 8n 0 1p
meas tran q_to8 integ i(vout) from=0.5n to=8n
meas tran q_to6 integ i(vout) from=0.5n to=6n
let q_fc = q_to8 * 1e15
let q6_fc = q_to6 * 1e15
echo overlap LABEL neither q_fc $&q_fc q6_fc $&q6_fc

alterparam up=1
reset
tran 1p 8n 0 1p
meas tran q_to8 integ i(vout) from=0.5n to=8n
meas tran q_to6 integ i(vout) from=0.5n to=6n
let q_fc = q_to8 * 1e15
let q6_fc = q_to6 * 1e15
echo overlap LABEL up q_fc $&q_fc q6_fc $&q6_fc

alterparam hold=30n
reset
tran 2p 60n 0 5p
meas tran q_long integ i(vout) from=0.5n to=60n
let q_fc = q_long * 1e15
echo overlap LABEL up_30ns q_fc $&q_fc

alterparam hold=40n
reset
tran 2p 60n 0 5p
meas tran q_long integ i(vout) from=0.5n to=60n
let q_fc = q_long * 1e15
echo overlap LABEL up_40ns q_fc $&q_fc

alterparam hold=100p
alterparam up=0
alterparam dn=1
reset
tran 1p 8n 0 1p
meas tran q_to8 integ i(vout) from=0.5n to=8n
meas tran q_to6 integ i(vout) from=0.5n to=6n
let q_fc = q_to8 * 1e15
let q6_fc = q_to6 * 1e15
echo overlap LABEL dn q_fc $&q_fc q6_fc $&q6_fc
.endc
.end
