* ankercharge switch and capacitor network
.subckt ankercharge_network vdd vss vinp vinn vrefp vrefn vcmi vcmo sump sumn voutp voutn
+ p1 p1b p1a p2a p2p p2pb p2n p2nb rsti rstib

* INPUT TRANSFER GATES
* LVT for Ron <= 2 kohm over 0.6..1.2 V at ss_cold; n/p width ratio 8/15 balances channel charge at 0.9 V;
* two fingers each, as drawn, around a shared plate-side strip
Xinpn vinp p1 leftp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xinpp vinp p1b leftp vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=7.2 as=3.6 pd=16.92 ps=0.96
Xinnn vinn p1 leftn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xinnp vinn p1b leftn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=7.2 as=3.6 pd=16.92 ps=0.96

* REFERENCE TRANSFER GATES
* Ron <= 1 kohm at 0.6 and 1.2 V at ss_cold, same charge ratio as the input gates, two fingers each
Xrpp_n vrefp p2p leftp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xrpp_p vrefp p2pb leftp vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=6.72 as=3.36 pd=15.92 ps=0.96
Xrpn_n vrefn p2n leftp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xrpn_p vrefn p2nb leftp vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=6.72 as=3.36 pd=15.92 ps=0.96
Xrnp_n vrefn p2p leftn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xrnp_p vrefn p2pb leftn vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=6.72 as=3.36 pd=15.92 ps=0.96
Xrnn_n vrefp p2n leftn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=3.84 as=1.92 pd=9.92 ps=0.96
Xrnn_p vrefp p2nb leftn vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=6.72 as=3.36 pd=15.92 ps=0.96

* RIGHT-PLATE SWITCHES
* sampling switch to vcmi on the advanced phase; its charge is signal independent
Xcmp rightp p1a vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmn rightn p1a vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* summing switch, about 300 ohm at ss_cold, in series with the reference gate during transfer;
* two fingers around the summing-node strip
Xsp rightp p2a sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.92 as=0.96 pd=5.92 ps=0.96
Xsn rightn p2a sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.92 as=0.96 pd=5.92 ps=0.96

* SAMPLING CAPACITORS
* two 0.5 pF units per side; bottom plate (c1) on the driven left node
XCsp1 rightp leftp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCsp2 rightp leftp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCsn1 rightn leftn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCsn2 rightn leftn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* INTEGRATING CAPACITORS
* four units per side; bottom plate on the output, which the OTA drives
XCip1 sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCip2 sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCip3 sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCip4 sump voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCin1 sumn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCin2 sumn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCin3 sumn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCin4 sumn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* RESET
* minimum summing-node switches, because they load the summing node
Xrsp sump rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrsn sumn rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output gates, Ron <= 5 kohm at 0.8 V at ss_cold to hold the outputs on vcmo against the OTA offset;
* two fingers around the output strip
Xrop_n voutp rsti vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.48 as=0.96 pd=0.96 ps=3.92
Xrop_p voutp rstib vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.96 as=1.92 pd=0.96 ps=5.92
Xron_n voutn rsti vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.48 as=0.96 pd=0.96 ps=3.92
Xron_p voutn rstib vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.96 as=1.92 pd=0.96 ps=5.92
.ends ankercharge_network
