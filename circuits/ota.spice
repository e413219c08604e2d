* ankercharge folded-cascode OTA
* voutp is the output of the branch that sump steers, so Ci goes from sump to voutp.
.subckt ankercharge_ota vdd vss sump sumn voutp voutn vbp vbpc vbnc vbn vcmfb

* TAIL
* 120 uA at the density of the PMOS sources (0.5 uA/um), not cascoded for headroom;
* 24 fingers of 10 um in two groups either side of the pair
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=57.6 as=67.2 pd=11.52 ps=13.44

* INPUT PAIR
* LVT for headroom at vcmi = 0.5 V; gm about 0.7 mS at 60 uA, L = 1 for output resistance at the fold;
* 8 fingers of 12.5 um each, a common-centroid quad of two-finger units
Xinp foldp sump tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=24 as=30 pd=3.84 ps=4.8
Xinn foldn sumn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=24 as=30 pd=3.84 ps=4.8

* FOLDING SINKS
* 90 uA fixed plus 45 uA under common-mode control, 0.625 uA/um at L = 2; the controlled
* share sets how far a systematic current error moves the output common mode; 18 um fingers,
* both kinds interdigitated in one row
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 nf=8 ad=34.56 as=37.4 pd=3.84 ps=4.16
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 nf=8 ad=34.56 as=37.4 pd=3.84 ps=4.16
Xcmp foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 nf=4 ad=17.28 as=18.7 pd=1.92 ps=2.08
Xcmn foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 nf=4 ad=17.28 as=18.7 pd=1.92 ps=2.08

* NMOS CASCODES
* 75 uA at 0.83 uA/um, Vdsat about 0.1 V so the outputs reach 0.5 V; 8 fingers of 11.25 um
Xcasnp voutp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=8 ad=21.6 as=43.2 pd=3.84 ps=97.68
Xcasnn voutn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=8 ad=21.6 as=43.2 pd=3.84 ps=97.68

* PMOS SOURCES
* 75 uA per branch at 0.5 uA/um; 12 fingers of 12.5 um
Xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=12 ad=36 as=42 pd=5.76 ps=6.72
Xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=12 ad=36 as=42 pd=5.76 ps=6.72

* PMOS CASCODES
* standard threshold for gm*ro (LVT limited the output resistance); wide for Vdsat about 0.12 V at 1.1 V out;
* 24 fingers of 18.75 um
Xcaspp voutp vbpc srcp vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=24 ad=108 as=162 pd=11.52 ps=242.3
Xcaspn voutn vbpc srcn vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=24 ad=108 as=162 pd=11.52 ps=242.3
.ends ankercharge_ota
