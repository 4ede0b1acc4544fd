* a width that is no number
.subckt cell d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=wide l=0.15
.ends cell
