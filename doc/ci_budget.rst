CI budget
=========

The CI budget is built from measured runs, not from the hand estimate in the plan. Every
figure below comes from this machine (8 cores), with one ngspice thread per run.

Longest single run
------------------

The whole-circuit transfer bench at ss_cold (1.62 V, 0 C), 100 cycles at 5 MHz, is the longest
single simulation. ``make timing`` runs it once on the extracted core and once on the
schematic, one after the other on an otherwise idle machine, and keeps both logs in
``results/timing``.

.. list-table::
   :header-rows: 1

   * - run (``make timing``, 2026-12-25)
     - CPU time
     - wall time
   * - transfer, ss_cold, 100 cycles, extracted core
     - 579 s user
     - 9 min 39 s
   * - transfer, ss_cold, 100 cycles, schematic
     - 229 s user
     - 3 min 49 s

The extracted run is 2.53 times slower than the schematic run, below the 2.7 that the plan
allows for CI to stay near 30 minutes on 8 cores. The extraction is capacitance only (2.7 pF of
wiring in all), so the slowdown comes from the larger matrix and the flat netlist of separate
fingers, not from extra nodes in the resistance network. The schematic run took 229 s here
against 96.5 s when the first cut was timed on 2026-12-24. The bench and the circuit barely
changed between the two (the schematic now models the OTA's fingers), so most of that
difference is the machine, and only the ratio above was measured in one sitting.

Time per configuration
----------------------

.. list-table::
   :header-rows: 1

   * - configuration (``signoff run``, 2026-12-25)
     - wall time on 8 cores
     - CPU time
   * - signoff/ankercharge.toml (every bench at four corners on the extracted core, 20 mismatch
       samples of 32 cycles, one planted fault)
     - 17 min 44 s
     - 7710 s
   * - signoff/ankercharge_integrator.toml (DRC, LVS, extraction, loop at three corners, one
       planted fault)
     - 14 s
     - 34 s

The mismatch row is the largest part of the load: 20 extracted transfer runs of 32 cycles are
worth about six 100-cycle runs. The four 100-cycle transfer runs and the startup bench (40
cycles from a supply ramp) follow. The planted fault in the models configuration reruns the
clocks bench at four corners and costs about a minute.

``.ci/run`` prints the time of each configuration as it goes, so a later run can be compared
with these figures. Its run on a clean clone with an empty HOME (2026-12-25) printed 878 s for
signoff/ankercharge.toml and 10 s for signoff/ankercharge_integrator.toml, and took 14 min
53 s in all, 6,515 CPU seconds, including the package installation, the unit tests and the
drawing of the core.

Two cores
---------

The load is 6,500 to 7,750 CPU seconds (the clean-clone CI run and the timed sign-off run), which spread over two cores gives 55 to 65 minutes. The
longest single run (about 10 minutes) is short next to that, so the work divides almost evenly.
With the package installation, the unit tests and the drawing of the core (under two minutes
together) we expect CI to finish in about 60 to 70 minutes on 2 cores, inside the 120 minutes
allowed. The 2-core figure is an estimate from the CPU time, because CI has not been run on a
2-core machine.

What would cut it
-----------------

If the extracted load grows, the extracted netlist could be simulated with the parallel fingers
of each transistor merged into one device with nf, which ngspice evaluates once. That eases no
row, but it has not been tried.
