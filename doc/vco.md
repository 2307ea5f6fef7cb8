# VCO sizing

The VCO is the cross-coupled NMOS oscillator of the plan, drawn in `xschem/vco.sch` from our own cells and a few kit devices. `python -m moorlc.schematic` writes the schematic from the size table in `moorlc/cells.py`, so the schematic and the sign-off cells always carry the same sizes.

| Part | Cell or device | Size |
|---|---|---|
| Pair | `xcp_pair` | 2 x 12 um (8 fingers of 1.5 um), l 0.13 um |
| Tank | `spiral_tank` (inductor3) | 2 turns, w 8 um, s 2 um, 108 um across, centre tap on VDD |
| Varactors | `varactor_coupled` | 2 x 80 um (40 fingers of 2 um), l 0.18 um, gates coupled through 1.18 pF cap_cmim and biased through 20.5 kOhm rppd |
| Varactor bias | rppd divider, 20 um over 60 um | VVAR = 0.9 V, about 29 uA from VDD |
| Tail | `mirror_n` 1:9, l 1 um | 1.8 mA from the 200 uA reference |
| Tail shunt | `cmim_array` | 2.0 pF |
| Source spiral | `spiral_tail` (inductor2) | 1 turn, w 8 um, 170 um across |
| Buffers | sg13_lv_nmos | 6 um (4 fingers), l 0.13 um, gates coupled through 97 fF cap_cmim from the tank, biased at 0.48 V through 20.5 kOhm rppd from a divider |

## Why these sizes

The first cut of the plan (0.6 nH tank, 10 um varactor units at l 0.13 um, 3 mA tail) does not survive two effects that the primitive benches showed.

- **Extraction shrinks the varactor's tuning ratio.** Magic extracts every finger as a device of its own with pre_layout=0, and the kit's model then gives each device its own fringe term, while the schematic's single device of many fingers gets that term once. An l 0.13 um varactor of 80 um a side tunes 159.6 to 101.6 fF on its schematic, written a device a finger, and 135.1 to 97.0 fF extracted, a ratio of 1.39 (primitives note). With that ratio the tank could not hold the band once the layout's capacitance was added. At l 0.18 um the channel holds a larger share of the capacitance against the fixed fringe and overlap, so the ratio grows, at the cost of the channel's Q (see the last section). The schematic now writes one instance a finger, as the layout is extracted.
- **The swing must stay inside the device_stress row.** At 3 mA the tank swung 1.7 V differentially, so a pair device saw more than 1.65 V between gate and drain. With the varactor gates tied to the tank, their gate-to-source voltage is 1.2 V plus half the swing at VTUNE 0, which allows only 0.9 V of swing. The coupled form biases the gates at 0.9 V instead, which leaves the pair's gate-to-drain voltage (the whole differential swing) as the limit. The tail was then cut to 1:9 (1.8 mA nominal), which keeps the worst stress at 1.563 V (ss_cold) and the least swing at 0.628 V (ss_hot, VTUNE 0.4 V).

The tank spiral is 108 um across, so that the schematic's band holds 20 GHz at every corner and still holds it with 25 fF added across the tank for the layout.

## Schematic at the five corners

The table comes from `signoff sim signoff/vco.toml tran --schematic --corner NAME` (`benches/vco_tran.sp`, figures by `moorlc/measure.py`), at VTUNE 0, 0.3, 0.4, 0.5, 0.6 and 1.2 V. The inner tuning points sit where the coupled varactor's gates cross their threshold (gate at 0.9 V), which is where its channel loss peaks (second review, C3).

| Corner | f_min | f_max | Range | Core current | Least swing | Start-up | Stress |
|---|---|---|---|---|---|---|---|
| tt | 19.60 GHz | 24.25 GHz | 21.2 % | 2.14 mA | 0.657 V | 5.7 ns | 1.483 V |
| ss_hot | 19.81 GHz | 24.51 GHz | 21.2 % | 2.08 mA | 0.628 V | 7.9 ns | 1.431 V |
| ss_cold | 19.84 GHz | 24.46 GHz | 20.8 % | 2.08 mA | 0.667 V | 5.5 ns | 1.563 V |
| ff_cold | 19.35 GHz | 23.96 GHz | 21.3 % | 2.21 mA | 0.676 V | 4.8 ns | 1.509 V |
| ff_hot | 19.40 GHz | 24.05 GHz | 21.4 % | 2.19 mA | 0.642 V | 6.6 ns | 1.374 V |
| Limit | at most 20.0 | at least 20.0 | at least 8 | at most 6.0 | at least 0.6 | at most 20 | at most 1.65 |

Every binding row holds at every corner on the schematic. The thin margins are the least swing (4.7 % at ss_hot), the stress (5.3 % at ss_cold) and band_low (0.8 % at ss_cold). The layout can only lower the frequencies, which widens band_low's margin and narrows band_high's. The swing is least at VTUNE 0.4 V at every corner and largest at VTUNE 1.2 V (1.27 to 1.51 V).

The core current of 2.1 to 2.2 mA (2.6 mW at tt) sits inside the 3.33 mA that the stretch FOM row allows at -100 dBc/Hz (finding R10). At 2.6 mW, FOM 180 dB needs -98.1 dBc/Hz at 1 MHz, so the phase noise row is the harder of the two.

## Room for the layout

`python3 benches/vco_study.py allowance` adds 25 fF across the tank to the schematic and runs VTUNE 0, 0.6 and 1.2 V.

| Corner | f_min | f_max | Least swing | Start-up | Stress |
|---|---|---|---|---|---|
| tt | 17.58 GHz | 20.83 GHz | 1.000 V | 6.1 ns | 1.487 V |
| ss_hot | 17.74 GHz | 20.97 GHz | 0.895 V | 8.8 ns | 1.370 V |
| ss_cold | 17.72 GHz | 20.97 GHz | 1.119 V | 5.8 ns | 1.598 V |
| ff_cold | 17.42 GHz | 20.67 GHz | 1.057 V | 5.1 ns | 1.597 V |
| ff_hot | 17.46 GHz | 20.68 GHz | 0.830 V | 7.3 ns | 1.356 V |

band_high keeps 3.3 % at its worst corner (ff_cold) with the allowance. The cells' own extraction is part of that allowance. `python3 benches/vco_study.py extracted` replaces every cell by the netlist that `signoff run` extracted from it, with no routing between them, at VTUNE 0, 0.4 and 1.2 V.

| Corner | f_min | f_max | Range | Least swing | Start-up | Stress |
|---|---|---|---|---|---|---|
| tt | 18.37 GHz | 21.18 GHz | 14.2 % | 0.726 V | 6.4 ns | 1.444 V |
| ss_hot | 18.46 GHz | 21.27 GHz | 14.1 % | 0.686 V | 9.0 ns | 1.336 V |
| ss_cold | 18.53 GHz | 21.29 GHz | 13.8 % | 0.710 V | 6.2 ns | 1.545 V |
| ff_cold | 18.24 GHz | 21.07 GHz | 14.4 % | 0.764 V | 5.4 ns | 1.530 V |
| ff_hot | 18.22 GHz | 21.06 GHz | 14.5 % | 0.774 V | 7.3 ns | 1.314 V |

The cells' own extraction takes about 12 % off f_max, nearly as much as the 25 fF allowance did, and leaves 5 % (ff_hot, 21.06 GHz) for the routing of the VCO layout before band_high fails.

## Loop gain

`benches/vco_loopgain.sp` (`signoff sim signoff/vco.toml loopgain --schematic --corner tt`, the vco netlist inlined so that the bench reaches the tank) takes the pair's gm at the balanced operating point, drives the tank differentially, finds the frequency where the admittance is real, and reads the tank's conductance there as that admittance plus gm / 2 (finding R7).

| VTUNE | gm a device | Common source | Core current | Resonance | Tank Rp | Loop gain |
|---|---|---|---|---|---|---|
| 0 V | 5.43 mS | 0.398 V | 2.06 mA | 19.55 GHz | 874 ohm | 2.37 |
| 0.6 V | 5.43 mS | 0.398 V | 2.06 mA | 24.02 GHz | 1115 ohm | 3.03 |
| 1.2 V | 5.43 mS | 0.398 V | 2.06 mA | 24.46 GHz | 1138 ohm | 3.09 |

The loop gain is least at VTUNE 0, where the varactor's capacitance and loss are largest. The tail's drain sits at the common-source voltage (the source spiral carries no DC), 0.398 V at tt, against the 0.3 V at which the mirror is saturated at ss_hot.

## Start-up margin

`python3 benches/vco_study.py width` scales the pair's width on the schematic at ss_hot and ss_cold (finding R3), with VTUNE 0, 0.6 and 1.2 V and a 25 ns run.

| Pair width | Start-up, ss_hot | Start-up, ss_cold |
|---|---|---|
| 12 um | 7.9 ns | 5.5 ns |
| 9 um | 9.8 ns | 6.2 ns |
| 6 um (half width) | 18.8 ns | 7.8 ns |
| 4.5 um | no oscillation at VTUNE 0 | 10.3 ns |
| 3 um | no oscillation | no oscillation at 25 ns |

The smallest width that starts within 20 ns is 6 um at ss_hot and 4.5 um at ss_cold. The planted half-width fault (6 um) is therefore expected to escape the startup row on the schematic, with 1.2 ns to spare at ss_hot. Layout parasitics lower the tank's Rp and may bring it over 20 ns. The design is not sized to catch it. The fault stays listed until it is planted and run on the extracted VCO.

## Varactor channel loss

The kit's quasi-static model gives the varactor no channel loss worth the name (second review, C3, and the primitives note). The sign-off tran bench cannot carry the missing loss, because it reaches the vco only through its ports and the tank nets are inside it, so the loss is studied beside it. `python3 benches/vco_study.py loss` adds, across the tank, a resistor for the loss that the model lacks: the hand figure of each side's channel, R = L / (12 u Cox W Vov) a finger with u scaled as T^-1.5 from 0.02 m2/Vs, and its gate (salicided poly contacted at both ends, with a contact and a Via1 at each end), against the model's Q. Vth, C and the model's Q come from an operating point and an .ac of the 40 fingers of one side at each tuning voltage and corner. Where Vov is under 20 mV no loss is added.

| Corner | VTUNE | Vov | Hand Q | Model Q | Swing with the loss | Start-up |
|---|---|---|---|---|---|---|
| tt | 0 V | 0.505 V | 23.3 | 42.9 | 0.936 V | 6.8 ns |
| tt | 0.3 V | 0.172 V | 10.6 | 46.9 | 0.480 V | 11.4 ns |
| tt | 0.4 V | 0.061 V | 4.6 | 53.0 | no oscillation | |
| ss_hot | 0 V | 0.508 V | 17.8 | 45.1 | 0.693 V | 13.3 ns |
| ss_hot | 0.3 V | 0.173 V | 7.7 | 49.7 | no oscillation | |
| ss_hot | 0.4 V | 0.063 V | 3.3 | 56.1 | no oscillation | |
| ff_hot | 0 V | 0.616 V | 19.3 | 42.1 | 0.748 V | 9.6 ns |
| ff_hot | 0.3 V | 0.280 V | 10.7 | 44.9 | 0.099 V, not settled | 20 ns (run length) |
| ff_hot | 0.4 V | 0.169 V | 7.2 | 47.5 | no oscillation | |
| ff_hot | 0.5 V | 0.059 V | 3.0 | 54.0 | no oscillation | |

By this estimate the VCO stops over part of its tuning range at every corner studied, between VTUNE 0.3 and 0.5 V, and the swing row fails at VTUNE 0.3 V even at tt. The expression overstates the loss close to threshold, because it puts the whole capacitance behind the channel's resistance, while the fringe and overlap share does not pass through the channel. `python3 benches/vco_study.py loss_channel` puts only the capacitance above its value at VTUNE 1.2 V (channel gone) behind the channel, and the whole of it behind the gate. That estimate is the lenient bound.

| Corner | VTUNE | Hand Q, channel share only | Model Q | Swing with the loss | Start-up |
|---|---|---|---|---|---|
| tt | 0.3 V | 36.5 | 46.9 | 0.744 V | 5.7 ns |
| tt | 0.4 V | 26.1 | 53.0 | 0.577 V | 5.9 ns |
| ss_hot | 0.3 V | 31.3 | 49.7 | 0.671 V | 8.4 ns |
| ss_hot | 0.4 V | 21.9 | 56.1 | 0.507 V | 9.1 ns |
| ff_hot | 0.4 V | 29.2 | 47.5 | 0.676 V | 6.9 ns |
| ff_hot | 0.5 V | 20.2 | 54.0 | 0.520 V | 7.6 ns |

With the lenient bound the VCO starts at every point, but the least swing falls to 0.507 V (ss_hot, VTUNE 0.4 V), under the 0.6 V row. So the swing row fails at mid-tuning by both estimates, and the startup row by the strict one. Both rows stay open in `signoff/pending` with this reason. The swing moves by a factor of 2.4 over the tuning range (0.63 V at VTUNE 0.4 V to 1.51 V at 1.2 V, ss_cold), so more tail current would lift the least swing only by pushing the largest past the stress row. Curing it needs a flatter swing over tuning (amplitude control, or a tank whose Rp varies less), a varactor of better Q, or a measured varactor Q in place of the estimates.
