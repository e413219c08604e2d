* Sources, kit inverters and loads around ankercharge, the core with its controller. The bench
* includes the circuits itself, drives stim, clkb, db, rstnb and enb (complements of clk, d,
* rst_n and en), and sets supply_ramp.
.include fixture_sources.inc

* RESET AND ENABLE THROUGH KIT INVERTERS
Xinvrstn rstnb 0 0 vddb vddb rst_n sky130_fd_sc_hd__inv_2
Xinven enb 0 0 vddb vddb en sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
Xip vdd 0 ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst_n en voutp voutn ready overload ankercharge

* FLAGS INTO THE NEXT STAGE'S LOGIC
Xloadready ready 0 0 vddb vddb ready_next sky130_fd_sc_hd__inv_1
Xloadoverload overload 0 0 vddb vddb overload_next sky130_fd_sc_hd__inv_1
