* ankercharge wide-swing cascode bias
* The 10 uA bias input flows into vbn, which is also the gate line of the OTA sinks.
.subckt ankercharge_bias vdd vss vbn vbp vbpc vbnc vbcm vcmi

* NMOS REFERENCE
* same densities as the OTA sinks (0.625 uA/um, L = 2) and NMOS cascodes (0.83 uA/um, L = 1)
Xnref nrefs vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnrefc vbn vbnc nrefs vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS CASCODE BIAS
* 5 uA into a long narrow diode puts the sinks about 0.12 V above their saturation edge
Xvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbncs vbncs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xvbncc vbnc vbpc vbncs vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS REFERENCE
* 10 uA; the pull-down is a plain mirror on vbn so that the bias cannot rest with vbnc low
Xpref prefs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xprefc vbp vbpc prefs vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xprefn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS CASCODE BIAS
* 5 uA through a 2/2 diode sets the PMOS sources about 0.1 V above their edge at 1.1 V out
Xvbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbpcn vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CMFB REFERENCE
* A one-tenth replica of an OTA half: source, cascodes, half the tail through an input device
* at vcmi, fixed sink, and the controlled sink diode-connected through its cascode. vbcm is then
* the vcmfb at which the currents balance at this corner, so the stored CMFB level carries no
* systematic current error into the output common mode. The controlled replica is 7.0 um, just
* under the scaled 7.2 um: the CMFB switches' charge lifts the output common mode by a few mV at
* ff and less at ss, and 7.0 um centres what remains between ss_hot and ff_hot.
Xrsrc rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xrsrcc vbcm vbpc rsrc vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
Xrtail rtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrin rfold vcmi rtail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrcasn vbcm vbnc rfold vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xrsink rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=2 ad=4.18 as=4.18 pd=29.38 ps=29.38
Xrcm rfold vbcm vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends ankercharge_bias
