* spiral_tank and spiral_tail driven differentially, 1 V between LA and LB, at 20 and 40 GHz
.param vdd=1.2

vtank_a tank_a 0 dc 0 ac 0.5
vtank_b tank_b 0 dc 0 ac 0.5 180
xtank tank_a tank_b tank_c 0 spiral_tank
vtail_a tail_a 0 dc 0 ac 0.5
vtail_b tail_b 0 dc 0 ac 0.5 180
xtail tail_a tail_b 0 spiral_tail

* The centre tap floats: the differential drive holds it at 0 V. Z is the impedance from LA to LB.
.control
set num_threads=1
foreach ghz 20 40
  let hz = $ghz * 1e9
  ac lin 1 $&hz $&hz
  let w = 2 * pi * frequency
  let z_tank = 1 / (-i(vtank_a))
  let z_tail = 1 / (-i(vtail_a))
  let tank_l = imag(z_tank) / w * 1e12
  let tank_r = real(z_tank)
  let tank_q = imag(z_tank) / real(z_tank)
  let tail_l = imag(z_tail) / w * 1e12
  let tail_r = real(z_tail)
  let tail_q = imag(z_tail) / real(z_tail)
  echo tank_l_ph_$ghz = $&tank_l
  echo tank_r_ohm_$ghz = $&tank_r
  echo tank_q_$ghz = $&tank_q
  echo tail_l_ph_$ghz = $&tail_l
  echo tail_r_ohm_$ghz = $&tail_r
  echo tail_q_$ghz = $&tail_q
  destroy all
end
.endc
.end
