# ----------------------------------------------------------------------
# vco_hold.tcl    switched poly divider holding vctrl
# ----------------------------------------------------------------------

file delete -force build/layout/vco_hold.gds
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
# The kit's generators draw at the origin of the cell being edited, so each
# part gets a cell of its own, is placed by its origin and flattened at the end.

source layout/common/draw.tcl
proc place {cell x y} { load hold_parts; area $x $y $x $y; getcell $cell child 0 0 }

# via through the strip of a device, 0.8 um along it
proc stripvia {x y} { via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}] }

# via1 and via2 stacked on a metal 1 ring side
proc stack {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ---------------------------------------------------------------- parts
# Each switch stack is drawn as one device. Its even strips are the middle
# node, the odd strips of one half the rail and of the other half the
# divider end, so the two transistors share the middle strips and each keeps
# the schematic's w, l and finger count. Gates are contacted on the side
# facing the inverters only.

proc mosfet {cell kind w l count extra} {
    load $cell -force
    area 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $count
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $p $extra]
}
mosfet hold_top        pfet 20 0.5  24 {topc 0 botc 1 viagr 100}
mosfet hold_bottom     nfet 16 0.5  8  {topc 1 botc 0 viagl 100 viagr 100}
mosfet hold_inverter_p pfet 2  0.35 1  {topc 1 botc 0 viagl 100}
mosfet hold_inverter_n nfet 1  0.15 1  {topc 1 botc 0 viagr 100}

proc resistor {cell length} {
    load $cell -force
    area 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $length
    dict set p viagl 100
    dict set p viagr 100
    sky130::sky130_fd_pr__res_high_po_1p41_draw $p
}
resistor hold_rtop 17.23
resistor hold_rbot 29.17

# ---------------------------------------------------------------- floorplan
# Resistors on the left with their vctrl heads level at the top, the pfet
# stack beside them, and under it the nfet stack and the two inverters.

set rbot_x   1.48
set rtop_x   4.6
set rbot_y   -17.315
set rtop_y   -11.345
set top_x    17.1
set top_y    -10.92
set bottom_x 10.64
set bottom_y -32.88
set p_y      -25.1
set n_y      -24.58
array set inverter_p {2 16.2 1 21.5}
array set inverter_n {2 18.9 1 24.2}

load hold_parts -force
place hold_rbot   $rbot_x $rbot_y
place hold_rtop   $rtop_x $rtop_y
place hold_top    $top_x $top_y
place hold_bottom $bottom_x $bottom_y
foreach stage {1 2} {
    place hold_inverter_p $inverter_p($stage) $p_y
    place hold_inverter_n $inverter_n($stage) $n_y
}
load hold_parts

# ---------------------------------------------------------------- pfet stack
# 24 fingers of 20 um on a 0.79 um pitch. Even strips are mid_top, odd
# strips left of the centre end_top and right of it vdd.

proc top_strip {k} { return [expr {$::top_x - 9.48 + 0.79 * $k}] }
proc top_gate  {j} { return [expr {$::top_x - 9.085 + 0.79 * $j}] }

foreach y {-3.0 -12.0} {
    rect metal2 [expr {[top_strip 0] - 0.3}] [expr {$y - 0.5}] [expr {[top_strip 24] + 0.3}] [expr {$y + 0.5}]
    for {set k 0} {$k <= 24} {incr k 2} { stripvia [top_strip $k] $y }
}
foreach y {-7.5 -16.5} {
    rect metal2 6.0 [expr {$y - 0.5}] [expr {[top_strip 11] + 0.35}] [expr {$y + 0.5}]
    rect metal2 [expr {[top_strip 13] - 0.35}] [expr {$y - 0.5}] 28.8 [expr {$y + 0.5}]
    for {set k 1} {$k <= 23} {incr k 2} { stripvia [top_strip $k] $y }
    via1 27.02 [expr {$y - 0.4}] 27.28 [expr {$y + 0.4}]
    via2 28.16 [expr {$y - 0.2}] 28.44 [expr {$y + 0.2}]
}

# gate bar over the bottom contacts
rect metal1 [expr {[top_gate 0] - 0.23}] -21.175 [expr {[top_gate 23] + 0.23}] -20.945

# ---------------------------------------------------------------- nfet stack
# 8 fingers of 16 um. Even strips are mid_bot, strips 1 and 3 end_bot and
# strips 5 and 7 vss.

proc bottom_strip {k} { return [expr {$::bottom_x - 3.16 + 0.79 * $k}] }
proc bottom_gate  {j} { return [expr {$::bottom_x - 2.765 + 0.79 * $j}] }

foreach y {-31.88 -39.88} {
    rect metal2 [expr {[bottom_strip 0] - 0.3}] [expr {$y - 0.5}] [expr {[bottom_strip 8] + 0.3}] [expr {$y + 0.5}]
    for {set k 0} {$k <= 8} {incr k 2} { stripvia [bottom_strip $k] $y }
}
foreach y {-27.88 -35.88} {
    rect metal2 5.2 [expr {$y - 0.5}] [expr {[bottom_strip 3] + 0.35}] [expr {$y + 0.5}]
    rect metal2 [expr {[bottom_strip 5] - 0.35}] [expr {$y - 0.5}] 14.8 [expr {$y + 0.5}]
    foreach k {1 3 5 7} { stripvia [bottom_strip $k] $y }
    via1 14.24 [expr {$y - 0.4}] 14.5 [expr {$y + 0.4}]
}

# gate bar over the top contacts
rect metal1 [expr {[bottom_gate 0] - 0.23}] -24.875 [expr {[bottom_gate 7] + 0.23}] -24.645

# ---------------------------------------------------------------- inverters
# Each stage is a pfet left of an nfet with their drains facing. Gates join
# in a metal 1 bar over both top contacts, and each source is tied to its
# own ring side.

foreach stage {1 2} {
    set xp $inverter_p($stage)
    set xn $inverter_n($stage)
    rect metal1 [expr {$xp - 0.155}] -24.075 [expr {$xn + 0.145}] -23.845
    rect metal1 [expr {$xp - 0.9}] -26.2 [expr {$xp - 0.3}] -24.9
    rect metal1 [expr {$xn + 0.2}] -25.1 [expr {$xn + 0.8}] -24.6
    via1 [expr {$xp + 0.19}] -24.89 [expr {$xp + 0.45}] -24.63
    via1 [expr {$xn - 0.36}] -24.89 [expr {$xn - 0.1}] -24.63
    rect metal2 [expr {$xp + 0.19}] -24.94 [expr {$xn - 0.1}] -24.58

    # input over the nfet's gate
    rect metal1 [expr {$xn - 0.2}] -24.075 [expr {$xn + 0.2}] -23.6
    via1 [expr {$xn - 0.15}] -23.98 [expr {$xn + 0.15}] -23.65

    # source ring sides: vdd through metal 3, vss down to the vss row
    stack [expr {$xp - 0.89}] -26.3
    via1 [expr {$xn + 0.66}] -25.55 [expr {$xn + 0.92}] -25.25
    rect metal2 [expr {$xn + 0.6}] -27.6 [expr {$xn + 0.98}] -25.25
}

# ---------------------------------------------------------------- holdb and holdn
# holdb rises from the first stage to the pfet gate bar and runs left to the
# second stage's input; holdn runs left to the nfet gate bar.
set x [top_gate 19]
rect metal1 [expr {$x - 0.23}] -21.45 [expr {$x + 0.23}] -20.945
via1 [expr {$x - 0.15}] -21.4 [expr {$x + 0.15}] -21.0
rect metal2 22.65 -24.94 [expr {$x + 0.15}] -21.0
rect metal2 [expr {$inverter_n(2) - 0.2}] -24.03 23.0 -23.6

set x [bottom_gate 7]
rect metal1 [expr {$x - 0.23}] -24.875 [expr {$x + 0.23}] -24.4
via1 [expr {$x - 0.15}] -24.86 [expr {$x + 0.15}] -24.46
rect metal2 [expr {$x - 0.15}] -24.94 [expr {$inverter_p(2) + 0.45}] -24.45

# ---------------------------------------------------------------- divider
# vctrl joins both top heads; end_top drops from the pfet rows to the bottom
# head of rtop and end_bot runs from the nfet rows to the bottom head of rbot.
via1 [expr {$rbot_x - 0.3}] -2.03 [expr {$rbot_x + 0.3}] -1.43
via1 [expr {$rtop_x - 0.3}] -2.03 [expr {$rtop_x + 0.3}] -1.43
rect metal2 [expr {$rbot_x - 0.38}] -2.1 [expr {$rtop_x + 0.38}] -1.36

rect metal2 6.0 -21.3 6.8 -7.0
via1 [expr {$rtop_x - 0.3}] -21.25 [expr {$rtop_x + 0.3}] -20.65
rect metal2 [expr {$rtop_x - 0.3}] -21.3 6.8 -20.6

rect metal2 5.2 -36.38 6.0 -27.38
via1 [expr {$rbot_x - 0.3}] -33.2 [expr {$rbot_x + 0.3}] -32.6
rect metal2 [expr {$rbot_x - 0.3}] -33.25 6.0 -32.55

# ---------------------------------------------------------------- supplies
# vss: both resistor rings and the nfet ring tied in metal 1, the nfet
# stack's vss rows run on under the inverters to their ring sides.
foreach y {-5.0 -12.0 -19.0} {
    rect metal1 [expr {$rbot_x + 1.155}] [expr {$y - 0.2}] [expr {$rtop_x - 1.155}] [expr {$y + 0.2}]
}
rect metal1 [expr {$rbot_x + 1.155}] -34.0 [expr {$bottom_x - 3.615}] -33.6
rect metal2 14.24 -28.38 [expr {$inverter_n(1) + 0.98}] -27.38

# vdd: the pfet stack's right ring side and rows down a metal 3 column to
# the inverters' pfet rings
rect metal3 27.9 -26.65 28.7 -7.0
rect metal3 [expr {$inverter_p(2) - 1.2}] -26.65 28.7 -25.95

# ---------------------------------------------------------------- ports and inner nets
tag vdd    metal3 27.95 -12.0 28.65 -11.0
port make 1
tag vss    metal2 20.0 -28.3 21.0 -27.46
port make 2
tag hold   metal2 [expr {$inverter_n(1) - 0.15}] -23.98 [expr {$inverter_n(1) + 0.15}] -23.65
port make 3
tag vctrl  metal2 2.5 -2.05 3.5 -1.41
port make 4
tag holdb   metal2 22.7 -23.0 23.1 -22.0
tag holdn   metal2 15.0 -24.9 15.5 -24.5
tag mid_top metal2 12.0 -3.4 13.0 -2.6
tag end_top metal2 6.1 -15.0 6.7 -14.0
tag mid_bot metal2 9.0 -32.3 10.0 -31.5
tag end_bot metal2 5.3 -31.0 5.9 -30.0

# ---------------------------------------------------------------- output
flatten vco_hold
load vco_hold
gds write build/layout/vco_hold.gds
quit -noprompt
