ankercharge settle bench
.include circuits/ankercharge_core.spice
.include circuits/integrator.spice
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include circuits/network.spice
.include circuits/clocks.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/core_fixture.inc
.param supply_ramp = 0

* SEQUENCE
* Reset for two 200 ns cycles, then a -0.3 V differential step (input 0, d = 1) puts the
* output at -0.3 V. Two full-scale transfers follow, +0.6 V (input +0.6 V, d = 0) and
* -0.6 V (input -0.6 V, d = 1), each with its transfer phase lengthened to 400 ns.
Vclkb clkb 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 1100n {vdd} 1101n 0 1200n 0 1201n {vdd}
+ 1600n {vdd} 1601n 0)
Vrstb rstb 0 PWL(0 0 410n 0 411n {vdd})
Vdb db 0 PWL(0 0 620n 0 621n {vdd} 1120n {vdd} 1121n 0)
Vstim stim 0 PWL(0 0 520n 0 521n 0.6 720n 0.6 721n -0.6)

.options reltol=1e-5 method=gear
.csparam supply = {vdd}

.control
set num_threads=1
save v(voutp) v(voutn) v(clk)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
tran 0.1n 1650n 0 0.2n

let vod = v(voutp) - v(voutn)
let half = supply/2
let worst = 0
let void = 0
let step = 0
while step lt 2
  if step eq 0
    let begin = 699n
    let finish = 1099n
    let expected = 0.6
  else
    let begin = 1199n
    let finish = 1599n
    let expected = -0.6
  end
  let edge = -1
  meas tran edge when v(clk)=$&half fall=1 from=$&begin > /dev/null
  let before = -1
  meas tran before find vod at=$&begin > /dev/null
  let final = -1
  meas tran final find vod at=$&finish > /dev/null
  let moved = final - before
  if abs(moved - expected) gt 0.006
    echo "step $&step moved $&moved V, not $&expected V within 1 %: no figure"
    let void = 1
  end
  let error = abs(vod - final)
  let last = -1
  meas tran last when error=0.3m cross=LAST from=$&edge to=$&finish > /dev/null
  let settle = last - edge
  echo "step $&step: edge $&edge s, moved $&moved V, inside 0.3 mV after $&settle s"
  if (last le edge) or (edge le begin)
    let void = 1
  end
  if settle gt worst
    let worst = settle
  end
  let step = step + 1
end
if void eq 0
  let time_ns = worst*1e9
  echo "time_ns = $&time_ns"
end
.endc
.end
