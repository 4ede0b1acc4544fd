# Ossra

Ossra is a 2.4 GHz LC VCO hard IP on SKY130 for an industrial wireless sensor-node chip. It covers the 2400 to 2483.5 MHz ISM band with a 3-bit band code and a 0.3 to 1.5 V control voltage, runs from a 1.71 to 1.89 V supply that it shares with logic, and is built from the kit's devices and simulated in ngspice. The core is a complementary cross-coupled pair with inversion-mode nfet varactors, a binary MIM band bank and a long-channel PMOS tail mirror with a 1 MHz gate filter. A differential inverter buffer drives the divider input. The tank coil is sized by the project's own geometric-programming sizer from the square-spiral model of *Optimization of Inductor Circuits via Geometric Programming* and enters the circuit as a lumped pi-model.

## 1 Block diagram

```
 vdd ──┬──────────────────────────────────────────────────────┐
       │ vco_tail                                              │
 iref ─┴─ Mref ── R (high_po) ──┬── gate of Mtail (15 units)   │
  (bench sink, 100 uA)     C (MIM) to vdd                      │
                                 Mtail drain = top             │
                                    │                          │
                  vco_pair     PMOS pair (n-well on top)   vco_buffer
              tp ───────────────────┼────────────── tn ──────► outp, outn
              │  coil     vco_varactor      vco_bank │         (20 fF each)
              │  (sizer)  (gates on vctrl)  (b2 b1 b0)
                               NMOS pair
                                    │
                          footer (en) to vss
```

## 2 Results

All figures below come from the schematic, with estimated wire loads and no layout, through `signoff sim signoff/ossra.toml BENCH --corner CORNER` at the five corners (tt 1.80 V 27 C, ss_cold and ss_hot 1.71 V, ff_cold and ff_hot 1.89 V, at -40 C and 105 C). The worst corner is named. The model and noise benches are not built yet, so no figure here comes from the model.

| Row                                   | Limit                    | Result                           | Bench and corner            | Source    |
|---------------------------------------|--------------------------|----------------------------------|-----------------------------|-----------|
| Frequency, code 4, 0.9 V              | 2400 to 2483.5 MHz at tt | 2439.5 MHz                       | osc, tt                     | schematic |
| Frequency, code 4, 0.9 V, all corners | 2200 to 2700 MHz         | 2400.6 to 2441.6 MHz             | osc, ss_hot and ff_cold     | schematic |
| Lowest frequency, all codes           | at most 2400 MHz         | 2295.5 MHz                       | bands, ff_cold              | schematic |
| Highest frequency, all codes          | at least 2483.5 MHz      | 2611.7 MHz                       | bands, ff_hot               | schematic |
| Overlap of adjacent codes             | at least 1 MHz           | 22.6 MHz                         | bands, ss_cold              | schematic |
| Overlap of codes 3 and 4, mismatch    | at least 1 MHz           | 40.4 MHz, worst of 10 samples    | msb, tt                     | schematic |
| Start-up to 90% of the swing          | at most 1000 ns          | 6.5 ns                           | osc, ss_cold                | schematic |
| Buffer output, peak differential      | at least 400 mV          | 629 mV                           | osc, ss_hot                 | schematic |
| Pushing, code 4, 0.9 V                | at most 20 MHz/V         | 18.5 MHz/V                       | pushing, ss_cold            | schematic |
| Pushing, stretch                      | at most 8 MHz/V          | 18.5 MHz/V, missed               | pushing, ss_cold            | schematic |
| Supply current                        | at most 7 mA at tt       | 2.09 mA                          | osc, tt                     | schematic |
| Phase noise at 1 MHz                  | at most -110 dBc/Hz      | not built                        |                             | model     |
| Model against transistors             | within 0.5%              | not built                        |                             | model     |

The project's own rows hold the tail's V_SD while oscillating (at least 150 mV, worst 313 mV at ss_cold), the tail gate's settling in each measured window (at most 1 mV, worst 0.32 mV in pushing at ss_cold), the tail filter's corner (0.8 to 1.25 MHz, 0.85 to 1.17 MHz measured), the varactor's range (at least 67 fF, worst 76 fF at ss_cold), the 2f0 ripple on vctrl (at most 10 mV, worst 3.3 mV at ff_cold), the bank's plate bias and on-state Q, and the coil's self-resonance.

## 3 Running it

Two commands do the whole set-up on a fresh machine of the project's kind (ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the path). The first draws and extracts the four core blocks, then runs the main job, the whole circuit at the typical corner, and prints its frequency, swing, supply current and start-up time. The second runs the tests. It draws the core blocks, extracts them with Magic through `signoff extract`, merges each device's fingers and checks that tp, tn and the tail gate keep Magic's capacitance within 1 fF. It then regenerates the coil and compares it with the committed one, runs pytest, and runs `signoff run` on each configuration in `signoff/`, printing each bench's wall time.

```
make osc
make check
```

`.ci/run` installs the system packages, calls `make check` and prints the run's wall and CPU time. `make crossings` runs the corner crossings, which CI does not run.

## 4 Ports

The top subcircuit `ossra_vco` in `circuit/ossra_vco.sp` has these ports, in this order.

| Port       | Direction       | Range                  | Function                                                        |
|------------|-----------------|------------------------|-----------------------------------------------------------------|
| vdd        | supply          | 1.71 to 1.89 V         | shared with digital logic                                       |
| vss        | supply          | 0 V                    | ground and substrate                                            |
| en         | input           | 0 or vdd               | high runs the core; low opens the footer, bias stays settled    |
| b0, b1, b2 | input           | 0 or vdd               | band code, b2 the most significant; a set bit lowers frequency  |
| vctrl      | input           | 0.3 to 1.5 V           | varactor gates; frequency falls as vctrl rises; 9.9 pF to vss   |
| iref       | current output  | 100 uA, sunk outside   | reference current drawn out of the IP; flows also in standby    |
| outp, outn | output          | 0 to vdd               | buffered differential output                                    |

## 5 Tools

The project needs these tools.

| Tool          | Use                                                                    |
|---------------|------------------------------------------------------------------------|
| signoff       | the project's sign-off; its last line is the verdict                   |
| ngspice 45    | every simulation                                                       |
| Magic 8.3     | layout of the four core blocks from the kit's device generators        |
| netgen 1.5    | layout against schematic, through `signoff`                            |
| KLayout 0.30  | the kit's DRC deck, through `signoff`                                  |
| SKY130 PDK    | device models, generators and rules, under `$PDK_ROOT/sky130A`         |
| Python 3.11   | sizer, benches and tests, with numpy, scipy, matplotlib and pytest     |
| make, patch   | the two commands above, and the planted faults                         |

Only SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is on the pending list `signoff/pending`, which holds every missed row with its figure and every part not built yet.

## 6 Files

| Path                 | Contents                                                               |
|----------------------|------------------------------------------------------------------------|
| `circuit/`           | one hand-written subcircuit a block, the generated coil, the top level |
| `layout/`            | one Magic script a drawn block (pair, varactor, bank, tail)            |
| `benches/`           | block decks and the whole-circuit command benches                      |
| `ossra/`             | coil sizer, frequency meter, pushing extractor, whole-circuit runs, finger merge and its capacitance check |
| `ossra/tank.toml`    | the sizer's inputs                                                     |
| `signoff/`           | sign-off configurations (the VCO and each drawn block), the locked limits' copy and the pending list |
| `sweeps/`            | the corner crossings, run by `make crossings` outside CI               |
| `tests/`             | pytest cases, their input files and the planted faults                 |
| `doc/`               | design review, design failures, attempts on rows and plots             |
