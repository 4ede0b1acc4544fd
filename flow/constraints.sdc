# ----------------------------------------------------------------------
# constraints.sdc    clocks, ports and derates of ossra_cal
# ----------------------------------------------------------------------

current_design ossra_cal

# ---------------------------------------------------------------- clocks

# clk_ref at the top of its 16 to 40 MHz range. clk_div runs within 15%
# of clk_ref during a calibration, so it is timed 15% faster.
set ref_period 25.0
set div_period [expr {$ref_period / 1.15}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty 0.2 [all_clocks]

# clk_ref reaches the clk_div side only through the enable's synchroniser
# and the reset synchroniser's release, so those paths are false. The other
# way, the acknowledge and the activity count cross through synchronisers,
# and the count bus is read only once the acknowledge has fallen. The bus is
# still given one clk_ref period, datapath only, so that its bits arrive
# together. The same bound on the synchronisers' inputs costs nothing.
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref] $ref_period
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# ---------------------------------------------------------------- ports

set inputs  [get_ports {rst_n start manual band_in[*] wait_sel[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# band drives the bank's switch gates, about 0.2 pF on b2.
set_load 0.2 $outputs

set_input_delay  -clock clk_ref -max [expr {0.2 * $ref_period}] $inputs
set_input_delay  -clock clk_ref -min 1.0 $inputs
set_output_delay -clock clk_ref -max [expr {0.2 * $ref_period}] $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05
