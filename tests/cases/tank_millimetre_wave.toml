# ----------------------------------------------------------------------
# tank_millimetre_wave.toml    tank input at 58.6 GHz offering both stacks
# ----------------------------------------------------------------------

# The skin depth here is 0.34 um, so met4 under met5 lowers the AC sheet
# resistance by 2% only, while the oxide under the stack is a third thinner.

[band]
f_min_ghz       = 55.0
f_max_ghz       = 64.0
f_carrier_ghz   = 58.6
srf_ratio       = 1.5

[load]
c_fixed_side_pf = 0.05
alpha           = 2.8

[coil]
d_out_max_um    = 300.0
turns_grid      = 0.25
length_grid_um  = 0.5
stacks          = ["met5", "met4_met5"]
