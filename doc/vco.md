# VCO sizing

The VCO is the cross-coupled NMOS oscillator of the plan, drawn in `xschem/vco.sch` from our own cells and a few kit devices. `python -m moorlc.schematic` writes the schematic from the size table in `moorlc/cells.py`, so the schematic and the sign-off cells always carry the same sizes. The pair, the varactor fingers and the buffers are placed with the kit's RF symbol, so every netlist that sign-off simulates runs them in the RF form of the MOS model (`rfmode=1`).

| Part | Cell or device | Size |
|---|---|---|
| Pair | `xcp_pair` | 2 x 14 um (4 fingers of 3.5 um), l 0.13 um, RF form |
| Tank | `spiral_tank` (inductor3) | 2 turns, w 8 um, s 2 um, 114 um across (655 pH, Q 20.0 at 20 GHz and 27 C), centre tap on VDD |
| Varactors | `varactor_coupled` | 2 x 76 um (38 fingers of 2 um), l 0.13 um, RF form, gates coupled through 1.18 pF cap_cmim and biased through 20.5 kOhm rppd |
| Varactor bias | rppd divider, 25 um over 50 um | VVAR = 0.8 V, about 29 uA from VDD |
| Tail | `mirror_n` 1:13, l 1 um | 2.6 mA from the 200 uA reference |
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

The model's Q lies between the two bounds at every corner. Away from threshold the RF form is lossier than both hand bounds (Q 15.7 at VTUNE 0 and 29.8 at 1.2 V at tt, against 24.1 and 51.1 by hand at VTUNE 0), because the model's gate network holds about 95 ohm a finger against 21 ohm for the salicided gate by hand, mostly the card's rint and rgo. The quasi-static form's least Q is 39 to 43, at VTUNE 0. Fingers of l 0.18 um reach only 7.6 to 8.6 in the RF form, so the varactor went to l 0.13 um. The tran bench's points VTUNE 0.2, 0.25, 0.3 and 0.35 V hold the least-Q point of every corner.

The RF form also adds capacitance. Its charge width offset (dwq, +0.48 um) widens the channel charge, so at VTUNE 0 a finger holds 0.71 to 0.89 fF more than in the quasi-static form (4.63 against 3.84 fF at tt), while in depletion it holds 0.10 to 0.16 fF less. The extra charge follows the inversion layer, so it is not wiring that an extraction would find. The kit itself gates only its fringe term with pre_layout. Magic's extraction writes the fingers with pre_layout=0, which removes 1.40 fF a finger of the RF form at VTUNE 0 and 0.82 fF at 1.2 V (a one-off .ac of one finger written both ways, tt), and puts 0.67 fF a finger of gate wiring in its place (25.5 fF on each gate node of `varactor_coupled` in `signoff run`, over 38 fingers). So the extracted netlist does not count layout capacitance twice. It is the schematic that holds more fixed capacitance than the layout will. The band below is sized with the RF form on both.

## Why these sizes

With the RF form, the step-4 sizing stops at ss_hot between VTUNE 0 and 0.5 V (attempt 1 below). Three effects of the RF form drove the new sizes.

- **The pair loses most of its negative conductance to the non-quasi-static channel.** At VTUNE 1.2 V and tt, the tank with the varactor in the quasi-static form and the 18 um pair in the RF form shows an Rp of 550 ohm, against 850 ohm with both quasi-static. Wide fingers help. The model gives a narrow finger less current at the same bias, and at 20 GHz four fingers of 3 um gave a loop gain of 2.3 to 2.4 where eight of 2.25 um gave 2.15. The two-row common-centroid order needs a multiple of four fingers a device, so the pair is 4 fingers of 3.5 um.
- **The varactor costs a fifth of the loop gain at every tuning voltage.** Even in depletion the RF form's Q is only about 30. The varactor is sized for the band and no larger, at l 0.13 um.
- **A larger spiral raises Rp, but its oxide capacitance is left out of the schematic.** The extraction adds each spiral terminal's oxide and substrate network, about 23 fF on each side of the 114 um spiral, which lowers the band by 6 to 9 %. A 144 um spiral gave the loop gain but moved the extracted band 14 % below the schematic's (attempt 2). The 114 um spiral is the compromise.

The gates of the varactors sit at 0.8 V, not 0.9 V. At VTUNE 0 a varactor gate sees VVAR plus half the swing, which reached 1.53 V at 0.9 V in attempt 2. The tail went from 1:9 to 1:13 (2.6 mA). At 1:12 the least swing was 0.556 V at ss_hot (attempt 3), and at 1:14 the largest stress was 1.536 V at ss_cold (attempt 4), over the 1.5 V that 10 % inside the row asks for. The core then draws at most CORE_MAX, inside the 3.33 mA that the stretch FOM row allows at -100 dBc/Hz (finding R10). At 0.3 V and ss_hot the 1:13 mirror gives 2.47 mA with Vdsat 0.257 V (`make mirror-study`).

## Attempts

Each attempt ran the tran bench on the schematic with the RF form at the corners named. The schematic's tuning points were VTUNE 0, 0.3, 0.4, 0.5 and 1.2 V in attempts 1 and 2, and the bench's present six in attempts 3 and 4.

| Attempt | Sizes | Result |
|---|---|---|
| 1 | Step-4 sizes: 108 um spiral, 12 um pair of 8 fingers, 1:9, 2 x 80 um varactor at l 0.18 um, VVAR 0.9 V | No oscillation at ss_hot at VTUNE 0, 0.3 and 0.4 V, and 0.019 V, unsettled, at 0.5 V. At tt the least swing is 0.272 V (VTUNE 0.4 V, start-up 20.3 ns). Small-signal loop gain 0.95 to 1.38 at ss_hot. |
| 2 | 144 um spiral, 12 um pair of 4 fingers, 1:12, 2 x 44 um varactor at l 0.13 um, VVAR 0.9 V | Swing 1.06 to 1.58 V at ss_hot, stress 1.68 V at VTUNE 1.2 V and 1.53 V on a varactor gate at VTUNE 0. With the cells extracted, the band at ss_hot fell from 19.32 to 23.16 GHz (schematic, small-signal) to 17.81 to 19.87 GHz. Two points stopped with 'timestep too small', which the bench now avoids with trtol=1. |
| 3 | 108 um spiral, 12 um pair of 4 fingers, 1:12, 2 x 88 um varactor at l 0.13 um, VVAR 0.8 V | Least swing 0.556 V at ss_hot (VTUNE 0.25 V), under the row; stress 1.24 V at most; loop gain 1.41 at ss_hot (`benches/vco_loopgain.sp`). |
| 4 | The sizes above with a 1:14 tail (2.8 mA) | Every tran row holds at the five corners: least swing 0.804 V (ss_hot, VTUNE 0.25 V), start-up 10.5 ns at most, core 3.22 mA at most (ff_cold), but the stress reaches 1.536 V (ss_cold, VTUNE 1.2 V, the pair's Vgs), 7 % inside the row. |
| 5 | The sizes above | Every tran row holds at the five corners (next section). |

Attempts 1 and 2 were one-off runs of the tran bench on netlists edited by hand, outside the repository's commands. Attempts 3 and 4 are `signoff sim signoff/vco.toml tran --schematic --corner NAME` at those sizes, with the ss_cold point at VTUNE 1.2 V of attempt 4 run alone from the same deck after sign-off's 30-minute limit stopped it (the bench now has 60). Attempt 5 is the sign-off run below.

## Schematic at the five corners

SCHEMATIC_TABLE

## Room for the layout

EXTRACTED_SECTION

## Loop gain

`benches/vco_loopgain.sp` (`signoff sim signoff/vco.toml loopgain --schematic --corner NAME`, the vco netlist inlined so that the bench reaches the tank) takes the pair's gm at the balanced operating point, drives the tank differentially, finds the frequency where the admittance is real, and reads the tank's conductance there as that admittance plus gm / 2 (finding R7). With the RF form the figure also counts the pair's own loss at 20 GHz as tank loss.

| Corner | gm a device | Common source | Core current | Loop gain at VTUNE 0 / 0.3 / 1.2 V | Resonance at VTUNE 0 / 1.2 V |
|---|---|---|---|---|---|
| tt | 7.27 mS | 0.387 V | 2.85 mA | 2.09 / 2.02 / 2.40 | 18.87 / 23.17 GHz |
| ss_hot | 5.94 mS | 0.356 V | 2.79 mA | 1.66 / 1.65 / 1.94 | 19.26 / 23.62 GHz |
| ss_cold | 7.37 mS | 0.328 V | 2.72 mA | 2.25 / 2.38 / 2.61 | 19.00 / 23.40 GHz |
| ff_cold | 8.06 mS | 0.414 V | 2.92 mA | 2.36 / 2.17 / 2.67 | 18.50 / 22.76 GHz |
| ff_hot | 6.63 mS | 0.454 V | 2.96 mA | 1.76 / 1.74 / 2.03 | 18.75 / 23.03 GHz |

The loop gain is least at ss_hot near VTUNE 0.3 V, where the varactor's Q is least, and there it is 1.65. With the step-4 sizes in the RF form it was 0.95 at ss_hot (attempt 1). The tail's drain sits at the common-source voltage (the source spiral carries no DC), 0.356 V at ss_hot and 0.328 V at ss_cold, against a Vdsat of the mirror's output device of 0.257 V and 0.161 V there (`make mirror-study`).

## Start-up margin

`python3 benches/vco_study.py width 0.5` runs the half-width pair (2 x 7 um, 4 fingers of 1.75 um) on the RF-form schematic at ss_hot and ss_cold, over the bench's six tuning points and 30 ns (finding R3). It ran with the 1:14 tail of attempt 4, 8 % more current than the final 1:13, so the final design can only start later. Every swing settled.

| Corner | VTUNE 0 | 0.2 V | 0.25 V | 0.3 V | 0.35 V | 1.2 V |
|---|---|---|---|---|---|---|
| ss_hot, start-up | 25.9 ns | 24.5 ns | 23.7 ns | 20.3 ns | 15.0 ns | 11.1 ns |
| ss_hot, swing | 0.791 V | 0.501 V | 0.442 V | 0.454 V | 0.554 V | 1.364 V |
| ss_cold, start-up | 10.1 ns | 11.0 ns | 10.1 ns | 8.3 ns | 7.5 ns | 7.2 ns |
| ss_cold, swing | 0.954 V | 0.658 V | 0.667 V | 0.739 V | 0.837 V | 1.575 V |

At ss_hot the half-width pair takes 25.9 ns to start at VTUNE 0 and swings 0.442 V at VTUNE 0.25 V, so the planted `xcp_half_width` fault is expected to fail both the startup and the swing rows there, and to escape at ss_cold. With the step-4 sizes on the quasi-static model it started in 18.8 ns at ss_hot and was expected to escape. The full sweep on the extracted VCO, which decides the fault's expected outcome, is step 8. The design is not sized to catch the fault: the full-width pair's least loop gain of 1.69 (ss_hot) is what the RF form leaves at 3 mA of core current.
