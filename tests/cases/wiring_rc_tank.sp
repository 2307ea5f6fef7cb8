* a series R in one branch of a single-ended tank, 345.5 ohm (691 differential), at 20 GHz
* c: 0.25 ohm with 111.3 fF; l: 0.1 ohm with 296.5 pH, half of 593 pH differential
vc c 0 dc 0 ac 1
rc c 0 1e12
rsc c cm 0.25
cc cm 0 111.3f
vl l 0 dc 0 ac 1
rl l 0 1e12
rsl l lm 0.1
ll lm 0 296.5p
.control
ac lin 1 20e9 20e9
let c_fraction = -real(i(vc)) * 345.5
let l_fraction = -real(i(vl)) * 345.5
echo c_fraction = $&c_fraction
echo l_fraction = $&l_fraction
.endc
.end
