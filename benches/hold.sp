vco_hold settling, level, current and leakage
* ----------------------------------------------------------------------
* hold.sp    vco_hold settling into the loop filter
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- hold edge
* Rises at 1 us in 1 ns from the bench's own rail-to-rail driver
vhold hold 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1 2)

* ---------------------------------------------------------------- filter starting at 0.3 V
* R1 16 kOhm with C1 200 pF across C2 20 pF, beside the IP's own 9.9 pF
vsup_low  vdd_low  0 dc {vdd}
xlow      vdd_low  0 hold low vco_hold
r1_low    low      c1_low 16k
c1_low    c1_low   0      200p
c2_low    low      0      20p
cip_low   low      0      9.9p

* ---------------------------------------------------------------- filter starting at 1.5 V
vsup_high vdd_high 0 dc {vdd}
xhigh     vdd_high 0 hold high vco_hold
r1_high   high     c1_high 16k
c1_high   c1_high  0       200p
c2_high   high     0       20p
cip_high  high     0       9.9p

.ic v(low)=0.3 v(c1_low)=0.3 v(high)=1.5 v(c1_high)=1.5

* ---------------------------------------------------------------- leakage with hold low
vsup_off  vdd_off  0 dc {vdd}
xoff_low  vdd_off  0 0 force_low  vco_hold
xoff_high vdd_off  0 0 force_high vco_hold
vforce_low  force_low  0 dc 0.3
vforce_high force_high 0 dc 1.5

.control
set num_threads=1

* ---------------------------------------------------------------- leakage
* Either sign counts, since the loop filter integrates both.
op
let leak = vector(2)
let leak[0] = abs(i(vforce_low))*1e9
let leak[1] = abs(i(vforce_high))*1e9
let leak_na = vecmax(leak)
let off_supply_na = -i(vsup_off)/2*1e9
echo "leak_na = $&leak_na"
echo "off_supply_na = $&off_supply_na"

* ---------------------------------------------------------------- settling
tran 5n 41u 0 20n
let half = v(vdd_low)[0]/2
meas tran hold_up when v(hold)=$&half rise=1
meas tran final_low  avg v(low)  from=40u to=41u
meas tran final_high avg v(high) from=40u to=41u
let band = 5m
let error_low  = abs(v(low)-final_low)
let error_high = abs(v(high)-final_high)
* A measure that finds nothing leaves its vector undefined, so the lines
* that use it fail and settle_us is never printed.
meas tran last_low  when error_low=$&band  cross=last
meas tran last_high when error_high=$&band cross=last
let last = vector(2)
let last[0] = last_low
let last[1] = last_high
let settle_us = (vecmax(last)-hold_up)*1e6
echo "settle_us = $&settle_us"

* ---------------------------------------------------------------- level and current
let level_pct = final_low/v(vdd_low)[length(v(vdd_low))-1]*100
meas tran supply_low  avg i(vsup_low)  from=40u to=41u
meas tran supply_high avg i(vsup_high) from=40u to=41u
let supply = vector(2)
let supply[0] = -supply_low*1e6
let supply[1] = -supply_high*1e6
let hold_ua = vecmax(supply)
echo "level_pct = $&level_pct"
echo "hold_ua = $&hold_ua"
.endc

.end
