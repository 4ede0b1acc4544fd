# Design failures

Each entry is a failure met while the first circuit was brought up, with its cause and the fix. Figures are from the schematic, in the run named.

## 1 Pair stack above the supply

The first pair (nfet 16/0.18 um, pfet 32/0.15 um) needed 2.12 V from top to ground for 1 mA a side at tt, and 2.31 V at ss_cold, so the tail had no headroom at any corner. The kit's thresholds at these sizes are about 0.73 V (nfet, L 0.15 um) and 0.80 V (pfet) at tt. The pair was widened to 96/0.5 um and 160/0.15 um and the tail current lowered, so that the devices run near threshold. The nfet length was raised to 0.5 um because the nfet threshold falls with length (0.73 V at 0.15 um, 0.62 V at 0.5 um, tt), while the pfet threshold rises with length and stays at 0.15 um. At the DC operating point the tail is still in triode at every corner, as the plan accepts, and it saturates once the swing pulls top down. Run: a scratch DC deck through `signoff sim` at all five corners.

## 2 Coil sized for too little load

The first coil came from a fixed load of 0.30 pF a side, an estimate made before the pair existed. The sizer then chose 15.6 nH with a Q of 3.7, and the whole circuit ran at 1642 MHz at code 4 and 0.9 V. The pair's capacitance, about 0.8 pF a side with its Miller share, had been left out. The sizer's load input now comes from the whole-circuit run (0.82 pF a side at first, 0.77 pF after the tail and buffer changes below), with the bank and varactor ratio set to 4 from the block runs. The coil is 6.80 nH with a Q of 5.4, and code 4 at 0.9 V runs at 2439.5 MHz at tt (`signoff sim signoff/ossra.toml osc --corner tt`).

## 3 Steady run stalled by a large initial condition

A steady run that started the tank at its full swing through `.ic` stalled in ngspice for over ten minutes. The operating point holds the forced differential voltage across the coil's few ohms, so the coil started with about 145 mA in it. The steady runs now start with a 10 mV differential kick and preset top and the tail gate instead.

## 4 Tail gate pulled by the start of oscillation

From the DC operating point the tail is in triode, and the building swing pulls top down by 0.1 to 0.2 V. The tail's gate-drain capacitance carries that step onto the filtered gate, which then returns through the 1 MHz filter with a 160 ns time constant, so frequency and swing were read with the tail current still moving. At ss_cold the cycle-average gate sat 5.1 mV off the reference gate in the measured window. Each steady run now starts with top at its mean under oscillation and the gate preset against what remains of the kick, both found by short runs, and reports the gate error, which a row holds under 1 mV.

## 5 Buffer too slow at the slow corners

The first buffer (0.84/0.42 um, then 2/4 um) gave 972 mV at tt but only 42 mV at ss_cold and 80 mV at ss_hot, because the minimum first stage could not drive the second stage at 2.4 GHz with the slow corner's thresholds. The first stage is now 2/2 um and the second 6/12 um, which keeps the input near 0.5% of a side's tank capacitance.

## 6 Parameter named ln

A scratch deck with `.param ln=0.15` failed to load the kit, because `ln` is ngspice's natural logarithm. Parameters in the project's decks use whole words.

## 7 Start-up gain at ss_cold under the plan's factor

At the ss_cold DC operating point (1.71 V, -40 C, en high) the tail sits in triode with 16 mV of V_SD and passes 0.43 mA instead of 1.45 mA. The pair devices are saturated near subthreshold (nfet V_DS 0.74 V against V_DSAT 0.07 V, pfet V_SD 0.95 V against 0.08 V), with gm of 3.38 mS (nfet) and 3.76 mS (pfet). Against the coil's 602 ohm at ss_cold and the bank's loss at code 4, together about 570 ohm, (gm_n + gm_p)/2 exceeds 1/R_p by about 2.0, under the plan's 2.5. The core still starts in 6.5 ns at ss_cold (`signoff sim signoff/ossra.toml osc --corner ss_cold`), so the shortfall is kept as a note. Run: the operating point of the osc bench at ss_cold with the devices' vds, vdsat and gm printed. On the extracted core with the 13-unit tail and the 6.00 nH coil the factor is 2.4 against the coil's loss alone, and the core starts in 8.3 ns (design review, section 2).

## 8 Pushing over the limit at ff_cold

With a tail of 18 units, pushing at code 4 and 0.9 V read 27.4 MHz/V at ff_cold and 19.8 MHz/V at ss_cold. A run at ss_cold with the buffer's inputs held off the tank read 20.0 MHz/V, so the buffer was not the cause. At ff_cold the swing rose 0.25% for each 90 mV of supply, through the tail's channel-length modulation, and the large cold swing turned that into frequency. The tail was cut to 15 units and the coil resized, and pushing read at most 18.5 MHz/V (ss_cold). With the 13-unit tail on the extracted core it reads at most 17.8 MHz/V (ss_cold). Both attempts are recorded in `doc/attempts/pushing.md`.

## 9 Integration step too coarse for the recorded check

With one maximum step of 4 ps, halving the step moved the frequency at tt by 0.022%, over the 0.02% that the frequency benches allow, as the trapezoidal rule's (omega h)^2/12 period error predicts at 2.44 GHz. The step is now 3 ps in every whole-circuit run, and halving it moved the frequency by 0.012% (one steady run at tt, 2445.167 MHz at 3 ps and 2445.466 MHz at 1.5 ps, with the tail of 18 units).

## 10 Buffer outputs that never crossed mid-supply

At ss_hot the tank's common mode sits near 0.64 V, well under the trip point of the DC-coupled first stage, whose output then swung only from 0.7 to 1.65 V. outp and outn were pulses from 0 to 0.6 V, about a fifth of each period, which a divider would not count, although their peak difference met the 400 mV row. The first stage is now AC-coupled through a 62 fF MIM and held at its own trip point by 150 kOhm of res_high_po from its output, and both stages have the same 1 to 2 ratio so that they trip together. osc prints each output's levels and duty cycle, which rows hold at every corner. At ss_hot the outputs now run from -0.9% to 102% of vdd with 50.7% duty (`signoff sim signoff/ossra.toml osc --corner ss_hot`, schematic, 15-unit tail).

## 11 Settling read on a drifting mean

The first settling figure for the buffer took the cycle mean of its first gate against the mean of the run's last 120 ns, with a 10 mV bound. At ss_cold that mean still drifted by 8 mV over the last 120 ns, because the tail gate's kick from enable returns through the 1 MHz filter and the swing, and with it the stage's rectified mean, follows. The outputs held 51% duty all the while. The figure now reads the outputs themselves, as the time after enable from which every 5 ns window holds a duty cycle of 40 to 60%.

## 12 Buffer current in standby

With en low the self-biased stages rested at their trip points and drew crowbar current, 475 uA at tt and 1.26 mA at ff_hot. The first gates are now pulled to vss by minimum nfets while en is low, so the first stages sit high and the second low. The buffer then draws 20 to 28 uA in standby, the current through its feedback resistors, and its outputs are valid within 10 ns of enable (`signoff sim` of osc at tt, ss_cold and ff_hot, schematic, 13-unit tail). The rest of the standby current, 200 to 290 uA, is Mref's 100 uA and the set band bits' bias resistors, which draw from the tank nodes as they rise toward top.

## 13 Generators that ignore the box

The kit's `_draw` procedures reset the box to the origin, so every device of a first layout script landed on top of the others. Each device is now drawn in a cell of its own, placed by its origin with `getcell`, and the block is flattened before the GDS is written. A script run twice also read the previous run's .mag files from `build/layout` and placed every cell twice, so each script now deletes its own output first.

## 14 Latch-up spacing in the tail array

The tail's fingers, drawn as one 85 um block of p-diffusion, broke Magic's 15 um latch-up rule (LU.3). The array is split into three segments of 22 fingers with n-tap strips between them.

## 15 Floating capacitor column

The MIM generator joins the bottom plates only within one column of an array, so the right-hand column of the tail's filter capacitor floated and LVS found an unmatched net. Metal 3 bridges across the gap join the columns. Leaving them out is the planted layout fault `tail_filter_plate_floats`.

## 16 Frequency lost to the drawn wiring

With the four core blocks extracted, code 4 at 0.9 V fell from 2467.3 to 2294.8 MHz at tt. The pair adds 58 fF across tp and tn (its metal 1 drain columns beside each other and the gate-to-drain coupling), and the bank's code 0 capacitance grows from 90 to 170 fF a side (the one-finger switch's strips, the MIM bottom plates and the 177 um metal 4 rail). Two parts of this look like double counts in Magic's extraction of the kit: metal 4 over metal 3 inside every MIM adds 3.2 fF from the tank to the plate on top of the device, and a varactor whose source and drain share a net gets its shared junction area on both terminals (15.2 um2 against 10.15 um2 drawn). Both make the extracted frequency lower than the silicon's would be. The sizer's inputs were refitted on the extracted core (0.78 pF a side, tunable ratio 2.8 from the block runs), and the coil went from 6.80 to 6.00 nH. Code 4 at 0.9 V now runs at 2439.6 MHz at tt (`signoff sim signoff/ossra.toml osc --corner tt`, extracted core).

## 17 Extracted circuit too slow, and merged fingers that lost capacitance

Magic writes one device a finger, and a 100 ns steady run at tt took 64.9 s on the four extractions against 18.4 s on the schematic. Merging each device's fingers with nf first failed, because ngspice finds no model bin for a kit pfet over 1000 um in all, and then lost 508 fF of the tail gate's 30.6 pF, because the model with nf drops the gate-edge capacitance of the inner fingers. Fingers are now joined only where their nets and parameters are identical, as one kit device with m and the kit's mult set to their count, so that each finger's edges are kept and the kit's mismatch is scaled to the group's area. The capacitance check finds tp, tn and the tail gate equal to Magic's netlist to within 0.001 fF, and the same run takes 24.5 s, 1.3 times the schematic.

## 18 Bank probes lost in the extraction

signoff names only the nets that netgen matches uniquely, and the units of one bit are interchangeable, so the plates of the bit 1 and bit 2 units come out unnamed and `v(xdut.xunit1a.plate_a)` failed on the extraction. The bank bench probes the bit 0 unit, the only unit whose nets keep their names.

## 19 Model amplitude from the current limit

The first model took the tank's swing as the smaller of (4/pi) I_tail R_p and the supply-limited swing. At tt, code 4 and 0.9 V that gave 898 mV against the transistors' 1044 mV, and because the varactor's first-harmonic capacitance grows with swing, the model ran 1.2% high. The core's first-harmonic current exceeds (4/pi) I_tail, since its switching is soft and top moves at 2f0. The model now finds the swing where the core's own first-harmonic conductance from its block run cancels the tank's loss, by secant steps on the block runs, and prints the old bound beside it. Code 4 then agrees with the transistors within 0.02% (`signoff sim signoff/ossra.toml model --corner tt`, extracted core).

## 20 Common mode of the model's block runs

The passive blocks were first driven about the common mode found by the core's run alone. The bank's hold resistors and the buffer pull the tank's mean a little, and the model ran 0.17% low at tt. All four blocks now sit across one ideal drive, each read through its own sense sources, with the common mode floating on a small capacitor, so the blocks set it together as in the tank.

A secant step that mixed two rounds at different frequencies once turned its slope negative at ff_cold and stopped the run. The step now falls back on the core's own -G/A slope whenever the secant slope is not positive.

## 21 Buffer bench driven above the smallest swing

The buffer-alone bench drove 0.42 V a side, the smallest swing of the schematic. On the extracted core the ss_hot swing is 0.39 V a side (osc, 780 mV differential, and the model, 785 mV). The drive is now 0.37 V a side about 0.60 V, and the buffer alone still gives at least 1584 mV and 46.3% duty (ss_cold, `signoff sim signoff/ossra.toml buffer`).

## 22 Model high at the largest swing

At ff_cold, code 4 and 0.9 V the model ran 0.55% high (2466.4 against 2453.0 MHz in osc). A scratch copy of osc's steady deck that saved tp and tn showed a differential third harmonic of 70 mV on a 1332 mV fundamental, and a fundamental 1.8% larger than the model's, because the flattened crests let the fundamental grow for the same clipping. A third harmonic across a tank tuned to f stores reactive energy that the fundamental gives back, so it lowers the frequency, here by about 0.37% (Groszkowski's estimate from the same waveform). Held at the transistors' swing with no third harmonic, the model read still higher (2472.7 MHz), so the swing alone was not the cause. The model's drive now carries a third harmonic, found in each round from the blocks' own third-harmonic current and the coil and routing at 3f, so both the swing and the reactive balance follow it. Code 4 at 0.9 V now lies within 0.14% of osc at every corner (noise bench against osc, extracted core, each corner). The solve takes up to 11 rounds at ff_cold, so its limit went from 12 to 16 rounds.

## 23 Hold settling over the first hold wait

The logic first waited 320 reference periods (10 us at 32 MHz) after hold rose. Behind the plan's loop filter vco_hold settles within 5 mV in 10.5 us at ff_cold and 12.3 us at ss_hot, because the 200 uA ceiling binds at ff_cold (1.89 V, resistors at their low corner and cold), which leaves the divider's Thevenin resistance 41% higher at ss_hot. The settling follows (R1 + R_th) C1 ln(R_th dV / ((R1 + R_th) 5 mV)), so it cannot be shortened within the current ceiling. With the hold level moved to 0.62 of vdd (margin sweep) the worst settling is 12.6 us at ss_hot, and the wait is 416 periods (13 us at 32 MHz), which leaves the calibration at 59.3 us against 60 us (`signoff sim signoff/ossra.toml hold --corner ss_hot`, `python3 benches/logic.py`).

## 24 Calibration testbench stalled on a sub-femtosecond delay

The cal bench's divider first waited each stretch of VCO periods in one delay, cut short by a code change, and looped while more than a millionth of a period was left. A remainder under the 1 fs time step gave a delay of zero, so the loop never advanced time and the first run hung. The loop now stops once less than one time step is left.

## 25 Calibration judged against half the tie window

The cal bench first allowed both codes only where their distances from the channel differed by at most one final count. At ss_hot it then failed channel 2436 MHz, which lies 3.7 MHz from the tie between codes 2 and 3 with a count of 4.76 MHz. Each of the two long counts is whole and can read up to a count off, so a channel within one count of the tie moves the two distances apart by up to two counts. The judge now allows both codes where the distances differ by at most two counts, which is a channel within one final count of the tie. The channel's code is right under that rule, and ss_hot ends with no failure and a margin of 19.5 MHz (`signoff sim signoff/ossra.toml cal --corner ss_hot`).

## 26 Band settling judged past the hold release

The transistor calibration first judged each band change's settling up to the next change or the end of the run. For 2420 MHz the last change's interval ran past the fall of hold, where vctrl steps 21 mV and the tank moves 1.5 MHz, so that change read as never settled, the run stopped with an error and its final code went unprinted. Each change is now judged up to the next change or the release of hold, whichever comes first, and a change that does not settle fails its channel without stopping the others. Both channels then ended on the cal bench's codes (`make cal-transistors`).

## 27 Cascoded reference with no operating point of its own

The first cascoded tail stacked a reference cascode under Mref, with Mref's gate on the cascode's drain and the cascode gates below a bias resistor, so that Mref and Mtail would see the same V_SD. Fed by the bench's ideal sink, that branch has no clamp on its lowest node, and ngspice's first operating point put the reference gate near -14 V and Mtail at 52 mA (tail deck at tt, ss_cold and ff_cold, top held 0.35 V under vdd). A second operating point from there found the right one, which no bench can rely on. Mref stays a diode and the bias resistor hangs under it, so the diode clamps the branch. Mtail then runs at about 200 mV of V_SD against Mref's 1.1 V, which lowers the mirror's ratio by a few percent but not its supply rejection, because both V_SD are fixed under vdd.

## 28 Pushing read from a gate still settling

With the cascode, `signoff sim` of pushing at ss_cold first read 17.8 MHz/V, from 2441.62, 2443.21 and 2442.47 MHz at 1.71, 1.80 and 1.89 V, while tt and ff_cold read 1.9 and 1.3 MHz/V. The two lower supplies left the tail gate 0.27 and 0.21 mV off in the window, which moves the tail current by about 0.4% and the frequency by about 0.6 MHz. At ss_cold the tail is in triode at the operating point, the start overshoots, and the cascode gates' kick reaches the reference gate through the bias resistor, so the preset's kick, taken against the reference gate while that gate was itself a few millivolts off, was wrong. The kick is now taken against the gate's operating point, the cascode's source gets its preset too, and a run whose gate is still off is repeated along the line through the last two tries. The pushing bench settles the gate to 0.05 mV in up to four runs. ss_cold then reads 0.57 MHz/V (2442.50, 2442.55 and 2442.54 MHz), and the step bench at ss_cold 3.5 MHz/V where it had read 11.6.

## 29 Tail filter corner under its row at ss_hot

The cascode lets Mtail's drain follow its gate, so Mtail's overlap and the gate's wiring to `mid` (253 fF) load the gate by Miller action, where they sat on a held node before. Drawn with the old 21.4 um filter resistor, the corner read 0.778 MHz at ss_hot against the row's 0.8 MHz (`signoff run signoff/vco_tail.toml`), and the schematic alone 0.806 MHz. The four MIMs' own plate-to-plate parasitic (317 fF) sets a floor that no finger arrangement removes. The resistor was shortened to 20 um: 0.822 MHz at ss_hot and SIGNOFF PASS.

## 30 Sizer's plot without an optimum at one point

With met4 and met5 offered, the sizer's tuning-range sweep for the R_tank plot stopped at f_max/f_min = 1.30, where scipy's line search ended without an optimum for the stack, and `make coil` failed after writing the coil. Such a point is now left out of the curve and named in the command's output, while the design point itself must still solve.

## 31 Saturation reader blind to the merged tail

The osc bench finds Mtail and the cascode by the nets on their diffusions. The merged extraction writes a symmetric device's diffusions in alphabetical order (`mid iref top` for the cascode), so the first reader, which took the first net as the drain, found no cascode there while the schematic passed. The reader now takes the two diffusion nets in either order, with a test on both forms.

## 32 Coil fault no longer caught on the stack

The planted coil fault wrote met4 for met5. On the met4 and met5 stack the same slip turns only one of the two parallel layers into met4, which raises the loss by about a third, and `phase_noise` still held at every corner (-111.4 dBc/Hz at worst, `signoff run signoff/ossra.toml`). Leaving the met5 resistors out instead raised the loss 2.6 times, and the model then did not settle at ss_cold and ss_hot, because the core's conductance barely exceeds the loss there, so the row was unmeasured rather than failed. The fault is now a slip of the length: each half of the coil's resistance written over the whole spiral, which doubles the loss and reads -106.2 dBc/Hz at ss_hot (`signoff sim` of noise at every corner on a patched copy).

## 33 One toggling bit read as a missing divider

The first activity check synchronised a single flop that toggled on each clk_div edge, and flagged three reference edges in a row without a change. In the logic bench a channel at 2394 MHz ended with count_error while clk_div ran (`python3 benches/logic.py`, case wait_sel_0). There clk_div ran within 0.5% of clk_ref, and the fractional-N divider's alternation of N and N + 1 put two edges in one reference period and none in the next, so the toggle read the same for three edges. The toggle became a two-bit Gray count, whose synchronised value changes in any period with one or two edges. A running divider under 2 reference periods then leaves at most one edge without a change.

## 34 Cal bench's reset without an edge

With the activity count, every channel of the cal bench at tt ended with count_error in the first window (`signoff sim signoff/ossra.toml cal --corner tt`). The testbench held rst_n low from time zero by its declaration, so Icarus saw no falling edge, and since clk_div only starts after reset in that testbench, the clk_div side's flops were never reset and the Gray count stayed unknown. The testbench and the transistor run's wrapper now drive rst_n low from unknown at 1 ps. In silicon the flops' resets are level sensitive, and the logic bench's reset test, which starts from unknown, already passed.

## 35 Drawn two-stage buffer off duty at ss_cold

The first drawn buffer kept the schematic's two stages (2/4 um, then 6/12 um) and read a duty cycle of 37.6% at ss_cold on its extraction, against 40 to 60%, with the outputs reaching only 72% of vdd (`signoff sim` of the buffer bench on a configuration with the drawn buffer). The schematic had read 46.3%. At ss_cold the first gate sees about 0.3 V, so the first stage works as a linear amplifier, and with the wiring on mp its swing was too small to switch the second stage cleanly, so the duty cycle followed the difference between the two stages' trip points. Routing mp shorter moved it only from 34.9% to 37.6%. A first stage of 3/6 um alone gave 46.5% with the outputs at 91.5% of vdd. The buffer now has three stages a side: 3/6 um, the same device again, which trips where the first stage sits, and 6/12 um at the output. On its extraction the duty cycle reads 47.3 to 52.3% over the five corners.

## 36 Flat extraction's diffusion areas

The model's first reading of the assembly's wiring summed the capacitors on each net of the flat extraction less those of the leaves, 48.7 fF on tp. An AC run of the flat core against the same core built from its leaves read 66.0 fF (`python3 -m ossra.capcheck --wiring`, tt). The capacitors agree with the AC run on top, outp and outn, and the difference on tp and tn lies in the devices: the flat extraction gives the varactor's devices 29 um2 of diffusion on tp and tn, where the varactor's own extraction gives 15 um2, and it also doubles the tail's diffusion on top. The whole-circuit benches run on the flat extraction, so the model takes the assembly's load from the AC run, at its own corner, to agree with them. The capacitors' share alone is printed beside it.

## 37 Assembly's wiring lowered the frequency

The first assembly ran the tank rails on met5 from the coil pins down past the pair, varactor and bank to the buffer at the bottom, about 330 um. The rails' fringe to vss added 48.8 fF to tp and to tn, and with the flat extraction's diffusion (note 36) and the three-stage buffer code 4 at 0.9 V fell from 2447.2 to 2391.0 MHz at tt (`signoff sim signoff/ossra.toml osc --corner tt`), under the 2400 MHz of function_typical. The rails now end at the top of the bank, and the buffer takes its inputs from the foot of the bank's own met4 rails, which cut the rails' capacitors to 28.6 fF a node and put code 4 at 2407.0 MHz. The sizer's fixed load was then refitted from 0.80 to 0.83 pF a side, which gave a coil of 5.782 nH in place of 5.961 nH (6.006 nH before the underpass's term was added).
