* vco small-signal loop gain at its balanced operating point, VTUNE 0, 0.25 and 1.2 V
.param vdd=1.2 vt=0

vdd vdd 0 dc {vdd}
vtee tee 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias dc 200u
* VCO
ltee_p tee outp 100n
ltee_n tee outn 100n
cblock_p outp load_p 10p
cblock_n outn load_n 10p
rload_p load_p 0 50
rload_n load_n 0 50

* 0.5 A in at TP and out at TN, so the differential admittance is 0.5 / (v(tp) - v(tn))
iac_p 0 tp dc 0 ac 0.5
iac_n 0 tn dc 0 ac 0.5 180

* At resonance the admittance is the tank's conductance less the pair's gm / 2, which gives the tank's
* conductance and the loop gain (gm / 2) / G_tank. Names carry VTUNE in hundredths of a volt. 0.25 V is the slow
* hot corner's least-Q point. benches/inline_vco.py writes the gm of the pair's side whose gate is on TN.
.control
set num_threads=1
let point = 0
let tunes = vector(3)
let tunes[0] = 0
let tunes[1] = 0.25
let tunes[2] = 1.2
while point < 3
  let bias = tunes[point]
  let label = bias * 100
  alterparam vt = $&bias
  reset
  op
  let gm = PAIR_GM
  let gm_ms = gm * 1e3
  let tail = -i(vdd) * 1e3
  let source = v(cs)
  echo gm_ms_vt$&label = $&gm_ms
  echo vcs_v_vt$&label = $&source
  echo core_ma_vt$&label = $&tail
  set gm_point = $&gm
  ac lin 1501 15e9 30e9
  let y = 0.5 / (v(tp) - v(tn))
  let b = imag(y)
  meas ac f_res when b = 0 cross = 1
  let g = real(y)
  meas ac g_res find g at = f_res
  let g_tank = g_res + $gm_point / 2
  let gain = $gm_point / 2 / g_tank
  let rp = 1 / g_tank
  let f_ghz = f_res / 1e9
  echo f_res_ghz_vt$&label = $&f_ghz
  echo rp_ohm_vt$&label = $&rp
  echo loop_gain_vt$&label = $&gain
  destroy all
  let point = point + 1
end
.endc
.end
