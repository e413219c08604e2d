* rstib is left out of every block
.subckt ankercharge_core vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn
Xintegrator vdd vss vcmi p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti clockends_switches
Xclocks vdd vss clk p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti ankercharge_clocks
.ends ankercharge_core

.subckt ankercharge_clocks vdd vss clk p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti
Xclk_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand1_b nand1_s1 p2b nand1_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
Xnand2_b nand2_s1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
Xp1 p1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp1b p1b clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp1a p1a clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2 p2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2b p2b clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2a p2a clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2p p2p clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2pb p2pb clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xp2n p2n clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2nb p2nb clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xrsti rsti clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ankercharge_clocks

* one switch on every line, the first two through a level of their own
.subckt clockends_switches vdd vss a p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti
Xpair a p1 p1b clockends_pair
Xp1a a p1a b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp2 a p2 b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp2b a p2b b3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xp2a a p2a b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xp2p a p2p b5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xp2pb a p2pb b5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
Xp2n a p2n b6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xp2nb a p2nb b6 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
Xrsti a rsti b7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xload b7 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends clockends_switches

.subckt clockends_pair a on on_b
Xn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends clockends_pair
