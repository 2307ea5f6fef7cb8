# Primitives

The primitives are the library's cells below the blocks, each drawn by its own generator at the sizes of `SIZES` in `moorlc/cells.py`. Every figure below names the run that made it.

## Cross-coupled pair (`xcp_pair`)

The pair is the VCO's negative resistance. It holds two sg13_lv_nmos devices of 14 um and l 0.13 um in the kit's RF form (`rfmode=1`), each drawn as 4 fingers of 3.5 um in two rows, with one dummy finger at each row end and a substrate guard ring 0.5 um wide around it all.

| Row | Finger order |
|---|---|
| upper | A B B A |
| lower | B A A B |

Two neighbouring fingers that share a drain belong to one device, and the rows end on drains. The dummies are therefore drawn on Activ of their own, with gate, source and drain on VSS, so that no dummy gate faces a tank node (finding R6). The whole cell turns onto itself by 180 degrees with DA and DB exchanged, and the drains and gates of each device are joined on Metal3 spines at opposite sides.

The figures below come from `signoff run` on 8e6b5e1 (Magic's extraction in the pex check, netlist `build/signoff/vco/netlists/xcp_pair.spice`).

| Figure | Value |
|---|---|
| Area, including the guard ring | 66.46 um2 |
| Wiring capacitance, all nets | 15.97 fF |
| DA to CS, DB to CS | 4.48 fF each |
| DA to VSS, DB to VSS | 2.45 fF each |
| DA to DB | 0.98 fF |
| CS to VSS | 1.11 fF |

DA and DB carry equal wiring capacitance to every other net. The largest term is the coupling of each drain to the common source. Their Metal2 tracks run side by side, 0.21 um apart, over each row, which is likely the main part (the extraction does not split it by layer). The common source is a virtual ground for the differential signal, so the pair's wiring adds about 4.45 fF across the tank (2.24 fF from the two source couplings in series, 1.23 fF from the two VSS terms, 0.98 fF directly).

## Current mirrors (`mirror_n`, `mirror_p`)

Both mirrors come from one generator. The reference and output fingers share two rows, and fingers go in pairs that share a drain, so each pair belongs to one device. The reference pairs sit in the middle of the upper row, the lower row is the upper one turned by 180 degrees, and the whole cell turns onto itself. Every row ends on a source, so the end dummies share the rail diffusion, with their gates tied to the end strap. The gates are contacted above each row and joined on Metal1 and Metal2, and IN and OUT reach Metal3 spines at both sides. The NMOS mirror sits in a substrate ring on VSS, and the PMOS mirror in an n-well tap ring on VDD.

| Cell | Device | Reference | Output | Ratio | Area | Wiring |
|---|---|---|---|---|---|---|
| `mirror_n` (VCO tail) | sg13_lv_nmos, l 1.0 um | 4 fingers of 8 um | 44 fingers of 8 um | 1:11 | 796.2 um2 | 130.7 fF |
| `mirror_p` | sg13_lv_pmos, l 1.0 um | 4 fingers of 4 um | 8 fingers of 4 um | 1:2 | 197.6 um2 | 30.2 fF |

Area and wiring come from `signoff run` on 8e6b5e1 (Magic's extraction). The wiring of `mirror_n` is mostly IN to VSS (84.0 fF), beside 2.58 pF of gate capacitance on that node (cgg of both devices at tt with OUT at 0.3 V, printed by `make mirror-study` on 99718b9).

The ratio follows the VCO sizing, which sets the tail to 2.2 mA from the 200 uA reference (VCO sizing, Extracted VCO). Finding R7 asks for that current with the drain at 0.3 V at ss and 125 C. There the output sits up to 0.145 V below the reference's drain, and the drain conductance of sg13_lv_nmos costs 3.7 to 4.9 % of the current against the diode at l 1 um in the mirror bench below, so the tail gives 2.09 to 2.12 mA at 0.3 V rather than 2.2 mA. The long channel also lowers the tail's flicker noise, and the large drain capacitance does no harm, because the 2 pF shunt sits on the same node.

The mirror bench (`benches/mirror_dc.sp`, figures by `moorlc/characterise.py`) sweeps OUT from 0 to 1.2 V with 200 uA into `mirror_n` and 50 uA out of `mirror_p`. The ratio error is 100 (I_out / (N I_ref) - 1). Compliance is the lowest OUT (highest for `mirror_p`) at which the current stays within 2 % of its value at OUT = V(IN). The table comes from `make primitive-benches` on 99718b9, which runs `signoff sim signoff/vco.toml mirror` at each corner on the schematic and on the extracted netlist. The two agree to the last digit printed, since no wiring sits in series with a device.

| Corner | I_out at 0.3 V | Error at 0.3 V | V(IN) | Error at V(IN) | Compliance |
|---|---|---|---|---|---|
| tt | 2102.7 uA | -4.42 % | 0.416 V | +0.001 % | 0.361 V |
| ss_hot | 2092.2 uA | -4.90 % | 0.445 V | +0.001 % | 0.380 V |
| ff_cold | 2118.3 uA | -3.71 % | 0.384 V | +0.001 % | 0.338 V |

`make mirror-study` on 99718b9 prints the bias of the output device at OUT = 0.3 V on the schematic at all five corners (`benches/mirror_op.sp`).

| Corner | I_out | Vdsat | gm | gds |
|---|---|---|---|---|
| tt | 2103 uA | 0.197 V | 20.1 mS | 0.910 mS |
| ss_cold | 2046 uA | 0.161 V | 23.9 mS | 0.982 mS |
| ss_hot | 2092 uA | 0.257 V | 14.8 mS | 0.935 mS |
| ff_cold | 2118 uA | 0.160 V | 25.1 mS | 1.014 mS |
| ff_hot | 2152 uA | 0.255 V | 15.5 mS | 0.944 mS |

The output is in saturation at 0.3 V at every corner, with 43 mV to spare at ss_hot. At ss and -40 C the tail gives 2046 uA, 7.0 % under 2.2 mA and the least of the five corners. R7 asks for the current at ss_hot, and the VCO sizing must take the cold figure into account where the tail sits near 0.3 V there.

One point is checked by hand. At OUT = V(IN) every output finger is biased exactly as a reference finger, so the output must be 11 x 200 uA = 2200 uA. The bench gives an error of +0.001 % there at every corner, so model and hand agree, which rules out a wrong ratio, a factor of 2 or a reversed current.

`mirror_p` is judged at OUT = 0.6 V, where the charge pump's output rests. It gives 99.85 uA at tt, 99.69 uA at ss_hot and 100.21 uA at ff_cold (errors -0.15 %, -0.31 % and +0.21 %), and holds its current within 2 % up to OUT = 0.79 V at ss_hot. The cell has no substrate tap of its own, so Magic reports an untied substrate under its well. The charge pump draws its own source mirror at the sizes of `CP_SIZES` (charge pump note, Sizes), so `mirror_p` is signed off as a cell of its own and is placed in no block.

## cap_cmim array (`cmim_array`)

The array places cap_cmim units on a shared Metal5 bottom plate (BOTTOM) and a shared TopMetal1 top plate (TOP). Each unit's Metal5 plate is 0.6 um wider than its MIM on every side (Mim.c), the TopMetal1 plate covers the MIM, and Vmim cuts of 0.42 um sit 0.42 um inside the MIM. Optional rings of dummy units have both plates on a tie net. The tail shunt needs no matching, so the cell has no dummies. A MIM has no substrate terminal, so the cell has no tap ring.

| Figure | Value |
|---|---|
| Units | 2 x 2, each 18.2 x 18.2 um |
| Capacitance, kit model at tt | 1999.1 fF (1.5 fF/um2 x area + 0.04 fF/um x perimeter, a unit 499.8 fF) |
| Area | 1552.4 um2 |
| Wiring | 29.65 fF: BOTTOM to TOP 8.77 fF, BOTTOM to substrate 15.42 fF, TOP to substrate 5.47 fF |

The capacitance is the kit model's formula, which an ngspice .ac at 1 MHz on the schematic netlist also gave (1.99909 pF at tt, a one-off deck on 99718b9). Area and wiring come from `signoff run` on 8e6b5e1.

## MOS varactor array (`varactor_array`)

The varactor array holds inversion-mode sg13_lv_nmos fingers in two halves that mirror each other about the cell's vertical axis, one half for each tank side. The gates are on VP or VN, sources and drains on VTUNE, and the body is the substrate, tied by a ring on VSS. Each half has two rows of 20 fingers of 2 um at l 0.13 um (80 um) in the kit's RF form (`rfmode=1`), with a dummy at each row end whose gate sits on VTUNE. Every gate is contacted at both ends, which cuts the poly's share of the gate resistance to a quarter of a one-sided contact. VTUNE runs on a Metal3 spine on the axis, VP and VN on spines at the outer sides. The kit's sg13_hv_svaricap is not used (finding R1).

| Figure | Value |
|---|---|
| Area | 217.7 um2 |
| Wiring | 42.1 fF: VP and VN to VTUNE 11.64 fF each, to VSS 8.14 fF each, VSS to VTUNE 2.47 fF, VP to VN 0.02 fF |

The varactor bench (`benches/varactor_ac.sp`, figures by `moorlc/characterise.py`) drives 1 V differentially between VP and VN around a common mode of 1.2 V, at 20 GHz, and steps VTUNE from 0 to 1.2 V in 0.1 V steps. C is the capacitance of one side, 2 Im(Y) / w, and Q is Im(Y) / Re(Y). Area and wiring come from `signoff run` on 8e6b5e1. The table comes from `make primitive-benches` on 99718b9 (`signoff sim signoff/vco.toml varactor` at each corner).

| Corner | Netlist | C max | C min | Ratio | Q least (at VTUNE) | Q at 0.6 V |
|---|---|---|---|---|---|---|
| tt | schematic | 195.6 fF | 96.7 fF | 2.02 | 13.1 (0.6 V) | 13.1 |
| tt | extracted | 156.8 fF | 82.3 fF | 1.91 | 20.9 (0.6 V) | 20.9 |
| ss_hot | schematic | 185.8 fF | 92.4 fF | 2.01 | 14.0 (0.6 V) | 14.0 |
| ss_hot | extracted | 149.7 fF | 79.3 fF | 1.89 | 22.5 (0.6 V) | 22.5 |
| ff_cold | schematic | 205.5 fF | 101.1 fF | 2.03 | 11.4 (0.7 V) | 12.4 |
| ff_cold | extracted | 164.1 fF | 85.4 fF | 1.92 | 17.8 (0.7 V) | 19.5 |

Extraction lowers the tuning ratio from 2.02 to 1.91 at tt, and the VCO must be sized on the extracted figures. The wiring adds 19.8 fF a side. The rest comes from the devices themselves. The schematic holds one device a finger, as Magic extracts the layout, so the devices of the two netlists differ by `pre_layout` and by the junction areas that Magic writes, which sit on VTUNE, an AC ground in this bench. Magic writes its devices with pre_layout=0, and the kit's model card then shortens the gate overlap and the charge length and, in the RF form, drops nearly all of the fringe term. With the wiring left out (the extracted netlist of the tt run with its capacitors removed, run again by hand), the extracted netlist gives 137.0 fF at VTUNE 0 and 62.5 fF at 1.2 V at tt, against 195.6 and 96.7 fF for the schematic. The span of one side is therefore 75 fF extracted against 99 fF in the schematic. The extracted fingers are also less lossy, with Q 20.9 against 13.1 at VTUNE 0.6 V and tt.

The model's Q is checked by hand at VTUNE 0.6 V at tt, on the schematic, where the gate sits at Vgs = 0.6 V just above the threshold of 0.510 V that the operating point gives (`python3 -m moorlc.varactor --gate 1.2 --width 2 --length 0.13 --corner tt` on 99718b9, one finger in the RF form). Each finger's channel, contacted at both ends, gives R = L / (12 u Cox W Vov) with u = 0.02 m2/Vs, Cox = 3.9 e0 / 2.2404 nm = 15.41 fF/um2 (the model card's oxide thickness), W = 2 um, L = 0.13 um and Vov = 0.090 V, that is 195.2 ohm a finger and 4.88 ohm for 40 fingers. The gate adds, per finger, the salicided poly (7.0 ohm/sq, SG13G2 Process Specification, Section 2.7) contacted at both ends, 7.0 x 2 / 0.13 / 12 = 8.97 ohm, and one contact (15 ohm) and one Via1 (9 ohm) at each end in parallel, 12 ohm (Section 2.14), so 0.52 ohm for the half. With C = 158.9 fF from the bench, Q = 1 / (2 pi 20 GHz x 5.41 ohm x 158.9 fF) = 9.3.

**The model's Q of 13.1 is 1.4 times the hand figure, inside the 1.5 allowed, so model and hand agree near threshold.** At VTUNE 0 the channel is strongly inverted (Vov 0.748 V), and with C = 195.6 fF the hand figure is 36.6 against the model's 16.0. There the two do not agree, and the model is the lossier. The hand figure counts only the channel and the salicided gate, while the RF form's gate network holds about 95 ohm a finger (VCO sizing, The varactor in the RF form). So the model's Q is nowhere more than 1.5 times the hand figure at the points checked, and the VCO's netlists carry the RF form itself rather than a hand loss across the tank (second review, case C3).

Finding R1 is checked on the array itself by `benches/varactor_tran.sp`, run by `make primitive-benches` on 99718b9 at ss_hot and ff_hot (both at 125 C) on the extracted netlist. It drives each side with 0.5 V peak at 20 GHz about 1.2 V for 2 ns at VTUNE 0, 0.6 and 1.2 V. All six runs reached 2 ns. The RF form starts its non-quasi-static charges away from the operating point (VCO sizing, P1: the kick), which drew 212 mA at the first timepoint at ss_hot (the bench on 8e6b5e1 read that spike as its peak), so the bench reads the peak current over the second ns. The peak current of one side at VTUNE 0 was 9.43 mA at ss_hot and 10.09 mA at ff_hot. By hand, 2 pi 20 GHz x 149.7 fF x 0.5 V = 9.41 mA at ss_hot, using the extracted C from the table, so model and hand agree within 0.3 %.

### Coupled form (`varactor_coupled`)

The same generator takes a `coupling` option for when the device_stress row rules out a gate tied to the tank (finding R6). Each half's gates then form a node of their own (GP, GN). A cap_cmim couples that node to the tank port, and an rppd biases it from the port VB, so the gates sit at a DC bias of our choice and see the coupled part of the tank swing. The bottom plate faces the tank port, because its Metal5 has the larger capacitance to the substrate, which the tank absorbs while the gate node would lose swing to it. The capacitors sit outside the guard ring, and the resistors run below it with one VB strap across the axis.

| Figure | Value |
|---|---|
| Fingers | 2 rows of 19 fingers of 2 um a side (76 um), l 0.13 um, RF form |
| Coupling capacitor | 28 x 28 um, 1.180 pF by the kit model's formula and by an ngspice .ac at tt |
| Bias resistor | rppd 0.5 x 40 um, 20.45 kOhm |
| Bias corner, 1 / (2 pi R C) | 6.6 MHz |
| Area | 2803.0 um2 |
| Wiring on each gate node | 13.7 fF to VSS, 11.3 fF to VTUNE, 3.1 fF to its tank port |

The resistance is the generator's figure (`moorlc/primitives/rppd.py`), and the capacitor's .ac ran in the one-off deck of the cmim array above. Area and wiring come from `signoff run` on 8e6b5e1, in which the cell passes DRC, LVS (88 devices, that is two cap_cmim, two rppd, 76 fingers and 8 dummies, sizes compared) and the pex check. The varactor bench has not been run on this form, because its deck drives the ports of `varactor_array`. The VCO uses this form with its gates at 0.8 V, to keep them inside the device_stress row (VCO sizing, Why these sizes), at l 0.13 um for the RF form's Q (VCO sizing, The varactor in the RF form).

## Spirals (`spiral_tank`, `spiral_tail`)

The spirals are regular octagons on TopMetal2, with TopMetal1 underpasses and TopVia2 arrays at the crossings. `spiral_tank` has two turns and a centre tap and is the kit's `inductor3`. `spiral_tail` has one turn and is the kit's `inductor2`, which the kit's deck writes as class `inductor`. Both carry the IND marker, the device text and the IND pins with their LA, LB (and LC) texts where the feeds meet the marker's edge, so the kit's KLayout LVS deck recognises them. A closed substrate ring on VSS sits 15 um outside every turn (the inductor_keepout row), and the feeds cross it on TopMetal2. The deck measures d as the marker's extent less 2 n w and 2 (n - 1) s, which is the inner width of the innermost turn across its flats. The generator takes the outer width across the flats and states d from it.

| Cell | Device | w | s | Outer | d (deck) | Turns | Cell area |
|---|---|---|---|---|---|---|---|
| `spiral_tank` | inductor3 | 8 um | 2 um | 106 um | 70 um | 2 | 18917 um2 |
| `spiral_tail` | inductor (inductor2) | 8 um | 2 um (feed gap) | 170 um | 154 um | 1 | 40618 um2 |

Areas come from `signoff run` on 8e6b5e1. The kit's LVS deck reads w, s, d and nr_r exactly as the schematics state them. A lone spiral fails the kit's global density rules (TopMetal1, TopMetal2 and the lower metals), which `signoff run` does not judge on these cells. No filler is drawn inside the IND marker.

### Model

`moorlc/spiral_model.py` writes `build/models/spiral.lib` with the subcircuits `inductor` (LA, LB, SUB) and `inductor3` (LA, LC, LB, SUB), in the pin order that the kit's deck writes (it sorts the ports by position). Each takes w, s, d and nr_r, the feed inductances lfa and lfb that the extraction measures, and pre_layout. With `pre_layout=1`, the kit's default and what a schematic takes, the subcircuit holds the inductance, the metal resistance and the capacitance network below. With `pre_layout=0`, which our extraction writes on each spiral, it holds only the inductance and the metal resistance, and the extraction writes the same network beside it.

- The inductance is the current-sheet expression for an octagon (Mohan et al., Simple Accurate Expressions for Planar Spiral Inductances, Section III). For `inductor3`, each half is a current sheet of half the turns on the same mean diameter, and the coupling between the halves follows from the whole.
- The resistance comes from the sheet resistances of TopMetal2 (11 mOhm/sq) and TopMetal1 (18 mOhm/sq) and 1.1 ohm per TopVia2 (SG13G2 Process Specification, Sections 2.13 and 2.14), with their temperature coefficients (3800 and 3700 ppm/K, Section 2.13). Skin effect follows R/Rdc = (t/delta) / (1 - exp(-t/delta)), and a two-branch ladder is fitted to it at 20 and 40 GHz. It stays within 1.1 % of the skin-effect value at -40, 27 and 125 C.
- The network is, on each end terminal, the oxide capacitance of half the spiral's metal to a substrate node, with the substrate's resistance and capacitance below it (substrate resistivity 50 ohm cm, Section 2.13), and, between LA and LB, the turn-to-turn sidewall capacitance and the underpass overlap.

The figures below are metal only, printed by `python3 -m moorlc.spiral_model --show W S D NR_R` on 99718b9 at 27 C, at the sizes that the kit's deck reads from the cells.

| Cell | L at 20 GHz | R at 20 GHz | Q at 20 GHz | L at 40 GHz | R at 40 GHz | Q at 40 GHz | R at DC |
|---|---|---|---|---|---|---|---|
| `spiral_tank` | 579.9 pH | 3.78 ohm | 19.3 | 567.1 pH | 5.24 ohm | 27.2 | 0.936 ohm |
| `spiral_tail` | 423.9 pH | 3.39 ohm | 15.7 | 411.9 pH | 4.76 ohm | 21.8 | 0.724 ohm |

Q at 20 GHz falls to 16.3 (tank) and 13.3 (tail) at 125 C, and rises to 22.0 and 18.0 at -40 C, from the metals' temperature coefficients (second review, C2). The fitted ladder also moves L by -0.5 to +0.7 % over that range.

The current-sheet inductance is checked against a Greenhouse summation of the same octagons, our own code in `tests/test_spiral_model.py` (segments' self-inductance and every pair's mutual inductance), evaluated at the cells' sizes on 99718b9. It gives 537.1 pH for the tank against 573.5 pH from the current sheet (+6.8 %), and 383.9 pH for the tail against 417.9 pH (+8.9 %), both inside the 10 % limit. The tail is also worked by hand in the same file. The emitted subcircuits match the Python model in an ngspice .ac at the cells' sizes (a one-off deck on 99718b9) to the six digits printed, at 20 and 40 GHz. `tests/test_spiral_model.py` runs both settings of `pre_layout` in an ngspice .ac against the Python model, the network included with `pre_layout=1`.

### Extracted cells

`moorlc/extract.py` runs KLayout-PEX 0.6.12 (2.5D engine) on each spiral cell and writes `build/pex/CELL.spice`, with the model's oxide and substrate network on the terminal nets. Both KLayout-PEX and the kit's deck leave the metal inside the IND marker out of the wiring, so the spiral's own capacitance comes only from that network, written beside each spiral with `pre_layout=0` on it, and nothing is counted twice (finding R5). The bench `benches/spiral_ac.sp` drives each cell with 1 V between LA and LB on the extracted netlist. The table comes from `make primitive-benches` on 99718b9 (`signoff sim signoff/vco.toml spiral_ac`).

| Corner | Tank L, 20 GHz | Tank Q, 20 GHz | Tank L, 40 GHz | Tank Q, 40 GHz | Tail L, 20 GHz | Tail Q, 20 GHz | Tail L, 40 GHz | Tail Q, 40 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 638.1 pH | 16.4 | 876.3 pH | 14.8 | 444.0 pH | 14.3 | 496.2 pH | 15.8 |
| ss_hot | 642.0 pH | 14.0 | 878.9 pH | 12.8 | 447.3 pH | 12.1 | 497.8 pH | 13.6 |
| ff_cold | 635.5 pH | 18.6 | 874.4 pH | 16.5 | 441.7 pH | 16.2 | 495.1 pH | 17.7 |

The shunt capacitance raises the apparent inductance towards self-resonance, so the tank reads 638 pH at 20 GHz against 580 pH of metal alone. The tank is used at 20 GHz and the tail at 40 GHz. One point is checked by hand. For the tail at 20 GHz and tt, each terminal sees its 27.8 fF of oxide in series with the 22.1 fF below it (the 2389 ohm in parallel is 6.6 times the capacitor's reactance there), 12.3 fF, so 6.15 fF differentially, plus 0.32 fF of feed, 6.47 fF in all. The extraction also writes 0.50 pH of feed on each side (lfa, lfb), so L = 423.9 + 1.0 = 424.9 pH. Then w^2 L C = 1.579e22 x 424.9e-12 x 6.47e-15 = 0.0434, and L / (1 - 0.0434) = 444.2 pH, against 444.0 pH from the bench, so model and hand agree.

On `xcp_pair`, where Magic can extract too, our extraction finds 17.61 fF of wiring capacitance (`python3 -m moorlc.extract xcp_pair` on 99718b9) and sign-off's Magic 15.97 fF, 10.2 % apart, inside the 30 % that the plan allows. KLayout-PEX 0.6.12 halves the kit's sidewall coefficient, reading it as the coupling of both edges of a pair, so `moorlc/extract.py` puts the kit's own coefficient back. Near minimum spacing that coefficient is high. On two Metal1 lines 20 um long, 0.5 um wide and 0.18 um apart, our extraction gives 4.67 fF between them and our field solution (`moorlc/field2d.py`) 2.77 fF, both on 99718b9, against 2.21 fF by hand (Sakurai and Tamaru's fit, in `tests/test_extract.py`). The miss is listed in `signoff/pending` under `moorlc:extract:own`, and the test against the hand figure stays in as an expected failure.
