* Step response of ankercharge_core: reset for two cycles, a -0.3 V step, then two full-scale
* transfers (+0.6 V, then -0.6 V) with phase 2 lengthened to 400 ns, as in the settle bench.
Vclkb clkb 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 1100n {vdd} 1101n 0 1200n 0 1201n {vdd}
+ 1600n {vdd} 1601n 0)
Vrstb rstb 0 PWL(0 0 410n 0 411n {vdd})
Vdb db 0 PWL(0 0 620n 0 621n {vdd} 1120n {vdd} 1121n 0)
Vstim stim 0 PWL(0 0 520n 0 521n 0.6 720n 0.6 721n -0.6)

.options reltol=1e-5 method=gear

.control
set num_threads=1
save v(voutp) v(voutn) v(clk)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
tran 0.1n 1650n 0 0.2n
linearize v(voutp) v(voutn) v(clk)
let vout = v(voutp) - v(voutn)
let clock = v(clk)
set wr_vecnames
set wr_singlescale
wrdata step.dat vout clock
.endc
