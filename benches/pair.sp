vco_pair small-signal bench
* ----------------------------------------------------------------------
* pair.sp    differential conductance and capacitance of vco_pair
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- operating conditions
* Tail current from the tail bench at ss_cold, 13 units with 0.35 V of V_SD
.param tail = 1.255m

* ---------------------------------------------------------------- supply, enable and tail
vsupply vdd 0 dc {vdd}
venable enable_source 0 dc {vdd}
renable enable_source en 1k
* An ideal source: at ss_cold it lifts top above vdd, where the real tail
* would leave saturation.
itail vdd top dc {tail}

* ---------------------------------------------------------------- device under test
xdut vdd 0 top tp tn en vco_pair

* ---------------------------------------------------------------- tank stand-in
* The inductor ties tp to tn at DC only, so the operating point is the
* symmetric one. At the carrier it adds 65 pS, far below the pair.
ltie tp tn 1

* ---------------------------------------------------------------- differential drive
idrive tn tp dc 0 ac 1

* ---------------------------------------------------------------- tank loss
* The coil model alone, driven the same way, gives the loss that the pair
* must overcome at this corner.
xcoil coil_p coil_n 0 coil
icoil coil_n coil_p dc 0 ac 1
* 100 MOhm gives the coil's ports a DC level, 2e-6 of its loss
rcoil coil_p 0 100meg

* ---------------------------------------------------------------- reference load
* Opened for the pair and set to the tank loss for the check. It carries no
* DC current, so the operating point stays the same.
rcheck tp tn 1e12

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------- pair alone
ac lin 1 2.442e9 2.442e9
let omega = 2 * pi * real(frequency)
let y_pair = 1 / (v(tp) - v(tn))
let g_ac = real(y_pair)
set g_pair = "$&g_ac"
let c_ff = 1e15 * imag(y_pair) / omega
set c_pair = "$&c_ff"
let g_coil_ac = real(1 / (v(coil_p) - v(coil_n)))
set g_coil = "$&g_coil_ac"

* ---------------------------------------------------------------- reference across tp and tn
* The same arithmetic must read back the 400 Ohm, which catches a wrong sign
* or a lost factor of two in the differential admittance.
alter rcheck = 400
ac lin 1 2.442e9 2.442e9
let y_both = 1 / (v(tp) - v(tn))
let g_reference = real(y_both) - $g_pair
let b_reference = imag(y_both) - 1e-15 * $c_pair * 2 * pi * real(frequency)
let r_reference = 1 / g_reference
if abs(r_reference - 400) > 4
  echo "reference of 400 Ohm read as $&r_reference Ohm"
  set failed = 1
end
if abs(b_reference) > 2.5e-5
  echo "reference read with $&b_reference S of susceptance"
  set failed = 1
end

* ---------------------------------------------------------------- operating point
op
let unbalance = abs(v(tp) - v(tn))
if unbalance > 1e-3
  echo "operating point not symmetric, tp - tn = $&unbalance V"
  set failed = 1
end
let top_v = v(top)
let tank_cm_v = v(tp)

if $failed = 1
  echo "checks failed, no figures"
  quit 1
end

* ---------------------------------------------------------------- figures
* g_ratio is the start-up margin, the pair's conductance against the coil's
let g_diff_ms = -1e3 * $g_pair
let r_coil_ohm = 1 / $g_coil
let g_ratio = -$g_pair / $g_coil
let c_diff_ff = $c_pair
let c_node_ff = 2 * $c_pair
echo "g_diff_ms = $&g_diff_ms"
echo "g_ratio = $&g_ratio"
echo "r_coil_ohm = $&r_coil_ohm"
echo "c_diff_ff = $&c_diff_ff"
echo "c_node_ff = $&c_node_ff"
echo "top_v = $&top_v"
echo "tank_cm_v = $&tank_cm_v"
quit 0
.endc

.end
