# Phase noise

The stretch row holds the phase-noise estimate at 1 MHz offset to at most -117 dBc/Hz at every corner, beside the binding -110 dBc/Hz. ss_hot binds, because met5's and met4's temperature coefficients raise the coil's loss there and the swing is smallest. Each attempt below names its change and the figure of `signoff sim CONFIG noise --corner ss_hot` (model, code 4 and 0.9 V), with the other rows that the change moves. Trials of the tail ran on copies of its netlist under `build/`, with the other blocks extracted.

## Starting point

With the 13-unit tail and the 6.00 nH met5 coil, the extracted core reads -112.4 dBc/Hz at ss_hot and -115.8 at tt (`signoff run signoff/ossra.toml`). A map of the reference current made on that core (plan, section 10) put -117 dBc/Hz at ss_hot at about 2.5 times today's tail current, where the cold corners lose the tail's saturation.

## Attempt 1: cascoded tail

The cascode of the pushing and step attempts leaves the tail current within a few percent and adds no noise that reaches the tank, because the tail's noise is common mode. On the schematic tail the estimate reads -112.3 dBc/Hz at ss_hot, the same as before within the model's settling.

## Attempt 2: tail of 15 units

Two more Mtail and cascode units (about 1.45 mA) lift the swing at ss_hot from 773 to 873 mV and the estimate to -113.1 dBc/Hz (schematic tail, met5 coil). The cost falls on the cold corners, where the swing is voltage-limited: the cascode's margin over its V_dsat at ss_cold falls from 116 to 81 mV, pushing at ff_cold rises from 1.3 to 5.0 MHz/V, and code 4 falls by about 23 MHz, which would need the coil refitted and the tail array redrawn. The 0.85 dB leaves the row 3.9 dB short, so the change was not kept.

## Attempt 3: met4 joined under met5

The sizer now offers the coil on met5 alone or on met4 and met5 joined by vias, with each stack's metal and oxide figures, and the GP keeps the stack with the higher R_tank. It chose the stack: 640 ohm against 563 ohm on met5 alone (sizer model), a Q of 6.24 at the carrier in the netlist at tt and a self-resonance of 7.95 GHz. With the coil refitted to keep code 4 near 2442 MHz at tt (fixed load 0.80 pF a side, 6.006 nH), the extracted core reads -113.4 dBc/Hz at ss_hot. The coil was kept.

## Attempt 4: a third more current

Mref cut from four fingers to three raises the mirror's ratio to 17.3 and the tail current to about 1.66 mA. The estimate reaches -115.0 dBc/Hz at ss_hot (schematic tail, stack coil at 0.78 pF), but at ss_cold the cascode falls out of saturation over part of the cycle (26 mV under its V_dsat), pushing reads 61.4 MHz/V at ss_cold and 17.7 MHz/V at ff_cold, the step 12.2 MHz/V at ff_cold, and code 4 falls by about 60 MHz. It was not kept.

## Result

The stretch row stays missed at ss_hot with a best figure of -113.4 dBc/Hz on the kept design, and at ff_hot. One tail current cannot serve both the current-limited hot corners and the voltage-limited cold ones. The lever that remains is a current chosen per part, set by a calibration of the swing before the band search.
