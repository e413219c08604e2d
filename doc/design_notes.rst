Design notes
============

These notes keep each failure met while the integrator was built and drawn, with its cause and
the fix. Each figure names the bench that made it and says whether it is from the schematic
(junction areas and estimated wire loads) or from the extracted core. A figure before a fix is
from that bench on the circuit before the fix. The notes up to Noise were written on the first
cut, whose figures came from the ``signoff run`` of 2026-12-24 on the schematic.

OTA
---

LVT PMOS cascodes had too little intrinsic gain
   The first OTA used pfet_01v8_lvt for the PMOS cascodes to save headroom. Their gm·ro was
   too low, so the PMOS half limited the output resistance. We moved to standard-threshold
   cascodes at 450/0.5 um, wide enough to keep Vdsat near 0.12 V at a 1.1 V output. In the
   loop bench's operating point at tt (outputs at 0.8 V) they now give gm·ro = 134, and the NMOS
   cascodes 169. The gm·ro of the first LVT cascodes was not kept.

Gain fell to 56 dB at ss_hot near the top of the swing
   With the first cascode biases, ota_dc gave 56 dB at ss_hot on the step to 1.1 V per side,
   where the PMOS stack ran out of headroom. The cascode biases were re-set so that the
   sources sit about 0.1 V above their edge at 1.1 V, and the cascodes were widened. ota_dc now
   gives 63.2 dB worst (ss_hot).

A narrow cascode-bias diode tracked the OTA poorly
   vbpc first came from a 1 um wide diode. Through the kit's width dependence its threshold
   did not follow that of the 450 um cascodes over the corners. A 2/2 um diode at 5 uA tracks
   well enough.

Output common mode
------------------

The output common mode sat 15 to 25 mV from vcmo after reset
   The startup bench showed the output common mode 15 to 25 mV away from vcmo after release,
   at every corner. The cause was a systematic current imbalance in the OTA: vbcm was a plain
   copy of the sink bias, so the stored CMFB level did not match the vcmfb at which the OTA
   currents balance. A tail at L = 2 against sources at L = 1 made it worse. vbcm now comes
   from a one-tenth replica of an OTA half (source, cascodes, half the tail through an LVT
   device at vcmi, fixed sink and the controlled sink as a diode). The controlled replica is
   8.5 um rather than 7.2 um, because the narrow replica devices carry more current at the
   same bias. The start-up time is now 4.30 us worst (ff_hot) against 5 us.

A faster CMFB refresh cost gain at ss_cold
   To speed up the start-up we tried controlled sinks of 36/1 um instead of 72/2 um (a quarter
   of the gate capacitance on vcmfb), Cr of 0.1 pF instead of 50 fF, and a 4.5/1 um replica.
   The startup bench improved (ss_cold 1.3 us from 3.4 us, ff_hot 3.9 us from 4.3 us), but
   ota_dc at ss_cold fell to 58.3 dB. At 0.6 V differential output, vcmfb moved 0.8 mV between
   φ2 and φ1 when Cr joined the sense capacitors, because Cr was now a much larger share of
   the capacitance on vcmfb. The two halves of the OTA run at very different output voltages
   there, so this common-mode step turned into a differential error of about 200 uV at the
   input. We kept the 72/2 um sinks and 50 fF refresh capacitors.

Benches
-------

ngspice hid a failed operating point
   When ``op`` fails, ngspice falls back to a transient start without an error, so a bench
   could run from arbitrary charges. Every bench now runs ``optran 1 1 1 0 0 0`` before ``op``,
   which turns the fallback off. We checked it with a deliberately singular node, which then
   stops the run with an error. The same guard later caught a missing vcmi source in the
   ota_dc bench after the CMFB replica gained an input device at vcmi.

The ota_dc servo measured the CMFB refresh as gain loss
   The first servo was slow (time constant about 70 ns), so at the sampling instant the
   outputs were still recovering from the CMFB refresh, and ota_dc read 63 dB at tt. The
   servo gain is now 0.5 (about 7 ns), and tt reads 66.9 dB.

The ota_dc figure was void at ff_hot
   Near the end of the staircase one step gave a negative incremental gain, and taking its
   decibels voided the whole figure. The bench now prints each step, judges gain_db only on
   the steps that reach into ±0.6 V, and prints gain_full_db only when every step is positive.

The loop bench could not hold the φ2 latches
   In a static φ2 operating point the d and rst latches of the clocks block are ambiguous, and
   ngspice ignored the node sets during gmin stepping. The loop and noise benches now drive the
   switch gate lines from bench sources in the state they measure, and run the OTA, CMFB,
   bias and network as transistors.

The startup bench stepped too finely at low supply
   An ideal 10 uA bias source pushed the bias nodes above a supply still ramping from 0 V,
   and the time step collapsed. The bench bias current now follows the supply, as a real
   source would.

The startup bench printed no figure when the common mode never settled
   It now prints the run length as settle_us, a lower bound that fails the row, with a note.

ngspice control-language traps
   In a ``let`` expression ``>`` is read as an output redirection, so comparisons use ``gt``
   and ``lt``. Vectors belong to the plot that made them, so figures that must survive a new
   analysis are kept as variables or named through their plot.

A failed measure in the loop bench kept the other state's value
   ngspice keeps the last value of a measure that fails, so a switch state whose loop gain
   never crossed 0 dB would have reported the other state's margin. Both loop benches now set
   every figure to a marker before its measure and print no margin, exiting with an error, when
   a marker survives. A copy whose φ1 sweep stopped at 1 MHz checked it: φ1 printed "not
   measured" and no pm figure appeared.

The transfer bench's comparator sat on its threshold in reset
   While the integrator is in reset the outputs sit together, so the bench comparator's
   input lay within picovolts of the adc_bridge threshold, and the operating point at ss_hot
   failed with convergence problems at the comparator's digital output. A change of 0.004 um2
   in one drain area decided whether it converged. The comparator input now carries a 1 uV
   offset, which keeps it off the threshold and moves no decision.

Noise
-----

The noise row is an estimate from .noise, because ngspice has no periodic noise analysis. What
a transfer leaves behind is the charge on Cs when its right-plate switch opens, so the noise
bench integrates the differential voltage across Cs (leftp − rightp − leftn + rightn) from
1 kHz to 100 GHz in each static switch state:

- φ2 (transfer) holds the OTA, the reference gates and the sum switches.
- φ1 (sampling) holds the input gates and the cm switches. OTA noise leaves no charge in this
  state, because the summing node is isolated.

The φ1 part is never taken below 2kT/Cs at the corner's own Cs, because .noise reads under
kT/C through the kit's switches. The two parts add in power. A 100 Ω resistor on 1 pF at 85 C
goes through the same band as a known answer. Its pole (1.6 GHz) is faster than any switch on
Cs, so the check also shows that the band reaches far enough. It reads 0.54 % under kT/C, and
the bench withholds input_uvrms when the error exceeds 2 %.

The table gives the noise bench on the present circuit (first-cut sink sizes, OTA devices
modelled as their drawn fingers), from the ``signoff run`` of 2026-12-25 on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - φ2 (uVrms)
     - φ1 as read (uVrms)
     - 2kT/Cs (uVrms)
     - input_uvrms
   * - ss_hot
     - 167.4
     - 83.6
     - 93.6
     - 191.8
   * - ff_hot
     - 193.6
     - 91.0
     - 106.1
     - 220.8

The first estimate referred the output noise through Ci/Cs
   The first noise bench integrated the φ2 output noise and multiplied it by Ci/Cs = 2. It
   printed 599 uVrms at ss_hot and 672 uVrms at ff_hot (``signoff run`` of 2026-12-24). The
   charge that stays is the charge on Cs when the sum switch opens, and the summing node
   follows the output only through the feedback factor (about 0.64), so that referral
   overstated the OTA part about threefold. On the first-cut sizes the repaired bench gives
   166.2 uVrms for φ2 and 93.6 uVrms (2kT/Cs) for φ1 at ss_hot, 190.8 uVrms in all, and 192.6,
   106.1 and 219.9 uVrms at ff_hot (noise bench, ``signoff sim``, schematic).

ngspice adds tnom to a resistor's own temperature in .noise
   With temp=85 on the known-answer resistor, ngspice 45 took its noise at 112 C (85 C plus
   tnom), and the check read 3.1 % high. A plain deck of the resistor and 1 pF confirmed it
   (temp=27 gave 54 C). The bench now raises the resistor to 85 C through dtemp, computed from
   the corner's temperature, which ngspice honours.

The folding sinks lead the φ2 noise
   The φ2 analysis with per-device output, on the first-cut sizes at ff_hot (192.6 uVrms in
   all, schematic), gives 85 and 87 uVrms for the fixed sinks, 64 and 65 uVrms for the CMFB
   sinks, 46 and 48 uVrms for the PMOS sources, 39 uVrms for each input device, 34 and
   37 uVrms for the sum switches and less for the rest. The sinks carry 62 % of the noise
   power. At ss_hot their gm is 1.33 mS (fixed)
   plus 0.66 mS (controlled) per side against 0.66 mS for an input device, and the kit's NMOS
   makes about 2.6 times the drain noise of the LVT input device per unit gm.

   The 180 uVrms row needs φ2 at or below 145 uVrms at ff_hot, where 2kT/Cs alone is
   106 uVrms. With silent sinks φ2 would still be about 120 uVrms, so the sinks may keep only
   about 30 % of their noise power. For 135 uA that means gm/Id near 4.5 and a Vdsat near
   0.4 V, while at a 0.5 V output the fold has to stay below about 0.3 V for the NMOS cascode
   (Vdsat 0.11 V at ss_hot) to hold the gain. The row is therefore out of reach with this OTA,
   and we made three attempts to get as close as the binding rows allow.

Lower-gm folding sinks
   An attempt could be kept only if every binding row still held at all four corners with at
   least half of its present margin, so the gain had to stay at or above 61.6 dB and the
   start-up at or below 4.65 us. Each attempt ran noise, loop, ota_dc, settle, startup and
   transfer at the four corners (``signoff sim``, schematic). The references in the
   bias block (NMOS reference, its two mirrors and the replica's fixed sink) were scaled with
   the sinks to keep their densities, and the cascode-bias diode was lengthened to move the
   fold up with the sinks' Vdsat.

   .. list-table::
      :header-rows: 1

      * - attempt
        - fixed sinks
        - CMFB sinks
        - diode
        - noise ss_hot, ff_hot (uVrms)
        - worst gain (dB)
        - worst start-up (us)
        - result
      * - first cut
        - 144/2
        - 72/2
        - 1/2.5
        - 190.8, 219.9
        - 63.2 (ss_hot)
        - 4.30 (ff_hot)
        -
      * - 1
        - 72/4
        - 36/4
        - 1/3
        - 171.7, 196.7
        - 59.4 (ss_cold)
        - 7.90 (ff_hot)
        - gain and start-up fail
      * - 2
        - 96/3
        - 72/2
        - 1/2.75
        - 184.3, 212.8
        - 62.5 (ss_hot)
        - 4.10 (ff_hot)
        - transfer void at ss_hot
      * - 3
        - 84/3.5
        - 72/2
        - 1/2.75
        - 181.0, 209.1
        - 61.7 (ss_hot)
        - 4.10 (ff_hot)
        - held every row, not kept

   Attempt 1 cut the W/L of both sinks to a quarter at the same gate area, with the replica's
   controlled sink at 4.45/4. The gain fell below 60 dB at three corners, and the start-up
   row failed at ss_cold and ff_hot (7.8 and 7.9 us against 5 us) because the common mode
   settled about 10 mV from vcmo. Half the gm on vcmfb doubles the common-mode shift that the
   replica's current error and the CMFB refresh cause. In the noise bench's operating point the
   vcmfb that balances the OTA lay from −6.3 to +5.5 mV from vbcm over the corners, against
   −1.8 to +2.2 mV on the first cut. From then on the CMFB sinks kept their size. Attempt 1 ran
   before the network's switches became two-finger devices, and the later runs include them.

   Before attempt 2, single ota_dc runs at ss_hot with both sinks at 96/3 and 48/3 gave 62.3,
   62.5 and 62.1 dB with the diode at 1/2.5, 1/2.75 and 1/3, so the diode went to 1/2.75.
   Attempt 2 held every row where it ran, but the transfer run at ss_hot stopped in its
   operating point, so its charge error at that corner is missing. ngspice reported
   convergence problems at the bench comparator's digital output, whose analog input sits
   within picovolts of the adc_bridge threshold (0 V) while the integrator is in reset. The
   first-cut sizes stop the same way on the present network, and a change of 0.004 um2 in one
   drain area of the bias block decides whether the operating point converges, so this is a
   hazard of the transfer bench and not of the sizes.

   Attempt 3 held every binding row with the margin that the rule asks. It bought 10 uVrms
   and left the stretch row unmet, while the gain margin at ss_hot fell from 3.2 dB to 1.7 dB,
   and the crossing at ff, 85 C and 1.62 V, which reads 2.5 dB below ss_hot on the first cut,
   would have had almost none. We therefore returned to the first-cut sinks. The figures of
   attempt 3 are kept below as its record (``signoff sim``, schematic, with the single-device
   OTA models of that time). Its mismatch run (20 fixed-seed samples of 32 cycles at ss_cold)
   gave a worst charge error of 0.0133 % of full scale and untrimmed offsets from −1.07 to
   +1.50 mV.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - charge error (% FS)
        - 0.0124
        - 0.0121
        - 0.0150
        - 0.0160
      * - settling (ns)
        - 44.9
        - 54.4
        - 60.3
        - 40.2
      * - OTA gain over ±0.6 V (dB)
        - 65.7
        - 66.9
        - 61.7
        - 62.6
      * - differential phase margin (deg)
        - 73.5
        - 74.7
        - 75.6
        - 72.2
      * - CMFB phase margin (deg)
        - 84.4
        - 81.2
        - 83.6
        - 84.9
      * - start-up to 10 mV (us)
        - 1.00
        - 3.70
        - 1.20
        - 4.10
      * - supply current (uA)
        - 323.6
        -
        -
        -
      * - largest differential output (V)
        - 0.549
        - 0.530
        - 0.530
        - 0.549

Layout
------

The figures below are from the extracted integrator (``signoff extract``, capacitance only)
unless a note says otherwise. The runs named are ``signoff sim`` runs of the transfer bench
made while the core was being drawn, not the final sign-off run.

An input step reached the summing nodes through the Cs bottom-plate lines
   The first array had Ci units above and below a row of Cs units, so the met4 lines that
   carry the Cs bottom plates (leftp, leftn) crossed the Ci units, whose top plates are the
   summing nodes. The extraction gave 8.8 fF from leftp to sump. Each full-scale input step
   then moved about 5 fC into each summing node, and the first extracted transfer run at
   ss_cold read 0.77 % of full scale at the input steps against 0.011 % on the schematic.
   The array now holds the Cs units in the middle column between two Ci columns, so the
   bottom-plate lines cross only Cs units and dummies.

A left-plate line beside a summing-node line
   After the first rearrangement the transfer run still read 0.20 % (ss_cold) and 0.23 % (tt)
   at the input steps. The sumn line at the edge of a Ci column ran 1.5 um from the leftp line
   of the Cs column for the whole height of the array (4.8 fF). The columns now put a grounded
   line at every edge that faces a left-plate line, and the summing-node lines sit between
   grounded and output lines.

The output lines coupled unequally to the two summing nodes
   The same run gave a gain error of 0.72 % at tt against 0.04 % on the schematic. The
   voutp line ran beside the sump line, so the extracted sump-to-voutp capacitance (31.6 fF)
   exceeded sump-to-voutn (17.9 fF), and the difference acted as extra feedback capacitance.
   In each Ci column the output lines now run side by side and each crosses two units of each
   half, which makes the four couplings between outputs and summing nodes equal within
   2.1 fF.

Pads of other nets on a rising line
   Each array line lands on its own south bus through a via stack whose met3 pad lies on the
   buses below it. A voutp line from the OTA, rising through those buses, shorted to the
   vss pad of a dummy column, and LVS reported vss and voutp as one net. A line from below now
   rises clear of every other net's stripe or directly under a stripe of its own net.

Clock lines over a rail landing
   The clock lines of the transfer gates rose through the pad where a vss stripe lands on the
   row's upper tap, and LVS reported p1 and p2p shorted to the substrate. The clock lines now
   start clear of every rail stripe.

Latch-up distance in tall rows
   Magic's LU.2 and LU.3 rules flagged the upper parts of the 12.5 um to 18.75 um fingers,
   which lay more than 15 um from the tap under the bus stack. Every row now has a second tap
   above its gate buses.

The two halves of the tail shared no bias line
   The tail and PMOS source rows are split by the input pair, and their gate buses ended at
   the pair, so vbp reached the right half only through the left. A full-width vbp bus under
   the source row now joins both halves.

Schematic devices did not model the drawn fingers
   A 450 um PMOS cascode drawn as 24 fingers of 18.75 um carries about 5 % more current than
   the single 450 um device of the schematic, because the PDK's models are binned by finger
   width. The extracted core drew 348 uA at tt where the schematic predicted 329 uA, and its
   output common mode settled about 14 mV above vcmo, which the startup row would miss. Every drawn device
   of more than one finger now carries nf in its schematic (ignored by LVS), so the schematic
   and the extraction bin alike. With the OTA modelled that way, the vcmfb that balances the
   OTA in the loop bench's operating point lay 10 to 14 mV above vbcm over the four corners
   (schematic), and the CMFB replica in the bias block no longer needed its 8.5 um controlled
   sink. The scaled 7.2 um puts the static balance within −0.4 to +1.7 mV of vbcm.

The output common mode sat at the edge of its window at ff_hot
   With the 7.2 um replica the first whole run on the extracted core (``signoff run`` of
   2026-12-25) missed the startup row at ff_hot, 5.099 us against 5 us. The output common
   mode settled 4 to 10 mV above vcmo there, alternating with the bit, because the charge of
   the CMFB switches adds to the static balance, more at ff and 1.98 V than at ss. A replica of
   7.0 um lowers the balance by about 2 mV, and the extracted startup bench then settles at
   1.0, 3.5, 3.7 and 0.9 us (tt, ss_cold, ss_hot, ff_hot), with the common mode over the last
   2 us between −3.1 and +7.4 mV of vcmo. 6.6 um pushed ss_hot to 5.0 us.

A left-plate line beside one right plate
   The transfer bench gave a gain error of 0.391, 0.335, 0.339 and 0.449 % (tt, ss_cold,
   ss_hot, ff_hot) on the extraction (``signoff run`` of 2026-12-25) against 0.02 to 0.04 % on
   the schematic. In the Cs column the leftn line ran 0.9 um from the rightp line for the whole
   height of the array. The extraction gave 9.8 fF from leftp to rightp, 8.8 fF from leftp to
   rightn, 16.9 fF from leftn to rightp and 8.8 fF from leftn to rightn. Their net
   (Cpp + Cnn − Cnp − Cpn)/2 is −3.6 fF of differential sampling capacitance, or −0.36 % of
   Cs, which accounts for the gain error. The Cs column now holds six lines of 1.85 um instead
   of five of 2.4 um, and the sixth is a second grounded line between the left-plate and
   right-plate lines. The four couplings are now 8.2, 7.2, 8.4 and 7.2 fF (net −0.07 fF). The
   couplings from the left-plate lines to the summing nodes (0.17 fF or less) and from the
   input and reference lines to the right plates and summing nodes (0.05 fF or less) did not
   change. The new line raises rightp to ground from 11.3 to 16.4 fF (rightn 9.3 fF), which
   loads sump only in φ2 and left the charge error as it was.
   ``signoff sim`` of the transfer bench at tt on the extracted core gives a gain error of
   0.042 % and a charge error of 0.0103 %, where the same bench on the previous core gave
   0.391 % and 0.0104 %. The sign-off run of the clean-clone CI run (2026-12-25) gives 0.042,
   0.026, 0.030 and 0.052 % at tt, ss_cold, ss_hot and ff_hot, with charge errors of 0.0103 to
   0.0160 %.

Model
-----

The figures in this section are from ``signoff sim`` runs of the model bench at tt on the
extracted core (bias and clocks on their schematics), made while the bench was built. The
figures at every corner are in the README, from the sign-off run.

The clocked gain curve was too costly for every corner
   ota_dc steps its servo through 21 levels of four clock cycles each (86 cycles), which the
   model bench would have repeated at four corners. The model bench sweeps the OTA and CMFB in
   the hold state with .dc instead, with the common mode held on vcmo by a bench-only servo on
   vcmfb and a second servo setting the input for each output level. The sweep to ±1.04 V takes
   about half a second and passes ±1 V with positive gain at every corner. At tt it reads
   69.2 dB at the centre and 67.1 dB at 0.6 V, where ota_dc reads 66.5 dB with the clock
   running. The curve is kept as a sixth-order polynomial in dB between the clip points,
   which follows it within 0.12 dB over ±0.6 V at tt.

The gain repair moved k by 0.33 %
   On the core before the layout repair the bench fitted k = 0.49788. After it, k = 0.49961,
   and the step error fell from 0.0071 % to 0.0066 % of full scale, because the model makes its
   parameters at every run. A model on the committed figures of the first core would have been
   off by about 2 mV on a full step.

Slips that the model followed
   The planted fault that must move a model figure was chosen by running the model bench at tt
   on patched copies. Four slips moved step_error_pct but stayed inside 0.05 %: p2a on the late
   phase-2 tap, so the summing switches open with the reference gates (0.0128 %), and the CMFB
   replica's controlled sink at 3.5 um (0.0102 %), at 70 um (0.0288 %) and at L = 1 um
   (0.0081 %), which shift the output common mode by up to about 120 mV. A replica sink of
   0.7 um left the OTA without a working common mode, and the step response moved 57 mV, so the
   bench printed no figure. Two slips in the phase-1 and phase-2 drivers were caught with a
   wide margin: p1a and p1 on each other's tap (0.303 %), which lets the input gates' nfets
   open before the right plates and leaves their signal-dependent charge on Cs, and the
   reference nfet lines on the early tap with p2a on the late one (0.350 %). The first is the
   planted fault, because it undoes the bottom-plate sampling that the design rests on.

The replayed run did not sit at zero in reset
   The first clean-clone CI run voided the model bench at ss_cold and ss_hot, because the
   transistor output read 42.0 and 20.8 mV at the end of the first reset cycle, against a
   10 mV band. The clocks and the network keep running in reset, and the bench held d at 0
   there, so each reset cycle pushed a third of a full step into the summing nodes. At the slow
   corners the output gates (4.6 kΩ at ss_cold) and the minimum summing-node switches drain
   that charge in more than a cycle, and the output stood at 129 and 92 mV when reset was
   released (2.7 mV at tt). With the bit toggling in reset, ``signoff sim`` of the model bench
   at ss_cold still saw the output move by 134 mV in one reset cycle. The bench now holds the
   input on the reference that the bit selects (vid = vref, d = 1) in the reset cycles, so
   their transfers carry no charge. The same run at ss_cold then kept the output within 0.3 mV
   of zero until the release and gave a step error of 0.0040 %, so the 10 mV band stays. On
   the records of the first CI run, the comparison without the reset check gave 0.0079 %
   (ss_cold) and 0.0075 % (ss_hot).

Controller
----------

The figures in this section are from ``signoff sim`` runs of ctrl_sim, ctrl_flow and the
startup bench at tt, made while the controller was built. The startup bench runs the extracted
core with the controller as the kit cells of ``make ctrl``.

Overload stayed high for a cycle after en fell
   The overload register was cleared while ready was low, and ready itself falls on the edge
   after the synchronized en does. When en fell during an overload, rst rose with overload still
   high for one cycle, which breaks the rule that overload is low while rst is high. ctrl_tb
   runs that case and printed two failures on that RTL. The overload register is now also
   cleared on the edge where the synchronized en is low, so both fall together with the rise of
   rst.

Synthesis picked low-power isolation cells
   The first synthesis on the typical Liberty mapped two gates to lpflow_inputiso1p and
   lpflow_isobufsrc, which belong to power-gated designs. ``make ctrl`` now excludes the lpflow
   and probe cells in dfflibmap and abc, and the controller is 54 cells of the standard
   kinds (15 flip-flops).

The flow read the clock period as picoseconds
   The stock flow hands ABC the clock period in picoseconds and took the SDC's 200 (ns) as
   200 ps. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 200000.

The startup bench lost its run length after the transient
   The window of the whole-IP supply current was set from a vector made before the transient,
   which belongs to the plot of the operating point, so the measure had no window and the first
   run was void. The bench now takes the run's length from its parameters after the transient.
   The old bench's fallback for a common mode that never settles had the same fault and was
   never reached.

The controller's cells made the startup run four times longer
   With the 54 cells in the netlist, ngspice took 344 s for the 40-cycle startup run at tt,
   where the run with the bench driving rst took about 80 s in the clean-clone CI run. The run
   is now 30 cycles (6 us), which still leaves 3 us after the release at 3.0 us and the last
   2 us for the supply window. In the first clean-clone CI run with the controller the four
   startup runs and the two of the planted hold fault still took about 30 CPU minutes, so we
   ran the bench's deck of that run again on its own with reltol 1e-3 instead of 1e-4. At tt
   it took 129 s instead of 257 s and gave the same settle_us (0.999 us), a supply_ua of
   349.51 against 349.63 uA, rst falling 0.25 ns earlier and a first-step error of 0.093 %
   against 0.090 %. At ss_cold it took 117 s and gave the same settle_us (3.299 us),
   339.11 against 339.24 uA and 0.064 against 0.065 %.

The startup run at reltol 1e-3 lost the controller's count at ff_hot
   The next clean-clone CI run, with the bench at reltol 1e-3, failed the startup row at
   ff_hot: rst never fell, so the run was void. A copy of that deck with the hold counter's
   flip-flops saved showed the counter going from 3 to 1 at the edge of 2.6 us. Within one
   time step of 0.17 ns, just before clk rose, the outputs of two flip-flops fell from 1.98 V
   to 0.39 and 0.22 V with no clock edge and no reset, which is a solver error and not the
   circuit. The bench is back at reltol 1e-4, where the same corner released rst on the 8th
   edge in the first CI run, and the same deck with its counter saved counted 1 to 5 on the
   edges from 2.0 to 2.8 us and released rst at 3.0 us. KLU at reltol 1e-4 gave the same
   figures in 15 % less time at tt and 4 % less at ff_hot, so it is not used.

Merged extraction
-----------------

The figures in this section are from ``signoff sim`` runs of the pex_merge bench at tt, made
while python/pexmerge.py was written. The bench runs the transfer deck for 32 cycles on
Magic's extraction of the integrator and on its merged copy, with the bias and clocks on
their schematics. Magic's 223 transistors become 49 and 14 dummies are dropped. The worst
difference between the two runs' output increments was 8.06e-5 % of the 0.6 V step
(0.48 uV), the charge errors 0.00829 % and 0.00830 %, and ngspice took 55.7 s of CPU on the
merged netlist against 123.1 s on Magic's.

``make pex`` fed its own output back to the merge
   With ``extracted =`` set on the integrator, ``signoff extract`` no longer writes Magic's
   netlist. It writes its copy of the project's merged netlist to
   build/extracted/ankercharge_integrator.spice instead, so from the second ``make pex`` on
   the merge read its own output, and a changed layout would never have been extracted
   again. The integrator's configuration now takes the path from a [vars] entry, and
   ``make pex`` extracts with that entry set empty, which gives Magic's own netlist. The
   pex_merge bench refuses a netlist of Magic's in which any device has m above 1.

The loop bench's error class changed with the shared reader
   Moving the file reader into python/netlist.py made the loop bench's sweep reader raise the
   reader's error, which the datasheet generator does not catch, so an unreadable sweep would
   have crashed it. The loop bench wraps its file reads in its own error again.

Reset and the setup of d
------------------------

The figures in this section are from ``signoff sim`` runs of the startup bench (the merged
extraction of the core with the controller's cells) and of the clocks bench (the clocks block
on its schematic, with the network and CMFB as its load), made while the reset was changed.

The integrator left reset up to 98 mV off zero
   While rst was high the clocks kept running, so each φ2 put the reference on Cs and joined
   the right plates to the summing nodes, which only the minimum reset switches held. The
   outputs, held by the output reset gates (4.6 kΩ at ss_cold), were kicked by about 0.1 V a
   transfer and had not recovered when rst fell. The differential output at the end of the
   released φ1 read 3.29, 97.9, 80.7 and 0.37 mV at tt, ss_cold, ss_hot and ff_hot. The φ2
   NAND now has a third input, the latch's inverted reset, so the whole φ2 family stays off
   in reset while φ1 runs. The latched reset moves only in φ1, when clk already holds the
   NAND's output high, so a φ2 pulse is whole or absent. A scratch deck that asserted reset
   at seven times around the φ2 edges at tt gave no runt pulse. The series nfets of the NAND
   grew from 0.84 to 1.26 um so that the three-high stack keeps the old timing, and the
   clocks bench gave the same margins within 0.02 ns at every corner. The residue now reads
   0.22, 0.21, 0.16 and 0.20 mV.

The common mode took longer to settle after the release
   With φ2 held in reset, settle_us rose from 1.0 to 3.2 us at tt and by 0.2 us at ss_cold and
   ss_hot, and stayed at 0.9 us at ff_hot. The output common mode at the end of the released
   φ1 is now −10.1 mV from vcmo at tt against −7.7 mV before, just outside the 10 mV band, and
   it returns within about two cycles. The offset is common-mode charge from the reset
   switches as they open, which the CMFB removes over a few refreshes. It does not reach the
   differential output, and the startup row keeps more than 1.4 us of margin, so the circuit
   was not changed for it.

The transfer figures at the slow corners moved with the new reset
   In the clean-clone CI run after the change, the charge error at ss_cold and ss_hot read
   0.0132 and 0.0148 % against 0.0147 and 0.0160 % before, and the largest output at ss_hot
   0.549 V against 0.529 V, while tt and ff_hot kept their figures within 0.0001 %. The merged
   extraction landed in the same run, but it moved nothing at tt (pex_merge), so the likely
   cause is the starting state. The transfer run now leaves reset at zero instead of up to
   98 mV off, and its output takes another path through the state-dependent errors. The
   largest output now reads 0.549 V at every corner, as it did at tt before.

A missed bit voided the clocks run instead of counting
   In a sweep of the setup of d at ss_cold, a setup of 0.785 ns at the pins gave a wrong bit,
   so the expected reference line never moved, its edge measures failed and the run printed
   no figure. The bench now checks the bit before it measures the edges and leaves the
   reference lines of a failed cycle out of the edge measures, so the miss counts in
   bit_errors. Every other failed measure still voids the run. In the same sweep a setup of
   0.985 ns passed, so the datasheet's 3 ns leaves about 2 ns of margin at ss_cold.

Whole core drawn
----------------

The figures in this section are from ``signoff sim`` runs made while the bias and the clocks
were drawn and joined to the integrator, on the extracted blocks (capacitance only) unless a
note names the rc netlist of the core. They are not from the final sign-off run.

p1b pulled the idle p2b line down in reset
   The clocks bench, moved onto the core with the integrator's merged extraction, counted a
   bit error at tt where the schematic run counted none: in reset p2b dipped from 1.8 V to
   1.53 V at every φ1 edge. Down the integrator's east side the lines to the CMFB ran at a
   1 um pitch in the order p1, p2, rsti, p1b, p2b, rstib, so p1b switched beside the p2b line
   for about 250 um, against a 2 um pull-up. The lines now run p1b, p1, a grounded line, p2,
   rsti, rstib, p2b. Only rsti's fall and rstib's rise meet a φ2 line, and each pushes that
   line further off. The dip is gone (p2b stays above 1.77 V).

vbcm ran inside the MIM spacing of the last CMFB capacitor
   The first route of vbcm up the integrator's east side sat 1.1 um from the edge of the last
   refresh capacitor's bottom plate, where KLayout asks 1.2 um between a MIM bottom plate and
   other met3 and Magic 1.34 um from the capacitor. It now runs 1.4 um outside the
   integrator's outline.

The channel merged p2b and rstib
   p2, p2b and rstib enter the integrator at other x than their drivers leave the clocks
   block, so each crosses the channel on a met2 track. The first ordering put the line that
   leaves where another lands on the lower track, so the two met3 columns at x = 105.5
   overlapped and LVS found p2b and rstib as one net. The rule is now the other way round.

A supply column shorted phase2_late_n to vdd
   The vdd column from the switch rows' top tap to the clocks block's rail crossed a met3
   trunk of the drawn clocks block. It now drops at x = 7.3 um, between two of its driver
   columns, and LVS matches 173 devices of the core.

The vbp finger of the bias row read up to 5.7 % high
   The bias bench first compared the OTA source finger on vbp with 12.5/20 of the 10 uA input
   and read 3.9 %, 1.8 % and 5.7 % at tt, ss_cold and ff_hot on the extraction (7.5 %, 5.1 % and
   9.3 % on the schematic). The PMOS reference's pull-down mirrors vbn without a cascode and
   sits at vbp (0.45 to 0.96 V) where the reference sits at about 0.2 V, so the PMOS branch
   carries 3 to 7 % more than 10 uA by design, and every block on vbp was sized with that
   current. The row is meant to catch a miswired line or a cascode out of saturation, so
   the finger is now compared with a bench copy of that pull-down at the same drain voltage.
   On the schematic the row reads 1.80, 1.68 and 1.79 % with every part under 2 %, and with
   vbp and vbpc swapped in a scratch copy it read 287 to 428 %.

The bias rows are not whole units of the OTA's fingers
   The reference and the CMFB replica are drawn with the gate lengths of the OTA devices they
   copy and with dummies at the ends of their rows, but their schematic widths are not whole
   multiples of the OTA's fingers (the reference sink is 16 um against the OTA's 18 um
   fingers, the replica's sink 14.4 um and its controlled sink 7 um, its cascode 9 um against
   11.25 um, its source 15 um against 12.5 um). Each is drawn as one finger of its own width,
   or as equal fingers (the PMOS reference 2 x 10 um, its cascode 4 x 15 um, the replica's
   cascode 3 x 15 um).

   A replica of whole fingers at 1/N of an OTA half needs N to divide every finger count of
   that half: tail 12 (of 24), input 8, fixed sink 8, controlled sink 4, NMOS cascode 8,
   source 12, PMOS cascode 24. Their greatest common divisor is 4. A quarter replica would
   draw 3 source and 3 tail fingers from vdd, about 35.6 uA against the 14.2 uA of today's
   tenth (one source finger carries 6.50 uA and one tail finger 5.36 uA in the bias bench's
   operating point at tt on the merged extraction of the bias block, run while this note was
   written), and the bias block, which draws 45.1 uA from vdd with the 10 uA input in that
   run, would go to about 66 uA against its budget of 50 uA (architecture, Blocks). An eighth
   replica (about 48.7 uA in all) needs the OTA re-fingered: the controlled sinks as 8 fingers
   a half, which lengthens the sink row from 65 um to 85 um against the OTA's 78 um span, so
   they need a row of their own, the tail as 32 fingers of 7.5 um and the sources as 16 of
   9.375 um a half. A reference sink of one 18 um finger on the 10 uA input would also set the
   OTA's fixed sinks at 80 uA instead of 90 uA and move the rest onto the controlled sinks.
   That is a new OTA drawing and a new operating point for every row, so it is left open in
   signoff/pending with this analysis. What the widths cost is measured: the bias bench
   compares single OTA fingers on the bias lines with the schematic's ratios, and on the
   merged extraction of the bias block at tt (``signoff sim`` while this note was written) the
   vbn sink finger (18 um against the 16 um reference) read 0.13 % off, the vbp source finger
   (12.5 um against the reference's 10 um fingers) 1.72 % and the fold balance on vbcm 0.49 %,
   all within the 5 % of the bias row; the cause of each part was not traced further.

Contacts clashed where two bias rows shared a tap
   The first bias drawing gave each diode-connected row its own top tap beside the cascode
   row's, so the two taps overlapped with their contacts offset (licon and mcon spacing in
   KLayout and Magic). The diodes' gate bus and top tap are now drawn over exactly the
   cascode row's span, so the contacts coincide. A vss trunk's tap landing sat 0.05 um from a
   source strip (met1 spacing) and now lands on that strip.

Two rows of one clocks slice overlapped their gate buses
   In the reset latch's slice two parts of one row differed in width by 0.58 um, so their gate
   buses overlapped and LVS found phase1_n, phase1_on and rst_latched shorted. The rst input
   pfet is now two fingers, and the script refuses parts that differ by more than 0.26 um. A
   device entry with its gate on the wrong net (delay1d) left an open that LVS reported.

A long phase2_late_n slowed the reference lines
   In the clocks_alone bench the p2p and p2n falling edges took 1.19 ns at ss_cold, because
   phase2_late_n carried 27 fF from the NORs at x = 22 to 27 um to the p2 driver at 100 um.
   Moving the late2 stage beside the p2 drivers and keeping other met4 lines away brought it to
   23.5 fF and 0.985 ns, and after the resizing for the core (below) every edge in the
   core read under 0.8 ns.

The first drawn clocks block ran twice as slow as its schematic
   The first cut ran every bus of a group of gates along the whole group, with met3 trunks at
   the least pitch and met4 lines side by side, so the weak nodes of the delay chains
   carried 10 to 42 fF. The non-overlap doubled, the slowest edge reached 1.8 ns and the
   bench counted four bit errors. Each net now has its own bus from its own strips and gates
   to its trunk, the trunks sit 1.2 um apart (1.6 um beside the weak nodes), and the long
   met4 lines sit at chosen heights.

An idle reference line dipped through its NAND stack
   With the p2nb and p2pb lines drawn side by side, the idle one dipped below 90 % of vdd when
   the active one fell (6 fF of coupling), and the clocks_alone bench counted four bit errors
   at ss_cold. Their met4 lines now run 16 um apart, which left a dip of 7.6 %.

The drawn wire slowed the clock chain past its margins
   Inside the core, the clocks bench on the merged extraction read a non-overlap of 3.90 ns,
   an advance of 3.01 ns and a slowest edge of 1.05 ns at tt, and 5.77 ns (largest 5.87 ns),
   4.40 ns and 1.47 ns at ss_cold, against the schematic's 2.2, 1.4 and 0.58 ns at tt. The
   delay chain's weak nodes carried 6 to 32 fF of wire in the drawn block (phase1_n 32 fF,
   phase2_late_n 24 fF), and the lines 50 to 85 fF of wire in the core (p1 84 fF, rsti 84 fF,
   p2 61 fF), where the schematic had estimated 20 to 25 fF. So the largest non-overlap broke
   its 5 ns and the edges their 1 ns at the slow corners. The non-overlap pair went from
   L = 1.5 to 1 um and the advance pair from L = 1 to 0.5 um, the last stage of each chain
   doubled in width (phase2_late_n runs about 75 um to the reference NORs), the p2 and rsti
   drivers went from 1/2 to 2/4 um, and the rst input inverter grew to 1.26/3 um at L = 1 um,
   because at reset release it charges rst_store, which now carries the larger rsti driver.
   The clocks bench on the core then read 2.39, 1.32 and 0.53 ns at tt, 3.56 (largest 3.62),
   1.91 and 0.73 ns at ss_cold, 3.58 (3.69), 1.96 and 0.78 ns at ss_hot, and 1.88, 1.00 and
   0.46 ns at ff_hot, with no bit errors.

An idle reference line shared charge with its NAND stack
   In the same runs the idle one of p2pb and p2nb dipped to 1.615 V at tt, 10.3 % under vdd,
   when phase2_late rose. The stack had the phase2_late nfet next to the output, so the idle
   line shared its charge with the stack's inner node, which the last active cycle had left
   at ground. The d-side nfet is now next to the output, as the φ2 NAND already has its
   reset nfet, and an idle line sees an open device there. The dip that remains is about 8 %
   of vdd at tt and ss_hot (coupling from the active line and the pfet's gate overlap), under
   the bench's 10 %, so its margin is thin.

The clock-end bench read Magic's rc netlist too slowly
   The rc netlist of the core holds about 30,000 resistors, most of them in the vdd and vss
   meshes, so the matrix factors nearly dense. With the 20 ps maximum step of the clocks bench
   a run would take hours, and the default trtol read an edge of 0.314 ns as 0.71 ns. The
   bench uses trtol = 1 with a 10 ns maximum step and a cycle in reset and one after it. At tt
   it took 612 s with one reset and two measured cycles, and the gate ends and the drivers
   differed by at most 3 ps in every margin. KLU factored the operating point
   4.7 times faster but needed about 33 iterations a time point, and gear integration took 40 %
   longer, so neither is used. The operating point needs gmin stepping (43 s), so the bench
   takes its start state from the first transient point instead of a second op. The deck
   first lacked the kit's inverter cells, which a command bench must include itself.

Clock lines
   Every clock line runs on met1 or above from its driver. In the clocks block it leaves its
   driver's met2 bus (0.6 um wide, at most 5 um) on a met3 column (0.5 um, 14 to 18 um) to the
   block's bottom edge, crosses the channel on met3 (p2, p2b and rstib also on 1 to 2 um of a
   0.6 um met2 track), and enters the integrator. Li is used only inside a device's own strips
   and gate contacts. The table gives each line's longest route in the integrator, then its
   wire capacitance, the metal resistance from the driver to the farthest of the switch gates
   that the clock-end bench reads, and their product, from ``make line-rc`` on the rc netlist
   of the tt run of the clock_ends bench in the clean-clone CI run of 2026-12-25, and the
   longest delay from the driver's 50 % crossing to a gate end's that the bench read in that
   run. The product puts all of the line's capacitance at
   its far end, so it bounds the metal's share of the delay. Each gate end also has its own
   contact and poly piece of 0.4 to 0.9 kΩ, which loads only its own gate.

   .. list-table::
      :header-rows: 1

      * - line
        - longest route in the integrator
        - wire C (fF)
        - metal R (Ω)
        - R × C (ps)
        - driver to gate (ps)
      * - p1
        - met2 bus 0.6 um along the top edge (108 um, fed at x = 40), met3 0.5 um down the east side to the CMFB, 236 um
        - 85.4
        - 41
        - 3.5
        - 3.7
      * - p1b
        - the same bus (fed at x = 46), met3 0.5 um to the CMFB, 210 um
        - 82.6
        - 43
        - 3.6
        - 4.6
      * - rsti
        - the same bus (fed at x = 62), met3 0.5 um to the CMFB, 237 um
        - 86.3
        - 116
        - 10.0
        - 2.2
      * - p2
        - met3 0.5 um to the CMFB, 241 um
        - 63.9
        - 35
        - 2.2
        - 2.6
      * - p2b
        - met3 0.5 um to the CMFB, 211 um
        - 56.6
        - 34
        - 1.9
        - 2.0
      * - rstib
        - met3 0.5 um to the CMFB, 210 um
        - 52.4
        - 34
        - 1.8
        - 2.0
      * - p1a, p2a
        - met3 0.5 um, 13 and 12 um, to the right-plate row's met2 gate bus
        - 14.4, 14.4
        - 5, 11
        - 0.1, 0.2
        - 1.3, 1.6
      * - p2p, p2n
        - met3 0.5 um, 11 and 12 um, to the NMOS transfer row's gate bus
        - 16.1, 13.9
        - 5, 76
        - 0.1, 1.1
        - 0, 3.3
      * - p2pb, p2nb
        - met3 0.5 um, 8 and 9 um, to the PMOS transfer row's gate bus
        - 27.5, 26.3
        - 5, 5
        - 0.1, 0.1
        - 0, 4.6

   The bench reads a delay of 0 for p2p and p2pb because their gate ends crossed no later than
   the node that carries the line's own name. Over the three corners of that run no line took
   more than 7 ps from its driver to a gate. A search of Magic's capacitance netlist of the core
   (``make coupling``) finds no coupling from a clock line to a bias line (vbn, vbp, vbpc,
   vbnc). The largest to a guarded net is 0.66 fF from p2 to vbcm, and every one above 0.1 fF
   joins a line to a node that a switch on that line connects (p2 and the CMFB refresh switch
   on vbcm, rsti and the summing-node reset switch, the transfer gates' lines and the left
   plates).

The pex_merge bench lost its summing-node probes
   The first clean-clone CI run with the core drawn failed the pex_merge row with no value:
   the transfer deck probes v(xcore.xintegrator.sump), which signoff renames for the decks it
   runs itself, but pex_merge builds its own decks, and in the flat core Magic names the net
   xintegrator_sump. The bench now writes the inner nets of the core by Magic's names. It then
   read 1.46e-4 % of the step at tt between Magic's 402 transistors and the merged 159.

The clock benches took most of the new CI time at a fixed step
   The same CI run took 102 CPU minutes for the whole run against the budget's 100. The clocks
   bench, now on the whole extracted core, took about 105 s a corner at its fixed 20 ps step,
   and the clocks_alone bench about 75 s. Both now let ngspice choose its step from the edges
   (trtol = 1, steps of at most 2 ns between edges), which every line shares, and take about
   10 s and 7 s a corner. On the core at tt, ss_cold and ff_hot the margins moved by at most
   4 ps and the slowest edge read 12 to 15 ps longer. On the block alone the edges read up to
   72 ps longer (0.533 against 0.461 ns at ss_cold), which errs toward the limit. With the
   CMFB lines put back in their first order in a scratch copy, the bench at tt still counted
   the bit error of the p2b dip.

