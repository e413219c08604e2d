Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the
specification and the locked limits. A second reading of the plan later added four cases
(R13 to R16), a review of the first circuit three more (R17 to R19), and a review of the
changed plan, with the drawn core, five (R20 to R24). A review of the drawn core and of the plan
for the model and the controller added five (R25 to R29), and a review of the plan beyond the
specification (the merged extraction, the whole core drawn, a chopping mode and the hard macro),
made after measuring the landed project, the last nine (R30 to R38). The table keeps each fault that
held, the fix now in the design, and the run or test that covers it. Figures are from the
``signoff run`` of the clean-clone CI run of 2026-12-25 with the controller in place, from the
extracted core where the bench instantiates it (transfer, settle, startup, loop, model) and
from the schematic otherwise, unless another run is named. The startup bench runs the extracted
core with the controller's cells.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - R1
     - Standard-threshold transfer gates measure about 24 kΩ at 0.9 V at ss, 0 C, 1.62 V, so
       samples end short near the common mode, and a standard-threshold input pair has no
       headroom.
     - serious
     - LVT transfer gates sized from an Ron sweep (input n 8 um and p 15 um), LVT input pair.
     - ron bench, own rows input_gate_ron (1.84 kΩ at ss_cold, limit 2 kΩ) and
       reference_gate_ron (0.31 kΩ, limit 1 kΩ); charge_error at ss_cold. Met.
   * - R2
     - In reset the OTA runs open loop and the output rests hundreds of offsets away from
       vcmo, so mismatch samples start near the swing limit.
     - serious
     - LVT output reset gates (n 2 um, p 4 um) and a bench bit decided from the transistor
       output during φ1.
     - ron bench, own row output_reset_ron (4.59 kΩ at ss_cold, limit 5 kΩ); own row
       output_swing on the transfer run (0.549 V, limit 0.6 V); mismatch row. Met.
   * - R3
     - A bit registered on the rising clock edge changes d while the reference gates are
       still switching, and adds a cycle of loop delay.
     - serious
     - d and rst pass through latches transparent only while φ1 is high, inside the clocks
       block.
     - clocks bench with d toggling just after clk rises (own row clock_bit, 0 errors at every
       corner and at ff, 0 C, 1.98 V). The startup bench runs the controller's cells, whose rst
       changes on the rising edge of clk, and the first transfer after the release moved the
       output by its own step within 0.07 to 0.11 % at every corner. Met.
   * - R4
     - Finite gain leaves Cs·vout/A on Cs each transfer. It follows the integrator state, so
       the fit cannot remove it, and a flat 60 dB spends twice its error allocation.
     - serious
     - 70 dB design target over ±0.3 V per side at the slow corners; the 60 dB row is
       unchanged.
     - ota_dc at every corner (62.9 dB worst, at ss_hot). The 70 dB target is not reached
       (68 to 69 dB at the centre of the range on the first cut), but charge_error, which the
       target serves, is 0.016 % at worst on the extracted core. The model carries the term as
       r·v/A(v), with A(v) from the gain curve at each corner (model bench).
   * - R5
     - Each half moves half the charge, so a fit of one half reports a 50 % gain error.
     - serious
     - Figures are defined on ΔQp − ΔQn.
     - tests/test_chargesum.py known-answer test, which fails on a factor of 2 or a swapped
       sign. Passes.
   * - R6
     - vcmfb touches only capacitors and gates, so the operating point is singular or falls
       back to a transient start with arbitrary charge on Cc.
     - serious
     - Reset ties vcmfb to vbcm, and every bench starts in reset with clk high. Each bench runs
       ``optran 1 1 1 0 0 0`` before ``op`` so that a failed operating point is an error.
     - Every bench log prints op_converged; startup row (3.40 us worst, at ss_hot, limit 5 us).
   * - R7
     - A 100-cycle staircase cut at 32 cycles covers a third of the input range and hides
       even-order error.
     - serious
     - The stimulus script alternates the sign of its levels so any run of 17 cycles or more
       spans ±0.6 V; bin/chargesum voids a run whose fitted ideal charges miss 90 % of full
       scale in either sign.
     - mismatch row (0.0103 % worst of 20 samples); short-record test in
       tests/test_chargesum.py. Met and passing.
   * - R8
     - Slewing and linear settling together take 83 to 93 ns at ss_hot against 80 ns.
     - serious
     - Tail 120 uA, folding branches 75 uA, reference gate and summing switch below 1.2 kΩ
       together.
     - settling row (67.6 ns at ss_hot on the extracted core, limit 80 ns). Met.
   * - R9
     - An inverted bit moves nothing, so the settling figure reads near zero.
     - moderate
     - The settle run is void unless each step is 0.6 V within 1 %.
     - settle bench, and the planted fault tests/faults/d_latch_inverted.patch, whose d latch
       passes d instead of its inverse. The fault runs the settle bench at tt alone and must
       print ``row settling, not measured``; it did in the clean-clone CI run (both steps moved
       under 0.1 mV on a patched copy at tt).
   * - R10
     - The CI estimate counted about a third of the work.
     - moderate
     - Long benches run the core without the controller, the planted fault aims at a short
       bench, and the budget rests on a timed run.
     - doc/ci_budget.rst and the time per configuration printed by .ci/run.
   * - R11
     - A 16-cycle controller hold releases reset after the 5 us startup window.
     - moderate
     - 8-cycle hold from a release at 1.5 us, so rst falls at 3.0 us.
     - startup bench with the controller's cells at every corner: rst fell and ready rose
       within 1 ns of the 8th rising edge, and the row reads 3.40 us at worst (ss_hot). Met.
   * - R12
     - kT/C and current-source noise together exceed the 180 uVrms stretch row.
     - moderate
     - None that keeps the headroom. The row is a stretch row and gates nothing.
     - noise bench at ss_hot and ff_hot, repaired under R17: 192 and 221 uVrms on the
       schematic. Three attempts at lower-gm sinks reached 181 and 209 uVrms at best but cut the
       gain margin, so none was kept. Unmet, printed, and listed in signoff/pending.
   * - R13
     - The planned controller pulses rst after 32 equal bits, which erases Ci for any steady
       input above about 0.56 V in either sign, although such inputs are valid.
     - serious
     - Overload becomes a flag only; the integrator is reset only through rst_n or en. A
       controller test holds d constant for 100 cycles and expects no rst pulse.
     - ctrl_sim: ctrl_tb holds an input beyond full scale for 100 cycles and checks overload
       at the 32nd equal bit and no rst pulse (0 failures). The planted fault
       overload_raises_rst, whose rst also follows overload, fails logic_bench. Met.
   * - R14
     - In the second-order modulator the first integrator leaves its ±0.6 V swing (about
       −0.06 to 1.02 V differential for a 0.48 V input), where the cascodes leave saturation,
       and neither the bench nor the model shows it.
     - serious
     - ota_dc now measures A(vout) out to ±1 V and prints gain_full_db. The model clip and
       a transistor transfer run that replays second-order bits are still to come.
     - ota_dc: gain_full_db is 34.5 dB at ss_hot and 43.2 to 44.5 dB at the other corners, now
       with a figure at ff_hot too. The replay and the clip are still open and listed in
       signoff/pending.
   * - R15
     - Only leaf blocks are signoff cells, so the wires between the network's summing nodes
       and the OTA are never drawn, checked or extracted, and 2 fF of coupling to the input
       wires would add 0.2 % of full scale unseen.
     - serious
     - OTA, CMFB and network are to be drawn as one wired cell with its own LVS netlist, and
       listed in an analog configuration that holds the extracted rows to the same limits.
     - signoff/ankercharge_integrator.toml (DRC, LVS, extraction, phase margin 75.6 deg worst)
       and the locked rows on the extracted core in signoff/ankercharge.toml. The extracted
       transfer first showed 0.77 % at input steps from a Cs bottom-plate line over the Ci
       units, which the array's arrangement now avoids (design notes, Layout). Met.
   * - R16
     - The CMFB phase margin could be measured in the hold state only, while the transfer
       state has a different load and Cr connection.
     - serious
     - pm_cm_deg is the worse of the φ1 and φ2 states, with Cr connected as in each state.
     - loop bench on the extracted core (82.9 deg worst, at ss_cold, limit 50 deg). Fixed.
   * - R17
     - The noise bench referred the φ2 output noise through Ci/Cs, which overstates the OTA
       part about threefold (599 uVrms printed at ss_hot against about 194 uVrms).
     - serious
     - The bench integrates .noise of the differential voltage across Cs in the φ2 and φ1
       states, takes φ1 never below 2kT/Cs at the corner's Cs, and adds the two in power.
     - noise bench at ss_hot and ff_hot, with its known-answer case (own row
       noise_known_answer, a resistor on 1 pF at 85 C within 2 % of kT/C). The stretch row
       stays unmet after three recorded attempts (design notes, Noise). Fixed.
   * - R18
     - A failed measure in the loop bench keeps the previous state's value.
     - moderate
     - Each figure is cleared to a marker before its measure, and a surviving marker voids the
       run.
     - loop and loop_outputs benches; the voiding was checked on a copy with a cut sweep
       (design notes, Benches). Fixed.
   * - R19
     - Waveforms of the first circuit as read: summing-node kicks, plate levels and output
       swing stay inside the rails, and no fault was found.
     - none
     - None needed.
     - transfer bench (output_swing row, 0.6 V limit) at every corner.
   * - R20
     - The drawn blocks' schematics held ideal wire-load capacitors, which LVS of the drawn
       core refuses.
     - serious
     - ota.spice, cmfb.spice and network.spice are devices only. Their loads are in
       benches/wire_loads.inc, which only the benches that simulate those blocks alone on the
       schematic instantiate, by inner node name.
     - LVS of ankercharge_integrator in signoff/ankercharge_integrator.toml (match); the
       ota_dc, loop_outputs, noise, clocks and ron benches. Fixed.
   * - R21
     - The φ1 noise floor depends on the corner's own Cs (2kT/Cs is 93.6 uVrms at ss_hot and
       106 uVrms at ff_hot).
     - moderate
     - The noise bench computes Cs from the PDK's MIM parameters at each corner.
     - noise bench, which prints the floor it used. Fixed.
   * - R22
     - The feed-forward modulator keeps the first integrator inside its swing only for tones
       below about fs/240 at 0.9 of full scale.
     - moderate
     - The sfdr tone lies in the band of an oversampling ratio of at least 128.
     - model bench: the sfdr tone is on bin 73 of 65,536 (fs/898), and the replayed tone (one
       period in 100 cycles) stays inside the swing (model_swing row).
   * - R23
     - A steady 0.9 FS replay would be void, because its ideal charges never reach 90 % of
       full scale in both signs.
     - moderate
     - The replay uses a 0.9 FS tone of one period in 100 cycles.
     - model bench, whose compared run is the 0.9 FS tone. The comparison needs increments of
       80 % of a full step in both signs, not the charge-sum script's range check.
   * - R24
     - The model's clip point exists at one corner of four, and the ff_hot gain curve is
       incomplete.
     - moderate
     - Clip at the 40 dB point or at the end of the sweep, repair the ff_hot sweep, and fail
       the model bench when the curve is incomplete.
     - model bench at every corner: a .dc sweep of the OTA and CMFB in the hold state out to
       ±1.04 V, refused unless the output passes ±1 V with positive gain on every step; the
       clip points it prints are the 40 dB crossing or ±1 V. tests/test_modelfit.py covers the
       clip, an incomplete curve and a swapped sign.
   * - R25
     - The drawn core's gain error was ten times the schematic's (0.391, 0.335, 0.339 and
       0.449 % at tt, ss_cold, ss_hot and ff_hot), because the leftn line ran beside the rightp
       line in the Cs column (16.9 fF against 8.8 to 9.8 fF for the other three left-to-right
       couplings, −3.6 fF of differential sampling capacitance in all).
     - moderate
     - A second grounded line between the left-plate and right-plate lines of the Cs column.
       The four couplings are now 8.2, 7.2, 8.4 and 7.2 fF (net −0.07 fF).
     - transfer bench at every corner on the extracted core: gain_error_pct 0.042, 0.026, 0.030
       and 0.052 % at tt, ss_cold, ss_hot and ff_hot (function rows). Couplings before and after are in the design notes (Layout). Fixed.
   * - R26
     - The CI estimate for the model and controller left out the gain curve, the step response
       and the larger startup netlist, and started from the faster machine's figure, which put
       CI at 125 to 145 minutes on 2 cores.
     - serious
     - The budget is set on the slower machine. The model bench runs its four simulations
       concurrently, the characterization is 12 transfers, the gain curve is a .dc sweep of
       seconds, the model fault runs the model bench at tt alone, and .ci/run prints its wall
       and CPU time.
     - doc/ci_budget.rst: before the controller the clean-clone CI run took 122 CPU minutes
       and 21 minutes on 8 cores, the model bench and its fault 31 of those minutes. With the
       controller it took 156 CPU minutes and 27 minutes on 8 cores, and 93 minutes on 2 cores
       of this machine. A last 8-core run took 196 CPU minutes and 35 minutes, because the same
       simulations ran 1.4 times slower on this machine that day. The startup bench with the controller's cells costs about four times
       the plan's 5 CPU minutes. Scaled to the slowest machine recorded, the run would take
       about 132 minutes on 2 cores and over 200 CPU minutes, which was unmet. The merged
       extraction brought the run within the budget (R31).
   * - R27
     - The output reset gates hold the common mode within 10 mV of vcmo, so the startup row
       passes with a controller that never releases rst.
     - serious
     - The startup bench records when rst falls and ready rises, and is void unless both
       happen on the 8th rising edge after rst_n and en rise and the next transfer moves the
       output by its expected step within 1 %.
     - startup bench on ankercharge with the controller's cells at every corner: rst fell and
       ready rose within 1 ns of the 8th rising edge, and the first transfer after it was its
       own step within 0.07 to 0.11 %. The planted fault hold_never_ends compares the hold
       counter with the whole hold, which its three bits never reach, and rebuilds the cell
       netlist. The startup bench at tt then printed ``row startup, not measured`` in the faults
       check. Fixed.
   * - R28
     - A model bench that used committed parameters at tt would judge the model on figures
       made before the last change to the core (the gain repair alone moves k by 0.36 %).
     - moderate
     - The model bench makes its own parameters at every corner, tt included, from the gain
       curve, the step response and the characterization transient, and never from the
       compared run. ``make model`` writes the chip simulations' defaults from a tt run and
       names that run in the file.
     - model bench at every corner, which prints each parameter; the tt run of ``make model``
       gave k = 0.49961 on the repaired core (results/model). Fixed.
   * - R29
     - A compared run that loses its reset release holds both outputs at 0, and the model
       would agree with it perfectly.
     - moderate
     - The comparison is void unless the transistor output stays within 10 mV of zero up to the
       release, the first transfer after it moves the output by at least half its ideal step,
       and the increments reach 80 % of a full step in both signs. The reset cycles of the
       replay carry no charge (vid = vref with d = 1), because the network keeps transferring
       in reset.
     - model bench (0.32 mV at most in reset over the four corners of the CI run);
       tests/test_modelcompare.py (a run that never leaves reset, a release a cycle early and a
       cycle late, an output off centre in reset, increments that stay small). Fixed.
   * - R30
     - Once the clocks are drawn, the benches simulate the core's merged extraction, which
       signoff's fault copy keeps from the clean build, so the planted faults that patch
       circuits/clocks.spice alone (p1a_on_late_tap, p1_taps_swapped, d_latch_inverted) would
       change nothing that is simulated and would be missed.
     - serious
     - A circuit fault in a drawn block is one slip made in both the schematic and the layout
       script, so LVS still matches, with a build that draws, extracts and merges again.
     - tests/faults/p1a_on_late_tap.patch, p1_taps_swapped.patch and d_latch_inverted.patch
       now change circuits/clocks.spice and the device table of layout/clocks.py alike, and
       each fault's build is ``make pex``. In the clean-clone CI run of 2026-12-25 with the
       whole core drawn, the faults check of the models configuration caught all three on the
       copies' own extractions: an advance of 0.162 ns at tt, a model step error of 0.283 %
       at tt, and a void settle run. Fixed.
   * - R31
     - The plan's CI saving from the merge was a flat 45 %, but only the runs on the
       extracted core halve. Startup is bound by the controller's 54 cells, and pex_merge and
       the new rows add work, so the expected total was about 93 CPU minutes on 8 cores and
       67 minutes on 2.
     - serious
     - Targets of at most 100 CPU minutes on 8 cores and 70 minutes on 2, set from the
       measured breakdown. The chopping mode is budgeted and measured before it is built.
     - doc/ci_budget.rst: clean-clone ``.ci/run`` of 2026-12-25 with the merged extraction,
       84 CPU minutes and 15.5 minutes on 8 cores, 46.8 minutes on 2 cores (about 66 minutes
       scaled to the slowest machine recorded). Both targets met, and the row left
       signoff/pending. Fixed.
   * - R32
     - The hard macro's controller would not be the simulated one. The flow's final netlist
       has 60 logic cells of another mapping plus taps and fill and places its pins freely,
       while the startup bench and LVS hold Yosys's 54 cells.
     - serious
     - The flow runs in the build with fixed pins, the controller's SPICE is written from the
       flow's final netlist, and startup, the macro's LVS and ctrl_flow judge that one result.
     - Binds the hard macro, which is not built. Open.
   * - R33
     - The draft's five-level DC transfer of the whole modulator costs about 2,000 CPU s a
       corner, as much as today's CI over four corners.
     - serious (draft)
     - The five-level transfer and the SQNR run are recorded make targets outside CI, and what
       CI runs of the loop is chosen and budgeted before that work starts.
     - Binds the second integrator and the quantizer, which are not built. Open.
   * - R34
     - A tt run has no mismatch term, so a merged netlist with m = N and no mult agrees with
       Magic's in pex_merge while every mismatch sample gives each merged device a single
       finger's spread (6.9 % against 2.8 % on a four-finger device).
     - moderate
     - Unit tests of python/pexmerge.py on a hand-written netlist with a known answer, and a
       pex_merge bench that fails unless every merged device has mult equal to its m and
       each group's w·m equals Magic's total width.
     - tests/test_pexmerge.py (m = mult = 4, areas summed by net with swapped fingers and
       larger outer fingers, dummies, capacitors, a garbled line) and the pex_merge row at tt
       (8.06e-5 % of the step, 223 transistors into 49). Fixed.
   * - R35
     - With a capacitance-only extraction each clock line is one node, so its resistance is
       never seen, and 50 um of li would add 0.1 to 0.3 ns against 0.41 ns of advance margin
       at the ff, 0 C crossing.
     - moderate
     - Every clock line on met1 or above with its RC under 20 ps, given per line in the design
       notes, and the core's own configuration extracts with resistance and reads the far
       ends of the lines.
     - signoff/ankercharge_core.toml extracts the whole core with parasitics = "rc" and its
       clock_ends bench reads the margins at the 53 switch gates that Magic gives nodes of
       their own. In the clean-clone CI run of 2026-12-25 the non-overlap there read 2.48,
       3.64 and 1.94 ns and the advance 1.41, 2.01 and 1.06 ns at tt, ss_cold and ff_hot,
       within 5 ps of the same margins at the drivers, and no line took more than 7 ps from
       its driver to a gate. The metal R times wire C of each line in that run's rc netlist is
       at most 10 ps (design notes, Whole core drawn). Fixed.
   * - R36
     - The residual-offset row of the chopping mode, referred to the unswapped input, would
       report the whole OTA offset (−1.9 to +2.2 mV), about 40 times its 50 uV limit.
     - moderate
     - Half the difference of the raw intercepts, each state fitted against the voltage its
       plates sampled.
     - Binds the chopping mode, which is not built. Open.
   * - R37
     - While rst was high the clocks kept running, so every transfer in reset kicked the
       outputs against the output reset gates, and the integrator left reset 3.3, 97.9, 80.7
       and 0.37 mV off zero at tt, ss_cold, ss_hot and ff_hot, which an incremental
       conversion carries into its result.
     - serious
     - The clocks block holds the whole φ2 family low while the latched reset is high, and
       φ1 keeps running.
     - startup bench, own row reset_residue (at most 1 mV) at every corner: 0.22, 0.21, 0.16 and 0.20 mV at tt, ss_cold, ss_hot and ff_hot.
       Fixed.
   * - R38
     - The datasheet gives d 3 ns of setup to the fall of clk, but no bench moved d later
       than 0.5 ns after clk rose.
     - moderate
     - The clocks bench adds four cycles in which d changes at most 3 ns before clk falls at
       the pins and counts every φ2 whose reference lines miss that bit or glitch.
     - clocks bench, row clock_bit at every corner: 0 bit errors with the setup at 2.885 to 2.891 ns. Fixed.
