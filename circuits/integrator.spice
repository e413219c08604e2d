* ankercharge integrator core: OTA, CMFB and network, drawn as one cell
* sump, sumn and vcmfb are labelled in the layout so that benches can probe them.
.subckt ankercharge_integrator vdd vss vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc vbn vbcm
+ p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn
Xota vdd vss sump sumn voutp voutn vbp vbpc vbnc vbn vcmfb ankercharge_ota
Xcmfb vdd vss voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti ankercharge_cmfb
Xnetwork vdd vss vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib ankercharge_network
.ends ankercharge_integrator
