ossra_vco start-up from rest on the assembled core
* ----------------------------------------------------------------------
* core.sp    tank swing of the assembled core after enable
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- top level
.include "circuit/ossra_vco.sp"

* ---------------------------------------------------------------- supply, reference and control
vsupply  vdd      0 dc {vdd}
iref     iref     0 dc 100u
vcontrol control  0 dc 0.9
rcontrol control  vctrl 1k

* ---------------------------------------------------------------- band code 4, hold low
vb2   b2   0 dc {vdd}
vb1   b1   0 dc 0
vb0   b0   0 dc 0
vhold hold 0 dc 0

* ---------------------------------------------------------------- enable
* No initial condition: the tank starts from the coil model's own
* asymmetry, its underpass capacitance on tn.
venable en 0 dc 0 pulse(0 {vdd} 2n 0.1n 0.1n 1 2)

* ---------------------------------------------------------------- device under test and divider load
xdut   vdd 0 en hold b0 b1 b2 vctrl iref outp outn ossra_vco
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn)
tran 5p 150n 0 5p

* peak of either sign over the last 30 ns
let tank = v(xdut.tp) - v(xdut.tn)
meas tran high max tank from=120n to=150n
meas tran low  min tank from=120n to=150n
let tank_mv = 1000 * high
if -low > high
  let tank_mv = -1000 * low
end
echo "tank_mv = $&tank_mv"
.endc

.end
