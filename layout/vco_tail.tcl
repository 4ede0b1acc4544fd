# ----------------------------------------------------------------------
# vco_tail.tcl    PMOS tail mirror with gate filter
# ----------------------------------------------------------------------

file delete -force build/layout/vco_tail.gds
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
# The kit's generators draw at the origin of the cell being edited, so each
# part gets a cell of its own, is placed by its origin and flattened at the end.

source layout/common/draw.tcl
proc place {cell x y} { load tail_parts; area $x $y $x $y; getcell $cell child 0 0 }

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

# Vertical n-tap strip between two segments of the array
proc ntap {x y0 y1} {
    rect nsc [expr {$x - 0.085}] [expr {$y0 + 0.45}] [expr {$x + 0.085}] [expr {$y1 - 0.45}]
    rect nsd [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect li  [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    area [expr {$x - 0.085}] [expr {$y0 + 0.45}] [expr {$x + 0.085}] [expr {$y1 - 0.45}]
    sky130::mcon_draw vert
}

# ---------------------------------------------------------------- parts
proc pfet {cell count} {
    load $cell -force
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w 80
    dict set p l 1
    dict set p nf $count
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    sky130::sky130_fd_pr__pfet_01v8_draw $p
}
pfet tail_dummy   1
pfet tail_dummy4  4
pfet tail_mtail9  9
pfet tail_mref    4
pfet tail_mtail17 17

ring tail_nring 89.1 84.5 nsd nsc nwell
ring tail_pring 107.5 93.5 psd psc pwell

load tail_rfilt -force
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 21.4
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_1p41_draw $p

load tail_cfilt -force
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 30
dict set p nx 2
dict set p ny 2
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# ---------------------------------------------------------------- array
# 66 fingers of 80 um in three segments of 22 on a 1.29 um pitch, with an
# n-tap strip between segments so that every point of the p-diffusion lies
# within the 15 um latch-up distance of a tap. Devices inside a segment share
# their end strips, so the diffusion runs unbroken there. The 13 units take
# 52 Mtail fingers, and the five fingers at each end are dummies on vdd:
#   dummy 5, Mtail 17 | Mtail 9, Mref 4, Mtail 9 | Mtail 17, dummy 5

set pitch   1.29
set segment 29.78
proc strip {seg j} { return [expr {$seg * $::segment + $j * $::pitch}] }
proc centre {seg first count} { return [expr {[strip $seg $first] + $count * $::pitch / 2.0}] }

load tail_parts -force
place tail_dummy   [centre 0 0 1]   0
place tail_dummy4  [centre 0 1 4]   0
place tail_mtail17 [centre 0 5 17]  0
place tail_mtail9  [centre 1 0 9]   0
place tail_mref    [centre 1 9 4]   0
place tail_mtail9  [centre 1 13 9]  0
place tail_mtail17 [centre 2 0 17]  0
place tail_dummy4  [centre 2 17 4]  0
place tail_dummy   [centre 2 21 1]  0
place tail_nring   [strip 1 11] 0.75
place tail_pring   41.75 1.75
place tail_rfilt   -8.0 0
place tail_cfilt   [strip 1 11] -2.0

# n-tap strips midway between segments, and the n-well ring's two sides
set taps  [list [expr {[strip 0 22] + 0.7}] [expr {[strip 1 22] + 0.7}]]
set sides {-0.58 88.52}
foreach x $taps { ntap $x -41.5 43.0 }

# ---------------------------------------------------------------- gate bars
# Every gate is contacted at the top. Mtail bars reach up to the gate strap,
# the Mref bar stays low under the iref strap.
proc gatebar {seg first count top} {
    rect metal1 [expr {[strip $seg $first] + 0.165}] 40.025 [expr {[strip $seg [expr {$first + $count - 1}]] + 1.125}] $top
}
gatebar 0 5 17 41.8
gatebar 1 0 9 41.8
gatebar 1 13 9 41.8
gatebar 2 0 17 41.8
gatebar 1 9 4 40.525

# dummy gates to their outer strip
rect metal1 -0.115 40.025 [expr {[strip 0 4] + 1.125}] 40.255
rect metal1 -0.115 39.8 0.115 40.255
rect metal1 [expr {[strip 2 17] + 0.165}] 40.025 [expr {[strip 2 22] + 0.115}] 40.255
rect metal1 [expr {[strip 2 22] - 0.115}] 39.8 [expr {[strip 2 22] + 0.115}] 40.255

# ---------------------------------------------------------------- source and drain straps
# Odd strips, the dummies' strips, the two outer strips and the n-tap strips
# are on vdd. Even strips are Mtail drains on top, except 10 and 12 of the
# middle segment, which are Mref drains on iref.
proc stripvia {x y} { via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}] }

foreach y {-32 -12 8 28} {
    rect metal2 -0.9 [expr {$y - 0.5}] 88.9 [expr {$y + 0.5}]
    foreach seg {0 1 2} {
        for {set j 1} {$j < 22} {incr j 2} { stripvia [strip $seg $j] $y }
    }
    foreach x [concat [strip 0 0] [strip 0 2] [strip 0 4] [strip 2 18] [strip 2 20] [strip 2 22] $taps $sides] {
        stripvia $x $y
    }
}

foreach y {-22 -2 18 36} {
    rect metal2 0 [expr {$y - 0.5}] 93.0 [expr {$y + 0.5}]
    foreach seg {0 1 2} {
        for {set j 0} {$j <= 22} {incr j 2} {
            if {$seg == 0 && $j <= 4} continue
            if {$seg == 2 && $j >= 18} continue
            if {$seg == 1 && ($j == 10 || $j == 12)} continue
            stripvia [strip $seg $j] $y
        }
    }
    via2 92.2 [expr {$y - 0.3}] 92.8 [expr {$y + 0.3}]
}
rect metal3 92.0 -23.0 93.0 37.0

# ---------------------------------------------------------------- Mref drains and gate, iref
rect metal2 [expr {[strip 1 9] - 0.2}] 37.0 [expr {[strip 1 13] + 0.2}] 40.6
stripvia [strip 1 10] 38.0
stripvia [strip 1 12] 38.0
via1 [expr {[strip 1 9] + 0.4}] 40.145 [expr {[strip 1 10] + 0.8}] 40.405
via1 [expr {[strip 1 11] + 0.4}] 40.145 [expr {[strip 1 12] + 0.8}] 40.405

# up in metal 3 over the gate strap, then down the left side to the resistor
set x [strip 1 11]
via2 [expr {$x - 0.2}] 38.9 [expr {$x + 0.2}] 39.3
rect metal3 [expr {$x - 0.5}] 38.8 [expr {$x + 0.5}] 46.0
rect metal3 -10.0 45.0 [expr {$x + 0.5}] 46.0
rect metal3 -10.0 -12.6 -9.0 46.0
rect metal2 -10.0 -12.6 -7.7 -11.1
via2 -9.8 -12.05 -9.4 -11.65
via1 -8.13 -12.2 -7.87 -11.2

# ---------------------------------------------------------------- Mtail gates, gate
rect metal2 -8.5 41.2 87.5 41.8
foreach {seg first count} {0 5 17  1 0 9  1 13 9  2 0 17} {
    for {set j $first} {$j < $first + $count} {incr j 4} {
        via1 [expr {[strip $seg $j] + 0.3}] 41.37 [expr {[strip $seg $j] + 1.0}] 41.63
    }
}
rect metal2 -8.5 11.1 -7.5 41.8
via1 -8.13 11.2 -7.87 12.2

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

# ---------------------------------------------------------------- ports
tag vdd  metal1 -0.68 -5.0 -0.48 5.0
port make 1
tag vss  metal1 -12.1 -5.0 -11.9 5.0
port make 2
tag iref metal3 -9.8 20.0 -9.2 22.0
port make 3
tag top  metal3 92.2 0.0 92.8 2.0
port make 4
tag gate metal2 20.0 41.3 22.0 41.7

# ---------------------------------------------------------------- output
flatten vco_tail
load vco_tail
gds write build/layout/vco_tail.gds
quit -noprompt
