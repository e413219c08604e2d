* OTA and CMFB in their hold state (phase 1) with the gate lines held by sources. At DC the
* CMFB's capacitors are open, so a bench-only servo sets vcmfb to hold the output common mode
* on vcmo, and a second servo sets the differential input that puts the output on the target.
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcmis cmis 0 0.5
Rcmi cmis vcmi 100
Vcmos cmos 0 0.8
Rcmo cmos vcmo 100
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vrsti rsti 0 0

* BLOCKS
Xbias vdd 0 ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias
Xota vdd 0 sump sumn voutp voutn vbp vbpc vbnc ibias vcmfb ankercharge_ota
Xcmfb vdd 0 voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti ankercharge_cmfb

* SERVOS
* The output reaches the target within 1/(5 A), under 0.4 % where the gain is 33 dB.
Ecm cmx 0 vol='v(vbcm) + 10*((v(voutp) + v(voutn))/2 - v(vcmo))'
Lcm cmx vcmfb 1e9
Vtarget target 0 0
Bservo vin 0 v='-5*(v(target) - (v(voutp) - v(voutn)))'
Bsump sump 0 v='0.5 + v(vin)/2'
Bsumn sumn 0 v='0.5 - v(vin)/2'

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
dc vtarget -1.04 1.04 0.02
let vout = v(voutp) - v(voutn)
let input = v(vin)
set wr_vecnames
set wr_singlescale
wrdata gain.dat vout input
.endc
