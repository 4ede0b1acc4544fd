<!-- ----------------------------------------------------------------------
     datasheet.md    Ossra 2.4 GHz LC VCO datasheet
     ---------------------------------------------------------------------- -->

# Ossra 2.4 GHz LC VCO

## 1 Description

Ossra is an LC voltage-controlled oscillator for the 2400 to 2483.5 MHz ISM band, built on SKY130 for a wireless sensor-node chip whose supply it shares with logic. A complementary cross-coupled pair drives a tank made of a square spiral on met4 joined under met5, inversion-mode nfet varactors on the control voltage and a 3-bit binary MIM band bank. A long-channel PMOS mirror with a cascode on its drain feeds the pair, with a 1 MHz filter on the mirror's gate, and a three-stage inverter buffer, AC-coupled to the tank, drives the divider input. Every block but the coil is drawn and assembled into one hard macro, `ossra_core` (section 7). The coil's geometry comes from the project's geometric-programming sizer (*Optimization of Inductor Circuits via Geometric Programming*, sections 3 to 7) and enters the circuit as a lumped pi-model. A digital band-select calibration, `ossra_cal`, picks the band code for a channel while `vco_hold` ties vctrl to 0.62 of vdd (section 5).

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
 clk_ref, clk_div ──► ossra_cal ──► b2 b1 b0, hold, busy, done, out_of_range
 start, manual, band_in ──┘         (synthesisable SystemVerilog, sky130_fd_sc_hd)
```

All figures are untrimmed. The band code is the only selection, and no other setting is adjusted per corner or per part. Each figure carries one of three source tags:

- **extracted**: the whole circuit on the assembled macro's flat extraction, with the wiring between blocks, or a block on its own extraction. Magic extracts capacitance only. The coil is the sizer's lumped model, with an estimate of 15 fF a side for its leads.
- **schematic**: the coil model alone.
- **model**: the first-harmonic model of `ossra/model.py`, whose parameters come from block runs on the blocks' own extractions at the same corner, with the assembly's wiring from an AC run of the flat extraction against the same core built from its blocks.
- **RTL** and **routed**: ossra_cal in Icarus, and ossra_cal after the kit's stock OpenROAD flow, timed in OpenSTA on the flow's own extraction.

signoff's report reads "met on the schematic" for every whole-circuit row, because the coil is not drawn and enters those runs as a model. The tag **extracted** names the drawn macro that those figures stand on.

The phase noise is an estimate. It uses Leeson's form with the tank's Q and the active core's short-circuit noise current from an ngspice `.noise` run at the DC operating point. It is not a periodic noise analysis, so it leaves out the cyclostationary shaping of the devices' noise and the upconversion of flicker noise.

Unless a table says otherwise, its figures come from `signoff run signoff/ossra.toml`, from the bench named in the table, at each of the five corners of section 3.

## 2 Ports

The top subcircuit `ossra_vco` in `circuit/ossra_vco.sp` has the ports below, in this order.

| Port       | Direction      | Range                | Function                                                       |
|------------|----------------|----------------------|----------------------------------------------------------------|
| vdd        | supply         | 1.71 to 1.89 V       | shared with digital logic                                      |
| vss        | supply         | 0 V                  | ground and substrate                                           |
| en         | input          | 0 or vdd             | high runs the core; low opens the footer, bias stays settled   |
| hold       | input          | 0 or vdd             | high ties vctrl to 0.62 of vdd through vco_hold; low releases it; the PLL's charge pump must be off while it is high |
| b0, b1, b2 | input          | 0 or vdd             | band code, b2 the most significant; a set bit lowers frequency |
| vctrl      | input          | 0.3 to 1.5 V         | varactor gates; frequency falls as vctrl rises; 9.9 pF to vss; vco_hold's tap sits on it |
| iref       | current output | 100 uA, sunk outside | reference current drawn out of the IP; flows also in standby; the pin is the cascode gates, Mref's V_SG and the cascode bias under vdd, so it follows vdd: 0.60 (tt), 0.38 (ss_cold), 0.60 (ss_hot), 0.61 (ff_cold) and 0.84 V (ff_hot) above vss (extracted, tail bench); the sink must stay saturated down to 0.38 V and have an output resistance of at least 135 kOhm (section 4.4) |
| outp, outn | output         | 0 to vdd             | buffered differential output                                   |

## 3 Operating conditions

The IP is specified over the conditions below.

| Quantity                     | Range or value                                                    |
|------------------------------|-------------------------------------------------------------------|
| Supply vdd                   | 1.71 to 1.89 V                                                    |
| Junction temperature         | -40 to 105 C                                                      |
| Control voltage vctrl        | 0.3 to 1.5 V, driven through 1 kOhm in every bench                |
| Band code b2 b1 b0           | 0 to 7, static logic levels, driven through 1 kOhm                |
| Reference current            | 100 uA drawn out of iref                                          |
| Load                         | 20 fF on each of outp and outn (divider input)                    |

Every figure is taken at the five corners below. Slow corners take the kit's high resistor and capacitor corners, fast ones the low.

| Corner  | Process | vdd    | Temperature | Resistors, capacitors |
|---------|---------|--------|-------------|-----------------------|
| tt      | tt      | 1.80 V | 27 C        | typical               |
| ss_cold | ss      | 1.71 V | -40 C       | high                  |
| ss_hot  | ss      | 1.71 V | 105 C       | high                  |
| ff_cold | ff      | 1.89 V | -40 C       | low                   |
| ff_hot  | ff      | 1.89 V | 105 C       | low                   |

## 4 Electrical characteristics

### 4.1 Frequency and band coverage

The table gives the frequency at code 4 and 0.9 V and the reach of all eight codes over the whole control range (extracted, benches osc and bands). The specification asks for 2400 to 2483.5 MHz at code 4 and 0.9 V at tt, and for every code's range to reach past the band with adjacent codes overlapping by at least 1 MHz at every corner.

| Figure                                   | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                      | Source, bench |
|------------------------------------------|--------|---------|--------|---------|--------|----------------------------|---------------|
| Frequency, code 4, 0.9 V (MHz)           | 2446.5 | 2439.8  | 2401.4 | 2464.6  | 2435.5 | 2400 to 2483.5 at tt       | extracted, osc |
| Lowest frequency, code 7, 1.5 V (MHz)    | 2298.5 | 2277.7  | 2228.3 | 2337.3  | 2305.0 | at most 2400               | extracted, bands |
| Highest frequency, code 0, 0.3 V (MHz)   | 2621.4 | 2635.9  | 2607.8 | 2611.2  | 2587.9 | at least 2483.5            | extracted, bands |
| Least overlap of adjacent codes (MHz)    | 41.5   | 28.3    | 36.2   | 41.4    | 52.1   | at least 1                 | extracted, bands |
| 2f0 ripple on vctrl (mV)                 | 1.9    | 2.2     | 1.2    | 2.7     | 1.6    | at most 10 (own row)       | extracted, bands |
| Code 4 range, 1.5 to 0.3 V (MHz)         | 2391.9 to 2469.7 | 2386.7 to 2456.5 | 2341.7 to 2422.9 | 2415.4 to 2486.8 | 2381.7 to 2464.7 |  | extracted, bands |
| Mean tuning gain over 0.3 to 1.5 V, code 4 (MHz/V) | -64.9 | -58.1 | -67.7 | -59.6 | -69.1 |               | extracted, bands |
| Mean tuning gain, codes 7 to 0 (MHz/V)   | -59.6 to -73.3 | -52.7 to -67.0 | -60.6 to -78.8 | -55.5 to -66.2 | -64.2 to -76.7 | | extracted, bands |

Under mismatch, codes 3 and 4 overlap by 44.1 to 44.7 MHz in ten samples with fixed seeds at tt (extracted, `msb`, limit at least 1 MHz).

The model gives each code's tuning gain at 0.9 V and its range over 0.3 to 1.5 V at tt (model, `signoff sim signoff/ossra.toml model --corner tt`). The tuning gain is taken with the swing held at its 0.9 V value.

| Code | Frequency at 0.9 V (MHz) | Tuning gain (MHz/V) | Range over 0.3 to 1.5 V (MHz) | Differential swing (mV) |
|------|--------------------------|---------------------|-------------------------------|-------------------------|
| 0    | 2596.6                   | -96.3               | 2536.4 to 2624.2              | 1190                    |
| 1    | 2557.1                   | -93.3               | 2498.8 to 2584.0              | 1167                    |
| 2    | 2519.7                   | -90.7               | 2462.7 to 2545.3              | 1144                    |
| 3    | 2483.6                   | -88.2               | 2427.9 to 2508.1              | 1119                    |
| 4    | 2448.8                   | -85.8               | 2394.3 to 2472.4              | 1097                    |
| 5    | 2415.4                   | -83.4               | 2361.9 to 2437.8              | 1076                    |
| 6    | 2382.8                   | -81.3               | 2330.7 to 2404.5              | 1053                    |
| 7    | 2351.5                   | -79.2               | 2300.5 to 2372.3              | 1032                    |

![Frequency against vctrl for the eight codes at tt: model lines and extracted-transistor points](figures/tuning_tt.png)

The plot is made by `make plots` (`doc/figures/tuning.py`) from the typical-corner runs of `signoff run signoff/ossra.toml`. Its lines are the model at seven control voltages for each code, and its points are the whole extracted circuit from the bands bench (0.3 and 1.5 V) and the model bench (0.9 V). It was remade on the cascoded tail and the met4 and met5 coil, with the model carrying the tank's third harmonic (section 4.2).

### 4.2 Model against transistors

The model finds the frequency as the zero of Im Y across tp and tn, with the coil's whole pi-network, the underpass's capacitance on tn among it, each block's first-harmonic conductance and capacitance from its own run, and the routing loads. The routing loads are the coil leads' estimate of the top level and the wiring that the assembly adds on tp, tn, top, outp and outn. The wiring is the flat extraction's node capacitance less that of the same core built from its blocks, from one AC run near the oscillating point at the model's corner (45.6 fF on tp, 46.0 fF on tn, 12.7 fF on top and 2.2 to 2.3 fF on outp and outn at tt, `make extract`). The extraction's capacitors alone make 28.6 fF of it on tp, and the rest is the flat extraction's larger share of diffusion on the varactor's devices. Each block sits across one ideal drive of the tank's swing, with the common mode floating so that the blocks set it together. The drive carries the tank's third harmonic as well as the fundamental, because at the largest swing the third harmonic's reactive energy lowers the frequency by a few tenths of a percent. The swing is where the core's first-harmonic conductance cancels the tank's loss, found by iteration with the capacitances and the third harmonic. The bound min((4/pi) I_tail R_p, V(top)) is printed beside it and reads 874 to 1036 mV at tt, under the balance's 1032 to 1190 mV, because the core's first-harmonic current exceeds (4/pi) I_tail.

The table compares the model with the whole extracted circuit at the eight codes and 0.9 V at tt (`signoff sim signoff/ossra.toml model --corner tt`). The specification allows at most 0.5%.

| Code | Model (MHz) | Transistors (MHz) | Error   |
|------|-------------|-------------------|---------|
| 0    | 2596.575    | 2594.170          | +0.093% |
| 1    | 2557.117    | 2555.066          | +0.080% |
| 2    | 2519.651    | 2517.485          | +0.086% |
| 3    | 2483.607    | 2481.329          | +0.092% |
| 4    | 2448.837    | 2446.499          | +0.096% |
| 5    | 2415.392    | 2412.943          | +0.101% |
| 6    | 2382.833    | 2380.567          | +0.095% |
| 7    | 2351.477    | 2349.296          | +0.093% |

The largest error is 0.101% (model, `model_agreement`, tt). At every corner the cal bench prints the model's code 4 at 0.9 V, and the table sets it beside osc's (model from `signoff sim signoff/ossra.toml cal --corner CORNER`, transistors from the osc bench on the extracted core).

| Figure                               | tt     | ss_cold | ss_hot | ff_cold | ff_hot |
|--------------------------------------|--------|---------|--------|---------|--------|
| Model, code 4, 0.9 V (MHz)           | 2448.9 | 2441.4  | 2403.0 | 2468.3  | 2437.4 |
| Transistors, code 4, 0.9 V (MHz)     | 2446.5 | 2439.8  | 2401.4 | 2464.6  | 2435.5 |
| Error                                | +0.10% | +0.07%  | +0.07% | +0.15%  | +0.08% |

### 4.3 Swing, start-up and current

The table gives the tank and output levels while oscillating at code 4 and 0.9 V, the start-up from enable, and the supply current (extracted, osc). The buffer's outputs are read after the coupling network has settled.

| Figure                                         | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                        |
|------------------------------------------------|--------|---------|--------|---------|--------|------------------------------|
| Tank swing, peak differential (mV)             | 1068   | 1160    | 823    | 1281    | 961    |                              |
| Buffer output, peak differential (mV)          | 1928   | 1873    | 1826   | 2007    | 1982   | at least 400                 |
| Output low level, highest side (% of vdd)      | -2.4   | -4.4    | -2.2   | -1.8    | -1.5   | under 10 (own row)           |
| Output high level, lowest side (% of vdd)      | 104.9  | 106.4   | 104.6  | 104.7   | 103.5  | over 90 (own row)            |
| Duty cycle, side furthest from half (%)        | 48.3   | 46.9    | 49.1   | 47.4    | 49.5   | 40 to 60 (own row)           |
| Start-up, en to 90% of the swing (ns)          | 1.84   | 5.42    | 2.35   | 1.35    | 1.38   | at most 1000                 |
| Outputs settled after en (ns)                  | 10     | 10      | 15     | 10      | 10     | at most 1000 (own row)       |
| Supply current while oscillating (mA)          | 2.26   | 2.16    | 2.21   | 2.30    | 2.49   | at most 7 at tt              |
| Supply current with en low (uA)                | 260    | 216     | 239    | 291     | 319    |                              |
| Buffer's current with en low (uA)              | 22.9   | 20.4    | 18.8   | 28.2    | 27.0   | at most 40 (own row)         |
| Least V_SD of the tail stack over the cycle (mV) | 571  | 371     | 487    | 595     | 785    | at least 150 (own row)       |
| Least V_SD less V_dsat, Mtail (mV)             | 95     | 97      | 113    | 78      | 97     | at least 25 (own row)        |
| Least V_SD less V_dsat, cascode (mV)           | 294    | 118     | 161    | 362     | 477    | at least 25 (own row)        |

The supply current includes Mref's 100 uA. V_dsat is the device model's own figure (BSIM4 `vdsat`), read over the same cycles as V_SD, for the first Mtail unit and the first cascode unit of the extracted tail. With en low the buffer draws 19 to 28 uA, most of it 12 uA a side through its feedback resistors, and the rest is Mref and the set band bits' hold resistors. The start-up run raises en from rest with no initial condition, so the coil's underpass on tn is the only asymmetry that starts the tank (section 6).

Driven alone at 0.37 V a side, 5% under the smallest tank swing, the buffer gives at least 1822 mV peak differential and a duty cycle of 47.3 to 52.3% (extracted, bench `buffer`, on its own extraction). Its three stages a side are 3/6 um, 3/6 um and 6/12 um, so outp runs in antiphase with tp, and with en low both outputs sit high.

### 4.4 Supply sensitivity

The table gives the static pushing over 1.71 to 1.89 V and the response to a 50 mV supply step, both at code 4 and 0.9 V with an ideal 100 uA sink on iref (extracted, benches pushing and step), with the model's pushing at tt beside them.

| Figure                                               | tt   | ss_cold | ss_hot | ff_cold | ff_hot | Limit                         |
|------------------------------------------------------|------|---------|--------|---------|--------|-------------------------------|
| Pushing, largest of the two supply steps (MHz/V)     | 6.0  | 4.2     | 6.0    | 5.3     | 4.3    | at most 20; stretch 8         |
| Supply step, 20 to 60 ns after (MHz/V)               | 8.5  | 10.8    | 7.4    | 10.6    | 6.5    | stretch at most 20 (own row)  |
| Supply step, peak of the first 20 ns (MHz/V)         | 67   | 73      | 38     | 87      | 57     |                               |
| Tail alone, dI_tail/dvdd with top held (uA/V)        | 2.43 | 2.48    | 2.25   | 3.30    | 2.51   |                               |
| Model, df/dI_tail (MHz/mA)                           | -126 | -132    | -65    | -162    | -125   |                               |
| Model, pushing through the tail, their product (MHz/V) | -0.31 | -0.33 | -0.15  | -0.54   | -0.31  |                               |

The cascode on Mtail's drain holds Mtail's V_SD fixed under vdd, so with an ideal sink on iref neither the static supply nor a step reaches the tail current. The last three rows come from the noise bench (model, `signoff sim signoff/ossra.toml noise --corner CORNER`): the tail alone with top held at the model's mean of top at 1.71 and 1.89 V, and the model solved at reference currents of 90 and 110 uA. Before the cascode the tail alone moved by 59 to 70 uA/V and the product read -7.1 MHz/V at tt and -8.8 MHz/V at ss_cold. What the pushing bench reads beyond the product comes from the rest of the IP on the supply (the buffer, the footer's drive and the band bits), and has the same sign: at every corner the frequency falls as vdd rises in the pushing bench's three runs. The iref pin follows vdd (section 2), so a sink's output conductance turns a supply change into a change of reference current, which the mirror passes to the tail. Each uA/V of it adds about the mirror's ratio (12.25 to 12.48, the tail bench's tail current over 100 uA) times |df/dI_tail| to the pushing, 0.81 (ss_hot) to 1.98 MHz/V (ff_cold), and at ff_cold 7.4 uA/V (135 kOhm) takes it to 20 MHz/V. The model's own pushing from solves at 1.71 and 1.89 V reads 2.5 MHz/V at tt (model bench). Every stretch row of supply sensitivity is met at every corner (doc/attempts/pushing.md and step.md record the attempts).

### 4.5 Phase-noise estimate

The table gives the estimate at 1 MHz offset with what it was made from (model, `signoff sim signoff/ossra.toml noise --corner CORNER`, code 4 and 0.9 V). R_p and Q are the tank's loss and loaded Q without the core, and the noise factor is 1 plus the core's short-circuit noise current over the thermal noise of R_p. At bias the pair's four devices make nearly all of the core's noise, because the tail's noise is common mode and cancels across tp and tn.

| Figure                                   | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                        |
|------------------------------------------|--------|---------|--------|---------|--------|------------------------------|
| Frequency (MHz)                          | 2448.8 | 2441.2  | 2403.0 | 2468.4  | 2437.6 |                              |
| Swing, peak differential (mV)            | 1097   | 1197    | 833    | 1329    | 988    |                              |
| R_p, differential (ohm)                  | 593    | 630     | 433    | 823     | 584    |                              |
| Loaded Q                                 | 6.42   | 6.87    | 4.65   | 8.94    | 6.34   |                              |
| Noise factor                             | 7.56   | 4.11    | 5.24   | 11.54   | 7.06   |                              |
| Phase noise at 1 MHz (dBc/Hz)            | -116.5 | -121.3  | -113.4 | -118.8  | -114.9 | at most -110; stretch -117   |
| Core power P (mW)                        | 2.41   | 2.28    | 2.31   | 2.51    | 2.54   |                              |
| Figure of merit (dB)                     | 180.4  | 185.5   | 177.4  | 182.7   | 178.6  |                              |

The figure of merit is FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW). P counts the core alone, vdd times the tail current and Mref's 100 uA in the model's settled point, and leaves out the buffer, which drives the divider. The stretch of -117 dBc/Hz is met at tt, ss_cold and ff_cold. ss_hot and ff_hot miss it, where the metals' temperature coefficients raise the coil's loss and the swing is smallest. doc/attempts/phase_noise.md records four attempts, and the best figure on the kept design is -113.4 dBc/Hz at ss_hot.

![Phase-noise estimate against offset at the five corners](figures/phase_noise.png)

The plot is made by `make plots` (`doc/figures/phase_noise.py`) from the noise bench's logs of `signoff run signoff/ossra.toml`, and shows the 1/f^2 region of Leeson's form only.

## 5 Band-select calibration

### 5.1 Operation

The PLL sets its divider to the channel's ratio N, integer or fractional, and then raises `start`. `ossra_cal` raises `hold`, which ties vctrl to 0.62 of vdd through `vco_hold`. It then counts the divider's edges C in windows of M reference periods. C above M means that the VCO runs above the channel, and a set bit lowers the frequency. Three windows of M = 128 find the code c by successive approximation from b2, so that c lies above the channel and c + 1 below it at the hold level. Windows of M = 512 then keep whichever of c and c + 1 gives the smaller |C - M|, and a tie keeps c. A channel beyond code 0 or code 7 keeps that end code and raises `out_of_range`. `hold` then falls, `done` rises and the PLL closes its loop from the hold level. With `manual` high the band follows `band_in` at once and no calibration runs.

A calibrated code holds its channel only near the die temperature at which it was found. The bands move by about 0.26 MHz per degree (code 4 at 0.9 V from ss_cold to ss_hot, section 4.1) against a least margin of 11.8 MHz (section 5.4), so the calibration must be run again once the die temperature has moved by more than about 40 C.

The short windows tolerate a few MHz of error, because a decision can only go wrong for a code that close to the channel, and the long windows then still compare that code with its neighbour. They start after a coarse wait and overlap vctrl's settling. The first long window waits until vctrl has settled, HOLD_WAIT reference periods after `hold` rose, and `wait_sel` multiplies that wait by 1, 2, 4 or 8 for faster references and larger loop filters. With a longer wait the short windows start later too, so that they end about when the long wait does, and the calibration takes no longer for it.

The count runs in the clk_div domain and crosses to clk_ref through a two-flop handshake. A count that cannot be trusted ends the calibration at once with `count_error` and `done` high, `hold` low, `out_of_range` low and the band back on the last calibrated code (code 4 after reset). That happens in three cases:

- clk_div goes missing while a window counts. A two-bit Gray count of clk_div edges is synchronised into clk_ref, and three reference edges in a row without a change flag it.
- the count's handshake has not returned two window lengths after the window ended, which only a divider that stops as a window ends can cause.
- the two long counts do not bracket the channel. The count at c must be at least M - 1 and the count at c + 1 at most M + 5, one short count's worth in long counts and one more, except where the channel lies beyond an end code.

The activity check cannot see every gap. A gap in clk_div of 5 reference periods or more inside a counting window is always flagged. A shorter one can go unseen, with the synchroniser's one period of uncertainty at either end, and it lowers that window's count by the edges it swallowed, each lost edge by one count as the count's own quantisation already can. That is at most 4 counts with clk_div at the reference frequency and 5 with clk_div 15% fast. In a long window 4 counts are 19 MHz at 2440 MHz.

### 5.2 Ports

`ossra_cal` in `rtl/ossra_cal.sv` has the ports below.

| Port          | Direction | Function                                                                  |
|---------------|-----------|---------------------------------------------------------------------------|
| clk_ref       | input     | reference clock, 16 to 40 MHz                                             |
| clk_div       | input     | the PLL divider's output, f_vco/N, within 15% of clk_ref during a calibration |
| rst_n         | input     | reset, low active, asserted at once and released in step with each clock  |
| start         | input     | a rising edge, synchronous to clk_ref, starts a calibration; ignored while busy |
| manual        | input     | high: band follows band_in, hold stays low and no calibration runs        |
| band_in[2:0]  | input     | band code in manual mode                                                  |
| wait_sel[1:0] | input     | hold wait before the long windows, HOLD_WAIT times 1, 2, 4 or 8; static during a calibration |
| band[2:0]     | output    | to b2, b1 and b0 of ossra_vco                                             |
| hold          | output    | to hold of ossra_vco                                                      |
| busy          | output    | high from start to the end of a calibration                               |
| done          | output    | high from the end of a calibration to the next start                      |
| out_of_range  | output    | with done, the channel lies beyond code 0 or code 7                       |
| count_error   | output    | with done, a count could not be trusted and no code was found; band holds the last calibrated code |

### 5.3 Timing

The logic's parameters are given below. Its time scales as 1/fref.

| Parameter                 | Value                                                       |
|---------------------------|-------------------------------------------------------------|
| SHORT_WINDOW, LONG_WINDOW | 128 and 512 clk_ref periods                                 |
| HOLD_COARSE               | 128 clk_ref periods, the least wait before the first short window |
| HOLD_WAIT                 | 416 clk_ref periods at wait_sel 0, the least wait before the first long window |
| BAND_WAIT                 | 16 clk_ref periods after each band change                   |
| Final resolution, one count | f/512, 4.69 MHz at 2400 MHz to 4.85 MHz at 2483 MHz       |

The table below gives each setting's waits and its longest calibration, from `hold` rising to `done`. The logic bench counts both waits in clk_ref periods at each setting and holds every calibration to the longest count stated here (RTL, `python3 benches/logic.py`, longest case 1612, 1882, 2714 and 4378 periods). The calibration_time row runs at wait_sel 0.

| wait_sel | First short window (periods) | First long window (periods) | At 16 MHz (us) | At 32 MHz (us) | At 40 MHz (us) | Longest calibration (periods) | At 16 MHz (us) | At 32 MHz (us) | At 40 MHz (us) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 128  | 416 (560 in the run) | 26.0  | 13.0  | 10.4 | 1620 | 101.2 | 50.6  | 40.5  |
| 1 | 392  | 832                  | 52.0  | 26.0  | 20.8 | 1890 | 118.1 | 59.1  | 47.2  |
| 2 | 1224 | 1664                 | 104.0 | 52.0  | 41.6 | 2720 | 170.0 | 85.0  | 68.0  |
| 3 | 2888 | 3328                 | 208.0 | 104.0 | 83.2 | 4390 | 274.4 | 137.2 | 109.8 |

At wait_sel 0 the search itself outlasts HOLD_WAIT, so the first long window starts 560 periods after `hold` rose. The times in us of the first long window are those of HOLD_WAIT.

The long windows need vctrl within 5 mV of the hold level. With a loop filter of R1 in series with C1, across C2, C1 settles through R1 and vco_hold's Thevenin resistance R_th, and vctrl comes within 5 mV after

t = tau ln(R_th dV / ((R1 + R_th) 5 mV)),   tau = (R1 + R_th) C1 + R_th (C2 + 9.9 pF)

where dV is the largest step from the loop's last vctrl to the hold level. R_th is r (1 - r) vdd over the holding current, 2.2 kOhm at ff_cold to 3.2 kOhm at ss_hot. With the hold bench's filter (R1 16 kOhm, C1 200 pF, C2 20 pF) and dV of 0.76 V (from 0.3 V at ss_hot) the expression gives 12.7 us against the hold bench's 12.58 us, and for 1 nF behind 5 kOhm it gives 33.9 us against 33.56 us from a copy of the hold deck with that filter, run once outside CI at ss_hot on the extracted vco_hold (`signoff sim`, 80 us transient). A setting covers a filter when its wait in us is at least t. The table gives the largest tau that each setting covers, with R_th of 3.2 kOhm and dV of 0.76 V at ss_hot, the slowest corner, for two values of R1.

| wait_sel | R1 16 kOhm, 16 MHz (us) | 32 MHz (us) | 40 MHz (us) | R1 5 kOhm, 16 MHz (us) | 32 MHz (us) | 40 MHz (us) |
|---|---|---|---|---|---|---|
| 0 | 8.06  | 4.03  | 3.23  | 6.38  | 3.19  | 2.55  |
| 1 | 16.13 | 8.06  | 6.45  | 12.75 | 6.38  | 5.10  |
| 2 | 32.26 | 16.13 | 12.90 | 25.51 | 12.75 | 10.20 |
| 3 | 64.51 | 32.26 | 25.80 | 51.02 | 25.51 | 20.41 |

The hold bench's filter has tau of 3.93 us, so wait_sel 0 covers it up to 32 MHz and wait_sel 1 at 40 MHz. The filter of 1 nF behind 5 kOhm has tau of 8.26 us and needs wait_sel 2 at 32 MHz. With a smaller R1 the logarithm grows, to 5.0 at R1 of 0.

### 5.4 Calibration on the model

The cal bench solves the model for the eight codes at the hold level and at 0.3 and 1.5 V, and runs ossra_cal in Icarus against a testbench fractional-N divider that counts the model's VCO periods, for each channel from 2400 to 2483 MHz in 1 MHz steps at fref 32 MHz (model and RTL, `signoff sim signoff/ossra.toml cal --corner CORNER`). ossra_cal runs at wait_sel 0. A channel fails when it ends with count_error, when its code is not the nearest at the hold level, or when its code cannot reach the channel over 0.3 to 1.5 V. Both codes count as right when the channel lies within one final count of the tie between them, because each count may read a count off. The margin is the least control range left beyond any channel with its calibrated code, and the model's error at code 4 is given beside it (section 4.2).

| Figure                                 | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                 |
|----------------------------------------|--------|---------|--------|---------|--------|-----------------------|
| Hold level (V)                         | 1.116  | 1.059   | 1.061  | 1.171   | 1.173  |                       |
| Channels failed                        | 0      | 0       | 0      | 0       | 0      | none                  |
| Margin (MHz)                           | 19.3   | 14.5    | 20.1   | 11.8    | 12.6   | at least 5 (own row)  |
| Model error at code 4 (MHz)            | +2.4   | +1.6    | +1.6   | +3.7    | +1.9   |                       |
| Longest calibration (us)               | 50.38  | 50.38   | 50.38  | 50.34   | 50.38  | at most 60 (own row)  |
| Codes chosen over the band             | 5 to 2 | 5 to 3  | 4 to 2 | 6 to 3  | 4 to 1 |                       |

The table comes from the assembled macro's blocks and wiring, the hardened logic and the coil refitted to the assembly. Against the core with estimated wiring, the margins moved by up to 2.7 MHz (19.4, 12.9, 21.5, 13.8 and 14.5 MHz before), because the bands moved with the coil and channels near a tie between two codes can end on the other one. The share r = 0.62 gives the largest least margin over the five corners in `make hold-level` (model, r from 0.50 to 0.66 in steps of 0.02, 6 minutes on 4 workers), which ran on the 13-unit tail without the cascode and the met5 coil and was not rerun. That sweep takes the worse of the two codes wherever both count as right, so its margins lie under the cal bench's. It gives 8.4 MHz at ss_cold for r = 0.62, against 4.4 MHz at 0.60 and 7.6 MHz at 0.64 (ff_cold).

### 5.5 vco_hold

vco_hold is a res_high_po divider whose tap sits on vctrl for good. With `hold` high, stacked long-channel switches tie its two ends to vdd and vss, and with `hold` low both ends float. It is drawn in Magic (`layout/vco_hold.tcl`, 28.8 by 41.8 um), with each switch stack drawn as one device whose even strips are the stack's middle node, and `signoff run signoff/vco_hold.toml` ends SIGNOFF PASS with no DRC error, an LVS match and its leakage row at every corner. The table gives its figures behind the hold bench's loop filter, beside the IP's own 9.9 pF on vctrl, from 0.3 and 1.5 V (extracted, `signoff sim signoff/ossra.toml hold --corner CORNER`).

| Figure                                     | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                |
|--------------------------------------------|--------|---------|--------|---------|--------|----------------------|
| Hold level (% of vdd)                      | 62.00  | 61.94   | 62.07  | 61.95   | 62.06  | 61.5 to 62.5 (own row) |
| Settled within 5 mV after hold rises (us)  | 11.96  | 12.17   | 12.58  | 11.32   | 11.69  | at most 13 (own row) |
| Divider current while holding (uA)         | 158    | 137     | 127    | 199     | 184    | at most 200 (own row) |
| Current from vctrl with hold low (nA)      | 0.017  | 0.017   | 0.21   | 0.025   | 0.36   | at most 1 (own row)  |
| Supply current with hold low (nA)          | 0.016  | 0.014   | 0.031  | 0.020   | 0.13   |                      |

The extraction leaves the level, the settling and the current as the schematic had them, to the digits shown. The leakage at tt and the cold corners reads 2 to 8 times the schematic's, still under 0.03 nA, and the hot corners agree within 2%. Runs of the deck with the devices exchanged one at a time put the difference on the top switch, which the extraction writes as separate 20 um fingers where the schematic has one device of 12 fingers with the same junction areas.

### 5.6 Logic and its layout

ossra_cal goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, settings in `flow/`). clk_ref is timed at 40 MHz and clk_div 15% faster, with a 5% derate. Paths from clk_ref to clk_div are false, since they end in synchronisers. Paths from clk_div to clk_ref, the count bus and the synchronisers' inputs, have a datapath-only maximum delay of one clk_ref period and no hold check. The flow bench times the routed database in OpenSTA at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries on the flow's own extraction (routed, `signoff sim signoff/ossra.toml flow`, about 4 minutes on 2 threads).

| Figure                                      | Value        | Limit       |
|---------------------------------------------|--------------|-------------|
| Cells, fill, decap and tap cells left out   | 880          |             |
| Cell area                                   | 8089 um2     |             |
| Route DRC and antenna violations            | 0            | none        |
| Worst slack, setup or hold, slow            | 0.362 ns     | at least 0  |
| Worst slack, setup or hold, fast            | 0.099 ns     | at least 0  |
| Worst slack of the count bus, slow          | 23.5 ns      | at least 0  |

The logic bench runs 213 cases in Icarus, a reset test among them, against a behavioural VCO of eight frequencies (RTL, `python3 benches/logic.py`). Any x or z on an output at a clk_ref edge from reset counts against it. Each calibrating case checks the order of hold, busy, done and the two flags, the final code, `out_of_range` and `count_error`, and, where the clocks run normally, the time taken against its setting's stated longest calibration and, at wait_sel 0, 60 us at 32 MHz. It ends with 0 failures in 2128 checks and no unknown output. The cases cover:

- a channel at every code, between every pair of codes and beyond both ends, and an exact tie between codes 3 and 4 (c is kept)
- each wait_sel, with both waits counted in clk_ref periods
- clk_div stopped before start, inside a short and a long window, and as the last long count ends, where only the time-out sees it (count_error)
- clk_div stopped inside each of the five windows for 5.05, 7.3, 32, 128 and 1124 periods and then running again, each followed by a calibration (count_error or the right code, never a wrong code unflagged)
- clk_div running again around the next calibration's first window, from 8 periods before it to 4 after, after a stop that left the clk_div side mid-count
- clk_div 15% either side of clk_ref, start while busy, reset in mid-calibration, manual mode around a calibration, random clock phases with fixed seeds, and a fractional-N divider

### 5.7 Calibration on transistors

Outside CI, `make cal-transistors CHANNEL=2457` ran the hardened ossra_cal in Icarus through ngspice's d_cosim on the whole circuit at tt, with the extracted blocks and vco_hold, the buffer's schematic, estimated wiring and the coil's model, before the macro was assembled. It was not rerun on the assembled macro. A divide-by-4 of outp is clk_div, and clk_ref runs at the channel over 4 (614.25 MHz), so that the windows and waits keep their periods and a calibration takes about 2.6 us. ossra_cal runs at wait_sel 0. vctrl carries 20 pF besides the IP's own and starts at 0.3 V. The run is one `signoff sim sweeps/cal_transistors.toml cal_transistors --corner tt -D channel=2457 -D periods=2000` and took 16.8 minutes of wall time on one core, beside a whole `signoff run signoff/ossra.toml`. The 2420 MHz channel was not rerun on this logic, and the second column gives the run of the earlier logic at 2457 MHz, made before the split wait, count_error, the cascoded tail and the met4 and met5 coil.

| Figure                                       | 2457 MHz, this logic | 2457 MHz, earlier logic |
|----------------------------------------------|----------------------|-------------------------|
| Codes from start                             | 4, 2, 3, 2, 3        | 4, 2, 3, 2, 3           |
| Short counts at codes 4, 2 and 3             | 126, 130, 128        |                         |
| Long counts at codes 3 and 2                 | 514, 521             |                         |
| Final code, transistors                      | 3                    | 3                       |
| Final code, cal bench at tt (model)          | 3                    | 3                       |
| count_error                                  | 0                    | (no such output)        |
| Time to done (clk_ref periods)               | 1610.5               | 1898.5                  |
| vctrl within 5 mV of the hold level (ns)     | 431                  | 429                     |
| Band change settled within 1 MHz, worst (ns) | 6.1                  | 8.9                     |

The short count at code 3 read exactly 128, so the search kept code 2 as c, and the long windows then chose code 3 by its smaller distance (2 counts against 9). The band change settles in 6.1 ns at worst, 0.2 periods at 32 MHz, against BAND_WAIT of 16 periods. At the hold level the transistors run 0.08% under the model at codes 2 and 3 (2463.0 against 2464.9 MHz at code 3). When hold falls, the switches' charge steps vctrl down by 22 mV on the 30 pF of this run, which moves the tank about 1.5 MHz up. Behind the hold bench's loop filter, where C1 takes its share, the step is about 3 mV.

![ossra_cal on transistors: band code, tank frequency and vctrl against time at 2457 MHz, tt](figures/cal_transistors.png)

The plot is made by `make cal-transistors CHANNEL=2457` (`doc/figures/cal_transistors.py`) from that run.

## 6 Coil

The coil is a square spiral on met4 and met5 joined by vias, sized by `python3 -m ossra.sizer` from `ossra/tank.toml` and written to `circuit/coil.sp` as a differential pi-model. The sizer offers the spiral on met5 alone and on the two layers in parallel, each with its own sheet resistance, thickness for the skin factor and oxide height, solves the GP for each, and keeps the one with the higher R_tank. The stack won with 622.6 ohm against 547.6 ohm. Its series resistance is the kit's met5 and met4 resistors in parallel over the spiral's length, lengthened by the skin-effect factor at the carrier, so the kit's resistor corners and each metal's temperature coefficient move it. With met4 in the spiral the underpass runs on met3. The underpass, a strip of the spiral's width from the inner end out past the outer turn, sits on tn alone, and its capacitance to the substrate is the kit's own extraction figure for met3 over field (12.37 aF/um2 and 40.99 aF/um of edge), 11.3 fF. It is the circuit's one stated asymmetry and starts the tank from rest. Cs already stands for the underpass's overlap with the turns and is kept apart from it.

| Figure                               | Value                                         | Source                     |
|--------------------------------------|-----------------------------------------------|----------------------------|
| Stack                                | met4 and met5 in parallel, underpass on met3  | model (sizer)              |
| Turns, width, spacing                | 4.25, 10 um, 2 um                             | model (sizer)              |
| Outer and inner size                 | 236 um, 138 um                                | model (sizer)              |
| Spiral length                        | 3179 um                                       | model (sizer)              |
| Inductance, differential             | 5.782 nH (6.30 nH seen at 2.442 GHz)          | model (sizer); schematic, coil bench at tt |
| Series resistance at 2.442 GHz       | 8.9 ohm tt, 5.5 to 13.3 ohm over the corners  | schematic, coil bench      |
| Q at 2.442 GHz                       | 6.44 tt, 4.75 ss_hot to 8.91 ff_cold          | schematic, coil bench      |
| Self-resonance                       | 9.24 GHz (7.97 GHz in the sizer)              | schematic, coil bench      |
| R_tank, differential                 | 622.6 ohm (sizer), 624.5 ohm (netlist at tt)  | model (sizer)              |
| Capacitance, differential            | 68.9 fF (Cs 39.6 fF, Cox 140.0 fF a port, underpass 11.3 fF on tn, a quarter of it across the tank) | model (sizer) |

The sizer maximises the coil's R_tank at the carrier under the self-resonance bound and the tuning constraints of the inductor paper's section 7 (eqs. 17 and 19). The tank must reach from 2.27 to 2.66 GHz at tt, with the whole fixed capacitance of 0.83 pF a side, refitted to the osc run on the assembled macro at tt, and a tunable ratio of 2.8 from the bank and varactor runs. The plot shows the trade-off that it resolves: each point is the best R_tank for a required tuning range, and a wider range costs R_tank. The design sits at f_max/f_min = 1.17. At f_max/f_min = 1.30 the solver ends without an optimum for the stack, and that point is left out of the curve.

![Optimal R_tank against tuning range from the sizer](figures/rtank_tuning.png)

The plot is made by `make coil` (`python3 -m ossra.sizer --write circuit/coil.sp --plot`).

## 7 Layout and abstracts

The IP is one hard macro, `ossra_core`, which holds every block but the coil. Each of the six blocks is drawn by its own Magic script in `layout/` from the kit's device generators and signed off alone by its own configuration, and `layout/ossra_core.tcl` places the six as subcells and wires them. The tank blocks sit on one vertical axis under the coil pins, the pair nearest them, then the varactor, the bank and the buffer. The tank rails run on met5 from the pins to the top of the bank as one mirrored pair, and the buffer takes its inputs from the foot of the bank's own met4 rails. The tail is turned a quarter and sits left of the bank, with vco_hold on its right, and a vss ring outside a vdd ring closes the cell. Every block, and the assembly against `circuit/ossra_core.sp`, passes Magic's full rules and the kit's KLayout deck with no error and matches its schematic in netgen. The areas are signoff's `CELL.area_um2` from `signoff run signoff/BLOCK.toml` (extracted, from the drawn layout), and the coil's is its outer size squared from the sizer (model).

| Block        | Area          | Source                                  |
|--------------|---------------|-----------------------------------------|
| vco_pair     | 2240 um2      | `signoff run signoff/vco_pair.toml`     |
| vco_varactor | 6927 um2      | `signoff run signoff/vco_varactor.toml` |
| vco_bank     | 6412 um2      | `signoff run signoff/vco_bank.toml`     |
| vco_tail     | 15178 um2     | `signoff run signoff/vco_tail.toml`     |
| vco_hold     | 1205 um2      | `signoff run signoff/vco_hold.toml`     |
| vco_buffer   | 1028 um2      | `signoff run signoff/vco_buffer.toml`   |
| sum of the six | 32990 um2   |                                         |
| ossra_core   | 69132 um2, 184.5 by 374.7 um | `signoff run signoff/ossra_core.toml` |
| coil         | 0.056 mm2     | model (sizer), 236 um outer size        |
| ossra_cal    | 30735 um2, 175.3 by 175.3 um, 8089 um2 of cells | routed, `make flow` |

The assembled cell takes 2.1 times the sum of its blocks. Most of the rest is the channel that keeps the tank rails clear of the other blocks' metal and the tail's turned footprint beside the tall bank.

### 7.1 ossra_core

Magic writes the macro's LEF with the GDS (`build/layout/ossra_core.lef`), each pin on its own metal at the cell's edge and all other metal as obstruction. signoff's lef check passes on it. The cell is 184.5 by 374.7 um, with its origin at the lower left corner. The table gives the pins in the order of `circuit/ossra_core.sp`.

| Pin        | Layer | Edge   | Direction, use  | Connects to                                   |
|------------|-------|--------|-----------------|-----------------------------------------------|
| vdd        | met3  | left   | inout, power    | the inner ring                                |
| vss        | met4  | left   | inout, ground   | the outer ring                                |
| en         | met2  | bottom | input, signal   | the pair's footer and the buffer's standby    |
| hold       | met3  | right  | input, signal   | vco_hold                                      |
| b0, b1, b2 | met3  | right  | input, signal   | the bank                                      |
| vctrl      | met3  | right  | input, analog   | the varactor's gates and vco_hold's tap       |
| iref       | met2  | left   | inout, analog   | the tail's reference, 100 uA sunk outside     |
| outp, outn | met3  | bottom | output, signal  | the buffer                                    |
| tp, tn     | met5  | top    | inout, analog   | the coil, 23.8 um apart centre to centre      |

The coil's leads from tp and tn to the coil's ports lie outside the macro. `circuit/ossra_vco.sp` holds ossra_core, the coil and an estimate of 15 fF a side for those leads.

### 7.2 ossra_cal

The flow's abstract step writes ossra_cal's LEF and one Liberty timing model for each of the slow and fast corners (`make flow`, `build/flow/results/sky130hd/ossra_cal/base`), and the flow bench checks that each model has exactly the LEF's pins. The block is 175.3 by 175.3 um, with its supply on met5 straps.

| Pins                                             | Layer | Edge  |
|--------------------------------------------------|-------|-------|
| clk_div, rst_n                                   | met3  | left  |
| band[0], band_in[0]                              | met3  | right |
| band[2:1], band_in[2:1], busy, done, out_of_range, count_error, hold, clk_ref, start, manual, wait_sel[1:0] | met2 | top |
| VDD, VSS                                         | met5  | straps inside the block |

The pictures below are made by `make layout-pictures` (`doc/figures/layout.py`, KLayout with the kit's layer colours) from the GDS files that `make layout` writes.

![ossra_core, the assembled macro](figures/layout_ossra_core.png)

| vco_pair | vco_varactor |
|----------|--------------|
| ![vco_pair](figures/layout_vco_pair.png) | ![vco_varactor](figures/layout_vco_varactor.png) |

| vco_bank | vco_tail |
|----------|----------|
| ![vco_bank](figures/layout_vco_bank.png) | ![vco_tail](figures/layout_vco_tail.png) |

| vco_hold | vco_buffer |
|----------|------------|
| ![vco_hold](figures/layout_vco_hold.png) | ![vco_buffer](figures/layout_vco_buffer.png) |

## 8 Operating point at ss_cold

Headroom binds at ss_cold and 1.71 V. The osc bench prints the DC operating point of the whole circuit with en high at code 4 and 0.9 V, which every steady run starts from, and the table gives it at the five corners (extracted, `signoff sim signoff/ossra.toml osc --corner CORNER`).

| Figure                          | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|---------------------------------|-------|---------|--------|---------|--------|
| top (V)                         | 1.589 | 1.687   | 1.516  | 1.635   | 1.324  |
| Tank common mode (V)            | 0.771 | 0.737   | 0.770  | 0.774   | 0.733  |
| Tail stack V_SD (mV)            | 210   | 23.2    | 194    | 254     | 566    |
| PMOS pair V_SD (V)              | 0.818 | 0.949   | 0.746  | 0.862   | 0.591  |
| Supply current (mA)             | 2.02  | 0.61    | 1.88   | 2.40    | 3.21   |

At ss_cold the tail stack is in triode at this point, with 23 mV across it, and the IP draws 0.61 mA. Once the swing builds, top falls, the stack keeps at least 371 mV of V_SD over the cycle, Mtail 97 mV and the cascode 118 mV over their V_dsat, and the supply current is 2.16 mA. The core starts in 5.42 ns. A run of the deck by hand, outside signoff, before the tail got its cascode, put the nmos pair and the pmos pair near subthreshold (V_DSAT 69 and 85 mV).

## 9 Limits of this data

- The stretch rows for pushing (8 MHz/V) and the supply step (20 MHz/V) are met at every corner. The stretch row for phase noise (-117 dBc/Hz) is missed at ss_hot and ff_hot (section 4.5). Stretch rows gate nothing.
- The whole-circuit figures stand on the assembled macro's flat extraction, which holds capacitance only, so the few ohms of the tank rails and the other wires are left out. The coil is a lumped model and its leads an estimate. The extraction counts some capacitance twice (MIM plates under metal 4, shared varactor junctions), and the flat extraction gives the varactor's devices twice the diffusion of their own extraction (`doc/failures.md`, note 36), which puts the frequency lower than silicon's would be.
- The corner crossings (ss with passives low, ff with passives high, ff hot at 1.71 V) and the mismatch samples at ss_hot ran once outside CI with `make crossings` on the assembled macro, and every row holds there on its extraction (`doc/design_review.rst`, section 4). The model, noise, pushing and step benches were not run at the crossings.
- The phase-noise figures are estimates, as stated in section 1.
- CI judges the calibration on the model and the RTL. Its run on transistors (section 5.7) covers one channel at tt with scaled clocks on this logic, once, outside CI, before the macro was assembled, and the second channel was run only on the earlier logic and tail.
- `make hold-level`, which chose r = 0.62, ran on the tail without its cascode and the met5 coil and was not rerun.
