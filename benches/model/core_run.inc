* ankercharge_core from the core fixture with the bench's own input and bit, recorded at the
* end of every phase 1. The deck that includes this sets cycles, release and tclk, and defines
* stim and db (complement of d) before it.

* CLOCK AND RESET
Vclkb clkb 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrstb rstb 0 PWL(0 0 {release*tclk+10n} 0 {release*tclk+11n} {vdd})

.csparam cycles = {cycles}
.csparam tclk = {tclk}
.csparam supply = {vdd}
.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(voutp) v(voutn) v(srcp) v(srcn) v(refps) v(refns) v(d)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
let tstop = (cycles + 0.5)*tclk
tran 0.2n $&tstop 0 1n

* RECORD AT THE END OF EACH PHASE 1
* one row per cycle, 1 ns before the clock source ends phase 1, from the transient's own step
let rows = cycles + 1
let rec_cycle = vector(rows)
let sample_index = floor(((rec_cycle + 0.5)*tclk - 1n)/0.2n + 0.5)
let half_supply = supply/2
linearize v(srcp) v(srcn) v(refps) v(refns) v(d) v(voutp) v(voutn)
let rec_vid = vector(tran1.rows)
let rec_vref = vector(tran1.rows)
let rec_bit = vector(tran1.rows)
let rec_vout = vector(tran1.rows)
let row = 0
while row < tran1.rows
  let index = tran1.sample_index[row]
  let rec_vid[row] = v(srcp)[index] - v(srcn)[index]
  let rec_vref[row] = v(refps)[index] - v(refns)[index]
  if v(d)[index] gt tran1.half_supply
    let rec_bit[row] = 1
  else
    let rec_bit[row] = 0
  end
  let rec_vout[row] = v(voutp)[index] - v(voutn)[index]
  let row = row + 1
end

setplot new
let cycle = tran1.rec_cycle
let vid = tran2.rec_vid
let vref = tran2.rec_vref
let bit = tran2.rec_bit
let vout = tran2.rec_vout
setscale cycle
set wr_vecnames
set wr_singlescale
wrdata record.dat vid vref bit vout
.endc
