* ----------------------------------------------------------------------
* ossra_core.sp    drawn VCO core, every block but the coil
* ----------------------------------------------------------------------

.subckt ossra_core vdd vss en hold b0 b1 b2 vctrl iref outp outn tp tn

xpair   vdd vss top tp tn en        vco_pair
xvar    tp tn vctrl vss             vco_varactor
xbank   tp tn b0 b1 b2 vss          vco_bank
xtail   vdd vss iref top            vco_tail
xbuf    vdd vss en tp tn outp outn  vco_buffer
xhold   vdd vss hold vctrl          vco_hold

.ends ossra_core
