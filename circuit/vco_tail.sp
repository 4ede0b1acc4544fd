* ----------------------------------------------------------------------
* vco_tail.sp    cascoded PMOS tail mirror with gate filter
* ----------------------------------------------------------------------

.subckt vco_tail vdd vss iref top

* Figures below come from the tail bench on the schematic at tt
* (signoff sim, bench tail, corner tt).

* ---------------------------------------------------------------- reference unit
* W 320 um as 4 fingers of 80 um: 2I/gm 136 mV
* L 1 um: output resistance for pushing at the least gate area
xmref    bias bias vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74

* ---------------------------------------------------------------- cascode bias
* 1.2 kOhm under the reference gate: the cascode gates sit 120 mV below it, which
* leaves Mtail about 200 mV of V_SD, some 100 mV over its V_dsat at every corner
xrbias   bias iref vss      sky130_fd_pr__res_high_po w=1.41 l=4
* 0.8 pF: the cascode gates follow a supply step instead of their overlap to top
xccas    iref vdd           sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- gate filter
* 4.1 kOhm: with Mref's 1/gm against the node's 35 pF, a 1 MHz corner; the cascode
* lets mid follow the gate, so Mtail's overlap to its drain now counts against the corner
xrfilt   bias gate vss      sky130_fd_pr__res_high_po w=1.41 l=20
* 4 x 30 um, 7.3 pF: fits over the Mtail array
xcfilt1  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt2  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt3  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt4  gate vdd           sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- tail, 13 reference units
* Each unit is its own instance so that it draws its own mismatch.
* The count sets the ratio, so 13 copies of 100 uA give about 1.25 mA.
xmtail01 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail02 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail03 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail04 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail05 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail06 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail07 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail08 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail09 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail10 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail11 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail12 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmtail13 mid  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=320 l=1 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74

* ---------------------------------------------------------------- cascode
* The cascode holds Mtail's drain a fixed V_SD under vdd, so a supply step reaches
* neither Mtail's gate through its overlap nor top through its drain.
* L 0.5 um: 60 to 80 mV less V_SG than Mref at the same current density, so the bias
* resistor alone sets Mtail's V_SD, and three times the gain of the shortest channel
* W 320 um a unit: V_dsat 70 to 85 mV, within the stack's 360 mV at ss_cold
* n-well on mid: no body effect, so the cascode's V_SG tracks the bias
xmcas01  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas02  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas03  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas04  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas05  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas06  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas07  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas08  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas09  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas10  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas11  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas12  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74
xmcas13  top  iref mid mid  sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=4 ad=46.4 as=69.6 pd=321.16 ps=481.74

.ends vco_tail
