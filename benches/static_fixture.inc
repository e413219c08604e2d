* Static switch state around the OTA, CMFB and network, for the AC benches. The bench includes
* the circuits itself; the phase-2 state is set here and the bench alters the gate sources.

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vdd ibias 10u
Vinps inps 0 0.9
Vinns inns 0 0.9
Rinp inps vinp 100 noisy=0
Rinn inns vinn 100 noisy=0
Vrefps refps 0 1.2
Vrefns refns 0 0.6
Rrefp refps vrefp 100 noisy=0
Rrefn refns vrefn 100 noisy=0
Vcmis cmis 0 0.5
Vcmos cmos 0 0.8
Rcmi cmis vcmi 100 noisy=0
Rcmo cmos vcmo 100 noisy=0
Ccmi vcmi 0 20p
Ccmo vcmo 0 20p

* STATIC SWITCH STATE
* The clocks block is left out: in a static state its latches hold whatever the solver picks,
* so the gate lines are held by bench sources at the levels that block drives (reset released,
* d = 1). Phase 2 (transfer) first, then phase 1 (hold).
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2a p2a 0 {vdd}
Vp2p p2p 0 {vdd}
Vp2pb p2pb 0 0
Vp2n p2n 0 0
Vp2nb p2nb 0 {vdd}
Vrsti rsti 0 0
Vrstib rstib 0 {vdd}

* BLOCKS
* The OTA outputs (ovp, ovn) and its CMFB gate (gcm) are split from the rest by the probes below.
Xbias vdd 0 ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias
Xota vdd 0 sump sumn ovp ovn vbp vbpc vbnc ibias gcm ankercharge_ota
Xcmfb vdd 0 voutp voutn vcmo vbcm ccm p1 p1b p2 p2b rsti ankercharge_cmfb
Xnetwork vdd 0 vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib ankercharge_network
* estimated wire loads of the blocks drawn in the core
Xbiaswires 0 ibias vbp vbpc vbnc vbcm ankercharge_bias_wires
Xotawires 0 xota.tail xota.foldp xota.foldn xota.srcp xota.srcn ovp ovn sump sumn ankercharge_ota_wires
Xcmfbwires 0 ccm xcmfb.crbotp xcmfb.crbotn ankercharge_cmfb_wires
Xnetworkwires 0 xnetwork.leftp xnetwork.leftn xnetwork.rightp xnetwork.rightn sump sumn voutp voutn ankercharge_network_wires
XCLp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* OPERATING POINT HOLDERS
* Bench only, open at every analysed frequency: the summing nodes float in both static states,
* so they are tied to vcmi at DC, and an ideal servo sets the common mode through vcmfb at DC.
Lsump sump vcmi 1e9
Lsumn sumn vcmi 1e9
Ecm cmx 0 vol='v(vbcm) + 10*((v(voutp) + v(voutn))/2 - v(vcmo))'
Lcm cmx ccm 1e9

* LOOP PROBES
* Series voltage and shunt current injection at each break (forward side first)
Vdp voutp ovp dc 0 ac 0
Vdn voutn ovn dc 0 ac 0
Idp 0 voutp dc 0 ac 0
Idn 0 voutn dc 0 ac 0
Vcm gcm ccm dc 0 ac 0
Icm 0 gcm dc 0 ac 0
