* varactor_array driven at 20 GHz, 0.5 V peak on each side, for 2 ns at VTUNE 0, 0.6 and 1.2 V
.param vdd=1.2

vp vp 0 dc {vdd} sin({vdd} 0.5 20e9 0 0 0)
vn vn 0 dc {vdd} sin({vdd} 0.5 20e9 0 0 180)
vtune tune 0 dc 0
xvaractor vp vn tune 0 varactor_array

* Each point must run to its end (names carry VTUNE in tenths of a volt); the kit's svaricap stopped at its first timepoint above about 52 C.
.control
set num_threads=1
let step = 0
while step < 3
  let bias = step * 0.6
  alter vtune dc = bias
  tran 1p 2n
  let last = time[length(time) - 1] * 1e9
  * The RF form starts its non-quasi-static charges away from the operating point, which draws a spike at the
  * first timepoint, so the peak is read over the second ns.
  let settled = abs(i(vp)) * (time ge 1e-9)
  let peak = maximum(settled) * 1e3
  let tenths = step * 6
  echo end_ns_vtune$&tenths = $&last
  echo peak_ma_vtune$&tenths = $&peak
  destroy all
  let step = step + 1
end
.endc
.end
