* ----------------------------------------------------------------------
* vco_tail.sp    PMOS tail mirror with gate filter
* ----------------------------------------------------------------------

.subckt vco_tail vdd vss iref top

* Figures below come from the tail bench on the schematic at tt
* (signoff sim, bench tail, corner tt).

* ---------------------------------------------------------------- reference unit
* W 320 um as 4 fingers of 80 um: 2I/gm 136 mV, current 5% down at 136 mV of V_SD
* L 1 um: output resistance for pushing at the least gate area
xmref    iref iref vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74

* ---------------------------------------------------------------- gate filter
* 5.3 kOhm: with Mref's 1/gm against the node's 28 pF, a 1 MHz corner
xrfilt   iref gate vss      sky130_fd_pr__res_high_po w=1.41 l=21.4
* 4 x 30 um, 7.3 pF: fits over the Mtail array, holds the gate to vdd when Mtail leaves saturation
xcfilt1  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt2  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt3  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt4  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- tail, 13 reference units
* Each unit is its own instance so that it draws its own mismatch.
* The count sets the ratio, so 13 copies of 100 uA give 1.3 mA. More current lifts the
* swing at the cold corners, where the swing then pulls frequency with the supply.
xmtail01 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail02 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail03 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail04 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail05 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail06 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail07 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail08 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail09 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail10 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail11 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail12 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail13 top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74

.ends vco_tail
