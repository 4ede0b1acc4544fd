# ----------------------------------------------------------------------
# ossra_core.tcl    the six drawn blocks placed and wired as one cell
# ----------------------------------------------------------------------

file delete -force build/layout/ossra_core.gds build/layout/ossra_core.lef
tech unlock *
snap internal
drc off

# ---------------------------------------------------------------- blocks
foreach block {vco_pair vco_varactor vco_bank vco_tail vco_hold vco_buffer} {
    gds read build/layout/$block.gds
}

# ---------------------------------------------------------------- drawing helpers
# Everything below is drawn about the tank's axis (x = 0) with the pair's
# origin at y = 0. The offset moves the ring's lower left corner to the
# cell's origin.

source layout/common/draw.tcl
set edge_left   -126.0
set edge_right  58.5
set edge_bottom -339.7
set edge_top    35.0
set ox [expr {-$edge_left}]
set oy [expr {-$edge_bottom}]
proc area {x0 y0 x1 y1} {
    box values [format %.3fum [expr {$x0 + $::ox}]] [format %.3fum [expr {$y0 + $::oy}]] \
        [format %.3fum [expr {$x1 + $::ox}]] [format %.3fum [expr {$y1 + $::oy}]]
}
proc place {cell x y {turn 0}} { load ossra_core; area $x $y $x $y; getcell $cell $turn child 0 0 }

# a rectangle and its mirror image about the axis
proc pair_of {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

# contact region with both metals carried past it
array set plates {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
array set margin {via1 {0.1 0.1} via2 {0.1 0.1} via3 {0.1 0.1} via4 {0.0 0.15}}
proc cut {type x0 y0 x1 y1} {
    foreach layer $::plates($type) grow $::margin($type) {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# contacts centred on x y from metal `low` up to metal `high`
array set side {via1 0.3 via2 0.32 via3 0.4 via4 1.2}
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$::side(via$level) / 2.0}]
        cut via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# via4 of 1.18 um centred on x y
proc drop {x y} { cut via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}] }

# ---------------------------------------------------------------- floorplan
# One column on the axis, from the coil pins down: the pair, the varactor,
# the bank and the buffer. The rails end at the top of the bank, and the
# bank's own metal 4 rails carry tp and tn down its height to the buffer's
# pads. The buffer draws only its coupling capacitors' current from the tank,
# so those 1.2 um rails serve it, and no core rail runs beside the bank. The
# tail is turned a quarter and sits left of the bank with its top strip just
# under the varactor. vco_hold sits right of the bank.
set varactor_y -71.5
set bank_y     -276.35
set buffer_y   -327.1
set tail_x     -64.71
set tail_y     -247.3
set hold_x     20.5
set hold_y     -103.0

load vco_buffer
select top cell
set buffer_half [expr {[lindex [box values] 2] * [cif scale out]}]

load ossra_core -force
place vco_pair     0 0
place vco_varactor 0 $varactor_y
place vco_bank     0 $bank_y
place vco_buffer   0 $buffer_y
place vco_tail     $tail_x $tail_y 270
place vco_hold     $hold_x $hold_y
load ossra_core

# ---------------------------------------------------------------- supply rings
# Both rings on metal 4, vss outside and vdd inside. Ties to the outer ring
# cross the inner one on a lower metal. Between x = -17 and 17 the top sides
# drop to metal 2, because the coil pins cross them there and metal 5 over
# metal 4 would add about 1.6 fF to each tank node.
set ring_width  3.0
set ring_gap    1.5
set bridge      17.0

proc ring {inset} {
    set x0 [expr {$::edge_left + $inset}]
    set x1 [expr {$::edge_right - $inset}]
    set y0 [expr {$::edge_bottom + $inset}]
    set y1 [expr {$::edge_top - $inset}]
    set w $::ring_width
    set b $::bridge
    rect metal4 $x0 $y0 $x1 [expr {$y0 + $w}]
    rect metal4 $x0 [expr {$y1 - $w}] [expr {-$b}] $y1
    rect metal4 $b [expr {$y1 - $w}] $x1 $y1
    rect metal4 $x0 $y0 [expr {$x0 + $w}] $y1
    rect metal4 [expr {$x1 - $w}] $y0 $x1 $y1
    rect metal2 [expr {-$b - 2.5}] [expr {$y1 - $w}] [expr {$b + 2.5}] $y1
    foreach left [list [expr {-$b - 2.2}] [expr {$b + 0.3}]] {
        set right [expr {$left + 1.9}]
        cut via2 $left [expr {$y1 - $w + 0.3}] $right [expr {$y1 - 0.3}]
        cut via3 $left [expr {$y1 - $w + 0.3}] $right [expr {$y1 - 0.3}]
    }
}
ring 0
ring [expr {$ring_width + $ring_gap}]

# ring centre lines
set vss_left   [expr {$edge_left + 1.5}]
set vss_right  [expr {$edge_right - 1.5}]
set vss_top    [expr {$edge_top - 1.5}]
set vss_bottom [expr {$edge_bottom + 1.5}]
set vdd_left   [expr {$edge_left + 6.0}]
set vdd_right  [expr {$edge_right - 6.0}]
set vdd_top    [expr {$edge_top - 6.0}]
set vdd_bottom [expr {$edge_bottom + 6.0}]

# ---------------------------------------------------------------- tank rails
# One mirrored pair of metal 5 rails from the coil pins to the top of the
# bank, 4 um wide over the pair's own tp and tn verticals as far as the
# varactor. Over the varactor each narrows to 1.6 um in the gap between the
# MIM columns, whose generator sets them 0.73 um left of the axis, so the
# rails sit at the mean of the two gaps and each keeps the same plate edge
# and vss strip beside it.
set strap_y   [expr {$varactor_y + 33.25}]
set bank_drop [expr {$bank_y + 165.0}]

pair_of metal5 -13.9 $strap_y -9.9 $edge_top
pair_of metal5 -17.33 [expr {$strap_y - 1.0}] -9.9 [expr {$strap_y + 1.0}]
pair_of metal5 -17.33 [expr {$bank_drop - 0.9}] -15.73 [expr {$strap_y - 1.0}]
pair_of metal5 -16.2 [expr {$bank_drop - 0.9}] -14.6 [expr {$bank_drop + 0.9}]

# drops into the pair's metal 3 verticals
foreach y {22.0 10.0 -2.0 -7.0} {
    foreach x {-11.1 11.1} { stack $x $y 3 5 }
}

# varactor: drops onto its metal 2 straps, carried out under the rail on metal 4
pair_of metal4 13.2 [expr {$strap_y - 0.65}] 14.8 [expr {$strap_y + 0.65}]
foreach sign {-1 1} {
    stack [expr {$sign * 13.5}] $strap_y 2 4
    drop [expr {$sign * 14.2}] $strap_y
}

# bank: one via4 on each of its rails, at its pins
foreach x {-15.4 15.4} { drop $x $bank_drop }

# buffer: metal 4 from the foot of the bank's rails onto its own tp and tn
# metal at the pads
set pad_y [expr {$buffer_y + 35.2}]
pair_of metal4 14.8 [expr {$pad_y - 1.0}] 16.0 [expr {$bank_y - 10.5}]
pair_of metal4 10.0 [expr {$pad_y - 1.0}] 16.0 [expr {$pad_y + 1.0}]

# ---------------------------------------------------------------- top
# Up the left of the varactor on metal 4, then on metal 2 into the end of
# the pair's source strap, so that the crossing under the tp rail lies far
# below metal 5. The stub past the tn rail gives tn the same crossing.
set top_y [expr {$tail_y + 142.5}]
cut via3 -53.1 [expr {$top_y - 0.8}] -51.9 [expr {$top_y + 0.8}]
rect metal4 -53.2 [expr {$top_y - 0.9}] -51.8 18.1
stack -52.5 17.5 2 4
rect metal2 -53.2 16.9 -9.8 18.1
rect metal2 9.8 16.9 16.5 18.1

# ---------------------------------------------------------------- en
# from the pair's enable track down on metal 4 to below the pair, on metal 1
# between the varactors and under the MIM's bottom plates, out on metal 2
# and down the right side of the bank to the buffer's enable and the pin.
# The metal 2 crossing under the varactor reaches past the tp rail too, so
# that both rails cross it.
set en_top -28.3
set en_cross [expr {$varactor_y - 27.0}]
set en_x 19.9
set en_bottom [expr {$buffer_y - 1.5}]
stack -0.95 -15.6 2 4
rect metal4 -1.25 [expr {$en_top - 0.3}] -0.65 -15.6
rect metal4 -1.9 [expr {$en_top - 0.3}] -0.65 [expr {$en_top + 0.3}]
stack -1.6 $en_top 1 4
rect metal1 -1.75 [expr {$en_cross - 0.25}] -1.45 $en_top
stack -1.6 $en_cross 1 2
rect metal2 -18.5 [expr {$en_cross - 0.3}] [expr {$en_x + 0.3}] [expr {$en_cross + 0.3}]
rect metal2 [expr {$en_x - 0.3}] [expr {$en_bottom - 0.3}] [expr {$en_x + 0.3}] $en_cross
rect metal2 -0.3 [expr {$en_bottom - 0.3}] [expr {$en_x + 0.3}] [expr {$en_bottom + 0.3}]
rect metal2 -0.3 $edge_bottom 0.3 [expr {$buffer_y + 0.5}]

# ---------------------------------------------------------------- vctrl
# straight down from the right MIM column's top plate to vco_hold, then on
# metal 4 over vco_hold and down to the pin at the right edge
set vctrl_y [expr {$hold_y - 1.725}]
rect metal4 [expr {$hold_x + 2.5}] [expr {$vctrl_y - 0.45}] [expr {$hold_x + 3.5}] [expr {$varactor_y - 27.6}]
stack [expr {$hold_x + 3.0}] $vctrl_y 2 4
rect metal4 [expr {$hold_x + 2.5}] [expr {$vctrl_y - 0.45}] [expr {$vdd_right - 2.1}] [expr {$vctrl_y + 0.45}]
cut via3 [expr {$vdd_right - 2.9}] [expr {$vctrl_y - 0.2}] [expr {$vdd_right - 2.3}] [expr {$vctrl_y + 0.2}]
rect metal3 [expr {$vdd_right - 3.0}] [expr {$vctrl_y - 0.35}] $edge_right [expr {$vctrl_y + 0.35}]

# ---------------------------------------------------------------- hold
set y [expr {$hold_y - 23.815}]
rect metal2 [expr {$hold_x + 24.0}] [expr {$y - 0.2}] [expr {$hold_x + 24.4}] [expr {$y + 0.2}]
stack [expr {$hold_x + 24.2}] $y 2 4
rect metal4 [expr {$hold_x + 23.9}] [expr {$y - 0.35}] [expr {$vdd_right - 2.1}] [expr {$y + 0.35}]
cut via3 [expr {$vdd_right - 2.9}] [expr {$y - 0.2}] [expr {$vdd_right - 2.3}] [expr {$y + 0.2}]
rect metal3 [expr {$vdd_right - 3.0}] [expr {$y - 0.35}] $edge_right [expr {$y + 0.35}]

# ---------------------------------------------------------------- band bits
# each bit line taken from its bar on the axis to the right edge, with a stub
# past the tp rail so that both rails cross the same three lines
foreach bit {0 1 2} {
    set y [expr {$bank_y + 173.25 + 0.8 * $bit}]
    cut via2 -0.16 [expr {$y - 0.14}] 0.16 [expr {$y + 0.14}]
    rect metal3 -18.5 [expr {$y - 0.2}] $edge_right [expr {$y + 0.2}]
}

# ---------------------------------------------------------------- iref
rect metal2 $edge_left [expr {$tail_y + 94.5}] [expr {$tail_x - 47.5}] [expr {$tail_y + 95.5}]

# ---------------------------------------------------------------- outp and outn
pair_of metal3 -3.32 $edge_bottom -2.52 [expr {$buffer_y + 0.5}]

# ---------------------------------------------------------------- pair supplies
# vss from the footer's lower band out both sides and up to the ring, vdd
# from the rail on the bottom edge along a metal 2 bar and up to the ring
foreach sign {-1 1} {
    set inner [expr {$sign * 15.0}]
    set outer [expr {$sign * 19.0}]
    cut via1 [expr {min($inner, $outer)}] -11.6 [expr {max($inner, $outer)}] -11.33
    cut via2 [expr {min($inner, $outer)}] -11.6 [expr {max($inner, $outer)}] -11.32
}
pair_of metal3 15.0 -11.7 30.5 -11.22
pair_of metal3 29.5 -11.7 30.5 $vss_top
foreach x {-30.0 30.0} { cut via3 [expr {$x - 0.3}] [expr {$vss_top - 1.0}] [expr {$x + 0.3}] [expr {$vss_top + 1.0}] }

rect metal2 -34.5 -26.7 34.5 -25.9
foreach x {-34.0 34.0} { stack $x -26.3 2 3 }
pair_of metal3 33.5 -26.56 34.5 $vdd_top
foreach x {-34.0 34.0} { cut via3 [expr {$x - 0.3}] [expr {$vdd_top - 1.0}] [expr {$x + 0.3}] [expr {$vdd_top + 1.0}] }

# ---------------------------------------------------------------- tail supplies
# vss from the p-ring side along the tail's lower edge, vdd from two of the
# source rows, both along the lower edge to the left ring
set low [expr {$tail_y - 16.5}]
foreach dx {-42.785 -2.785 37.215} {
    set x [expr {$tail_x + $dx}]
    rect metal1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$tail_y - 11.9}]
}
rect metal1 [expr {$vss_left - 1.0}] $low [expr {$tail_x + 44.715}] [expr {$low + 1.0}]
stack $vss_left [expr {$low + 0.5}] 1 4

set low [expr {$tail_y - 21.0}]
foreach dx {32.0 -8.0} {
    set x [expr {$tail_x + $dx}]
    rect metal2 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$tail_y - 0.5}]
}
rect metal2 [expr {$vdd_left - 1.0}] $low [expr {$tail_x + 32.5}] [expr {$low + 1.0}]
stack $vdd_left [expr {$low + 0.5}] 2 4

# ---------------------------------------------------------------- varactor supply
set y [expr {$varactor_y + 11.5}]
rect metal3 48.0 [expr {$y - 2.0}] [expr {$vss_right + 1.0}] [expr {$y + 2.0}]
cut via3 [expr {$vss_right - 0.6}] [expr {$y - 1.0}] [expr {$vss_right + 0.6}] [expr {$y + 1.0}]

# ---------------------------------------------------------------- bank supply
foreach y {-170.0 -220.0 -270.0} {
    rect metal1 16.8 [expr {$y - 0.5}] [expr {$vss_right + 1.0}] [expr {$y + 0.5}]
    stack $vss_right $y 1 4
}

# ---------------------------------------------------------------- hold supplies
set y [expr {$hold_y - 13.875}]
rect metal3 [expr {$hold_x + 28.3}] [expr {$y - 1.0}] [expr {$vdd_right + 1.0}] [expr {$y + 1.0}]
cut via3 [expr {$vdd_right - 0.6}] [expr {$y - 0.6}] [expr {$vdd_right + 0.6}] [expr {$y + 0.6}]
set y [expr {$hold_y - 27.875}]
rect metal2 [expr {$hold_x + 24.5}] [expr {$y - 0.5}] [expr {$vdd_right - 2.5}] [expr {$y + 0.5}]
cut via2 [expr {$vdd_right - 3.5}] [expr {$y - 0.16}] [expr {$vdd_right - 2.7}] [expr {$y + 0.16}]
rect metal3 [expr {$vdd_right - 3.6}] [expr {$y - 0.5}] [expr {$vss_right + 1.0}] [expr {$y + 0.5}]
cut via3 [expr {$vss_right - 0.6}] [expr {$y - 0.2}] [expr {$vss_right + 0.6}] [expr {$y + 0.2}]

# ---------------------------------------------------------------- buffer supplies
# vss straight down from the bottom rail to the outer ring, vdd from the top
# rail's left end down beside the buffer to the inner ring
pair_of metal1 6.0 [expr {$vss_bottom - 0.5}] 7.0 [expr {$buffer_y + 0.5}]
foreach x {-6.5 6.5} { stack $x $vss_bottom 1 4 }
set x [expr {-$buffer_half - 2.0}]
rect metal1 [expr {$x - 0.6}] [expr {$buffer_y + 35.4}] [expr {1.0 - $buffer_half}] [expr {$buffer_y + 36.2}]
rect metal2 [expr {$x - 0.5}] [expr {$vdd_bottom - 0.5}] [expr {$x + 0.5}] [expr {$buffer_y + 36.1}]
cut via1 [expr {$x - 0.3}] [expr {$buffer_y + 35.65}] [expr {$x + 0.3}] [expr {$buffer_y + 35.95}]
stack $x $vdd_bottom 2 4

# ---------------------------------------------------------------- pins
# Each pin gets its direction and use, which the LEF carries to the integrator.
# vdd leaves the inner ring on metal 3 under the outer one
rect metal3 $edge_left -5.0 [expr {$vdd_left + 1.0}] -3.0
cut via3 [expr {$vdd_left - 0.6}] -4.6 [expr {$vdd_left + 0.6}] -3.4

proc pin {name layer x0 y0 x1 y1 index class use} {
    tag $name $layer $x0 $y0 $x1 $y1
    port make $index
    port class $class
    port use $use
}

pin vdd   metal3 $edge_left -5.0 [expr {$edge_left + 1.0}] -3.0 1 inout power
pin vss   metal4 $edge_left 3.0 [expr {$edge_left + 1.0}] 5.0 2 inout ground
pin en    metal2 -0.3 $edge_bottom 0.3 [expr {$edge_bottom + 1.0}] 3 input signal
set y [expr {$hold_y - 23.815}]
pin hold  metal3 [expr {$edge_right - 1.0}] [expr {$y - 0.35}] $edge_right [expr {$y + 0.35}] 4 input signal
foreach bit {0 1 2} {
    set y [expr {$bank_y + 173.25 + 0.8 * $bit}]
    pin b$bit metal3 [expr {$edge_right - 1.0}] [expr {$y - 0.2}] $edge_right [expr {$y + 0.2}] [expr {5 + $bit}] input signal
}
pin vctrl metal3 [expr {$edge_right - 1.0}] [expr {$vctrl_y - 0.35}] $edge_right [expr {$vctrl_y + 0.35}] 8 input analog
pin iref  metal2 $edge_left [expr {$tail_y + 94.5}] [expr {$edge_left + 1.0}] [expr {$tail_y + 95.5}] 9 inout analog
pin outp  metal3 -3.32 $edge_bottom -2.52 [expr {$edge_bottom + 1.0}] 10 output signal
pin outn  metal3 2.52 $edge_bottom 3.32 [expr {$edge_bottom + 1.0}] 11 output signal
pin tp    metal5 -13.9 [expr {$edge_top - 1.0}] -9.9 $edge_top 12 inout analog
pin tn    metal5 9.9 [expr {$edge_top - 1.0}] 13.9 $edge_top 13 inout analog

# ---------------------------------------------------------------- output
gds write build/layout/ossra_core.gds
lef write build/layout/ossra_core.lef -hide
quit -noprompt
