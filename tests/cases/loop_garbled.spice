* ankercharge_integrator cut short in the middle of a device

.subckt ankercharge_integrator vdd vss vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc vbn vbcm
+ p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn
X0 xota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=34.8 pd=240.29 as=34.8 ps=240.29 w=120 l=1
X1 xota_foldp sump xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.29 as=14.5 ps=100.29
+ w=50 l=1
X2 xota_foldn sumn
