# ----------------------------------------------------------------------
# vco_pair.tcl    layout of the cross-coupled pair with footer
# ----------------------------------------------------------------------

file mkdir build/layout
cd build/layout
file delete -force vco_pair.gds {*}[glob -nocomplain vco_pair*.mag]
drc off
snap internal

# ---------------------------------------------------------------- helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with both metals carried 0.03 um past it along y
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via2 $x1 $y1 $x2 $y2
}

# mcon along a strip of the guard ring, with metal 1 over it
proc ring_contact {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

proc device {cell kind w l nf {extra {}}} {
    load $cell
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 1
    set parameters [dict merge $parameters $extra]
    sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
}

# ---------------------------------------------------------------- floorplan

# tp and tn verticals on metal 3, mirrored about x = 0
set tank_x     11.1
set tank_half  0.5
# foot drops from the nmos source strap to the footer
set foot_x     8.6
set nmos_y     0.0
set pmos_y     17.5
# guard ring half sizes of the two pair cells, as the generator draws them
set nmos_ring_x 7.765
set nmos_ring_y 6.87
set pmos_ring_x 9.835
set pmos_ring_y 5.915
set footer_y   -10.7
set row_y      -18.4

# ---------------------------------------------------------------- interdigitated pair

# One device with both halves of the pair, fingers in units of two around
# a shared drain and a dummy finger at each end. A units are the tp half
# (drain tp, gate tn), B units the tn half. The pattern reads the same
# reversed with A and B exchanged, so the cell is point-symmetric with tp
# and tn exchanged, and both halves share one centroid.
proc pair {cell kind w l nf pitch pad_low pad_high pad_half ring_x ring_y pattern
           source_to_ring {extra {}}} {
    global tank_x tank_half foot_x
    device $cell $kind $w $l $nf $extra

    set half [expr {$w / 2.0}]
    set units [string length $pattern]
    set first [expr {-$nf / 2.0 * $pitch}]
    set last  [expr {-$first}]
    # narrow straps, each centred in its third of the device, to keep the
    # metal 2 over the other nets' columns small
    set tp_low  [expr {$half / 2.0 - 0.6}]
    set tp_high [expr {$half / 2.0 + 0.6}]
    set tn_low  [expr {-$tp_high}]
    set tn_high [expr {-$tp_low}]
    set source_low  -0.6
    set source_high 0.6

    # gate tracks outside the ring: inner then outer on each side
    set top_inner    [list [expr {$ring_y + 0.45}] [expr {$ring_y + 0.85}]]
    set top_outer    [list [expr {$ring_y + 1.65}] [expr {$ring_y + 2.05}]]
    set bottom_inner [list [expr {-$ring_y - 0.85}] [expr {-$ring_y - 0.45}]]
    set bottom_outer [list [expr {-$ring_y - 2.05}] [expr {-$ring_y - 1.65}]]
    set track(tp,top)    $top_inner
    set track(tn,top)    $top_outer
    set track(tn,bottom) $bottom_inner
    set track(tp,bottom) $bottom_outer

    # straps
    set left_end  [expr {-$tank_x - $tank_half}]
    set right_end [expr {$tank_x + $tank_half}]
    rect m2 $left_end $tp_low [expr {$last + 0.2}] $tp_high
    rect m2 [expr {$first - 0.2}] $tn_low $right_end $tn_high
    if {$source_to_ring} {
        rect m2 [expr {-$ring_x - 0.05}] $source_low [expr {$ring_x + 0.05}] $source_high
    } else {
        rect m2 [expr {-$foot_x - 0.4}] $source_low [expr {$foot_x + 0.4}] $source_high
        foreach side {-1 1} {
            set x [expr {$side * $foot_x}]
            via2 [expr {$x - 0.35}] [expr {$source_low + 0.1}] [expr {$x + 0.35}] \
                [expr {$source_high - 0.1}]
        }
    }

    # tracks, tp reaching the left vertical and tn the right one
    foreach net {tp tn} {
        foreach side {top bottom} {
            lassign $track($net,$side) low high
            if {$net == "tp"} {
                rect m2 $left_end $low $ring_x $high
                via2 [expr {-$tank_x - 0.4}] [expr {$low + 0.06}] \
                    [expr {-$tank_x + 0.4}] [expr {$high - 0.06}]
            } else {
                rect m2 [expr {-$ring_x}] $low $right_end $high
                via2 [expr {$tank_x - 0.4}] [expr {$low + 0.06}] \
                    [expr {$tank_x + 0.4}] [expr {$high - 0.06}]
            }
        }
    }
    via2 [expr {-$tank_x - 0.4}] [expr {$tp_low + 0.1}] [expr {-$tank_x + 0.4}] \
        [expr {$tp_high - 0.1}]
    via2 [expr {$tank_x - 0.4}] [expr {$tn_low + 0.1}] [expr {$tank_x + 0.4}] \
        [expr {$tn_high - 0.1}]

    # source columns, the dummies' outer columns among them
    for {set column 0} {$column <= $nf} {incr column} {
        if {$column % 2 == 0 && $column != 0 && $column != $nf} continue
        set x [expr {$first + $column * $pitch}]
        via1 [expr {$x - 0.13}] [expr {$source_low + 0.1}] [expr {$x + 0.13}] \
            [expr {$source_high - 0.1}]
    }

    # dummy gates tied to their outer columns at both ends
    foreach {column gate} [list $first [expr {$first + $pitch / 2.0}] \
                               $last [expr {$last - $pitch / 2.0}]] {
        set x1 [expr {min($column - 0.115, $gate - $pad_half)}]
        set x2 [expr {max($column + 0.115, $gate + $pad_half)}]
        rect m1 $x1 [expr {$half + $pad_low}] $x2 [expr {$half + $pad_high}]
        rect m1 $x1 [expr {-$half - $pad_high}] $x2 [expr {-$half - $pad_low}]
        rect m1 [expr {$column - 0.115}] [expr {-$half - $pad_high}] [expr {$column + 0.115}] \
            [expr {$half + $pad_high}]
    }

    # units: drain to its strap, gate pads to their tracks
    for {set unit 0} {$unit < $units} {incr unit} {
        set half_of [string index $pattern $unit]
        if {$half_of == "A"} {
            set drain tp
            set gate tn
        } else {
            set drain tn
            set gate tp
        }
        set xd [expr {$first + (2 * $unit + 2) * $pitch}]
        if {$drain == "tp"} {
            via1 [expr {$xd - 0.13}] [expr {$tp_low + 0.1}] [expr {$xd + 0.13}] \
                [expr {$tp_high - 0.1}]
        } else {
            via1 [expr {$xd - 0.13}] [expr {$tn_low + 0.1}] [expr {$xd + 0.13}] \
                [expr {$tn_high - 0.1}]
        }

        # every finger is contacted at both ends: bridge each pair of pads
        set left_gate  [expr {$xd - $pitch / 2.0}]
        set right_gate [expr {$xd + $pitch / 2.0}]
        rect m1 [expr {$left_gate - $pad_half}] [expr {$half + $pad_low}] \
            [expr {$right_gate + $pad_half}] [expr {$half + $pad_high}]
        rect m1 [expr {$left_gate - $pad_half}] [expr {-$half - $pad_high}] \
            [expr {$right_gate + $pad_half}] [expr {-$half - $pad_low}]
        set top_x $xd
        set bottom_x $xd
        lassign $track($gate,top) low high
        rect m1 [expr {$top_x - 0.13}] [expr {$half + $pad_low}] [expr {$top_x + 0.13}] $high
        via1 [expr {$top_x - 0.13}] [expr {$low + 0.07}] [expr {$top_x + 0.13}] [expr {$high - 0.07}]
        lassign $track($gate,bottom) low high
        rect m1 [expr {$bottom_x - 0.13}] $low [expr {$bottom_x + 0.13}] [expr {-$half - $pad_low}]
        via1 [expr {$bottom_x - 0.13}] [expr {$low + 0.07}] [expr {$bottom_x + 0.13}] \
            [expr {$high - 0.07}]
    }

    # ring sides on metal 1, tied to the source strap in the pmos well
    foreach side {-1 1} {
        set outer [expr {$side * $ring_x}]
        set inner [expr {$side * ($ring_x - 0.17)}]
        set x1 [expr {min($outer, $inner)}]
        set x2 [expr {max($outer, $inner)}]
        ring_contact $x1 [expr {-$ring_y + 0.2}] $x2 [expr {$ring_y - 0.2}]
        # widened to take via1
        rect m1 [expr {$x1 - 0.045}] [expr {-$ring_y + 0.14}] [expr {$x2 + 0.045}] \
            [expr {$ring_y - 0.14}]
        if {$source_to_ring} {
            via1 [expr {$x1 - 0.045}] [expr {$source_low + 0.1}] [expr {$x2 + 0.045}] \
                [expr {$source_high - 0.1}]
        }
    }
    save $cell
}

pair vco_pair_nmos nfet 12 0.5 18 0.79 0.16 0.39 0.23 $nmos_ring_x $nmos_ring_y ABBABAAB 0
# The generator contacts short fingers at alternate ends. A wider pitch lets
# every pmos finger take a contact at both ends, for a quarter of the gate
# resistance.
pair vco_pair_pmos pfet 10 0.15 34 0.54 0.205 0.435 0.145 $pmos_ring_x $pmos_ring_y \
    ABBABAABABBABAAB 1 {min_effl 0.25 min_allc 0.15}

# ---------------------------------------------------------------- footer

# Two fingers of 40 um, placed on their side under the nmos pair. Drain in
# the middle column, both sources into metal 1 bands over the ring.
device vco_pair_footer nfet 40 0.15 2
foreach side {-1 1} {
    set band1 [expr {$side < 0 ? -1.165 : 0.365}]
    set band2 [expr {$side < 0 ? -0.365 : 1.165}]
    rect m1 $band1 -20.0 $band2 20.0
    set ring1 [expr {$side < 0 ? -1.135 : 0.965}]
    ring_contact $ring1 -19.9 [expr {$ring1 + 0.17}] 19.9
}
via1 -0.13 -19.9 0.13 19.9
rect m2 -0.16 -19.95 0.16 19.95
via2 -0.14 -19.8 0.14 19.8
rect m3 -0.2 -19.85 0.2 19.85
foreach side {-1 1} {
    set x [expr {$side * 0.24}]
    if {$side > 0} {
        rect m1 [expr {$x - 0.13}] 20.16 [expr {$x + 0.13}] 21.6
        via1 [expr {$x - 0.13}] 21.27 [expr {$x + 0.13}] 21.53
        rect m2 -0.4 21.0 0.4 21.8
    } else {
        rect m1 [expr {$x - 0.13}] -21.6 [expr {$x + 0.13}] -20.16
        via1 [expr {$x - 0.13}] -21.53 [expr {$x + 0.13}] -21.27
        rect m2 -0.4 -21.8 0.4 -21.0
    }
}
save vco_pair_footer

# ---------------------------------------------------------------- enable inverters

# name kind w x, each with its own ring
set inverters {
    vco_pair_inv2p pfet 8 -5.0
    vco_pair_inv1p pfet 2 -1.6
    vco_pair_inv1n nfet 1  1.6
    vco_pair_inv2n nfet 4  4.0
}
foreach {cell kind w x} $inverters {
    device $cell $kind $w 0.15 1
    set half [expr {$w / 2.0}]
    set ring_y [expr {$kind == "nfet" ? $half + 0.87 : $half + 0.915}]
    # source column into the left side of the ring
    rect m1 -0.905 [expr {-$half}] -0.105 $half
    ring_contact -0.875 [expr {-$ring_y + 0.2}] -0.705 [expr {$ring_y - 0.2}]
    # drain column up to metal 2
    via1 0.09 [expr {-$half + 0.04}] 0.35 [expr {$half - 0.04}]
    # both gate pads grown to the least metal 1 area
    set pad_low  [expr {$kind == "nfet" ? 0.16 : 0.205}]
    rect m1 -0.145 [expr {-$half - $pad_low - 0.29}] 0.145 [expr {-$half - $pad_low}]
    rect m1 -0.145 [expr {$half + $pad_low}] 0.145 [expr {$half + $pad_low + 0.29}]
    save $cell
}

# ---------------------------------------------------------------- top cell

load vco_pair
getcell vco_pair_nmos child 0 0 parent [um 0] [um $nmos_y]
getcell vco_pair_pmos child 0 0 parent [um 0] [um $pmos_y]
getcell vco_pair_footer 90 child 0 0 parent [um 0] [um $footer_y]
foreach {cell kind w x} $inverters {
    getcell $cell child 0 0 parent [um $x] [um $row_y]
}

# tp and tn verticals
set tank_top    [expr {$pmos_y + $pmos_ring_y + 2.05}]
set tank_bottom [expr {$nmos_y - $nmos_ring_y - 2.05}]
rect m3 [expr {-$tank_x - $tank_half}] $tank_bottom [expr {-$tank_x + $tank_half}] $tank_top
rect m3 [expr {$tank_x - $tank_half}] $tank_bottom [expr {$tank_x + $tank_half}] $tank_top

# foot drops into the footer's drain strip
foreach side {-1 1} {
    set x [expr {$side * $foot_x}]
    rect m3 [expr {$x - 0.4}] [expr {$footer_y - 0.2}] [expr {$x + 0.4}] [expr {$nmos_y + 0.6}]
}

# vss: nmos ring sides down to the footer's upper band
set footer_band_top [expr {$footer_y + 1.165}]
foreach side {-1 1} {
    set x1 [expr {$side > 0 ? $nmos_ring_x - 0.215 : -$nmos_ring_x - 0.045}]
    rect m1 $x1 [expr {$footer_band_top - 0.4}] [expr {$x1 + 0.26}] \
        [expr {$nmos_y - $nmos_ring_y + 0.2}]
}

# enable row tracks
set en_track       [list [expr {$row_y + 2.6}] [expr {$row_y + 3.0}]]
set enb_gate_track [list [expr {$row_y + 5.6}] [expr {$row_y + 6.0}]]
set enb_track      [list [expr {$row_y - 2.9}] [expr {$row_y - 2.5}]]
set enf_track      [list [expr {$row_y - 6.0}] [expr {$row_y - 5.6}]]
set vdd_rail       [list [expr {$row_y - 7.5}] [expr {$row_y - 6.7}]]

lassign $en_track low high
rect m2 -2.0 $low 2.0 $high
lassign $enb_gate_track low high
rect m2 -5.4 $low 4.4 $high
lassign $enb_track low high
rect m2 -1.6 $low 2.0 $high
lassign $enf_track low high
rect m2 -21.8 $low 21.8 $high
lassign $vdd_rail low high
rect m2 -6.0 $low -1.0 $high

# enb between the first stage's drains and the second stage's gates
lassign $enb_track low_drain high_drain
lassign $enb_gate_track low_gate high_gate
rect m3 -0.3 $low_drain 0.3 $high_gate
via2 -0.14 [expr {$low_drain + 0.06}] 0.14 [expr {$high_drain - 0.06}]
via2 -0.14 [expr {$low_gate + 0.06}] 0.14 [expr {$high_gate - 0.06}]

# enf up both ends of the footer
foreach side {-1 1} {
    set x1 [expr {$side > 0 ? 21.0 : -21.8}]
    lassign $enf_track low high
    rect m2 $x1 $low [expr {$x1 + 0.8}] [expr {$footer_y + 0.4}]
}

foreach {cell kind w x} $inverters {
    set half [expr {$w / 2.0}]
    set ring_y [expr {$kind == "nfet" ? $half + 0.87 : $half + 0.915}]
    set pad_low [expr {$kind == "nfet" ? 0.16 : 0.205}]
    set first_stage [string match *inv1* $cell]

    # gate up to its track
    set track [expr {$first_stage ? $en_track : $enb_gate_track}]
    lassign $track low high
    rect m1 [expr {$x - 0.13}] [expr {$row_y + $half + $pad_low}] [expr {$x + 0.13}] $high
    via1 [expr {$x - 0.13}] [expr {$low + 0.07}] [expr {$x + 0.13}] [expr {$high - 0.07}]

    # drain down to its track
    set track [expr {$first_stage ? $enb_track : $enf_track}]
    lassign $track low high
    rect m2 [expr {$x + 0.06}] $low [expr {$x + 0.38}] [expr {$row_y + $half - 0.01}]

    # ring side to the supply: vdd rail below, the footer's lower band above
    set side_x1 [expr {$x - 0.905}]
    set side_x2 [expr {$x - 0.645}]
    if {$kind == "pfet"} {
        lassign $vdd_rail low high
        rect m1 $side_x1 $low $side_x2 [expr {$row_y - $ring_y + 0.3}]
        via1 $side_x1 [expr {$low + 0.1}] $side_x2 [expr {$high - 0.1}]
    } else {
        rect m1 $side_x1 [expr {$row_y + $ring_y - 0.3}] $side_x2 [expr {$footer_y - 0.8}]
    }
}

# ---------------------------------------------------------------- ports

set index 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd metal2 -5.0 [expr {$row_y - 7.3}] -4.0 [expr {$row_y - 6.9}] \
    vss metal1 -12.0 [expr {$footer_y + 0.5}] -11.0 [expr {$footer_y + 1.0}] \
    top metal2 -1.0 [expr {$pmos_y - 0.5}] 1.0 [expr {$pmos_y + 0.5}] \
    tp  metal3 [expr {-$tank_x - 0.3}] 4.0 [expr {-$tank_x + 0.3}] 5.0 \
    tn  metal3 [expr {$tank_x - 0.3}] 4.0 [expr {$tank_x + 0.3}] 5.0 \
    en  metal2 -1.8 [expr {$row_y + 2.7}] -1.0 [expr {$row_y + 2.9}]] {
    incr index
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

save vco_pair
gds write vco_pair.gds
quit -noprompt
