* Estimated wire loads of the drawn blocks, for benches that simulate one of them alone on its
* schematic. The extraction replaces them wherever the integrator cell is simulated. A bench
* instantiates each with the block's inner nodes by flattened name (xota.foldp).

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
