# Recorded sweeps

These files are generated. Each make target below wrote its folder with `signoff sim`, on the date given, with the whole core drawn and extracted (bias, integrator, clocks and the wires between them, capacitance only, parallel fingers merged by `make pex`) wherever a bench instantiates it, the loop bench on the extracted integrator cell, and the benches of one block on that block's schematic, and keeps failures as well as passes. Rerun the target to refresh them, and do not edit them by hand.

| Folder | Target | Date | Run |
|---|---|---|---|
| corners | make corners | 2026-12-26 | every bench at tt, ss_cold, ss_hot and ff_hot; a log and the table that signoff printed per bench |
| mc | make mc | 2026-12-26 | transfer at ss_cold, 32 cycles, 20 fixed-seed mismatch samples |
| crossings | make crossings | 2026-12-26 | startup, ota_dc, loop, ron and clocks at each crossing below; a log and the table that signoff printed per crossing |
| timing | make timing | 2026-12-26 | one 100-cycle transfer run at ss_cold under /usr/bin/time, extracted and on the schematic |
| model | make model | 2026-12-26 | the model bench at tt, whose parameters became model/ankercharge_model_defaults.svh |

## Crossings

The crossings are ss_cold and four combinations of the specification's ranges that the locked corners leave out. The four are defined in benches/crossings.toml, which includes the sign-off configuration and adds them as corners. That file is kept outside signoff/ because CI runs every configuration there.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold (locked) | ss | 1.62 V | 0 C | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | 0 C | low |
| ss_cold_cap_low | ss | 1.62 V | 0 C | low |
| ff_hot_cap_high | ff | 1.98 V | 85 C | high |

Each block is run with the shortest bench that shows it working and holds its rows: startup for the bias, ota_dc and loop for the OTA and CMFB, ron for the network and clocks for the clock block. The two passive crossings keep the supply and temperature of ss_cold and ff_hot and flip only the passives, so those locked corners are their reference. The target fails when `signoff sim` fails at any crossing, which it does when a row is missed or has no figure. The run of 2026-12-26 met every row at every crossing, as did the first run of 2026-12-25 on the integrator alone extracted, so no crossing is kept as a row of its own. The least clock margins are at ff_cold (non-overlap 1.68 ns and advance 0.91 ns, clocks bench on the extracted core), the lowest OTA gain at ff_hot_1v62 (62.1 dB, ota_dc on the OTA's schematic) and the slowest start-up at ss_cold_cap_low (3.60 us, startup bench on the whole IP with the extracted core).
