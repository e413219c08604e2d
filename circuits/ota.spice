* ankercharge folded-cascode OTA
* voutp is the output of the branch that sump steers, so Ci goes from sump to voutp.
.subckt ankercharge_ota vdd vss sump sumn voutp voutn vbp vbpc vbnc vbn vcmfb

* TAIL
* 120 uA at the density of the PMOS sources (0.5 uA/um), not cascoded for headroom
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* INPUT PAIR
* LVT for headroom at vcmi = 0.5 V; gm about 0.7 mS at 60 uA, L = 1 for output resistance at the fold
Xinp foldp sump tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
Xinn foldn sumn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* FOLDING SINKS
* 90 uA fixed plus 45 uA under common-mode control, 0.625 uA/um at L = 2; the controlled
* share sets how far a systematic current error moves the output common mode
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58
Xcmp foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
Xcmn foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58

* NMOS CASCODES
* 75 uA at 0.83 uA/um, Vdsat about 0.1 V so the outputs reach 0.5 V
Xcasnp voutp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
Xcasnn voutn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58

* PMOS SOURCES
* 75 uA per branch at 0.5 uA/um
Xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* PMOS CASCODES
* standard threshold for gm*ro (LVT limited the output resistance); wide for Vdsat about 0.12 V at 1.1 V out
Xcaspp voutp vbpc srcp vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
Xcaspn voutn vbpc srcn vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
.ends ankercharge_ota
