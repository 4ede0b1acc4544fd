* tail mirror bench: current, saturation, filter corner, supply rejection

* ----------------------------------------------------------------------
* tail.sp    vco_tail current, saturation, filter and supply rejection
* ----------------------------------------------------------------------

* ---------------------------------------------------------------- supply, sink and held top
vsupply vdd  0 dc {vdd} ac 0
isink   iref 0 dc 100u  ac 0
vtop    top  0 dc {vdd-0.35}
xdut    vdd 0 iref top vco_tail

.control
set num_threads=1

* ---------------------------------------------------------------- bias
op
let vdd_v    = v(vdd)
let i_tail_ma = i(vtop)*1e3
let vsg_ref_mv = (v(vdd)-v(xdut.bias))*1e3
let cascode_bias_mv = (v(xdut.bias)-v(iref))*1e3
echo "i_tail_ma = $&i_tail_ma"
echo "vsg_ref_mv = $&vsg_ref_mv"
echo "cascode_bias_mv = $&cascode_bias_mv"

* ---------------------------------------------------------------- saturation
let top_lo = vdd_v-0.6
dc vtop $&top_lo $&vdd_v 1m
let id = i(vtop)
let vsd = v(vdd)-v(top)
meas dc i_at_500 find id when vsd=0.5
meas dc i_at_300 find id when vsd=0.3
let i_edge = 0.95*i_at_500
meas dc vsd_edge find vsd when id=$&i_edge
let vsd_sat_mv = vsd_edge*1e3
let g_out_ua_per_v = (i_at_500-i_at_300)/0.2*1e6
let r_out_kohm = 0.2/(i_at_500-i_at_300)/1e3
echo "vsd_sat_mv = $&vsd_sat_mv"
echo "g_out_ua_per_v = $&g_out_ua_per_v"
echo "r_out_kohm = $&r_out_kohm"

* ---------------------------------------------------------------- filter
* AC current into iref reaches the reference gate through the cascode bias resistor.
* v(gate)/i has its pole at C (R + 1/gm), and v(gate)/v(bias) at RC alone.
* Together with the DC 1/gm they give R and C.
alter @isink[acmag]=1
ac dec 200 1k 100meg
let h_all = mag(v(xdut.gate))/mag(v(xdut.gate)[0])
let h_rc  = mag(v(xdut.gate)/v(xdut.bias))
let r_diode = mag(v(xdut.bias)[0])
meas ac f_all when h_all=0.70711 fall=1
meas ac f_rc  when h_rc=0.70711 fall=1
let filter_mhz = f_all/1e6
let tau_all = 1/(2*pi*f_all)
let tau_rc  = 1/(2*pi*f_rc)
let c_gate  = (tau_all-tau_rc)/r_diode
let gate_pf = c_gate*1e12
let r_filter_kohm = tau_rc/c_gate/1e3
let r_diode_kohm = r_diode/1e3
echo "filter_mhz = $&filter_mhz"
echo "gate_pf = $&gate_pf"
echo "r_filter_kohm = $&r_filter_kohm"
echo "r_diode_kohm = $&r_diode_kohm"

* ---------------------------------------------------------------- supply rejection
* top stays fixed to ground here, so the whole supply step lands on V_SD.
alter @isink[acmag]=0
alter @vsupply[acmag]=1
ac lin 1 1k 1k
let i_per_vdd_ua_per_v = mag(i(vtop))*1e6
echo "i_per_vdd_ua_per_v = $&i_per_vdd_ua_per_v"
.endc

.end
