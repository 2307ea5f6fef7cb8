* mirror_n and mirror_p against their output voltage, OUT swept 0 to 1.2 V
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* SUPPLY AND SWEPT OUTPUT
vsupply vdd 0 dc {vdd}
vout out 0 dc 0

* MIRROR_N: 200 uA into IN, 1:11
iref_n vdd ref_n dc 200u
vsense_ref_n ref_n in_n dc 0
vsense_out_n out out_n dc 0
xmirror_n in_n out_n 0 mirror_n

* MIRROR_P: 50 uA drawn out of IN, 1:2
vsense_ref_p in_p ref_p dc 0
iref_p ref_p 0 dc 50u
vsense_out_p out_p out dc 0
xmirror_p in_p out_p vdd mirror_p

* mirror_X.data holds one row per OUT step, in columns v-sweep (V(OUT)), i_out and i_ref (A, both positive
* in normal operation), v_gate (V(IN)), ratio (N) and v_point (the OUT voltage at which the ratio error is judged).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0 1.2 0.01

let i_out = i(vsense_out_n)
let i_ref = i(vsense_ref_n)
let v_gate = v(in_n)
let ratio = 0 * i_out + 11
let v_point = 0 * i_out + 0.3
wrdata mirror_n.data i_out i_ref v_gate ratio v_point

* The charge pump's output rests at mid supply.
let i_out = i(vsense_out_p)
let i_ref = i(vsense_ref_p)
let v_gate = v(in_p)
let ratio = 0 * i_out + 2
let v_point = 0 * i_out + 0.6
wrdata mirror_p.data i_out i_ref v_gate ratio v_point
.endc
.end
