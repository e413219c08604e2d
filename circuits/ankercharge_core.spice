* ankercharge_core: the analog integrator
.subckt ankercharge_core vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn
Xbias vdd vss ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias
Xota vdd vss sump sumn voutp voutn vbp vbpc vbnc ibias vcmfb ankercharge_ota
Xcmfb vdd vss voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti ankercharge_cmfb
Xnetwork vdd vss vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib ankercharge_network
Xclocks vdd vss clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks
.ends ankercharge_core
