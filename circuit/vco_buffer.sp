* ----------------------------------------------------------------------
* vco_buffer.sp    differential three-stage inverter output buffer
* ----------------------------------------------------------------------

.subckt vco_buffer vdd vss en tp tn outp outn

* ---------------------------------------------------------------- coupling
* The tank's common mode moves by over 0.2 V across the corners, so the first
* stage is AC-coupled and holds its own trip point through a feedback resistor.
* 5.4 um, 62 fF: most of the swing reaches the gate over its 15 fF, and the
* tank sees about 12 fF in series
xcoupp tp gatep sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xcoupn tn gaten sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* ---------------------------------------------------------------- first stage
* 3/6 um: at ss_cold the gate sees only about 0.3 V, and a smaller stage left
* the next gate too slow a swing, so the duty cycle followed the trip points
xs1pn mp gatep vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1pp mp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1nn mn gaten vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1np mn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- feedback bias
* 5 x 30 um of 0.35 um poly, about 150 kOhm a side: the large-signal coupling
* corner sits near 20 MHz, a hundred times under the carrier, and the load on
* the tank is over 200 times its 560 ohm
xfbp1 mp    fbp1  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbp2 fbp1  fbp2  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbp3 fbp2  fbp3  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbp4 fbp3  fbp4  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbp5 fbp4  gatep vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbn1 mn    fbn1  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbn2 fbn1  fbn2  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbn3 fbn2  fbn3  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbn4 fbn3  fbn4  vss sky130_fd_pr__res_high_po w=0.35 l=30
xfbn5 fbn4  gaten vss sky130_fd_pr__res_high_po w=0.35 l=30

* ---------------------------------------------------------------- standby
* With en low the first gates are pulled to vss, so the first and output stages
* sit high and the second low, and no stage rests at its trip point drawing current.
* Minimum size: the pull-down holds against 12 uA through the feedback resistor
xstbn enb   en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbp enb   en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffp gatep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn gaten enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- second stage
* the first stage's own device, so that it trips where the first stage sits
xs2pn qp mp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pp qp mp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2nn qn mn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2np qn mn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- output stage
* 6/12 um drives the divider input (20 fF a side) rail to rail at ss and 1.71 V.
* Three inversions put outp in antiphase with tp, and en low leaves both outputs high
xs3pn outp qp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3pp outp qp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs3nn outn qn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3np outn qn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends vco_buffer
