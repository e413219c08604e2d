CI budget
=========

The CI budget is built from measured runs on the schematic, not from the hand
estimate in the plan. Every figure below comes from this machine (8 cores),
with one ngspice thread per run.

Longest single run
------------------

The whole-circuit transfer bench at ss_cold (1.62 V, 0 C), 100 cycles at
5 MHz, is the longest single simulation. ``make timing`` runs it alone and
keeps the log in ``results/timing/transfer_ss_cold.log``.

.. list-table::
   :header-rows: 1

   * - run
     - CPU time
     - wall time
   * - transfer, ss_cold, 100 cycles (``make timing``)
     - 96.5 s user, 0.4 s system
     - 1 min 36 s

Time per configuration
----------------------

There is one configuration, ``signoff/ankercharge.toml``. ``signoff run`` on it
was timed with ``/usr/bin/time -v`` on 2026-12-24 and ended SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - part
     - wall time on 8 cores
   * - spec rows (8 benches over their corners, 20 mismatch samples of 32 cycles)
     - 264 s
   * - planted fault (clock advance, clocks bench at every corner)
     - 38 s
   * - whole configuration
     - 5 min 2 s, 2098 CPU s (695 % of one core)

``.ci/run`` prints the time of each configuration as it goes, so a later run
can be compared with these figures. Its run on a clean clone with an empty
HOME (2026-12-24) printed 316 s for the configuration and took 5 min 19 s in
all, 2174 CPU s, including the package installation and the unit tests.

Two cores
---------

The load is 2098 CPU seconds, which spread over two cores gives about 18
minutes. The longest single run (96 s) is short next to that, so the work
divides almost evenly. With the package installation and the unit tests
(under a minute together) we expect CI to finish in about 20 minutes on 2
cores, well inside the 120 minutes allowed. The 2-core figure is an estimate
from the CPU time, because CI has not been run on a 2-core machine.

Room left
---------

The layout, extraction, model and controller rows are not built yet. The
extracted analog rows will be the next large cost, so one extracted transfer
run at ss_cold is to be timed before they join the configuration.
