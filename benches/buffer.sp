vco_buffer driven like the tank at its smallest swing
* ----------------------------------------------------------------------
* buffer.sp    vco_buffer output levels, duty cycle and swing
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- tank conditions
* ss_hot gives the smallest tank swing, 0.39 V a side on the extracted core
* (osc and the model), and the drive is set 5% under it. The model puts the
* oscillating common mode at 0.58 to 0.62 V over the corners. The tank's
* 600 Ohm differential is the source
.param amplitude   = 0.37
.param common_mode = 0.60
.param frequency   = 2.442e9
.param source      = 300

* ---------------------------------------------------------------- supply and enable
vsupply vdd 0 dc {vdd}
venable enable_source 0 dc {vdd}
renable enable_source en 100

* ---------------------------------------------------------------- tank drive
vtp drive_p 0 dc {common_mode} sin({common_mode} {amplitude} {frequency})
rtp drive_p tp {source}
vtn drive_n 0 dc {common_mode} sin({common_mode} {-amplitude} {frequency})
rtn drive_n tn {source}

* ---------------------------------------------------------------- device under test and divider load
xdut vdd 0 en tp tn outp outn vco_buffer
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

* 60 periods, the last 40 measured after the coupling network has settled
let sine_terms = @vtp[sin]
let frequency = sine_terms[2]
let step = 1 / (400 * frequency)
let stop = 60 / frequency
tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(vdd)
let first = 8000
let last = 23999
if length(time) < 24000
  echo "transient ended early"
  quit 1
end

let supply = mean(v(vdd)[first,last])
let half = supply / 2
let duty_p = 100 * mean(v(outp)[first,last] gt half)
let duty_n = 100 * mean(v(outn)[first,last] gt half)
let low_p = 100 * minimum(v(outp)[first,last]) / supply
let low_n = 100 * minimum(v(outn)[first,last]) / supply
let high_p = 100 * maximum(v(outp)[first,last]) / supply
let high_n = 100 * maximum(v(outn)[first,last]) / supply
let swing = 500 * (maximum(v(outp)[first,last] - v(outn)[first,last]) - minimum(v(outp)[first,last] - v(outn)[first,last]))

* worst side: highest low level, lowest high level, duty furthest from half
let out_low_pct = low_p
if low_n > low_p
  let out_low_pct = low_n
end
let out_high_pct = high_p
if high_n < high_p
  let out_high_pct = high_n
end
let duty_pct = duty_p
if abs(duty_n - 50) > abs(duty_p - 50)
  let duty_pct = duty_n
end
echo "duty_p = $&duty_p"
echo "duty_n = $&duty_n"
echo "out_low_pct = $&out_low_pct"
echo "out_high_pct = $&out_high_pct"
echo "duty_pct = $&duty_pct"
echo "vout_mv = $&swing"
quit 0
.endc

.end
