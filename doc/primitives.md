# Primitives

The figures below were taken at the sizes of the first characterisation (steps 2 to 4). The VCO's resizing for the RF form of the model (VCO sizing note) has since changed `xcp_pair` to 4 fingers of 3.5 um a device, `mirror_n` to 1:13, `varactor_coupled` to 2 rows of 19 fingers of 2 um a side at l 0.13 um, and `spiral_tank` to 114 um across, and the pair and the varactor fingers now carry `rfmode=1`. Each of those cells passes drc, lvs and pex again in `signoff run`. Where a figure below has not been taken again at the new size, it says so by naming the old size.

## Cross-coupled pair (`xcp_pair`)

The pair is the VCO's negative resistance. It holds two sg13_lv_nmos devices of 12 um and l 0.13 um, each drawn as 8 fingers of 1.5 um in two rows, with one dummy finger at each row end and a substrate guard ring 0.5 um wide around it all.

| Row | Finger order |
|---|---|
| upper | A B B A A B B A |
| lower | B A A B B A A B |

Two neighbouring fingers that share a drain belong to one device, and the rows end on drains. The dummies are therefore drawn on Activ of their own, with gate, source and drain on VSS, so that no dummy gate faces a tank node (finding R6). The whole cell turns onto itself by 180 degrees with DA and DB exchanged, and the drains and gates of each device are joined on Metal3 spines at opposite sides.

The figures below come from `signoff run signoff/vco.toml` on the cell as it is committed (Magic's extraction in the pex check, netlist `build/signoff/vco/netlists/xcp_pair.spice`).

| Figure | Value |
|---|---|
| Area, including the guard ring | 55.56 um2 |
| Wiring capacitance, all nets | 16.77 fF |
| DA to CS, DB to CS | 4.96 fF each |
| DA to VSS, DB to VSS | 2.09 fF each |
| DA to DB | 1.75 fF |
| CS to VSS | 0.92 fF |

DA and DB carry equal wiring capacitance to every other net. The largest term is the coupling of each drain to the common source. Their Metal2 tracks run side by side, 0.21 um apart, over each row, which is likely the main part (the extraction does not split it by layer). The common source is a virtual ground for the differential signal, so the pair's wiring adds about 5.3 fF across the tank (2.48 fF from the two source couplings in series, 1.05 fF from the two VSS terms, 1.75 fF directly). That is part of the 25 fF of differential layout parasitics that the VCO sizing leaves room for.

## Current mirrors (`mirror_n`, `mirror_p`)

Both mirrors come from one generator. The reference and output fingers share two rows, and fingers go in pairs that share a drain, so each pair belongs to one device. The reference pairs sit in the middle of the upper row, the lower row is the upper one turned by 180 degrees, and the whole cell turns onto itself. Every row ends on a source, so the end dummies share the rail diffusion, with their gates tied to the end strap. The gates are contacted above each row and joined on Metal1 and Metal2, and IN and OUT reach Metal3 spines at both sides. The NMOS mirror sits in a substrate ring on VSS, and the PMOS mirror in an n-well tap ring on VDD.

| Cell | Device | Reference | Output | Ratio | Area | Wiring |
|---|---|---|---|---|---|---|
| `mirror_n` (VCO tail) | sg13_lv_nmos, l 1.0 um | 4 fingers of 8 um | 36 fingers of 8 um | 1:9 | 689.9 um2 | 110.6 fF |
| `mirror_p` (charge pump source) | sg13_lv_pmos, l 1.0 um | 4 fingers of 4 um | 8 fingers of 4 um | 1:2 | 197.6 um2 | 30.2 fF |

Area and wiring come from `signoff run signoff/vco.toml` (Magic's extraction). The wiring of `mirror_n` is mostly IN to VSS (71.0 fF), beside 2.15 pF of gate capacitance on that node (cgg of both devices at tt with OUT at 0.3 V, printed by `make mirror-study`).

The ratio follows the VCO sizing, which sets the tail to 1.8 mA from the 200 uA reference (VCO sizing, Why these sizes). Finding R7 asks for that current with the drain at 0.3 V at ss and 125 C. There the output sits up to 0.15 V below the reference's drain, and the drain conductance of sg13_lv_nmos costs 3.7 to 4.9 % of the current against the diode at l 1 um in the mirror bench below, so the tail gives 1.71 to 1.73 mA at 0.3 V rather than 1.8 mA. The long channel also lowers the tail's flicker noise, and the large drain capacitance does no harm, because the 2 pF shunt sits on the same node.

The mirror bench (`benches/mirror_dc.sp`, figures by `moorlc/characterise.py`) sweeps OUT from 0 to 1.2 V with 200 uA into `mirror_n` and 50 uA out of `mirror_p`. The ratio error is 100 (I_out / (N I_ref) - 1). Compliance is the lowest OUT (highest for `mirror_p`) at which the current stays within 2 % of its value at OUT = V(IN). The table comes from `make primitive-benches`, which runs `signoff sim signoff/vco.toml mirror` at each corner on the schematic and on the extracted netlist. The two agree to the last digit printed, since no wiring sits in series with a device.

| Corner | I_out at 0.3 V | Error at 0.3 V | V(IN) | Error at V(IN) | Compliance |
|---|---|---|---|---|---|
| tt | 1720.4 uA | -4.42 % | 0.416 V | +0.001 % | 0.361 V |
| ss_hot | 1711.8 uA | -4.90 % | 0.445 V | +0.001 % | 0.380 V |
| ff_cold | 1733.1 uA | -3.71 % | 0.384 V | +0.001 % | 0.338 V |

`make mirror-study` prints the bias of the output device at OUT = 0.3 V on the schematic at all five corners (`benches/mirror_op.sp`).

| Corner | I_out | Vdsat | gm | gds |
|---|---|---|---|---|
| tt | 1720 uA | 0.197 V | 16.5 mS | 0.745 mS |
| ss_cold | 1674 uA | 0.161 V | 19.5 mS | 0.804 mS |
| ss_hot | 1712 uA | 0.257 V | 12.1 mS | 0.765 mS |
| ff_cold | 1733 uA | 0.160 V | 20.6 mS | 0.829 mS |
| ff_hot | 1761 uA | 0.255 V | 12.7 mS | 0.773 mS |

The output is in saturation at 0.3 V at every corner, with 43 mV to spare at ss_hot. At ss and -40 C the tail gives 1674 uA, 7.0 % under 1.8 mA and the least of the five corners. R7 asks for the current at ss_hot, and the VCO sizing must take the cold figure into account where the tail sits near 0.3 V there.

One point is checked by hand. At OUT = V(IN) every output finger is biased exactly as a reference finger, so the output must be 9 x 200 uA = 1800 uA. The bench gives an error of +0.001 % there at every corner, which rules out a wrong ratio, a factor of 2 or a reversed current.

`mirror_p` is judged at OUT = 0.6 V, where the charge pump's output rests. It gives 99.85 uA at tt, 99.69 uA at ss_hot and 100.21 uA at ff_cold (errors -0.15 %, -0.31 % and +0.21 %), and holds its current within 2 % up to OUT = 0.79 V at ss_hot. The cell has no substrate tap of its own, so Magic reports an untied substrate under its well. The charge pump's ring will tie it.

## cap_cmim array (`cmim_array`)

The array places cap_cmim units on a shared Metal5 bottom plate (BOTTOM) and a shared TopMetal1 top plate (TOP). Each unit's Metal5 plate is 0.6 um wider than its MIM on every side (Mim.c), the TopMetal1 plate covers the MIM, and Vmim cuts of 0.42 um sit 0.42 um inside the MIM. Optional rings of dummy units have both plates on a tie net. The tail shunt needs no matching, so the cell has no dummies. A MIM has no substrate terminal, so the cell has no tap ring.

| Figure | Value |
|---|---|
| Units | 2 x 2, each 18.2 x 18.2 um |
| Capacitance, kit model at tt | 1999.1 fF (1.5 fF/um2 x area + 0.04 fF/um x perimeter, a unit 499.8 fF) |
| Area | 1552.4 um2 |
| Wiring | 29.65 fF: BOTTOM to TOP 8.77 fF, BOTTOM to substrate 15.42 fF, TOP to substrate 5.47 fF |

The capacitance is the kit model's formula, which an ngspice operating point on the netlist also gave (1.999088 pF at tt). Area and wiring come from `signoff run signoff/vco.toml`.

## MOS varactor array (`varactor_array`)

The varactor array holds inversion-mode sg13_lv_nmos fingers in two halves that mirror each other about the cell's vertical axis, one half for each tank side. The gates are on VP or VN, sources and drains on VTUNE, and the body is the substrate, tied by a ring on VSS. Each half has two rows of 20 fingers of 2 um at l 0.13 um (80 um), with a dummy at each row end whose gate sits on VTUNE. Every gate is contacted at both ends, which cuts the poly's share of the gate resistance to a quarter of a one-sided contact. VTUNE runs on a Metal3 spine on the axis, VP and VN on spines at the outer sides. The kit's sg13_hv_svaricap is not used (finding R1).

| Figure | Value |
|---|---|
| Area | 217.7 um2 |
| Wiring | 36.3 fF: VP and VN to VTUNE 9.61 fF each, to VSS 7.29 fF each, VSS to VTUNE 2.47 fF |

The varactor bench (`benches/varactor_ac.sp`, figures by `moorlc/characterise.py`) drives 1 V differentially between VP and VN around a common mode of 1.2 V, at 20 GHz, and steps VTUNE from 0 to 1.2 V in 0.1 V steps. C is the capacitance of one side, 2 Im(Y) / w, and Q is Im(Y) / Re(Y). The table comes from `make primitive-benches` (`signoff sim signoff/vco.toml varactor` at each corner).

| Corner | Netlist | C max | C min | Ratio | Q least (at VTUNE) | Q at 0.6 V |
|---|---|---|---|---|---|---|
| tt | schematic | 159.6 fF | 101.6 fF | 1.57 | 39.8 (0 V) | 45.8 |
| tt | extracted | 135.1 fF | 97.0 fF | 1.39 | 61.5 (0 V) | 70.7 |
| ss_hot | schematic | 153.0 fF | 98.2 fF | 1.56 | 41.5 (0 V) | 48.7 |
| ss_hot | extracted | 130.7 fF | 94.7 fF | 1.38 | 64.2 (0 V) | 75.2 |
| ff_cold | schematic | 166.3 fF | 105.1 fF | 1.58 | 38.2 (0 V) | 42.4 |
| ff_cold | extracted | 139.6 fF | 99.4 fF | 1.40 | 58.9 (0 V) | 65.4 |

Extraction lowers the tuning ratio from 1.57 to 1.39, and the VCO must be sized on the extracted figures. The wiring adds 16.9 fF a side. The rest comes from the devices themselves. The schematic holds one device a finger, as Magic extracts the layout, so both give every finger its own fringe term. Magic writes its devices with pre_layout=0, and the kit's model card then shortens the gate overlap. With the wiring left out, the extracted netlist gives 118.2 fF at VTUNE 0 and 80.1 fF at 1.2 V at tt, against 159.6 and 101.6 fF for the schematic. The span of one side is therefore 38 fF extracted against 58 fF in the schematic.

The model's Q is checked by hand at VTUNE 0.6 V at tt, on the schematic, where the gate sits at Vgs = 0.6 V just above the threshold of 0.510 V that the operating point gives. Each finger's channel, contacted at both ends, gives R = L / (12 u Cox W Vov) with u = 0.02 m2/Vs, Cox = 3.9 e0 / 2.2404 nm = 15.41 fF/um2 (the model card's oxide thickness), W = 2 um, L = 0.13 um and Vov = 0.090 V, that is 195.0 ohm a finger and 4.88 ohm for 40 fingers. The gate adds, per finger, the salicided poly (7.0 ohm/sq, SG13G2 Process Specification, Section 2.7) contacted at both ends, 7.0 x 2 / 0.13 / 12 = 8.97 ohm, and one contact (15 ohm) and one Via1 (9 ohm) at each end in parallel, 12 ohm (Section 2.14), so 0.52 ohm for the half. With C = 138.6 fF from the bench, Q = 1 / (2 pi 20 GHz x 5.40 ohm x 138.6 fF) = 10.6.

**The model's Q of 45.8 is 4.3 times the hand figure, well over the 1.5 allowed, so the model overstates the varactor's Q near threshold.** At VTUNE 0 the channel is strongly inverted (Vov 0.749 V) and the hand figure is 44.9 against the model's 39.8, so there the two agree. The loss peaks at mid tuning, where the tank's loss budget is set. The VCO benches must carry the calculated channel and gate loss across the tank as a function of VTUNE (second review, case C3), and must not rely on the model's Q.

Finding R1 is checked on the array itself by `benches/varactor_tran.sp`, run by `make primitive-benches` at ss_hot and ff_hot (both at 125 C) on the extracted netlist. It drives each side with 0.5 V peak at 20 GHz about 1.2 V for 2 ns at VTUNE 0, 0.6 and 1.2 V. All six runs reached 2 ns. The peak current of one side at VTUNE 0 was 8.24 mA at ss_hot and 8.64 mA at ff_hot. By hand, 2 pi 20 GHz x 130.7 fF x 0.5 V = 8.21 mA at ss_hot, within 0.4 %, using the extracted C from the table.

### Coupled form (`varactor_coupled`)

The same generator takes a `coupling` option for when the device_stress row rules out a gate tied to the tank (finding R6). Each half's gates then form a node of their own (GP, GN). A cap_cmim couples that node to the tank port, and an rppd biases it from the port VB, so the gates sit at a DC bias of our choice and see the coupled part of the tank swing. The bottom plate faces the tank port, because its Metal5 has the larger capacitance to the substrate, which the tank absorbs while the gate node would lose swing to it. The capacitors sit outside the guard ring, and the resistors run below it with one VB strap across the axis.

| Figure | Value |
|---|---|
| Fingers | 2 rows of 20 fingers of 2 um a side (80 um), l 0.18 um |
| Coupling capacitor | 28 x 28 um, 1.180 pF by the kit model's formula |
| Bias resistor | rppd 0.5 x 40 um, 20.45 kOhm |
| Bias corner, 1 / (2 pi R C) | 6.6 MHz |
| Area | 2902.8 um2 |
| Wiring on each gate node | 14.0 fF to VSS, 10.1 fF to VTUNE, 2.6 fF to its tank port |

The cell passes DRC, LVS (two cap_cmim, two rppd and 80 fingers, sizes compared) and the pex check in `signoff run signoff/vco.toml`. The varactor bench has not been run on this form. The VCO sizing chose it, at l 0.18 um, to keep the swing inside the device_stress row (VCO sizing, Why these sizes).

## Spirals (`spiral_tank`, `spiral_tail`)

The spirals are regular octagons on TopMetal2, with TopMetal1 underpasses and TopVia2 arrays at the crossings. `spiral_tank` has two turns and a centre tap and is the kit's `inductor3`. `spiral_tail` has one turn and is the kit's `inductor2`, which the kit's deck writes as class `inductor`. Both carry the IND marker, the device text and the IND pins with their LA, LB (and LC) texts where the feeds meet the marker's edge, so the kit's KLayout LVS deck recognises them. A closed substrate ring on VSS sits 15 um outside every turn (the inductor_keepout row), and the feeds cross it on TopMetal2. The deck measures d as the marker's extent less 2 n w and 2 (n - 1) s, which is the inner width of the innermost turn across its flats. The generator takes the outer width across the flats and states d from it.

| Cell | Device | w | s | Outer | d (deck) | Turns | Cell area |
|---|---|---|---|---|---|---|---|
| `spiral_tank` | inductor3 | 8 um | 2 um | 108 um | 72 um | 2 | 19471 um2 |
| `spiral_tail` | inductor (inductor2) | 8 um | 2 um (feed gap) | 170 um | 154 um | 1 | 40618 um2 |

Areas come from `signoff run signoff/vco.toml`. The kit's LVS deck reads w, s, d and nr_r exactly as the schematics state them. A lone spiral fails the kit's global density rules (TopMetal1, TopMetal2 and the lower metals), which `signoff run` does not judge on these cells. No filler is drawn inside the IND marker.

### Model

`moorlc/spiral_model.py` writes `build/models/spiral.lib` with the subcircuits `inductor` (LA, LB, SUB) and `inductor3` (LA, LC, LB, SUB), in the pin order that the kit's deck writes (it sorts the ports by position). Each takes w, s, d and nr_r and holds only the inductance and the metal resistance.

- The inductance is the current-sheet expression for an octagon (Mohan et al., Simple Accurate Expressions for Planar Spiral Inductances, Section III). For `inductor3`, each half is a current sheet of half the turns on the same mean diameter, and the coupling between the halves follows from the whole.
- The resistance comes from the sheet resistances of TopMetal2 (11 mOhm/sq) and TopMetal1 (18 mOhm/sq) and 1.1 ohm per TopVia2 (SG13G2 Process Specification, Sections 2.13 and 2.14), with their temperature coefficients (3800 and 3700 ppm/K, Section 2.13). Skin effect follows R/Rdc = (t/delta) / (1 - exp(-t/delta)), and a two-branch ladder is fitted to it at 20 and 40 GHz. It stays within 1.1 % of the skin-effect value at -40, 27 and 125 C.
- The extraction writes, on each end terminal, the oxide capacitance of half the spiral's metal to a substrate node, with the substrate's resistance and capacitance below it (substrate resistivity 50 ohm cm, Section 2.13), and, between LA and LB, the turn-to-turn sidewall capacitance and the underpass overlap.

The figures below are metal only, printed by `python3 -m moorlc.spiral_model --show` at 27 C.

| Cell | L at 20 GHz | R at 20 GHz | Q at 20 GHz | L at 40 GHz | R at 40 GHz | Q at 40 GHz | R at DC |
|---|---|---|---|---|---|---|---|
| `spiral_tank` | 598.4 pH | 3.87 ohm | 19.4 | 585.4 pH | 5.36 ohm | 27.4 | 0.954 ohm |
| `spiral_tail` | 423.9 pH | 3.39 ohm | 15.7 | 411.9 pH | 4.76 ohm | 21.8 | 0.724 ohm |

Q at 20 GHz falls to 16.5 (tank) and 13.3 (tail) at 125 C, and rises to 22.2 and 18.0 at -40 C, from the metals' temperature coefficients (second review, C2). The fitted ladder also moves L by about 0.5 % over that range.

The current-sheet inductance is checked against a Greenhouse summation of the same octagons, our own code in `tests/test_spiral_model.py` (segments' self-inductance and every pair's mutual inductance). It gives 554.3 pH for the tank against 591.9 pH from the current sheet (+6.8 %), and 383.9 pH for the tail against 417.9 pH (+8.9 %), both inside the 10 % limit. The tail is also worked by hand in the same file. The emitted subcircuits match the Python model in an ngspice .ac run to 0.01 %.

### Extracted cells

`moorlc/extract.py` runs KLayout-PEX 0.6.12 (2.5D engine) on each spiral cell and writes `build/pex/CELL.spice`, with the model's oxide and substrate network on the terminal nets. Both KLayout-PEX and the kit's deck leave the metal inside the IND marker out of the wiring, so the spiral's own capacitance comes only from that network, and nothing is counted twice (finding R5). The bench `benches/spiral_ac.sp` drives each cell with 1 V between LA and LB on the extracted netlist. The table comes from `make primitive-benches` (`signoff sim signoff/vco.toml spiral_ac`).

| Corner | Tank L, 20 GHz | Tank Q, 20 GHz | Tank L, 40 GHz | Tank Q, 40 GHz | Tail L, 20 GHz | Tail Q, 20 GHz | Tail L, 40 GHz | Tail Q, 40 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 660.6 pH | 16.4 | 926.8 pH | 14.4 | 442.8 pH | 14.2 | 494.4 pH | 15.8 |
| ss_hot | 664.6 pH | 14.0 | 929.6 pH | 12.5 | 446.2 pH | 12.1 | 496.0 pH | 13.6 |
| ff_cold | 657.8 pH | 18.6 | 924.9 pH | 16.0 | 440.6 pH | 16.2 | 493.3 pH | 17.7 |

The shunt capacitance raises the apparent inductance towards self-resonance, so the tank reads 661 pH at 20 GHz against 598 pH of metal alone. The tank is used at 20 GHz and the tail at 40 GHz. One point is checked by hand. For the tail at 20 GHz and tt, each terminal sees its 27.8 fF of oxide in series with the 22.1 fF below it (the 2389 ohm in parallel is 6.6 times the capacitor's reactance there), 12.3 fF, so 6.2 fF differentially, plus 0.3 fF of feed. With 423.9 pH, w^2 L C = 1.579e22 x 423.9e-12 x 6.4e-15 = 0.043, and L / (1 - 0.043) = 442.9 pH, against 442.8 pH from the bench.

On `xcp_pair`, where Magic can extract too, KLayout-PEX finds 11.24 fF of wiring capacitance and sign-off's Magic 16.77 fF, 33 % apart, over the 30 % that the plan allows. The gap is in the sidewall terms. On two Metal1 lines 20 um long, 0.5 um wide and 0.18 um apart, KLayout-PEX gives 2.34 fF between them, Magic 8.3.629 (in a scratch `signoff extract`) 4.42 fF, and a hand estimate 2.21 fF (Sakurai and Tamaru's fit, in `tests/test_extract.py`), while their capacitances to the substrate agree within 1 %. At the new pair size (4 fingers of 3.5 um) the two give 11.17 and 15.97 fF, 30.1 % apart. The cause is our own extraction, not sign-off: KLayout-PEX 0.6.12 halves the kit's sidewall coefficient on purpose in its rcx25 sidewall and fringe extractor, so from 0.3 um spacing up it gives about half the physical coupling, while Magic is high only near minimum spacing. The miss is listed in `signoff/pending` under `moorlc:extract:own` as our own open item, the correction belongs to the VCO's extraction (step 7), and the test stays in as an expected failure.
