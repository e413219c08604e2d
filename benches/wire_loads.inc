* Estimated wire loads of the drawn blocks, for benches that simulate one of them alone on its
* schematic. The extraction replaces them wherever the integrator or the core is simulated. A
* bench instantiates each with the block's inner nodes by flattened name (xota.foldp).

* OTA
.subckt ankercharge_ota_wires vss tail foldp foldn srcp srcn voutp voutn sump sumn
Cwtail tail vss 15f
Cwfoldp foldp vss 20f
Cwfoldn foldn vss 20f
Cwsrcp srcp vss 15f
Cwsrcn srcn vss 15f
Cwoutp voutp vss 25f
Cwoutn voutn vss 25f
Cwsump sump vss 10f
Cwsumn sumn vss 10f
.ends ankercharge_ota_wires

* CMFB
.subckt ankercharge_cmfb_wires vss vcmfb crbotp crbotn
Cwvcmfb vcmfb vss 10f
Cwcrp crbotp vss 5f
Cwcrn crbotn vss 5f
.ends ankercharge_cmfb_wires

* NETWORK
* MIM bottom plates (metal3 over substrate, about 20 fF per pF) and routing
.subckt ankercharge_network_wires vss leftp leftn rightp rightn sump sumn voutp voutn
Cwleftp leftp vss 25f
Cwleftn leftn vss 25f
Cwrightp rightp vss 8f
Cwrightn rightn vss 8f
Cwsump sump vss 10f
Cwsumn sumn vss 10f
Cwoutp voutp vss 45f
Cwoutn voutn vss 45f
.ends ankercharge_network_wires

* BIAS
* lines from the bias block to the OTA and the CMFB
.subckt ankercharge_bias_wires vss vbn vbp vbpc vbnc vbcm
Cwvbn vbn vss 30f
Cwvbp vbp vss 30f
Cwvbpc vbpc vss 20f
Cwvbnc vbnc vss 20f
Cwvbcm vbcm vss 20f
.ends ankercharge_bias_wires

* CLOCKS
* switch lines along both capacitor arrays
.subckt ankercharge_clocks_wires vss p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib
Cwire_p1 p1 vss 25f
Cwire_p1b p1b vss 25f
Cwire_p1a p1a vss 20f
Cwire_p2 p2 vss 20f
Cwire_p2b p2b vss 20f
Cwire_p2a p2a vss 20f
Cwire_p2p p2p vss 25f
Cwire_p2pb p2pb vss 25f
Cwire_p2n p2n vss 25f
Cwire_p2nb p2nb vss 25f
Cwire_rsti rsti vss 20f
Cwire_rstib rstib vss 20f
.ends ankercharge_clocks_wires
