.subckt ankercharge_core vdd vss ibias vinp vinn vrefp vrefn vcmi vcmo clk d rst voutp voutn
X0 p1__label2xt0 xclocks_phase0_n__a_100_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X1 vcmi p1__label2xt1 xintegrator_xnetwork_leftp__a_566_24530t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X2 vcmi p1__label2xt2 xintegrator_xnetwork_leftn__a_2102_24530t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw0 p1__label2xt0 p1__label2xn0 4.74
Rw1 p1__label2xn0 p1__label2xt1 616.1
Rw2 p1__label2xn0 p1__label2xt2 615.2
Cw0 p1__label2xn0 vss 1.5f
X3 p1b__label3xt0 xclocks_phase1_n__a_101_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X4 vcmi p1b__label3xt1 xintegrator_sw1__a_301_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw3 p1b__label3xt0 p1b__label3xt1 250.5
X5 p1a__label25xt0 xclocks_phase2_n__a_102_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X6 vcmi p1a__label25xt1 xintegrator_sw2__a_302_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw4 p1a__label25xt0 p1a__label25xt1 250.5
X7 p2__label27xt0 xclocks_phase3_n__a_103_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X8 vcmi p2__label27xt1 xintegrator_sw3__a_303_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw5 p2__label27xt0 p2__label27xt1 250.5
X9 p2b__label28xt0 xclocks_phase4_n__a_104_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X10 vcmi p2b__label28xt1 xintegrator_sw4__a_304_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw6 p2b__label28xt0 p2b__label28xt1 250.5
X11 xclocks_nand1_s1__a_7_8t0 p2b__label28xt2 xclocks_nand1_s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw7 p2b__label28xt0 p2b__label28xt2 12.5
X12 p2a__label26xt0 xclocks_phase5_n__a_105_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X13 vcmi p2a__label26xt1 xintegrator_sw5__a_305_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw8 p2a__label26xt0 p2a__label26xt1 250.5
X14 p2p__label24xt0 xclocks_phase6_n__a_106_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X15 vcmi p2p__label24xt1 xintegrator_sw6__a_306_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw9 p2p__label24xt0 p2p__label24xt1 250.5
X16 p2pb__label22xt0 xclocks_phase7_n__a_107_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X17 vcmi p2pb__label22xt1 xintegrator_sw7__a_307_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw10 p2pb__label22xt0 p2pb__label22xt1 250.5
X18 p2n__label23xt0 xclocks_phase8_n__a_108_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X19 vcmi p2n__label23xt1 xintegrator_sw8__a_308_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw11 p2n__label23xt0 p2n__label23xt1 250.5
X20 p2nb__label21xt0 xclocks_phase9_n__a_109_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X21 vcmi p2nb__label21xt1 xintegrator_sw9__a_309_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw12 p2nb__label21xt0 p2nb__label21xt1 250.5
X22 rsti__label4xt0 xclocks_phase10_n__a_110_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X23 vcmi rsti__label4xt1 xintegrator_sw10__a_310_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw13 rsti__label4xt0 rsti__label4xt1 250.5
X24 rstib__label29xt0 xclocks_phase11_n__a_111_200t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X25 vcmi rstib__label29xt1 xintegrator_sw11__a_311_400t0 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
Rw14 rstib__label29xt0 rstib__label29xt1 250.5
X99 vcmi__label9xt0 p2a__label26xt1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends ankercharge_core
