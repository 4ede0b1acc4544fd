.. ----------------------------------------------------------------------
.. design_review.rst    plan review findings and their coverage
.. ----------------------------------------------------------------------

=============================
Ossra plan review and results
=============================

1 Findings
==========

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand at the worst corners, and a second reading of the plan and specification added two cases (19 and 20). A review of the first circuit's runs added cases 21 to 24, and a reading of the plan's changes added 25 to 27. Each case was worked against the plan as written. The table gives each case, its severity, the fix taken into the design or the reason for none, the test or run that covers it, and this circuit's result where one exists. Unless a row says otherwise, results come from ``signoff run signoff/ossra.toml`` on the extracted core (pair, varactor, bank and tail drawn in Magic, merged netlists) with the buffer's schematic and the coil model, at the worst of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 1
     - Varactor gate DC-coupled on the tank stays depleted above about 0.65 V of control, so Kvco is zero at 0.9 V and bands are narrow at ss_hot.
     - serious
     - Gate on vctrl, source and drain on the tank, body on vss.
     - varactor bench, bands
     - C_eff change 76 to 89 fF a side over 0.3 to 1.5 V (worst ss_cold); bands overlap at least 30.0 MHz at every corner
   * - 2
     - At ss_cold and 1.71 V the thresholds leave the tail in triode at the DC operating point.
     - serious
     - Accepted for start-up only. Wide pair near threshold (nfet L 0.5 um for its lower threshold), tail current 1.26 mA (13 units), and at least 150 mV of tail V_SD over the cycle while oscillating.
     - osc ``tail_vsd_mv`` row at every corner; operating point below
     - least tail stack V_SD while oscillating 370 mV (ss_cold), Mtail 97 mV and the cascode 116 mV over V_dsat there; at the ss_cold operating point the tail has 23 mV (section 2)
   * - 3
     - Bank bottom plates float, rectify at the troughs, and hold a history-dependent off state.
     - serious
     - Each plate pulled to vss by its bit when set and held at its own tank node's common mode through 61 kOhm of res_high_po when clear.
     - bank bench: plate DC after the swing starts, Q on and off
     - off plate 0.70 V, lowest 0.34 V, on plate under 35 mV; Q on 21.0 to 30.7 at the five corners
   * - 4
     - A kick given while en is low decays before the core starts, t90 can read zero on a dead oscillator, and the enable kick keeps the tail moving.
     - serious
     - Steady runs start at the operating point with en high and a stated 10 mV differential kick. The start-up run starts with en low and raises en at 5 ns through 100 ohm with a 100 ps edge, and the 1 fF routing asymmetry starts the core. t90 is printed only if the swing is at least 200 mV and holds above 90% to the end of a 320 ns run. "Transient op" fails a run.
     - osc ``t90_ns``; planted fault ``footer_enable_polarity``, which fails the drawn pair's LVS since the pair is simulated from its layout
     - t90 1.66 to 8.35 ns (ss_cold); the planted fault fails LVS in ``signoff run signoff/vco_pair.toml``
   * - 5
     - Frequency as 1/(2 pi sqrt(LC)) leaves out the coil's shunt capacitance, its series-loss shift, routing loads and harmonics.
     - serious
     - The model solves Im Y = 0 with the whole pi-network, each block's first-harmonic conductance and capacitance from its own run, and the top level's routing loads. The swing is the balance of the core's conductance against the tank's loss, and the drive carries the tank's third harmonic (section 5).
     - model bench ``model_agreement`` at tt; ``tests/test_model.py`` (lossless and lossy tanks in closed form)
     - largest error 0.079% over the eight codes at tt (codes 5 and 6); code 4 within 0.14% of osc at every corner (case 28)
   * - 6
     - vctrl has no AC ground, so the varactors' 2f0 charge puts about 0.4 V of ripple on it.
     - serious
     - 9.9 pF of MIM from vctrl to vss inside the varactor cell. Benches drive vctrl through 1 kOhm.
     - bands ``vctrl_ripple_mv`` row
     - at most 2.7 mV (ff_cold)
   * - 7
     - A long osc run and 16 band runs a corner on extracted netlists pass the CI time limit.
     - serious
     - Short runs from the operating point with one 3 ps maximum step, 100 ns for osc and pushing and 50 ns for bands and msb, each after two 30 ns preset runs. Band runs go to parallel workers and share one preset for each control voltage, and the drawn blocks run on merged netlists (case 24).
     - CI prints each bench's wall time and the run's CPU time
     - in ``.ci/run`` on a clean clone with 8 cores, with the model and noise benches: osc 5.7 to 6.5 minutes a corner (the longest), bands 2.2 to 3.8, pushing 2.7 to 3.5, model 1.7 at tt, noise at most 0.4; ``make check`` 897 s and 98 CPU-minutes
   * - 8
     - Mtail's gate capacitance dwarfs a MIM sized alone, so the filter corner falls to 0.1 to 0.25 MHz.
     - serious
     - R set against the whole gate node (about 35 pF with Mtail) and Mref's 1/gm.
     - tail bench ``filter_mhz`` row, 0.8 to 1.25 MHz
     - 0.82 MHz (ss_hot) to 1.15 MHz (ff_cold), extracted tail with 13 units
   * - 9
     - Adaptive steps that differ between supply runs read as several MHz/V of pushing.
     - moderate
     - One maximum step of 3 ps in every whole-circuit run, because halving 4 ps moved frequency 0.022%. The meter is tested on two sines 300 ppm apart.
     - ``tests/test_meter.py``; one osc steady run at tt at 3 ps and at 1.5 ps
     - tests pass; halving the 3 ps step moved frequency by 0.012% (2445.167 to 2445.466 MHz, tail of 18 units)
   * - 10
     - The MIM spread is +14% and -13% for an 8 um unit, and the frequency extremes can be the crossings.
     - moderate
     - Span widened to 2.27 to 2.66 GHz, and the crossings run once outside CI.
     - bands at the five corners; ``make crossings``
     - band edges 2321 MHz (ff_cold) and 2584 MHz (ff_hot); crossings in section 4
   * - 11
     - A bench that forces current into iref lifts the tail gate above vdd.
     - moderate
     - iref is drawn out of the IP by a 100 uA bench sink.
     - every whole-circuit bench
     - the pin sits at vdd minus 0.94 to 1.19 V of V_SG
   * - 12
     - -117 dBc/Hz cannot hold at ss_hot.
     - moderate
     - Targets of -120 dBc/Hz at typical and -115 at ss_hot. The stretch row is printed.
     - noise bench, ``phase_noise`` and its stretch row; planted fault ``coil_half_length``
     - estimate -115.8 dBc/Hz at tt and -112.4 at ss_hot, so both targets are missed and the stretch row is met only at ss_cold and ff_cold; the limit of -110 holds at every corner (section 5)
   * - 13
     - The coil's Rs followed neither the res corners nor temperature.
     - moderate
     - Rs is the kit's res_generic_m5 over the spiral length times the skin factor.
     - coil bench ``rs_ohm``
     - 10.8 ohm at tt and 16.1 ohm at ss_hot, Q 5.6 and 4.1 (6.00 nH coil)
   * - 14
     - A core with no DC path across the tank latches and reads falsely quiet in ``.noise``.
     - moderate
     - The noise bench keeps the coil's DC path and checks tp and tn within 1 mV.
     - noise bench; ``tests/test_noise.py`` (an offset of 1 mV or more fails the run)
     - tp and tn within 1e-11 mV at every corner
   * - 15
     - The buffer's trip point lies near the tank's peak at ff_hot.
     - moderate
     - Replaced by the AC-coupled, self-biased first stage of case 21, whose trip point does not depend on the tank's common mode.
     - osc ``vout_mv`` at every corner
     - 1740 mV (ss_hot) to 1953 mV
   * - 16
     - Code 4 at 0.9 V landed about 6 MHz above 2400 MHz at typical.
     - moderate
     - The sizer's load input is fitted so that code 4 at 0.9 V lands near 2442 MHz at tt.
     - osc ``f_mhz`` at tt, ``function_typical``
     - 2439.6 MHz at tt; the sizer's inputs were refitted on the extracted core (failure note 16)
   * - 17
     - Mismatch ran only at typical, where overlap is widest.
     - moderate
     - msb's samples run once at ss_hot with both ends in one sample.
     - msb at ss_hot, outside CI (``make crossings``)
     - section 4
   * - 18
     - With R_p 25% higher at -40 C the cold corners are voltage-limited and the tail can leave saturation.
     - moderate
     - Covered by the tail V_SD row of finding 2.
     - osc, pushing
     - tank swing 1.18 V (ss_cold) and 1.30 V (ff_cold), tail stack V_SD at least 370 mV; pushing at most 4.4 MHz/V (ss_hot) with the cascoded tail
   * - 19
     - Tail filter settling falls inside the measurement window at ss_cold and corrupts pushing and frequency.
     - serious
     - Short preset runs find top's mean under oscillation and the rest of the gate's kick, and the measured run starts from them. Any run whose cycle-average tail gate is more than 1 mV off Mref's fails.
     - ``tail_gate_settled`` rows on osc, bands and pushing
     - at most 0.59 mV (step, ss_cold); band runs share one preset for each control voltage and read at most 0.49 mV
   * - 20
     - The sizer's fixed-capacitance limit of 55% is impossible, because the fixed capacitance is all of the smallest tank capacitance.
     - serious
     - No such limit. The sizer holds the paper's tuning pair, with the whole fixed capacitance resonating at the top of the span and Cmax/Cmin of the tank at least (2.66/2.27)^2 = 1.37.
     - ``tests/test_sizer.py`` checks that the stated L and capacitances land on both band edges
     - passes
   * - 21
     - At ss_hot the tank's common mode (about 0.64 V) sits far under the DC-coupled first stage's trip point. outp and outn are pulses from 0 to 0.6 V, about a fifth of each period, and never cross mid-supply, yet ``buffer_swing`` reads 629 mV.
     - serious
     - First stage AC-coupled through 62 fF of MIM and held at its own trip point by 150 kOhm of res_high_po, both stages at one width ratio. In standby the first gates are pulled to vss, so the buffer draws no crowbar current. A planted fault (``buffer_standby_polarity``) drives the pull-downs with en instead of its inverse.
     - osc rows ``buffer_low_level``, ``buffer_high_level``, ``buffer_duty_cycle`` and ``buffer_settled``; buffer bench rows; the fault fails ``buffer_alone_swing``
     - outputs from -2.4% to 101.4% of vdd at the worst corners, duty 49.5 to 50.8%, settled within 15 ns of enable; buffer standby current 19 to 28 uA
   * - 22
     - ``tail_gate_error_mv`` under about a thirtieth of its 1 mV limit at every corner of a run reads "not measured".
     - moderate
     - ``as_printed`` on osc, bands, pushing and step.
     - every sign-off run; the crossings
     - read as printed, 0.025 to 0.59 mV
   * - 23
     - A 50 mV supply step at tt moves the frequency far more than the static figure, and the tail gate falls about 0.5 mV off its reference.
     - moderate
     - A step bench that prints the change averaged from 20 to 60 ns after the step, the peak of the first 20 ns, the tail gate and the core's current, with a stretch row at 20 MHz/V. Three attempts at the cause are recorded in ``doc/attempts/step.md``; the 13-unit tail of attempt 3 was kept for the static pushing margin.
     - step bench at every corner (``supply_step_stretch``, stretch)
     - missed: 19.4 (ss_hot) to 57.8 MHz/V (ff_cold)
   * - 24
     - Drawn as in the schematic, the tail's 640 fingers would extract as 640 devices and slow every whole-circuit run more than tenfold.
     - serious
     - DC devices drawn with few long fingers (tail 4 x 80 um a unit, footer 2 x 40 um). Whole-circuit runs take each block's own netlist made from Magic's with identical fingers joined as one kit device with m and mult, every capacitor kept, and tp, tn and the tail gate checked against Magic's netlist.
     - ``make extract`` (``ossra.capcheck``); the timing in section 3
     - capacitance equal to Magic's within 0.001 fF; a 100 ns osc run costs 0.98 times the schematic's
   * - 25
     - The first step target cannot be met through a 1 MHz filter whose 150 ns time constant leaves 87% of the gate's error at 20 ns.
     - moderate
     - The target is a stretch row at the specification's pushing limit read dynamically, and the bench splits the gate's path from the rest.
     - step bench
     - as case 23
   * - 26
     - The CI time arithmetic left no room for the extracted circuit, bands at 16 serial runs, or a timing of each drawn block.
     - moderate
     - Merged netlists (case 24), bands in parallel workers with one preset for each control voltage, each block timed as it landed.
     - CI prints each bench's wall time and the run's CPU time
     - 969 s and 88.9 CPU-minutes on 8 cores against 30 minutes and 120 (section 3)
   * - 27
     - The buffer's levels and duty cycle had no printed figure, so pulses at ss_hot would still pass CI.
     - moderate
     - osc prints both levels as shares of vdd and the duty cycle, worst side first, after the coupling network has settled, and the buffer's standby current.
     - the buffer rows of case 21
     - as case 21

2 Operating point at ss_cold
============================

The operating point of the whole circuit at ss_cold (1.71 V, -40 C, code 4, 0.9 V, en high) is the point that the steady runs start from, before the preset of top and the tail gate. The osc bench prints it at every corner, and at ss_cold (``signoff sim signoff/ossra.toml osc --corner ss_cold``, extracted core) it reads top 1.690 V, the tank's common mode 0.739 V, the tail's V_SD 20.4 mV, the pmos pair's V_SD 0.951 V and a supply current of 0.602 mA.

The device table below comes from a run of the same deck by hand, outside signoff, with each device's vds, vdsat, id and gm printed. Its V_DS and V_SD agree with the printed figures above.

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - V_DS or V_SD
     - V_DSAT
     - Current
   * - Mtail (13 units, 52 fingers)
     - triode
     - 20 mV
     - 86 mV
     - 451 uA in all
   * - Mref
     - saturated (diode)
     - 1.20 V
     - 86 mV
     - 100 uA
   * - nmos pair, a side
     - saturated, near subthreshold
     - 0.74 V
     - 69 mV
     - 183 uA
   * - pmos pair, a side
     - saturated, near subthreshold
     - 0.95 V
     - 85 mV
     - 225 uA
   * - footer
     - triode (switch)
     - 2.6 mV
     - 0.28 V
     - 366 uA

The pair's gm is 3.59 mS (nfet) and 3.91 mS (pfet) a side, so (gm_n + gm_p)/2 is about 2.4 times the coil's loss of 636 ohm at ss_cold, under the plan's factor of 2.5 once the bank's loss at code 4 is added. The core still starts in 8.35 ns. With the tail's current in oscillation (1.26 mA) the pair's own bench reads 5.0 times the coil's loss (``pair_start_margin``). Once the swing builds, top falls and the tail keeps at least 372 mV of V_SD over the cycle.

The device table was made before the tail got its cascode and was not rerun. With the cascode the osc bench reads at the same point top 1.687 V, the tank's common mode 0.737 V, the tail stack's V_SD 23 mV and 0.592 mA, so the stack is still in triode at DC and saturates once the swing builds (Mtail 97 mV and the cascode 116 mV over V_dsat while oscillating). The core starts in 7.87 ns.

3 Layout and run time
=====================

The six core blocks are drawn by the scripts in ``layout/`` from the kit's device generators, and ``layout/ossra_core.tcl`` assembles them. Each passes Magic's full rules and the kit's KLayout deck with no error and matches its schematic in netgen, in ``signoff run signoff/BLOCK.toml``. The areas below are signoff's ``CELL.area_um2``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
     - Row on the block alone
   * - vco_pair
     - 2240 um2
     - each pair interdigitated about one centroid with dummies at the ends; tp and tn wiring within 0.26 fF
     - ``pair_start_margin``, 5.4 at ss_cold
   * - vco_varactor
     - 6927 um2
     - the two varactors mirrored about the tank's axis
     - ``varactor_range``, at least 75.9 fF
   * - vco_bank
     - 6412 um2
     - each unit mirrored about the tank's axis, rows in the bit order 2 1 2 0 2 1 2
     - ``bank_q_on``, at least 21.0
   * - vco_tail
     - 15178 um2
     - Mref's fingers at the centre of the Mtail array, five dummy fingers at each end; the cascode in a second array in its own n-well on mid, four dummies at each end
     - ``tail_filter``, 0.82 to 1.12 MHz
   * - vco_hold
     - 1205 um2
     - each switch stack drawn as one device, the middle node on its even strips; the two resistors side by side, their vctrl heads joined
     - ``hold_leakage``, at most 0.36 nA (ff_hot)
   * - vco_buffer
     - 1028 um2
     - the tp and tn sides mirrored about the tank's axis, the standby inverter on it; each side's resistor outermost, the coupling MIM over its lower end, the three stages side by side
     - ``buffer_alone_swing``, at least 1822 mV (ss_hot)
   * - ossra_core
     - 69132 um2
     - the pair, varactor, bank and buffer on one axis under the coil pins; the tank rails one mirrored pair on met5 from the pins to the top of the bank, whose met4 rails feed the buffer
     - ``core_tank_swing``, at least 1063 mV 120 ns after enable from rest (ss_hot)

The six blocks take 0.033 mm2 against the plan's 0.04 mm2, of which the cascoded tail takes 15178 um2 (10136 um2 before the cascode), and the assembled macro 0.069 mm2, 184.5 by 374.7 um. The rest is the channel that keeps the tank rails clear of the other blocks' metal and the tail's turned footprint beside the tall bank. The coil, a lumped model, would take 0.056 mm2 (236 um outer size).

Each block was timed on its own in the whole circuit with a 100 ns steady osc run at tt (the osc bench's measured deck, run alone in ngspice on an idle machine), with the other blocks as schematics. The first column uses Magic's netlist as written, with one device a finger, for all four blocks together.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU time
     - Against the schematic
   * - schematic
     - 19.7 s
     - 1.00
   * - vco_pair drawn, merged
     - 21.0 s
     - 1.06
   * - vco_varactor drawn, merged
     - 19.9 s
     - 1.01
   * - vco_bank drawn, merged
     - 20.1 s
     - 1.02
   * - vco_tail drawn, merged
     - 16.0 s
     - 0.81
   * - all four drawn, merged
     - 19.3 s
     - 0.98
   * - all four drawn, Magic's netlist as written
     - 54.8 s
     - 2.78

The merged netlists and Magic's give the same frequency in that run (2439.584 MHz). The whole ``.ci/run`` on a clean clone, with the layouts, their extraction, pytest and all five sign-off configurations, took 954 s and 106 CPU-minutes on 8 cores, against the budget of 30 minutes and 120 CPU-minutes. With the model and noise benches and their fault added (section 5) it took 897 s and 98 CPU-minutes. Clean-clone runs of the earlier commits on this machine spread from 99 to 106 CPU-minutes, so the new benches' cost, about 10 CPU-minutes when run alone with ``signoff sim``, cannot be read from the difference. The schematic of the same design runs at 2620.6 MHz, because the coil is sized for the drawn wiring (failure note 16).

With the cascoded tail (126 pfet fingers extracted, 11 devices after the merge) and the calibration's benches, the whole ``.ci/run`` on a clean clone took 953 s and 96.2 CPU-minutes on 8 cores. The longest bench points were bands at ss_cold (201 s), osc (186 to 201 s a corner), pushing at ss_cold and ff_cold (172 and 173 s, with the gate settled to 0.05 mV in up to four runs a supply) and the flow (236 s). With the hardened calibration, its two new logic faults and vco_hold drawn with its own configuration, it took 971 s and 90.0 CPU-minutes (87.8 user, 2.2 system). The flow took 192 s and the logic bench 9 s.

On the assembled macro, one whole osc run at tt, run alone on an otherwise idle machine with ``signoff sim signoff/ossra.toml osc --corner tt``, took 64.8 s on the flat extraction (83 devices after the merge, 409 wiring capacitors) against 77.3 s on the blocks' own extractions with no wiring between them, a ratio of 0.84, so the whole-circuit runs cost no more than before. The two runs read 2446.5 and 2485.4 MHz.

With the buffer drawn, the macro assembled and its extraction, capacitance check and wiring run, ossra_cal's abstract step and the two new configurations (``ossra_core.toml`` with DRC, LVS, LEF and its short deck, 76 s of spec and about 2 minutes in all; ``vco_buffer.toml``), the whole ``.ci/run`` on a clean clone took 969 s and 88.9 CPU-minutes (86.6 user, 2.2 system) on 8 cores. The longest bench points were the flow (191 s), osc (163 to 179 s a corner) and the model (111 s). Nothing had to be cut to make room.

4 Corner crossings
==================

The crossings ran once outside CI with ``make crossings``, which calls ``signoff sim sweeps/crossings.toml varactor bank tail coil pair osc bands --corner CROSSING`` for each crossing, first with ``--schematic`` and then on the extracted core, and ``signoff sim signoff/ossra.toml msb --corner ss_hot --samples 10`` for the mismatch samples. The crossings are ss at -40 C and 1.71 V with res and cap low (A), ff at 105 C and 1.71 V with res and cap high (B), and ff at 105 C and 1.71 V with typical passives (C). Code 4 runs at 0.9 V. The schematic runs use the coil sized for the assembled macro, so their frequencies lie about 9.5% above the extraction's. The tail stack's V_SD is the osc bench's.

.. list-table::
   :header-rows: 1

   * - Figure
     - A, schematic
     - A, extracted
     - B, schematic
     - B, extracted
     - C, schematic
     - C, extracted
   * - osc frequency, code 4 (MHz)
     - 2708.6
     - 2472.1
     - 2611.9
     - 2394.5
     - 2638.3
     - 2420.1
   * - bands lowest, highest (MHz)
     - 2541.1, 2908.0
     - 2347.6, 2609.0
     - 2393.6, 2909.0
     - 2224.4, 2607.6
     - 2443.8, 2893.2
     - 2271.0, 2601.8
   * - bands least overlap (MHz)
     - 45.0
     - 38.9
     - 44.5
     - 39.5
     - 53.2
     - 46.5
   * - start-up (ns)
     - 3.75
     - 4.44
     - 1.47
     - 1.87
     - 1.44
     - 1.83
   * - buffer swing (mV), duty (%)
     - 1911, 47.8
     - 1876, 47.0
     - 1826, 49.6
     - 1800, 49.7
     - 1829, 49.5
     - 1804, 49.6
   * - tail stack V_SD (mV), worst gate error (mV)
     - 327, 0.26
     - 341, 0.18
     - 609, 0.06
     - 606, 0.05
     - 607, 0.07
     - 614, 0.05
   * - V_SD less V_dsat, Mtail and cascode (mV)
     - 66, 104
     - 67, 118
     - 127, 270
     - 128, 267
     - 112, 284
     - 112, 291
   * - tail filter corner (MHz)
     - 1.17
     - 1.13
     - 0.84
     - 0.81
     - 0.97
     - 0.93
   * - varactor range (fF)
     - 76.0
     - 75.9
     - 89.4
     - 89.5
     - 89.3
     - 89.5
   * - bank on-state Q, least off plate (mV)
     - 24.5, 314
     - 24.8, 367
     - 23.7, 280
     - 23.0, 328
     - 24.0, 290
     - 23.5, 342
   * - coil Q, self-resonance (GHz)
     - 8.91, 9.24
     - 8.91, 9.24
     - 4.75, 9.24
     - 4.75, 9.24
     - 5.40, 9.24
     - 5.40, 9.24
   * - pair against coil loss
     - 6.90
     - 6.91
     - 2.54
     - 2.55
     - 2.87
     - 2.87

On the extracted core, now the assembled macro's flat extraction, every row holds at the three crossings, the cascoded tail's saturation rows included (67 mV over V_dsat for Mtail at A, the least). ``function_typical``, a row of the typical corner alone, is printed as missed at B (2394.5 MHz), where it does not apply. On the schematic, which has no wiring and so runs about 9.5% above the extraction with the coil sized for the assembly, ``function_typical`` and ``band_low`` miss at A (2708.6 and 2541.1 MHz), as does ``function_corners`` (against at most 2700 MHz), and ``band_low`` misses at C (2443.8 MHz); the extracted macro is the one signed off. The pair's ratio against the coil's loss falls to 2.55 at B, and the whole circuit still starts in 1.87 ns there. The mismatch samples at ss_hot keep codes 3 and 4 overlapping by 47.3 to 48.2 MHz on the schematic and 40.5 to 40.9 MHz on the extracted macro. These figures come from ``make crossings`` on the assembled macro, the three-stage buffer and the coil refitted to the assembly (11.8 minutes of wall time and 46 CPU-minutes on 4 workers).

5 Model and phase-noise estimate
================================

The model (``ossra/model.py``) puts the pair with the tail, the varactor, the bank and the buffer across one ideal sinusoidal drive of the tank's swing, each through its own sense sources, and takes each block's first-harmonic conductance and capacitance from its current over eight whole cycles. The common mode floats on 1 pF, so the blocks set it together. The drive also carries a third harmonic, set in each round from the blocks' own current at 3f and the coil and routing at 3f, because at the largest swing it lowers the frequency by a few tenths of a percent (case 28). The coil's series resistance comes from a DC run of the kit's met5 resistor at the corner, and its other elements from the generated pi-model. The frequency is the zero of Im Y across tp and tn, and the swing is where the core's conductance cancels the tank's loss. Both are iterated with fresh block runs until the frequency moves under 0.015% and the swing under 0.2%, in four to eleven rounds. Failure notes 19, 20 and 22 record the three earlier versions, which were 1.2% and 0.17% off at tt and 0.55% off at ff_cold.

The model bench agrees with the whole extracted circuit within 0.101% over the eight codes at tt, on the assembled macro, (``signoff sim signoff/ossra.toml model --corner tt``). The noise bench estimates -116.5 dBc/Hz at tt and -113.4 dBc/Hz at ss_hot at 1 MHz offset, on the assembled macro. The plan's targets of -120 and -115 dBc/Hz are missed by 3.5 and 1.6 dB, although the specification's limit of -110 holds at every corner. The core's noise factor at bias is 4.1 to 11.5, because at the operating point both pairs conduct fully, and the estimate counts their noise over the whole cycle. The pair's four devices make nearly all of it. The planted fault ``coil_half_length`` writes each half of the coil's series resistance over the whole spiral, so the loss doubles, and it moves the estimate to -105.7 dBc/Hz at ss_hot, where ``phase_noise`` fails. It replaced a fault that wrote met4 for met5, which the met4 and met5 stack no longer shows (failure note 32).

In ``.ci/run`` on a clean clone the model bench took 101 s at tt and the noise bench 15 to 22 s a corner, with every bench running side by side on 8 cores.

6 Review of the extracted core and of the calibration
=====================================================

A run of the extracted core in a clean clone and a reading of the calibration and stretch plan added cases 28 to 39. Cases 33 and 39 bear on the stretch rows for pushing and phase noise, and their results come from the cascoded tail and the met4 and met5 coil, in ``signoff run signoff/ossra.toml``. The results below come from ``signoff sim signoff/ossra.toml BENCH --corner CORNER`` at each of the five corners, one bench and corner at a time, on the extracted core with the buffer, the coil and vco_hold as schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 28
     - The model lay 0.55% above the transistors at ff_cold, code 4 and 0.9 V, where the swing is largest, and the cal bench judges its codes on that model.
     - moderate
     - The cause was the tank's third harmonic (70 mV on a 1332 mV fundamental at ff_cold), which lowers the frequency by its reactive energy and raises the fundamental for the same clipping. The model's drive now carries a third harmonic found from the blocks' own 3f current (failure note 22).
     - cal prints the model's code 4 at 0.9 V, osc the transistors'
     - within 0.14% at every corner, worst +0.140% at ff_cold (2466.5 against 2463.0 MHz); model bench at tt within 0.079% over the eight codes
   * - 29
     - signoff reads "met on the schematic" for every whole-circuit row, because the buffer, the coil and vco_hold are not drawn, while the README's source column read "extracted".
     - moderate
     - The README and the datasheet say why, by their results tables.
     - reading
     - README section 2, datasheet section 1
   * - 30
     - The datasheet's operating point at ss_cold came from a hand run.
     - moderate
     - osc prints top, the tank's common mode, the tail's and the pmos pair's V_SD and the supply current at the DC point that the steady runs start from.
     - osc ``op_*`` figures
     - ss_cold: top 1.690 V, common mode 0.739 V, tail V_SD 20.4 mV, pmos V_SD 0.951 V, 0.602 mA (section 2)
   * - 31
     - A mid-rail transmission gate as the hold switch does not conduct at ss_cold, so vctrl stalls 12 to 19 MHz off the hold level.
     - serious
     - vco_hold's res_high_po divider keeps its tap on vctrl, and stacked long-channel switches tie its ends to vdd and vss with full gate drive.
     - hold bench, rows ``hold_settled`` and ``hold_level``
     - level 61.94 to 62.07% of vdd, settled within 5 mV in 12.58 us at worst (ss_hot)
   * - 32
     - The hold level, a fixed share of vdd, sits off mid-band at the supply's ends, and with 9.5 MHz counts a channel midway between codes at ss_cold was left a negative margin.
     - serious
     - Successive approximation in windows of 128 and the nearer-code choice in windows of 512. The share r = 0.62 was taken from ``make hold-level`` (the margin on the model at each corner for r from 0.50 to 0.66). The bank step was not changed.
     - cal, row ``calibration_margin``
     - margin 11.9 MHz at worst (ff_cold) against at least 5, no failures at any corner
   * - 33
     - A null of df/dI_tail is out of reach, so more tail current for phase noise repeats the 18-unit tail's pushing.
     - serious
     - A cascode of 13 pfets of 320/0.5 um between Mtail's drain and top, n-well on its own source, gates 120 mV under Mref's gate through a res_high_po in the reference branch, so Mtail's V_SD is fixed under vdd. The noise bench prints dI_tail/dvdd from the tail alone, df/dI_tail from the model at 90 and 110 uA, and their product. Each device's V_SD less its V_dsat is printed by osc with rows of 25 mV. The tail was not raised for phase noise (doc/attempts/phase_noise.md).
     - pushing, step and noise at every corner; rows ``tail_saturation`` and ``cascode_saturation``
     - pushing 2.5 to 4.4 MHz/V, step 5.7 to 9.4 MHz/V; tail alone 2.2 to 3.3 uA/V (59 to 70 before), product -0.17 to -0.57 MHz/V; least margins 78 mV (Mtail, ff_cold) and 116 mV (cascode, ss_cold)
   * - 34
     - Full model solves at three control voltages for eight codes over five corners would break CI's CPU budget.
     - serious
     - Full solves at the hold level only, and the band ends from runs with the swing held, one round each. The start-up run's step went from 3 ps to 10 ps. t90 then read 2.36 and 8.35 ns at tt and ss_cold, against 2.4 and 8.3 ns at 3 ps, and the buffer's settling was unchanged.
     - CI's wall and CPU time
     - section 3 and the closing CI run
   * - 35
     - A stopped clk_div hangs the count handshake and returns the previous window's count.
     - serious
     - A clk_ref-domain time-out of two windows takes the count as zero and resets the clk_div side. Since case 40 a stopped clk_div ends the calibration with count_error, and the reset was removed under case 42.
     - logic bench, cases ``stopped_before``, ``stopped_short_window``, ``stopped_long_window``, ``stopped_at_last_count_end``, ``after_stopped``
     - first the calibration ended with out_of_range, 0 failures in 399 checks; now it ends with count_error and the band on the last calibrated code, and the next one is right (0 failures)
   * - 36
     - The cal bench's reference is the model, which at ff_cold was off by more than the margin.
     - moderate
     - Case 28's repair, and the model's error stated beside the margin in the datasheet.
     - cal and osc at every corner
     - model error at most 3.4 MHz (ff_cold) against a least margin of 11.9 MHz
   * - 37
     - Windows of 512 throughout would take 80 us, over the 60 us budget.
     - moderate
     - Three short and two long windows, with the hold wait of 416 periods and a band wait of 16.
     - cal, row ``calibration_time``; logic bench
     - 59.41 us at 32 MHz at worst (ss_cold), longest logic case 1899 periods; with the split wait of case 44, 50.375 us and 1612 periods
   * - 38
     - A lumped 200 pF loop filter hides R1 and C1, and C1 behind 16 kOhm settles slowly.
     - moderate
     - The hold bench uses R1 16 kOhm, C1 200 pF and C2 20 pF beside the IP's 9.9 pF, and the hold wait is set from it for 5 mV (failure note 23).
     - hold bench, row ``hold_settled``
     - 12.58 us at ss_hot against the 13 us wait
   * - 39
     - Stacking met4 under met5 lowers the coil's loss by about 25%, not 38%, worth about 0.5 dB.
     - moderate
     - The sizer offers met5 alone and met4 joined under met5, each with its own metal and oxide figures, and keeps the one with the higher R_tank. It chose the stack (640 against 563 ohm, sizer model), refitted at 0.80 pF a side.
     - sizer tests; noise bench
     - Q 6.38 at tt (5.73 before); -113.4 dBc/Hz at ss_hot against -112.4, a gain of about 1 dB with the cascode; the stretch row stays missed at ss_hot and ff_hot

7 Review of the calibration, hardened
=====================================

A run of the landed calibration on cases outside its benches added cases 40 to 42, and a reading of the plan for the hardened calibration added 43 and 44. The logic results come from ``python3 benches/logic.py`` (RTL, Icarus), which ``signoff run signoff/ossra.toml`` runs as its logic bench, and the others from that run at each of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 40
     - A clk_div that stops for one short window in mid-search and runs again reads as a count of zero, and a channel at code 4 ends on code 2 or 3 with done high and no flag.
     - serious
     - A window that timed out, or that saw clk_div go missing, gives no count. The calibration ends at once with the new output ``count_error``, done high, hold low and the band on the last calibrated code. The cal bench counts a channel that ends with count_error as a failure.
     - logic bench, cases ``gap_window_W_G_periods`` (clk_div stopped in each of the five windows for 5.05, 7.3, 32, 128 and 1124 periods, then running again) and the calibration after each
     - 25 of 25 end with count_error, each next calibration is right; the planted ``logic_timeout_read_as_count`` fails the logic bench
   * - 41
     - The hold wait of 416 periods is 10.4 us at 40 MHz, under the 12.58 us that the plan's filter takes at ss_hot, and a hardened block cannot take another parameter.
     - moderate
     - ``wait_sel`` multiplies the wait before the long windows by 1, 2, 4 or 8. The datasheet (section 5.3) gives each setting's waits, its longest calibration and the largest filter time constant that it covers at 16, 32 and 40 MHz.
     - logic bench, cases ``wait_sel_S`` and ``wait_sel_S_waits``, each wait counted in clk_ref periods from the edge that raised hold
     - first long window 560, 832, 1664 and 3328 periods after hold; longest calibration 1612, 1882, 2714 and 4378 periods against the stated 1620, 1890, 2720 and 4390
   * - 42
     - The logic bench passed with >= for > in the nearer-code choice and with the crossing's reset removed.
     - moderate
     - An exact tie: with the bench's VCO 8 MHz down, codes 3 and 4 run at 2451 and 2413 MHz and a channel of 2432 MHz (N = 76) gives long counts of 516 and 508. No case could need the reset once the activity check was in: a window is only left unflagged when clk_div has run for a few edges before it, and those edges flush the enable's synchroniser. The ``restart_*`` cases show it, with clk_div left stopped mid-count and running again from 8 periods before the next window to 4 periods after it, in quarter periods. They passed with the reset and without it (a copy of the RTL without it, run once), and the reset was removed.
     - logic bench, cases ``tie_3_4``, ``tie_3_4_keeps_c`` and ``restart_*``; the planted ``logic_tie_keeps_upper_code``
     - band 3 at the tie; the planted slip fails the logic bench; 49 restarts end with count_error or the right code
   * - 43
     - A stop of 1 us inside a 4 us window gives a low count that the time-out never sees, and a channel at code 6 ends on code 4.
     - serious
     - A two-bit Gray count of clk_div edges, synchronised into clk_ref, must change within three reference edges while a window counts (a single toggling bit aliased, failure note 33). The two long counts must bracket the channel, the count at c at least M - 1 and at c + 1 at most M + 5, except beyond an end code. The datasheet states the longest gap that can go unseen, under 5 periods, and its effect on a count.
     - logic bench, the gap cases of case 40, whose shortest gap is 5.05 periods, and ``div_fast_15``, ``div_slow_15`` and the random phases for a running divider
     - every gap of 5.05 periods or more is flagged; no running divider is flagged
   * - 44
     - A wait_sel that multiplies the whole wait breaks the 60 us budget, 72.3 us at x2 and 98.3 us at x4 at 32 MHz.
     - serious
     - The short windows start after HOLD_COARSE (128 periods) and overlap vctrl's settling, and only the first long window waits for HOLD_WAIT times the setting. With a longer wait the short windows start as late as still lets them end by then, at no cost in time. The calibration_time row runs at wait_sel 0.
     - cal, row ``calibration_time``; logic bench per setting
     - 50.375 us at 32 MHz at every corner; 59.1 us at 32 MHz for wait_sel 1

8 Review of the hard macro
==========================

A reading of the plan for the hard macro, with the specification and the whole plan, added cases 45 to 48, and a reading of the datasheet case 49. Unless a row names another run, results come from ``signoff run signoff/ossra.toml`` on the assembled macro, whose flat extraction every whole-circuit bench now runs on, at the worst of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 45
     - Listing the assembled core in place of the blocks takes away the subcircuits that the model, noise and block benches instantiate, the model's routing loads read zero and lose the coil leads' 16 and 15 fF (0.56% of frequency), and the flat netlist renames the probed nets.
     - serious
     - ``ossra_core`` is listed beside the six blocks. The whole-circuit benches list it with the coil, and the model, noise and cal benches list it with the blocks. A ``signoff sim`` of the varactor bench and of osc at tt showed that signoff keeps both, the block's own netlist for the one and the flat core for the other, so no 'tool:' row was needed. The model takes the wiring from an AC run of the flat core against the same core built from its blocks, and the coil leads' estimate stays in ``ossra_vco``. The whole-circuit benches find the tail's nodes and devices and the buffer's pfets by their nets in whichever netlist they are given (x1_n in the flat one).
     - model bench, ``model_agreement``; ``make extract`` checks the wiring run against the blocks run alone; block rows on their own extractions
     - model within 0.101% of the flat extraction at tt; wiring 45.6 and 46.0 fF on tp and tn, 12.7 fF on top, within 0.005 fF of the blocks run alone
   * - 46
     - Three new analog configurations and dearer whole-circuit runs may take CI past 120 CPU-minutes.
     - serious
     - The assembly's own configuration runs one short deck, the buffer's one block bench. The cost was measured before anything was cut, and no run needed to give way.
     - ``.ci/run`` on a clean clone
     - section 3
   * - 47
     - A kick from the spiral's underpass counted as met4 to met5 capacitance counts the pi-model's Cs twice, about 45 fF on one port.
     - moderate
     - The sizer adds the underpass's capacitance to the substrate on the inner port, a strip of the spiral's width n (w + s) long at the kit's own extraction figure for its metal (met3 under the met4 and met5 spiral, 12.37 aF/um2 and 40.99 aF/um), 11.3 fF on tn. Cs is unchanged, the model's coil reader takes the new element and counts a quarter of it across the tank, and the sizer's self-resonance bound counts it too. The stated 1 fF on tp left the top netlist.
     - osc's start-up from rest at every corner; ``model_agreement``; sizer and model tests
     - started in 1.35 to 5.42 ns, 5.42 ns at ss_cold; the assembly's own row 1063 mV of tank swing 120 ns after enable at ss_hot
   * - 48
     - The planted ``buffer_standby_polarity`` patches the buffer's schematic, which no whole-circuit run simulates once the buffer is drawn, so the fault would stop failing its row.
     - moderate
     - The fault moved to ``signoff/vco_buffer.toml``, where the patched schematic no longer matches the drawn buffer, so LVS fails. The buffer gained a row of its own on its supply current with en low.
     - ``signoff run signoff/vco_buffer.toml``, faults; ``buffer_standby``
     - LVS fails on the patched copy ("port en lacks 2 nfet_01v8 gate"); 28.2 uA at ff_cold against at most 40
   * - 49
     - The datasheet omitted the iref sink's compliance and output resistance, and when to recalibrate.
     - moderate
     - Datasheet sections 2, 4.4 and 5.1 give them.
     - tail bench; datasheet 4.1, 5.4
     - 0.38 V over vss at ss_cold; 135 kOhm; about 40 C
