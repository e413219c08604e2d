ankercharge transfer bench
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
.include tests/cases/transfer_stimulus.inc

.param cycles = 100
.param tclk = 200n
.param release = 2

* CLOCK, RESET AND BIT SOURCES
* complements, through the fixture's inverters; clk starts high (phase 1) and rst asserted
Vclkb clkb 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrstb rstb 0 PWL(0 0 {release*tclk+10n} 0 {release*tclk+11n} {vdd})

* BENCH BIT DECISION
* Sampled 15 ns before phase 1 ends, from the output the last transfer left: d = 1 when
* voutp > voutn, which subtracts the reference. Bench-only digital parts, 1 ns edges into the inverter.
* A 1 uV offset keeps the comparator input off the bridge threshold while the outputs sit
* together in reset, where the operating point otherwise fails to converge at some corners.
Bcmp cmp 0 v='v(voutp) - v(voutn) + 1u'
Vstrobe strobe 0 PULSE(0 1 {tclk/2-15n} 0.1n 0.1n {tclk/4} {tclk})
Acmp [cmp strobe] [cmpdig strobedig] decide_adc
Aff cmpdig strobedig NULL NULL bit_dig db_dig decide_ff
Adac [db_dig] [db] decide_dac
.model decide_adc adc_bridge(in_low=0 in_high=0)
.model decide_ff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n)
.model decide_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.csparam cycles = {cycles}
.csparam tclk = {tclk}
.csparam release = {release}
.csparam supply = {vdd}
* one 0.5 pF unit at this corner, from the kit's area and edge parameters
.csparam cunit = {sw_cap_mim_ca*(15.66+sw_cap_mim_dw*1e6)*(15.66+sw_cap_mim_dw*1e6)}
.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(voutp) v(voutn) v(xcore.xintegrator.sump) v(xcore.xintegrator.sumn) v(srcp) v(srcn) v(refps) v(refns) v(d) i(vdd) v(clk)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
let tstop = (cycles + 0.5)*tclk
tran 0.2n $&tstop 0 1n

* SUPPLY AND SWING
let from = release*tclk
let to = cycles*tclk
meas tran idd_avg avg i(vdd) from=$&from to=$&to
let supply_ua = -idd_avg*1e6
echo "supply_ua = $&supply_ua"

* RECORD AT THE END OF EACH PHASE 1
* One row per cycle from the release of reset, 1 ns before the clock source ends phase 1.
let rows = cycles - release + 1
let rec_cycle = vector(rows) + release
let half_supply = supply/2
let cs_value = cunit*2
let ci_value = cunit*4
* linearized copy on the transient's own step, so a sample is an index and no measure is printed
let sample_index = floor(((rec_cycle + 0.5)*tclk - 1n)/0.2n + 0.5)
linearize v(srcp) v(srcn) v(refps) v(refns) v(d) v(xcore.xintegrator.sump) v(xcore.xintegrator.sumn) v(voutp) v(voutn)
let rows = tran1.rows
let rec_vinp = vector(rows)
let rec_vinn = vector(rows)
let rec_vrefp = vector(rows)
let rec_vrefn = vector(rows)
let rec_bit = vector(rows)
let rec_vsump = vector(rows)
let rec_vsumn = vector(rows)
let rec_voutp = vector(rows)
let rec_voutn = vector(rows)
let row = 0
while row < rows
  let index = tran1.sample_index[row]
  let rec_vinp[row] = v(srcp)[index]
  let rec_vinn[row] = v(srcn)[index]
  let rec_vrefp[row] = v(refps)[index]
  let rec_vrefn[row] = v(refns)[index]
  if v(d)[index] gt tran1.half_supply
    let rec_bit[row] = 1
  else
    let rec_bit[row] = 0
  end
  let rec_vsump[row] = v(xcore.xintegrator.sump)[index]
  let rec_vsumn[row] = v(xcore.xintegrator.sumn)[index]
  let rec_voutp[row] = v(voutp)[index]
  let rec_voutn[row] = v(voutn)[index]
  let row = row + 1
end
let rec_cs = vector(rows)*0 + tran1.cs_value
let rec_ci = vector(rows)*0 + tran1.ci_value

let out_diff = rec_voutp - rec_voutn
let out_peak_v = vecmax(abs(out_diff))
echo "out_peak_v = $&out_peak_v"

* the record takes the column names in a plot of its own
setplot new
let cycle = tran1.rec_cycle
let vinp = tran2.rec_vinp
let vinn = tran2.rec_vinn
let vrefp = tran2.rec_vrefp
let vrefn = tran2.rec_vrefn
let bit = tran2.rec_bit
let vsump = tran2.rec_vsump
let vsumn = tran2.rec_vsumn
let voutp = tran2.rec_voutp
let voutn = tran2.rec_voutn
let cs = tran2.rec_cs
let ci = tran2.rec_ci
setscale cycle
set wr_vecnames
set wr_singlescale
wrdata transfer_record.dat vinp vinn vrefp vrefn bit vsump vsumn voutp voutn cs ci
setplot tran2
.endc
.end
