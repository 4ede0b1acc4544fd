# ----------------------------------------------------------------------
# vco_varactor.tcl    tuning varactors and vctrl bypass
# ----------------------------------------------------------------------

file delete -force build/layout/vco_varactor.gds
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
# The kit's generators draw at the origin of the cell being edited, so each
# part gets a cell of its own, is placed by its origin and flattened at the end.

source layout/common/draw.tcl
proc place {cell x y} { load varactor_parts; area $x $y $x $y; getcell $cell child 0 0 }

# ---------------------------------------------------------------- parts
# 6 fingers of 5 um by 0.5 um, gates contacted on top, p-tap guard ring with
# metal 1 on its left and right sides
load varactor_device -force
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 5
dict set p l 0.5
dict set p nf 6
dict set p topc 1
dict set p botc 0
dict set p viagl 100
dict set p viagr 100
sky130::sky130_fd_pr__nfet_01v8_draw $p

# six 30 um by 27.5 um units in three columns of two
load varactor_bypass -force
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 27.5
dict set p nx 3
dict set p ny 2
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# ---------------------------------------------------------------- placement
# The two varactors sit either side of the tank's axis (x = 0) above the
# bypass, and every wire on the tn side mirrors its tp twin.
set side 6.0
set row  36.0

load varactor_parts -force
place varactor_device [expr {-$side}] $row
place varactor_device $side $row
place varactor_bypass 0 0

# ---------------------------------------------------------------- varactor wiring
foreach sign {-1 1} {
    set x [expr {$sign * $side}]

    # all seven diffusion strips joined below the gates: the tank node
    rect metal1 [expr {$x - 2.485}] [expr {$row - 2.95}] [expr {$x + 2.485}] [expr {$row - 2.55}]
    via1 [expr {$x - 0.5}] [expr {$row - 2.88}] [expr {$x + 0.5}] [expr {$row - 2.62}]
    set outer [expr {$sign * 14.0}]
    rect metal2 [expr {min($outer, $x)}] [expr {$row - 3.0}] [expr {max($outer, $x)}] [expr {$row - 2.5}]

    # gate pads joined, up to the vctrl strap
    rect metal1 [expr {$x - 2.205}] [expr {$row + 2.505}] [expr {$x + 2.205}] [expr {$row + 2.935}]
    via1 [expr {$x - 1.0}] [expr {$row + 2.59}] [expr {$x + 1.0}] [expr {$row + 2.85}]
    rect metal2 [expr {$x - 1.0}] [expr {$row + 2.54}] [expr {$x + 1.0}] [expr {$row + 4.6}]

    # outer side of the guard ring down to the bottom plates, vss
    set ring [expr {$x + $sign * 2.94}]
    via1 [expr {$ring - 0.13}] [expr {$row + 0.8}] [expr {$ring + 0.13}] [expr {$row + 1.8}]
    rect metal2 [expr {$ring - 0.35}] [expr {$row + 0.75}] [expr {$ring + 0.35}] [expr {$row + 1.85}]
    via2 [expr {$ring - 0.25}] [expr {$row + 0.9}] [expr {$ring + 0.25}] [expr {$row + 1.7}]
    rect metal3 [expr {$ring - 0.35}] 28.0 [expr {$ring + 0.35}] [expr {$row + 1.85}]
}

# ---------------------------------------------------------------- vctrl
rect metal2 -7.0 [expr {$row + 4.0}] 7.0 [expr {$row + 4.6}]
rect metal2 -1.0 [expr {$row + 4.0}] 1.0 [expr {$row + 5.6}]
via2 -0.3 [expr {$row + 4.1}] 0.3 [expr {$row + 4.5}]
rect metal3 -0.5 [expr {$row + 4.0}] 0.5 [expr {$row + 5.6}]
via3 -0.25 [expr {$row + 4.9}] 0.25 [expr {$row + 5.4}]
rect metal4 -0.5 29.5 0.5 [expr {$row + 5.6}]

# top plates joined above the bypass, clear of the bottom-plate stubs
rect metal4 -34.05 29.0 -33.53 30.5
rect metal4 -0.99 29.0 -0.47 30.5
rect metal4 32.07 29.0 32.59 30.5
rect metal4 -34.05 29.5 32.59 30.5

# ---------------------------------------------------------------- bypass bottom plates, vss
# the three columns' bottom plates joined across their gaps
foreach x {-16.53 16.53} {
    rect metal3 [expr {$x - 0.8}] 10.0 [expr {$x + 0.8}] 12.0
    rect metal3 [expr {$x - 0.8}] -12.0 [expr {$x + 0.8}] -10.0
}

# ---------------------------------------------------------------- ports
tag tp    metal2 -13.8 [expr {$row - 2.9}] -13.2 [expr {$row - 2.6}]
port make 1
tag tn    metal2 13.2 [expr {$row - 2.9}] 13.8 [expr {$row - 2.6}]
port make 2
tag vctrl metal2 -4.0 [expr {$row + 4.1}] -3.0 [expr {$row + 4.5}]
port make 3
tag vss   metal1 -9.0 [expr {$row - 1.0}] -8.88 [expr {$row + 0.0}]
port make 4

# ---------------------------------------------------------------- output
flatten vco_varactor
load vco_varactor
gds write build/layout/vco_varactor.gds
quit -noprompt
