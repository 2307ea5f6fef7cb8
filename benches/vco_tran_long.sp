* vco transient from the IBIAS step, long form: VTUNE 0, 0.2, 0.25, 0.3, 0.35 and 1.2 V for 30 ns, outputs into 50 ohm through bias tees
.param vdd=1.2 vt=0

* SUPPLIES: the core and IBIAS from vdd, the output bias tees from a source of their own. IBIAS steps at
* 1 ns through an ammeter, from which the post script takes the step's time.
vdd vdd 0 dc {vdd}
vtee tee 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias_meter pwl(0 0 1n 0 1.01n 200u)
vibias ibias_meter ibias dc 0
xdut vdd 0 vtune ibias outp outn vco

* LOADS: 50 ohm behind a bias tee on each output
ltee_p tee outp 100n
ltee_n tee outn 100n
cblock_p outp load_p 10p
cblock_n outn load_n 10p
rload_p load_p 0 50
rload_n load_n 0 50

* KICK: 4 aC across the tank in 3 ps with the IBIAS step, 0.03 to 0.04 mV on the tank at every corner and
* tuning point, and still under 0.1 mV on a tank of a third of that capacitance (the varactor_cut fault's). The operating point stays balanced, because an .ic that held TP and TN apart would also
* drive a DC current through the spiral, whose stored energy is thousands of times the kick's.
* The first nanosecond runs at IBIAS 0 before the step and the kick. The RF form of the kit's model starts
* its non-quasi-static charges away from the operating point, and the inverted varactors then jolt the
* tank by up to 57 mV in common mode and 0.4 mV across it within a picosecond. It dies out within 0.5 ns.
ikick xdut.tn xdut.tp pulse(0 2u 1n 1p 1p 1p)

* STEP CONTROL: with the RF form's non-quasi-static channel the default truncation tolerance stops some
* tuning points with 'timestep too small'; a tighter one runs them through
.option trtol=1

* Each tuning point writes tran_vtNNN.raw (VTUNE in hundredths of a volt) with every net and source current,
* named by no list, so a copy that lacks a net still writes its points. The RF model's internal nodes are
* left out: about 40 a device, they would make 1.5 GB of ASCII a tuning point.
.control
set num_threads=1
set filetype=ascii
let point = 0
let tunes = vector(6)
let tunes[0] = 0
let tunes[1] = 0.2
let tunes[2] = 0.25
let tunes[3] = 0.3
let tunes[4] = 0.35
let tunes[5] = 1.2
while point < 6
  let bias = tunes[point]
  let label = bias * 100
  alterparam vt = $&bias
  reset
  save nointernals
  tran 2p 31n 0 2p
  write tran_vt{$&label}.raw
  echo vtune_vt$&label = $&bias
  destroy all
  let point = point + 1
end
.endc
.end
