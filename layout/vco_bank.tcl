# ----------------------------------------------------------------------
# vco_bank.tcl    3-bit binary switched MIM band bank
# ----------------------------------------------------------------------

file delete -force build/layout/vco_bank.gds build/layout/vco_bank.mag
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
source layout/common/draw.tcl
proc place {parent cell x y {orient ""}} {
    load $parent
    area $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Via stack centred on x y from metal 1 up to metal 3 or metal 4
proc stack {x y top} {
    area [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via1_draw
    area [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via2_draw
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top eq "metal4"} {
        area [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
        sky130::via3_draw
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# ---------------------------------------------------------------- parts
load bank_switch -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 18
dict set p l 0.15
dict set p nf 1
dict set p viagt 100
dict set p viagb 100
sky130::sky130_fd_pr__nfet_01v8_draw $p

load bank_pull -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 0.42
dict set p l 0.15
dict set p nf 1
dict set p viagl 100
dict set p botc 0
sky130::sky130_fd_pr__nfet_01v8_draw $p

load bank_cap -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 5.4
dict set p l 5.4
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

load bank_res -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 20
dict set p nx 3
dict set p viagt 100
dict set p viagb 100
sky130::sky130_fd_pr__res_high_po_0p35_draw $p

# ---------------------------------------------------------------- half unit
# The tp side, left of the axis at x = 0. The tn side is its mirror image.
#   x -15.4        tp rail (top level)
#   x -12.6        bias resistor, segments 0.83 um apart
#   x  -7.0        plate capacitor, bottom plate over the pull-down
#   x  -3.6        pull-down, source on the left
set pull_x -3.6
set pull_y 8.945
set cap_x -7.0
set cap_y 6.5
set res_x -12.6
set outer [expr {$res_x - 0.83}]
set inner [expr {$res_x + 0.83}]

load bank_half -force
place bank_half bank_pull $pull_x $pull_y
place bank_half bank_cap $cap_x $cap_y
place bank_half bank_res $res_x 0
load bank_half

# pull-down source to its own tap, tap up to the vss strap
rect metal1 -4.505 8.58 -3.705 9.0
rect metal1 -4.505 9.5 -4.275 13.0

# plate: switch, pull-down drain and capacitor bottom plate
rect metal1 -3.495 8.58 -0.105 8.80
rect metal1 -3.495 8.45 -2.75 8.95
stack -3.0 8.7 metal3
rect metal3 [expr {$cap_x + 3.5}] 8.45 -2.75 8.95

# bias resistor: tp at the bottom of the outer segment, plate at the top of
# the inner one
rect metal1 [expr {$outer - 0.125}] 11.4 [expr {$res_x + 0.125}] 12.05
rect metal1 [expr {$res_x - 0.125}] -12.05 [expr {$inner + 0.125}] -11.4
stack $inner 11.0 metal3
rect metal3 [expr {$inner - 0.25}] [expr {$cap_y + 2.5}] [expr {$cap_x - 3.4}] 11.25
stack $outer -11.0 metal4

# resistor taps to the vss straps
rect metal1 [expr {$res_x - 1.655}] 12.5 [expr {$res_x + 1.655}] 13.0
rect metal1 [expr {$res_x - 1.655}] -13.0 [expr {$res_x + 1.655}] -12.5

# tank side on metal 4: capacitor top plate and resistor, out to the rail
rect metal4 -15.4 [expr {$cap_y - 0.5}] [expr {$cap_x - 2.8}] [expr {$cap_y + 0.5}]
rect metal4 -15.4 -11.25 [expr {$outer + 0.25}] -10.75

# ---------------------------------------------------------------- unit
load bank_unit -force
place bank_unit bank_switch 0 0
place bank_unit bank_half 0 0
place bank_unit bank_half 0 0 h
load bank_unit

# bit strap over both pull-down gates and the switch gate
rect metal1 [expr {$pull_x - 0.145}] 9.16 [expr {-$pull_x + 0.145}] 9.39

# The lower gate contact is left open and needs the minimum metal area.
rect metal1 -0.145 -9.46 0.145 -9.16

# switch taps to the vss straps
rect metal1 -0.3 9.6 0.3 13.0
rect metal1 -0.3 -13.0 0.3 -9.6

# ---------------------------------------------------------------- bank
# Rows from the bottom, bit of each row. The three bits share one centroid,
# the middle row.
set pitch 26.5
set rows {2 1 2 0 2 1 2}
set bus_x {1.2 1.7 2.2}
set bottom [expr {-$pitch / 2}]
set top [expr {6 * $pitch + $pitch / 2}]

load bank_top -force
for {set row 0} {$row < 7} {incr row} {
    place bank_top bank_unit 0 [expr {$row * $pitch}]
}
load bank_top

# vss straps between rows, joined at both edges
for {set row 0} {$row <= 7} {incr row} {
    set y [expr {$bottom + $row * $pitch}]
    rect metal1 -17.0 [expr {$y - 0.3}] 17.0 [expr {$y + 0.3}]
}
rect metal1 -17.0 [expr {$bottom - 0.3}] -16.4 [expr {$top + 0.3}]
rect metal1 16.4 [expr {$bottom - 0.3}] 17.0 [expr {$top + 0.3}]

# tank rails, from the lowest strap to the highest
set rail_low -11.25
set rail_high [expr {6 * $pitch + $cap_y + 0.5}]
rect metal4 -16.0 $rail_low -14.8 $rail_high
rect metal4 14.8 $rail_low 16.0 $rail_high

# Bit buses on metal 2, one on each side of the axis, joined above the top
# row so that each bit loads both plates alike
for {set bit 0} {$bit < 3} {incr bit} {
    set x [lindex $bus_x $bit]
    set y [expr {$top + 1.0 + 0.8 * $bit}]
    rect metal2 [expr {-$x - 0.1}] [expr {$bottom + 1.0}] [expr {-$x + 0.1}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.1}] [expr {$bottom + 1.0}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect metal2 [expr {-$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}
for {set row 0} {$row < 7} {incr row} {
    set x [lindex $bus_x [lindex $rows $row]]
    set y [expr {$row * $pitch + 9.275}]
    foreach side {-1 1} {
        set xc [expr {$side * $x}]
        rect metal1 [expr {$xc - 0.25}] [expr {$y - 0.225}] [expr {$xc + 0.25}] [expr {$y + 0.225}]
        rect metal2 [expr {$xc - 0.25}] [expr {$y - 0.225}] [expr {$xc + 0.25}] [expr {$y + 0.225}]
        area [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
        sky130::via1_draw
    }
}

# ---------------------------------------------------------------- ports
set label_y [expr {$rail_high - 2.0}]
tag tp  metal4 -15.8 $label_y -15.0 [expr {$label_y + 2.0}]
port make 1
tag tn  metal4 15.0 $label_y 15.8 [expr {$label_y + 2.0}]
port make 2
for {set bit 0} {$bit < 3} {incr bit} {
    set y [expr {$top + 1.0 + 0.8 * $bit}]
    tag b$bit metal2 -0.5 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]
    port make [expr {3 + $bit}]
}
tag vss metal1 -16.9 $label_y -16.5 [expr {$label_y + 2.0}]
port make 6

# ---------------------------------------------------------------- output
flatten vco_bank
load vco_bank
gds write build/layout/vco_bank.gds
quit -noprompt
