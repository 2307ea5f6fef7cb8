* vco transient from the IBIAS step, short form for sign-off: VTUNE 0, 0.25 and 1.2 V for 24 ns, outputs into 50 ohm through bias tees
.param vdd=1.2 vt=0

* SUPPLIES: the core and IBIAS from vdd, the output bias tees from a source of their own
vdd vdd 0 dc {vdd}
vtee tee 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias pwl(0 0 10p 200u)
xdut vdd 0 vtune ibias outp outn vco

* LOADS: 50 ohm behind a bias tee on each output
ltee_p tee outp 100n
ltee_n tee outn 100n
cblock_p outp load_p 10p
cblock_n outn load_n 10p
rload_p load_p 0 50
rload_n load_n 0 50

* KICK: the tank starts 0.1 mV out of balance; the operating point holds it there with IBIAS at 0
.ic v(xdut.tp)={vdd + 50u} v(xdut.tn)={vdd - 50u}

* STEP CONTROL: with the RF form's non-quasi-static channel the default truncation tolerance stops some
* tuning points with 'timestep too small'; a tighter one runs them through
.option trtol=1

* VTUNE 0 and 1.2 V give the band's ends, and 0.25 V is the slow hot corner's least-Q point, where the six points
* of benches/vco_tran_long.sp swung least. A start-up that has not settled by 24 ns reports 24 ns, over the row's 20 ns.
* Each tuning point writes tran_vtNNN.raw (VTUNE in hundredths of a volt) with every net and source current,
* named by no list, so a copy that lacks a net still writes its points. The RF model's internal nodes are
* left out: about 40 a device, they would make 1.5 GB of ASCII a tuning point.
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
  save nointernals
  tran 2p 24n 0 2p
  write tran_vt{$&label}.raw
  echo vtune_vt$&label = $&bias
  destroy all
  let point = point + 1
end
.endc
.end
