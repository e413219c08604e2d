ankercharge clocks inside the core
.include circuits/ankercharge_core.spice
.include circuits/integrator.spice
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include circuits/clocks.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 200n
.param reset_cycles = 2
.param hold_cycles = 4
.param setup_cycles = 4
.param cycles = {reset_cycles + hold_cycles + setup_cycles}
.param edge = 1n
.param d_hold = 0.5n      $ rst, and d up to the setup cycles, change this long after clk rises
.param d_setup = 2.9n     $ d in the setup cycles changes this long before clk falls
.param supply_ramp = 0
.csparam period = {period}
.csparam reset_cycles = {reset_cycles}
.csparam hold_cycles = {hold_cycles}
.csparam cycles = {cycles}

* SUPPLIES AND ANALOG INPUTS
* The input stays at zero, so the output only follows the bit and never clips.
.include fixture_sources.inc
Vstim stim 0 0

* STIMULUS
* The sources carry the complement, since each one reaches the core through a kit inverter.
* d toggles every cycle, first just after clk rises (hold) and from the setup cycles on just
* before clk falls (setup). The two trains agree at the clk rise where d_in changes over.
* d_setup is a little under the datasheet's 3 ns, because the two kit inverters differ in delay
* and the bench requires at most 3 ns at the pins.
vclk clkb 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vd_hold d_hold_in 0 pulse(0 {vdd} {period+d_hold} {edge} {edge} {period-edge} {2*period})
vd_setup d_setup_in 0 pulse(0 {vdd} {1.5*period-d_setup} {edge} {edge} {period-edge} {2*period})
bd db 0 v = time < {(reset_cycles + hold_cycles)*period} ? v(d_hold_in) : v(d_setup_in)
vrst rstb 0 pulse(0 {vdd} {reset_cycles*period+d_hold} {edge} {edge} {2*cycles*period} {4*cycles*period})
Xinvrst rstb 0 0 vddb vddb rst sky130_fd_sc_hd__inv_2

* CORE
* The switch lines are read on the core's own nets, so on the extraction they carry their wires.
Xcore vdd 0 ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn ankercharge_core

* START STATE
* The op is seeded with phase 1 on and reset asserted, because at ss_hot it otherwise
* converges only after gmin stepping.
.nodeset v(xcore.p1)={vdd} v(xcore.p1a)={vdd} v(xcore.p1b)=0 v(xcore.p2)=0 v(xcore.p2a)=0 v(xcore.p2b)={vdd}
+ v(xcore.p2p)=0 v(xcore.p2pb)={vdd} v(xcore.p2n)=0 v(xcore.p2nb)={vdd} v(xcore.rsti)={vdd} v(xcore.rstib)=0

* The step follows the edges (trtol 1), which reads the margins within a few ps of a fixed 20 ps
* step at a tenth of its cost. Every line shares the step, so a glitch on a quiet line is
* resolved as finely as the edge that causes it.
.options trtol=1

* MEASUREMENT
.include clock_margins.inc
.end
