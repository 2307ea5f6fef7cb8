* one inversion-mode varactor unit at 20 GHz against VTUNE, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* Gate on the tank at the centre-tap voltage, source and drain on VTUNE; x2 is the kit's RF form of the model
vtank1 tank1 0 dc 1.2 ac 1
vtank2 tank2 0 dc 1.2 ac 1
vtune vtune 0 dc 0
x1 vtune tank1 vtune 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1
x2 vtune tank2 vtune 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1 rfmode=1

.control
set num_threads=1
let step = 0
while step < 13
  let bias = step * 0.1
  alter vtune dc = $&bias
  op
  let vth = @n.x1.nsg13_lv_nmos[vth]
  ac lin 1 20e9 20e9
  let y = -i(vtank1)
  let y_rf = -i(vtank2)
  let cap = imag(y) / (2 * pi * 20e9) * 1e15
  let q = imag(y) / real(y)
  let cap_rf = imag(y_rf) / (2 * pi * 20e9) * 1e15
  let q_rf = imag(y_rf) / real(y_rf)
  echo vtune $&bias c_ff $&cap q $&q vth $&op1.vth c_rf_ff $&cap_rf q_rf $&q_rf
  destroy all
  let step = step + 1
end
.endc
.end
