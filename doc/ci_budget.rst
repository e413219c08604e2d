CI budget
=========

The CI budget is built from measured runs, not from the hand estimate in the plan. Every
figure below comes from this machine (8 cores), with one ngspice thread per run. Machines of
this kind differ by about two times in speed, so run times are compared only as ratios
measured in one sitting, and the budget is set on the slower kind, where the models
configuration took 128 CPU minutes before the model bench existed.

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
allows for CI to stay near 30 minutes on 8 cores. The extraction is capacitance only, so the
slowdown comes from the larger matrix and the flat netlist of separate fingers, not from extra
nodes in a resistance network.

Clean-clone CI
--------------

``.ci/run`` prints the wall and CPU time of each configuration (``/usr/bin/time`` around
``signoff run``) and of the whole run (bash ``time``, which counts the script and every process
it waited for). The run below was made on a clean clone with an empty HOME, with the model
bench and its planted fault in place.

.. list-table::
   :header-rows: 1

   * - part (clean-clone ``.ci/run``, 2026-12-25)
     - wall time on 8 cores
     - CPU time
   * - signoff/ankercharge.toml (every bench at four corners on the extracted core, 20
       mismatch samples of 32 cycles, three planted faults)
     - 20 min 51 s
     - 7,245 s user, 34 s system
   * - signoff/ankercharge_integrator.toml (DRC, LVS, extraction, loop at three corners, one
       planted fault)
     - 9 s
     - 20 s user, 2 s system
   * - whole run, with the package installation, the unit tests and the drawing of the core
     - 21 min 6 s
     - 7,278 s user, 37 s system (122 min)

The model bench prints the CPU time of its own simulations (cpu_s, the ngspice and Icarus
processes it waited for):

.. list-table::
   :header-rows: 1

   * - model bench in the same run
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - cpu_s
     - 325 s
     - 322 s
     - 326 s
     - 332 s

The model bench takes 1,305 CPU seconds over the four corners, and its planted fault (the
model bench at tt on a clean copy and on the patched copy) 558 s (282 s and 276 s), so the
model adds 1,863 CPU seconds, a quarter of the run. That is 31 CPU minutes, under the 40 and
10 minutes that the plan allowed for the bench and its fault. The compared transient of 102
cycles is most of it, and the four simulations of a corner run at once, so the bench's wall
time is that of its compared transient (about 5 minutes a corner on this machine with the
other benches running). The faults check took 7 min 1 s of the models configuration's wall
time, most of it the two model runs of the model fault, one after the other.

A later clean-clone run of the final code, after the reset check of the comparison was set
back to its 10 mV band, took 19 min 17 s in all and 6,559 s user plus 31 s system. Its model
bench printed cpu_s of 279 to 287 s per corner, and every figure of the model bench was the
same as in the run above.

Two cores
---------

Without the model bench and its fault the models configuration took 5,382 CPU seconds
(90 minutes) here. The same configuration took 128 CPU minutes on the slowest machine of this
kind recorded so far and 65 on the fastest, so this machine ran at about 0.7 times the speed
of the fastest. Scaled by 128/90, the whole run would take about 174 CPU minutes on the
slowest, within the 200 that the plan allows, and about 87 minutes of simulation on 2 cores
plus the serial parts (package installation, tests and drawing, under two minutes), inside
the 120 minutes allowed. The 2-core figure is an estimate from the CPU time, because CI has
not been run on a 2-core machine. The longest chain on 2 cores is the transfer run at ss_cold
(about 10 minutes), which is short next to the total, so the work divides almost evenly.

What would cut it
-----------------

If the extracted load grows, the extracted netlist could be simulated with the parallel fingers
of each transistor merged into one device with nf, which ngspice evaluates once. That eases no
row, but it has not been tried. The model bench's compared transient is a whole-circuit run of
102 cycles at every corner and cannot be shortened without shortening the replayed tone.
