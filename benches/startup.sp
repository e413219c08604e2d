ankercharge startup bench
.include circuits/ankercharge_core.spice
.include circuits/integrator.spice
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include circuits/clocks.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/core_fixture.inc

.param tclk = 200n
.param cycles = 40

* SUPPLY RAMP
* 1 us from zero, so the run starts from the operating point with every supply at 0 V
.param supply_ramp = 1u

* STIMULUS
* Reset until 3.1 us, where the controller would release it; input 0 and d toggling each
* cycle, so the output steps by 0.3 V either way and stays in its range.
* The clock and bit sources follow the ramping supply of the bench inverters.
Vclku clku 0 PULSE(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vdu du 0 PULSE(0 1 20n 1n 1n {tclk-1n} {2*tclk})
Bclkb clkb 0 v='v(vddb)*v(clku)'
Bdb db 0 v='v(vddb)*v(du)'
Vrstb rstb 0 PWL(0 0 3.1u 0 3.101u {vdd})
Vstim stim 0 0

.options reltol=1e-4 method=gear
.csparam tclk = {tclk}
.csparam cycles = {cycles}

.control
set num_threads=1
save v(voutp) v(voutn) v(vcmo)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
let stop = cycles*tclk
tran 0.2n $&stop 0 2n

* COMMON MODE AT THE END OF EVERY PHASE
* settle_us is the first phase end from which every later one is within 10 mV of vcmo.
let vocm = (v(voutp) + v(voutn))/2 - v(vcmo)
let ends = 2*cycles - 1
let settled_from = -1
let index = 0
while index lt ends
  let at = (index + 1)*tclk/2 - 1n
  let offset = 0
  meas tran offset find vocm at=$&at > /dev/null
  if abs(offset) gt 10m
    let settled_from = -1
  else
    if settled_from lt 0
      let settled_from = at
    end
  end
  let index = index + 1
end
if settled_from gt 0
  let settle_us = settled_from*1e6
  echo "settle_us = $&settle_us"
else
  * Never settled within the run: the run's length stands as a lower bound, which fails the row.
  let settle_us = stop*1e6
  echo "note: the output common mode was not within 10 mV of vcmo at the end of the run"
  echo "settle_us = $&settle_us"
end
.endc
.end
