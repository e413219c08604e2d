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
```

ankercharge_core (circuits/ankercharge_core.spice) holds the five blocks as instances. The controller that will drive rst and watch d for overload is not built yet.

| Block | File | Function |
|---|---|---|
| ankercharge_bias | circuits/bias.spice | wide-swing cascode bias from 10 uA, and vbcm from a one-tenth replica of an OTA half |
| ankercharge_ota | circuits/ota.spice | folded cascode with a pfet_01v8_lvt input pair, CMFB on part of the folding sinks |
| ankercharge_cmfb | circuits/cmfb.spice | switched-capacitor CMFB (Cc 0.1 pF, Cr 50 fF per output) and a reset switch to vbcm |
| ankercharge_network | circuits/network.spice | transfer gates, NMOS right-plate switches, Cs and Ci in 0.5 pF cap_mim_m3_1 units, reset switches |
| ankercharge_clocks | circuits/clocks.spice | cross-coupled NAND phase generator, φ1-transparent latches for d and rst, reference gating, drivers |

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

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads; nothing is drawn or extracted yet. The table was printed by tools/results_table.py from the `signoff run signoff/ankercharge.toml` made on 2026-12-24 on this design. That run ended in SIGNOFF OPEN, with every unmet row listed in signoff/pending, and its times are in doc/ci_budget.rst.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Charge error after fit | % FS | 0.0115 | 0.0119 | 0.0138 | 0.0130 |
| Gain error against Cs/Ci | % | 0.038 | 0.020 | 0.023 | 0.045 |
| Settling to 0.05 % | ns | 46.0 | 55.3 | 61.2 | 41.4 |
| OTA gain over ±0.6 V | dB | 66.9 | 67.8 | 63.2 | 65.0 |
| Differential phase margin | deg | 73.8 | 74.8 | 75.6 | 72.6 |
| CMFB phase margin | deg | 84.0 | 80.5 | 83.1 | 84.7 |
| Start-up to 10 mV | us | 1.00 | 3.40 | 1.20 | 4.30 |
| Supply current | uA | 329 |  |  |  |
| Input noise estimate (stretch) | uVrms |  |  | 599 | 672 |
| Largest differential output | V | 0.549 | 0.532 | 0.545 | 0.549 |
| Input gate Ron, 0.6 to 1.2 V | kohm | 0.77 | 1.78 | 1.32 | 0.42 |
| Reference gate Ron | kohm | 0.25 | 0.28 | 0.31 | 0.15 |
| Output reset gate Ron | kohm | 0.92 | 4.12 | 2.77 | 0.59 |
| Clock non-overlap | ns | 2.30 | 3.32 | 3.38 | 1.84 |
| Clock advance | ns | 1.27 | 1.78 | 1.86 | 1.04 |
| Slowest gate edge | ns | 0.46 | 0.63 | 0.67 | 0.41 |
| Bit errors on the reference lines |  | 0 | 0 | 0 | 0 |

The same run gave these mismatch figures (20 fixed-seed samples, 32 cycles, ss_cold, schematic): worst charge error 0.0123 % of full scale, and untrimmed output offset from −1.18 to +1.54 mV per transfer.

Limits are the specification's, in signoff/ankercharge.limits.toml. The noise row is a stretch row and is far from its 180 uVrms. The sfdr stretch row and the model, controller and layout rows are not measured yet. signoff/pending lists each of them with its reason. The sweeps run by `make corners`, `make mc`, `make crossings` and `make timing` keep their logs and tables in results/.

## Use

Two commands set up and check a fresh machine:

```
make typ     # the whole integrator at 1.8 V, 27 C, 5 MHz, for 100 cycles, with its figures
make test    # the charge-sum script's tests
```

The tools are those of the machine: ngspice, Python 3, GNU make, patch, the SKY130 PDK under $PDK_ROOT, and `signoff`, which is required. `signoff run signoff/ankercharge.toml` runs every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) runs the tests and `signoff run` on each configuration and prints the pending list and the time each configuration took.

| Target | What it runs |
|---|---|
| make typ | transfer bench at tt |
| make test | charge-sum tests |
| make corners | every bench at tt, ss_cold, ss_hot and ff_hot, logs and tables in results/corners |
| make mc | transfer, 20 mismatch samples of 32 cycles at ss_cold, in results/mc |
| make crossings | clocks bench at ff, 0 C, 1.98 V, in results/crossings |
| make timing | CPU time of one transfer run at ss_cold, in results/timing |
| make stimulus | rewrites tests/cases/transfer_stimulus.inc from its script |
| make signoff | `signoff run` on the configuration |

## Benches

| Bench | Figures | Set-up |
|---|---|---|
| transfer | charge_error_pct, gain_error_pct, offset_mv, supply_ua, out_peak_v | ankercharge_core for `.param cycles` cycles, input staircase across ±0.6 V, bit decided by the bench from the output during φ1; bin/chargesum sums the charges |
| settle | time_ns | two full-scale transfers with the transfer phase lengthened to 400 ns, void unless each step is 0.6 V within 1 % |
| ota_dc | gain_db, gain_full_db | OTA, CMFB, bias and clocks with the clock running, output stepped from −1 V to +1 V by a bench servo; gain_db over ±0.6 V, gain_full_db over the whole staircase |
| loop | pm_diff_deg, pm_cm_deg | loop gain in both switch states, for the differential loop and the CMFB loop |
| startup | settle_us | 1 us supply ramp, rst released at 3.1 us by the bench |
| noise | input_uvrms | .noise in the transfer state plus kT/C of sampling, an estimate |
| clocks | nonoverlap_ns, advance_ns, edge_ns, bit_errors, supply_ua | clocks with the network and CMFB as its load, d toggling just after clk rises |
| ron | input_kohm, ref_kohm, reset_kohm | gate resistances, input gates swept over 0.6 to 1.2 V |

Every transient bench (transfer, settle, ota_dc, startup, clocks) starts in reset with clk high from an operating point that must converge. The loop and noise benches hold the switch gate lines in the state they measure and solve its operating point directly, and ron solves DC points. In every bench a failed operating point stops the run with an error instead of falling back to a transient start.

## Documents

- doc/design_review.rst: the findings of the plan's design review and how each is covered
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/ci_budget.rst: measured run times behind the CI budget
