* ----------------------------------------------------------------------
* tail_stand_in.spice    linear tail for the tail run tests
* ----------------------------------------------------------------------

* 13 times the reference into top, and 20 kOhm from vdd to top
.subckt vco_tail vdd vss iref top
vref   vdd  iref 0
ftail  vdd  top  vref 13
rout   vdd  top  20k
.ends vco_tail
