* ankercharge_integrator as the extraction writes it, cut down to the devices on the loop nets

.subckt ankercharge_integrator vdd vss vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc vbn vbcm
+ p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn
X0 xota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=34.8 pd=240.29 as=34.8 ps=240.29 w=120 l=1
X1 xota_foldp sump xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.29 as=14.5 ps=100.29
+ w=50 l=1
X2 xota_foldn sumn xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.29 as=14.5 ps=100.29
+ w=50 l=1
X3 xota_foldn
+ sumn xota_tail vdd
* a comment between a line and its continuation
+ sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.29 as=14.5 ps=100.29 w=50 l=1
X4 xota_foldp SUMP xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.29 as=14.5 ps=100.29 w=50 l=1
X5 xota_tail vdd xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 xota_foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 ad=20.88 pd=144.58 as=20.88 ps=144.58 w=72 l=2
X7 xota_foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 ad=20.88 pd=144.58 as=20.88 ps=144.58 w=72 l=2
X8 xota_foldp vbn vss vss sky130_fd_pr__nfet_01v8 ad=41.76 pd=288.58 as=41.76 ps=288.58 w=144 l=2
X9 xnetwork_rightp p2a sump vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X10 sumn p2a xnetwork_rightn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X11 sump rsti vcmi vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X12 xcmfb_crtopp p1 vcmfb vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X13 vcmfb rsti vbcm vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X14 sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X15 vcmfb voutn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
C0 sump vss 4.21f
C1 sumn vss 4.19f
C2 sump xnetwork_leftp 0.08f $ coupling to the left plate
C3 vcmfb vss 2.7f
C4 xota_foldp vss 11.3f
.ends
