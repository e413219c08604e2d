* Sources, kit inverters and next-stage load around ankercharge_core. The bench includes the
* circuits itself, drives stim (differential input), clkb, rstb and db (complements of clk,
* rst and d), and sets supply_ramp (0 for a supply that is up from the start).
.include fixture_sources.inc

* RESET THROUGH A KIT INVERTER
Xinvrst rstb 0 0 vddb vddb rst sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
Xcore vdd 0 ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn ankercharge_core
