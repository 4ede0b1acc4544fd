# ----------------------------------------------------------------------
# tank_stack_text.toml    tank input with stacks as a string, not a list
# ----------------------------------------------------------------------

[band]
f_min_ghz       = 2.27
f_max_ghz       = 2.66
f_carrier_ghz   = 2.442
srf_ratio       = 3.0

[load]
c_fixed_side_pf = 0.78
alpha           = 2.8

[coil]
d_out_max_um    = 300.0
turns_grid      = 0.25
length_grid_um  = 0.5
stacks          = "met4_met5"
