# Pushing

The row holds pushing at code 4 and 0.9 V to at most 20 MHz/V over 1.71 to 1.89 V at every corner, with a stretch goal of 8 MHz/V. Each attempt below names its change and the figures from `signoff sim signoff/ossra.toml pushing --corner CORNER` on the schematic.

## Starting point

With a tail of 18 units (1.75 mA) the row missed at ff_cold with 27.4 MHz/V. The other corners read 11.1 (tt), 19.8 (ss_cold), 12.1 (ss_hot) and 14.4 MHz/V (ff_hot). At ff_cold the tank common mode and the mean of top held within 1.5 mV over the supply range, while the swing rose 0.25% and frequency fell 0.1% for each 90 mV. The tail's channel-length modulation raises the current with vdd, and the swing, which is largest at the cold corners, converts that into frequency through the varactor's and the pair's nonlinear capacitance.

## Attempt 1: tail of 15 units

The tail was cut to 15 units (1.45 mA at tt), the filter resistor lengthened to keep the 1 MHz corner, and the coil resized for the lighter swing (sizer load 0.77 pF a side, 6.80 nH). The swing at ff_cold fell from 1.52 V to 1.41 V. Pushing now reads 10.2 (tt), 18.5 (ss_cold), 11.0 (ss_hot), 15.3 (ff_cold) and 12.4 MHz/V (ff_hot), so the row is met at every corner. The stretch goal of 8 MHz/V is missed at every corner.

## Attempt 2: tail of 13 units

The supply step's third attempt (`doc/attempts/step.md`) cut the tail to 13 units (1.26 mA), with the filter resistor lengthened to 21.4 um to keep the corner. On the schematic with the 6.80 nH coil, pushing read 10.3 (tt), 8.4 (ss_cold), 8.4 (ss_hot), 14.9 (ff_cold) and 10.8 MHz/V (ff_hot). The core was then drawn, and the coil resized to 6.00 nH for the extracted wiring. On the extracted core (`signoff run signoff/ossra.toml`) pushing reads 8.5 (tt), 17.8 (ss_cold), 6.5 (ss_hot), 10.2 (ff_cold) and 9.0 MHz/V (ff_hot). The row is met at every corner, and the stretch goal of 8 MHz/V is met at ss_hot alone.
