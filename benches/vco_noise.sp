* vco phase noise inputs at VTUNE 0, 0.25 and 1.2 V: tank admittance, input-referred noise and settled swing
.param vdd=1.2 vt=0 iref=200u

* SUPPLIES: as in the tran bench. IBIAS carries its DC value at the operating point of .op, .ac and .noise,
* and steps at 1 ns in the transient, whose operating point takes the PWL's value at t = 0.
vdd vdd 0 dc {vdd}
vtee tee 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias_meter dc {iref} pwl(0 0 1n 0 1.01n {iref})
vibias ibias_meter ibias dc 0
xdut vdd 0 vtune ibias outp outn vco

* LOADS: 50 ohm behind a bias tee on each output
ltee_p tee outp 100n
ltee_n tee outn 100n
cblock_p outp load_p 10p
cblock_n outn load_n 10p
rload_p load_p 0 50
rload_n load_n 0 50

* KICK: the tran bench's, 4 aC across the tank in 3 ps with the IBIAS step
ikick xdut.tn xdut.tp pulse(0 2u 1n 1p 1p 1p)

* One source of 1 A into TP and out of TN, the input of both .ac and .noise. A pair of half sources would
* leave .noise driving one of them alone and read the density four times high.
iac xdut.tn xdut.tp dc 0 ac 1

* STEP CONTROL: the tran bench's
.option trtol=1

* Each point writes ac_vtNNN.raw (the tank nodes), noise_vtNNN.raw (the noise spectra) and tran_vtNNN.raw, with
* VTUNE in hundredths of a volt, and echoes the gm of the pair's side whose gate is on TN at the operating point.
.control
set num_threads=1
set filetype=ascii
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
  echo gm_s_vt$&label = $&gm
  ac lin 301 15e9 30e9
  write ac_vt{$&label}.raw v(xdut.tp) v(xdut.tn)
  noise v(xdut.tp, xdut.tn) iac lin 301 15e9 30e9
  setplot noise1
  write noise_vt{$&label}.raw inoise_spectrum onoise_spectrum
  save nointernals
  tran 2p 25n 0 2p
  write tran_vt{$&label}.raw
  echo vtune_vt$&label = $&bias
  destroy all
  let point = point + 1
end
.endc
.end
