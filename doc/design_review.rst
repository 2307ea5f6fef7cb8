Design review
=============

The plan of the VCO was reviewed once before design work began. This table keeps each finding with the case that fails, its severity, the fix, and the test or run that covers it. Every finding below now names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's svaricap stops every transient above about 52 C with its well biased, so every tran row would fail at ss_hot and ff_hot.
     - Serious
     - Inversion-mode sg13_lv_nmos varactors, gate on the tank side, source and drain on VTUNE.
     - ``benches/varactor_tran.sp`` on the extracted ``varactor_array`` at ss_hot and ff_hot, VTUNE 0, 0.6 and 1.2 V: all six runs reach their 2 ns end (``make primitive-benches``). The VCO's tran bench runs its six tuning points to their 30 ns end at ss_hot and ff_hot on the RF-form schematic (``signoff sim signoff/vco.toml tran --schematic``, VCO sizing note). On the extracted VCO the short-form bench runs to its 24 ns end at all five corners, and the long form of the step-5 sizes ran its six points to 30 ns (VCO sizing note, Extracted VCO).
   * - R2
     - A dead oscillator passed the start-up row, because the kick alone crossed 90 % of a settled swing of 5e-15 V, and a missing zero crossing voided a run.
     - Serious
     - Frequency and start-up computed by the post script. A run that has not settled, or whose swing is under 100 times the kick, reports its simulated length.
     - ``tests/test_measure.py`` (a kick that only decays, a tank still growing, a normal start with a hand-computed start-up time), a point that stops short of the deck's stop time fails, and ``python3 benches/vco_study.py width`` at the step-4 sizes: the quarter-width pair (3 um) at ss_hot gave no oscillation and reported its 25 ns run length. On the extracted VCO, ``python3 benches/vco_study.py startup`` ran a 5.25 um pair at ss_hot that gave no oscillation at VTUNE 0 and 0.25 V, and each point reported its 30 ns run length, unsettled (VCO sizing note, Start-up margin).
   * - R3
     - Whether the half-width pair fault is caught depends on the tail headroom.
     - Serious
     - The tail is sized for the design, saturated at 0.3 V at ss_hot. The start-up margin study states the fault's expected outcome.
     - ``python3 benches/vco_study.py startup`` sweeps the pair from 14 to 3.5 um on our extraction of the whole VCO at ss_hot and ss_cold, and the half-width layout itself was extracted and run as a cross-check (VCO sizing note, Start-up margin). Without the wiring's resistance the half-width pair started within the row at both slow corners (17.6 ns at ss_hot) but stressed a device to 1.717 V at ss_cold, where ``signoff run`` in ``.ci/run`` on a clean clone of 51f775e caught it. With the resistance in the extraction (P3) it does not start at ss_hot at VTUNE 0 and 0.25 V and meets every row at ss_cold, so the ``xcp_half_width`` fault's command now runs at ss_hot, and ``signoff run`` on the sources of 47f49a6 caught it there (VCO sizing note, Start-up margin and Planted faults) After the resize of the varactor gate path the sweep ran again, the half width still misses the startup and swing rows at ss_hot, and ``signoff run`` on the sources of 9c38c42 caught it there (same note).
   * - R4
     - The one-turn spiral is written as ``inductor`` by the kit's deck and by KLayout-PEX, so a model named ``inductor2`` leaves ngspice with an unknown subcircuit.
     - Serious
     - Model subcircuits named ``inductor`` and ``inductor3`` in the deck's pin order, which is (LA, LB, SUB) and (LA, LC, LB, SUB): the deck sorts the ports by position.
     - ``test_every_extracted_model_is_defined`` in ``tests/test_extract.py`` (every subcircuit called in ``build/pex/*.spice`` is in ``build/models/spiral.lib``), the ngspice .ac run of the emitted subcircuits in ``tests/test_spiral_model.py``, and ``signoff sim signoff/vco.toml spiral_ac`` finishing on both extracted spiral cells (``make primitive-benches``). ``signoff run signoff/vco.toml`` runs the tran bench on ``build/pex/vco.spice``, which calls both models, at the five corners (VCO sizing note, Extracted VCO).
   * - R5
     - Dropping the spiral metal from the own extraction leaves under half of Magic's capacitance, which sign-off refuses.
     - Serious
     - The extraction writes each inductor's oxide and substrate network as plain C and R on its terminal nets.
     - ``signoff run signoff/vco.toml``: pex passes on ``spiral_tank`` (90.2 fF), ``spiral_tail`` (100.9 fF) and ``vco`` with no "under half" item (VCO sizing note, Extracted VCO).
   * - R6
     - A gate tied to the tank sees up to 1.89 V at ff_cold, above the 1.65 V gate limit.
     - Moderate
     - A binding device_stress row, AC-coupled buffer gates, varactor gates as that row allows. The pair's dummies sit on their own Activ with gate, source and drain on VSS, so no dummy gate faces a tank node.
     - Pair dummies: ``tests/test_xcp_pair.py`` (dummies tied to VSS alone). Both varactor forms are signed off as cells, ``varactor_array`` with gates tied to the tank and ``varactor_coupled`` with gates coupled through cap_cmim and biased through rppd (``signoff run``, drc, lvs and pex). The device_stress row holds on the RF-form schematic at all five corners, 1.460 V at worst at ss_cold (``signoff run signoff/vco.toml``), with the VCO's varactors in the coupled form and their gates at 0.8 V. On the extracted VCO it holds at 1.608 V at worst (ss_cold) after the retune of step 7 (VCO sizing note, Extracted VCO).
   * - R7
     - The loop gain was 2.5 at tt, not 3.4, because the 1:15 mirror left the tail at 0.34 V with 2.72 mA.
     - Moderate
     - The plan states the measured figures, and the mirror must deliver its current at 0.3 V at ss_hot. The VCO sizing set the tail to 1:9 at l 1 um (1.8 mA nominal), to keep the swing inside the device_stress row.
     - ``make mirror-study``: the 1:13 ``mirror_n`` gives 2.47 mA at 0.3 V at ss_hot with its output device saturated (Vdsat 0.257 V), and the mirror bench (``make primitive-benches``) gives the ratio error there (at the 1:9 size). ``benches/vco_loopgain.sp`` on the RF-form schematic prints gm 7.55 mS a device, the common source at 0.376 V, 3.04 mA of core current and a loop gain of 2.08 to 2.48 over VTUNE at tt, and 1.69 at least at ss_hot (VCO sizing note).
   * - R8
     - Leeson inputs taken with the pair in the loop are off by 1 / abs(G - 1), 7.6 dB at tt.
     - Moderate
     - Loaded Q from the passive tank, noise factor from noise current densities at one node.
     - ``benches/vco_noise.sp`` takes the tank's conductance as Re(Y) + gm / 2 at the zero of Im(Y) and F from the input-referred density of one source across the tank, and ``tests/test_noise.py`` holds the post script to Q = Rp / (omega0 L) and F = 1 on a stand-in tank with a noiseless negative conductance. The hand Leeson figure at tt is in the VCO sizing note, Phase noise.
   * - R9
     - The paper's FOM row is 185.67 dB, which the paper truncates to 185.
     - Moderate
     - The FOM test holds the exact values within 0.05 dB.
     - ``tests/test_fom.py``: 185.667 and 184.457 dB within 0.05 dB, cases 0.06 dB past each side, and exchanged arguments.
   * - R10
     - The FOM row limits the core current to 3.33 mA, while the plan counted on spare current under the core current row.
     - Moderate
     - The tail is budgeted against start-up, swing and FOM together.
     - The tail is 2.6 mA nominal and the core draws 3.02 mA at worst (ff_cold) on the RF-form schematic, inside the 3.33 mA budget (VCO sizing note). The noise bench at tt with IBIAS 160, 200, 273 and 318 uA (tails of 1.76 to 3.5 mA at the drawn 11:1 mirror) gives FOM 183.2 to 183.6 dB and L -101.2 to -104.4 dBc/Hz on the resized gate path, against 181.6 to 182.8 dB and -99.5 to -103.4 dBc/Hz before (VCO sizing note, Phase noise).

Second round
------------

A second reading of the revised plan, before the VCO layout, raised five more findings (R11 to R15). They are numbered on from the first round. Where the part they concern is not built yet, the row names the step of the plan that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The varactor's loss never reached sign-off. The tran rows, the start-up margin and the pair fault were judged on the quasi-static model, and the loss study stopped at 20 ns and edited a pair width that an extracted netlist does not contain.
     - Serious
     - The pair, the varactor fingers and the buffers carry the kit's RF form (rfmode=1) in every netlist that sign-off simulates. Studies run 30 ns and print whether each swing settled, and a width sweep that changes nothing fails.
     - The schematics place those devices with the kit's ``sg13_lv_rf_nmos`` symbol (``python -m moorlc.schematic``), and ``signoff run`` passes lvs and pex on ``xcp_pair``, ``varactor_array`` and ``varactor_coupled`` with it. Every tran row holds at the five corners of that schematic in ``signoff run`` (VCO sizing note). ``tests/test_vco_study.py`` holds the 30 ns length, the deck's own tuning points and a width edit that matches nothing. Our extraction of the VCO gives the RF form to the 92 fingers of the pair, the varactors and the buffers, as the schematic does (``moorlc/extract.py``, ``tests/test_extract.py``).
   * - R12
     - The faults would void their runs, since the bench wrote the varactor gate nets by name and a missing ``.ic`` node is only a warning.
     - Serious
     - The bench writes every net without a list, and a run fails when the kick did not reach the tank.
     - ``benches/vco_tran.sp`` saves with ``save nointernals`` (every net and source current, no list of names, and none of the RF model's internal nodes) and writes with no list. ``tests/test_measure.py``: a raw file whose kick over the first 0.1 ns from the IBIAS step passes 0.1 mV, stays under 0.02 mV or swings the wrong way fails (P1), and so does a point that stops short of the deck's stop time. ``moorlc/blocks/vco.py`` labels every net that the post script reads in the VCO's top cell (TP, TN, CS, TAIL, GBP, GBN, VBUF, VVAR and the varactor gates as ``xvar_GP`` and ``xvar_GN``), and ``tests/test_vco_layout.py`` finds each label on a shape of its metal. The ``varactor_cut`` fault in ``signoff run`` (``.ci/run`` on a clean clone of 51f775e) ran every point of the VCO without varactors to its end and failed the tuning_range row on measured figures (VCO sizing note, Planted faults).
   * - R13
     - Our extraction and Magic's differ in device capacitance, and KLayout-PEX 0.6.12 halves the kit's sidewall coefficient.
     - Serious
     - One stated device convention, a node-capacitance comparison between the two extractors, and a corrected sidewall coupling.
     - ``moorlc/extract.py`` writes every MOS with ``pre_layout=0``, because the extraction draws the wiring that the kit's default would estimate again, and gives the RF form to the schematic's RF sizes. ``python3 -m moorlc.node_capacitance`` compares the port nodes by .ac: ``xcp_pair`` agrees within 4.4 % and the tank ports of ``varactor_coupled`` within 0.1 %, while VTUNE and VSS read 26 and 44 % under Magic's, whose netlist makes the kit count the VTUNE junctions about twice (``moorlc:tool:magic_junctions``). The extraction puts the kit's sidewall coefficient back, and ``tests/test_extract.py`` holds two Metal1 lines 0.5 and 1 um apart within 20 % of ``moorlc/field2d.py``; near minimum spacing it counts about 1.8 times the field solution, a listed miss (VCO sizing note, Extracted VCO).
   * - R14
     - Nested guard rings could hide the guard ring fault.
     - Serious
     - Only the innermost closed ring within a stated distance of a gate guards it.
     - ``moorlc/checks/rf_layout.py`` counts a gate as guarded only by the innermost closed tap ring around it, of the right kind and net, within 5 um of its Activ. ``tests/test_rf_layout.py`` removes each ring of every MOS cell and of the VCO in turn, and the count rises each time, and it covers an outer ring that guards nothing. The fault ``guard_ring_deleted`` drops the Activ and implant of the pair's ring, and the check counts 12 unguarded gates on the faulted copy. ``signoff run`` judges the row and the fault on the VCO; the check also requires that the extracted netlist under sign-off holds one MOS finger for each gate it counts, a device counting as many fingers as its m.
   * - R15
     - The CI budget was set from a toy run.
     - Moderate
     - Time one extracted corner as soon as the netlist exists and keep the CI stages in the budget table.
     - The schematic tran bench with the RF form takes 2.9 to 5.2 minutes a tuning point and about 20 minutes a corner on one thread, and ``.ci/run`` took 2014 s on a clean clone with 8 cores (VCO sizing note, CI time). On the extracted VCO a corner of the six-point bench took 31 to 48 minutes on one thread, so CI runs a short form (VTUNE 0, 0.25 and 1.2 V for 24 ns) and the six points stay in ``benches/vco_tran_long.sp`` (VCO sizing note, CI time). The pair fault runs as its own command at one corner, the one where the start-up margin study finds it missing a row (ss_hot since the wiring's resistance, P3), and the CI stages with both faults are in the same note. Since be6339a our extraction writes fingers in parallel as one device with their count in m, a tran run of the extracted VCO takes about a fifth of the time, and ``.ci/run`` on a clean clone of be6339a held to two cores took 1982 s, with ``signoff run`` 1786 s of it, inside both budgets (VCO sizing note, CI time).

Second review
-------------

A second reading of the plan and the specification raised four more cases. Each held for the plan. Where the part they concern is not built yet, the rule below is a requirement on that part, and the case stands in ``signoff/pending`` under the part's row until the part meets it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - C1
     - The spiral model carries neither the feed and tank-bus inductance nor the turn-to-turn capacitance. About 35 pH of feed on 0.6 nH (5.8 %) and 4 fF on 91 fF (4.4 %) lower f_max by about 5 %, so a reported 20.5 GHz is really near 19.5 GHz.
     - Serious
     - The lumped spiral model includes the drawn feed and tank-bus inductance and the sidewall capacitance between turns, both checked against a segment summation of the VCO layout with its feeds.
     - The extraction writes the turn-to-turn capacitance between LA and LB (4.2 fF on ``spiral_tank``), and ``moorlc/spiral_model.py`` has the feed-pair inductance (checked by hand in ``tests/test_spiral_model.py``). ``python3 benches/vco_study.py extracted`` puts 20 pH of feed on each side of the tank and 10 fF across it as the routing allowance. ``moorlc/feeds.py`` measures each spiral's feeds in the built GDS, from the pin to the first branch, and the extraction passes their inductance to the spiral model (``lfa``, ``lfb``): 6.43 pH on each side of the tank over 20.3 um of TopMetal1. ``tests/test_feeds.py`` holds it against a hand figure and against a summation over a grid of filaments of the same layout, within 3 %. The pair's own 43 um beyond the taps is not in the model (VCO sizing note, Extracted VCO).
   * - C2
     - The spiral's resistance has no temperature coefficient. TopMetal2 rises by 3800 ppm/K (SG13G2 Process Specification, Section 2.13), that is +37 % at 125 C and -25 % at -40 C, or about +18 % and -14 % where skin effect dominates. Hot swing and cold gate stress are then both understated.
     - Serious
     - The metal resistance of the model carries the kit's temperature coefficient of each metal, the skin-effect ladder is fitted at -40, 27 and 125 C, and the emitted subcircuit's R and Q are tested at all three.
     - ``moorlc/spiral_model.py`` gives each metal its coefficient and fits the ladder at the three temperatures (within 1.1 %); ``tests/test_spiral_model.py`` runs the emitted subcircuit in ngspice and checks its R at -40 and 125 C against the Python figures. Q of ``spiral_tank`` at 20 GHz moves from 22.0 at -40 C to 16.3 at 125 C at the present sizes (primitives note, Spirals).
   * - C3
     - The kit's default sg13_lv_nmos model gives a varactor no channel loss. Its Q is exactly 1/(w Rg C) with a fixed gate resistance of 10.0 ohm for a 10 um unit of 10 fingers. Near threshold the channel dominates: at VTUNE 0.6 V and tt the model gives Q 58, against 13.6 for the channel alone by hand and 11.0 with the gate resistance in series (see below). The tran bench runs only VTUNE 0 and 1.2 V, where the loss is least.
     - Serious
     - The loss reaches the netlists themselves through the kit's RF form (R11), which replaced the study that put the hand loss across the tank. The tran deck runs tuning points around the lowest varactor Q, and the model's Q is printed beside the two hand bounds.
     - ``benches/vco_tran.sp`` runs VTUNE 0.2, 0.25, 0.3 and 0.35 V, which hold the RF form's least Q at every corner with the gates at 0.8 V (``python3 -m moorlc.varactor``). On the RF-form schematic every tran row holds at the five corners (VCO sizing note). The noise bench runs the RF form on our extraction at the five corners, so the varactor's loss lowers Q and G carries it (VCO sizing note, Phase noise).
   * - C4
     - The charge pump has no defined inputs or switches, and its bench compares UP and DN currents at mid supply only. A pump whose UP input is active low sources its full current while a phase detector idles, and still meets the mismatch row.
     - Serious
     - The ``cp`` cell has a port table with UP and DN active high and a switch generator of its own, and its bench drives all four input states, checking the direction of the output current and the off-state current.
     - The ``cp`` bench's post script (``moorlc/cp_match.py``) fails a run where UP alone sources under 50 uA, DN alone sinks under 50 uA, both leave 10 uA or more, or neither leaves 1 uA or more. ``tests/test_cp_match.py`` runs the deck on a stand-in pump with UP active low, which fails, and each bound just inside and just past. On a copy of the schematic netlist with the gate of MSP on UP, run at tt, UP alone gave 0.0002 uA and the post script failed the run. ``signoff run signoff/vco.toml`` on the sources of 289038d runs the bench on Magic's extraction with 10 samples at each of the five corners, and every run passed its four states (charge pump note, On the extraction).

The varactor figures of C3 come from ``make varactor-study``, which runs ``benches/varactor_unit.sp`` (one sg13_lv_nmos unit, w 10 um, 10 fingers, l 0.13 um, gate at 1.2 V, source and drain at VTUNE, .ac at 20 GHz, tt, 27 C). The model figures below are from its default form.

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - C (fF)
     - Q, model
     - Vth from .op (V)
   * - 0
     - 16.45
     - 48.3
     - 0.458
   * - 0.6
     - 13.70
     - 58.0
     - 0.518
   * - 0.7
     - 10.96
     - 72.4
     - 0.526
   * - 1.2
     - 9.18
     - 86.5
     - 0.567

The hand figure takes the channel of each finger, contacted at both ends, as R = L / (12 u Cox W Vov), with u = 0.02 m2/Vs, Cox = 3.9 e0 / 2.2404 nm = 15.41 fF/um2 from the model card's oxide thickness, W = 1 um and L = 0.13 um. At VTUNE 0.6 V, Vov = 0.6 - 0.518 = 0.082 V, so R = 0.13e-6 / (12 x 0.02 x 0.01541 x 1e-6 x 0.0825) = 426 ohm a finger, 42.6 ohm for the unit, and Q = 1 / (1.2566e11 x 42.6 x 13.70e-15) = 13.6. The model's Q is 4.3 times that. At VTUNE 0 the channel alone gives Q 102, and with the 10.0 ohm gate resistance in series 32.8, so there the model's 48.3 is 1.5 times the hand figure. The strong-inversion expression is rough at an overdrive of 0.08 V, so the mid-range figure is an estimate of the size of the loss, not a value to design to. The same deck runs a second unit in the kit's RF form of the model (rfmode=1). It gives 20.6 to 12.7 fF and Q between 7.4 and 10.9 over the sweep, mostly from the model card's gate resistance offset rgo of 40 ohm, which that form switches on. The array's own bench repeats the comparison on ``varactor_array`` in the RF form at the present sizes (primitives note, Varactor array): the model's Q is 1.4 times the hand figure at VTUNE 0.6 V, and at VTUNE 0 it is 16.0 against 36.6 by hand, since the hand figure leaves out the RF form's gate network. Since the second round (R11) the VCO's netlists carry the RF form itself, and ``python3 -m moorlc.varactor`` prints both forms beside the two hand bounds (VCO sizing note).

Third round
-----------

A third reading of the plan's steps for the noise bench, the resize, the impulse sensitivity study, the charge pump and the crossings raised four more findings (R16 to R19).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The noise bench's Q read twice the tank's, since dIm(Y)/domega is 2C at resonance, and .noise with a pair of half sources reads the input density four times high.
     - Serious
     - Q = (omega0 / 2G) dIm(Y)/domega, one ``ac 1`` source across TP and TN as the .noise input, and Q and F printed beside L.
     - ``tests/test_noise.py`` on the stand-in tank: Q and F within 1 % of 9.700 and 1, and two deliberate test bugs, a copy of the post script without the 1/2 and a deck with two sources, each failing. At tt Q, F and L are checked by hand (VCO sizing note, Phase noise).
   * - R17
     - After the resize the pair fault would be listed as escaping while band_low still catches it.
     - Serious
     - The fault's command fails on every tran row, at a point for the rows judged at each point and over the run's points for band_low, band_high and tuning_range, and the width sweep runs again after the resize to choose its corners.
     - The command: ``tests/test_vco_study.py``, each tran row at its limit and just past it, with band_low, band_high and tuning_range judged over the points and undecided where a point does not oscillate. The tran post script no longer prints a band or a range for a run with a dead point (``tests/test_measure.py``). The width sweep ran again on the resized extraction at both slow corners, and the half-width layout was checked at both: it misses the startup and swing rows at ss_hot by a wide margin and band_low at ss_cold by 0.08 GHz, so the command stays at ss_hot (VCO sizing note, Start-up margin). ``signoff run`` on the sources of 9c38c42 caught it (same note, Planted faults).
   * - R18
     - Matching, not headroom, limits the charge pump at l 1 um.
     - Serious
     - Current devices of l 2 um or more, or each diode's Vds matched to its output, with a systematic mismatch under 2 % at every corner before samples are run.
     - Mirrors at l 3 um (NMOS) and 4 um (PMOS). With mismatch off the systematic mismatch is 0.50 to 1.10 % over the five corners on the schematic and on Magic's extraction alike (``signoff sim signoff/vco.toml cp --corner C --samples 0``), and the worst of 10 samples is 1.846 % at ss_cold on the extraction (``signoff run`` on the sources of 289038d). ``make cp-study`` prints each current device's Vds and Vdsat with its switch on at OUT 0.6 V: at ss and -40 C the sink device is 0.354 V and the source device 0.286 V above saturation (charge pump note, Headroom).
   * - R19
     - The RF layout check fails on a layout with no inductor.
     - Moderate
     - A mode that counts guarded gates alone.
     - ``python3 -m moorlc.checks.rf_layout --gates-only`` prints ``unguarded_mos`` alone and refuses a layout with an inductor marker, while the default mode still refuses one without. ``tests/test_rf_layout.py`` runs it on the mirror and on ``cp``, each with 0, and on copies with one ring's tap deleted, each higher. In sign-off the ``cp_layout`` bench runs it on ``cp`` and the ``cp_guard_ring`` row holds the count at 0 (charge pump note, Layout).

Probe of the signed-off VCO
---------------------------

A probe ran the sign-off decks of the signed-off VCO with one thing changed at a time and found three figures that rested on choices that sign-off could not see (P1 to P3).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The tran bench's ``.ic`` held TP and TN 0.1 mV apart while the operating point was solved, which drove 136 uA through the spiral. The tank rang at several millivolts, and the check on the kick read only t = 0, so start-up at ss_hot read 8.83 ns where the row's kick gives 9.57 ns.
     - Serious
     - A balanced operating point, 1 ns at IBIAS 0 for the RF form's start, then the IBIAS step and a 4 aC pulse across the tank. The post script judges the kick as the peak tank voltage over the first 0.1 ns from the step, between 0.02 and 0.1 mV.
     - ``tests/test_measure.py`` refuses the old ``.ic`` on a stand-in tank in ngspice, passes 0.999 and refuses 1.001 of the bound, passes 0.201 and refuses 0.199 of it, and checks the pulse against its hand figure. ``signoff run`` on the sources of 47f49a6 passed every row with kicks of 0.029 to 0.042 mV at the five corners, and the start-up sweep ran again at both slow corners (VCO sizing note, After the probe and Start-up margin). A probe of the kick itself (0.2 to 2 times) left start-up unchanged to 1 ps, since the kick dies away while the tail ramps up; tighter tolerances moved it by 5.8 %, inside the row's 26 % margin (same note).
   * - P2
     - The kit's model gives one layout different devices by its description: the pair's gate reads 17.4 fF as single fingers and 12.1 fF as one device of ng=4, and a varactor side 122.9 fF (Q 22) against 68.5 fF (Q 2.4).
     - Serious
     - Single fingers merged by m, the description closest to the drawn gate network, stated in ``moorlc/extract.py`` and the VCO note with the band's spread under the other descriptions and the band's model allowance.
     - ``python3 -m moorlc.finger_study`` (C and Q at 20 GHz of each part in each description and both forms at tt and ss_cold, and the gate network drawn against the model's) and ``python3 benches/vco_study.py describe`` (the whole VCO at the band's binding corners in each description), with ``tests/test_finger_study.py`` and ``tests/test_vco_study.py`` (VCO sizing note, After the probe). After the resize, ``describe`` on the sources of 9c38c42 holds band_low by 2.5 % and band_high by 7.8 % with the pair and the buffers written as one device each, against 3.6 % and 5.4 % as extracted (VCO sizing note, Resize for margin).
   * - P3
     - Our extraction carried no wiring resistance, so the swing and start-up were optimistic by an unmeasured amount.
     - Serious
     - ``moorlc/wiring.py`` counts each tank-side path's resistance from the drawn shapes and the kit's sheet and via resistances, with the metals' temperature coefficients, and the extraction writes it into the path.
     - ``tests/test_wiring.py`` (runs, combs, via counts and ``tc1`` against hand figures, the added conductance against ngspice, both sides in both orders, and the paths of a netlist without varactors). KLayout-PEX in RC mode on ``varactor_coupled`` gave the gate path within 0.4 % of ours before the resize and 8 % over ours after it. ``signoff run`` on the sources of 47f49a6 passed every row with the wiring in, with a least swing of 0.6615 V. With the vias at their upper limit the VCO then did not start at ss_hot. The resize doubled the varactor gate bars and VTUNE tracks on Metal3 and widened the gate path's landing, which took the gate path from 5.53 to 1.16 ohm a side. At the vias' upper limit the VCO now starts at ss_hot in 13.3 ns with 0.706 V of swing (VCO sizing note, Resize for margin).
