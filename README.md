# ankercharge

ankercharge is a fully differential switched-capacitor integrator on SKY130 with 1.8 V devices. It is the first stage of a second-order delta-sigma monitor ADC that reads laser bias and received power in an optical transceiver. Each clock cycle it samples the differential input on 1 pF per side, subtracts a ±0.6 V reference chosen by the modulator bit, and moves the difference onto 2 pF per side (gain Cs/Ci = 0.5).

The transfer is built so that its error is linear. The input and reference switches are complementary LVT transfer gates whose n and p channel charges balance at the 0.9 V input common mode. The switches on the OTA side of the sampling capacitors are NMOS and open on advanced phases, so every left-plate gate opens into a floating capacitor. Both halves are identical, so even-order injection lands as common mode and the linear part becomes gain and offset. The error is measured by charge conservation: the charge on every capacitor at each summing node is summed cycle by cycle and compared with an ideal transfer.

## Block diagram

```
 vinp, vinn ──┐                  vcmi           vcmo, vbcm
 vrefp, vrefn ┤   ┌──────────────────────┐   ┌──────┐
              └──►│ network               │◄──┤ cmfb │◄── p1, p2, rsti
                  │ LVT gates in and ref, │   └──┬───┘
 phases ─────────►│ NMOS cm and sum,      │      │ vcmfb
                  │ Cs 2 x 0.5 pF,        │   ┌──▼─────────────┐
                  │ Ci 4 x 0.5 pF, reset  │◄──┤ ota            ├──► voutp, voutn
                  └──────────────────────┘   │ folded cascode, │    (0.5 pF each)
 clk, d, rst ──► clocks ──► phases           │ LVT PMOS pair   │
                 (NAND generator, φ1         └──────▲──────────┘
                 latches, drivers)                  │ vbp vbpc vbnc vbn
 ibias 10 uA ──► bias (wide-swing, CMFB replica) ───┘ and vbcm
 ankercharge_integrator = network + cmfb + ota, drawn as one cell
 clk, rst_n, en, d ──► ankercharge_ctrl ──► rst to the clocks block, ready, overload
 ankercharge = ankercharge_core (bias, integrator, clocks) + ankercharge_ctrl
```

ankercharge_core (circuits/ankercharge_core.spice) holds the bias, the integrator core and the clocks as instances. The integrator core, ankercharge_integrator (circuits/integrator.spice), holds the OTA, the CMFB and the network, and is drawn and extracted as one cell. ankercharge (circuits/ankercharge.spice) adds the controller, ankercharge_ctrl (rtl/ankercharge_ctrl.sv), which sequences reset and enable and flags overload. Its cell netlist is synthesized from the RTL by `make ctrl` and is never committed.

| Block | File | Function |
|---|---|---|
| ankercharge_bias | circuits/bias.spice, layout/bias.py | wide-swing cascode bias from 10 uA, and vbcm from a one-tenth replica of an OTA half |
| ankercharge_ota | circuits/ota.spice | folded cascode with a pfet_01v8_lvt input pair, CMFB on part of the folding sinks |
| ankercharge_cmfb | circuits/cmfb.spice | switched-capacitor CMFB (Cc 0.1 pF, Cr 50 fF per output) and a reset switch to vbcm |
| ankercharge_network | circuits/network.spice | transfer gates, NMOS right-plate switches, Cs and Ci in 0.5 pF cap_mim_m3_1 units, reset switches |
| ankercharge_integrator | circuits/integrator.spice, layout/integrator.py | the OTA, CMFB and network wired as one cell |
| ankercharge_clocks | circuits/clocks.spice, layout/clocks.py | cross-coupled NAND phase generator, φ1-transparent latches for d and rst, reference gating, drivers |
| ankercharge_core | circuits/ankercharge_core.spice, layout/core.py | bias, integrator core and clocks, instances in the schematic, drawn as one cell |
| ankercharge_ctrl | rtl/ankercharge_ctrl.sv | reset and enable sequence and overload flag, synthesizable SystemVerilog; build/ctrl/ankercharge_ctrl.spice is its sky130_fd_sc_hd netlist |
| ankercharge | circuits/ankercharge.spice | ankercharge_core and ankercharge_ctrl on one supply, instances only |

The schematics of the drawn blocks hold devices only. Every device of the integrator drawn as more than one finger carries nf, so the schematic and the extraction use the same model bins. The estimated wire loads of every block are in benches/wire_loads.inc, which only the benches that simulate a block alone on its schematic instantiate (ota_dc, loop, noise, ron).

## Ports of ankercharge_core

| Port | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA into the pin |
| vinp, vinn | input | 0.9 V common mode, ±0.6 V differential |
| vrefp, vrefn | input | 1.2 V and 0.6 V |
| vcmi | input | 0.5 V, summing-node common mode |
| vcmo | input | 0.8 V, output common mode |
| clk | input | 5 MHz, high is sampling (φ1), low is transfer (φ2) |
| d | input | modulator bit, decided during φ1 and taken when φ1 falls |
| rst | input | integrator reset, active high |
| voutp, voutn | output | vcmo common mode, ±0.6 V differential |

d needs 3 ns of setup to the fall of clk at the pins. d and rst pass latches that are transparent only in φ1, so neither can change a switch during φ2.

The core's φ2 switches open a few nanoseconds after clk rises, so a next stage must connect its sampling capacitors to voutp and voutn only once the core's φ2 has ended. A 0.5 pF next stage that samples from the rise of clk fails the specification's charge-error limit.

While rst is high and the devices are nominal, reset switches hold the summing nodes at vcmi, the outputs at vcmo and the CMFB control node at its reference. The vcmo source must sink the current that the OTA drives through the output reset gates while rst is high. The clocks block keeps φ1 running and holds the whole φ2 family low (p2, p2a, p2p and p2n low, p2b, p2pb and p2nb high), so no transfer disturbs the held nodes and the integrator leaves reset at zero (0.13 to 0.18 mV over the four corners on the whole core extracted, in the clean-clone CI run of 2026-12-25). The latched reset changes only in φ1, so φ2 pulses are whole or absent. After the release the output common mode settles within 10 mV of vcmo by 1.0 us at tt and ff_hot and 3.5 us at ss_cold and ss_hot in the same run, because the reset switches inject common-mode charge when they open, which the CMFB removes over a few refreshes. That does not move the differential output.

Under mismatch at ss_cold the minimum-size CMFB reset switch, an NMOS that passes vbcm with only vdd on its gate, can fail to hold the CMFB control node after a power-up. The outputs then leave reset with their common mode well above vcmo, and the CMFB removes that error after the release.

## Controller

ankercharge replaces the core's rst with rst_n and en, and adds ready and overload. The controller runs on the IP's clock and vdd.

| Port | Direction | Function |
|---|---|---|
| clk | input | 5 MHz, high is φ1 |
| d | input | the modulator bit, which the controller samples on the falling edge of clk, as the core does |
| rst_n | input | reset, active low, asserted asynchronously |
| en | input | enable |
| ready | output | high once the hold after rst_n and en has ended |
| overload | output | high while the last 32 or more sampled bits are equal |

- rst_n low sets rst high and ready and overload low at once. Its release and en pass a two-stage synchronizer on the rising edge of clk, and both stages count within the hold, so rst falls and ready rises on the 8th rising edge after rst_n and en are both high (3.0 us in the startup bench).
- When en falls, rst rises on the third rising edge after it (two synchronizer stages and the ready register).
- overload rises when the 32nd equal bit in a row is sampled and falls at the first bit that differs. It is low while rst is high. It never resets the integrator, because a steady input near full scale gives long runs of equal bits and is valid.
- rst, ready and overload change only on the rising edge of clk (the start of φ1), so rst reaches the core's φ1 latch early in the phase.

`make ctrl` synthesizes the RTL with Yosys (tools/ctrl_synth.ys) on the typical sky130_fd_sc_hd Liberty, and python/ctrlspice.py writes build/ctrl/ankercharge_ctrl.spice with the kit's cell subcircuits in their own port order (VPWR and VPB on vdd, VGND and VNB on vss). The netlist has 54 cells, 15 of them flip-flops. model/ankercharge.sv is the view that chip simulations instantiate: the controller's RTL around ankercharge_model, with the ports of ankercharge. The flow in flow/ places and routes the controller on sky130hd with the stock OpenROAD flow.

## Layout

![Layout of ankercharge_core](doc/layout.png)

The picture is generated by the core's layout script (`make picture`) in the PDK's layer colours. The layout scripts draw from the PDK's layers with a few primitives of their own in layout/devices.py (a row of MOSFET fingers with its buses and taps, a MIM unit, a via stack, a met3 trunk), one script a block as in circuits/: layout/integrator.py, layout/bias.py and layout/clocks.py. layout/core.py places the three blocks and draws the wires between them by coordinates. `make gds` writes all four cells to build/gds/. The whole core is 139.2 um by 291.7 um (40,606 um2), within the 0.045 mm2 of the architecture's budget, of which the integrator is 110 um by 257 um.

- The integrator holds the twelve 0.5 pF units in one array of 5 by 6 units with a ring of dummies: a column of Cs units between two columns of Ci units, the p rows outside the n rows, so every group shares the array's centre and the halves mirror about both centre lines. Top plates face the summing nodes, bottom plates the driven nodes. The lines to the Cs bottom plates run only over Cs units and dummies, with a grounded line between them and the Cs top-plate lines.
- The OTA is drawn in rows: the tail split by the input pair (ABBA over BAAB, with dummies), the PMOS sources and cascodes, the NMOS cascodes and the sinks, each interdigitated in a palindrome with dummies at its ends. The summing-node lines run side by side between grounded lines from the array to the input pair, under a grounded met4 plate.
- The clocks block lies along the integrator's top edge, over the switch rows, with each driver above the column where its line enters the integrator. The lines leave it on met3 and reach their gates on met2 and met3. p2, p2b and rstib, which move sideways, cross a channel of three met2 tracks. Down the east side to the CMFB, a grounded line separates the φ1 lines (p1, p1b) from the φ2 lines, and rsti and rstib lie between p2 and p2b, so no line in reset is pulled toward its active level.
- The bias block lies west of the OTA with its bottom level with the OTA's. vbn, vbnc and vbpc enter the OTA's side on met2 at the heights of its buses, and vbp with one jog. vbcm runs under the OTA and up the east side to the CMFB, and vcmi runs up the gap to the switch rows, away from every clock line. The reference, the vbp mirror and the CMFB replica are drawn in rows with dummies at the row ends and with the L of the OTA devices they copy, but not as whole units of the OTA's fingers, because the schematic's widths are not multiples of them (listed in signoff/pending).
- Every port of the core, and each switch line, is labelled on metal in the core's top cell. The integrator alone also labels sump, sumn and vcmfb.

## Model

model/ankercharge_model.sv is the view of ankercharge_core for chip simulations in Icarus (`iverilog -g2012`). It has the core's ports, with the analog pins as real. It takes vid = vinp − vinn, vref = vrefp − vrefn and d when clk falls, updates the differential output v when clk rises, and drives voutp and voutn at vcmo ± v/2. rst holds v at 0.

    v[n+1] = clip( v[n] + k·(vid − s·vref) − r·v[n]/A(v[n]) − e(n) + vos ),  s = +1 when d is 1, else −1

| Parameter | Meaning | Source at each corner |
|---|---|---|
| K | transfer ratio, Cs/Ci with the summing-node loss and the extracted couplings | 12-transfer characterization transient of ankercharge_core, least squares after the finite-gain term |
| VOS | offset per transfer (V) | the same fit |
| R | Cs/Ci, the state's loss through finite gain | the netlist's MIM units |
| GAIN_DB_C0 to C6 | A(v) in dB as a polynomial in v, incremental OTA gain | .dc sweep of the OTA and CMFB in the hold state to ±1.04 V |
| CLIP_LOW, CLIP_HIGH | where A falls below 40 dB, or ±1 V | the same sweep |
| SLEW, TAU | slew rate (V/s) and time constant (s) of the part e(n) not settled when phase 2 ends | step response of two full-scale transfers with phase 2 lengthened to 400 ns |

model/ankercharge_model_defaults.svh holds the parameters that a chip simulation gets when it names no corner. It is generated by `make model` from the model bench at tt (bin/modelbench --defaults) and names that run in its first lines. A simulation at another corner overrides the parameters, as the model bench does with the figures it prints.

## Views

| View | Status |
|---|---|
| Schematic | every block in circuits/, devices with junction areas, drawn fingers as nf |
| Layout | ankercharge_core drawn whole (bias, integrator, clocks and the wires between them), one script a block in layout/ |
| DRC | KLayout and Magic full rules, zero errors, on each drawn block and on the core (signoff/ankercharge_bias.toml, ankercharge_clocks.toml, ankercharge_integrator.toml, ankercharge_core.toml) |
| LVS | match on each drawn block and on the core (Magic and Netgen through signoff); a flipped Ci unit in the integrator and the p2 and p2b lines crossed in the core are planted faults that LVS refuses |
| Extraction | capacitance only for the benches: `make pex` extracts each drawn block and the whole core and merges Magic's parallel fingers (python/pexmerge.py: the core's 402 transistors into 159, the integrator's 223 into 49, the bias block's 34 into 18, the clocks block's 145 into 92) into build/extracted/CELL.merged.spice. The models configuration names the core's as the core's extracted netlist, so every bench that instantiates the core runs the whole core extracted, and the configurations of the integrator, the bias and the clocks each simulate their own; the pex_merge bench holds the core's to Magic's netlist at tt. The core's own configuration extracts with wire resistance (parasitics = "rc") and simulates Magic's rc netlist as it stands, reading the clock margins at the switch gates at the ends of the lines |
| Model | model/ankercharge_model.sv, real-number SystemVerilog of ankercharge_core (see Model); its parameters come from block runs at each corner in the model bench, and its defaults from `make model` at tt |
| Chip-simulation view | model/ankercharge.sv, the controller's RTL around ankercharge_model, with the ports of ankercharge |
| Controller RTL | rtl/ankercharge_ctrl.sv, judged by ctrl_sim (self-checking bench around the model, and the reset test on the RTL and on the gate netlist) |
| Controller cells | build/ctrl/ankercharge_ctrl.spice from `make ctrl`, 54 sky130_fd_sc_hd cells, simulated in ngspice by the startup bench |
| Controller layout | the stock OpenROAD flow on sky130hd (ctrl_flow), routed in build/flow and never committed; timed at the slow and fast Liberty corners with a 5 % derate |
| Whole IP in transistors | circuits/ankercharge.spice, the extracted core with the controller's cells, in the startup bench at every corner |
| Datasheet | doc/datasheet.rst with its curves in doc/datasheet/, made by `make datasheet` from the records of a sign-off run |

## Results

The tables were printed by tools/results_table.py from the `signoff run signoff/ankercharge.toml` of the clean-clone CI run of 2026-12-26 on 8 cores (the same values as the run of 2026-12-25, line for line), with the whole core drawn and extracted, which ended in SIGNOFF PASS, as did the configurations of the drawn blocks and of the core. The noise row is a stretch row, so its miss gates nothing, and it stays listed in signoff/pending. The View column says where each figure comes from. "extracted" figures come from benches that instantiate the core, which ran Magic's extraction of the whole core (bias, integrator, clocks and the wires between them, capacitance only, parallel fingers merged by `make pex`), or, for the phase margins, from the loop bench on the extracted integrator cell with the bias on its schematic. "schematic" figures come from single-block benches with estimated wire loads. "extracted, controller as kit cells" comes from the startup bench, which runs ankercharge with the extracted core and the controller's sky130_fd_sc_hd netlist. "model against extracted" is the model bench's comparison of the model, with its parameters from that corner's block runs, against the replayed transient of the extracted core, and "model" is a figure of the model alone. The controller's rows come from its Icarus benches on the RTL with the model (and the reset test also on the gate netlist) and from the routed controller, and are judged once, at tt. The whole IP's supply current is the startup bench's mean vdd current over its last 2 us with ready high, beside the locked supply row of the transfer bench, which measures the core alone. signoff's own table marks every row of the models configuration "on the schematic", because each of those benches also runs a cell that has no layout here: the kit inverters of the bench fixture (sky130_fd_sc_hd__inv_2), the controller's cells in the startup bench, and the bias, OTA and CMFB schematics of the model bench's gain curve. signoff marks a row as extracted only while every cell that its bench runs is extracted. The run's netlists folder holds the extracted core that the benches used.

| Figure | Unit | View | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Charge error after fit | % FS | extracted | 0.0103 | 0.0131 | 0.0148 | 0.0121 |
| Gain error against Cs/Ci | % | extracted | 0.042 | 0.027 | 0.030 | 0.052 |
| Settling to 0.05 % | ns | extracted | 52.4 | 62.3 | 68.9 | 48.4 |
| OTA gain over +-0.6 V | dB | schematic | 66.5 | 67.4 | 62.8 | 64.4 |
| Differential phase margin | deg | extracted | 76.3 | 76.9 | 77.7 | 75.7 |
| CMFB phase margin | deg | extracted | 87.7 | 82.9 | 86.2 | 88.7 |
| Start-up to 10 mV | us | extracted, controller as kit cells | 1.00 | 3.50 | 3.50 | 0.90 |
| Output left by reset | mV | extracted, controller as kit cells | 0.18 | 0.18 | 0.13 | 0.16 |
| Supply current | uA | extracted | 340 |  |  |  |
| Supply current of the whole IP, with the controller | uA | extracted, controller as kit cells | 341 | 331 | 334 | 352 |
| Input noise estimate (stretch) | uVrms | schematic |  |  | 192 | 221 |
| Largest differential output | V | extracted | 0.549 | 0.549 | 0.549 | 0.549 |
| Input gate Ron, 0.6 to 1.2 V | kohm | schematic | 0.78 | 1.84 | 1.34 | 0.42 |
| Reference gate Ron | kohm | schematic | 0.25 | 0.28 | 0.31 | 0.14 |
| Output reset gate Ron | kohm | schematic | 0.99 | 4.59 | 3.10 | 0.60 |
| Clock non-overlap | ns | extracted | 2.39 | 3.56 | 3.59 | 1.88 |
| Clock advance | ns | extracted | 1.32 | 1.91 | 1.97 | 1.00 |
| Slowest gate edge | ns | extracted | 0.55 | 0.75 | 0.79 | 0.47 |
| Bit errors on the reference lines |  | extracted | 0 | 0 | 0 | 0 |
| Model step error, replayed tone | % FS | model against extracted | 0.0071 | 0.0041 | 0.0038 | 0.0090 |
| Largest output, replayed tone | V | extracted | 0.361 | 0.361 | 0.361 | 0.360 |
| SFDR of the modulator (stretch) | dB | model | 80.6 | 81.3 | 81.9 | 83.0 |
| Controller bench failures |  | RTL and model | 0 |  |  |  |
| Unknown outputs after reset |  | RTL and gate-level | 0 |  |  |  |
| Controller setup slack, slow and fast | ns | routed | 58.33 |  |  |  |
| Controller hold slack, slow and fast | ns | routed | 0.162 |  |  |  |
| Controller DRC and antenna violations |  | routed | 0 |  |  |  |

| Model parameter | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| k, transfer ratio |  | 0.49961 | 0.49968 | 0.49964 | 0.49954 |
| vos, offset per transfer | mV | 0.010 | 0.002 | 0.002 | 0.015 |
| A(0), OTA gain at the centre | dB | 69.2 | 69.7 | 68.7 | 68.0 |
| Clip, negative | V | -1.000 | -1.000 | -0.931 | -1.000 |
| Clip, positive | V | 1.000 | 1.000 | 0.931 | 1.000 |
| Slew rate | V/us | 62.1 | 49.0 | 49.7 | 73.7 |
| Settling time constant | ns | 4.84 | 5.48 | 6.36 | 4.64 |
| Characterization fit residual | mV | 0.065 | 0.040 | 0.039 | 0.076 |

The model parameters come from the model bench at each corner: the gain curve from a .dc sweep of the OTA and CMFB schematics, k and vos from the characterization transient of the extracted core, and the slew rate and time constant from its step response. The ss_hot clip lies at ±0.931 V, where the gain falls below 40 dB; the other corners keep 40 dB to the end of the sweep. R is 0.5 at every corner.

The same run gave these mismatch figures (20 fixed-seed samples, 32 cycles, ss_cold, the whole core extracted and merged with m and mult on each merged device): worst charge error 0.0080 % of full scale, and untrimmed output offset from −2.30 to +2.02 mV per transfer, with a standard deviation of 1.28 mV. Each sample starts from an operating point in reset. After a power-up the first transfers err more, still within the specification's limit. The offsets spread wider than in the run before the bias and clocks were drawn (−1.34 to +1.78 mV, 0.92 mV). The merged netlist now holds every device of the core, in another order, so each sample's draws differ. A run of 60 samples of the same bench on the same netlist (`signoff sim` of the transfer bench at ss_cold, 32 cycles, made on 2026-12-26 outside CI) read a standard deviation of 1.04 mV over all 60 (range unchanged, worst charge error 0.0088 %), and 0.90 and 0.96 mV over samples 21 to 40 and 41 to 60. Sets of 20 draws on one netlist thus spread from 0.90 to 1.28 mV, and the earlier 0.92 mV lies within that, so the wider spread of the first 20 samples gives no sign of a change made by the drawn blocks. The pex_merge bench at tt read 1.46e-4 % of the 0.6 V step between the output increments on Magic's netlist of the core (402 transistors) and on the merged one (159). The noise bench's known-answer case (a resistor on 1 pF at 85 C) read 0.54 % from kT/C. The planted faults of every configuration were caught: p1a_on_late_tap read an advance of 0.162 ns, p1_taps_swapped a model step error of 0.283 %, d_latch_inverted and hold_never_ends voided their runs, overload_raises_rst failed 276 checks of the controller bench, and LVS refused flipped_ci_unit and p2_lines_crossed.

The drawn blocks' own configurations, in the same run. The bias and clocks blocks are simulated on their own merged extractions (`make pex`); against Magic's separate fingers in the run of 2026-12-25 the bias row read the same to six digits and the clocks rows moved by at most 7 ps (the ss_cold edge, 0.533 to 0.539 ns).

| Configuration | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| ankercharge_integrator | differential phase margin (deg) | 76.3 | 76.9 | 75.7 | ≥ 60 |
| ankercharge_bias | worst mirror error (%) | 1.72 | 1.70 | 1.68 | ≤ 5 |
| ankercharge_clocks | non-overlap (ns) | 2.32 | 3.41 | 1.83 | ≥ 1 |
| ankercharge_clocks | advance (ns) | 1.24 | 1.84 | 0.93 | ≥ 0.5 |
| ankercharge_clocks | slowest edge (ns) | 0.34 | 0.54 | 0.32 | ≤ 1 |
| ankercharge_clocks | bit errors | 0 | 0 | 0 | 0 |
| ankercharge_clocks | supply current (uA) | 6.9 | | | ≤ 60 |
| ankercharge_core | non-overlap at the gate ends, rc netlist (ns) | 2.48 | 3.64 | 1.94 | ≥ 1 |
| ankercharge_core | advance at the gate ends, rc netlist (ns) | 1.41 | 2.01 | 1.06 | ≥ 0.5 |

The clock-end bench read 53 gate ends on the twelve lines, and at every corner each margin at the gate ends was within 5 ps of the same margin at the drivers. Each line's wire delay from its driver to its farthest gate end was at most 7 ps, and `make line-rc` on the tt run's rc netlist gives at most 10 ps for the metal R times the line's wire capacitance (rsti, 116 Ω and 86 fF); the gate ends' own contact and poly pieces add 0.4 to 0.9 kΩ each, which load only their own gate.

Limits are the specification's, in signoff/ankercharge.limits.toml. The noise row is a stretch row and stays above its 180 uVrms after three recorded attempts. The sweeps run by `make corners`, `make mc`, `make crossings`, `make timing` and `make model` keep their logs and tables in results/. All five were rerun on 2026-12-26 with the whole core drawn, extracted and merged: every row was met at every locked corner and every crossing except the noise stretch row (220.8 uVrms at ff_hot, as listed), and results/README.md gives the crossings and their least margins.

## Use

Two commands set up and check a fresh machine:

```
make typ     # the whole integrator at 1.8 V, 27 C, 5 MHz, for 100 cycles, with its core drawn and extracted
make test    # the tests of the measurement, netlist and datasheet code, with both loop benches at tt
```

The tools are those of the machine: ngspice, Magic, Netgen, KLayout with its Python module, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, OpenROAD with the stock flow under $FLOW_HOME, Python 3 with numpy, GNU make, patch, the SKY130 PDK under $PDK_ROOT, and `signoff`, which is required. `make datasheet` installs matplotlib from the Python package registry into build/pylib when it is missing. `signoff run signoff/ankercharge.toml` runs every bench at every corner on the extracted core and judges each figure against the specification, and `signoff run` on signoff/ankercharge_integrator.toml, ankercharge_bias.toml, ankercharge_clocks.toml and ankercharge_core.toml judges each drawn block and the whole core alone (DRC, LVS, extraction and the block's own rows). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) runs the tests, draws the blocks and the core, extracts the drawn blocks and the core and merges their fingers (`make pex`), synthesizes the controller's cell netlist, runs `signoff run` on each configuration, makes the datasheet again from that run's records, and prints the pending list, the wall and CPU time of each configuration, and the wall and CPU time of the whole run.

| Target | What it runs |
|---|---|
| make typ | draws and extracts the whole core, then the transfer bench at tt on its merged extraction |
| make test | tests of the charge-sum, loop-gain, model-fit, comparison, spectrum, controller-bench, flow-report, netlist, finger-merge, pex_merge, clock-end and datasheet code, with both loop benches at tt |
| make gds | draws build/gds/ankercharge_integrator.gds, ankercharge_bias.gds, ankercharge_clocks.gds and ankercharge_core.gds (never committed) |
| make pex | extracts each drawn block (integrator, bias, clocks) and the whole core with Magic (build/extracted/CELL.spice) and merges their parallel fingers into CELL.merged.spice beside them (none committed) |
| make layout | draws every block and the core, extracts them and re-simulates the transfer bench at tt on the core's merged extraction |
| make picture | renders doc/layout.png, the whole core, from its layout script |
| make line-rc | the wire resistance and capacitance of each clock line in the core's rc netlist, from the last `signoff run` of signoff/ankercharge_core.toml (tools/line_rc.py) |
| make coupling | the coupling capacitance from each clock line to the summing nodes, vcmfb, the Cs left plates and the bias lines in Magic's netlist of the core (tools/clock_coupling.py) |
| make corners | every bench at tt, ss_cold, ss_hot and ff_hot, logs and tables in results/corners |
| make mc | transfer, 20 mismatch samples of 32 cycles at ss_cold, in results/mc |
| make crossings | the blocks' shortest benches at the crossings of the specification's ranges, in results/crossings |
| make timing | CPU time of one transfer run at ss_cold, extracted and on the schematic, in results/timing |
| make model | the model bench at tt (log in results/model), then model/ankercharge_model_defaults.svh from its parameters |
| make stimulus | rewrites tests/cases/transfer_stimulus.inc from its script |
| make ctrl | synthesizes the controller and writes build/ctrl/ankercharge_ctrl.spice and its gate netlist (never committed) |
| make datasheet | doc/datasheet.rst and its curves from the records of a sign-off run (RUN, default build/signoff/ankercharge/spec, and RUN_LABEL) |
| make signoff | `signoff run` on every configuration |

## Benches

| Bench | Figures | Set-up |
|---|---|---|
| transfer | charge_error_pct, gain_error_pct, offset_mv, supply_ua, out_peak_v | ankercharge_core for `.param cycles` cycles, input staircase across ±0.6 V, bit decided by the bench from the output during φ1; bin/chargesum sums the charges |
| settle | time_ns | two full-scale transfers with the transfer phase lengthened to 400 ns, void unless each step is 0.6 V within 1 % |
| ota_dc | gain_db, gain_full_db | OTA, CMFB, bias and clocks with the clock running, output stepped from −1 V to +1 V by a bench servo; gain_db over ±0.6 V, gain_full_db over the whole staircase |
| loop | pm_diff_deg, pm_cm_deg | command bench (bin/loopgain): double injection at the input-pair gates and the controlled sinks' gates of a copy of the integrator netlist, in both switch states |
| loop_outputs | pm_diff_deg, pm_cm_deg | the same loops broken at the OTA outputs and the CMFB control node on the schematic; `make test` holds both break places within 1 degree of each other |
| startup | settle_us, supply_ua, reset_residue_mv | ankercharge (extracted core and the controller's cells) after a 1 us supply ramp, rst_n and en released at 1.5 us; void unless rst falls and ready rises within 10 ns of the 8th rising clock edge and the first transfer moves the output by its own step within 1 %; supply_ua is the whole IP's mean vdd current over the last 2 us; reset_residue_mv is the differential output 1 ns before the end of the φ1 in which reset is released |
| noise | input_uvrms, kt_c_error_pct | .noise of the differential voltage across Cs in the transfer and sampling states, the sampling part never below 2kT/Cs, added in power, with a resistor on 1 pF at 85 C as its known answer; an estimate |
| clocks | nonoverlap_ns, advance_ns, edge_ns, bit_errors, d_setup_ns | ankercharge_core extracted, read on its switch lines: two cycles in reset, four with d changing 0.5 ns after clk rises and four with d changing at most 3 ns before clk falls at the pins (d_setup_ns, the longest measured); bit_errors counts every φ2 whose reference lines miss the bit or glitch, and every φ2 line that moves in reset |
| pex_merge | step_diff_pct, magic_transistors, merged_transistors | command bench at tt (bin/pexbench): the transfer deck for 32 cycles on Magic's netlist of the core and on the merged one, side by side; the worst difference of the per-transfer output increments in % of the 0.6 V step; fails unless every merged device has mult equal to its m and each group's w·m equals Magic's total width, void unless both runs reach 90 % of full scale in both signs |
| ron | input_kohm, ref_kohm, reset_kohm | gate resistances, input gates swept over 0.6 to 1.2 V |
| model | step_error_pct, out_peak_v, sfdr_db, the model's parameters | command bench (bin/modelbench), see below |
| ctrl_sim | failures, unknown_outputs | command bench with no corners (bin/ctrlsim): benches/ctrl_tb.sv runs model/ankercharge.sv in the feed-forward loop through power-up, en dropped and raised, rst_n between edges, a −6 dBFS tone for 2,000 cycles, 100 cycles beyond full scale and its recovery, and en dropped during overload; benches/ctrl_reset_tb.sv checks rst, ready and overload for X or Z after every clock edge from the assertion of rst_n, on the RTL and on the gate netlist with the kit's cell models |
| ctrl_flow | setup_slack_ns, hold_slack_ns, violations | command bench with no corners (bin/ctrlflow): the stock OpenROAD flow on sky130hd from flow/config.mk and flow/constraint.sdc (200 ns clock, derate 0.95 early and 1.05 late), then the final database timed with the slow and with the fast Liberty alone; violations is the detailed router's DRC count plus the antenna count |

The model bench starts four ngspice runs together, one thread each: the gain curve (.dc of the OTA and CMFB in the hold state, a bench-only servo holding the common mode), a characterization transient of ankercharge_core (12 transfers that keep the output within ±0.3 V), a step response, and the compared transient, ankercharge_core for 100 transfers with vid = 0.54 V·sin(2πn/100) held through each cycle and the bits of the ideal feed-forward loop (quantizer on u + 2·x1 + x2, x1 += 0.5(u − v), x2 += 0.5·x1) replayed from a file that the bench writes. The parameters come from the first three runs only. Icarus then runs the model from its own reset on the same inputs, bits and release (benches/model_replay_tb.sv), and python/modelcompare.py takes the worst difference of the per-transfer output increments over transfers 3 to 100, in % of the 0.6 V full step. The clocks block holds φ2 off in reset, and the two reset cycles also take vid = vref with d = 1, so a transfer there would carry no charge either. The comparison is void unless the transistor output stays within 10 mV of zero up to the release, the first transfer after it moves the output by at least half its ideal step, and the increments reach beyond ±0.48 V. sfdr_db is a model figure: Icarus runs the same loop around the model with this corner's parameters for 65,536 cycles with a −6 dBFS tone on bin 73 (benches/model_sfdr_tb.sv), and python/spectrum.py takes the tone's power over the largest spur up to fs/256 in a Blackman-Harris spectrum.

The transfer, settle, clocks and model benches instantiate ankercharge_core and the startup bench ankercharge, so they run the whole core extracted with its parallel fingers merged. The loop bench runs the extracted integrator cell with the bias on its schematic. pex_merge runs the transfer deck on Magic's netlist and on the merged one. ota_dc, loop_outputs, noise and ron simulate single blocks on their schematics, with the estimated wire loads.

Each drawn block also has its own configuration of kind analog, with DRC, LVS, extraction and rows on that block alone at tt, ss_cold and ff_hot:

| Configuration | Bench | Rows |
|---|---|---|
| ankercharge_integrator | loop (bin/loopgain) on the extracted cell | differential phase margin ≥ 60 degrees |
| ankercharge_bias | bias: the extracted block with 10 uA into vbn and one OTA finger on each line (an 18 um sink under its cascode with its drain at 0.5 V, a 12.5 um source under its cascode at 1.1 V, and one OTA half's fold node balanced against vbcm), against the ratios of the schematic; the vbp finger is compared with a bench copy of the reference's uncascoded pull-down, whose current the PMOS reference carries | mirror_error ≤ 5 % |
| ankercharge_clocks | clocks_alone: the extracted block with each line loaded by the gate capacitance that it drives in the schematics of the network and the CMFB, measured by charge at tt; the stimulus and measures of the clocks bench | non-overlap ≥ 1 ns, advance ≥ 0.5 ns, edges ≤ 1 ns, bit errors 0, and the block's supply current ≤ 60 uA at tt |
| ankercharge_core | clock_ends (bin/clockends) on Magic's rc netlist of the whole core: a cycle in reset and one after it, each line read at every switch gate that Magic gives a node of its own (53 gate ends) and at its driver | non-overlap ≥ 1 ns and advance ≥ 0.5 ns at the gate ends |

Every transient bench (transfer, settle, ota_dc, startup, clocks) starts in reset with clk high from an operating point that must converge. The loop and noise benches hold the switch gate lines in the state they measure and solve its operating point directly, and ron solves DC points. In every bench a failed operating point stops the run with an error instead of falling back to a transient start.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and each must fail what it names.

| Fault | Slip | Caught by |
|---|---|---|
| p1a_on_late_tap | the p1a driver takes the late phase-1 tap, in the schematic and in the layout script | clocks bench at tt on the copy's own extraction, clock_advance missed |
| p1_taps_swapped | the p1a and p1 drivers take each other's tap, so bottom-plate sampling is lost, in the schematic and in the layout script | model bench at tt on the copy's own extraction, model_agreement missed |
| d_latch_inverted | the d latch passes d instead of its inverse, so the bit is inverted, in the schematic and in the layout script | settle bench at tt on the copy's own extraction, void run (no time_ns) |
| p2_lines_crossed | the core's channel joins the p2 driver to the p2b gate line and the p2b driver to the p2 line | LVS of signoff/ankercharge_core.toml |
| flipped_ci_unit | one Ci unit drawn with its bottom plate on a summing node | LVS of signoff/ankercharge_integrator.toml |
| overload_raises_rst | the controller's rst also follows overload, so a steady input near full scale resets the integrator | logic_bench row, ctrl_sim |
| hold_never_ends | the hold counter is compared with the whole hold, which its three bits never reach, so rst never falls | startup bench at tt on the rebuilt cell netlist, void run (no settle_us) |

## Documents

- doc/datasheet.rst: the datasheet, generated by tools/datasheet.py from a sign-off run, with its curves in doc/datasheet/
- doc/design_review.rst: the findings of the design reviews and how each is covered
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/ci_budget.rst: measured run times behind the CI budget
- doc/layout.png: the whole core drawn, generated by its layout script
