* ankercharge_core: the analog integrator
.subckt ankercharge_core vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn
Xbias vdd vss ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias
Xintegrator vdd vss vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc ibias vbcm
+ p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn ankercharge_integrator
Xclocks vdd vss clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks
.ends ankercharge_core
