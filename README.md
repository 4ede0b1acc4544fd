# Ossra

Ossra is a 2.4 GHz LC VCO hard IP on SKY130 for an industrial wireless sensor-node chip. It covers the 2400 to 2483.5 MHz ISM band with a 3-bit band code and a 0.3 to 1.5 V control voltage, runs from a 1.71 to 1.89 V supply that it shares with logic, and is built from the kit's devices and simulated in ngspice. The core is a complementary cross-coupled pair with inversion-mode nfet varactors, a binary MIM band bank and a long-channel PMOS tail mirror with a cascode on its drain and a 1 MHz gate filter. The cascode holds the mirror's V_SD fixed under the shared supply, so with an ideal sink on iref neither a static supply change nor a supply step reaches the tail current. A differential inverter buffer drives the divider input. The tank coil is sized by the project's own geometric-programming sizer from the square-spiral model of *Optimization of Inductor Circuits via Geometric Programming* and enters the circuit as a lumped pi-model. The sizer chose the spiral on met4 joined under met5 over met5 alone, for its higher R_tank.

A digital band-select calibration, `ossra_cal`, brings the band up on its own. It is synthesisable SystemVerilog, routed through the kit's stock OpenROAD flow, and runs from the PLL's reference clock and divider output. While it searches, `vco_hold` ties vctrl to 0.62 of vdd through a resistor divider, and the logic counts the divider's edges against the reference in windows of 128 and then 512 reference periods, so that it keeps the code nearest the channel. A count that cannot be trusted, from a divider that went missing or two long counts that do not bracket the channel, ends the calibration with `count_error` and the band on its last calibrated code. At 32 MHz a calibration takes at most 50.6 us with the shortest hold wait, and `wait_sel` lengthens the wait before the long windows for faster references and larger loop filters.

## 1 Block diagram

```
 vdd ──┬──────────────────────────────────────────────────────┐
       │ vco_tail                                              │
       Mref ─ bias ─ R (high_po) ──┬── gate of Mtail (13 units)│
        │                     C (MIM) to vdd                   │
 iref ─ R (high_po): cascode gates, 120 mV under bias          │
  (100 uA sunk outside)   Mtail ── mid ── cascode (13) = top   │
                                    │                          │
                  vco_pair     PMOS pair (n-well on top)   vco_buffer
              tp ───────────────────┼────────────── tn ──────► outp, outn
              │  coil     vco_varactor      vco_bank │         (20 fF each)
              │  (sizer)  (gates on vctrl)  (b2 b1 b0)
                               NMOS pair
                                    │
                          footer (en) to vss

 vctrl ◄── vco_hold (res_high_po divider, 0.62 vdd while hold is high)
              ▲ hold
 clk_ref, clk_div ──► ossra_cal ──► b2 b1 b0, hold, busy, done, out_of_range, count_error
 start, manual, band_in ──┘         (synthesisable SystemVerilog, sky130_fd_sc_hd)
```

## 2 Results

The figures below come from `signoff run signoff/ossra.toml` at the five corners (tt 1.80 V 27 C, ss_cold and ss_hot 1.71 V, ff_cold and ff_hot 1.89 V, at -40 C and 105 C), and the worst corner is named. The whole-circuit benches run on the flat extraction of the assembled macro `ossra_core`, every block drawn in Magic and wired, with the coil's lumped model outside it. The block rows run on each block's own extraction. The model and noise benches take their parameters from block runs on those extractions, with the assembly's wiring from an AC run of the flat extraction, and the phase noise is an estimate from Leeson's form with the core's `.noise` at bias. signoff's own table reads "met on the schematic" for the whole-circuit rows, because the coil has no layout and enters those runs as a model. The Source column below names the drawn part that the figure stands on. `signoff run signoff/ossra.toml` ends SIGNOFF PASS. The datasheet, `doc/datasheet.md`, gives every figure at every corner with its source.

| Row                                   | Limit                    | Result                           | Bench and corner            | Source    |
|---------------------------------------|--------------------------|----------------------------------|-----------------------------|-----------|
| Frequency, code 4, 0.9 V              | 2400 to 2483.5 MHz at tt | 2446.5 MHz                       | osc, tt                     | extracted |
| Frequency, code 4, 0.9 V, all corners | 2200 to 2700 MHz         | 2401.4 to 2464.6 MHz             | osc, ss_hot and ff_cold     | extracted |
| Lowest frequency, all codes           | at most 2400 MHz         | 2337.3 MHz                       | bands, ff_cold              | extracted |
| Highest frequency, all codes          | at least 2483.5 MHz      | 2587.9 MHz                       | bands, ff_hot               | extracted |
| Overlap of adjacent codes             | at least 1 MHz           | 28.3 MHz                         | bands, ss_cold              | extracted |
| Overlap of codes 3 and 4, mismatch    | at least 1 MHz           | 44.1 MHz, worst of 10 samples    | msb, tt                     | extracted |
| Start-up to 90% of the swing          | at most 1000 ns          | 5.42 ns                          | osc, ss_cold                | extracted |
| Buffer output, peak differential      | at least 400 mV          | 1826 mV                          | osc, ss_hot                 | extracted |
| Pushing, code 4, 0.9 V                | at most 20 MHz/V         | 6.0 MHz/V                        | pushing, ss_hot             | extracted |
| Pushing, stretch                      | at most 8 MHz/V          | 6.0 MHz/V, met                   | pushing, ss_hot             | extracted |
| Supply current                        | at most 7 mA at tt       | 2.26 mA                          | osc, tt                     | extracted |
| Phase noise at 1 MHz, estimate        | at most -110 dBc/Hz      | -113.4 dBc/Hz                    | noise, ss_hot               | model     |
| Phase noise, stretch                  | at most -117 dBc/Hz      | -113.4 dBc/Hz, missed            | noise, ss_hot               | model     |
| Model against transistors, 8 codes    | within 0.5% at tt        | 0.101%                           | model, tt                   | model     |
| Calibration, 2400 to 2483 MHz         | no wrong code            | 0 failures at every corner       | cal, every corner           | model, RTL |
| Calibration logic, directed cases     | no failure               | 0 failures, 2128 checks          | logic                       | RTL       |
| Calibration logic, outputs from reset | no x or z                | 0                                | logic                       | RTL       |
| Calibration logic, routing            | no violation             | 0                                | flow                        | routed    |
| Calibration logic, slack at slow      | at least 0 ns            | 0.362 ns                         | flow                        | routed    |
| Calibration logic, slack at fast      | at least 0 ns            | 0.099 ns                         | flow                        | routed    |

The project's own rows are met at every corner, on the same runs:

| Row                                          | Limit               | Worst                      |
|----------------------------------------------|---------------------|----------------------------|
| Tail stack V_SD while oscillating            | at least 150 mV     | 371 mV, ss_cold            |
| Mtail's V_SD over its V_dsat, over the cycle | at least 25 mV      | 78 mV, ff_cold             |
| Cascode's V_SD over its V_dsat, over the cycle | at least 25 mV    | 118 mV, ss_cold            |
| Tail gate against Mref's, measured windows   | at most 1 mV        | 0.31 mV, step at ss_cold   |
| Tail filter corner, tail alone               | 0.8 to 1.25 MHz     | 0.82 MHz, ss_hot           |
| Varactor range, varactor alone               | at least 67 fF      | 75.9 fF, ss_cold           |
| 2f0 ripple on vctrl                          | at most 10 mV       | 2.7 mV, ff_cold            |
| Bank off-plate bias, on plate, on-state Q    | -300 mV, 100 mV, 15 | 337 mV, 34.8 mV, 21.0      |
| Coil self-resonance                          | at least 7.33 GHz   | 9.24 GHz                   |
| Buffer outputs, low and high level           | under 10%, over 90% of vdd | -1.5% and 103.5%, ff_hot |
| Buffer duty cycle                            | 40 to 60%           | 46.9%, ss_cold             |
| Buffer outputs settled after enable          | at most 1000 ns     | 15 ns, ss_hot              |
| Buffer's current with en low                 | at most 40 uA       | 28.2 uA, ff_cold           |
| Buffer alone, swing and duty cycle           | 400 mV, 40 to 60%   | 1822 mV, ss_hot, and 52.3%, ss_cold |
| Pair's conductance against the coil's, ss_cold | at least 2.5      | 5.4                        |
| Supply step, 20 to 60 ns after (stretch)     | at most 20 MHz/V    | 10.8 MHz/V, ss_cold, met   |
| Calibration margin, least reach left         | at least 5 MHz      | 11.8 MHz, ff_cold          |
| Calibration time at 32 MHz, wait_sel 0       | at most 60 us       | 50.38 us                   |
| Hold settled within 5 mV, bench's loop filter | at most 13 us       | 12.58 us, ss_hot           |
| Assembled core's tank swing from rest        | at least 600 mV     | 1063 mV, ss_hot            |
| Hold level                                   | 61.5 to 62.5% of vdd | 61.94 to 62.07%           |
| Hold divider current                         | at most 200 uA      | 198.8 uA, ff_cold          |
| vctrl leakage with hold low                  | at most 1 nA        | 0.36 nA, ff_hot            |

The buffer draws 19 to 28 uA with en low, and the whole IP 216 to 319 uA, most of it Mref's 100 uA and the set band bits' bias resistors (osc, standby operating point). Each drawn block's configuration (`signoff/vco_pair.toml`, `vco_varactor.toml`, `vco_bank.toml`, `vco_tail.toml`, `vco_buffer.toml`, `vco_hold.toml`) and the assembly's (`signoff/ossra_core.toml`, with its LEF) end SIGNOFF PASS with zero DRC errors, an LVS match and their rows at every corner. The assembled macro takes 184.5 by 374.7 um (0.069 mm2) against 0.033 mm2 for its six blocks, and ossra_cal 175.3 by 175.3 um with 880 cells in 8089 um2 of sky130_fd_sc_hd (flow). Outside CI, `make cal-transistors CHANNEL=2457` ran the hardened ossra_cal through ngspice's d_cosim on the extracted blocks and vco_hold at tt with scaled clocks, before the macro was assembled. It ended on code 3 with no count_error, the cal bench's code, in 1610.5 reference periods, with band changes settled within 6.1 ns (datasheet section 5.7). The 2420 MHz channel was run only on the earlier logic, before the tail's cascode and the met4 and met5 coil. `doc/design_review.rst` has the review's cases, the layout and its run time, and the corner crossings.

The IP ships as one hard macro, `ossra_core`, with the coil outside it. The table gives each part's views and where each comes from. Extracted netlists, GDS, LEF and Liberty are written into `build/` by the commands of section 3 and are not committed.

| Part          | Schematic or RTL            | Layout                   | Extracted                          | Model or abstract                         |
|---------------|-----------------------------|--------------------------|------------------------------------|-------------------------------------------|
| vco_pair      | `circuit/vco_pair.sp`       | `layout/vco_pair.tcl`    | own configuration, merged netlist  | block run in the first-harmonic model     |
| vco_varactor  | `circuit/vco_varactor.sp`   | `layout/vco_varactor.tcl`| own configuration, merged netlist  | block run in the model                    |
| vco_bank      | `circuit/vco_bank.sp`       | `layout/vco_bank.tcl`    | own configuration, merged netlist  | block run in the model                    |
| vco_tail      | `circuit/vco_tail.sp`       | `layout/vco_tail.tcl`    | own configuration, merged netlist  | block run in the model                    |
| vco_buffer    | `circuit/vco_buffer.sp`     | `layout/vco_buffer.tcl`  | own configuration, merged netlist  | block run in the model                    |
| vco_hold      | `circuit/vco_hold.sp`       | `layout/vco_hold.tcl`    | own configuration, merged netlist  | hold level in the cal bench               |
| ossra_core    | `circuit/ossra_core.sp`     | `layout/ossra_core.tcl`  | flat, for the whole-circuit benches | LEF from Magic; wiring in the model       |
| coil          | `circuit/coil.sp`, generated | not drawn               | none                               | the sizer's pi-model                      |

The calibration logic has its views from the kit's stock flow, each checked by the flow bench.

| Part      | RTL    | Gates                   | GDS                     | LEF                         | Liberty                                   |
|-----------|--------|-------------------------|-------------------------|-----------------------------|-------------------------------------------|
| ossra_cal | `rtl/` | Yosys netlist, `make flow` | `6_final.gds`, `make flow` | `ossra_cal.lef`, `make flow` | `ossra_cal_slow.lib` and `ossra_cal_fast.lib`, `make flow` |

## 3 Running it

Two commands do the whole set-up on a fresh machine of the project's kind (ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the path). The first draws the six core blocks and assembles them into `ossra_core`, extracts them, then runs the main job, the whole circuit at the typical corner, and prints its frequency, swing, supply current and start-up time. The second runs the tests. It draws the blocks and the assembly, extracts them with Magic through `signoff extract`, merges each device's fingers and checks that tp, tn, the tail gate, the reference gate, the cascode's source and vctrl keep Magic's capacitance within 1 fF, and that the model's reading of the assembly's wiring agrees with the blocks' own runs within 1 fF. It then regenerates the coil and compares it with the committed one, runs pytest, and runs `signoff run` on each configuration in `signoff/`, printing each bench's wall time.

```
make osc
make check
```

`.ci/run` installs the system packages, calls `make check` and prints the run's wall and CPU time. `signoff run signoff/ossra.toml` also runs the calibration logic's bench in Icarus, the cal bench on the model and `make flow`, which takes ossra_cal through the kit's stock OpenROAD flow into `build/flow` and writes its LEF and its slow and fast Liberty there. `make layout` writes the macro's GDS and LEF into `build/layout`. Outside CI, `make crossings` runs the corner crossings, `make hold-level` the calibration margin against the hold level's share of vdd, and `make cal-transistors` a calibration through ngspice's d_cosim on the extracted core (both channels, or one with `CHANNEL=MHZ`), and `make plots` and `make layout-pictures` remake the datasheet's plots from the last `signoff run signoff/ossra.toml`.

## 4 Ports

The top subcircuit `ossra_vco` in `circuit/ossra_vco.sp` has these ports, in this order.

| Port       | Direction       | Range                  | Function                                                        |
|------------|-----------------|------------------------|-----------------------------------------------------------------|
| vdd        | supply          | 1.71 to 1.89 V         | shared with digital logic                                       |
| vss        | supply          | 0 V                    | ground and substrate                                            |
| en         | input           | 0 or vdd               | high runs the core; low opens the footer, bias stays settled    |
| hold       | input           | 0 or vdd               | high ties vctrl to 0.62 of vdd through vco_hold; low releases it |
| b0, b1, b2 | input           | 0 or vdd               | band code, b2 the most significant; a set bit lowers frequency  |
| vctrl      | input           | 0.3 to 1.5 V           | varactor gates; frequency falls as vctrl rises; 9.9 pF to vss   |
| iref       | current output  | 100 uA, sunk outside   | reference current drawn out of the IP; flows also in standby; the pin is the cascode gates and follows vdd, 0.38 V above vss at ss_cold and 0.60 V at tt (extracted, tail bench); the sink must stay saturated down to 0.38 V and have an output resistance of at least 135 kOhm (datasheet, sections 2 and 4.4) |
| outp, outn | output          | 0 to vdd               | buffered differential output                                    |

The calibration logic `ossra_cal` in `rtl/ossra_cal.sv` has these ports. The datasheet (section 5) gives its operation and timing in full.

| Port          | Direction | Function                                                                  |
|---------------|-----------|---------------------------------------------------------------------------|
| clk_ref       | input     | reference clock, 16 to 40 MHz                                             |
| clk_div       | input     | the PLL divider's output, within 15% of clk_ref during a calibration      |
| rst_n         | input     | reset, low active                                                         |
| start         | input     | a rising edge starts a calibration; ignored while busy                    |
| manual, band_in[2:0] | input | manual high: band follows band_in and no calibration runs           |
| wait_sel[1:0] | input     | hold wait before the long windows, 416 clk_ref periods times 1, 2, 4 or 8 |
| band[2:0]     | output    | to b2, b1 and b0                                                          |
| hold          | output    | to hold                                                                   |
| busy, done    | output    | busy from start to the end, done from the end to the next start           |
| out_of_range  | output    | with done, the channel lies beyond code 0 or code 7                       |
| count_error   | output    | with done, a count could not be trusted and no code was found; band holds the last calibrated code |

Each setting of wait_sel has its own longest calibration, which the logic bench holds it to (RTL, `python3 benches/logic.py`). The calibration_time row runs at wait_sel 0.

| wait_sel | Wait before the long windows (periods) | Longest calibration (periods) | At 16 MHz (us) | At 32 MHz (us) | At 40 MHz (us) |
|----------|-----------------------------------------|-------------------------------|----------------|----------------|----------------|
| 0        | 416                                     | 1620                          | 101.2          | 50.6           | 40.5           |
| 1        | 832                                     | 1890                          | 118.1          | 59.1           | 47.2           |
| 2        | 1664                                    | 2720                          | 170.0          | 85.0           | 68.0           |
| 3        | 3328                                    | 4390                          | 274.4          | 137.2          | 109.8          |

A gap in clk_div of 5 reference periods or more inside a counting window always ends the calibration with count_error. A shorter gap can go unseen, and it lowers that window's count by the edges it swallowed, at most 4 with clk_div at the reference frequency and 5 with clk_div 15% fast.

## 5 Tools

The project needs these tools.

| Tool          | Use                                                                    |
|---------------|------------------------------------------------------------------------|
| signoff       | the project's sign-off; its last line is the verdict                   |
| ngspice 45    | every simulation                                                       |
| Magic 8.3     | layout of the six core blocks from the kit's device generators, the assembly and its LEF |
| netgen 1.5    | layout against schematic, through `signoff`                            |
| KLayout 0.30  | the kit's DRC deck, through `signoff`                                  |
| SKY130 PDK    | device models, generators and rules, under `$PDK_ROOT/sky130A`         |
| Python 3.11   | sizer, model, benches and tests, with numpy, scipy, matplotlib and pytest |
| KLayout Python | the layout pictures, through `$PYTHON_EXE` (a Python with the `klayout` module) |
| Icarus 13     | the calibration logic's benches and the cal bench (`iverilog -g2012`)  |
| Yosys, OpenROAD | ossra_cal through the kit's stock flow under `$FLOW_HOME`            |
| make, patch   | the two commands above, and the planted faults                         |

Only SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is on the pending list `signoff/pending`, which holds every missed row with its figure and every part not built yet. Every row of the specification is built and met but the stretch row for phase noise, missed at ss_hot and ff_hot with -113.4 dBc/Hz at best, which signoff reports without gating, and the list is empty.

## 6 Files

| Path                 | Contents                                                               |
|----------------------|------------------------------------------------------------------------|
| `circuit/`           | one hand-written subcircuit a block, the generated coil, the top level |
| `rtl/`               | ossra_cal, one SystemVerilog module a file                             |
| `flow/`              | ossra_cal's flow settings, constraints and script                      |
| `layout/`            | one Magic script a drawn block (pair, varactor, bank, tail, buffer, hold) and the assembly |
| `benches/`           | block decks, the whole-circuit command benches, and the logic, cal and flow benches with their SystemVerilog testbenches |
| `ossra/`             | coil sizer, first-harmonic model, core noise and Leeson's estimate, frequency meter, pushing extractor, whole-circuit runs, finger merge and its capacitance check, the cal bench's judge, the flow's report reader and the Icarus compile of ossra_cal with a testbench |
| `ossra/tank.toml`    | the sizer's inputs                                                     |
| `signoff/`           | sign-off configurations (the VCO, the assembled macro and each drawn block), the locked limits' copy and the pending list |
| `sweeps/`            | the corner crossings, the hold-level sweep and the transistor calibration, outside CI |
| `tests/`             | pytest cases, their input files and the planted faults                 |
| `doc/`               | datasheet, design review, design failures, attempts on rows, and the plots with their scripts |
