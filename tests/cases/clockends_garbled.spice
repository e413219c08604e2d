* a switch whose source node was written after its sizes
.subckt ankercharge_core vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn
Xp1 p1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xsw1 vcmi p1 w=2 l=0.15 leftp vss sky130_fd_pr__nfet_01v8
.ends ankercharge_core
