<!-- ----------------------------------------------------------------------
     datasheet.md    Ossra 2.4 GHz LC VCO datasheet
     ---------------------------------------------------------------------- -->

# Ossra 2.4 GHz LC VCO

## 1 Description

Ossra is an LC voltage-controlled oscillator for the 2400 to 2483.5 MHz ISM band, built on SKY130 for a wireless sensor-node chip whose supply it shares with logic. A complementary cross-coupled pair drives a tank made of a square met5 spiral, inversion-mode nfet varactors on the control voltage and a 3-bit binary MIM band bank. A long-channel PMOS mirror feeds the pair through a 1 MHz gate filter, and a two-stage inverter buffer, AC-coupled to the tank, drives the divider input. The coil's geometry comes from the project's geometric-programming sizer (*Optimization of Inductor Circuits via Geometric Programming*, sections 3 to 7) and enters the circuit as a lumped pi-model.

```
 vdd ──┬──────────────────────────────────────────────────────┐
       │ vco_tail                                              │
 iref ─┴─ Mref ── R (high_po) ──┬── gate of Mtail (13 units)   │
  (sunk outside, 100 uA)   C (MIM) to vdd                      │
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

All figures are untrimmed. The band code is the only selection, and no other setting is adjusted per corner or per part. Each figure carries one of three source tags:

- **extracted**: the whole circuit or a block on the extracted core. The pair, varactor, bank and tail are drawn in Magic and extracted with their wiring capacitance. The buffer is simulated from its schematic with estimated routing loads, and the coil is the sizer's lumped model.
- **schematic**: a block that is not drawn (the buffer alone, the coil model).
- **model**: the first-harmonic model of `ossra/model.py`, whose parameters come from block runs on the same extracted netlists at the same corner.

The phase noise is an estimate. It uses Leeson's form with the tank's Q and the active core's short-circuit noise current from an ngspice `.noise` run at the DC operating point. It is not a periodic noise analysis, so it leaves out the cyclostationary shaping of the devices' noise and the upconversion of flicker noise.

Unless a table says otherwise, its figures come from `signoff run signoff/ossra.toml`, from the bench named in the table, at each of the five corners of section 3.

## 2 Ports

The top subcircuit `ossra_vco` in `circuit/ossra_vco.sp` has the ports below, in this order.

| Port       | Direction      | Range                | Function                                                       |
|------------|----------------|----------------------|----------------------------------------------------------------|
| vdd        | supply         | 1.71 to 1.89 V       | shared with digital logic                                      |
| vss        | supply         | 0 V                  | ground and substrate                                           |
| en         | input          | 0 or vdd             | high runs the core; low opens the footer, bias stays settled   |
| b0, b1, b2 | input          | 0 or vdd             | band code, b2 the most significant; a set bit lowers frequency |
| vctrl      | input          | 0.3 to 1.5 V         | varactor gates; frequency falls as vctrl rises; 9.9 pF to vss  |
| iref       | current output | 100 uA, sunk outside | reference current drawn out of the IP; flows also in standby   |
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
| Frequency, code 4, 0.9 V (MHz)           | 2439.6 | 2434.7  | 2387.9 | 2453.0  | 2425.1 | 2400 to 2483.5 at tt       | extracted, osc |
| Lowest frequency, code 7, 1.5 V (MHz)    | 2284.5 | 2265.6  | 2202.8 | 2321.2  | 2289.6 | at most 2400               | extracted, bands |
| Highest frequency, code 0, 0.3 V (MHz)   | 2623.5 | 2642.1  | 2606.8 | 2606.4  | 2584.1 | at least 2483.5            | extracted, bands |
| Least overlap of adjacent codes (MHz)    | 43.0   | 30.0    | 37.2   | 41.5    | 53.2   | at least 1                 | extracted, bands |
| 2f0 ripple on vctrl (mV)                 | 1.8    | 2.0     | 1.1    | 2.7     | 1.6    | at most 10 (own row)       | extracted, bands |
| Code 4 range, 1.5 to 0.3 V (MHz)         | 2381.9 to 2463.2 | 2379.3 to 2452.9 | 2323.3 to 2408.9 | 2402.2 to 2475.4 | 2369.2 to 2454.8 |  | extracted, bands |
| Mean tuning gain over 0.3 to 1.5 V, code 4 (MHz/V) | -67.8 | -61.3 | -71.4 | -61.0 | -71.3 |               | extracted, bands |
| Mean tuning gain, codes 7 to 0 (MHz/V)   | -61.9 to -77.5 | -55.3 to -71.4 | -63.2 to -83.9 | -56.4 to -68.5 | -65.8 to -79.9 | | extracted, bands |

Under mismatch, codes 3 and 4 overlap by 45.9 to 46.9 MHz in ten samples with fixed seeds at tt (extracted, `msb`, limit at least 1 MHz).

The model gives each code's tuning gain at 0.9 V and its range over 0.3 to 1.5 V at tt (model, bench `model`). The tuning gain is taken with the swing held at its 0.9 V value.

| Code | Frequency at 0.9 V (MHz) | Tuning gain (MHz/V) | Range over 0.3 to 1.5 V (MHz) | Differential swing (mV) |
|------|--------------------------|---------------------|-------------------------------|-------------------------|
| 0    | 2596.6                   | -100.4              | 2532.8 to 2625.3              | 1157                    |
| 1    | 2554.2                   | -97.1               | 2492.7 to 2581.8              | 1133                    |
| 2    | 2514.2                   | -94.0               | 2454.3 to 2540.4              | 1112                    |
| 3    | 2475.8                   | -91.2               | 2417.6 to 2500.9              | 1090                    |
| 4    | 2439.1                   | -88.5               | 2382.5 to 2463.1              | 1068                    |
| 5    | 2404.0                   | -86.0               | 2348.8 to 2426.9              | 1046                    |
| 6    | 2370.2                   | -83.6               | 2316.3 to 2392.1              | 1025                    |
| 7    | 2337.6                   | -81.4               | 2285.0 to 2358.7              | 1003                    |

![Frequency against vctrl for the eight codes at tt: model lines and extracted-transistor points](figures/tuning_tt.png)

The plot is made by `make plots` (`doc/figures/tuning.py`) from the typical-corner runs of `signoff run signoff/ossra.toml`. Its lines are the model at seven control voltages for each code, and its points are the whole extracted circuit from the bands bench (0.3 and 1.5 V) and the model bench (0.9 V).

### 4.2 Model against transistors

The model finds the frequency as the zero of Im Y across tp and tn, with the coil's whole pi-network, each block's first-harmonic conductance and capacitance from its own run, and the top level's routing loads. Each block sits across one ideal sinusoidal drive of the tank's swing, with the common mode floating so that the blocks set it together. The swing is where the core's first-harmonic conductance cancels the tank's loss, found by iteration with the capacitances. The bound min((4/pi) I_tail R_p, V(top)) is printed beside it and reads 839 to 993 mV at tt, under the balance's 1003 to 1157 mV, because the core's first-harmonic current exceeds (4/pi) I_tail.

The table compares the model with the whole extracted circuit at the eight codes and 0.9 V at tt (bench `model`). The specification allows at most 0.5%.

| Code | Model (MHz) | Transistors (MHz) | Error   |
|------|-------------|-------------------|---------|
| 0    | 2596.607    | 2595.260          | +0.052% |
| 1    | 2554.170    | 2553.827          | +0.013% |
| 2    | 2514.244    | 2514.134          | +0.004% |
| 3    | 2475.762    | 2476.064          | -0.012% |
| 4    | 2439.111    | 2439.530          | -0.017% |
| 5    | 2403.993    | 2404.378          | -0.016% |
| 6    | 2370.177    | 2370.537          | -0.015% |
| 7    | 2337.584    | 2337.920          | -0.014% |

The largest error is 0.052% (model, `model_agreement`, tt). At the band edges the model lies within 2.2 MHz (0.09%) of the transistors at every code (the plot script's comparison, tt). At the other corners the model was run only at code 4 and 0.9 V, by the noise bench, and lies within 0.07% of osc at ss_cold and ss_hot and 0.13% at ff_hot. At ff_cold, where the swing is largest, it lies 0.55% high (2466.4 against 2453.0 MHz).

### 4.3 Swing, start-up and current

The table gives the tank and output levels while oscillating at code 4 and 0.9 V, the start-up from enable, and the supply current (extracted, osc). The buffer's outputs are read after the coupling network has settled.

| Figure                                         | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                        |
|------------------------------------------------|--------|---------|--------|---------|--------|------------------------------|
| Tank swing, peak differential (mV)             | 1044   | 1133    | 780    | 1282    | 951    |                              |
| Buffer output, peak differential (mV)          | 1861   | 1819    | 1740   | 1953    | 1926   | at least 400                 |
| Output low level, highest side (% of vdd)      | -1.0   | -2.4    | -0.5   | -0.8    | -0.4   | under 10 (own row)           |
| Output high level, lowest side (% of vdd)      | 102.5  | 104.1   | 101.4  | 102.6   | 101.7  | over 90 (own row)            |
| Duty cycle, side furthest from half (%)        | 50.6   | 50.8    | 50.3   | 49.5    | 50.1   | 40 to 60 (own row)           |
| Start-up, en to 90% of the swing (ns)          | 2.4    | 8.3     | 3.5    | 1.7     | 2.1    | at most 1000                 |
| Outputs settled after en (ns)                  | 10     | 10      | 15     | 5       | 10     | at most 1000 (own row)       |
| Supply current while oscillating (mA)          | 1.93   | 1.83    | 1.85   | 1.98    | 2.13   | at most 7 at tt              |
| Supply current with en low (uA)                | 261    | 216     | 239    | 291     | 320    |                              |
| Least tail V_SD over the cycle (mV)            | 572    | 372     | 472    | 594     | 782    | at least 150 (own row)       |

The supply current includes Mref's 100 uA. With en low the buffer draws 19 to 28 uA, and the rest is Mref and the set band bits' hold resistors.

Driven alone at 0.37 V a side, 5% under the smallest tank swing, the buffer gives at least 1584 mV peak differential and a duty cycle of 46.3 to 50.0% (schematic, bench `buffer`, worst at ss_cold).

### 4.4 Supply sensitivity

The table gives the static pushing over 1.71 to 1.89 V and the response to a 50 mV supply step, both at code 4 and 0.9 V (extracted, benches pushing and step), with the model's pushing at tt beside them.

| Figure                                               | tt   | ss_cold | ss_hot | ff_cold | ff_hot | Limit                         |
|------------------------------------------------------|------|---------|--------|---------|--------|-------------------------------|
| Pushing, largest of the two supply steps (MHz/V)     | 8.5  | 17.8    | 6.5    | 10.2    | 9.0    | at most 20; stretch 8         |
| Supply step, 20 to 60 ns after (MHz/V)               | 41.0 | 45.8    | 19.4   | 57.8    | 35.7   | stretch at most 20 (own row)  |
| Supply step, peak of the first 20 ns (MHz/V)         | 111  | 134     | 62     | 135     | 100    |                               |

The model puts the pushing at 8.7 MHz/V at tt (model, bench `model`, from block runs at 1.71 and 1.89 V). The stretch pushing of 8 MHz/V is missed at four corners, and the supply-step stretch row at four (doc/attempts/step.md records three attempts).

### 4.5 Phase-noise estimate

The table gives the estimate at 1 MHz offset with what it was made from (model, bench `noise`, code 4 and 0.9 V). R_p and Q are the tank's loss and loaded Q without the core, and the noise factor is 1 plus the core's short-circuit noise current over the thermal noise of R_p. At bias the pair's four devices make nearly all of the core's noise, because the tail's noise is common mode and cancels across tp and tn.

| Figure                                   | tt     | ss_cold | ss_hot | ff_cold | ff_hot | Limit                        |
|------------------------------------------|--------|---------|--------|---------|--------|------------------------------|
| Frequency (MHz)                          | 2439.1 | 2433.0  | 2388.6 | 2466.4  | 2428.3 |                              |
| Swing, peak differential (mV)            | 1068   | 1161    | 785    | 1310    | 969    |                              |
| R_p, differential (ohm)                  | 553    | 588     | 399    | 786     | 551    |                              |
| Loaded Q                                 | 5.72   | 6.13    | 4.07   | 8.19    | 5.73   |                              |
| Noise factor                             | 7.16   | 3.96    | 4.94   | 11.16   | 6.83   |                              |
| Phase noise at 1 MHz (dBc/Hz)            | -115.8 | -120.6  | -112.4 | -118.3  | -114.3 | at most -110; stretch -117   |

The stretch of -117 dBc/Hz is met only at ss_cold and ff_cold. ss_hot binds, where met5's temperature coefficient raises the coil's loss and the swing is smallest.

![Phase-noise estimate against offset at the five corners](figures/phase_noise.png)

The plot is made by `make plots` (`doc/figures/phase_noise.py`) from the noise bench's logs of `signoff run signoff/ossra.toml`, and shows the 1/f^2 region of Leeson's form only.

## 5 Coil

The coil is a square spiral on met5, sized by `python3 -m ossra.sizer` from `ossra/tank.toml` and written to `circuit/coil.sp` as a differential pi-model. Its series resistance is the kit's met5 resistor over the spiral's length, lengthened by the skin-effect factor at the carrier, so the kit's resistor corners and met5's temperature coefficient move it.

| Figure                               | Value                                         | Source                     |
|--------------------------------------|-----------------------------------------------|----------------------------|
| Turns, width, spacing                | 4, 12 um, 2 um                                | model (sizer)              |
| Outer and inner size                 | 268.5 um, 160.5 um                            | model (sizer)              |
| Spiral length                        | 3432 um                                       | model (sizer)              |
| Inductance, differential             | 6.004 nH (6.60 nH seen at 2.442 GHz)          | model (sizer); schematic, coil bench at tt |
| Series resistance at 2.442 GHz       | 10.8 ohm tt, 6.5 to 16.1 ohm over the corners | schematic, coil bench      |
| Q at 2.442 GHz                       | 5.64 tt, 4.11 ss_hot to 8.03 ff_cold          | schematic, coil bench      |
| Self-resonance                       | 8.94 to 8.95 GHz (7.53 GHz in the sizer)      | schematic, coil bench      |
| R_tank, differential                 | 570.7 ohm (sizer), 589.8 ohm (netlist at tt)  | model (sizer)              |
| Capacitance, differential            | 74.4 fF (Cs 40.4 fF, Cox 135.8 fF a port)     | model (sizer)              |

The sizer maximises the coil's R_tank at the carrier under the self-resonance bound and the tuning constraints of the inductor paper's section 7 (eqs. 17 and 19). The tank must reach from 2.27 to 2.66 GHz at tt, with the whole fixed capacitance of 0.78 pF a side and a tunable ratio of 2.8 from the bank and varactor runs. The plot shows the trade-off that it resolves: each point is the best R_tank for a required tuning range, and a wider range costs R_tank. The design sits at f_max/f_min = 1.17.

![Optimal R_tank against tuning range from the sizer](figures/rtank_tuning.png)

The plot is made by `make coil` (`python3 -m ossra.sizer --write circuit/coil.sp --plot`).

## 6 Area

The four core blocks are drawn by the Magic scripts in `layout/`. Each passes Magic's rules and the kit's KLayout deck with no error and matches its schematic in netgen. The areas are signoff's `CELL.area_um2` from `signoff run signoff/BLOCK.toml` (extracted, from the drawn layout). The buffer is not drawn, and the coil's area is its outer size squared from the sizer (model).

| Block        | Area          | Source                                 |
|--------------|---------------|----------------------------------------|
| vco_pair     | 2240 um2      | `signoff run signoff/vco_pair.toml`    |
| vco_varactor | 6927 um2      | `signoff run signoff/vco_varactor.toml`|
| vco_bank     | 6412 um2      | `signoff run signoff/vco_bank.toml`    |
| vco_tail     | 10136 um2     | `signoff run signoff/vco_tail.toml`    |
| core         | 0.026 mm2     | sum of the four                        |
| coil         | 0.072 mm2     | model (sizer), 268.5 um outer size     |

The pictures below are made by `make layout-pictures` (`doc/figures/layout.py`, KLayout with the kit's layer colours) from the GDS files that `make layout` writes.

| vco_pair | vco_varactor |
|----------|--------------|
| ![vco_pair](figures/layout_vco_pair.png) | ![vco_varactor](figures/layout_vco_varactor.png) |

| vco_bank | vco_tail |
|----------|----------|
| ![vco_bank](figures/layout_vco_bank.png) | ![vco_tail](figures/layout_vco_tail.png) |

## 7 Operating point at ss_cold

Headroom binds at ss_cold and 1.71 V. The table gives the DC operating point of the whole extracted circuit there, with en high at code 4 and 0.9 V, which every steady run starts from (extracted, the osc bench's deck with each device's operating point printed).

| Device                     | Region                       | V_DS or V_SD | V_DSAT | Current       |
|----------------------------|------------------------------|--------------|--------|---------------|
| Mtail (13 units)           | triode                       | 20 mV        | 86 mV  | 451 uA in all |
| Mref                       | saturated (diode)            | 1.20 V       | 86 mV  | 100 uA        |
| nmos pair, a side          | saturated, near subthreshold | 0.74 V       | 69 mV  | 183 uA        |
| pmos pair, a side          | saturated, near subthreshold | 0.95 V       | 85 mV  | 225 uA        |
| footer                     | triode (switch)              | 2.6 mV       | 0.28 V | 366 uA        |

Top sits at 1.69 V and the tank's common mode at 0.74 V. The point was printed by an ngspice run of the osc bench's operating-point deck at ss_cold on the extracted core, run by hand rather than by signoff. The tail is in triode only at this point. Once the swing builds, top falls and the tail keeps at least 372 mV of V_SD over the cycle, and its current is 1.26 mA. The core starts in 8.3 ns.

## 8 Limits of this data

- The stretch rows for pushing (8 MHz/V), the supply step (20 MHz/V) and phase noise (-117 dBc/Hz) are missed at the corners named in section 4. They gate nothing.
- The buffer is not drawn, and the coil and the wiring between blocks are estimates, so the whole-circuit figures are those of the extracted core with a schematic buffer. The extraction counts some capacitance twice (MIM plates under metal 4, shared varactor junctions), which puts the frequency lower than silicon's would be.
- The corner crossings (ss with passives low, ff with passives high, ff hot at 1.71 V) and the mismatch samples at ss_hot ran once outside CI with `make crossings`, before the model and noise benches existed. The model and noise benches were not run at the crossings.
- The phase-noise figures are estimates, as stated in section 1.
