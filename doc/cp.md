# Charge pump

The charge pump `cp` turns the phase detector's UP and DN pulses into a current at OUT, 100 uA each way. Two NMOS mirrors share the 50 uA reference at IREF, so each diode takes 25 uA. The sink mirror's output (NS) feeds the DN switch MSN. The feed mirror's output (PB) drives the diode of a PMOS mirror, whose output (PS) feeds the UP switch MSP. Both currents therefore follow the one reference. UP is active high, so it is inverted to UPB by MIN and MIP before it reaches the gate of MSP. Every device is an ordinary sg13_lv_nmos or sg13_lv_pmos of our own, with no kit cell and no RF form.

| Port | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| IREF | reference current into the cell, 50 uA nominal |
| UP | active high; sources 100 uA out of OUT |
| DN | active high; sinks 100 uA into OUT |
| OUT | output to the loop filter |

The schematic `xschem/cp.sch` is written by `python3 -m moorlc.schematic cp` from `CP_SIZES` in `moorlc/cells.py`, and the mirrors use the same device groups as `moorlc/primitives/current_mirror.py`.

## Sizes

| Group | Device | Reference | Output | Ratio | l (um) |
|---|---|---|---|---|---|
| sink (IREF to NS) | sg13_lv_nmos | 4 fingers of 2 um | 16 fingers of 2 um | 1:4 | 3 |
| feed (IREF to PB) | sg13_lv_nmos | 4 fingers of 2 um | 16 fingers of 2 um | 1:4 | 3 |
| source (PB to PS) | sg13_lv_pmos | 12 fingers of 9 um | 12 fingers of 9 um | 1:1 | 4 |
| MSN | sg13_lv_nmos | | 4 fingers of 5 um | | 0.13 |
| MSP | sg13_lv_pmos | | 4 fingers of 10 um | | 0.13 |
| MIN, MIP | sg13_lv_nmos, sg13_lv_pmos | | 1 um, 2 um | | 0.13 |

Each mirror has one dummy finger at each row end (four per mirror), on VSS for the NMOS mirrors and on VDD for the PMOS mirror. The switches and the inverter have none.

Matching sets these sizes (design review, R18). The systematic mismatch comes from the Vds of each diode differing from that of its output. The headroom study deck (`benches/cp_op.sp`) on the first hand-estimate sizes (NMOS fingers of 4.5 um, every mirror at l 2 um, switches of 2 fingers) gave 2.56 % at ff_cold and 2.36 % at ff_hot, with currents of 104 to 113 uA. There the NMOS diodes sat at 0.26 to 0.40 V in moderate inversion, against 0.50 to 0.56 V at NS and 0.54 to 0.65 V at PB, so the outputs ran 5 to 10 % above 100 uA. Narrower NMOS fingers at l 3 um raise the diodes' Vgs to 0.41 to 0.50 V, closer to their outputs, with a larger overdrive and a smaller drain conductance. The PMOS mirror went to l 4 um for the same reason, with 12 fingers instead of 8 so that its Vsg stays near 0.6 to 0.7 V. The switches were doubled to 4 fingers to take their largest drop at ss_cold from about 0.12 V to 0.086 V. Finger counts of the mirror references stay multiples of 4, as the mirror generator needs.

## Results

The `cp` bench (`benches/cp_match.sp`, post script `python3 -m moorlc.cp_match`) holds OUT at 0.6 V with a voltage source, feeds 50 uA into IREF, and drives the four input states by `alterparam` in one run. The deck prints the UP current, the DN current (both counted positive) and mismatch_pct = 200 |I_up - I_dn| / (I_up + I_dn). The post script reads `cp_match.data` and fails the run with a message when UP alone sources less than 50 uA, DN alone sinks less than 50 uA, both together leave 10 uA or more at OUT, or neither leaves 1 uA or more. With both on, the net current is I_up - I_dn, which is 5 uA at the row's 5 % limit, so the 10 uA bound passes every sample that the row passes and refuses a switch stuck off. The 1 uA bound is 1 % of the output current. A pump whose UP is active low (design review, C4) fails here. On a copy of the schematic netlist with the gate of MSP on UP, run by hand at tt, UP alone gave 0.0002 uA and neither gave 101.77 uA, and the post script failed the run.

Systematic figures, mismatch off, on the schematic netlist (`signoff sim signoff/vco.toml cp --schematic --corner C --samples 0`, sources of ddc0322):

| Corner | I_up (uA) | I_dn (uA) | mismatch (%) | Both on (uA) | Neither (uA) |
|---|---|---|---|---|---|
| tt | 101.77 | 102.33 | 0.543 | -0.554 | 0.0002 |
| ss_cold | 99.84 | 100.94 | 1.095 | -1.099 | 0.000001 |
| ss_hot | 100.02 | 101.11 | 1.078 | -1.089 | 0.0052 |
| ff_cold | 104.38 | 103.86 | 0.499 | 0.520 | 0.0001 |
| ff_hot | 103.41 | 102.72 | 0.672 | 0.537 | 0.158 |

Every corner is under the 2 % that R18 asks for before samples are run, and every current is within 5 % of 100 uA. As a hand check at tt, the 25 uA in each diode times 4 gives 100 uA, against 102.33 uA sunk, and the currents in `cp_match.data` (101.7741 and 102.3281 uA) give 200 x 0.5540 / 204.1023 = 0.5429 %, as printed.

With 10 mismatch samples (`--samples 10`, the row's fixed seeds, same sources), the row `cp_mismatch` held at every corner:

| Corner | mismatch, least to worst (%) | Worst sample |
|---|---|---|
| tt | 0.139 to 1.574 | 9 |
| ss_cold | 0.596 to 2.335 | 9 |
| ss_hot | 0.742 to 1.851 | 9 |
| ff_cold | 0.004 to 0.974 | 3 |
| ff_hot | 0.025 to 1.011 | 4 |

## Headroom

With OUT at 0.6 V, each current device and its switch share 0.6 V. `make cp-study` runs `benches/cp_op.sp` on the schematic netlist at the five corners and prints the operating point of each output device with its switch on (Vdsat is the model's vdss). As a check, each current device's Vds and its switch's add up to the 0.6 V at OUT (0.569 + 0.031 V for the sink at tt, and 0.560 + 0.040 V for the source), and the feed's Vds is the supply less the PMOS diode's Vsd (1.2 - 0.648 = 0.552 V at tt).

| Corner | Sink Vds / Vdsat (V) | MSN Vds / Vdsat (V) | Source Vsd / Vdsat (V) | MSP Vsd / Vdsat (V) | Feed Vds / Vdsat (V) |
|---|---|---|---|---|---|
| tt | 0.569 / 0.224 | 0.031 / 0.180 | 0.560 / 0.266 | 0.040 / 0.183 | 0.552 / 0.224 |
| ss, -40 C | 0.538 / 0.184 | 0.062 / 0.135 | 0.514 / 0.228 | 0.086 / 0.132 | 0.512 / 0.184 |
| ss, 125 C | 0.564 / 0.296 | 0.036 / 0.199 | 0.554 / 0.318 | 0.046 / 0.209 | 0.517 / 0.296 |
| ff, -40 C | 0.575 / 0.181 | 0.025 / 0.177 | 0.570 / 0.230 | 0.030 / 0.173 | 0.603 / 0.181 |
| ff, 125 C | 0.582 / 0.291 | 0.018 / 0.253 | 0.580 / 0.314 | 0.020 / 0.273 | 0.617 / 0.291 |

At ss and -40 C the sink device is 0.354 V above its Vdsat and the source device 0.286 V, and each switch works well below its Vdsat (0.062 and 0.086 V against 0.135 and 0.132 V), so it is fully on. The least saturation margin is the source device's 0.236 V at ss and 125 C.

## On the extraction

`signoff run signoff/vco.toml` on the sources of f910d4d passes drc, lvs and pex on `cp` (22 devices and 6 ports matched, 374 fF of wiring), and the `cp` bench runs on Magic's extraction, one device a finger. The locked row `cp_mismatch` draws its 10 samples at tt alone, so `signoff/vco.toml` adds `cp_mismatch_corners`, the same figure and limit with 10 samples at each corner. `signoff run signoff/vco.toml --only spec` on the sources of 289038d:

| Corner | mismatch over 10 samples, least to worst (%) |
|---|---|
| tt | 0.242 to 1.154 |
| ss_cold | 0.142 to 1.846 |
| ss_hot | 0.454 to 1.533 |
| ff_cold | 0.030 to 1.434 |
| ff_hot | 0.232 to 1.287 |

The worst sample is 1.846 % at ss_cold, 3.15 points inside the 5 % row. With mismatch off (`signoff sim signoff/vco.toml cp --corner C --samples 0`) the extraction gives the schematic's currents, mismatch, net current and leakage above to the last printed digit at all five corners, since Magic's capacitors do not enter a DC figure and the kit's model gives a device of n fingers the current of n devices of one finger. The samples differ from the schematic's because each extracted finger draws its own mismatch (worst 1.846 against 2.335 % at ss_cold, 1.154 against 1.574 % at tt).

## Layout

![Layout of cp](cp_layout.png)

`moorlc/blocks/cp.py` places the feed and sink mirrors side by side in the bottom row, each drawn by the mirror generator in two common-centroid rows with its own dummies and ptap ring, then the sink switch MSN and the inverter's MIN in rings of their own. The source mirror sits above the sink and feed mirrors with the source switch MSP and the inverter's MIP, all in one n-well with ntap rings. Metal2 runs across and Metal3 up and down. The cell is 104.8 by 36.5 um. `python3 -m moorlc.checks.rf_layout --gates-only build/gds/cp.gds` counts 0 unguarded gates of the 86 that Magic's extraction holds (dummies included), and the `cp_guard_ring` row holds it at 0 in sign-off. Deleting the tap of any one of its rings in a copy raises the count (`tests/test_rf_layout.py`).

Each mirror matches its diode to its output by common centroid, but the sink and feed mirrors are two cells side by side, so the UP current's NMOS device and the DN current's NMOS device match by area alone. A gradient across the about 45 um between their centres is not in the kit's mismatch model and is not covered by the samples above.

## Long form

`make cp-long` (sources of 1da624e) runs two decks at the five corners, on the schematic netlist and on Magic's extraction of `cp` that sign-off wrote (`CP_EXTRACTED`, by default the netlist of `signoff run`'s first tt sample, `build/signoff/vco/spec/cp/tt_sample_1/cells.spice`; these figures were made with the same netlist from a `signoff sim` folder, identical in every sample folder). `benches/cp_sweep.sp` sweeps OUT from 0.2 to 1.0 V in 10 mV steps with UP alone and with DN alone, and writes both currents and the Vds of the sink output, sink diode, feed output, source output and source diode at every step. `python3 -m moorlc.cp_long` reads those files. A current's compliance range is the run of swept points on either side of 0.6 V over which it stays within 5 % of its value at 0.6 V, so each edge is the last point that passes and the true edge lies less than 10 mV beyond it. An edge at 0.20 or 1.00 V is the end of the sweep, not of the range.

The DC figures of the two netlists agree to the printed digits, except 8.18 % (extracted) against 8.19 % at ff, -40 C and 1.0 V, and the currents at 0.6 V are those of the mismatch row above.

| Corner | UP within 5 % (V) | DN within 5 % (V) | Mismatch at 0.2 V (%) | at 0.6 V (%) | at 1.0 V (%) |
|---|---|---|---|---|---|
| tt | 0.20 to 0.95 | 0.35 to 1.00 | 10.89 | 0.55 | 12.84 |
| ss, -40 C | 0.20 to 0.98 | 0.35 to 1.00 | 9.08 | 1.10 | 8.52 |
| ss, 125 C | 0.20 to 0.91 | 0.33 to 1.00 | 17.48 | 1.08 | 20.33 |
| ff, -40 C | 0.20 to 0.98 | 0.38 to 1.00 | 11.58 | 0.50 | 8.18 |
| ff, 125 C | 0.20 to 0.92 | 0.34 to 1.00 | 19.00 | 0.67 | 18.61 |

Both currents hold within 5 % from 0.38 to 0.91 V at every corner. Below that the sink device leaves saturation (its Vds is 0.196 V at OUT 0.2 V at tt, against a Vdsat of 0.224 V at OUT 0.6 V), and above it the source device does (Vsd 0.194 V at OUT 1.0 V). The mismatch at the sweep's ends is therefore set by headroom, not by matching, and reaches 20.33 % at ss, 125 C and 1.0 V. As a hand check at tt, 95 % of the UP current at 0.6 V (101.775 uA) is 96.686 uA, which 0.95 V passes (97.365 uA) and 0.96 V does not (96.564 uA), and at 0.2 V the currents 101.978 and 91.445 uA give 200 x 10.533 / 193.423 = 10.89 %.

`benches/cp_overlap.sp` holds OUT at 0.6 V and drives UP and DN with pulses that rise together at 1 ns with 20 ps edges, stay high for 100 ps and fall together. The charge is the integral of i(vout) from 0.5 to 8 ns, positive when sourced into OUT. The integral to 6 ns differs by 0.33 fC or less, so the tail has settled. The net charge is that of the overlap less that of neither input (0.002 fC at tt, 1.18 fC at ff and 125 C from leakage), and the equivalent time offset is the net charge over the 100 uA pump current.

| Corner | Schematic net (fC) | Offset (ps) | Extracted net (fC) | Offset (ps) | Extracted UP alone, DN alone (fC) |
|---|---|---|---|---|---|
| tt | 39.67 | 397 | 61.82 | 618 | 141.6, -80.6 |
| ss, -40 C | -20.85 | -208 | -17.02 | -170 | 53.3, -70.6 |
| ss, 125 C | -39.73 | -397 | -41.16 | -412 | 51.1, -92.9 |
| ff, -40 C | 133.47 | 1335 | 163.71 | 1637 | 237.1, -74.4 |
| ff, 125 C | 94.15 | 941 | 123.04 | 1230 | 217.0, -95.6 |

The hand check does not hold for a short pulse. UP alone for 100 ps should leave about 100 uA x 120 ps = 12 fC (the hold plus half of each edge), and the schematic gave 102.1 fC at tt (141.6 fC extracted). With UP low, PS rests within 3 uV of VDD, so the source device sits in deep triode, and we take the excess to be the charge of its channel and junctions on PS. That charge, and the like charge of NS resting at VSS, is dumped into OUT when the switch closes, and the overlap leaves about the sum of the two (39.0 fC from UP and DN alone at tt, against 39.67 fC). The current itself checks out over a long pulse. UP held for 40 ns left 1030.1 fC more than UP held for 30 ns at tt, so 103.0 uA against 101.77 uA in DC, and 100.6 to 105.5 uA over the corners on both netlists. The excess is the source mirror's gate still recovering from the kick, which takes tens of ns.

In lock the loop cancels the overlap's charge with a phase error, so the static phase offset is the time offset above, 0.40 ns at tt on the schematic, 0.62 ns on the extraction, and up to 1.64 ns at ff and -40 C with a sign that changes between ss and ff. This is far larger than the current mismatch alone would give (0.55 % of a 100 ps overlap is 0.55 ps), so the pump needs its PS and NS held near OUT while the switches are open, for example by steering the currents into a dummy branch held at OUT by a buffer, before the offset is worth trimming.

## Crossings

The same `signoff sim signoff/crossings.toml tran cp --corner ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs --samples 0` that ran the VCO's crossings (VCO sizing note, Crossings and mismatch, sources of c2772d0) ran the `cp` bench on Magic's extraction:

| Crossing | MOS, temperature, passives, supply | I_up (uA) | I_dn (uA) | mismatch (%) | Both on (uA) | Neither (uA) |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss, -40 C, bcs, 1.2 V | 99.84 | 100.94 | 1.095 | -1.099 | 0.000001 |
| ss_hot_bcs | ss, 125 C, bcs, 1.2 V | 100.02 | 101.11 | 1.078 | -1.089 | 0.0052 |
| ff_cold_wcs | ff, -40 C, wcs, 1.2 V | 104.38 | 103.86 | 0.499 | 0.520 | 0.0001 |
| ff_hot_wcs | ff, 125 C, wcs, 1.2 V | 103.41 | 102.72 | 0.672 | 0.537 | 0.158 |
| ff_hot_low (outside the specification) | ff, 125 C, bcs, 1.08 V | 101.32 | 101.64 | 0.313 | -0.468 | 0.153 |

The charge pump holds no resistor or capacitor of the kit, so the passives' corner does not reach it, and each crossing at 1.2 V repeats the corner of the same transistors and temperature to the last printed digit. The bench holds OUT at half the supply, 0.54 V at 1.08 V, where both currents stay within 2 % of 100 uA.

## Not run

- The overlap charge is not mended. The switches leave PS at VDD and NS at VSS while they are open, and each closing dumps that node's charge into OUT. Holding both nodes near OUT while the switches are open, for example by steering each current into a branch that sits near mid supply, is the next change to the circuit.
- Mismatch samples in the long form, overlaps other than 100 ps, and the switching speed and inverter delay apart from the charges above.
- Noise, and the long form at 1.08 V.
