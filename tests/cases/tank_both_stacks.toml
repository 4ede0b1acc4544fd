# ----------------------------------------------------------------------
# tank_both_stacks.toml    tank input at 2.4 GHz offering both stacks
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
stacks          = ["met5", "met4_met5"]
