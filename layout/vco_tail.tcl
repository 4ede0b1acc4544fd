# ----------------------------------------------------------------------
# vco_tail.tcl    cascoded PMOS tail mirror with gate filter
# ----------------------------------------------------------------------

file delete -force build/layout/vco_tail.gds
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
# The kit's generators draw at the origin of the cell being edited, so each
# part gets a cell of its own, is placed by its origin and flattened at the end.

source layout/common/draw.tcl
proc place {cell x y {turn {}}} { load tail_parts; area $x $y $x $y; getcell $cell {*}$turn child 0 0 }

# Tap ring from the kit's guard-ring routine, with metal 1 on its left and
# right sides. The routine fills the ring's inside with its well, so a p-well
# fill is cut back to a frame round the ring.
proc ring {cell width height diff contact well} {
    load $cell -force
    set p [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $contact sub_type $well \
        viagl 100 viagr 100]]
    area 0 0 0 0
    sky130::guard_ring $width $height $p
    if {$well eq "pwell"} {
        area [expr {1.0 - $width / 2}] [expr {1.0 - $height / 2}] [expr {$width / 2 - 1.0}] [expr {$height / 2 - 1.0}]
        erase pwell
    }
}

# Vertical n-tap strip between two segments of an array
proc ntap {x y0 y1} {
    rect nsc [expr {$x - 0.085}] [expr {$y0 + 0.45}] [expr {$x + 0.085}] [expr {$y1 - 0.45}]
    rect nsd [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect li  [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    area [expr {$x - 0.085}] [expr {$y0 + 0.45}] [expr {$x + 0.085}] [expr {$y1 - 0.45}]
    sky130::mcon_draw vert
}

# ---------------------------------------------------------------- parts
proc pfet {cell length count} {
    load $cell -force
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w 80
    dict set p l $length
    dict set p nf $count
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    sky130::sky130_fd_pr__pfet_01v8_draw $p
}
pfet tail_dummy           1   1
pfet tail_dummy4          1   4
pfet tail_mtail9          1   9
pfet tail_mref            1   4
pfet tail_mtail17         1   17
pfet tail_cascode_dummy4  0.5 4
pfet tail_cascode26       0.5 26

ring tail_nring          89.1  84.5 nsd nsc nwell
ring tail_cascode_nring  49.96 84.5 nsd nsc nwell
ring tail_pring          157.0 96.0 psd psc pwell

proc resistor {cell length} {
    load $cell -force
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $length
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $p
}
resistor tail_rfilt 20.0
resistor tail_rbias 4

proc mim {cell side count} {
    load $cell -force
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    dict set p nx $count
    dict set p ny $count
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
}
mim tail_cfilt 30 2
mim tail_ccas  20 1

# ---------------------------------------------------------------- arrays
# Mtail array: 66 fingers of 80 um by 1 um in three segments of 22 on a
# 1.29 um pitch. Cascode array: 60 fingers of 80 um by 0.5 um in two
# segments of 30 on a 0.79 um pitch, in an n-well of its own on mid, 1.95 um
# clear of the vdd n-well. An n-tap strip between segments keeps every point
# of the p-diffusion within the 15 um latch-up distance of a tap. Devices
# inside a segment share their end strips, so the diffusion runs unbroken
# there. Dummies sit at both ends of each array, on vdd and on mid:
#   Mtail    dummy 5, Mtail 17 | Mtail 9, Mref 4, Mtail 9 | Mtail 17, dummy 5
#   cascode  dummy 4, Mcas 26  | Mcas 26, dummy 4

array set origin  {tail 0.0   cascode 91.58}
array set pitch   {tail 1.29  cascode 0.79}
array set segment {tail 29.78 cascode 25.1}
proc strip {array seg j} {
    return [expr {$::origin($array) + $seg * $::segment($array) + $j * $::pitch($array)}]
}
proc centre {array seg first count} {
    return [expr {[strip $array $seg $first] + $count * $::pitch($array) / 2.0}]
}

# n-tap strips midway between segments, and each n-well ring's two sides;
# the rings are centred on their arrays
set taps          [list [expr {[strip tail 0 22] + 0.7}] [expr {[strip tail 1 22] + 0.7}]]
set sides         {-0.58 88.52}
set cascode_taps  [list [expr {[strip cascode 0 30] + 0.7}]]
set cascode_sides {91.0 140.96}

load tail_parts -force
place tail_dummy          [centre tail 0 0 1]      0
place tail_dummy4         [centre tail 0 1 4]      0
place tail_mtail17        [centre tail 0 5 17]     0
place tail_mtail9         [centre tail 1 0 9]      0
place tail_mref           [centre tail 1 9 4]      0
place tail_mtail9         [centre tail 1 13 9]     0
place tail_mtail17        [centre tail 2 0 17]     0
place tail_dummy4         [centre tail 2 17 4]     0
place tail_dummy          [centre tail 2 21 1]     0
place tail_cascode_dummy4 [centre cascode 0 0 4]   0
place tail_cascode26      [centre cascode 0 4 26]  0
place tail_cascode26      [centre cascode 1 0 26]  0
place tail_cascode_dummy4 [centre cascode 1 26 4]  0
place tail_nring          [strip tail 1 11]        0.75
place tail_cascode_nring  [lindex $cascode_taps 0] 0.75
place tail_pring          66.5 3.0
place tail_rfilt          -8.0 0
place tail_rbias          92.0 47.6 90
place tail_cfilt          [strip tail 1 11] -2.0
place tail_ccas           112.0 12.0

foreach x [concat $taps $cascode_taps] { ntap $x -41.5 43.0 }

# ---------------------------------------------------------------- gate bars
# Every gate is contacted at the top. Mtail bars reach up to the gate strap
# and cascode bars to the iref strap; the Mref bar stays low under the bias
# riser.
proc gatebar {array seg first count top} {
    set last [expr {$first + $count - 1}]
    rect metal1 [expr {[strip $array $seg $first] + 0.165}] 40.025 \
        [expr {[strip $array $seg $last] + $::pitch($array) - 0.165}] $top
}
gatebar tail    0 5 17  41.8
gatebar tail    1 0 9   41.8
gatebar tail    1 13 9  41.8
gatebar tail    2 0 17  41.8
gatebar tail    1 9 4   40.525
gatebar cascode 0 4 26  41.8
gatebar cascode 1 0 26  41.8

# dummy gates to the array's outer strip
proc dummygates {array seg first count outer} {
    set left  [expr {[strip $array $seg $first] + 0.165}]
    set right [expr {[strip $array $seg [expr {$first + $count - 1}]] + $::pitch($array) - 0.165}]
    set x     [strip $array $seg $outer]
    rect metal1 [expr {min($left, $x - 0.115)}] 40.025 [expr {max($right, $x + 0.115)}] 40.255
    rect metal1 [expr {$x - 0.115}] 39.8 [expr {$x + 0.115}] 40.255
}
dummygates tail    0 0 5  0
dummygates tail    2 17 5 22
dummygates cascode 0 0 4  0
dummygates cascode 1 26 4 30

# ---------------------------------------------------------------- source and drain straps
# Metal 2 straps cross the arrays. The vdd rows take the Mtail sources and
# dummies, their taps and ring sides. The mid rows take the Mtail drains but
# Mref's (strips 10 and 12 of the middle segment) and run on over the cascode
# array to its sources, dummies, tap and ring sides. Over the cascode array
# the vdd rows become top rows for its drains, gathered by a metal 3 column.
proc stripvia {x y} { via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}] }

set vdd_rows {-32 -12 8 28}
set mid_rows {-22 -2 18 36}

foreach y $vdd_rows {
    rect metal2 -0.9 [expr {$y - 0.5}] 88.9 [expr {$y + 0.5}]
    foreach seg {0 1 2} {
        for {set j 1} {$j < 22} {incr j 2} { stripvia [strip tail $seg $j] $y }
    }
    foreach x [concat [strip tail 0 0] [strip tail 0 2] [strip tail 0 4] [strip tail 2 18] \
                   [strip tail 2 20] [strip tail 2 22] $taps $sides] {
        stripvia $x $y
    }
}

foreach y $mid_rows {
    rect metal2 0 [expr {$y - 0.5}] 141.3 [expr {$y + 0.5}]
    foreach seg {0 1 2} {
        for {set j 0} {$j <= 22} {incr j 2} {
            if {$seg == 0 && $j <= 4} continue
            if {$seg == 2 && $j >= 18} continue
            if {$seg == 1 && ($j == 10 || $j == 12)} continue
            stripvia [strip tail $seg $j] $y
        }
    }
    foreach seg {0 1} {
        for {set j 0} {$j <= 30} {incr j} {
            set dummy [expr {($seg == 0 && $j <= 4) || ($seg == 1 && $j >= 26)}]
            if {$j % 2 == 0 || $dummy} { stripvia [strip cascode $seg $j] $y }
        }
    }
    foreach x [concat $cascode_taps $cascode_sides] { stripvia $x $y }
}

set top_rows $vdd_rows
foreach y $top_rows {
    rect metal2 [expr {[strip cascode 0 5] - 0.4}] [expr {$y - 0.5}] 143.5 [expr {$y + 0.5}]
    foreach seg {0 1} {
        for {set j 1} {$j < 30} {incr j 2} {
            if {($seg == 0 && $j < 4) || ($seg == 1 && $j > 26)} continue
            stripvia [strip cascode $seg $j] $y
        }
    }
    via2 141.7 [expr {$y - 0.3}] 143.3 [expr {$y + 0.3}]
}
rect metal3 141.5 -33.0 143.5 29.0

# ---------------------------------------------------------------- Mref drains and gate, bias
rect metal2 [expr {[strip tail 1 9] - 0.2}] 37.0 [expr {[strip tail 1 13] + 0.2}] 40.6
stripvia [strip tail 1 10] 38.0
stripvia [strip tail 1 12] 38.0
via1 [expr {[strip tail 1 9] + 0.4}] 40.145 [expr {[strip tail 1 10] + 0.8}] 40.405
via1 [expr {[strip tail 1 11] + 0.4}] 40.145 [expr {[strip tail 1 12] + 0.8}] 40.405

# up in metal 3 over the gate strap, left and down to the filter resistor,
# right to the bias resistor
set x [strip tail 1 11]
via2 [expr {$x - 0.2}] 38.9 [expr {$x + 0.2}] 39.3
rect metal3 [expr {$x - 0.5}] 38.8 [expr {$x + 0.5}] 46.0
rect metal3 -10.0 45.0 89.5 46.0
rect metal3 -10.0 -11.9 -9.0 46.0
rect metal2 -10.0 -11.9 -7.7 -10.4
via2 -9.8 -11.35 -9.4 -10.95
via1 -8.13 -11.5 -7.87 -10.5

# down onto the bias resistor's near end
rect metal2 88.5 45.1 89.5 48.1
via2 88.8 45.3 89.2 45.7
via1 88.6 47.2 89.4 48.0

# ---------------------------------------------------------------- Mtail gates, gate
rect metal2 -8.5 41.2 87.5 41.8
foreach {seg first count} {0 5 17  1 0 9  1 13 9  2 0 17} {
    for {set j $first} {$j < $first + $count} {incr j 4} {
        via1 [expr {[strip tail $seg $j] + 0.3}] 41.37 [expr {[strip tail $seg $j] + 1.0}] 41.63
    }
}
rect metal2 -8.5 10.4 -7.5 41.8
via1 -8.13 10.5 -7.87 11.5

# ---------------------------------------------------------------- cascode gates, iref
# The bias resistor's far end drops onto the iref strap over the cascode gate bars.
rect metal2 94.5 41.2 137.0 41.8
foreach seg {0 1} first {4 0} {
    for {set j $first} {$j < $first + 26} {incr j 4} {
        via1 [expr {[strip cascode $seg $j] + 0.265}] 41.37 [expr {[strip cascode $seg $j] + 0.525}] 41.63
    }
}
rect metal2 94.5 41.2 95.5 48.1
via1 94.6 47.2 95.4 48.0

# ---------------------------------------------------------------- filter capacitor
# The four units sit over the Mtail array, where only metal 1 and metal 2 run.
# bottom plates to a vdd strap through a metal 3 tab
rect metal3 9.8 7.3 11.6 8.7
via2 10.0 7.7 10.6 8.3

# the two columns' bottom plates joined across their gap
rect metal3 43.07 8.0 44.87 10.0
rect metal3 43.07 -14.0 44.87 -12.0

# top plates to gate through a metal 4 bar and riser
rect metal4 26.45 29.5 26.97 31.0
rect metal4 59.51 29.5 60.03 31.0
rect metal4 26.45 30.0 60.03 31.0
rect metal4 26.45 30.0 27.45 42.0
rect metal3 24.6 41.1 27.4 41.9
via2 24.8 41.25 25.4 41.75
via3 26.65 41.2 27.15 41.8

# ---------------------------------------------------------------- cascode gate capacitor
# The unit sits over the cascode array. Its bottom plate reaches back over
# the well gap to the vdd strap's end, clear of the ring side's vias.
rect metal3 86.1 7.3 101.5 8.7
via2 86.3 7.7 86.9 8.3

# top plate to iref through a metal 4 riser
rect metal4 111.5 21.0 112.5 42.0
rect metal3 109.65 41.1 112.45 41.9
via2 109.85 41.25 110.45 41.75
via3 111.7 41.2 112.2 41.8

# ---------------------------------------------------------------- ports and inner nets
tag vdd  metal1 -0.68 -5.0 -0.48 5.0
port make 1
tag vss  metal1 -12.1 -5.0 -11.9 5.0
port make 2
tag iref metal2 94.6 43.5 95.4 45.5
port make 3
tag top  metal3 141.7 0.0 143.3 2.0
port make 4
tag gate metal2 20.0 41.3 22.0 41.7
tag bias metal3 60.0 45.2 62.0 45.8
tag mid  metal2 89.2 -2.3 90.2 -1.7

# ---------------------------------------------------------------- output
flatten vco_tail
load vco_tail
gds write build/layout/vco_tail.gds
quit -noprompt
