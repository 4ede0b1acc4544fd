* ----------------------------------------------------------------------
* ossra_vco.sp    Ossra VCO top level with estimated routing loads
* ----------------------------------------------------------------------

.subckt ossra_vco vdd vss en hold b0 b1 b2 vctrl iref outp outn

xpair   vdd vss top tp tn en        vco_pair
xvar    tp tn vctrl vss             vco_varactor
xbank   tp tn b0 b1 b2 vss          vco_bank
xtail   vdd vss iref top            vco_tail
xbuf    vdd vss en tp tn outp outn  vco_buffer
xcoil   tp tn vss                   coil
xhold   vdd vss hold vctrl          vco_hold

* routing loads
* Estimates of the wiring between blocks and to the coil, which no block's
* extraction holds. Each drawn block's own wiring comes from its extraction.
* tank lines from the core to the coil ports, about 60 um of met5 and met4 a side
* tp carries 1 fF more than tn, which turns the enable edge into a small differential kick
ctp     tp    vss  16f
ctn     tn    vss  15f
* top strap from the tail to the pmos sources
ctop    top   vss  8f
* buffer outputs to the divider input pins
coutp   outp  vss  4f
coutn   outn  vss  4f

.ends ossra_vco
