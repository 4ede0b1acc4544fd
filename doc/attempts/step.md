# Supply step

The stretch row holds the frequency change after a 50 mV step of vdd with a 100 ps edge, averaged from 20 to 60 ns after the step, to at most 20 MHz/V at every corner. The step bench also prints the largest change of five cycles in the first 20 ns, the tail gate against Mref's gate and the core's current (supply less the buffer) in the same window. Each attempt below names its change and the figures of `signoff sim CONFIG step --corner CORNER` on the schematic, code 4 and 0.9 V. The attempts ran on copies of the tail netlist under `build/`, so that the drawn tail was not disturbed.

## Starting point

With the 15-unit tail and 7.2 pF of MIM from the tail gate to vdd, the change reads 37.4 MHz/V at tt and 38.8 MHz/V at ss_cold, with peaks of 103 and 123 MHz/V. The tail gate falls 0.38 mV (tt) and 0.29 mV (ss_cold) under Mref's gate, and the core's current rises by 10.7 and 7.7 uA. The gate stays behind because its capacitance to vdd (the MIM, Mtail's gate-source and gate-well capacitance) is shared with Mtail's gate-drain overlap to top, which does not move, and the error returns only through the filter's 150 ns time constant. The static change over the same 50 mV is about 0.5 MHz at tt, so the gate path is the larger part of the figure. The early peak has another path, because it hardly changes in the attempts below.

## Attempt 1: 36 pF more on the gate

Five more 60 x 60 um MIM units from the gate to vdd (43 pF of MIM in all) and the filter resistor cut from 19 to 7 um, which keeps the corner at 0.93 MHz with 66 pF on the gate node. The change reads 23.4 MHz/V at tt (peak 94.8 MHz/V, gate -0.15 mV, core current +5.9 uA) and 30.0 MHz/V at ss_cold (peak 106 MHz/V, gate -0.17 mV, core current +4.6 uA). The row is still missed, and the extra MIM is about 0.018 mm2, nearly half of the core's area budget.

## Attempt 2: 72 pF more on the gate

Ten more units (79 pF of MIM) and a 3.5 um filter resistor, for a corner of 0.88 MHz with 103 pF on the gate node. The change reads 19.0 MHz/V at tt (peak 92.3 MHz/V, gate -0.09 mV, core current +4.4 uA) and 25.5 MHz/V at ss_cold (peak 103 MHz/V, gate -0.11 mV, core current +3.2 uA). The row is met at tt alone, for about 0.036 mm2 of MIM, close to the whole core's area budget. Neither capacitor was kept.

## Attempt 3: tail of 13 units

The other lever is the tank's conversion of current into frequency through the swing. With 13 units (1.3 mA) the swing is smaller and the static pushing falls at every corner (10.3 at tt, 8.4 at ss_cold, 8.4 at ss_hot, 14.9 at ff_cold and 10.8 MHz/V at ff_hot, against 10.2, 18.5, 11.0, 15.3 and 12.4 with 15 units). The step figure falls less, to 32.7 MHz/V at tt (peak 98.1 MHz/V) and 35.2 MHz/V at ss_cold (peak 117 MHz/V), because the gate's error is unchanged (-0.36 mV at tt, -0.30 mV at ss_cold). The 13-unit tail was kept for the margin that it gives the pushing row, and the stretch row stays missed.

## Result before the cascode

On the extracted core with the 13-unit tail and the 6.00 nH coil (`signoff run signoff/ossra.toml`), the change reads 41.0 (tt), 45.8 (ss_cold), 19.4 (ss_hot), 57.8 (ff_cold) and 35.7 MHz/V (ff_hot). The stretch row is met at ss_hot alone. The gate path can be closed only with about 80 pF more on the gate, an area near the whole core's, and the early peak does not follow the gate at all.

## Attempt 4: cascoded tail

The cascode of the pushing attempts holds Mtail's drain a fixed V_SD under vdd, so a step reaches neither the tail gate through Mtail's overlap nor `top` through its drain. On the schematic tail with the met5 coil the change reads 3.4 MHz/V at tt (peak 48 MHz/V), 3.5 MHz/V at ss_cold (peak 57 MHz/V, with the gate preset of failure note 28) and 6.4 MHz/V at ff_cold (peak 75 MHz/V). The tail gate now moves 0.06 to 0.2 mV in the window, against 0.6 mV before. On the extracted core with the stack coil refitted at 0.80 pF (`signoff run signoff/ossra.toml`) it reads 6.3 (tt), 9.4 (ss_cold), 5.7 (ss_hot), 8.9 (ff_cold) and 5.7 MHz/V (ff_hot), with peaks of 46 to 94 MHz/V. The stretch row is met at every corner.

## Attempt 5: capacitor from top to vss

A 45 x 45 um MIM (about 4 pF) from `top` to vss was tried against what still enters `top` in the first 20 ns, on the schematic cascoded tail. At ff_cold the change fell from 6.4 to 5.2 MHz/V and the peak from 75 to 52 MHz/V, but at ss_hot the change rose from 3.1 to 6.4 MHz/V and the peak from 34 to 41 MHz/V, while the phase-noise estimate at ss_hot stayed at -113.4 dBc/Hz. It helps one corner and hurts another, and the row holds without it, so it was not kept.

## Result

The cascoded tail is kept. In the window from 20 to 60 ns the tail gate moves -0.08 to -0.20 mV against Mref's gate and the core's current -2.5 to +1.7 uA, so the tail's path is closed to about a tenth of what it was. What is left, and the peak of the first 20 ns, enter through the rest of the IP on the supply. No run here splits that path further. The plan's diagnostic with the tail on a quiet supply put the rest of the IP at +3.3 MHz/V at tt and +6.7 MHz/V at ff_cold before the cascode (the buffer's supply, the footer's drive and vco_hold's switches).
