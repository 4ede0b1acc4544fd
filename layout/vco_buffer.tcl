# ----------------------------------------------------------------------
# vco_buffer.tcl    differential three-stage inverter output buffer
# ----------------------------------------------------------------------

file delete -force build/layout/vco_buffer.gds
file mkdir build/layout
tech unlock *
snap internal

# ---------------------------------------------------------------- drawing helpers
# The kit's generators draw at the origin of the cell being edited, so each
# part gets a cell of its own, is placed by its origin and flattened at the end.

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

# via1 along a device strip: both metals carried 0.05 um past the cut along y,
# so that the strip keeps its width
proc svia1 {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint via1
    area $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    paint metal1
    paint metal2
}

# contacts from li to metal 1 along a guard ring side
proc ringcon {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
    rect mcon $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------- parts
# One finger each, as the schematic has them, every device in the kit's guard
# ring. A gate is contacted on the side facing its partner only, and a ring
# side is contacted where its supply is taken. Where two sides meet at a
# corner, one is contacted here by hand, short of the corner, as the
# generator's contacts of two sides come too close there.

proc mosfet {cell kind w extra} {
    load $cell -force
    area 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf 1
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $p $extra]
}
mosfet buffer_s1p pfet 6    {topc 0 viagt 100}
mosfet buffer_s1n nfet 3    {botc 0 viagl 100}
mosfet buffer_off nfet 0.42 {botc 0 viagb 100}
mosfet buffer_s2p pfet 6    {topc 0 viagt 100}
mosfet buffer_s2n nfet 3    {botc 0 viagb 100}
mosfet buffer_s3p pfet 12   {topc 0 viagr 100}
mosfet buffer_s3n nfet 6    {botc 0 viagb 100}
mosfet buffer_stn nfet 0.42 {botc 0 viagb 100}
mosfet buffer_stp pfet 0.84 {topc 0 viagl 100 viagr 100}

# five segments of 30 um side by side, joined in series below
load buffer_res -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 30
dict set p nx 5
dict set p viagb 100
sky130::sky130_fd_pr__res_high_po_0p35_draw $p

load buffer_cap -force
area 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 5.4
dict set p l 5.4
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# ---------------------------------------------------------------- floorplan
# The tp half, left of the axis at x = 0; the tn half is its mirror image.
#   x -11.6  feedback resistor, the coupling capacitor over its lower end
#   x -7.5   first stage: xoffp, xs1pn and xs1pp from the bottom
#   x -5.1   second stage: xs2pn and xs2pp from the bottom
#   x -2.7   output stage: xs3pn and xs3pp from the bottom
#   x -1.3   vdd strap from the top rail down to xs3pp and the standby pfet
# The standby inverter sits on the axis at the bottom. vss runs along the
# bottom edge and vdd along the top edge, both the full width. The first and
# second-stage pfets take vdd from the top rail through straps over their own
# columns.
#
# Every node that moves fast is kept short and off the source strips. Each
# stage's drains face the next stage's gates, the gates of each stage are
# joined between its two devices, and all of them sit near the bottom beside
# the capacitor and both resistor ends. The resistor's fourth segment returns
# along the fifth to the top (the internal node fbp4, which carries no
# signal), so that gatep and mp both leave at the bottom. tp, a low-impedance
# tank node, climbs to its pad at the top on metal 4 over the resistor.

set xa   -2.7
set xc   -5.11
set xb   -7.52
set xr   -11.585
set xcap -11.295
set half 14.195
set vss_top 0.6
set vdd_bot 35.4
set top  36.2
set pad_x -6.71

set y_off 1.405
set y_s1n 4.815
set y_s1p 11.15
set y_s2n 2.695
set y_s2p 9.03
set y_s3n 4.195
set y_s3p 15.02
set y_res 18.21
set y_cap 4.6
set y_stn 1.405
set y_stp 3.97

load buffer_half -force
place buffer_half buffer_off $xb $y_off
place buffer_half buffer_s1n $xb $y_s1n
place buffer_half buffer_s1p $xb $y_s1p
place buffer_half buffer_s2n $xc $y_s2n
place buffer_half buffer_s2p $xc $y_s2p
place buffer_half buffer_s3n $xa $y_s3n
place buffer_half buffer_s3p $xa $y_s3p
place buffer_half buffer_res $xr $y_res
place buffer_half buffer_cap $xcap $y_cap 90
load buffer_half

proc ax {d} { return [expr {$::xa + $d}] }
proc bx {d} { return [expr {$::xb + $d}] }
proc cx {d} { return [expr {$::xc + $d}] }

# wells of the three pfets in one
rect nwell [bx 1.0] 7.23 [cx -1.0] 12.95
rect nwell [cx 1.0] 8.1 [ax -1.0] 12.95

# ---------------------------------------------------------------- feedback resistor
# Segments from the outside in, 0 to 4: mp at the bottom of 4, up 4, down 3,
# up 2, down 1 to fbp4, which returns on metal 2 to the top of 0, and gatep
# at the bottom of 0, under the capacitor's contact band.
set seg {}
foreach k {-2 -1 0 1 2} { lappend seg [expr {$xr + 0.83 * $k}] }
lassign $seg s0 s1 s2 s3 s4
set head_top [expr {$y_res + 17.05}]
set head_bot [expr {$y_res - 17.05}]
foreach {a b} [list $s1 $s2 $s3 $s4] {
    rect metal1 [expr {$a - 0.125}] [expr {$head_top - 0.65}] [expr {$b + 0.125}] $head_top
}
rect metal1 [expr {$s2 - 0.125}] $head_bot [expr {$s3 + 0.125}] [expr {$head_bot + 0.65}]

# fbp4 back to the top, on metal 1 over its own segment under the capacitor
rect metal1 [expr {$s1 - 0.08}] 3.0 [expr {$s1 + 0.08}] 9.2
svia1 [expr {$s1 - 0.13}] 8.9 [expr {$s1 + 0.13}] 9.16
rect metal2 [expr {$s1 - 0.1}] 8.85 [expr {$s1 + 0.1}] 34.21
svia1 [expr {$s0 - 0.13}] 33.9 [expr {$s0 + 0.13}] 34.16
rect metal2 [expr {$s0 - 0.13}] 33.85 [expr {$s1 + 0.1}] 34.21

# vss strap on the ring side facing the first stage
ringcon [expr {$xr + 2.315}] 0.6 [expr {$xr + 2.485}] 5.0

# ---------------------------------------------------------------- gatep
# outer segment to the capacitor's bottom plate in its contact band
svia1 [expr {$s0 - 0.13}] 1.9 [expr {$s0 + 0.13}] 2.16
via2 [expr {$s0 + 0.3}] 1.89 [expr {$s0 + 0.58}] 2.17
rect metal2 [expr {$s0 - 0.13}] 1.84 [expr {$s0 + 0.58}] 2.22
# xoffp drain, left strip, up to a metal 3 tab of the plate
svia1 [bx -0.35] 1.12 [bx -0.09] 1.38
via2 [bx -0.8] 1.11 [bx -0.52] 1.39
rect metal2 [bx -0.8] 1.06 [bx -0.09] 1.44
rect metal3 [bx -0.99] 1.085 [bx -0.47] 1.415
# first-stage gates joined between xs1pn and xs1pp, out to the left and up
# to a metal 3 tab of the plate
rect metal1 [bx -0.145] 6.32 [bx 0.145] 8.125
svia1 [bx -0.62] 7.16 [bx -0.36] 7.42
rect metal1 [bx -0.62] 7.11 [bx 0.145] 7.47
via2 [bx -0.96] 7.15 [bx -0.68] 7.43
rect metal2 [bx -0.96] 7.1 [bx -0.36] 7.48

# ---------------------------------------------------------------- first stage
# xoffp: source on the right strip down to its ring, gate out to the right
rect metal1 [bx 0.105] 0.6 [bx 0.335] 1.1
rect metal1 [bx -0.145] 1.62 [bx 0.98] 1.85
svia1 [bx 0.72] 1.6 [bx 0.98] 1.86
# xs1pn: source on the left strip to the vss strap, drain on the right
rect metal1 [expr {$xr + 2.285}] 4.3 [bx -0.105] 4.8
svia1 [bx 0.09] 3.3 [bx 0.35] 4.1
# xs1pp: source on the left strip up into its ring, drain on the right; the
# ring up to the vdd rail
rect metal1 [bx -0.335] 14.2 [bx -0.105] 14.75
svia1 [bx 0.09] 8.6 [bx 0.35] 9.2
rect metal1 [bx -0.3] 14.69 [bx 0.3] $vdd_bot

# ---------------------------------------------------------------- mp
# inner resistor segment to the xs1pn drain, up the drains to xs1pp, and
# across to the second-stage gates. The metal 2 steps aside where it passes
# the first-stage gate strap, so that mp lies over no gatep metal.
svia1 [expr {$s4 - 0.13}] 2.93 [expr {$s4 + 0.13}] 3.19
rect metal2 [expr {$s4 - 0.13}] 2.93 [bx 0.35] 3.19
rect metal2 [bx 0.09] 2.93 [bx 0.35] 6.3
rect metal2 [bx 0.15] 6.2 [bx 0.41] 8.25
rect metal2 [bx 0.09] 8.15 [bx 0.35] 9.25
rect metal2 [bx 0.09] 4.9 [cx -0.34] 5.26
svia1 [cx -0.6] 4.95 [cx -0.34] 5.21
rect metal1 [cx -0.6] 4.9 [cx 0.145] 5.26

# ---------------------------------------------------------------- second stage
# xs2pn: source on the left strip down to its ring, drain on the right
rect metal1 [cx -0.335] 0.6 [cx -0.105] 1.1
# xs2pp: source on the left strip up into its ring, drain on the right; the
# ring up to the vdd rail
rect metal1 [cx -0.335] 12.1 [cx -0.105] 12.65
rect metal1 [cx -0.3] 12.57 [cx 0.3] $vdd_bot
# gates joined between the two
rect metal1 [cx -0.145] 4.2 [cx 0.145] 6.005

# ---------------------------------------------------------------- qp
# drains joined on metal 2 over the right strips, stepped aside past the gate
# strap as for mp, then across on metal 1 to the output-stage gates
svia1 [cx 0.09] 2.6 [cx 0.35] 3.9
svia1 [cx 0.09] 6.5 [cx 0.35] 7.6
rect metal2 [cx 0.09] 2.55 [cx 0.35] 4.1
rect metal2 [cx 0.15] 4.0 [cx 0.41] 6.15
rect metal2 [cx 0.09] 6.05 [cx 0.35] 7.65
rect metal1 [cx 0.105] 8.1 [ax 0.145] 8.46

# ---------------------------------------------------------------- output stage
# xs3pn: source on the right strip into its ring, drain on the left
ringcon [ax 0.705] 1.1 [ax 0.875] 7.5
rect metal1 [ax 0.675] 0.5 [ax 0.905] 7.56
rect metal1 [ax 0.105] 3.5 [ax 0.905] 4.0
# xs3pp: source on the right strip into its ring, drain on the left
foreach y {11.3 18.3} {
    rect metal1 [ax 0.105] $y [ax 0.905] [expr {$y + 0.5}]
}
# drains joined on metal 2, laid over the xs3pn drain strip itself, down to
# metal 3 above the enb crossing and on to outp at the bottom edge
svia1 [ax -0.35] 3.35 [ax -0.09] 6.95
svia1 [ax -0.35] 9.25 [ax -0.09] 9.85
rect metal2 [ax -0.35] 3.3 [ax -0.09] 9.9
via2 [ax -0.36] 3.35 [ax -0.08] 3.63
rect metal3 [ax -0.41] 0 [ax -0.03] 3.655
rect metal3 [ax -0.62] 0 [ax 0.18] 1.0
# gates joined between the two
rect metal1 [ax -0.145] 7.2 [ax 0.145] 8.995

# ---------------------------------------------------------------- enb
# from the xoffp gate out under the second stage, up and over to the axis
rect metal2 [bx 0.72] 1.55 [ax -0.86] 1.91
rect metal2 [ax -1.12] 1.55 [ax -0.86] 3.16

# ---------------------------------------------------------------- tp
# the capacitor's top plate carried up over the resistor and across to its
# pad at the top edge
rect metal4 [expr {$xr + 1.465}] 7.0 [expr {$xr + 2.465}] $top
rect metal4 [expr {$xr + 1.465}] [expr {$top - 2.0}] [expr {$pad_x + 1.0}] $top

# ---------------------------------------------------------------- vdd strap
rect metal1 [ax 1.2] 4.0 [ax 1.6] $vdd_bot
foreach y {11.3 18.3} {
    rect metal1 [ax 0.675] $y [ax 1.6] [expr {$y + 0.5}]
}
rect metal1 [ax 1.2] 4.0 -0.675 4.5

# ---------------------------------------------------------------- top cell
load buffer_top -force
place buffer_top buffer_half 0 0
place buffer_top buffer_half 0 0 h
place buffer_top buffer_stn 0 $y_stn
place buffer_top buffer_stp 0 $y_stp
load buffer_top

# rails
rect metal1 -$half 0 $half $vss_top
rect metal1 -$half $vdd_bot $half $top

# standby inverter: sources into the left ring sides, drains up to enb
ringcon -0.875 1.0 -0.705 2.0
rect metal1 -0.905 0.5 -0.675 2.06
rect metal1 -0.875 1.04 -0.105 1.46
rect metal1 -0.875 4.0 -0.105 4.5
rect metal1 0.675 4.0 1.5 4.5
svia1 0.09 1.1 0.35 1.4
svia1 0.09 3.9 0.35 4.4
rect metal2 0.09 1.05 0.35 4.45
rect metal2 [ax -1.12] 2.9 [expr {-$xa + 1.12}] 3.16
# en: gates joined between the two, up from the bottom edge
rect metal1 -0.145 1.62 0.145 3.525
svia1 -0.35 2.4 -0.09 2.66
rect metal1 -0.35 2.35 0.145 2.71
rect metal2 -0.35 0 -0.09 2.71
rect metal2 -0.3 0 0.3 0.6

# ---------------------------------------------------------------- ports
tag vdd  metal1 -0.5 $vdd_bot 0.5 $top
port make 1
tag vss  metal1 -0.5 0 0.5 $vss_top
port make 2
tag en   metal2 -0.3 0 0.3 0.6
port make 3
tag tp   metal4 [expr {$pad_x - 1.0}] [expr {$top - 2.0}] [expr {$pad_x + 1.0}] $top
port make 4
tag tn   metal4 [expr {-$pad_x - 1.0}] [expr {$top - 2.0}] [expr {-$pad_x + 1.0}] $top
port make 5
tag outp metal3 [ax -0.62] 0 [ax 0.18] 1.0
port make 6
tag outn metal3 [expr {-$xa - 0.18}] 0 [expr {-$xa + 0.62}] 1.0
port make 7

# ---------------------------------------------------------------- output
flatten vco_buffer
load vco_buffer
gds write build/layout/vco_buffer.gds
quit -noprompt
