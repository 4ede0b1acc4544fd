# Pushing

The row holds pushing at code 4 and 0.9 V to at most 20 MHz/V over 1.71 to 1.89 V at every corner, with a stretch goal of 8 MHz/V. Each attempt below names its change and the figures from `signoff sim signoff/ossra.toml pushing --corner CORNER` on the schematic.

## Starting point

With a tail of 18 units (1.75 mA) the row missed at ff_cold with 27.4 MHz/V. The other corners read 11.1 (tt), 19.8 (ss_cold), 12.1 (ss_hot) and 14.4 MHz/V (ff_hot). At ff_cold the tank common mode and the mean of top held within 1.5 mV over the supply range, while the swing rose 0.25% and frequency fell 0.1% for each 90 mV. The tail's channel-length modulation raises the current with vdd, and the swing, which is largest at the cold corners, converts that into frequency through the varactor's and the pair's nonlinear capacitance.

## Attempt 1: tail of 15 units

The tail was cut to 15 units (1.45 mA at tt), the filter resistor lengthened to keep the 1 MHz corner, and the coil resized for the lighter swing (sizer load 0.77 pF a side, 6.80 nH). The swing at ff_cold fell from 1.52 V to 1.41 V. Pushing now reads 10.2 (tt), 18.5 (ss_cold), 11.0 (ss_hot), 15.3 (ff_cold) and 12.4 MHz/V (ff_hot), so the row is met at every corner. The stretch goal of 8 MHz/V is missed at every corner.

## Attempt 2: tail of 13 units

The supply step's third attempt (`doc/attempts/step.md`) cut the tail to 13 units (1.26 mA), with the filter resistor lengthened to 21.4 um to keep the corner. On the schematic with the 6.80 nH coil, pushing read 10.3 (tt), 8.4 (ss_cold), 8.4 (ss_hot), 14.9 (ff_cold) and 10.8 MHz/V (ff_hot). The core was then drawn, and the coil resized to 6.00 nH for the extracted wiring. On the extracted core (`signoff run signoff/ossra.toml`) pushing reads 8.5 (tt), 17.8 (ss_cold), 6.5 (ss_hot), 10.2 (ff_cold) and 9.0 MHz/V (ff_hot). The row is met at every corner, and the stretch goal of 8 MHz/V is met at ss_hot alone.

## Attempt 3: cascoded tail

Both supply paths pass through the tail current, so the tail got a cascode: 13 pfets of 320/0.5 um between Mtail's drain (`mid`) and `top`, each with its n-well on its own source, and their gates on the reference branch 120 mV under Mref's gate through a 1.2 kOhm res_high_po (plan section 10). Mtail then sits at a fixed V_SD of about 200 mV under vdd, and the tail alone moves by 2.2 to 3.3 uA/V with top held, against 59 to 70 uA/V before (noise bench, tail block run at 1.71 and 1.89 V). On the schematic tail with the met5 coil, pushing first read 17.8 MHz/V at ss_cold, which was the tail gate still settling in the window (failure note 28). With the gate settled to 0.05 mV it reads 1.9 (tt), 0.57 (ss_cold) and 1.3 MHz/V (ff_cold).

On the extracted core with the drawn cascode and the coil that the sizer then chose on met4 and met5, refitted at 0.80 pF (`signoff run signoff/ossra.toml`), pushing reads 4.4 (tt), 2.5 (ss_cold), 4.4 (ss_hot), 3.9 (ff_cold) and 3.2 MHz/V (ff_hot). The model's product of dI_tail/dvdd and df/dI_tail is -0.17 to -0.57 MHz/V at the same corners, so what is left comes from the rest of the IP on the supply (the buffer, the footer's and the band bits' drive). On the assembled macro the pushing bench's runs show the frequency falling as vdd rises at every corner, so that rest has the product's sign. The stretch row of 8 MHz/V is met at every corner.
