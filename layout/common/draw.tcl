# ----------------------------------------------------------------------
# draw.tcl    boxes, paint, vias and labels in um
# ----------------------------------------------------------------------

proc area {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}
proc rect {layer x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; paint $layer }
proc via1 {x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; sky130::via1_draw }
proc via2 {x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; sky130::via2_draw }
proc via3 {x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; sky130::via3_draw }
proc tag {name layer x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; label $name c $layer }
