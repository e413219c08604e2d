.subckt ankercharge_clocks vdd vss clk d rst p1 p1b p1a p2 p2b p2a p2p p2pb p2n p2nb rsti rstib

* CLOCK INPUT
* minimum inverter, it drives one NAND input
Xclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_n_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 1 NAND
* Phase 1 waits for p2b, p2pb and p2nb, the last phase-2 lines to switch, because a
* heavier reference line would otherwise still be on when phase 1 starts.
* series nfets at 1.5 um keep the four-high stack near a single 0.42 um device
Xnand1_a phase1_n clk nand1_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnand1_b nand1_s1 p2b nand1_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnand1_c nand1_s2 p2pb nand1_s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnand1_d nand1_s3 p2nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pull-ups sized for about 30 fF of delay-stage and latch gates
Xnand1_e phase1_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand1_f phase1_n p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand1_g phase1_n p2pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand1_h phase1_n p2nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 2 NAND
* p1b switches one stage after p1, so it is the last phase-1 line to turn off.
* rst_store, the latched reset inverted, holds the whole phase-2 family off in reset, so that
* the reference and summing switches leave the reset integrator alone. It changes in phase 1
* only, while clk_n holds phase2_n high, so it can neither cut nor start a phase-2 pulse. Its
* nfet is placed next to the output, so that in reset phase2_n shares no charge with the stack.
* series nfets at 1.26 um keep the three-high stack near a single 0.42 um device
Xnand2_e phase2_n rst_store nand2_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand2_a nand2_s0 clk_n nand2_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnand2_b nand2_s1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 0.84 um pull-ups for about 25 fF of delay-stage gate
Xnand2_c phase2_n clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand2_d phase2_n p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up, it only holds phase2_n while the other two are off in reset
Xnand2_f phase2_n rst_store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE 1 CHAIN
* L = 1 um pair sets the non-overlap, 1 um pfet against 0.42 um nfet evens rise and fall.
* The pair had L = 1.5 um until the cell was drawn, and its wire then nearly doubled its delay.
Xdelay1a_n phase1_delay1 phase1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay1a_p phase1_delay1 phase1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay1b_n phase1_early_n phase1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay1b_p phase1_early_n phase1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L = 0.5 um pair sets the advance of p1a, shortened from 1 um for the drawn wire
Xdelay1c_n phase1_delay2 phase1_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay1c_p phase1_delay2 phase1_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice as wide, for the p1 and late1 gates and the drawn wire on phase1_late_n
Xdelay1d_n phase1_late_n phase1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdelay1d_p phase1_late_n phase1_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pre-driver for the 7 um p1b driver
Xlate1_n phase1_late phase1_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate1_p phase1_late phase1_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* PHASE 1 DRIVERS
* p1a, two 2 um nfet gates and wire
Xp1a_n p1a phase1_early_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1a_p p1a phase1_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p1, about 80 fF of input nfets, common-mode switches and wire
Xp1_n p1 phase1_late_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_p p1 phase1_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p1b, about 130 fF of input pfets, common-mode switches and wire
Xp1b_n p1b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1b_p p1b phase1_late vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PHASE 2 CHAIN
* same delay pairs as phase 1
Xdelay2a_n phase2_delay1 phase2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay2a_p phase2_delay1 phase2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay2b_n phase2_early_n phase2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay2b_p phase2_early_n phase2_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay2c_n phase2_delay2 phase2_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay2c_p phase2_delay2 phase2_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice as wide, because phase2_late_n runs about 75 um to the reference NORs
Xdelay2d_n phase2_late_n phase2_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdelay2d_p phase2_late_n phase2_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pre-driver for the p2b, p2pb and p2nb drivers, about 20 um of gate
Xlate2_n phase2_late phase2_late_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlate2_p phase2_late phase2_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PHASE 2 DRIVERS
* p2a, two 4 um nfet gates and wire
Xp2a_n p2a phase2_early_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2a_p p2a phase2_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 and p2b, common-mode switches and wire, p2 doubled for its 61 fF of drawn wire
Xp2_n p2 phase2_late_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_p p2 phase2_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2b_n p2b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2b_p p2b phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE DRIVERS
* p2p and p2n, NOR with series pfets at 6 um for about 60 fF of reference nfets and wire
Xp2p_a p2p phase2_late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2p_b p2p d_latched_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2p_c p2p phase2_late_n p2p_s1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2p_d p2p_s1 d_latched_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2n_a p2n phase2_late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2n_b p2n d_latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2n_c p2n phase2_late_n p2n_s1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2n_d p2n_s1 d_latched vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* p2pb and p2nb, NAND for about 120 fF of reference pfets and wire
* The 1 um devices on the d side only hold an idle line, since the latch changes in phase 1 alone.
* The d-side nfet is placed next to the output, so that an idle line, whose d-side nfet is off,
* shares no charge with the stack when phase2_late rises.
Xp2pb_a p2pb d_latched p2pb_s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2pb_b p2pb_s1 phase2_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2pb_c p2pb phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp2pb_d p2pb d_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2nb_a p2nb d_latched_n p2nb_s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2nb_b p2nb_s1 phase2_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2nb_c p2nb phase2_late vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp2nb_d p2nb d_latched_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH ENABLE
* The latches take phase 1 from the NAND, so they close before any phase-2 line rises and
* open only after the whole phase-2 family has fallen.
* minimum inverter for two transmission gates and two clocked inverters
Xphase1_on_n phase1_on phase1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphase1_on_p phase1_on phase1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* D LATCH
* The input inverter has L = 1 um to delay d behind the latch enable, because d may change
* right after clk falls.
Xd_in_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_in_p d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum transmission gate and clocked feedback, internal node only
Xd_pass_n d_n phase1_on d_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_pass_p d_n phase1_n d_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_hold_a d_store phase1_n d_hold_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_hold_b d_hold_s1 d_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_hold_c d_store phase1_on d_hold_s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_hold_d d_hold_s2 d_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* d_latched and d_latched_n each drive about 20 um of reference-gate inputs
Xd_out_n d_latched d_store vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_out_p d_latched d_store vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_bar_n d_latched_n d_latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_bar_p d_latched_n d_latched vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET LATCH
* as the d latch, with the input inverter three times as wide
* At reset release the input inverter charges rst_store through the pass gate, and rst_store
* carries the rsti gate and about 20 fF of wire. At the d latch's size the rsti edge was 1.02 ns
* at ss_cold.
Xrst_in_n rst_n rst vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xrst_in_p rst_n rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrst_pass_n rst_n phase1_on rst_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_pass_p rst_n phase1_n rst_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_hold_a rst_store phase1_n rst_hold_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_hold_b rst_hold_s1 rst_latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_hold_c rst_store phase1_on rst_hold_s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_hold_d rst_hold_s2 rst_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the feedback and the rstib driver
Xrst_out_n rst_latched rst_store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_out_p rst_latched rst_store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rsti, reset nfets and 84 fF of drawn wire
Xrsti_n rsti rst_store vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsti_p rsti rst_store vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rstib, about 60 fF of output-reset pfets and wire
Xrstib_n rstib rst_latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstib_p rstib rst_latched vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ankercharge_clocks
