* ----------------------------------------------------------------------
* vco_hold.sp    switched divider holding vctrl for calibration
* ----------------------------------------------------------------------

.subckt vco_hold vdd vss hold vctrl

* ---------------------------------------------------------------- gate drive
* The pin sees one small inverter. holdb turns the pfets on and holdn the nfets,
* each from the block's own rails, so both switches get full gate drive.
* 1/2 um: the switch gates turn over within 15 ns at ss_hot, against microseconds of settling
* pfet L 0.35 um: a 0.15 um pfet left off leaks over 80 nA/um at ff_hot
xinv1n holdb hold  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p holdb hold  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n holdn holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p holdn holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- top switch
* Two in series for leakage with hold low.
* 240 um as 12 fingers of 20 um: 80 Ohm for the pair at tt, under 2% of the top half
* L 0.5 um: at ff_hot a stack of 0.15 um pfets leaks about 1.4 nA/um, and from
* 0.35 um on under 1 pA/um
xtop1 mid_top holdb vdd     vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xtop2 end_top holdb mid_top vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06

* ---------------------------------------------------------------- divider
* 46.4 um of 1.41 um poly in all: 199 uA at ff_cold, 1.89 V and res low.
* The bottom length sets the level. The heads and switches add about 1.5 um of
* poly a side, so r = (l_bot + 1.47)/49.42 with the sum of both lengths held at
* 46.4 um, which keeps the current and the switch share unchanged.
* r = 0.62 gives the largest least calibration margin over the five corners
* (make hold-level, model): the control range reaches further below the hold
* level than above it at 0.5.
xrtop end_top vctrl   vss sky130_fd_pr__res_high_po w=1.41 l=17.23
xrbot vctrl   end_bot vss sky130_fd_pr__res_high_po w=1.41 l=29.17

* ---------------------------------------------------------------- bottom switch
* Two in series for leakage with hold low.
* 64 um as 4 fingers of 16 um: 62 Ohm for the pair at tt, under 2% of the bottom half
* L 0.5 um: under 5 pA/um off at ff_hot, and longer channels gain little
xbot2 end_bot holdn mid_bot vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xbot1 mid_bot holdn vss     vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

.ends vco_hold
