Design notes
============

These notes keep each failure met while the first cut was built, with its cause and the fix.
Every figure is from the schematic (junction areas and estimated wire loads, nothing drawn),
from the bench named beside it. A figure before a fix is from that bench on the circuit before
the fix. A figure after a fix is from the ``signoff run`` of 2026-12-24 unless another run is
named.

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

Noise
-----

The noise estimate is three times the plan's
   The noise bench gives 599 uVrms at ss_hot and 672 uVrms at ff_hot against the stretch row's
   180 uVrms and the plan's 173 to 213 uVrms. Integrating from 1 MHz instead of 1 kHz changes
   it by 1 %, so it is white noise. Per device, the fixed folding sinks lead (about 150 uV each
   at the output, ff_hot), then the CMFB sinks (110 uV), the PMOS sources (80 uV), the NMOS
   cascodes (70 uV) and the input pair (67 uV). The sinks carry 90 uA at gm/Id near 17 (ss_cold)
   for headroom, so their gm is about twice that of the input devices. Lower noise needs longer or
   narrower sinks, which costs the output swing that R14 of the design review already finds
   short. The row is a stretch row and stays printed as unmet.
