* three fingers, one of them written drain for source, a wider edge finger and a capacitor
.subckt cell top gate vdd
X0 top gate vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.29 as=11.6 ps=80.29 w=80 l=1
X1 vdd gate top vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.29 as=11.6 ps=80.29 w=80 l=1
X2 top gate vdd vdd sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.29
+ as=11.6 ps=80.29 w=80 l=1
X3 top gate vdd vdd sky130_fd_pr__pfet_01v8 ad=23.2 pd=160.58 as=0.4k ps=5.6203k w=80 l=1
X4 gate vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 gate top 1.4e-15
.ends cell
