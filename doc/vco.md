# VCO sizing

The VCO is the cross-coupled NMOS oscillator of the plan, drawn in `xschem/vco.sch` from our own cells and a few kit devices. `python -m moorlc.schematic` writes the schematic from the size table in `moorlc/cells.py`, so the schematic and the sign-off cells always carry the same sizes. The pair, the varactor fingers and the buffers are placed with the kit's RF symbol, so every netlist that sign-off simulates runs them in the RF form of the MOS model (`rfmode=1`).

The sections from The varactor in the RF form to Room for the layout size the schematic at step 5 (114 um spiral, 1:13 tail). The extracted VCO led to the 106 um spiral and the 1:11 tail of the table below (Extracted VCO).

The tables before the section After the probe keep their figures as they were measured. Their start-up figures were made with the tran bench's old `.ic` kick, which stored a current in the spiral, and read 0.5 to 0.9 ns short on the extraction. Their extracted figures carry no wiring resistance. The section After the probe gives the figures with the probe's repairs and the varactor gate path as it was then, and the section Resize for margin gives the present layout and figures, which the sections after it use.

| Part | Cell or device | Size |
|---|---|---|
| Pair | `xcp_pair` | 2 x 14 um (4 fingers of 3.5 um), l 0.13 um, RF form |
| Tank | `spiral_tank` (inductor3) | 2 turns, w 8 um, s 2 um, 106 um across (580 pH, Q 19.3 at 20 GHz and 27 C by `python3 -m moorlc.spiral_model --show 8e-6 2e-6 70e-6 2`), centre tap on VDD |
| Varactors | `varactor_coupled` | 2 x 76 um (38 fingers of 2 um), l 0.13 um, RF form, gates coupled through 1.18 pF cap_cmim and biased through 20.5 kOhm rppd, gate bars and VTUNE tracks on Metal2 and Metal3 |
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
- **Fingers' description.** Every finger is written as a device of its own (ng=1), and fingers in parallel are merged by m, as the kit's KLayout deck and Magic write them. This is the description closest to the drawn gate network (P2 below).
- **Wiring resistance.** KLayout-PEX runs in capacitance mode, so `moorlc/wiring.py` counts the resistance of each tank-side path from the drawn shapes and the kit's typical sheet and via resistances, and the extraction writes it into the path as an R with the path's temperature coefficient (P3 below).

`python3 -m moorlc.node_capacitance CELL` compares the total capacitance of every port node, by .ac at 100 MHz, between our extraction and Magic's (`signoff extract`). The varactor_coupled rows are of the resized gate path (sources of 9c38c42), where the Metal3 over the gate bars added about 2 fF to each tank port in both extractions:

| Cell | Port | Ours | Magic | Difference |
|---|---|---|---|---|
| xcp_pair (ports at 0.6 V) | DA, DB | 27.32 fF | 26.18 fF | +4.4 % |
| | CS | 24.72 fF | 24.21 fF | +2.1 % |
| varactor_coupled (VTUNE 0, VB 0.8 V) | VP, VN | 147.08 fF | 146.62 fF | +0.3 % |
| | VTUNE | 339.1 fF | 455.4 fF | -25.6 % |
| | VSS | 157.0 fF | 280.9 fF | -44.1 % |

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

Extraction moves the band down by 7 % at f_min and 16 % at f_max against the schematic at the same sizes (attempt 1), since the spirals' oxide networks, the feeds and the wiring add fixed capacitance, and it raises the least swing by 25 to 37 %, since our `pre_layout=0` fingers are less lossy than the schematic's. Attempt 1 missed band_high at tt, ff_hot and ff_cold and device_stress at every corner but ff_hot. Attempt 2 shrinks the tank spiral from 114 to 106 um (L from 648 to 574 pH by the model) to raise the band by about 6 %, and the tail from 1:13 to 1:11 to cut the swing. Every tran row now holds at every corner. band_low holds by 2.7 % at ss_cold, band_high by 5.9 % at ff_cold, and device_stress by 2.5 % at ss_cold (the pair's Vgs at VTUNE 1.2 V). The 3 % aim at band_low and 10 % inside the stress row are not met. The least swing is at VTUNE 0.25 V at every corner of attempt 2, 0.884 V at ss_hot. These are the figures before the repairs of the probe; with the row's kick and the wiring's resistance the same sizes give the table at the end of After the probe, below, where device_stress and band_low now hold by 16.7 % and 3.3 %.

### Six tuning points on the extraction

`python3 benches/vco_study.py whole` runs the six points of the long form (VTUNE 0, 0.2, 0.25, 0.3, 0.35 and 1.2 V, 30 ns each, a run a point) on our extraction of the whole VCO at the five corners. On the extraction of 47f49a6's sources, with the 4 aC kick and the wiring's resistance (After the probe, below), it took 10.1 minutes with three runs at once:

| Corner | f_min / f_max | Least swing, at VTUNE | Least swing of the short form's three points | Start-up, greatest, at VTUNE | Stress |
|---|---|---|---|---|---|
| tt | 19.04 / 21.51 GHz | 0.7621 V, 0.2 | 0.7717 V | 9.987 ns, 0 | 1.295 V |
| ss_hot | 19.14 / 21.67 GHz | 0.6622 V, 0 | 0.6622 V | 14.77 ns, 0 | 1.240 V |
| ss_cold | 19.33 / 21.69 GHz | 0.7972 V, 0.2 | 0.8063 V | 9.184 ns, 0 | 1.375 V |
| ff_cold | 18.80 / 21.30 GHz | 0.7922 V, 0.25 | 0.7922 V | 8.295 ns, 0 | 1.340 V |
| ff_hot | 18.73 / 21.29 GHz | 0.6613 V, 0 | 0.6613 V | 13.10 ns, 0 | 1.209 V |

The band's ends, the stress and the greatest start-up are those of the short form at every corner, since the frequency rises with VTUNE, the stress peaks at 1.2 V, and VTUNE 0 is now the slowest point. The least swing of all is 0.6613 V at ff_hot and VTUNE 0, a point that the short form holds. The short form reads the least swing 1.3 % high at tt and 1.1 % high at ss_cold, where it lies at 0.2 V. The swing row holds by 10 % and the startup row by 26 % either way, so the short form stays in sign-off. The same command on the extraction of be6339a, before the repairs (old kick, no wiring resistance), took 8.2 minutes with six runs at once and gave a least swing of 0.8725 V (ff_hot, VTUNE 0.35 V) and a greatest start-up of 8.828 ns (ss_hot).

### The schematic at the present sizes

The VCO is signed off on its extraction, and the present sizes were set on it. `signoff sim signoff/vco.toml tran --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, the short form on the schematic and the command of `make schematic-band`, ran on 8e6b5e1's sources, before the spiral model held its oxide and substrate network, and on 850da52's, where the model's subcircuits hold it with `pre_layout=1`, the kit's default, which the schematic takes. The gap is how far each band end lies above the extraction's, from `signoff run signoff/vco.toml --only spec` on 850da52's sources (the same figures as CI's on 8e6b5e1, since the extraction differs only by `pre_layout=0` on the spirals). The other columns are the run with the network.

| Corner | f_min / f_max without the network | Gap | f_min / f_max with it | Gap | Range | Core | Least swing (VTUNE 0.25 V) | Start-up | Stress |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.45 / 25.23 GHz | +7.8 / +18.5 % | 19.61 / 23.70 GHz | +3.3 / +11.4 % | 18.9 % | 2.54 mA | 0.630 V | 8.95 ns | 1.213 V |
| ss_cold | 20.72 / 25.56 GHz | +7.4 / +19.1 % | 19.85 / 23.99 GHz | +2.9 / +11.8 % | 18.9 % | 2.47 mA | 0.606 V | 8.44 ns | 1.248 V |
| ss_hot | 20.78 / 25.58 GHz | +8.8 / +19.3 % | 19.87 / 23.97 GHz | +4.0 / +11.8 % | 18.7 % | 2.48 mA | 0.549 V | 13.65 ns | 1.177 V |
| ff_cold | 20.07 / 24.83 GHz | +7.2 / +17.8 % | 19.27 / 23.38 GHz | +3.0 / +10.9 % | 19.3 % | 2.61 mA | 0.672 V | 7.67 ns | 1.224 V |
| ff_hot | 20.16 / 24.89 GHz | +8.2 / +18.1 % | 19.33 / 23.39 GHz | +3.7 / +10.9 % | 19.0 % | 2.60 mA | 0.638 V | 11.56 ns | 1.158 V |

Without the network the schematic's band sat 7.2 to 19.3 % above the extraction's and missed band_low at every corner. With it the gap is 2.9 to 11.8 %, and the schematic meets every row but swing at ss_hot (0.549 V against at least 0.6 V). The network adds one fixed capacitance across the tank, checked by hand at tt. With the 580 pH of the spiral's metal, the tank holds 1 / (omega^2 L) = 104.4 fF at 20.454 GHz and 68.6 fF at 25.228 GHz. The frequencies fall by the factors 1.0885 and 1.1332 in the square, so the added capacitance is 0.0885 x 104.4 = 9.24 fF at VTUNE 0 and 0.1332 x 68.6 = 9.14 fF at 1.2 V. The model's network gives 9.22 fF across LA and LB at 20 GHz: on each terminal, 20.82 fF of oxide in series with 2810 ohm and 18.75 fF of substrate is 9.92 fF, which makes 4.96 fF differentially, and the turns and the underpass add 4.26 fF. The rest of the gap comes from what else differs between the two netlists: the wiring and the feeds, which only the extraction holds, and the fingers' description (After the probe, P2). These runs do not split it further. The least swing is still 21 to 35 % under the extraction's, since the schematic's `pre_layout=1` fingers are lossier. These are figures of a netlist that sign-off does not judge for the VCO, and no row of `signoff/pending` stands for them.

## After the probe: kick, fingers and wiring

A probe of the signed-off VCO (design review, P1 to P3) ran the sign-off decks with one thing changed at a time and found three figures that rested on choices that sign-off could not see. This section gives each repair and what it moved. Every figure named "at this step" comes from `signoff run signoff/vco.toml` on the sources of 47f49a6 (8 cores), whose spec check passed 10 of 10 rows. "Before the repairs" is the run of ed026d9 in the table above, "after P1" the same command on cab9b97.

### P1: the kick

The tran bench held TP 50 uV above VDD and TN 50 uV below with an `.ic` while the operating point was solved, which also drove 136 uA through the spiral's 0.73 ohm. That current set the tank ringing at several millivolts, far above the 0.1 mV kick that the startup row allows. The bench now solves a balanced operating point at IBIAS 0 and runs 1 ns so, because the kit's RF form starts its non-quasi-static charges away from the operating point and the varactors jolt the tank at t = 0 (0.23 mV across it at ss_hot, gone within 0.5 ns). At 1 ns IBIAS steps to 200 uA in 10 ps, and a current pulse of 2 uA, 1 ps flat with 1 ps edges, puts 4 aC across the tank: 0.034 mV on 119 fF by hand, and 0.029 to 0.042 mV at the five corners at this step (the `kick_mv` column of the post script). Start-up counts from the step.

`moorlc/measure.py` judges the kick as the peak tank voltage over the first 0.1 ns from the step, so a current stored at t = 0 shows there. `tests/test_measure.py` runs the old `.ic` on a stand-in tank in ngspice (137 uA in the spiral, 8 mV within 0.1 ns) and refuses it, passes 0.999 of the bound and refuses 1.001, passes 0.201 of it and refuses 0.199 (a kick that never reached the tank), and checks the pulse against the hand figure within 5 %.

The pulse first carried 8 aC (cab9b97). On the `varactor_cut` fault's tank, about a third of the design's capacitance, that reached 0.155 mV in `signoff run` on the sources of 11f122d, and the post script refused every run of the fault, so tuning_range had no value to fail. With 4 aC the fault's kick stays inside the bound, and the floor for a kick that never reached the tank is 0.02 mV.

Start-up, greatest of the three points, before the repairs and after P1 alone (no wiring resistance yet):

| Corner | Old `.ic` (ed026d9) | Pulse of 8 aC (cab9b97) |
|---|---|---|
| tt | 6.5 ns | 7.17 ns |
| ss_hot | 8.8 ns | 9.66 ns |
| ss_cold | 6.5 ns | 7.04 ns |
| ff_cold | 5.6 ns | 6.16 ns |
| ff_hot | 7.3 ns | 8.07 ns |

Every start-up figure of the sections above this one, the schematic's included, was made with the old `.ic`; on the extraction that read 0.5 to 0.9 ns short.

**What sets the start-up.** A probe at ss_hot, VTUNE 0, on the extraction of this step, ran the sign-off deck with one change at a time (one point, read by `moorlc/measure.py`):

| Change | Kick over the first 0.1 ns | Start-up |
|---|---|---|
| none (4 aC) | 0.030 mV | 14.768 ns |
| 0.8 aC | 0.006 mV | 14.768 ns |
| 8 aC | 0.060 mV | 14.768 ns |
| tighter tolerances (reltol 1e-5, abstol 1e-14, vntol 1e-8) | 0.060 mV, 8 aC | 15.628 ns |
| no kick | the tank's first swing is 1.6e-8 V the wrong way | refused |

The 0.8 aC run lies under the bench's floor and was read with the floor set to 0 for the probe only. The kick does not set the start-up: while the tail current ramps up after the step, the pair gives the tank too little negative conductance and the kick dies from 40 uV to 10 nV within 2 ns, and the envelope keeps falling to 0.7 nV at 7 to 8 ns before it grows (peak of each nanosecond in the raw file of this step). What it grows from is the small differential part of the tail's own transient, which the extraction's slight asymmetry and the simulator's tolerances set. That moves the start-up by 0.86 ns (5.8 %), inside the row's 26 % margin. In silicon the seed is the tank's thermal noise, about 0.2 mV rms (kT/C at 125 C on 119 fF), so the bench's start-up is a pessimistic figure: grown from 0.1 mV in place of 0.7 nV at the 3.1 per ns measured below (Loop gain), the envelope would reach 0.6 V about 4 ns sooner. A bench whose seed is the kick itself would apply it once the tail has settled; the row defines the kick at the step, and the bench keeps to the row.

### P2: the fingers' description

Our extraction, Magic and the kit's KLayout deck write every finger as its own device (ng=1), and the schematic writes the pair as one device of ng=4. The kit's model gives these different devices for the same layout. `python3 -m moorlc.finger_study` drives each part's terminal at 20 GHz in both forms of the model, with the part's summed junctions kept, at the operating point of our extraction (VTUNE 0, 0.25 and 1.2 V for the varactor). On the extraction of 11f122d's sources it gave:

| Part, side | Description | tt: C, RF form / Q | tt: C, quasi-static / Q | ss_cold: C, RF form / Q |
|---|---|---|---|---|
| Pair gate (4 fingers of 3.5 um) | single fingers | 17.38 fF / 19.1 | 17.95 fF / 61.9 | 17.49 fF / 18.6 |
| | one device, ng=4 | 12.13 fF / 12.9 | 13.77 fF / 80.7 | 12.02 fF / 13.0 |
| Buffer gate (4 fingers of 1.5 um) | single fingers | 6.41 fF / 19.9 | 6.56 fF / 72.6 | 5.18 fF / 26.1 |
| | one device, ng=4 | 5.07 fF / 23.5 | 4.78 fF / 99.8 | 4.57 fF / 26.3 |
| Varactor, VTUNE 0 (38 fingers of 2 um) | single fingers | 122.86 fF / 22.0 | 108.42 fF / 55.7 | 120.13 fF / 21.5 |
| | one device, ng=38 | 68.48 fF / 2.4 | 78.99 fF / 76.4 | 67.26 fF / 2.4 |
| | groups, 8 of 4 and 2 of 3 | 80.45 fF / 17.5 | 86.15 fF / 70.0 | 78.46 fF / 17.8 |
| Varactor, VTUNE 1.2 V | single fingers | 56.66 fF / 43.2 | 73.69 fF / 81.9 | 55.22 fF / 45.1 |
| | one device, ng=38 | 47.98 fF / 3.5 | 44.24 fF / 136.4 | 47.10 fF / 3.6 |
| | groups | 52.10 fF / 25.9 | 51.41 fF / 117.4 | 50.93 fF / 26.6 |

For the pair and the buffers, groups of 3 or 4 are the one device. The same study gives the gate network of a side, drawn and in the model:

| Part | Gate contacts drawn | Side, drawn | Side, single fingers (RF form) | Side, one device (RF form) |
|---|---|---|---|---|
| Pair | one end of each finger | 29.8 ohm | 19.1 ohm | 49.1 ohm |
| Buffer | one end of each finger | 30.4 ohm | 27.7 ohm | 57.7 ohm |
| Varactor | both ends of each finger | 2.0 ohm | 2.5 ohm | 41.5 ohm |

The drawn figure takes the poly over the channel at 7 ohm/sq, each contacted end's neck, contact and Via1, and the card's interface term. The model's figure is its gate resistance a finger from ngspice (rg times ng and m), which the study also works out by hand, with the fingers of a side in parallel.

**The convention.** Our extraction keeps single fingers, and `moorlc/extract.py` says so beside its device conventions. The reasons come from the drawn layout:

- Every finger has its own gate contact, at both ends on the varactors and at one end on the pair and the buffers, and its own gate ends over the field. The card's gate access (rgo, 40 ohm) therefore belongs to each finger once, as single fingers count it. One device of ng fingers puts ng times that access in series with the whole side: 41.5 ohm on a varactor side, 21 times the 2.0 ohm drawn, which is what turns its Q from 22 to 2.4. Single fingers come within 36 % of the drawn network on every part (pair 36 % under, buffer 9 % under, varactor 27 % over), and one device lies 65 % over it at best.
- The shared diffusions are the same in both: the study keeps each side's summed areas and perimeters, and our extraction splits the shared ones between the fingers that border them.
- The charge differs as well, and there the layout decides nothing. A single finger carries the card's charge length offset (dlq, +40 nm for ng < 3), one of 38 fingers does not, and no drawn feature tells which the silicon follows. The kit's own deck writes single fingers, so the kit's post-layout flow reads its card as we do.

**The band's spread.** `python3 benches/vco_study.py describe` rewrites the extraction's fingers in each description, keeping every other line and each side's summed junctions, and runs the tran bench's three points at the band's binding corners:

| Description | ss_cold f_min / f_max | ss_hot f_min / f_max | ff_cold f_min / f_max | ff_hot f_min / f_max | band_low margin | band_high margin | Least swing |
|---|---|---|---|---|---|---|---|
| single fingers, as extracted | 19.33 / 21.69 GHz | 19.14 / 21.67 GHz | 18.80 / 21.30 GHz | 18.73 / 21.29 GHz | 3.3 % | 6.4 % | 0.661 V |
| pair and buffers one device each, as the schematic writes them | 19.52 / 22.16 GHz | 19.36 / 22.09 GHz | 19.04 / 21.82 GHz | 18.97 / 21.76 GHz | 2.4 % | 8.8 % | 0.632 V |
| the same, and the varactors in groups of 4 and 3 | 21.20 / 22.43 GHz | 21.04 / 22.37 GHz | 20.72 / 22.09 GHz | 20.62 / 22.03 GHz | -6.0 % | 10.1 % | 0.814 V |
| every part one device | 21.41 / 22.75 GHz | none at VTUNE 0 / 22.55 GHz | 21.11 / 22.48 GHz | none at VTUNE 0 / 22.31 GHz | -7.1 % | 11.5 % | none |

The run took 11.3 minutes with three runs at once, on the extraction of 47f49a6's sources. Written as the schematic writes them, the pair and the buffers hold less gate charge, so the band moves up by 1.0 % at f_min (0.19 GHz at ss_cold) and 2.2 % at f_max, and the least swing falls by 4 to 5 %, since the pair's gate network in that description is lossier. The varactor's description moves the band by about ten times as much: in groups it lifts f_min by 9.7 % at ss_cold and misses band_low at every binding corner, and as one device of 38 fingers its Q of 2.4 stops the VCO at VTUNE 0 at both hot corners.

**The band's model allowance.** The band's place rests on the description in two ways, and only one can be held by margin. For the pair and the buffers the descriptions differ by 1.0 % at band_low and help band_high, so the sizes must keep band_low with 1.0 % (0.19 GHz at ss_cold) beyond what single fingers need: the resize is to hold band_low and band_high in the convention of single fingers and again with the pair and the buffers as one device each, and at the present sizes both hold in both (2.4 % and 8.8 % in the second). For the varactor the spread is about 10 %, more than the band itself leaves, so no sizing margin covers it; there the band rests on the convention, argued above from the drawn gate network.

### P3: the wiring's resistance

KLayout-PEX runs in capacitance mode, so no tank-side path carried resistance. `python3 -m moorlc.wiring` follows each path through the drawn shapes of `build/gds/vco.gds`, on both tank sides, and counts its squares and via cuts with the kit's typical sheet and via resistances (SG13G2 open source Process Specification, Sections 2.13 and 2.14). A load spread along a run counts a third of its length, a bar tapped by many vias counts as a comb, and paths in parallel combine. The pair's paths follow the points that the VCO's generator records, so a pair of another size is measured where it lies; every leg is checked against the GDS and fails where the metal does not cover it. The added conductance is the series resistance against the path's reactance at 20 GHz, over the tank's 1 / Rp (691 ohm at ss_hot, VTUNE 0.25 V):

| Path | Layers | R a side | Coefficient | In series with | Added to 1 / Rp |
|---|---|---|---|---|---|
| Feed, spiral pin to the tap | TopMetal1 and TopMetal2 | 0.035 ohm | 3711 ppm/K | 593 pH differential | 0.87 % |
| Tap to the coupling capacitor | top metals, 102 TopVia1, Metal5 | 0.051 ohm | 2143 ppm/K | 111.3 fF | 0.35 % |
| Coupling capacitor to the varactor gates | TopMetal1, landing of 4 TopVia1, 9 Via4 and 9 Via3, Metal3, four Metal2 gate bars each on one Via2 | 5.534 ohm | 390 ppm/K | 111.3 fF | 37.41 % |
| Varactor sources and drains to VTUNE | contacts, Metal1 straps, Via1, Metal2 tracks | 0.990 ohm | 2428 ppm/K | 111.3 fF | 6.69 % |
| Tap to the pair's drain spine | TopMetal2, landing of 8 TopVia2, 45 TopVia1 and 170 Via4, Metal4, 2 Via3 | 5.221 ohm | 326 ppm/K | 27.3 fF | 2.12 % |
| Common source, one of two spines | Metal4, 2 Via3, Metal3, Via2 | 9.574 ohm | 210 ppm/K | common mode | 0 |

Together the paths add 47 % to the tank's conductance, and the varactor gate path alone 37 %. Most of that path is vias: the four single Via2 cuts onto the gate bars give 2.25 ohm and the landing's 4 TopVia1, 9 Via4 and 9 Via3 cuts 2.55 ohm of its 5.53 ohm. The coefficient of a path is its slope between 27 and 125 C with each metal's coefficient of Section 2.13 (3400 to 3800 ppm/K) and none for the vias, which Section 2.14 gives none. `tests/test_wiring.py` holds straight, bent and comb runs and via counts against hand figures, the worse side in both orders, the added conductance against an ngspice .ac, and ngspice's `tc1` against the hand figure at 125 C.

A second look: KLayout-PEX 0.6.12 in its RC mode refuses the VCO (its tech has no layer for the inductor pin layer 27/2), so `python3 -m moorlc.wiring --kpex` runs it on `varactor_coupled` instead, where its network gives 5.511 ohm for the gate path (0.4 % under ours) and 0.990 ohm for VTUNE.

The extraction now writes each path as an R with its `tc1` (`Rwire_gate_P` and so on), the device side of the path on a net named for it (`xvar_GP_gate`, `TP_pair`, `VTUNE_P`), and the tap side keeping the net's name and its wiring capacitance. A path whose devices the netlist does not hold is left out and named, as in the `varactor_cut` fault; a path whose devices it holds but whose shapes can't be measured fails the extraction.

What the resistance moved, ss_hot, by `python3 -m moorlc.wiring --study ss_hot --tune 0` (the loop-gain bench on our extraction with its wiring taken out, with all of it, and with each path alone):

| Wiring in the extraction | Loop gain at VTUNE 0 / 0.25 / 1.2 V | Rp at VTUNE 0 / 0.25 / 1.2 V | Resonance at VTUNE 0 / 1.2 V |
|---|---|---|---|
| none | 1.888 / 1.906 / 2.270 | 685 / 691 / 823 ohm | 18.95 / 21.53 GHz |
| feed alone | 1.864 / 1.883 / 2.243 | 676 / 683 / 813 ohm | 18.95 / 21.53 GHz |
| plate alone | 1.879 / 1.899 / 2.265 | 681 / 688 / 821 ohm | 18.95 / 21.53 GHz |
| varactor gates alone | 1.453 / 1.563 / 2.039 | 527 / 567 / 739 ohm | 19.00 / 21.54 GHz |
| VTUNE alone | 1.776 / 1.826 / 2.228 | 644 / 662 / 808 ohm | 18.96 / 21.53 GHz |
| pair alone | 1.896 / 1.906 / 2.244 | 688 / 692 / 814 ohm | 18.86 / 21.41 GHz |
| common source alone | 1.885 / 1.903 / 2.267 | 685 / 691 / 823 ohm | 18.95 / 21.53 GHz |
| all, as extracted now | 1.375 / 1.492 / 1.959 | 500 / 542 / 712 ohm | 18.92 / 21.42 GHz |

The same study's tran runs at VTUNE 0 give a swing of 0.9833 V without the wiring and 0.6622 V with it (33 % less), and a start-up of 9.79 and 14.77 ns. Both move far more than 2 %, so the resistance stays in the extraction. The gate path alone raises the tank's conductance by 30 % at VTUNE 0 in the loop-gain bench, against 34 % by the hand figure of the table above taken at the bench's 18.95 GHz; the hand figure puts all of the varactor's capacitance behind the path.

The repairs together, at the five corners, from sign-off's short form:

| Corner | f_min / f_max | Range | Core | Least swing (at VTUNE) | Start-up, greatest | Stress |
|---|---|---|---|---|---|---|
| tt | 19.04 / 21.51 GHz | 12.18 % | 2.53 mA | 0.7718 V (0) | 9.99 ns | 1.295 V |
| ss_hot | 19.14 / 21.67 GHz | 12.39 % | 2.47 mA | 0.6627 V (0) | 14.77 ns | 1.240 V |
| ss_cold | 19.33 / 21.69 GHz | 11.50 % | 2.45 mA | 0.8063 V (0) | 9.21 ns | 1.375 V |
| ff_cold | 18.80 / 21.30 GHz | 12.46 % | 2.60 mA | 0.7923 V (0.25) | 8.27 ns | 1.340 V |
| ff_hot | 18.73 / 21.29 GHz | 12.79 % | 2.59 mA | 0.6615 V (0) | 13.10 ns | 1.209 V |
| Limit | at most 20 / at least 20 | at least 8 | at most 6 | at least 0.6 | at most 20 | at most 1.65 |
| Margin | 3.3 % (ss_cold) / 6.4 % (ff_hot) | 44 % | 57 % | 10.2 % (ff_hot) | 26 % (ss_hot) | 16.7 % (ss_cold) |

Against the run of cab9b97 the least swing fell from 0.884 V (ss_hot, VTUNE 0.25 V) to 0.6615 V (ff_hot, VTUNE 0), and the least swing now sits at VTUNE 0 at four of the five corners, where the varactor gate path loses most. Start-up at ss_hot rose from 9.66 to 14.77 ns. The stress fell with the swing, from 1.608 to 1.375 V at ss_cold, and the band moved out at both ends: f_min at ss_cold from 19.47 to 19.33 GHz and the least f_max from 21.19 (ff_cold) to 21.29 GHz (ff_hot). So device_stress now holds by 16.7 %, more than the 10 % that a reliability row is given, and band_low by 3.3 %, more than the 3 % that the spiral model's inductance error needs; band_high holds by 6.4 %.

**At the vias' limits.** Section 2.14 gives Via1 to Via4 a target of 9 ohm a cut and limits of 5 and 20. No corner of the kit moves wiring resistance, so a probe scaled every path's resistance by 20 / 9 = 2.22 at ss_hot (`python3 -m moorlc.wiring --study ss_hot --scale 2.22 --tune 0`; the metals' own spread is smaller, so this overstates their part). The loop gain fell to 1.045 / 1.188 / 1.674 at VTUNE 0 / 0.25 / 1.2 V, and at VTUNE 0 the VCO did not start within 30 ns. At 5 / 9 = 0.56 at ss_cold (`--study ss_cold --scale 0.56 --tune 1.2`) the stress at VTUNE 1.2 V was 1.465 V, inside the row by 11 %. So the design started only where the vias were near their target. The cure was in the layout, not the sizes, and the resize made it (Resize for margin, below).

## Resize for margin

After the probe's repairs every binding row held at the five corners, but two figures sat on the edge of the margins that the plan asks for. The least swing was 0.6615 V (ff_hot, VTUNE 0), 0.2 % over the 0.66 V that 10 % inside the swing row gives, and at the vias' upper limit the VCO did not start at ss_hot. Both came from one cause. The varactor gate path alone added 37 % to the tank's conductance, and most of its 5.53 ohm were single vias (After the probe, P3). The phase noise missed its stretch row at both hot corners for the same reason, since the tank's Q was lowest there.

The targets, 10 % inside each row where a row allows it and 3 % between 20 GHz and each band edge:

| Row | Limit | Target |
|---|---|---|
| device_stress | at most 1.65 V | at most 1.485 V |
| band_low | f_min at most 20 GHz | at most 19.4 GHz, and at most 20 GHz with the pair and the buffers as one device each |
| band_high | f_max at least 20 GHz | at least 20.6 GHz, and at least 20 GHz with the pair and the buffers as one device each |
| swing | at least 0.6 V | at least 0.66 V |
| startup | at most 20 ns | at most 18 ns |
| tuning_range, core_current | at least 8 %, at most 6 mA | the rows |

### The lever: the varactor gate path

The tail current moves the swing and the stress together, and at 1:11 the stress had 7.4 % to its target while the swing had 0.2 %. A larger tail would have traded one for the other. The loss sat in the layout instead, so we mended the layout and kept every size of `SIZES`:

- **Gate bars.** Each of the four Metal2 gate bars of a half was fed from the gate spine by one Via2 (9 ohm), and the bars ran 0.26 um wide along 19 fingers. Each bar now carries Metal3 over it, joined to the spine's Metal3 directly and tied to the Metal2 by a Via2 on each finger's Via1.
- **VTUNE tracks.** The Metal2 VTUNE track of each row carries Metal3 over it in the same way, joined to the VTUNE spine on the axis.
- **Landing.** The stack from the coupling capacitor's top plate down to Metal3 grew from 2 by 2 TopVia1 and 3 by 3 Via4 and Via3 cuts to 2 by 6 TopVia1 and 3 by 12 Via4 and Via3 cuts, as tall as the gate spine allows.

The cells keep their footprints. `signoff run signoff/vco.toml --only drc,lvs,pex` passed on `varactor_coupled`, `varactor_array` and `vco` with the new layout. `python3 -m moorlc.wiring` now counts the doubled runs as two combs tied by their vias, with the current on Metal3 alone from the spine to the first finger (`Strapped` in `moorlc/wiring.py`, held against a hand figure in `tests/test_wiring.py`):

| Path | R a side before | R a side now | Added to 1 / Rp before | Now |
|---|---|---|---|---|
| Coupling capacitor to the varactor gates | 5.534 ohm | 1.156 ohm | 37.41 % | 7.81 % |
| Varactor sources and drains to VTUNE | 0.990 ohm | 0.705 ohm | 6.69 % | 4.77 % |
| All tank-side paths | | | 47.45 % | 15.92 % |

The landing went from 2.55 to 0.68 ohm and the bars from 2.81 to 0.42 ohm of the gate path. KLayout-PEX 0.6.12 in RC mode on `varactor_coupled` (`python3 -m moorlc.wiring --kpex`) gives 1.244 ohm for the gate path, 8 % over ours, and 0.692 ohm for VTUNE, 2 % under ours. Before the lead to the first finger was counted on Metal3 alone, our figure was 1.090 ohm, 12 % under KLayout-PEX's. The remaining 0.09 ohm is under 1 % of the tank's conductance.

### Attempts

| Attempt | Layout and sizes | Run | Result |
|---|---|---|---|
| 0 | The sizes of the table above, the gate path of P3 | `signoff run` on the sources of 47f49a6 (After the probe) | Every row met. Targets missed: swing 0.6615 V (target met by 0.2 %), no start at ss_hot with the vias at their upper limit. Phase noise -98.90 dBc/Hz at ss_hot, FOM 179.64 dB at ff_hot. |
| 1 | The same sizes, the gate path above, tail 1:11 | `signoff run signoff/vco.toml --only spec` on the sources of 24dfa48 (gate path 1.085 ohm) | Every target met: stress 1.474 V, f_min 19.29 GHz, f_max 21.08 GHz, least swing 0.804 V, start-up 11.70 ns. Phase noise -100.56 dBc/Hz at ss_hot, FOM 181.70 dB at ff_hot. |
| 1, final | The same layout, with the lead to each bar's first finger counted on Metal3 alone (gate path 1.156 ohm) | `signoff run signoff/vco.toml` on the sources of 9c38c42 | Every target met: stress 1.473 V, f_min 19.29 GHz, f_max 21.08 GHz, least swing 0.802 V, start-up 11.93 ns. Phase noise -100.53 dBc/Hz at ss_hot, FOM 181.67 dB at ff_hot (At five corners, below). |

One attempt met every target, so no second size was needed. The stress is now the closest figure to its target, 0.8 % under 1.485 V at ss_cold, and the tail stays at 1:11. A 1:10 tail would give it room, but it would also lower the swing and the phase noise at ss_hot, where the stretch row now holds by 0.53 dB (Phase noise, Tail current, below, gives L against the tail at tt).

### At five corners

The short form, from `signoff run signoff/vco.toml` on the sources of 9c38c42 (five cores, spec check 447 s), whose spec check passed 10 of 10 rows:

| Corner | f_min / f_max | Range | Core | Least swing (at VTUNE) | Start-up, greatest | Stress |
|---|---|---|---|---|---|---|
| tt | 18.97 / 21.28 GHz | 11.47 % | 2.56 mA | 0.8677 V (0.25) | 8.11 ns | 1.383 V |
| ss_hot | 19.10 / 21.45 GHz | 11.57 % | 2.47 mA | 0.8018 V (0.25) | 11.93 ns | 1.306 V |
| ss_cold | 19.29 / 21.45 GHz | 10.63 % | 2.46 mA | 0.9250 V (0.25) | 7.81 ns | 1.473 V |
| ff_cold | 18.72 / 21.08 GHz | 11.86 % | 2.59 mA | 0.8823 V (0.25) | 6.82 ns | 1.438 V |
| ff_hot | 18.63 / 21.08 GHz | 12.33 % | 2.59 mA | 0.8063 V (0.25) | 9.68 ns | 1.264 V |
| Limit | at most 20 / at least 20 | at least 8 | at most 6 | at least 0.6 | at most 20 | at most 1.65 |

The six-point long form, `python3 benches/vco_study.py whole` on the extraction of 21fae60's sources (the same netlist, byte for byte, as 9c38c42's), about 13 minutes with three runs at once:

| Corner | f_min / f_max | Range | Core | Least swing, at VTUNE | Start-up, greatest, at VTUNE | Stress |
|---|---|---|---|---|---|---|
| tt | 18.97 / 21.28 GHz | 11.47 % | 2.56 mA | 0.8676 V, 0.25 | 8.11 ns, 0 | 1.383 V |
| ss_hot | 19.10 / 21.45 GHz | 11.57 % | 2.48 mA | 0.7978 V, 0.2 | 11.93 ns, 0 | 1.306 V |
| ss_cold | 19.29 / 21.45 GHz | 10.63 % | 2.45 mA | 0.8981 V, 0.2 | 7.85 ns, 0 | 1.473 V |
| ff_cold | 18.72 / 21.08 GHz | 11.86 % | 2.62 mA | 0.8826 V, 0.25 | 6.82 ns, 0 | 1.438 V |
| ff_hot | 18.63 / 21.08 GHz | 12.33 % | 2.61 mA | 0.7970 V, 0.3 | 9.68 ns, 0 | 1.264 V |

The least swing has left VTUNE 0 at every corner and now lies between 0.2 and 0.3 V, near the varactor's least-Q point, as on the extraction before the wiring's resistance was counted. The long form reads it lower than the short form at three corners: 0.7970 against 0.8063 V at ff_hot, 0.7978 against 0.8018 V at ss_hot and 0.8981 against 0.9250 V at ss_cold. The band's ends and the stress are the short form's at every corner, and the greatest start-up and the core current agree with it within 1 %.

The margin of every row, on the short form of the run of 9c38c42's sources, with the long form where it reads worse:

| Row | Limit | Target | Worst | Where | Margin to the limit | Target met |
|---|---|---|---|---|---|---|
| band_low | at most 20 GHz | at most 19.4 GHz | 19.287 GHz | ss_cold | 3.6 % | yes |
| band_high | at least 20 GHz | at least 20.6 GHz | 21.078 GHz | ff_cold | 5.4 % | yes |
| tuning_range | at least 8 % | the row | 10.63 % | ss_cold | 33 % | yes |
| core_current | at most 6 mA | the row | 2.59 mA | ff_hot | 57 % | yes |
| swing | at least 0.6 V | at least 0.66 V | 0.8018 V (short), 0.7970 V (long, ff_hot, VTUNE 0.3 V) | ss_hot | 34 % (short), 33 % (long) | yes |
| startup | at most 20 ns | at most 18 ns | 11.93 ns | ss_hot | 40 % | yes |
| device_stress | at most 1.65 V | at most 1.485 V | 1.473 V | ss_cold | 10.7 % | yes, by 0.012 V |
| guard_ring | at most 0 | the row | 0 | every corner | | yes |
| inductor_keepout | at least 15 um | the row | 15.21 um | layout | 1.4 % | yes |
| phase_noise (stretch) | at most -100 dBc/Hz | the row | -100.53 dBc/Hz | ss_hot | 0.53 dB | yes |
| fom (stretch) | at least 180 dB | the row | 181.67 dB | ff_hot | 1.67 dB | yes |

### At the vias' limits

The same probe as in After the probe scaled every path's resistance by the vias' limits of Section 2.14 (5 and 20 ohm a cut against the target of 9), on the sources of 21fae60:

| Probe | Command | Loop gain at VTUNE 0 / 0.25 / 1.2 V | Tran point | Swing | Start-up | Stress |
|---|---|---|---|---|---|---|
| ss_hot, 20 / 9 = 2.22 times | `python3 -m moorlc.wiring --study ss_hot --scale 2.22 --tune 0` | 1.484 / 1.574 / 1.970 | VTUNE 0 | 0.7056 V | 13.35 ns | 1.107 V |
| ss_hot, no wiring | the same run | 1.887 / 1.905 / 2.264 | VTUNE 0 | 0.9847 V | 9.82 ns | 1.233 V |
| ss_cold, 5 / 9 = 0.56 times | `python3 -m moorlc.wiring --study ss_cold --scale 0.56 --tune 1.2` | 2.581 / 2.596 / 3.271 | VTUNE 1.2 V | 1.4731 V | 6.28 ns | 1.527 V |
| ss_cold, no wiring | the same run | 2.711 / 2.662 / 3.326 | VTUNE 1.2 V | 1.5569 V | 6.16 ns | 1.606 V |

With the gate path of P3 the VCO did not start at ss_hot and VTUNE 0 with the vias at their upper limit. It now starts in 13.35 ns with 0.706 V of swing, inside the startup and swing targets. At the vias' lower limit the stress at ss_cold rises to 1.527 V, over the 1.485 V target and 7.5 % inside the row. The targets are set on the kit's typical sheet and via resistances, as the extraction writes them, and no corner of the kit moves them, so this spread is recorded here and not judged.

### The band in the schematic's description

`python3 benches/vco_study.py describe` on the extraction of 9c38c42's sources, about 11 minutes with three runs at once, at the band's binding corners (After the probe, P2):

| Description | ss_cold f_min / f_max | ss_hot f_min / f_max | ff_cold f_min / f_max | ff_hot f_min / f_max | band_low margin | band_high margin | Least swing |
|---|---|---|---|---|---|---|---|
| single fingers, as extracted | 19.29 / 21.45 GHz | 19.10 / 21.45 GHz | 18.72 / 21.08 GHz | 18.63 / 21.08 GHz | 3.6 % | 5.4 % | 0.802 V |
| pair and buffers one device each, as the schematic writes them | 19.49 / 21.94 GHz | 19.33 / 21.89 GHz | 18.99 / 21.61 GHz | 18.90 / 21.56 GHz | 2.5 % | 7.8 % | 0.777 V |
| the same, and the varactors in groups of 4 and 3 | 21.03 / 22.20 GHz | 20.91 / 22.15 GHz | 20.57 / 21.87 GHz | 20.47 / 21.83 GHz | -5.2 % | 9.1 % | 0.953 V |
| every part one device | 21.18 / 22.53 GHz | none at VTUNE 0 / 22.33 GHz | 20.88 / 22.25 GHz | none at VTUNE 0 / 22.09 GHz | -5.9 % | 10.5 % | none |

With the pair and the buffers written as the schematic writes them, band_low holds by 2.5 % and band_high by 7.8 %, so the band's model allowance of P2 holds. The varactor's own description still moves the band by about 9 %, as before, and rests on the convention argued in P2.

## Loop gain

`benches/vco_loopgain.sp` takes the pair's gm at the balanced operating point, drives the tank differentially, finds the frequency where the admittance is real, and reads the tank's conductance there as that admittance plus gm / 2 (finding R7). With the RF form the figure also counts the pair's own loss at 20 GHz as tank loss. `benches/inline_vco.py` inlines the vco netlist so that the bench reaches the tank, and writes the gm line: device XM1 of the schematic's pair, or on our extraction the sum of the four fingers whose gate is on TN. The bench runs VTUNE 0, 0.25 (the least-Q point of the tran bench at ss_hot) and 1.2 V.

On our extraction of the whole VCO with the resized gate path (Resize for margin, above), `python3 benches/vco_study.py loopgain` on the sources of 21fae60:

| Corner | gm a side | Core current | Loop gain at VTUNE 0 / 0.25 / 1.2 V | Rp at VTUNE 0 / 0.25 / 1.2 V | Resonance at VTUNE 0 / 1.2 V |
|---|---|---|---|---|---|
| tt | 6.65 mS | 2.46 mA | 2.22 / 2.25 / 2.83 | 666 / 678 / 850 ohm | 18.56 / 21.10 GHz |
| ss_hot | 5.50 mS | 2.42 mA | 1.68 / 1.74 / 2.13 | 612 / 633 / 774 ohm | 18.77 / 21.25 GHz |
| ss_cold | 6.77 mS | 2.35 mA | 2.49 / 2.55 / 3.23 | 734 / 752 / 952 ohm | 18.66 / 21.22 GHz |
| ff_cold | 7.33 mS | 2.52 mA | 2.58 / 2.56 / 3.32 | 704 / 699 / 906 ohm | 18.33 / 20.92 GHz |
| ff_hot | 6.06 mS | 2.56 mA | 1.77 / 1.81 / 2.24 | 584 / 596 / 739 ohm | 18.46 / 20.99 GHz |

The least loop gain is 1.68, at ss_hot and VTUNE 0. With the gate path of P3 the same command on the sources of 11f122d gave 1.77 / 1.37 / 1.96 / 2.02 / 1.44 at VTUNE 0 for the five corners in this order, and 1.89 at ss_hot before any wiring resistance. The resize took back about two thirds of what the wiring had cost. The pair's gm is unchanged, as it should be at the same bias, and the resonance fell by 0.1 to 0.3 GHz with the Metal3 over the gate bars and the VTUNE tracks.

A second look at the loop gain from the tran bench was made on the gate path of P3. In the sign-off run of 47f49a6's sources at ss_hot and VTUNE 0, the tank's envelope grows at 3.11 per ns from 11 to 13 ns (`python3 benches/vco_study.py growth RAW 11 13`, a line through the log of the peak of each 0.25 ns; 3.01 from 10 to 12 ns and 3.16 from 12 to 14 ns), once the tail has settled. The loop-gain bench predicted (gm / 2 - 1 / Rp) / (2 C) = (1.375 - 1) / (2 C Rp) = 3.14 per ns, with C = 119.3 fF resonating with the spiral's 580 pH and the feeds' 12.9 pH at 18.92 GHz. The growth gives a loop gain of 1 + 2 C x 3.11 per ns x Rp = 1.37 against the bench's 1.375. Before the wiring the same check gave 4.88 per ns against 5.45 predicted, a loop gain of 1.80 against 1.89, while the common source had not settled. The small-signal resonance lies 0.2 to 0.5 GHz under the tran bench's large-signal frequency, since the varactor's mean capacitance falls with the swing.

The schematic at the present sizes (`signoff sim signoff/vco.toml loopgain --schematic --corner NAME`, run at this step) gives the same gm, as it should at the same bias, and a loop gain of 1.42 / 1.39 / 1.67 at ss_hot (VTUNE 0 / 0.25 / 1.2 V), 1.91 / 1.74 / 2.24 at ss_cold and 1.77 / 1.69 / 2.05 at tt. Its Rp is 503 to 607 ohm at ss_hot against 685 to 823 ohm extracted without the wiring's resistance (500 to 712 ohm with it), because the schematic's `pre_layout=1` fingers are lossier and it holds no spiral oxide or wiring. At the step-5 sizes the schematic's least loop gain was 1.65 (ss_hot, VTUNE 0.3 V).

The tail's drain sits at the common-source voltage (the source spiral carries no DC), 0.384 V at ss_hot and 0.350 V at ss_cold in the schematic at the present sizes, against a Vdsat of the mirror's output device of 0.257 V and 0.161 V there (`make mirror-study`).

## Phase noise

`benches/vco_noise.sp` runs on our extraction at VTUNE 0, 0.25 and 1.2 V. At each point one 1 A source across TP and TN drives an .ac and is the input of a .noise whose output is v(tp, tn), both from 15 to 30 GHz in 301 steps at the balanced operating point, and a .tran with the tran bench's kick, loads and step control gives the settled swing A and the frequency f0. `python3 -m moorlc.noise` takes the tank's conductance G = Re(Y) + gm / 2 where Im(Y) rises through zero, Q = (omega0 / 2G) dIm(Y)/domega, F as the input-referred density over 4kTG at the corner's temperature, Psig = A^2 G / 2, Leeson's L(1 MHz) with f0 from the .tran, and FOM with the core power of the tran bench. `benches/inline_vco.py` writes the pair's gm into the deck by the extracted devices' names. A point that does not oscillate, has not settled or has no single zero of Im(Y) in the sweep stops the bench. On the stand-in tank of `tests/test_noise.py` (685 ohm, 592.9 pH, 118.9 fF, loop gain 1.89, 125 C) it gives Q 9.700 against 9.700 and F 1.000, while a copy without the 1/2 in Q and a deck that takes .noise from one of two sources each fail the test.

`signoff run signoff/vco.toml` on the sources of 9c38c42 (the resized gate path, Resize for margin), spec check 447 s on five cores:

| Corner | VTUNE | f0 | Loop gain | G | Q | F | A | Pdc | L(1 MHz) | FOM |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 18.97 GHz | 2.21 | 1.501 mS | 9.36 | 3.31 | 0.959 V | 3.04 mW | -103.90 dBc/Hz | 184.63 dB |
| tt | 0.25 | 19.89 GHz | 2.25 | 1.476 mS | 9.18 | 3.35 | 0.868 V | 3.07 mW | -102.31 dBc/Hz | 183.41 dB |
| tt | 1.2 | 21.28 GHz | 2.83 | 1.176 mS | 10.57 | 3.94 | 1.305 V | 3.02 mW | -104.82 dBc/Hz | 186.58 dB |
| ss_hot | 0 | 19.10 GHz | 1.68 | 1.635 mS | 8.42 | 2.79 | 0.859 V | 2.94 mW | -101.83 dBc/Hz | 182.76 dB |
| ss_hot | 0.25 | 20.03 GHz | 1.74 | 1.579 mS | 8.38 | 2.86 | 0.802 V | 2.95 mW | -100.53 dBc/Hz | 181.87 dB |
| ss_hot | 1.2 | 21.45 GHz | 2.13 | 1.293 mS | 9.47 | 3.26 | 1.185 V | 2.96 mW | -102.95 dBc/Hz | 184.87 dB |
| ss_cold | 0 | 19.29 GHz | 2.49 | 1.362 mS | 10.34 | 3.54 | 0.967 V | 2.95 mW | -105.07 dBc/Hz | 186.07 dB |
| ss_cold | 0.25 | 20.34 GHz | 2.54 | 1.330 mS | 9.85 | 3.61 | 0.925 V | 2.90 mW | -103.61 dBc/Hz | 185.16 dB |
| ss_cold | 1.2 | 21.45 GHz | 3.23 | 1.050 mS | 11.85 | 4.28 | 1.413 V | 2.94 mW | -106.67 dBc/Hz | 188.62 dB |
| ff_cold | 0 | 18.72 GHz | 2.58 | 1.420 mS | 10.09 | 3.64 | 1.024 V | 3.11 mW | -105.66 dBc/Hz | 186.18 dB |
| ff_cold | 0.25 | 19.57 GHz | 2.56 | 1.430 mS | 9.74 | 3.63 | 0.882 V | 3.08 mW | -103.73 dBc/Hz | 184.67 dB |
| ff_cold | 1.2 | 21.08 GHz | 3.32 | 1.104 mS | 11.42 | 4.39 | 1.371 V | 3.07 mW | -106.35 dBc/Hz | 187.96 dB |
| ff_hot | 0 | 18.63 GHz | 1.77 | 1.713 mS | 8.16 | 2.86 | 0.868 V | 3.11 mW | -101.97 dBc/Hz | 182.45 dB |
| ff_hot | 0.25 | 19.30 GHz | 1.81 | 1.677 mS | 8.16 | 2.91 | 0.806 V | 3.10 mW | -100.86 dBc/Hz | 181.67 dB |
| ff_hot | 1.2 | 21.08 GHz | 2.24 | 1.353 mS | 9.15 | 3.35 | 1.144 V | 3.10 mW | -102.58 dBc/Hz | 184.14 dB |

Both rows are stretch rows and print at every corner, and both now hold at every corner. The worst phase noise is -100.53 dBc/Hz at ss_hot and VTUNE 0.25 V, 0.53 dB inside the -100 dBc/Hz row, and ff_hot follows at -100.86 dBc/Hz. The lowest FOM is 181.67 dB at ff_hot and VTUNE 0.25 V, 1.67 dB inside the 180 dB row. With the band of that corner's three points (18.63 to 21.08 GHz, 12.33 %) FOM_T there is 183.49 dB, and at ss_hot (11.57 %, FOM 181.87 dB at the noisiest point) 183.14 dB. Before the resize, on the sources of e0747d3, the worst phase noise was -98.90 dBc/Hz (ss_hot, VTUNE 0.25 V) and the lowest FOM 179.64 dB (ff_hot, VTUNE 0), so the resize gained 1.63 dB of phase noise and 2.03 dB of FOM at the worst corners at the same power. Both gains come from the tank: G at ss_hot and VTUNE 0.25 V fell from 1.845 to 1.579 mS, which raised Q from 7.08 to 8.38 and the swing from 0.697 to 0.802 V, while F rose from 2.59 to 2.86 with the loop gain. The hot corners remain the noisiest, since the tank's conductance is highest there and the swing least.

The figure is a linear estimate at the balanced operating point. It takes the pair's noise where its gm is largest, so F is pessimistic against a pair that switches, and it leaves out the tail's noise near 2 f0, which the tail spiral and its capacitors filter, and flicker noise, whose upconversion may reach 1 MHz. The impulse sensitivity study below is the second estimate. Neither estimate counts the thermal noise of the varactor bias network (the VVAR divider and each gate's 20.5 kOhm resistor), which the varactor gates turn into frequency noise and which can dominate the phase noise at 1 MHz, so the VCO's phase noise can lie well above these figures and its FOM well under the fom row's figure. Q here is the loaded Q of the whole tank at its small-signal resonance, which lies 0.3 to 0.7 GHz under the .tran's f0, while Leeson's term takes f0 from the .tran.

A probe of the bench at tt, on the sources of e0747d3: the local fit of Im(Y) and the noise density over 3 to 8 samples either side and of order 1 to 3 moved Q by at most 0.11 % and L by at most 0.01 dB. The .tran is the tran bench's own and gives its figures to the last digit at tt (swing 0.7718 V, 19.040 GHz at VTUNE 0 on those sources, and 0.9593 V, 18.97 GHz on 9c38c42's).

### Tail current (R10)

The mirror's ratio is drawn at 11, so the other tails were set by the reference current at tt, outside CI (`signoff sim signoff/vco.toml noise --corner tt --at iref=160u,273u,318u` on the sources of 9c38c42, with the present 200 uA from the table above). Pdc includes the reference itself.

| IBIAS | Tail at 11:1 | Least A | Worst L(1 MHz) | Lowest FOM | F at VTUNE 0.25 V |
|---|---|---|---|---|---|
| 160 uA | 1.76 mA | 0.725 V | -101.16 dBc/Hz | 183.17 dB | 3.02 |
| 200 uA | 2.2 mA | 0.868 V | -102.31 dBc/Hz | 183.41 dB | 3.35 |
| 273 uA | 3.0 mA | 1.091 V | -103.73 dBc/Hz | 183.65 dB | 3.91 |
| 318 uA | 3.5 mA | 1.214 V | -104.38 dBc/Hz | 183.64 dB | 4.23 |

Each point is at VTUNE 0.25 V, where L is worst at every tail. L improves by 3.2 dB from the 160 to the 318 uA tail while FOM rises by only 0.5 dB, since F rises with the loop gain and the power nearly doubles. Going by this table, the 20 % less current of 160 uA costs 1.15 dB at tt. The device_stress row, which the noise bench does not judge, bounds the tail: at 200 uA the stress is 1.473 V at ss_cold, 0.012 V under the resize's target. Before the resize, on the sources of e0747d3, the same command gave -99.50 / -100.90 / -102.60 / -103.36 dBc/Hz and 181.60 / 182.13 / 182.57 / 182.77 dB in the same order.

### Hand check at tt

`python3 benches/noise_hand.py build/signoff/vco/spec/noise/tt`, on the tt folder of the run of 9c38c42's sources above, at VTUNE 0.25 V:

| Figure | Hand | Bench | Difference |
|---|---|---|---|
| Q = Rp / (omega0 L) | 9.426 | 9.176 | +2.7 % |
| F = 1 + gamma x loop gain, gamma 0.970 | 3.186 | 3.352 | -4.9 % |
| F with the long-channel gamma of 2/3 | 2.502 | 3.352 | -25 % |
| L(1 MHz) | -102.76 dBc/Hz | -102.31 dBc/Hz | -0.45 dB |

- Q: Rp = 1 / G = 677.6 ohm. L is 593.6 pH at the resonance of 19.275 GHz, the spiral model's 580.7 pH (its ladder's Im(Z) / omega there, with the centre tap at AC ground) and the two feeds' 6.43 pH each. The spiral's low-frequency 604.9 pH would give 9.06. A second .ac of the tank without the spiral, with the spiral model added back by hand, gives the bench's f_res, Q and G to the last digit. The bench's slope is 2.7 % under 2C mostly because the spiral model's inductance falls with frequency in its skin-effect ladder (-2.1 %). The spiral and its feeds now give 49 % of the tank's conductance, so the spiral is the next lever on Q.
- F: gamma was measured on one pair finger as extracted (rfmode=1, pre_layout=0) in the kit's tt model at the pair's operating point from the bench's .op (Vgs = Vds = 0.788 V, Vbs = -0.406 V, 273 uA, gm 1.663 mS), as S_id / (4kT gm) with gate and drain held: 0.970 at 19.28 GHz, of which the channel gives 0.817 and the gate resistance most of the rest. A .noise at f_res that prints each device's share gives the pair 2.403 of F, the spiral, its substrate and feeds 0.524, the varactors with their coupling and wiring 0.273, the pair's wiring 0.114, and the bias resistors, buffers and loads 0.038 together. The tail adds under 0.0005, since at f0 its noise is common mode. The pair's share by hand is 0.998 (gamma of the current that reaches the tank, gate noise included) x 2.254 x 1.073, the last factor from its noise entering behind the 5.22 ohm of drain wiring that faces -gm, so 2.414 against 2.403.
- L: Leeson by hand with the hand Q and F, Psig = A^2 / (2 Rp) = -2.55 dBm from A = 0.868 V, and f0 = 19.893 GHz, is 0.45 dB under the bench (0.23 dB from Q, 0.22 dB from F), inside the 1 dB check. With the long-channel gamma it would be about 1.5 dB under.

On the sources of e0747d3, before the resize, the same command gave Q 7.839 against 7.599, F 2.832 against 2.971 and L -101.38 against -100.90 dBc/Hz.

### Impulse sensitivity: the second estimate

ngspice 45 has no periodic steady-state analysis, so the second estimate measures the impulse sensitivity function of A General Theory of Phase Noise in Electrical Oscillators (Hajimiri and Lee), Sections III and IV, in .tran on our extraction. `python3 benches/vco_isf.py CORNER` runs `benches/vco_isf.sp`, the tran bench with its supplies, loads and kick, at VTUNE 0.25 V, where the noise bench finds L worst at every corner. After 22 ns, past the slowest start-up (11.9 ns at ss_hot), a 1 fC trapezoid of current (about 1 % of q_max) is injected at each of 16 phases, one every ten cycles, the phases alternating between the two halves of the cycle so that the run's lead stays small. Each run works in its own folder on one thread with the step fixed at 0.5 ps as both the print and the largest step, so the runs share one time grid. The shift that remains ten cycles after each pulse is read from the zero crossings of v(TP) - v(TN) against a run without injection.

- Definition: Gamma(phi) = delta phi x q_max / q, with phi the phase of the pulse's centre after the positive peak of v(TP) - v(TN), q_max = C x A, C = G Q / omega_res across TP and TN from the noise bench's .ac, and A the settled differential peak of the run without injection. L(1 MHz) depends on delta phi / q alone, so the choice of C does not change it, only the scale of Gamma.
- Sites: across the tank (TN to TP), through the TP side of the pair drain to source (its channel noise), and from ground into the common source (the tail's noise). Each site is a run of its own beside the run without injection.
- Noise sources: the tank's conductance, 4kTG with the bench's G, stationary. The pair's channel noise is cyclostationary: 4kT gamma gm(t) for one side, with gamma of one pair finger from the kit model at the bench's bias (the hand check's measurement) and gm(t) the sum of the TP side's four fingers' instantaneous gm in the run without injection, so that alpha(phi) = sqrt(gm(phi) / gm_peak) and the effective function is Gamma_pair x alpha; the TN side is the same half a cycle on and doubles the power. The tail's noise is a .noise of v(CS) at 2 f0 at the bias point, the tail and mirror devices' share referred to a current into CS, converted by the common source function's second Fourier coefficient c2 (effective rms c2 / sqrt 2).
- Linearity: 2 fC against 1 fC at every phase whose shift at 2 fC is at least a fifth of the largest, the ratio furthest from 2 printed; the driver stops beyond 10 %. Step: the tank's function again at 0.25 ps, its largest change over the largest |Gamma| printed; the driver stops over 5 %.
- On the stand-in of `tests/test_isf.py` (an ideal LC tank with a smooth limiting negative conductance) the function is -sin(phi) with rms 0.70687, and the tank's L equals Leeson's with F = 1 within 0.003 dB.

The extraction and noise bench folders of `signoff run signoff/vco.toml --only spec` on f69ae82's sources (whose noise figures equal those of 9c38c42 above to the last digit), and the driver of e85dee9, `python3 benches/vco_isf.py tt --workers 3 --plot doc/isf_tt.svg` and the same at ss_hot with `--plot doc/isf_ss_hot.svg`:

| Figure | tt | ss_hot (the noise bench's worst) |
|---|---|---|
| C, A, q_max, period | 111.81 fF, 0.8676 V, 97.00 fC, 50.266 ps | 107.60 fF, 0.8010 V, 86.19 fC, 49.929 ps |
| Gamma of the tank: rms, dc, largest | 0.8686, -0.0116, 1.237 | 0.8456, -0.0048, 1.173 |
| Gamma of one pair side: rms; effective rms, dc | 0.5060; 0.2852, 0.0029 | 0.4705; 0.3232, 0.0143 |
| Gamma of the common source: rms; c0, c2 | 0.2645; 0.1297, 0.3617 | 0.1899; 0.0733, 0.2634 |
| Linearity, 2q over q (2 is linear; 10 % allowed) | 2.0475 | 2.0495 |
| Step halved: change of Gamma of the tank | 2.38 % | 2.27 % |
| Pair finger gamma; side gm peak | 0.970; 9.359 mS | 1.019; 7.013 mS |
| Densities: tank 4kTG; pair side peak 4kT gamma gm; tail into CS at 2 f0 | 2.446e-23, 1.505e-22, 9.181e-24 A^2/Hz | 3.471e-23, 1.571e-22, 1.365e-23 A^2/Hz |
| L(1 MHz) from the tank | -106.05 dBc/Hz | -103.73 dBc/Hz |
| L(1 MHz) from the pair, both sides | -104.82 dBc/Hz | -102.52 dBc/Hz |
| L(1 MHz) from the tail near 2 f0 | -120.92 dBc/Hz | -120.93 dBc/Hz |
| **L(1 MHz) from the function** | **-102.32 dBc/Hz** | **-100.04 dBc/Hz** |
| L(1 MHz) of the noise bench (Leeson) | -102.31 dBc/Hz | -100.53 dBc/Hz |
| Leeson with F = 1, the tank alone, Q = omega0 C / G | -107.84 dBc/Hz | -105.29 dBc/Hz |
| 1/f^3 corner from the pair's flicker | 3.01 kHz | 59.1 kHz |
| CPU, seven runs on one thread each | 12.8 minutes (4.7 minutes on three cores) | 11.7 minutes (4.0 minutes on three cores) |

The functions are plotted in `isf_tt.svg` and `isf_ss_hot.svg` beside this note, written by the driver's `--plot`: the tank's function, the pair side's effective function and the common source's function against phase.

Why the two estimates differ, counted against Leeson with F = 1 for the tank alone (a power ratio of 1):

- The tank: the function gives 1.51 at tt and 1.43 at ss_hot, where a linear tank gives 1, since Gamma's rms is 0.869 and 0.846 against 1/sqrt 2 (+1.79 and +1.55 dB). Its largest value is 1.24 and 1.17 against 1: the phase moves 17 to 24 % more per injected charge than in a linear tank with the bench's C and the settled A. The stand-in gives 1 within 0.003 dB, so the excess belongs to the VCO, not to the method. Conversion of amplitude to phase through the varactors and the shape of the swing are the likely causes; this study does not separate them. Leeson counts the tank's own noise once, as 4kTG.
- The pair: the function gives 2.00 at tt and 1.89 at ss_hot. At tt the noise bench gives the pair 2.40 of its F of 3.35 (Hand check at tt), since it takes the pair's noise at the balanced gm for the whole cycle. The function weights it by gm(t), which is largest while a side turns on or off, dips as the side enters triode at full conduction, and falls to zero as it cuts off (alpha in the driver's table).
- The tail near 2 f0: 0.05 at tt and 0.03 at ss_hot, 13 and 16 dB under the tank. The common source's function is mostly second harmonic, as expected of a differential pair's common source.
- At tt the tank's excess (+0.5) and the pair's saving (-0.4) nearly cancel, and the two estimates agree within 0.01 dB. At ss_hot the pair's saving is smaller against the bench's F, and the function's figure lies 0.49 dB above the bench's.

The phase_noise row is defined by the Leeson bench and holds by 0.53 dB. The second estimate holds by only 0.04 dB at ss_hot and VTUNE 0.25 V, so a designer should take this corner as at the row's limit; the tank's conductance (49 % in the spiral and its feeds) is the lever, as the hand check says.

Flicker: one pair finger's 1/f corner in the kit model at the bench's bias is 29.8 MHz at tt and 30 MHz at ss_hot. With the pair's effective function's dc of 0.0029 and 0.0143, the 1/f^3 corner, f_1/f (dc / rms)^2, is 3.0 kHz and 59 kHz, far under 1 MHz, so the pair's flicker noise does not reach the row's offset. The tail's noise at low frequency, flicker included, enters through the common source's dc (c0 of 0.13 and 0.07) and is not counted here; it is an open part of the study.

Probes at ss_hot: 24 phases instead of 16 (`--phases 24`, 14.6 minutes of CPU) moved L by under 0.01 dB, the tank's rms from 0.8456 to 0.8468, and the 1/f^3 corner from 59.1 to 49.7 kHz, since the effective dc is small and sensitive to the phases sampled. The charge and the step are probed at every run by the linearity and step figures above.

The driver's tests (`tests/test_vco_isf.py`) list one miss: the reader of the pair's fingers does not itself fail on a block without its `.ends`, since it reads instance lines only; the driver hands it the text that `benches/vco_study.py` cuts from the extraction, which checks the block's closure.

## Start-up margin

`python3 benches/vco_study.py startup` sweeps the pair's width on our extraction of the whole VCO (`build/pex/vco.spice`) at ss_hot and ss_cold (finding R3). It scales w, ad, as, pd and ps of the eight pair fingers, those whose drain, gate and source all lie on TP, TN and CS or the nets wired to them, and fails unless it changed exactly those eight and each was in the RF form. The wiring, and its resistance, stays as drawn for the full pair. Each tuning point runs 30 ns as a run of its own, at VTUNE 0, 0.25 V and 1.2 V, and prints whether its swing settled. `python3 benches/vco_study.py startup 1.0 0.75 0.5` on the sources of 21fae60, with the resized gate path, gives at VTUNE 0 / 0.25 / 1.2 V:

| Pair, a side | ss_hot start-up | ss_hot least swing | ss_hot stress | ss_cold start-up | ss_cold least swing | ss_cold stress | ss_cold f_min |
|---|---|---|---|---|---|---|---|
| 14 um (design) | 11.93 / 10.84 / 8.40 ns | 0.802 V | 1.306 V | 7.81 / 7.48 / 6.41 ns | 0.925 V | 1.473 V | 19.29 GHz |
| 10.5 um | 14.50 / 13.23 / 9.52 ns | 0.781 V | 1.377 V | 8.81 / 8.42 / 6.84 ns | 0.952 V | 1.540 V | 19.62 GHz |
| 7 um (half) | not settled at VTUNE 0 (0.062 V at 30 ns) / 25.03 / 13.18 ns | 0.062 V | 1.469 V | 11.58 / 10.63 / 7.95 ns | 0.926 V | 1.611 V | 19.93 GHz |

At ss_hot the design starts within 20 ns down to 10.5 um, where the gate path of P3 needed the full 14 um (24.2 ns at 10.5 um on the sources of 47f49a6). The half width still misses the startup and swing rows there. At ss_cold the half width meets every row of the sweep, with f_min 0.07 GHz under band_low and its stress 0.04 V under the row.

The half width was checked against the half-width layout itself: the `xcp_half_width` patch applied to a copy of 9c38c42's sources (the same design as 21fae60), rebuilt and extracted with its wiring, and run by `python3 benches/vco_study.py check ss_hot` and `check ss_cold` there. The check now judges every tran row (R17).

| Corner | VTUNE 0 | VTUNE 0.25 V | VTUNE 1.2 V | Verdict |
|---|---|---|---|---|
| ss_hot | 19.57 GHz, 0.108 V, not settled at 30 ns | 20.90 GHz, 0.622 V, 24.57 ns | 22.66 GHz, 1.191 V, 12.98 ns | outside: startup at VTUNE 0 and 0.25 V, swing at VTUNE 0 |
| ss_cold | 20.08 GHz | 21.10 GHz | 22.71 GHz, stress 1.612 V | outside: band_low, f_min 20.077 GHz |

The drawn half-width pair holds less capacitance than the sweep's scaled fingers, so its f_min at ss_cold lies 0.15 GHz above the sweep's and just misses band_low. That catch rests on 0.4 %, while at ss_hot the pair misses the startup row by 23 % and the swing row by a factor of 5.6.

What each fault is expected to do, from these runs and before the faults run in sign-off:

- **`xcp_half_width`** runs its command at ss_hot alone (`python3 benches/vco_study.py check ss_hot`), where it is expected to fail the startup and swing rows with a wide margin. ss_cold would catch it on band_low by 0.08 GHz only, a catch that a small model change could undo, so it is not added. The design is not changed to catch it.
- **`varactor_cut`** leaves the tank with no tuning capacitance and about a third of its capacitance. It is expected to fail tuning_range at every corner.
- **`guard_ring_deleted`** is expected to raise unguarded_mos from 0 to 12 (Layout, below).

The table of 47f49a6's sources, with the gate path of P3:

| Pair, a side | ss_hot start-up | ss_hot least swing | ss_hot stress | ss_cold start-up | ss_cold least swing | ss_cold stress | ss_cold f_min |
|---|---|---|---|---|---|---|---|
| 14 um (design) | 14.77 / 12.52 / 9.15 ns | 0.662 V | 1.240 V | 9.18 / 8.14 / 6.62 ns | 0.806 V | 1.375 V | 19.33 GHz |
| 10.5 um | 24.21 / 17.20 / 10.63 ns | 0.566 V | 1.309 V | 11.03 / 9.11 / 7.11 ns | 0.777 V | 1.431 V | 19.61 GHz |
| 7 um (half) | none at VTUNE 0 and 0.25 V (30 ns reported, unsettled) / 15.32 ns | none | 1.402 V | 16.56 / 12.54 / 8.34 ns | 0.690 V | 1.495 V | 19.84 GHz |

Extracting the half-width layout with its wiring at that step found a gap of 0.13 um between the common-source strap's Metal3 and the shorter pair's source spines, which the generator drew for any pair whose fingers end above the strap. The generator runs Metal3 up into the spines in that case, and the design's own layout is unchanged.

## Crossings and mismatch

The five corners pair slow transistors with slow passives and fast with fast. `signoff/crossings.toml` adds the other pairings that the specification's ranges allow as corners of a study configuration, and `signoff sim signoff/crossings.toml tran cp --corner ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs --samples 0` ran the short-form tran bench on our extraction of the VCO (sources of c2772d0 with the study configurations committed beside this section, 7.8 minutes on two cores with the charge pump's runs). The slow and cold crossing (ss, -40 C, wcs) and the fast and hot one at 1.2 V (ff, 125 C, bcs) are ss_cold and ff_hot. Their rows are from `signoff run signoff/vco.toml --only spec` on the sources of 289038d, the same VCO as 9c38c42's above, whose figures they repeat.

| Crossing | MOS, temperature, passives, supply | f_min | f_max | Range | Core | Least swing | Start-up | Stress |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, -40 C, wcs, 1.2 V | 19.287 GHz | 21.451 GHz | 10.63 % | 2.46 mA | 0.925 V | 7.81 ns | 1.473 V |
| ff_hot | ff, 125 C, bcs, 1.2 V | 18.633 GHz | 21.082 GHz | 12.33 % | 2.59 mA | 0.806 V | 9.68 ns | 1.264 V |
| ff_hot_low (outside the specification) | ff, 125 C, bcs, 1.08 V | 18.759 GHz | 21.116 GHz | 11.82 % | 2.52 mA | 0.776 V | 9.87 ns | 1.231 V |
| ss_cold_bcs | ss, -40 C, bcs, 1.2 V | 19.401 GHz | 21.525 GHz | 10.38 % | 2.50 mA | 0.936 V | 7.60 ns | 1.472 V |
| ss_hot_bcs | ss, 125 C, bcs, 1.2 V | 19.219 GHz | 21.522 GHz | 11.31 % | 2.48 mA | 0.813 V | 11.34 ns | 1.306 V |
| ff_cold_wcs | ff, -40 C, wcs, 1.2 V | 18.598 GHz | 21.004 GHz | 12.15 % | 2.58 mA | 0.870 V | 7.01 ns | 1.437 V |
| ff_hot_wcs | ff, 125 C, wcs, 1.2 V | 18.510 GHz | 21.007 GHz | 12.64 % | 2.58 mA | 0.795 V | 9.96 ns | 1.264 V |

Every crossing meets every tran row, with no mend. The passives move the band by less than the transistors do: with bcs in place of wcs the slow corners' f_min rises by 0.11 GHz at -40 C and 0.12 GHz at 125 C, so ss_cold_bcs has the highest f_min of any run, 19.401 GHz, 0.60 GHz inside band_low. The supply at 1.08 V costs 0.03 V of swing at ff and 125 C and leaves 0.176 V above the swing row.

With 10 mismatch samples at each slow corner (`signoff sim signoff/vco_mismatch.toml tran --corner ss_cold,ss_hot --samples 10`, the study configuration that repeats the seven tran rows with samples = 10, sources of c2772d0, 19.5 minutes on four cores), every sample met every row:

| Row | ss_cold over 10 samples | ss_hot over 10 samples | Sample nearest the limit |
|---|---|---|---|
| band_low, at most 20 GHz | 19.201 to 19.408 GHz | 19.016 to 19.231 GHz | 19.408 GHz, ss_cold sample 3 |
| band_high, at least 20 GHz | 21.428 to 21.485 GHz | 21.422 to 21.485 GHz | 21.422 GHz, ss_hot sample 2 |
| tuning_range, at least 8 % | 10.16 to 11.00 % | 11.07 to 11.95 % | 10.16 %, ss_cold sample 3 |
| core_current, at most 6 mA | 2.417 to 2.506 mA | 2.448 to 2.502 mA | 2.506 mA, ss_cold sample 1 |
| swing, at least 0.6 V | 0.908 to 0.946 V | 0.788 to 0.821 V | 0.788 V, ss_hot sample 9 |
| startup, at most 20 ns | 7.71 to 7.88 ns | 10.97 to 11.77 ns | 11.77 ns, ss_hot sample 9 |
| device_stress, at most 1.65 V | 1.459 to 1.488 V | 1.298 to 1.315 V | 1.488 V, ss_cold sample 1 |

The spread is small beside each row's margin. f_min moves by 0.21 GHz (sigma 0.07 GHz) and the stress by 0.03 V (sigma 0.010 V at ss_cold). The worst sample's stress, 1.488 V, lies 0.003 V over the resize's 1.485 V target and 0.162 V inside the row, and the least swing, 0.788 V, 0.014 V under the nominal ss_hot figure.

## Layout

`moorlc/blocks/vco.py` draws the VCO as one flat cell from the cells' own generators, with the buffers, their coupling capacitors and the bias resistors drawn from kit devices beside them. It is 201.5 um wide and 454.1 um high (0.092 mm2). The tank spiral sits on top, and the varactors, the pair and the source spiral follow down its axis. Everything on the tank side of the pair is mirrored about that axis, so TP and TN see the same wiring, and `tests/test_vco_layout.py` holds the mirror on Metal4 up to TopMetal2.

![VCO layout](vco_layout.png)

The picture is written from the built GDS by `make layout-picture` (`doc/layout_picture.py`, with the kit's layer colours).

| Part | Place (um, x across and y up from the tank ring's lower edge on the axis) |
|---|---|---|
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
|---|---|---|---|
| unguarded_mos | 0 | 156 gate polygons, each in its own ring, 0.4 to 0.84 um from it |
| keepout_um | 15.21 | both spirals, to the implant of their own ring beyond the 15 um marker |

A gate counts as guarded only by the innermost closed tap ring around it. That ring must be of the right kind and tied to the right net (VSS for a substrate ring, VDD for an n-well ring), and it must lie within 5 um of the gate's Activ. Removing any one of the five rings of the VCO raises the count (`tests/test_rf_layout.py`). The `guard_ring_deleted` fault drops the Activ and implant of the pair's ring, and the check then counts 12 unguarded gates: the pair's 8 fingers and its 4 dummies. The keep-out is measured from the turns. The feed leads inside the marker and the feeds in the corridor below the pins are the inductor's own. Sign-off runs the layout bench with the VCO's extracted netlist, and the check fails unless that netlist holds one MOS device for each gate it counts.

## Planted faults

Each fault is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. `signoff run` applies it to a copy of the project, runs the entry's build there, and counts the fault caught when the named check, which passes on the clean design, fails on the copy. No switch in the product plants a fault.

| Fault | Patch | Build in the copy | Expected to fail | Outcome in `signoff run` on the sources of 9c38c42 (five cores) |
|---|---|---|---|---|
| guard_ring_deleted | drops the Activ and implant of the pair's substrate ring | `make build/gds/vco.gds` | spec:guard_ring (12 unguarded gates) | caught: unguarded_mos 12 at every corner |
| varactor_cut | takes every shape of the placed varactor_coupled out of the layout but the Metal1 of its ring, and deletes `xvar` from the schematic | layout, schematic and our extraction of the vco, which leaves out the gate, plate and VTUNE wiring, whose devices are gone | spec:tuning_range at every corner | caught: tuning_range 4.8e-8 % (ff_hot) to 2.2e-4 % at the five corners, against at least 8 %; it oscillates at 28.50 GHz at tt with a kick of 0.078 mV |
| xcp_half_width | draws the pair with 1.75 um fingers, its bottom edge where the full pair's is, and halves both devices and the dummies in `xschem/xcp_pair.sch` | layout, schematic and our extraction of the vco | `python3 benches/vco_study.py check ss_hot`: startup and swing at VTUNE 0 and 0.25 V, judged with every tran row | caught: the command exited 1, `check ss_hot: outside the specification at vt0 (not settled, start-up 29.99 ns, over 20, swing 0.1068 V, under 0.6), vt25 (start-up 24.6 ns, over 20)`; on the clean copy it passed every tran row |

- **varactor_cut and R12.** Without varactors, the VTUNE port carries wiring only, and the kit deck makes no port of a net without a device. Our extraction now finds such a port among the nets of the wiring, and still fails where the label is missing altogether (`tests/test_extract.py`). The tran bench saves every net without a list, so the run writes all three points, and the post script measures a VCO at one fixed frequency. The kick of 8 aC that cab9b97 gave the bench reached 0.155 mV on this tank, which the post script refused, so tuning_range had no value and the fault went uncaught in `signoff run` on the sources of 11f122d; the kick is now 4 aC.
- **xcp_half_width and R15.** The pair fault runs as its own command at ss_hot alone, where the start-up margin study finds it far outside the startup and swing rows; at ss_cold the half-width layout misses band_low by 0.08 GHz only (Start-up margin, above). The command runs the three tuning points of the start-up study on the copy's extraction, 30 ns each as a run of its own, and judges every tran row (limits held to the specification's by `tests/test_vco_study.py`). The band_low, band_high and tuning_range rows are judged on the least and greatest frequency over the three points, and a point that does not oscillate leaves them undecided, which fails them. The other rows are judged at each point. It prints `outside the specification` where it fails, which is what the entry's `says` asks for. In `signoff run` on the sources of 11f122d its build failed at the extraction, which found the half-width layout's open common source (Start-up margin, above).
- **Builds.** Both faults that change the VCO call `python3 -m moorlc.extract vco` directly, so that a copy never remakes the KLayout-PEX environment that the project's build shares.

## CI time

| Stage | Budget | `.ci/run` on a clean clone of 51f775e with an empty HOME, 8 cores | The same on 855b19d (same code and benches, documents added) | The same on be6339a (fingers merged), 2 cores (`taskset -c 0,1`) | The same on 446c0d7, 2 cores, cloned beside the project | The same on 1c92f4f (the probe's repairs), 2 cores, beside the project | The same on e0747d3 (the noise bench), 2 cores, beside the project |
|---|---|---|---|---|---|---|---|
| Install (KLayout-PEX virtual environment, requirements) | 5 min | 24 s | 23 s | 26 s | 21 s | 22 s | 22 s |
| `make` | 5 min | 43 s | 42 s | 45 s | 40 s | 39 s | 38 s |
| `make test` | 3 min | 124 s | 121 s | 125 s | 127 s | 122 s | 200 s |
| `signoff run` whole | 45 min | 2690 s (spec 1206 s, faults 1483 s) | 2865 s (spec 1362 s, faults 1502 s), over its budget | 1786 s (spec 526 s, faults 1259 s) | 1822 s (spec 552 s, faults 1270 s) | 1472 s (spec 404 s, faults 1067 s) | 2176 s (spec 933 s, faults 1242 s) |
| Whole CI | 60 min | 2881 s | 3051 s | 1982 s | 2010 s | 1655 s | 2436 s |

Until be6339a our extraction wrote a device a finger, and a tuning point of the tran bench took 4.5 to 8 minutes on one thread: the short form's five corners took 94 CPU-minutes, and the whole `signoff run` about 178. On 8 cores `signoff run` fitted its 45 minutes in the first run above, by 10 s, and took 47.8 minutes in the second. Since be6339a our extraction writes the fingers in parallel as one device (Extracted VCO, above), and the spec check takes 19 CPU-minutes for the five corners.

The runs of be6339a and 446c0d7 were held to two cores, the plan's machine, and fit every budget: `signoff run` took 29.8 and 30.4 minutes and the whole CI 33.0 and 33.5. Sign-off ran the three faults side by side after the spec check, each on its share of the two cores. In the run of be6339a, `varactor_cut` simulated the tuning_range row at the five corners one at a time, 3 to 7 minutes each, and ended last. The command of `xcp_half_width` ran on the clean copy and then on the faulted one, and had ended about 10 minutes after the faults began, with the same figures as in the table above (stress 1.717 V at VTUNE 1.2 V). `guard_ring_deleted` took under 3 minutes. The clone of be6339a stood outside the project's folder, so its `signoff run` found no locked list to compare and printed the lock check as not applicable; the clone of 446c0d7 stood beside the project, and its lock check passed. The earlier clones stood outside it too, which is how the project's own CI came to fail 3acb8ab at the lock check alone: its pending list held a row for the budget that the locked list does not hold. That row is gone, since both budgets are now met on two cores.

The run of 1c92f4f, with the wiring's resistance in the extraction and the fault of the pair at ss_hot, took 27.6 minutes in all and `signoff run` 24.5 of them; its lock check passed, and every row, fault and check passed but drc, lvs and pex, which are open only for the charge pump. The faults took 3.4 minutes less than in the run of 446c0d7; the log gives no stage time for each fault, so which of them gained was not measured.

The run of e0747d3 added the noise bench, which runs the tran bench's transient again beside its .ac and .noise at the same three points. The spec check took 933 s on two cores against 404 s without it, `signoff run` 36.3 minutes and the whole CI 40.6, inside both budgets. `make test` took 200 s, over its 3-minute share, after the double extraction of `varactor_coupled` in `tests/test_extract.py` and the stand-in runs of `tests/test_noise.py` were added; which of them costs most on two cores was not measured. Its lock check passed, and it printed phase_noise and fom at the five corners with the figures of the section Phase noise to the last digit.

Two later runs, each on a clean clone beside the project with an empty HOME and held to two cores, passed with every budget met. The run of 8e6b5e1 (the charge pump, the crossings and the mismatch rows) took 33.5 minutes in all, with `signoff run` 1767 s: spec 902 s, faults 864 s, and pex and lvs 174 s and 350 s within them. The run of de72dfd (the spiral's schematic view) took 43.9 minutes, with 27 s of install, 49 s of `make`, 188 s of `make test` and 2371 s of `signoff run`, of which spec took 1034 s and faults 1336 s. While it ran, other simulations and test runs of this work were using four of the machine's other cores. A run of 36b3240 (the same sources, documents added) on the same machine with no other work took 43.7 minutes, with 187 s of `make test` and 2364 s of `signoff run`, of which spec took 1096 s and faults 1267 s. So that load was not the cause. Both runs were on a machine booted after the run of 8e6b5e1. No one commit ran on both machines, so the cause of the slower spec and faults was not measured. `signoff run` keeps 5.6 minutes of its 45, and the whole CI 16.3 of its 60. `make test` stays over its 3-minute share on two cores, as since e0747d3.

`benches/vco_tran.sp` stays the short form (VTUNE 0, 0.25 and 1.2 V for 24 ns). The six points stay in `benches/vco_tran_long.sp`, which `benches/vco_study.py` runs, and the section Six tuning points on the extraction compares the two.
