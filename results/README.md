# Recorded sweeps

These files are generated. Each make target below wrote its folder with `signoff sim` on the schematic, on 2026-12-24, and keeps failures as well as passes. Rerun the target to refresh them, and do not edit them by hand.

| Folder | Target | Run |
|---|---|---|
| corners | make corners | every bench at tt, ss_cold, ss_hot and ff_hot; a log and the table that signoff printed per bench |
| mc | make mc | transfer at ss_cold, 32 cycles, 20 fixed-seed mismatch samples |
| crossings | make crossings | clocks at ff, 0 C, 1.98 V |
| timing | make timing | one 100-cycle transfer run at ss_cold under /usr/bin/time |
