* ankercharge switched-capacitor common-mode feedback
* Cr sits across the outputs in phase 1 (hold) and is refreshed to vcmo - vbcm in phase 2.
.subckt ankercharge_cmfb vdd vss voutp voutn vcmo vbcm vcmfb p1 p1b p2 p2b rsti

* SENSE CAPACITORS
* 0.1 pF per output; top plate on the high-impedance vcmfb node
XCcp vcmfb voutp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcn vcmfb voutn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* REFRESH CAPACITORS
* 50 fF each, half of Cc, so the stored level updates within a few cycles
XCrp crtopp crbotp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCrn crtopn crbotn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* PHASE 1, ACROSS THE OUTPUTS
* LVT gates pass 0.5..1.1 V at ss_cold; small, because Cr is only 50 fF
Xop_n voutp p1 crbotp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop_p voutp p1b crbotp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xon_n voutn p1 crbotn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon_p voutn p1b crbotn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcmfb sits near 0.7 V, where a plain NMOS conducts
Xfp crtopp p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfn crtopn p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHASE 2, REFRESH
Xrp_n vcmo p2 crbotp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrp_p vcmo p2b crbotp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrn_n vcmo p2 crbotn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_p vcmo p2b crbotn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp crtopp p2 vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbn crtopn p2 vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET
* gives vcmfb a DC path, so every bench starts from a true operating point
Xrst vcmfb rsti vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ankercharge_cmfb
