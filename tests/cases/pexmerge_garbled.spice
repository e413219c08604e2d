* a finger that lost its source node
.subckt pexmerge_garbled vdd vss a b g
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=4 l=0.5
X2 b g vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=4 l=0.5
.ends pexmerge_garbled
