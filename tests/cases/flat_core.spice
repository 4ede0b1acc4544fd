* flat_core.spice    a flat core and its leaves with known wiring
* Written for tests/test_model.py and tests/test_capcheck.py: the flat core carries 6 fF more than
* its leaves on tp and tn, 2.5 fF on top and 0.75 fF on outp and outn. Resistors stand in for
* devices, so that no kit is needed.
.subckt vco_pair vdd vss top tp tn en
Cw0 tp vss 3f
Cw1 tn vss 3f
Cw2 top vss 2f
.ends vco_pair
.subckt vco_varactor tp tn vctrl vss
Cw0 tp tn 1f
.ends vco_varactor
.subckt vco_bank tp tn b0 b1 b2 vss
Cw0 tp vss 4f
Cw1 tn vss 4f
.ends vco_bank
.subckt vco_tail vdd vss iref top
Cw0 top vdd 1f
.ends vco_tail
.subckt vco_buffer vdd vss en tp tn outp outn
Cw0 outp vss 1f
Cw1 outn vss 1f
Cw2 tp vss 0.5f
Cw3 tn vss 0.5f
.ends vco_buffer
.subckt vco_hold vdd vss hold vctrl
R0 vctrl vss 1meg
.ends vco_hold
.subckt ossra_core vdd vss en hold b0 b1 b2 vctrl iref outp outn tp tn
R1 xtail_mid vdd 1meg
Cw0 tp vss 13.5f
Cw1 tp tn 1f
Cw2 tn vss 13.5f
Cw3 top vss 2f
Cw4 top vdd 3.5f
Cw5 outp vss 1.75f
Cw6 outn vss 1.75f
.ends ossra_core
