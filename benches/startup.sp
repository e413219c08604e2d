ankercharge startup bench
.include circuits/ankercharge.spice
.include circuits/ankercharge_core.spice
.include circuits/integrator.spice
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include circuits/clocks.spice
.include build/ctrl/ankercharge_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/ip_fixture.inc

.param tclk = 200n
.param cycles = 30

* SUPPLY RAMP
* 1 us from zero, so the run starts from the operating point with every supply at 0 V
.param supply_ramp = 1u

* STIMULUS
* rst_n low from the start, released with en high at 1.5 us, so the controller releases rst on
* the 8th rising clock edge (3.0 us). Input 0 and d toggling each cycle, so the output steps by
* 0.3 V either way and stays in its range. The sources follow the ramping supply of the bench
* inverters.
.param release = 1.5u
Vclku clku 0 PULSE(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vdu du 0 PULSE(0 1 20n 1n 1n {tclk-1n} {2*tclk})
Vrelu relu 0 PWL(0 1 {release} 1 {release+1n} 0)
Bclkb clkb 0 v='v(vddb)*v(clku)'
Bdb db 0 v='v(vddb)*v(du)'
Brstnb rstnb 0 v='v(vddb)*v(relu)'
Benb enb 0 v='v(vddb)*v(relu)'
Vstim stim 0 0

* Keep reltol at 1e-4. At 1e-3 the controller's flip-flops lost their state within one time
* step at ff_hot and the hold never ended.
.options reltol=1e-4 method=gear
.csparam tclk = {tclk}
.csparam cycles = {cycles}
.csparam supply = {vdd}
.csparam release = {release}

.control
set num_threads=1
save v(voutp) v(voutn) v(vcmo) v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(d) v(xip.rst) v(ready)
+ i(vdd)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
let stop = cycles*tclk
tran 0.2n $&stop 0 2n

* RELEASE
* rst must fall and ready rise on the 8th rising clock edge after rst_n and en, and the next
* transfer must move the output by its own step. The output reset gates hold the common mode
* even while rst never falls, so the settling figure alone cannot show a release.
let half = supply/2
let void = 0
let edge = -1
let rst_fall = -1
let ready_rise = -1
meas tran edge when v(clk)=$&half rise=8 from=$&release
meas tran rst_fall when v(xip.rst)=$&half fall=1 from=$&release
meas tran ready_rise when v(ready)=$&half rise=1 from=$&release
if edge lt 0
  echo "void: the clock has no 8th rising edge after the release"
  let void = 1
end
if rst_fall lt edge or rst_fall gt edge + 10n
  echo "void: rst did not fall within 10 ns of the 8th rising edge"
  let void = 1
end
if ready_rise lt edge or ready_rise gt edge + 10n
  echo "void: ready did not rise within 10 ns of the 8th rising edge"
  let void = 1
end
let rst_fall_us = rst_fall*1e6
let ready_rise_us = ready_rise*1e6
echo "rst_fall_us = $&rst_fall_us"
echo "ready_rise_us = $&ready_rise_us"

* FIRST TRANSFER
* From the end of the released phase 1 to the end of the next one, against (Cs/Ci)(vid - s vref)
* with vid, vref and the bit as they stood when phase 1 fell.
let vdiff = v(voutp) - v(voutn)
let sample_end = edge + tclk/2
let before_at = sample_end - 1n
let bit_at = sample_end - 3n
let after_at = sample_end + tclk - 1n
* The output presets lie outside its range, so a failed measure voids the run.
let before = 10
let after = 10
let bit = 0
let vid = 0
let vref = 0
meas tran before find vdiff at=$&before_at
meas tran after find vdiff at=$&after_at
if abs(before) gt supply or abs(after) gt supply
  echo "void: the output around the first transfer could not be measured"
  let void = 1
end
meas tran bit find v(d) at=$&bit_at
let vin_diff = v(vinp) - v(vinn)
let vref_diff = v(vrefp) - v(vrefn)
meas tran vid find vin_diff at=$&bit_at
meas tran vref find vref_diff at=$&bit_at
let sign = bit gt half ? 1 : -1
let expected = 0.5*(vid - sign*vref)
let first_step = after - before
let step_error_pct = 100*abs(first_step - expected)/abs(expected)
echo "first_step_v = $&first_step"
echo "first_step_error_pct = $&step_error_pct"
if step_error_pct gt 1
  echo "void: the first transfer after the release is not its step within 1 %"
  let void = 1
end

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

* WHOLE-IP SUPPLY
* Mean vdd current over the last 2 us, with ready high throughout
let run_end = cycles*tclk
let window_start = run_end - 2u
let supply_mean = 0
let ready_low = 0
meas tran supply_mean avg i(vdd) from=$&window_start to=$&run_end
meas tran ready_low min v(ready) from=$&window_start to=$&run_end
if ready_low lt half
  echo "void: ready fell during the supply window"
  let void = 1
end

if void gt 0
  echo "note: void run, settle_us, supply_ua and reset_residue_mv are not printed"
else
  if settled_from gt 0
    let settle_us = settled_from*1e6
  else
    * Never settled within the run: the run's length stands as a lower bound, which fails the row.
    let settle_us = run_end*1e6
    echo "note: the output common mode was not within 10 mV of vcmo at the end of the run"
  end
  let supply_ua = -supply_mean*1e6
  let reset_residue_mv = 1000*abs(before)
  echo "settle_us = $&settle_us"
  echo "supply_ua = $&supply_ua"
  echo "reset_residue_mv = $&reset_residue_mv"
end
.endc
.end
