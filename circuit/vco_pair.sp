* ----------------------------------------------------------------------
* vco_pair.sp    complementary cross-coupled pair with enable footer
* ----------------------------------------------------------------------

.subckt vco_pair vdd vss top tp tn en

* enable buffer
xinv1n enb en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n enf enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage 4/8 um: charges the footer gate (about 0.1 pF) in well under a nanosecond
xinv2p enf enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* footer
* 80 um: under 30 mV drop at the full tail current, so the pair keeps its headroom
* two fingers of 40 um: a DC switch, drawn with few devices
xfoot foot enf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=2 ad=13.2 as=24.8 pd=80.66 ps=161.24

* nmos pair
* L 0.5 um: lower threshold than minimum length at ss and -40 C (reverse short-channel effect)
* W 96 um: start-up gain at ss_cold, where the stack leaves the pair near subthreshold at DC
xn1 tp tn foot vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32
xn2 tn tp foot vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32

* pmos pair, n-well on top
* L 0.15 um: the pfet threshold rises with length, and the stack has no headroom to spare
* W 160 um: gm near the nmos side so that the waveform stays symmetric
xp1 tp tn top top sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=31.2 as=31.2 pd=166.24 ps=166.24
xp2 tn tp top top sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=31.2 as=31.2 pd=166.24 ps=166.24

.ends vco_pair
