* SUPPLIES
* The device under test has its own supply so that its current is measured alone, and ibias
* is drawn from it too. The bias current follows the supply during a ramp, as a real bias
* source would, so that it never drives the bias nodes above a low supply.
Vdd vdd 0 PWL(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1p)} {vdd})
Vddb vddb 0 PWL(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1p)} {vdd})
Bibias vdd ibias i='10u*min(1, max(0, v(vdd)/{vdd}))'

* INPUTS THROUGH 100 OHM
Esrcp srcp 0 vol='0.9 + v(stim)/2'
Esrcn srcn 0 vol='0.9 - v(stim)/2'
Rinp srcp vinp 100
Rinn srcn vinn 100
Vrefps refps 0 1.2
Vrefns refns 0 0.6
Rrefp refps vrefp 100
Rrefn refns vrefn 100
Vcmis cmis 0 0.5
Vcmos cmos 0 0.8
Rcmi cmis vcmi 100
Rcmo cmos vcmo 100
Ccmi vcmi 0 20p
Ccmo vcmo 0 20p

* CLOCK AND BIT THROUGH KIT INVERTERS
Xinvclk clkb 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
Xinvd db 0 0 vddb vddb d sky130_fd_sc_hd__inv_2

* NEXT-STAGE LOAD
XCLp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
