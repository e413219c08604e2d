* ankercharge: the integrator core and its controller on one supply
.subckt ankercharge vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst_n en voutp voutn
+ ready overload
Xcore vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn ankercharge_core
Xctrl vdd vss clk rst_n en d rst ready overload ankercharge_ctrl
.ends ankercharge
