* four-finger pair with its dummies and neighbours, as Magic writes fingers
.subckt pexmerge_pair vdd vss a b g g2
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=10.2 as=0.6 ps=3.1 w=4 l=0.5
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=3.3 as=0.8 ps=3.6 w=4 l=0.5
C1 a b 1.5f
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=3.9 as=1 ps=4.2 w=4 l=0.5
X5 a g2 b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=4 l=0.5
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=40 ps=160 w=4 l=0.5
X4 b g a vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=4.5 as=3 ps=12.6
+ w=4 l=0.5
X7 a a a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=6 ps=25 w=4 l=0.5
X10 a b sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X8 a a a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=4 l=0.5
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4.5 as=60 ps=240 w=4 l=0.5
C2 g vss 0.2f
.ends pexmerge_pair
