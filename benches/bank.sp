vco_bank unit and plate bias bench
* ----------------------------------------------------------------------
* bank.sp    unit C and Q, code 0 and 7, plate DC
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- tank conditions
.param amplitude   = 0.5
.param common_mode = 0.70
.param frequency   = 2.442e9
.param standby     = {vdd}
.param edge        = 5n
.param rise        = 1n

* ---------------------------------------------------------------- bits
* Logic drivers of 1 kOhm output resistance, one for each bit of each bank
vhigh bit_high 0 dc {vdd}
rset_b0   bit_high set_b0   1k
rset_b1   0        set_b1   1k
rset_b2   0        set_b2   1k
rfull_b0  bit_high full_b0  1k
rfull_b1  bit_high full_b1  1k
rfull_b2  bit_high full_b2  1k

* ---------------------------------------------------------------- steady drive
* Banks at codes 1 and 7, each side driven through 1 ohm
vdrive_p_set   drive_p_set   0 dc {common_mode} sin({common_mode} {amplitude} {frequency})
vdrive_n_set   drive_n_set   0 dc {common_mode} sin({common_mode} {-amplitude} {frequency})
vdrive_p_full  drive_p_full  0 dc {common_mode} sin({common_mode} {amplitude} {frequency})
vdrive_n_full  drive_n_full  0 dc {common_mode} sin({common_mode} {-amplitude} {frequency})
rdrive_p_set   drive_p_set   p_set   1
rdrive_n_set   drive_n_set   n_set   1
rdrive_p_full  drive_p_full  p_full  1
rdrive_n_full  drive_n_full  n_full  1

xset   p_set   n_set   set_b0   set_b1   set_b2   0 vco_bank
xfull  p_full  n_full  full_b0  full_b1  full_b2  0 vco_bank

* ---------------------------------------------------------------- enable edge
* The tank waits at the standby level with no swing, then moves to the common
* mode as the swing ramps in over the rise time. Every bit is clear, so once
* settled this bank is also the code 0 load. The plates probed are those of
* the bit 0 unit, because the extracted netlist names no other unit's nets.
bedge_p drive_e_p 0 v = {standby} + ({common_mode} - {standby}) * min(max((time - {edge}) / {rise}, 0), 1)
+ + {amplitude} * min(max((time - {edge}) / {rise}, 0), 1) * sin(2 * pi * {frequency} * time)
bedge_n drive_e_n 0 v = {standby} + ({common_mode} - {standby}) * min(max((time - {edge}) / {rise}, 0), 1)
+ - {amplitude} * min(max((time - {edge}) / {rise}, 0), 1) * sin(2 * pi * {frequency} * time)
vdrive_p_clear drive_e_sense drive_e_p dc 0
rdrive_p_edge  drive_e_sense p_clear 1
rdrive_n_edge  drive_e_n     n_clear 1
xdut p_clear n_clear 0 0 0 0 vco_bank

* ---------------------------------------------------------------- reference load
* An ideal 100 fF with 10 kOhm in parallel, read by the same arithmetic, so
* that a wrong sign, phase or scale stops the bench
vdrive_p_ref drive_p_ref 0 dc {common_mode} sin({common_mode} {amplitude} {frequency})
rdrive_p_ref drive_p_ref p_ref 1
cref p_ref 0 100f
rref p_ref 0 10k

.control
set num_threads=1
save v(p_set) i(vdrive_p_set) v(p_clear) i(vdrive_p_clear) v(p_full) i(vdrive_p_full)
+ v(p_ref) i(vdrive_p_ref)
+ v(xset.xunit0.plate_a) v(xdut.xunit0.plate_a) v(xdut.xunit0.plate_b)

* the drive's frequency, read back from the source
let sine_terms = @vdrive_p_set[sin]
let frequency = sine_terms[2]
let omega = 2 * pi * frequency
let step = 1 / (400 * frequency)
let stop = 253 / frequency

* 253 periods at 400 points a period; the last 16 are measured
tran $&step $&stop 0 $&step
linearize v(p_set) i(vdrive_p_set) v(p_clear) i(vdrive_p_clear) v(p_full) i(vdrive_p_full) v(p_ref) i(vdrive_p_ref) v(xset.xunit0.plate_a) v(xdut.xunit0.plate_a) v(xdut.xunit0.plate_b)
set failed = 0
let last = length(time) - 2
let first = last - 6399
if length(time) < 100000
  echo "transient ended early"
  set failed = 1
  let first = 0
end
let phase = omega * time[first,last]
let cosine = cos(phase)
let sine = sin(phase)

* first harmonic of each bank: C in fF, G in uS
foreach device set clear full ref
  let volts = v(p_$device)[first,last]
  let amps = -i(vdrive_p_$device)[first,last]
  let vc = 2 * mean(volts * cosine)
  let vs = 2 * mean(volts * sine)
  let ic = 2 * mean(amps * cosine)
  let is = 2 * mean(amps * sine)
  let magnitude = vc * vc + vs * vs
  let c_$device = 1e15 * ((ic * vs - is * vc) / magnitude) / omega
  let g_$device = 1e6 * (ic * vc + is * vs) / magnitude
end

if abs(c_ref - 100) > 1
  echo "reference capacitance read as $&c_ref fF, not 100 fF"
  set failed = 1
end
if abs(g_ref - 100) > 1
  echo "reference conductance read as $&g_ref uS, not 100 uS"
  set failed = 1
end

* plate bias: set unit of the code 1 bank, clear unit of the enable run
let on_plate = 1e3 * mean(v(xset.xunit0.plate_a)[first,last])
let off_plate = 1e3 * mean(v(xdut.xunit0.plate_a)[first,last])
let lowest_a = minimum(v(xdut.xunit0.plate_a))
let lowest_b = minimum(v(xdut.xunit0.plate_b))
let lowest = 1e3 * lowest_a
if lowest_b < lowest_a
  let lowest = 1e3 * lowest_b
end

if $failed = 1
  echo "checks failed, no figures"
  quit 1
end

* A clear unit is a seventh of the clear bank, wiring included. A set unit is
* a clear unit plus the step from code 0 to code 1.
let c_off = c_clear / 7
let g_off = g_clear / 7
let c_step = c_set - c_clear
let c_on = c_off + c_step
let g_on = g_off + g_set - g_clear
let q_on = c_on * 1e-15 * omega / (g_on * 1e-6)
let q_off = c_off * 1e-15 * omega / (g_off * 1e-6)
let c_code0 = c_clear
let c_code7 = c_full
echo "c_step_ff = $&c_step"
echo "c_on_ff = $&c_on"
echo "c_off_ff = $&c_off"
echo "q_on = $&q_on"
echo "q_off = $&q_off"
echo "g_on_us = $&g_on"
echo "g_off_us = $&g_off"
echo "c_code0_ff = $&c_code0"
echo "c_code7_ff = $&c_code7"
echo "plate_on_mv = $&on_plate"
echo "plate_off_mv = $&off_plate"
echo "plate_min_mv = $&lowest"
quit 0
.endc

.end
