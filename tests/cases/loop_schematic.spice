* ankercharge_integrator as a schematic, with small stand-ins for its three blocks

.subckt ankercharge_ota vdd vss sump sumn voutp voutn vbp vbpc vbnc vbn vcmfb
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
Xinp foldp sump tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
Xinn foldn sumn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
Xcmp foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
Xcmn foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
Xcasnp voutp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xcasnn voutn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xcaspp voutp vbpc srcp vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
Xcaspn voutn vbpc srcn vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
.ends ankercharge_ota

.subckt ankercharge_cmfb vdd vss voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti
XCcp vcmfb voutp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcn vcmfb voutn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCrp crtopp crbotp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCrn crtopn crbotn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
Xop_n voutp p1 crbotp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon_n voutn p1 crbotn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfp crtopp p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfn crtopn p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrst vcmfb rsti vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ankercharge_cmfb

.subckt ankercharge_network vdd vss vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib
Xinpn vinp p1 leftp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinnn vinn p1 leftn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsp rightp p2a sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn rightn p2a sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCsp rightp leftp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCsn rightn leftn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCip sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCin sumn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xrsp sump rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrsn sumn rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ankercharge_network

.subckt ankercharge_integrator vdd vss vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc vbn vbcm
+ p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn
Xota vdd vss sump sumn voutp voutn vbp vbpc vbnc vbn vcmfb ankercharge_ota
Xcmfb vdd vss voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti ankercharge_cmfb
Xnetwork vdd vss vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib ankercharge_network
.ends ankercharge_integrator
