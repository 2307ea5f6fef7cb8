* cp with OUT held at mid supply, in its four input states
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param up=0 dn=0

* SUPPLY, REFERENCE AND INPUTS
vsupply vdd 0 dc {vdd}
iref vdd iref dc 50u
vup up 0 dc {up * vdd}
vdn dn 0 dc {dn * vdd}

* OUTPUT HELD AT MID SUPPLY
* i(vout) is the current that the cp drives out of OUT, positive when it sources.
vout out 0 dc {vdd / 2}
xdut vdd 0 iref up dn out cp

* cp_match.data holds one row per input state, in columns state (0 neither, 1 UP alone, 2 DN alone, 3 both),
* up, dn (1 when asserted) and i_out (A, out of OUT).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let i_neither = i(vout)
alterparam up=1
reset
op
let i_up = i(vout)
alterparam up=0
alterparam dn=1
reset
op
let i_dn = i(vout)
alterparam up=1
reset
op
let i_both = i(vout)

let state = vector(4)
setscale state
let up = state * 0
let dn = state * 0
let i_out = state * 0
let up[1] = 1
let up[3] = 1
let dn[2] = 1
let dn[3] = 1
let i_out[0] = op1.i_neither
let i_out[1] = op2.i_up
let i_out[2] = op3.i_dn
let i_out[3] = i_both
wrdata cp_match.data up dn i_out

* The DN current is sunk, so it is counted positive here.
let source_ua = op2.i_up * 1e6
let sink_ua = -op3.i_dn * 1e6
let mismatch = 200 * abs(source_ua - sink_ua) / (source_ua + sink_ua)
echo "i_up_ua = $&source_ua"
echo "i_dn_ua = $&sink_ua"
echo "mismatch_pct = $&mismatch"
.endc
.end
