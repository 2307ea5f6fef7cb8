# VCO sizing

The VCO is the cross-coupled NMOS oscillator of the plan, drawn in `xschem/vco.sch` from our own cells and a few kit devices. `python -m moorlc.schematic` writes the schematic from the size table in `moorlc/cells.py`, so the schematic and the sign-off cells always carry the same sizes. The pair, the varactor fingers and the buffers are placed with the kit's RF symbol, so every netlist that sign-off simulates runs them in the RF form of the MOS model (`rfmode=1`).

The sections from The varactor in the RF form to Room for the layout size the schematic at step 5 (114 um spiral, 1:13 tail). The extracted VCO led to the 106 um spiral and the 1:11 tail of the table below (Extracted VCO).

| Part | Cell or device | Size |
|---|---|---|
| Pair | `xcp_pair` | 2 x 14 um (4 fingers of 3.5 um), l 0.13 um, RF form |
| Tank | `spiral_tank` (inductor3) | 2 turns, w 8 um, s 2 um, 106 um across (580 pH, Q 19.3 at 20 GHz and 27 C by `python3 -m moorlc.spiral_model --show 8e-6 2e-6 70e-6 2`), centre tap on VDD |
| Varactors | `varactor_coupled` | 2 x 76 um (38 fingers of 2 um), l 0.13 um, RF form, gates coupled through 1.18 pF cap_cmim and biased through 20.5 kOhm rppd |
| Varactor bias | rppd divider, 25 um over 50 um | VVAR = 0.8 V, about 29 uA from VDD |
| Tail | `mirror_n` 1:11, l 1 um | 2.2 mA from the 200 uA reference |
| Tail shunt | `cmim_array` | 2.0 pF |
| Source spiral | `spiral_tail` (inductor2) | 1 turn, w 8 um, 170 um across |
| Buffers | sg13_lv_nmos, RF form | 6 um (4 fingers), l 0.13 um, gates coupled through 97 fF cap_cmim from the tank, biased at 0.48 V through 20.5 kOhm rppd from a divider |

## The varactor in the RF form

The kit's quasi-static model gives the varactor a Q of 40 to 65 at 20 GHz at every tuning voltage, because it has no distributed channel. The RF form switches on the non-quasi-static channel (five collocation points), a gate resistance (rgo 40 ohm a finger and rshg 3 ohm/sq) and bulk and junction resistances. `python3 -m moorlc.varactor` gives C and Q of one finger in both forms against VTUNE, with two hand expressions beside them. The whole-capacitance bound puts all of C behind the strong-inversion channel resistance L / (12 u Cox W Vov) and the gate, and the channel-share bound puts only the capacitance above its VTUNE 1.2 V value behind the channel. Neither applies where Vov is 20 mV or less.

For the VCO's finger (w 2 um, l 0.13 um, gate at 0.8 V):

| Corner | Least RF Q | At VTUNE | Nearest point with Vov over 20 mV | RF Q there | Hand Q, whole C | Hand Q, channel share |
|---|---|---|---|---|---|---|
| tt | 13.1 | 0.3 V | 0.25 V (72 mV) | 13.2 | 7.8 | 34.2 |
| ss_hot | 14.1 | 0.25 V | 0.25 V (65 mV) | 14.1 | 5.1 | 27.7 |
| ss_cold | 11.3 | 0.2 to 0.25 V | 0.2 V (59 mV) | 11.3 | 9.3 | 38.3 |
| ff_cold | 11.4 | 0.3 V | 0.3 V (49 mV) | 11.4 | 7.6 | 34.9 |
| ff_hot | 14.0 | 0.35 V | 0.35 V (60 mV) | 14.0 | 4.5 | 25.7 |

At these points the model's Q lies between the two bounds at every corner. In strong inversion the RF form is lossier than both (Q 15.7 at VTUNE 0 and tt, against 24.1 and 51.1 by hand), and in depletion its Q is still only about 30, because the model's gate network holds about 95 ohm a finger against 21 ohm for the salicided gate by hand, mostly the card's rint and rgo. The quasi-static form's least Q is 39 to 43, at VTUNE 0. Fingers of l 0.18 um reach only 7.6 to 8.6 in the RF form, so the varactor went to l 0.13 um. The tran bench's points VTUNE 0.2, 0.25, 0.3 and 0.35 V hold the least-Q point of every corner.

The RF form also adds capacitance. Its charge width offset (dwq, +0.48 um) widens the channel charge, so at VTUNE 0 a finger holds 0.71 to 0.89 fF more than in the quasi-static form (4.63 against 3.84 fF at tt), while at VTUNE 1.2 V it holds 0.12 to 0.16 fF less. The extra charge follows the inversion layer, so it is not wiring that an extraction would find. The kit itself gates only its fringe term with pre_layout. Magic's extraction writes the fingers with pre_layout=0, which removes 1.40 fF a finger of the RF form at VTUNE 0 and 0.82 fF at 1.2 V (a one-off .ac of one finger written both ways, tt), and puts 0.67 fF a finger of gate wiring in its place (25.5 fF on each gate node of `varactor_coupled` in `signoff run`, over 38 fingers). So the extracted netlist does not count layout capacitance twice. It is the schematic that holds more fixed capacitance than the layout will. The band below is sized with the RF form on both.

## Why these sizes

With the RF form, the step-4 sizing stops at ss_hot between VTUNE 0 and 0.5 V (attempt 1 below). Three effects of the RF form drove the new sizes.

- **The pair loses most of its negative conductance to the non-quasi-static channel.** With only the pair (18 um in 8 fingers) in the RF form, the tank shows an Rp of 556 to 561 ohm over VTUNE at tt, against 854 to 999 ohm with every device quasi-static. Wide fingers help, since the model gives a narrow finger less current at the same bias. With the varactor still quasi-static, 12 um in four fingers gave a loop gain of 2.29 to 2.44 at tt, the same 12 um in twelve fingers 1.93 to 1.99, and 18 um in eight fingers 2.15 to 2.17. The two-row common-centroid order needs a multiple of four fingers a device, so the pair is 4 fingers of 3.5 um.
- **The varactor costs a fifth of the loop gain at every tuning voltage.** Even in depletion the RF form's Q is only about 30. The varactor is sized for the band and no larger, at l 0.13 um.
- **A larger spiral raises Rp, but its oxide capacitance is left out of the schematic.** The extraction adds each spiral terminal's oxide and substrate network, about 23 fF on each side of the 114 um spiral, which lowers the band by 5 to 7 %. A 144 um spiral gave the loop gain but moved the extracted band 14 % below the schematic's (attempt 2). The 114 um spiral is the compromise.

The gates of the varactors sit at 0.8 V, not 0.9 V. At VTUNE 0 a varactor gate sees VVAR plus half the swing, which reached 1.53 V at 0.9 V in attempt 2. The tail went from 1:9 to 1:13 (2.6 mA). At 1:12 the least swing was 0.556 V at ss_hot (attempt 3), and at 1:14 the largest stress was 1.536 V at ss_cold (attempt 4), over the 1.5 V that 10 % inside the row asks for. The core then draws at most 3.02 mA (ff_cold), inside the 3.33 mA that the stretch FOM row allows at -100 dBc/Hz (finding R10). At 0.3 V and ss_hot the 1:13 mirror gives 2.47 mA with Vdsat 0.257 V (`make mirror-study`).

## Attempts

Each attempt ran the tran bench on the schematic with the RF form at the corners named. The tuning points were VTUNE 0, 0.3, 0.4, 0.5 and 1.2 V in attempt 1, the same and 0.6 V in attempt 2, and the bench's present six from attempt 3 on.

| Attempt | Sizes | Result |
|---|---|---|
| 1 | Step-4 sizes: 108 um spiral, 12 um pair of 8 fingers, 1:9, 2 x 80 um varactor at l 0.18 um, VVAR 0.9 V | No oscillation at ss_hot at VTUNE 0, 0.3 and 0.4 V, and 0.019 V, unsettled, at 0.5 V. At tt the least swing is 0.272 V (VTUNE 0.4 V, start-up 20.3 ns). Small-signal loop gain 0.95 to 1.38 at ss_hot. |
| 2 | 144 um spiral, 12 um pair of 4 fingers, 1:12, 2 x 44 um varactor at l 0.13 um, VVAR 0.9 V | Swing 1.06 to 1.58 V at ss_hot, stress 1.68 V at VTUNE 1.2 V and 1.53 V on a varactor gate at VTUNE 0. With the cells extracted, a 1:10 variant of the same tank with VVAR 0.8 V moved its small-signal band at ss_hot from 19.32 to 23.16 GHz to 17.81 to 19.87 GHz. Two points stopped with 'timestep too small', which the bench now avoids with trtol=1. |
| 3 | 108 um spiral, 12 um pair of 4 fingers, 1:12, 2 x 88 um varactor at l 0.13 um, VVAR 0.8 V | Least swing 0.556 V at ss_hot (VTUNE 0.25 V), under the row; stress 1.24 V at most; loop gain 1.41 at ss_hot (`benches/vco_loopgain.sp`). |
| 4 | The sizes above with a 1:14 tail (2.8 mA) | Every tran row holds at the five corners: least swing 0.804 V (ss_hot, VTUNE 0.25 V), start-up 10.5 ns at most, core 3.22 mA at most (ff_cold), but the stress reaches 1.536 V (ss_cold, VTUNE 1.2 V, the pair's Vgs), 7 % inside the row. |
| 5 | The sizes above | Every tran row holds at the five corners (next section). |

Attempts 1 and 2, and the small-signal figures in this note that name no command, were one-off runs of the tran bench or of the loop-gain bench's method on netlists edited by hand, outside the repository's commands. Attempts 3 and 4 are `signoff sim signoff/vco.toml tran --schematic --corner NAME` at those sizes, with the ss_cold point at VTUNE 1.2 V of attempt 4 run alone from the same deck after sign-off's 30-minute limit stopped it (the bench now has 60). Attempt 5 is the sign-off run below.

## Schematic at the five corners

The table comes from `signoff run signoff/vco.toml` in `.ci/run` on a clean clone of the commit that set these sizes (`benches/vco_tran.sp`, figures by `moorlc/measure.py`), which judges the VCO's rows on the schematic while it has no layout. The bench runs VTUNE 0, 0.2, 0.25, 0.3, 0.35 and 1.2 V for 30 ns each. The inner points hold the varactor's least Q at every corner (see above), and every swing settled.

| Corner | f_min | f_max | Range | Core current | Least swing (at VTUNE) | Start-up | Stress (at VTUNE) |
|---|---|---|---|---|---|---|---|
| tt | 19.23 GHz | 23.58 GHz | 20.3 % | 2.95 mA | 0.828 V (0.3 V) | 7.5 ns | 1.405 V (1.2 V) |
| ss_hot | 19.58 GHz | 23.93 GHz | 20.0 % | 2.86 mA | 0.751 V (0.25 V) | 10.4 ns | 1.371 V (1.2 V) |
| ss_cold | 19.50 GHz | 23.88 GHz | 20.2 % | 2.84 mA | 0.808 V (0.2 V) | 7.7 ns | 1.460 V (1.2 V) |
| ff_cold | 18.85 GHz | 23.21 GHz | 20.7 % | 3.02 mA | 0.861 V (0.3 V) | 6.5 ns | 1.424 V (1.2 V) |
| ff_hot | 18.95 GHz | 23.28 GHz | 20.5 % | 3.00 mA | 0.786 V (0.35 V) | 8.3 ns | 1.326 V (1.2 V) |
| Limit | at most 20.0 | at least 20.0 | at least 8 | at most 6.0 | at least 0.6 | at most 20 | at most 1.65 |

Every binding tran row holds at every corner on the schematic in the RF form, at least 10 % inside the row for the swing (25 %), start-up (48 %) and stress (11 %, the pair's Vgs at VTUNE 1.2 V and ss_cold). band_low holds by 2.1 % at ss_hot, less than the 3 % aimed for, and the layout can only lower it. The swing is least near the varactor's least-Q point at each corner and largest at VTUNE 1.2 V, a ratio of 1.5 to 1.7, against 2.4 with the quasi-static model at step 4.

## Room for the layout

`python3 benches/vco_study.py extracted` replaces every cell by the netlist that `signoff run` extracted from it (Magic for the MOS and capacitor cells, with `pre_layout=0` on every finger, and our own extraction for the spirals), keeps the pair, the varactor fingers and the buffers in the RF form, and adds a routing allowance for the wiring between the cells: 20 pH in series on each side between the tank spiral and the tank nets (the drawn-feed estimate of case C1) and 10 fF across the tank. It ran at the 1:14 tail of attempt 4, over the bench's six points and 30 ns, and every swing settled.

| Corner | f_min | f_max | Range | Least swing | Swing at VTUNE 1.2 V | Start-up | Stress |
|---|---|---|---|---|---|---|---|
| tt | 17.58 GHz | 19.80 GHz | 11.8 % | 1.230 V | 1.874 V | 8.3 ns | 1.944 V |
| ss_hot | 17.81 GHz | 19.97 GHz | 11.4 % | 1.130 V | 1.723 V | 9.8 ns | 1.814 V |
| ss_cold | 17.78 GHz | 19.95 GHz | 11.5 % | 1.253 V | 1.998 V | 7.8 ns | 2.052 V |
| ff_cold | 17.32 GHz | 19.59 GHz | 12.3 % | 1.298 V | 1.946 V | 7.4 ns | 2.011 V |
| ff_hot | 17.37 GHz | 19.63 GHz | 12.2 % | 1.151 V | 1.689 V | 9.5 ns | 1.790 V |

With this allowance the extracted VCO does not reach 20 GHz at any corner, and its stress is over the 1.65 V row everywhere. Against the schematic of attempt 4 (same tail) the band falls 9 % at f_min and 16 % at f_max (ss_hot, 19.58 to 17.81 and 23.89 to 19.97 GHz), and the swing rises by 35 to 40 % (0.804 to 1.130 V least swing at ss_hot, 1.385 to 1.874 V at VTUNE 1.2 V and tt). A one-off .ac of the loop-gain bench's kind on the extracted cells without the allowance put the ss_hot resonance at VTUNE 1.2 V at 21.77 GHz against 23.58 GHz on the schematic, so about half of the drop at f_max is the cells' own capacitance (mostly the tank spiral's oxide network, about 23 fF a side) and the rest the allowance and the larger swing.

The swing rises because the extracted devices are less lossy. In the RF form a finger written with `pre_layout=0` holds 1.40 fF less at VTUNE 0 than the schematic's `pre_layout=1` finger, and its Q at 20 GHz is 22 against 16, while Magic puts back 0.67 fF a finger as lossless wiring. The loop-gain bench's kind of .ac gave a tank Rp of 711 to 852 ohm at ss_hot on the extracted cells against 546 to 648 ohm on the schematic. So the schematic and Magic's extraction disagree by about 30 % on the tank's loss, and the device convention that step 7 must state (finding R13) decides which side our own extraction of the VCO lands on.

The aim of 3 % between 20 GHz and each band edge with the allowance is therefore not met. The figures stand in `signoff/pending` under band_high and device_stress, and the tank and the tail are to be set again against the VCO's own extraction once its device convention and sidewall correction are in place (step 7). The directions are known. The band needs about 5 % more at its top after extraction, which fixed capacitance (buffer coupling, pair width) or a smaller spiral with more varactor can give. Scaled linearly with the tail current, a tail near 1:10 would bring the extracted swing at VTUNE 1.2 V near 1.4 V, but on the schematic it would leave the least swing near 0.57 V at ss_hot, under the row, so the two views can only both hold with a flatter swing over tuning, which amplitude control of the tail would give.

## Extracted VCO

`python3 -m moorlc.extract vco` (run by `make`) extracts the laid-out VCO whole through KLayout-PEX, 2.5D, in about 21 s, and writes `build/pex/vco.spice`, which `signoff/vco.toml` names as the cell's extracted netlist. Sign-off's pex check passes on it (554 fF of wiring). Our extraction path differs from KLayout-PEX as installed in these ways:

- **Devices.** Every MOS is written with `pre_layout=0`, as Magic writes it. The extraction draws the wiring, and the kit's default of 1 would add its own estimate of it. The fingers of the schematic's RF sizes (pair, varactors, buffers; 92 in the VCO) get `rfmode=1`, and the dummies stay quasi-static.
- **Fingers in parallel.** Fingers on the same nets with the same model and parameters are written as one device with their count in `m`, which the kit's subcircuit hands to the model's `mult`. The VCO's 156 MOS fingers become 27 devices, and its 76 varactor fingers two. The RF form gives each device about 40 internal nodes, so a tran run of the VCO takes about a fifth of the time: a 10 ns run at tt, VTUNE 0.25 V, took 73.2 s before merging and 14.6 s after, and `python3 -m moorlc.measure` read 20.069 GHz, 0.9319 V of swing and 6.515 ns of start-up from both (stress 1.2646 against 1.2644 V). `tests/test_extract.py` simulates 38 varactor fingers in the RF form against the one device that the merge writes, DC and at 20 GHz, to 1e-6. `signoff run --only spec` on the merged netlist gave every figure of attempt 2 in the table below, at each corner, to the digits printed there, in 248 s on 8 cores (19 CPU-minutes) where the spec check of the run of 51f775e took 1206 s.
- **MIM capacitors.** KLayout-PEX counts a MIM as a fixed 1.5 fF/um2 to Metal5 at every corner. That term is dropped, and the kit's `cap_cmim` devices of the deck's netlist are written instead, so their corners apply.
- **Sidewall.** The kit's sidewall coefficient, which KLayout-PEX halves, is put back. Against `moorlc/field2d.py` (Metal1 lines 0.16 um wide, 20 um long), ours gives 1.297 against 1.096 fF at 0.5 um and 0.609 against 0.576 fF at 1 um spacing, and KLayout-PEX as installed 0.649 and 0.305 fF. At 0.18 um ours gives 4.67 against 2.55 fF, as Magic does. That case is a listed miss in `tests/test_extract.py`.
- **Feeds.** `moorlc/feeds.py` measures each spiral's feeds in the GDS, from the pin to their first branch, and the spiral model takes their inductance in series with LA and LB (`lfa`, `lfb`). The tank's feeds run 20.3 um on TopMetal1 to the taps, 6.43 pH a side, and a summation over filaments of the same layout gives 6.28 pH. The source spiral's feeds give 7.1 pH (TAIL) and 12.4 pH (CS). The pair's 43 um beyond the taps is not modelled.

`python3 -m moorlc.node_capacitance CELL` compares the total capacitance of every port node, by .ac at 100 MHz, between our extraction and Magic's (`signoff extract`):

| Cell | Port | Ours | Magic | Difference |
|---|---|---|---|---|
| xcp_pair (ports at 0.6 V) | DA, DB | 27.32 fF | 26.18 fF | +4.4 % |
| | CS | 24.72 fF | 24.21 fF | +2.1 % |
| varactor_coupled (VTUNE 0, VB 0.8 V) | VP, VN | 144.64 fF | 144.58 fF | +0.0 % |
| | VTUNE | 335.0 fF | 452.3 fF | -25.9 % |
| | VSS | 155.4 fF | 279.6 fF | -44.4 % |

With `pre_layout` left to the kit's default, our DA would read 30 % higher and our VP 28 % higher. The VTUNE and VSS gap is Magic's. It writes the whole VTUNE diffusion on one finger and `as=0` on the other 83, and the kit's model fills those in with its own figures, so Magic's netlist holds about 166 um2 of junction where 66 um2 are drawn (`moorlc:tool:magic_junctions`).

### At five corners

Extracted attempt 1 is the step-5 sizes, run with the six-point bench by `signoff sim signoff/vco.toml tran --corner NAME`. Extracted attempt 2 is the present sizes, run with the short-form bench of sign-off (VTUNE 0, 0.25 and 1.2 V for 24 ns) in the same way. `signoff run` in `.ci/run` on a clean clone of ed026d9 gave the same figures and passed every row.

| Corner | Schematic, step 5: f_min / f_max / stress | Attempt 1 (114 um, 1:13): f_min / f_max / least swing / stress | Attempt 2 (106 um, 1:11): f_min / f_max / range / core / least swing / start-up / stress |
|---|---|---|---|
| tt | 19.23 / 23.58 GHz / 1.405 V | 17.87 / 19.93 GHz / 1.064 V / 1.799 V | 19.15 / 21.40 GHz / 11.1 % / 2.56 mA / 0.937 V / 6.5 ns / 1.509 V |
| ss_hot | 19.58 / 23.93 GHz / 1.371 V | 18.07 / 20.11 GHz / 1.027 V / 1.668 V | 19.31 / 21.60 GHz / 11.2 % / 2.49 mA / 0.884 V / 8.8 ns / 1.407 V |
| ss_cold | 19.50 / 23.88 GHz / 1.460 V | 18.12 / 20.09 GHz / 1.054 V / 1.906 V | 19.47 / 21.57 GHz / 10.2 % / 2.47 mA / 0.997 V / 6.5 ns / 1.608 V |
| ff_cold | 18.85 / 23.21 GHz / 1.424 V | 17.60 / 19.74 GHz / 1.074 V / 1.879 V | 18.87 / 21.19 GHz / 11.6 % / 2.62 mA / 0.943 V / 5.6 ns / 1.578 V |
| ff_hot | 18.95 / 23.28 GHz / 1.326 V | 17.59 / 19.77 GHz / 1.028 V / 1.646 V | 18.78 / 21.22 GHz / 12.2 % / 2.60 mA / 0.890 V / 7.3 ns / 1.374 V |
| Limit | at most 20 / at least 20 / at most 1.65 | | at most 20 / at least 20 / at least 8 / at most 6 / at least 0.6 / at most 20 / at most 1.65 |

Extraction moves the band down by 7 % at f_min and 16 % at f_max against the schematic at the same sizes (attempt 1), since the spirals' oxide networks, the feeds and the wiring add fixed capacitance, and it raises the least swing by 25 to 37 %, since our `pre_layout=0` fingers are less lossy than the schematic's. Attempt 1 missed band_high at tt, ff_hot and ff_cold and device_stress at every corner but ff_hot. Attempt 2 shrinks the tank spiral from 114 to 106 um (L from 648 to 574 pH by the model) to raise the band by about 6 %, and the tail from 1:13 to 1:11 to cut the swing. Every tran row now holds at every corner. band_low holds by 2.7 % at ss_cold, band_high by 5.9 % at ff_cold, and device_stress by 2.5 % at ss_cold (the pair's Vgs at VTUNE 1.2 V). The 3 % aim at band_low and 10 % inside the stress row are not met. The least swing is at VTUNE 0.25 V at every corner of attempt 2, 0.884 V at ss_hot.

### Six tuning points on the extraction

`python3 benches/vco_study.py whole` runs the six points of the long form (VTUNE 0, 0.2, 0.25, 0.3, 0.35 and 1.2 V, 30 ns each, a run a point) on our extraction of the whole VCO at the five corners. On the extraction of be6339a it took 8.2 minutes with six runs at once (37 CPU-minutes):

| Corner | f_min / f_max | Least swing, at VTUNE | Least swing of the short form's three points | Start-up, greatest, at VTUNE | Stress |
|---|---|---|---|---|---|
| tt | 19.14 / 21.40 GHz | 0.9373 V, 0.25 | 0.9373 V | 6.543 ns, 0 | 1.509 V |
| ss_hot | 19.31 / 21.60 GHz | 0.8839 V, 0.25 | 0.8839 V | 8.828 ns, 0 | 1.407 V |
| ss_cold | 19.47 / 21.57 GHz | 0.9719 V, 0.2 | 0.9966 V | 6.651 ns, 0.2 | 1.608 V |
| ff_cold | 18.87 / 21.19 GHz | 0.9426 V, 0.25 | 0.9426 V | 5.65 ns, 1.2 | 1.578 V |
| ff_hot | 18.78 / 21.22 GHz | 0.8725 V, 0.35 | 0.8898 V | 7.33 ns, 0 | 1.374 V |

The band's ends and the stress are those of the short form at every corner, since the frequency rises with VTUNE and the stress peaks at 1.2 V. The least swing moves off 0.25 V at two corners: the short form reads it 2.5 % high at ss_cold and 2.0 % high at ff_hot, and the least of all is 0.8725 V at ff_hot, VTUNE 0.35 V, against 0.884 V in sign-off. The start-up at ss_cold is 2.5 % longer at 0.2 V than the short form's. The swing row holds by 45 % and the startup row by 56 % either way, so the short form stays in sign-off.

### The schematic at the present sizes

The VCO is signed off on its extraction, and the present sizes were set on it. `signoff sim signoff/vco.toml tran --schematic --corner NAME`, the short form on the schematic of 446c0d7, gives for comparison:

| Corner | f_min / f_max | Range | Core | Least swing (VTUNE 0.25 V) | Start-up | Stress |
|---|---|---|---|---|---|---|
| tt | 20.45 / 25.23 GHz | 20.9 % | 2.54 mA | 0.622 V | 8.30 ns | 1.213 V |
| ss_hot | 20.78 / 25.58 GHz | 20.7 % | 2.48 mA | 0.541 V | 12.50 ns | 1.183 V |
| ss_cold | 20.72 / 25.56 GHz | 20.9 % | 2.47 mA | 0.590 V | 7.71 ns | 1.247 V |
| ff_cold | 20.07 / 24.83 GHz | 21.2 % | 2.61 mA | 0.666 V | 6.88 ns | 1.218 V |
| ff_hot | 20.16 / 24.89 GHz | 21.0 % | 2.60 mA | 0.637 V | 10.09 ns | 1.159 V |

The schematic misses band_low at every corner and swing at ss_hot and ss_cold. It carries none of the wiring, spiral oxide and feed capacitance that the extraction adds, so its band sits 6 to 19 % higher than the extraction's, and its `pre_layout=1` fingers add the kit's own estimate of the finger wiring and are lossier, so its least swing is 28 to 41 % under the extraction's. Scaled from step 5, the least swing had been expected near 0.60 V at ss_hot; it is 0.541 V. These are figures of a netlist that sign-off does not judge for the VCO, and no row of `signoff/pending` stands for them.

## Loop gain

`benches/vco_loopgain.sp` takes the pair's gm at the balanced operating point, drives the tank differentially, finds the frequency where the admittance is real, and reads the tank's conductance there as that admittance plus gm / 2 (finding R7). With the RF form the figure also counts the pair's own loss at 20 GHz as tank loss. `benches/inline_vco.py` inlines the vco netlist so that the bench reaches the tank, and writes the gm line: device XM1 of the schematic's pair, or on our extraction the sum of the four fingers whose gate is on TN. The bench runs VTUNE 0, 0.25 (the least-Q point of the tran bench at ss_hot) and 1.2 V.

On our extraction of the whole VCO, `python3 benches/vco_study.py loopgain` (run at this step on the present sizes):

| Corner | gm a side | Core current | Loop gain at VTUNE 0 / 0.25 / 1.2 V | Rp at VTUNE 0 / 0.25 / 1.2 V | Resonance at VTUNE 0 / 1.2 V |
|---|---|---|---|---|---|
| tt | 6.67 mS | 2.47 mA | 2.43 / 2.41 / 2.94 | 730 / 724 / 881 ohm | 18.75 / 21.40 GHz |
| ss_hot | 5.52 mS | 2.43 mA | 1.89 / 1.91 / 2.27 | 685 / 691 / 823 ohm | 18.95 / 21.53 GHz |
| ss_cold | 6.79 mS | 2.36 mA | 2.71 / 2.66 / 3.33 | 798 / 782 / 980 ohm | 18.86 / 21.54 GHz |
| ff_cold | 7.35 mS | 2.53 mA | 2.80 / 2.72 / 3.39 | 761 / 740 / 922 ohm | 18.52 / 21.23 GHz |
| ff_hot | 6.08 mS | 2.57 mA | 1.98 / 1.99 / 2.37 | 651 / 655 / 780 ohm | 18.63 / 21.28 GHz |

The least loop gain is 1.89, at ss_hot and VTUNE 0, with VTUNE 0.25 V at 1.91 next to it. A second look at that point from the tran bench: in the start-up study's run of the full pair at ss_hot and VTUNE 0, the tank's envelope grows at 4.88 per ns from 7 to 8 ns (`python3 benches/vco_study.py growth RAW 7 8`, a line through the log of the peak of each 0.25 ns), once the kick has died away and the tail has nearly settled. The loop-gain bench predicts (gm / 2 - 1 / Rp) / (2 C) = 5.45 per ns, with C = 118.9 fF resonating with the spiral's 580 pH and the feeds' 12.9 pH at 18.95 GHz. The growth gives a loop gain of 1 + 2 C x 4.88 per ns x Rp = 1.80 against the bench's 1.89, 5 % lower, while the common source still sits 0.02 to 0.03 V above its operating point (0.384 V). The small-signal resonance lies 0.3 to 0.5 GHz under the tran bench's large-signal frequency, since the varactor's mean capacitance falls with the swing.

The schematic at the present sizes (`signoff sim signoff/vco.toml loopgain --schematic --corner NAME`, run at this step) gives the same gm, as it should at the same bias, and a loop gain of 1.42 / 1.39 / 1.67 at ss_hot (VTUNE 0 / 0.25 / 1.2 V), 1.91 / 1.74 / 2.24 at ss_cold and 1.77 / 1.69 / 2.05 at tt. Its Rp is 503 to 607 ohm at ss_hot against 685 to 823 ohm extracted, because the schematic's `pre_layout=1` fingers are lossier and it holds no spiral oxide or wiring. At the step-5 sizes the schematic's least loop gain was 1.65 (ss_hot, VTUNE 0.3 V).

The tail's drain sits at the common-source voltage (the source spiral carries no DC), 0.384 V at ss_hot and 0.350 V at ss_cold in the schematic at the present sizes, against a Vdsat of the mirror's output device of 0.257 V and 0.161 V there (`make mirror-study`).

## Start-up margin

`python3 benches/vco_study.py startup` sweeps the pair's width on our extraction of the whole VCO (`build/pex/vco.spice`) at ss_hot and ss_cold (finding R3). It scales w, ad, as, pd and ps of the eight pair fingers, those whose drain, gate and source all lie on TP, TN and CS, and fails unless it changed exactly those eight and each was in the RF form. The wiring stays as drawn for the full pair. Each tuning point runs 30 ns as a run of its own, at VTUNE 0, 0.25 V (the least-Q point) and 1.2 V, and prints whether its swing settled. `python3 benches/vco_study.py startup 0.4375 0.25` added two widths. Start-up at VTUNE 0 / 0.25 / 1.2 V:

| Pair, a side | ss_hot start-up | ss_hot least swing | ss_hot stress | ss_cold start-up | ss_cold least swing | ss_cold stress | ss_cold f_min |
|---|---|---|---|---|---|---|---|
| 14 um (design) | 8.83 / 8.63 / 7.11 ns | 0.884 V | 1.407 V | 6.46 / 6.49 / 5.66 ns | 0.997 V | 1.608 V | 19.47 GHz |
| 10.5 um | 10.61 / 10.32 / 7.93 ns | 0.874 V | 1.464 V | 7.12 / 7.17 / 6.04 ns | 1.034 V | 1.657 V | 19.83 GHz |
| 7 um (half) | 17.72 / 16.92 / 10.36 ns | 0.756 V | 1.539 V | 8.75 / 8.86 / 6.86 ns | 1.036 V | 1.709 V | 20.17 GHz |
| 6.125 um | 25.32 / 23.58 / 11.96 ns | 0.642 V | 1.560 V | 9.65 / 9.80 / 7.26 ns | 1.017 V | 1.722 V | 20.24 GHz |
| 5.25 um | none at VTUNE 0 and 0.25 V (30 ns reported, unsettled) / 15.26 ns | none | 1.568 V | 11.16 / 11.39 / 7.87 ns | 0.981 V | 1.737 V | 20.30 GHz |
| 3.5 um | none at any point (30 ns reported, unsettled) | none | 1.084 V | 25.93 / 30, unsettled / 11.28 ns | 0.639 V | 1.766 V | 20.24 GHz |

The smallest width that starts within 20 ns at every point is 7 um at ss_hot (6.125 um takes 25.3 ns at VTUNE 0) and 5.25 um at ss_cold (3.5 um has not settled at VTUNE 0.25 V by 30 ns). The design's 14 um is twice the smallest that starts at ss_hot, where it starts in 8.8 ns. VTUNE 0 is the slowest point at ss_hot at every width, as the loop gain has it. The stress at ss_cold rises as the pair narrows, since a narrower pair needs more gate drive for the same current: 10.5 um already misses the device_stress row there (1.657 V), and the frequency rises as the pair's capacitance falls, so f_min passes 20 GHz at ss_cold from 7 um down.

The sweep's half width was checked against the half-width layout itself: the `xcp_half_width` patch applied to a copy, rebuilt and extracted, and run by `python3 benches/vco_study.py startup 1.0` there. It starts in 17.61 / 16.80 / 10.26 ns at ss_hot and 8.73 / 8.85 / 6.83 ns at ss_cold, within 1 % of the scaled netlist, with a stress of 1.717 V at ss_cold and an f_min of 20.33 GHz there (20.05 GHz at ss_hot), a little higher than the scaled netlist's, since the narrower pair's wiring is smaller too.

What each fault is expected to do, from these runs and before the fault runs in sign-off:

- **`xcp_half_width`** starts within the startup row at both slow corners, by 2.4 ns at ss_hot, so the start-up row alone would let it escape. At ss_cold its pair runs at a larger gate swing for the same current and stresses a device to 1.717 V, over the device_stress row's 1.65 V, and its f_min of 20.33 GHz also misses band_low. So it runs as its own command at ss_cold (`python3 benches/vco_study.py check ss_cold`, which fails a point that misses the startup, swing or device_stress row), and is expected to be caught there by device_stress. The design is not changed to catch it: the stress row holds with the full pair by 2.5 % at ss_cold.
- **`varactor_cut`** leaves the tank with no tuning capacitance. On a copy at tt (`signoff sim signoff/vco.toml tran --corner tt`, run at this step) it oscillates at 28.35 GHz at every tuning voltage, a tuning range of 3e-5 %, with a swing of 1.658 V and a start-up of 6.1 ns. It is expected to fail tuning_range at every corner.
- **`guard_ring_deleted`** is expected to raise unguarded_mos from 0 to 12 (Layout, below).

## Layout

`moorlc/blocks/vco.py` draws the VCO as one flat cell from the cells' own generators, with the buffers, their coupling capacitors and the bias resistors drawn from kit devices beside them. It is 201.5 um wide and 454.1 um high (0.092 mm2). The tank spiral sits on top, and the varactors, the pair and the source spiral follow down its axis. Everything on the tank side of the pair is mirrored about that axis, so TP and TN see the same wiring, and `tests/test_vco_layout.py` holds the mirror on Metal4 up to TopMetal2.

![VCO layout](vco_layout.png)

The picture is written from the built GDS by `make layout-picture` (`doc/layout_picture.py`, with the kit's layer colours).

| Part | Place (um, x across and y up from the tank ring's lower edge on the axis) |
|---|---|
| Tank spiral | x -68.8 to 68.8, y 0 to 137.5 |
| VDD crossing, TopMetal2 8 um wide | y -10 to -2, over the feeds, which run on TopMetal1 beneath it |
| Varactors and their coupling capacitors | x -45.2 to 45.2, y -53.4 to -22.4 |
| Buffers with their coupling capacitors and bias resistors | either side of the varactors, x -61 to -46 and 46 to 61 |
| Pair | x -3.1 to 3.1, y -68.1 to -57.4 |
| Tail mirror and shunt capacitor | left and right of the axis, y -112.4 to -73.0 |
| Bias dividers | below the mirror, y -105.5 to -95.6 |
| Source spiral, mirrored with its feeds up the axis | x -100.8 to 100.8, y -316.5 to -115.0 |

- **Feeds.** The tank feeds are 8 um wide and run down the feed corridor as a pair, on TopMetal1 and TopMetal2 together below the VDD crossing. The taps on the varactors' and buffers' capacitor plates lie about 20 um below the spiral's ports, and the feeds go on over the varactors to the pair, 63 um below the ports. The extraction takes the feeds' inductance from the drawn shapes (next section).
- **Crossings.** VDD and VTUNE cross both feeds, each with a stub past TN, so that both tank sides see the same crossing.
- **Rings.** Each MOS group has its own substrate ring: the pair, the varactors, the mirror and each buffer. Metal ties join every ring to the spirals' rings and to VSS. The common source reaches the source spiral on TopMetal2 beside the TAIL feed, and TAIL joins the mirror's output and the shunt's top plate on TopMetal1.
- **Ports.** VDD, VSS, VTUNE, IBIAS and OUTP are labelled at the left edge and OUTN at the right edge. The nets that the tran bench reads are labelled in the top cell: TP, TN, CS, TAIL, GBP, GBN, VBUF, VVAR, and the varactor gates as `xvar_GP` and `xvar_GN`, their names in the flattened schematic.

`signoff run signoff/vco.toml --only drc,lvs` passes on `vco` with the kit's full deck (no violation, all devices and the 6 ports match, ports in the configuration's order). Density is not judged. Magic can't extract the spirals, so sign-off takes our own extraction of the VCO (next section).

`python3 -m moorlc.checks.rf_layout build/gds/vco.gds` gives these figures for the VCO:

| Figure | Value | Note |
|---|---|---|
| unguarded_mos | 0 | 156 gate polygons, each in its own ring, 0.4 to 0.84 um from it |
| keepout_um | 15.21 | both spirals, to the implant of their own ring beyond the 15 um marker |

A gate counts as guarded only by the innermost closed tap ring around it. That ring must be of the right kind and tied to the right net (VSS for a substrate ring, VDD for an n-well ring), and it must lie within 5 um of the gate's Activ. Removing any one of the five rings of the VCO raises the count (`tests/test_rf_layout.py`). The `guard_ring_deleted` fault drops the Activ and implant of the pair's ring, and the check then counts 12 unguarded gates: the pair's 8 fingers and its 4 dummies. The keep-out is measured from the turns. The feed leads inside the marker and the feeds in the corridor below the pins are the inductor's own. Sign-off runs the layout bench with the VCO's extracted netlist, and the check fails unless that netlist holds one MOS device for each gate it counts.

## Planted faults

Each fault is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. `signoff run` applies it to a copy of the project, runs the entry's build there, and counts the fault caught when the named check, which passes on the clean design, fails on the copy. No switch in the product plants a fault.

| Fault | Patch | Build in the copy | Expected to fail | Outcome in `signoff run` (`.ci/run` on a clean clone of 51f775e) |
|---|---|---|---|---|
| guard_ring_deleted | drops the Activ and implant of the pair's substrate ring | `make build/gds/vco.gds` | spec:guard_ring (12 unguarded gates) | caught: unguarded_mos 12 at every corner |
| varactor_cut | takes every shape of the placed varactor_coupled out of the layout but the Metal1 of its ring, and deletes `xvar` from the schematic | layout, schematic and our extraction of the vco | spec:tuning_range at every corner | caught: tuning_range 2.7e-8 % (ff_cold) to 1.6e-4 % at the five corners, against at least 8 % |
| xcp_half_width | draws the pair with 1.75 um fingers, its bottom edge where the full pair's is, and halves both devices and the dummies in `xschem/xcp_pair.sch` | layout, schematic and our extraction of the vco | `python3 benches/vco_study.py check ss_cold`: device_stress at VTUNE 1.2 V | caught: the command exited 1, `check ss_cold: outside the specification at vt120 (stress 1.717 V, over 1.65)`, with f_min 20.33 GHz and start-up 8.85 ns at most; on the clean copy it passed |

- **varactor_cut and R12.** Without varactors, the VTUNE port carries wiring only, and the kit deck makes no port of a net without a device. Our extraction now finds such a port among the nets of the wiring, and still fails where the label is missing altogether (`tests/test_extract.py`). The tran bench saves every net without a list, so the run writes all three points, and the post script measures a VCO at one fixed frequency.
- **xcp_half_width and R15.** The pair fault runs as its own command at ss_cold alone, since the start-up margin study finds it missing a row there and nowhere at ss_hot. The command runs the three tuning points of the start-up study on the copy's extraction, 30 ns each as a run of its own, and fails a point that misses the startup, swing or device_stress row (limits held to the specification's by `tests/test_vco_study.py`). It prints `outside the specification` where it fails, which is what the entry's `says` asks for.
- **Builds.** Both new faults call `python3 -m moorlc.extract vco` directly, so that a copy never remakes the KLayout-PEX environment that the project's build shares.

## CI time

| Stage | Budget | `.ci/run` on a clean clone of 51f775e with an empty HOME, 8 cores | The same on 855b19d (same code and benches, documents added) | The same on be6339a (fingers merged), 2 cores (`taskset -c 0,1`) | The same on 446c0d7, 2 cores, cloned beside the project |
|---|---|---|---|---|---|
| Install (KLayout-PEX virtual environment, requirements) | 5 min | 24 s | 23 s | 26 s | 21 s |
| `make` | 5 min | 43 s | 42 s | 45 s | 40 s |
| `make test` | 3 min | 124 s | 121 s | 125 s | 127 s |
| `signoff run` whole | 45 min | 2690 s (spec 1206 s, faults 1483 s) | 2865 s (spec 1362 s, faults 1502 s), over its budget | 1786 s (spec 526 s, faults 1259 s) | 1822 s (spec 552 s, faults 1270 s) |
| Whole CI | 60 min | 2881 s | 3051 s | 1982 s | 2010 s |

Until be6339a our extraction wrote a device a finger, and a tuning point of the tran bench took 4.5 to 8 minutes on one thread: the short form's five corners took 94 CPU-minutes, and the whole `signoff run` about 178. On 8 cores `signoff run` fitted its 45 minutes in the first run above, by 10 s, and took 47.8 minutes in the second. Since be6339a our extraction writes the fingers in parallel as one device (Extracted VCO, above), and the spec check takes 19 CPU-minutes for the five corners.

The runs of be6339a and 446c0d7 were held to two cores, the plan's machine, and fit every budget: `signoff run` took 29.8 and 30.4 minutes and the whole CI 33.0 and 33.5. Sign-off ran the three faults side by side after the spec check, each on its share of the two cores. In the run of be6339a, `varactor_cut` simulated the tuning_range row at the five corners one at a time, 3 to 7 minutes each, and ended last. The command of `xcp_half_width` ran on the clean copy and then on the faulted one, and had ended about 10 minutes after the faults began, with the same figures as in the table above (stress 1.717 V at VTUNE 1.2 V). `guard_ring_deleted` took under 3 minutes. The clone of be6339a stood outside the project's folder, so its `signoff run` found no locked list to compare and printed the lock check as not applicable; the clone of 446c0d7 stood beside the project, and its lock check passed. The earlier clones stood outside it too, which is how the project's own CI came to fail 3acb8ab at the lock check alone: its pending list held a row for the budget that the locked list does not hold. That row is gone, since both budgets are now met on two cores.

`benches/vco_tran.sp` stays the short form (VTUNE 0, 0.25 and 1.2 V for 24 ns). The six points stay in `benches/vco_tran_long.sp`, which `benches/vco_study.py` runs, and the section Six tuning points on the extraction compares the two.
