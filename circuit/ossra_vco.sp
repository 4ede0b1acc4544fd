* ----------------------------------------------------------------------
* ossra_vco.sp    Ossra VCO: drawn core, coil and coil leads
* ----------------------------------------------------------------------

.subckt ossra_vco vdd vss en hold b0 b1 b2 vctrl iref outp outn

xcore   vdd vss en hold b0 b1 b2 vctrl iref outp outn tp tn  ossra_core
xcoil   tp tn vss                                            coil

* coil leads
* The coil sits outside the drawn core, so the wiring from the core's tp and
* tn pins to its ports is an estimate: about 60 um of met5 and met4 a side.
ctp     tp    vss  15f
ctn     tn    vss  15f

.ends ossra_vco
