* varactor_array at 20 GHz against VTUNE, 0 to 1.2 V in steps of 0.1 V
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* Both gates rest at the tank's common mode, and a 1 V differential source sits between VP and VN.
vcm cm 0 dc {vdd}
vp vp cm dc 0 ac 0.5
vn vn cm dc 0 ac 0.5 180
vtune tune 0 dc 0
xvaractor vp vn tune 0 varactor_array

* varactor.data holds one row per VTUNE step, in columns frequency (Hz), vtune (V), y_re and y_im (S): the
* differential admittance seen between VP and VN. The first write starts the file afresh.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
unset appendwrite
let step = 0
while step < 13
  let bias = step * 0.1
  alter vtune dc = bias
  ac lin 1 20e9 20e9

  let vtune = bias
  let y_re = real(-i(vp))
  let y_im = imag(-i(vp))
  wrdata varactor.data vtune y_re y_im
  set appendwrite
  unset wr_vecnames
  destroy all
  let step = step + 1
end
.endc
.end
