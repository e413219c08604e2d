ankercharge ota_dc bench
.include circuits/bias.spice
.include circuits/ota.spice
.include circuits/cmfb.spice
.include benches/wire_loads.inc
.include circuits/clocks.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = 200n
.param hold = 4
.param levels = 21

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vdd ibias 10u
Vcmis cmis 0 0.5
Rcmi cmis vcmi 100
Ccmi vcmi 0 20p
Vcmos cmos 0 0.8
Rcmo cmos vcmo 100
Ccmo vcmo 0 20p

* CLOCK AND RESET
* The clock runs throughout, so the CMFB works as in the integrator; reset is released after two cycles.
Vclkb clkb 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Vrstb rstb 0 PWL(0 0 {2*tclk+10n} 0 {2*tclk+11n} {vdd})
Vdb db 0 0
Xinvclk clkb 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
Xinvrst rstb 0 0 vddb vddb rst sky130_fd_sc_hd__inv_2
Xinvd db 0 0 vddb vddb d sky130_fd_sc_hd__inv_2

* BLOCKS
Xbias vdd 0 ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias
Xota vdd 0 sump sumn voutp voutn vbp vbpc vbnc ibias vcmfb ankercharge_ota
Xcmfb vdd 0 voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti ankercharge_cmfb
Xclocks vdd 0 clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks
* estimated wire loads of the blocks drawn in the core
Xotawires 0 xota.tail xota.foldp xota.foldn xota.srcp xota.srcn voutp voutn sump sumn ankercharge_ota_wires
Xcmfbwires 0 vcmfb xcmfb.crbotp xcmfb.crbotn ankercharge_cmfb_wires
Xbiaswires 0 ibias vbp vbpc vbnc vbcm ankercharge_bias_wires
Xclockswires 0 p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib ankercharge_clocks_wires
XCLp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* the integrating capacitors' bottom plates, which load the outputs in the integrator
XCip voutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCin voutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* SERVO
* Bench only: the differential input is 0.5 times the distance of the output from its
* target, so the output follows a staircase from -1 V to +1 V in 0.1 V steps, and the
* input needed for each level is read back. The servo is fast enough (about 7 ns) that the
* outputs recover from each CMFB refresh well before phase 1 ends, where they are sampled.
Vtarget target 0 PWL(0 -1.0 {2*tclk} -1.0
+ {(2+1*hold)*tclk} -1.0 {(2+1*hold)*tclk+1n} -0.9 {(2+2*hold)*tclk} -0.9 {(2+2*hold)*tclk+1n} -0.8
+ {(2+3*hold)*tclk} -0.8 {(2+3*hold)*tclk+1n} -0.7 {(2+4*hold)*tclk} -0.7 {(2+4*hold)*tclk+1n} -0.6
+ {(2+5*hold)*tclk} -0.6 {(2+5*hold)*tclk+1n} -0.5 {(2+6*hold)*tclk} -0.5 {(2+6*hold)*tclk+1n} -0.4
+ {(2+7*hold)*tclk} -0.4 {(2+7*hold)*tclk+1n} -0.3 {(2+8*hold)*tclk} -0.3 {(2+8*hold)*tclk+1n} -0.2
+ {(2+9*hold)*tclk} -0.2 {(2+9*hold)*tclk+1n} -0.1 {(2+10*hold)*tclk} -0.1 {(2+10*hold)*tclk+1n} 0
+ {(2+11*hold)*tclk} 0 {(2+11*hold)*tclk+1n} 0.1 {(2+12*hold)*tclk} 0.1 {(2+12*hold)*tclk+1n} 0.2
+ {(2+13*hold)*tclk} 0.2 {(2+13*hold)*tclk+1n} 0.3 {(2+14*hold)*tclk} 0.3 {(2+14*hold)*tclk+1n} 0.4
+ {(2+15*hold)*tclk} 0.4 {(2+15*hold)*tclk+1n} 0.5 {(2+16*hold)*tclk} 0.5 {(2+16*hold)*tclk+1n} 0.6
+ {(2+17*hold)*tclk} 0.6 {(2+17*hold)*tclk+1n} 0.7 {(2+18*hold)*tclk} 0.7 {(2+18*hold)*tclk+1n} 0.8
+ {(2+19*hold)*tclk} 0.8 {(2+19*hold)*tclk+1n} 0.9 {(2+20*hold)*tclk} 0.9 {(2+20*hold)*tclk+1n} 1.0)
Bservo vin 0 v='-0.5*(v(target) - (v(voutp) - v(voutn)))'
Bsump sump 0 v='0.5 + v(vin)/2'
Bsumn sumn 0 v='0.5 - v(vin)/2'

.options reltol=1e-5 method=gear
.csparam tclk = {tclk}
.csparam hold = {hold}
.csparam levels = {levels}

.control
set num_threads=1
save v(voutp) v(voutn) v(vin)
optran 1 1 1 0 0 0
op
let op_vout = op1.v(voutp) - op1.v(voutn)
echo "op_converged: vout_diff = $&op_vout"
let stop = (2 + levels*hold)*tclk
tran 0.2n $&stop 0 2n

* END OF THE LAST PHASE 1 OF EACH LEVEL
let vod = v(voutp) - v(voutn)
let out = vector(levels)
let input = vector(levels)
let level = 0
while level lt levels
  let at = (2 + (level + 1)*hold - 0.5)*tclk - 1n
  let sample = 0
  meas tran sample find vod at=$&at > /dev/null
  let out[level] = sample
  meas tran sample find v(vin) at=$&at > /dev/null
  let input[level] = sample
  let level = level + 1
end

* INCREMENTAL GAIN
* An interval counts for gain_db when it reaches into the +-0.6 V range, so the ends of
* the range are judged with the step just beyond them.
let least = 1e9
let least_full = 1e9
let level = 0
while level lt levels - 1
  let gain = -(out[level + 1] - out[level])/(input[level + 1] - input[level])
  let middle = (out[level + 1] + out[level])/2
  if gain gt 0
    let gain_level_db = db(gain)
    echo "output $&middle V: gain $&gain_level_db dB"
  else
    echo "output $&middle V: gain $&gain, not positive"
  end
  if (abs(out[level]) lt 0.6) or (abs(out[level + 1]) lt 0.6)
    if gain lt least
      let least = gain
    end
  end
  if gain lt least_full
    let least_full = gain
  end
  let level = level + 1
end
if (out[0] lt -0.6) and (out[levels - 1] gt 0.6)
  * gain_full_db covers the whole staircase, out to the OTA's output limits; it is printed only
  * where every step still has a positive gain
  if least gt 0
    let gain_db = db(least)
    echo "gain_db = $&gain_db"
  else
    echo "a step inside +-0.6 V has no positive gain: no figure"
  end
  if least_full gt 0
    let gain_full_db = db(least_full)
    echo "gain_full_db = $&gain_full_db"
  end
else
  echo "the output did not span +-0.6 V: no figure"
end
.endc
.end
