* ----------------------------------------------------------------------
* vco_varactor.sp    inversion-mode tuning varactors with vctrl bypass
* ----------------------------------------------------------------------

.subckt vco_varactor tp tn vctrl vss

* ---------------------------------------------------------------- varactors
* Gate on vctrl, source and drain both on the tank node, body on vss. The
* channel forms near the tank's troughs, so the capacitance grows with vctrl.
* Diffusion areas follow the kit's finger formulas for 6 fingers of 5 um.
* W 30 um: 84 fF of first-harmonic change per side over 0.3 to 1.5 V, 1.7 band steps
* L 0.5 um: channel resistance falls as L squared, and the fixed overlap and
* junction share grows below it
xvarp tp vctrl tp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xvarn tn vctrl tn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* ---------------------------------------------------------------- control bypass
* 6 x 30 um by 27.5 um, 10.0 pF: returns the varactors' 2f0 charge inside the cell
xbypass1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xbypass2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xbypass3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xbypass4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xbypass5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xbypass6 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5

.ends vco_varactor
