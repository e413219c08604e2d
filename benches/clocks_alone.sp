ankercharge clocks alone with the gate loads of its lines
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
.csparam period = {period}
.csparam reset_cycles = {reset_cycles}
.csparam hold_cycles = {hold_cycles}
.csparam cycles = {cycles}

* SUPPLIES
vdd vdd 0 {vdd}
vclocks vdd vdd_clocks 0     $ ammeter for the clocks block alone

* STIMULUS
* The sources carry the complement, since each one reaches the block through a kit inverter.
* d toggles every cycle, first just after clk rises (hold) and from the setup cycles on just
* before clk falls (setup). The two trains agree at the clk rise where d_in changes over.
* d_setup is a little under the datasheet's 3 ns, because the two kit inverters differ in delay
* and the bench requires at most 3 ns at the pins.
vclk clk_in 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vd_hold d_hold_in 0 pulse(0 {vdd} {period+d_hold} {edge} {edge} {period-edge} {2*period})
vd_setup d_setup_in 0 pulse(0 {vdd} {1.5*period-d_setup} {edge} {edge} {period-edge} {2*period})
bd d_in 0 v = time < {(reset_cycles + hold_cycles)*period} ? v(d_hold_in) : v(d_setup_in)
vrst rst_in 0 pulse(0 {vdd} {reset_cycles*period+d_hold} {edge} {edge} {2*cycles*period} {4*cycles*period})
xclk_drive clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xd_drive d_in 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
xrst_drive rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* CLOCKS
* The block and its loads sit in one instance, so that its lines are read by the same names as
* in the core (xcore.p1).
.subckt ankercharge_clocks_loaded vdd vss clk d rst
xclocks vdd vss clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks

* GATE LOADS
* One capacitor per line for the gates it drives in circuits/network.spice and
* circuits/cmfb.spice. Each value is the charge that the line's source delivered at tt when that
* line alone was swung from off to on and back in 4 ns, with the other lines off and the analog
* nodes at the levels of benches/clocks.sp, divided by vdd (mean of the two edges).
cgate_p1 p1 vss 16.5f
cgate_p1b p1b vss 30.9f
cgate_p1a p1a vss 4.0f
cgate_p2 p2 vss 2.4f
cgate_p2b p2b vss 3.3f
cgate_p2a p2a vss 8.2f
cgate_p2p p2p vss 14.4f
cgate_p2pb p2pb vss 27.8f
cgate_p2n p2n vss 13.9f
cgate_p2nb p2nb vss 27.8f
cgate_rsti rsti vss 4.7f
cgate_rstib rstib vss 6.7f
.ends ankercharge_clocks_loaded

xcore vdd_clocks 0 clk d rst ankercharge_clocks_loaded

* START STATE
* The op is seeded with phase 1 on and reset asserted, because at ss_hot it otherwise
* converges only after gmin stepping.
.nodeset v(xcore.p1)={vdd} v(xcore.p1a)={vdd} v(xcore.p1b)=0 v(xcore.p2)=0 v(xcore.p2a)=0 v(xcore.p2b)={vdd}
+ v(xcore.p2p)=0 v(xcore.p2pb)={vdd} v(xcore.p2n)=0 v(xcore.p2nb)={vdd} v(xcore.rsti)={vdd} v(xcore.rstib)=0

* steps that follow the edges, as in the clocks bench
.options trtol=1

.control
save i(vclocks)
.endc

* MEASUREMENT
.include clock_margins.inc

* SUPPLY
* mean over the cycles after the release, with phase 2 running
.control
if start_ok
  let supply_current = -1
  meas tran supply_current avg i(vclocks) from=$&first_fall to=$&last_fall > /dev/null
  if (supply_current le 0) or (last_fall le first_fall)
    echo "error: the block's supply current could not be measured, no figure printed"
  else
    let supply_ua = supply_current*1e6
    echo "supply_ua = $&supply_ua"
  end
end
.endc
.end
