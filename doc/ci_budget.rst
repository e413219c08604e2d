CI budget
=========

The CI budget is built from measured runs, not from the hand estimate in the plan. Every
figure below comes from this machine (8 cores), with one ngspice thread per run. Machines of
this kind differ by about two times in speed, so run times are compared only as ratios
measured in one sitting, and the budget is set on the slower kind, where the models
configuration took 128 CPU minutes before the model bench existed.

With every drawn block merged
-----------------------------

The bias and clocks configurations now simulate their own merged extractions too (34
transistors of the bias block into 18, 145 of the clocks block into 92). Two clean-clone
``.ci/run`` runs with an empty HOME were made on 2026-12-26 on the commit that records the
offset trace, one after the other on an otherwise idle machine. Every configuration ended in
SIGNOFF PASS in both. The models, bias, clocks and integrator configurations gave the same
values.csv in both runs, and the models configuration's matched the run of 2026-12-25 line
for line. The core's clock_ends margins differed between the two runs by at most 0.2 ps.
The clones had no shared/ beside them, so signoff's lock check was not applicable there;
``signoff run --only lock`` on each of the five configurations in the work tree, with shared/
in place, passed.

.. list-table::
   :header-rows: 1

   * - clean-clone ``.ci/run``, 2026-12-26, empty HOME
     - wall time
     - CPU time
   * - 8 cores: signoff/ankercharge.toml
     - 15 min 3 s
     - 4,725 s user, 47 s system
   * - 8 cores: signoff/ankercharge_core.toml
     - 4 min 53 s
     - 827 s user, 3 s system
   * - 8 cores: the other three configurations
     - 19 s
     - 43 s user, 4 s system
   * - 8 cores: whole run
     - 20 min 44 s
     - 5,629 s user, 58 s system (95 CPU minutes)
   * - 2 cores (``taskset -c 0,1``): signoff/ankercharge.toml
     - 39 min 46 s
     - 4,502 s user, 38 s system
   * - 2 cores: signoff/ankercharge_core.toml
     - 7 min 53 s
     - 712 s user, 3 s system
   * - 2 cores: the other three configurations
     - 30 s
     - 43 s user, 4 s system
   * - 2 cores: whole run
     - 48 min 42 s
     - 5,285 s user, 50 s system (89 CPU minutes)

Both targets hold: at most 100 CPU minutes on 8 cores and at most 70 minutes on 2. The 8-core
figure lies within the spread of earlier runs of the same benches (86 to 94 CPU minutes, next
section), so the merge of two small blocks changed nothing measurable in the total; it leaves
5 CPU minutes of room on 8 cores. Scaled by 1.42, the 2-core run would take about 69 minutes
on the slowest machine recorded, within its 120 minutes.

A last clean-clone run on 8 cores, on the commit that takes the RC report's lines from the
clock-end bench and extracts every cell through one make function, was made with a read-only
copy of shared/ beside the clone, so signoff's lock check ran there and passed in every
configuration. Every configuration ended in SIGNOFF PASS in 20 min 4 s and 5,636 s user plus
57 s system (95 CPU minutes). Its values.csv matched the 8-core run above in every
configuration but the core's, whose clock_ends margins moved by at most 0.3 ps. That commit
changes no bench or circuit, so the 2-core run was not repeated on it.

With the whole core drawn
-------------------------

The targets stay at most 100 CPU minutes for a clean-clone ``.ci/run`` on 8 cores and at most
70 minutes on 2 cores. With the bias and clocks drawn, every bench that instantiates the core
simulates its merged extraction (402 transistors of Magic's into 159), and three analog
configurations join the integrator's. The first clean-clone run of this work took 102 CPU
minutes, with pex_merge failing early (design notes, Whole core drawn). The clocks bench on the
whole core took about 105 s a corner at its fixed 20 ps step and the clocks_alone bench 75 s,
so both now step with the edges. The runs below, from the commit that made that change on,
meet both targets.

.. list-table::
   :header-rows: 1

   * - clean-clone ``.ci/run``, 2026-12-25, empty HOME
     - wall time
     - CPU time
   * - 8 cores: signoff/ankercharge.toml
     - 14 min 11 s
     - 4,678 s user, 45 s system
   * - 8 cores: signoff/ankercharge_bias.toml
     - 4 s
     - 7 s user, 1 s system
   * - 8 cores: signoff/ankercharge_clocks.toml
     - 7 s
     - 21 s user, 1 s system
   * - 8 cores: signoff/ankercharge_core.toml
     - 5 min 0 s
     - 830 s user, 3 s system
   * - 8 cores: signoff/ankercharge_integrator.toml
     - 9 s
     - 18 s user, 2 s system
   * - 8 cores: whole run
     - 19 min 57 s
     - 5,587 s user, 55 s system (94 CPU minutes)
   * - 2 cores (``taskset -c 0,1``): signoff/ankercharge.toml
     - 39 min 9 s
     - 4,405 s user, 36 s system
   * - 2 cores: signoff/ankercharge_core.toml
     - 9 min 30 s
     - 862 s user, 3 s system
   * - 2 cores: the other three configurations
     - 31 s
     - 45 s user, 3 s system
   * - 2 cores: whole run
     - 49 min 34 s
     - 5,333 s user, 45 s system (90 CPU minutes)

Every configuration ended in SIGNOFF PASS in both runs, with every line of the models
configuration's values.csv alike. The 2-core run was made right after the 8-core one, on the
commit that only added the clock-coupling report and notes. Scaled by 1.42, it would take about
70 minutes on the slowest machine recorded, within its 120 minutes. Both targets are met. A
last clean-clone run on 8 cores, on the commit after the shared command-line and signoff-path
code of the layout scripts and command benches, ended in SIGNOFF PASS on every configuration
in 19 min 20 s and 5,322 s user plus 52 s system (90 CPU minutes). Its values.csv matched the
runs above line for line in every configuration but the core's, whose clock_ends margins moved
by at most 0.5 ps. The final clean-clone run on 8 cores, after the clock benches' shared
measurement include, passed every configuration in 18 min 11 s and 5,101 s user plus 51 s
system (86 CPU minutes), with the models configuration's values.csv unchanged. The
core's configuration is the new cost: its
clock_ends bench simulates Magic's rc netlist of the whole core, whose vdd and vss meshes hold
most of its 39,000 resistors, and it took cpu_s of 282, 261 and 260 s at tt, ss_cold and
ff_hot for one cycle in reset and one after it. The CPU time of each bench of the models
configuration in the 8-core run is below, timed as in the next section.

.. list-table::
   :header-rows: 1

   * - bench (8-core run)
     - runs
     - CPU time
   * - transfer, four corners of 100 cycles
     - 4
     - 681 s
   * - transfer, 20 mismatch samples of 32 cycles at ss_cold
     - 20
     - 1,116 s
   * - startup (the whole IP with the controller's cells)
     - 4
     - 964 s
   * - model (cpu_s of its four simulations and Icarus)
     - 4
     - 617 s
   * - ota_dc (clocked servo, schematic)
     - 4
     - 364 s
   * - pex_merge (Magic's netlist of the core 138 s, merged 56 s)
     - 1
     - 196 s
   * - ctrl_flow (cpu_s)
     - 1
     - 73 s
   * - settle
     - 4
     - 65 s
   * - clocks (ten cycles on the whole core, steps with the edges)
     - 4
     - 31 s
   * - loop, noise, ron, ctrl_sim
     - 14
     - 13 s
   * - faults check (five faults, the clock slips each with ``make pex`` and one bench at tt
       on a clean and a patched copy)
     - 9
     - 296 s wall

With the merged extraction
--------------------------

The targets are at most 100 CPU minutes for a clean-clone ``.ci/run`` on 8 cores and at most
70 minutes on 2 cores of this machine, which leaves room within the 120 minutes on 2 cores of
the slowest machine recorded (1.42 times slower). Since the benches simulate the integrator's
extraction with its parallel fingers merged (49 transistors instead of Magic's 223), the run
below meets both.

.. list-table::
   :header-rows: 1

   * - clean-clone ``.ci/run``, 2026-12-25, empty HOME
     - wall time
     - CPU time
   * - 8 cores: signoff/ankercharge.toml
     - 14 min 53 s
     - 4,914 s user, 42 s system
   * - 8 cores: signoff/ankercharge_integrator.toml
     - 13 s
     - 28 s user, 2 s system
   * - 8 cores: whole run
     - 15 min 33 s
     - 4,975 s user, 48 s system (84 CPU minutes)
   * - 2 cores (``taskset -c 0,1``): signoff/ankercharge.toml
     - 46 min 15 s
     - 5,286 s user, 37 s system
   * - 2 cores: signoff/ankercharge_integrator.toml
     - 11 s
     - 16 s user, 1 s system
   * - 2 cores: whole run
     - 46 min 48 s
     - 5,321 s user, 42 s system (89 CPU minutes)

Both runs ended in SIGNOFF PASS on both configurations with the same figures, every line of
values.csv alike. The 2-core run was made right after the 8-core one on the same commit. On 2
cores the spec check took 36 min 26 s and the faults check 9 min 49 s. Scaled by 1.42, the
2-core run would take about 66 minutes on the slowest machine recorded, within its 120 minutes,
and about 127 CPU minutes there. Two cores raise the CPU time of the same simulations a little,
because the model bench's four simulations share two cores (cpu_s of 152 to 165 s against 136
to 141 s on 8 cores).

A last clean-clone run on 8 cores, on the commit that runs every bench's ngspice through one
shared runner, ended in SIGNOFF PASS on both configurations with every line of values.csv
equal to the runs above, in 15 min 9 s and 4,823 s user plus 44 s system (81 CPU minutes).

The CPU time of each bench in the first 8-core run is below. signoff does not report CPU time per
run, so each ngspice run is timed from its own folder (the deck written to the last line of
its log). Each run has a core of its own, so that is close to its CPU time, but it also
counts the time a run waits on a loaded machine, and the rows add up to about 5,250 s against
the 5,023 s that the whole run measured. The model and pex_merge benches run several
simulations at once and print their own CPU time (cpu_s), which is used for them.

.. list-table::
   :header-rows: 1

   * - bench (8-core run)
     - runs
     - CPU time
   * - transfer, four corners of 100 cycles
     - 4
     - 662 s
   * - transfer, 20 mismatch samples of 32 cycles at ss_cold
     - 20
     - 1,151 s
   * - startup (the whole IP with the controller's cells)
     - 4
     - 784 s
   * - model (cpu_s of its four simulations and Icarus)
     - 4
     - 554 s
   * - ota_dc (clocked servo, schematic)
     - 4
     - 403 s
   * - clocks (ten cycles, schematic)
     - 4
     - 279 s
   * - pex_merge (Magic's netlist 113 s, merged 52 s)
     - 1
     - 165 s
   * - ctrl_flow (cpu_s)
     - 1
     - 76 s
   * - settle
     - 4
     - 55 s
   * - loop, noise, ron, ctrl_sim
     - 14
     - 13 s
   * - faults check: startup at tt on a clean and a patched copy (hold_never_ends)
     - 2
     - 311 s
   * - faults check: model at tt on a clean and a patched copy (p1_taps_swapped, cpu_s)
     - 2
     - 277 s
   * - faults check: clocks at four corners on the patched copy (p1a_on_late_tap)
     - 4
     - 487 s
   * - faults check: settle at tt on a clean and a patched copy (d_latch_inverted)
     - 2
     - 36 s

Against the last run on Magic's netlist (196 CPU minutes in a slow sitting, 156 in the one
before), the merge halved every run on the extracted core: the model bench printed cpu_s of
136 to 141 s per corner against 350 to 374 s, and the pex_merge bench itself ran Magic's
netlist in 113 s and the merged one in 52 s for the same 32 cycles. The startup bench, which
the controller's 54 cells bind, fell less, from about 290 s to about 196 s a corner. The
clocks bench grew from six to ten cycles for the setup case of d.

Longest single run
------------------

The whole-circuit transfer bench at ss_cold (1.62 V, 0 C), 100 cycles at 5 MHz, is the longest
single simulation. ``make timing`` runs it once on the extracted core and once on the
schematic, one after the other on an otherwise idle machine, and keeps both logs in
``results/timing``.

.. list-table::
   :header-rows: 1

   * - run (``make timing``, 2026-12-26)
     - CPU time
     - wall time
   * - transfer, ss_cold, 100 cycles, whole core extracted, fingers merged
     - 187 s user
     - 3 min 8 s
   * - transfer, ss_cold, 100 cycles, schematic
     - 153 s user
     - 2 min 33 s

With the whole core drawn and its fingers merged, the extracted run is 1.22 times slower than
the schematic run. The first recording (2026-12-25), on Magic's netlist of the integrator alone
with its separate fingers and the bias and clocks on their schematics, took 579 s against 229 s,
2.53 times slower. The extraction is capacitance only, so what remains of the slowdown comes
from the wire capacitances and the larger matrix, not from extra nodes in a resistance network.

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

With the controller
-------------------

The controller added the ctrl_sim and ctrl_flow benches, its logic fault, the startup bench on
ankercharge (the extracted core with the controller's 54 kit cells) at four corners, and the
planted hold fault, which runs that startup bench at tt on a clean and a patched copy. The
first clean-clone CI run with the controller (``.ci/run`` on 8 cores, empty HOME) ended in
SIGNOFF PASS on both configurations:

.. list-table::
   :header-rows: 1

   * - part (clean-clone ``.ci/run`` with the controller, 2026-12-25)
     - wall time on 8 cores
     - CPU time
   * - signoff/ankercharge.toml (as above, with the controller's benches and five planted
       faults)
     - 26 min 35 s
     - 9,261 s user, 52 s system
   * - signoff/ankercharge_integrator.toml
     - 10 s
     - 22 s user, 2 s system
   * - whole run, with the package installation, the unit tests, the drawing of the core, the
       controller's netlist and the datasheet
     - 27 min 5 s
     - 9,307 s user, 56 s system (156 min)

The same work costs more CPU time in this sitting than in the one above. The model bench
printed cpu_s of 350, 359, 353 and 374 s (tt, ss_cold, ss_hot, ff_hot) where the final run
above printed 279 to 287 s for the same simulations, so part of the rise from 110 to 156 CPU
minutes is the machine and its load, not new work. The new work, counted from the times of
the runs' own folders, is about 25 CPU minutes:

- the startup bench, about 290 s a corner against about 80 s before the controller's cells
  were in its netlist, so about 14 minutes more over four corners
- the hold fault, two startup runs at tt, about 10 minutes
- ctrl_flow, 81 s of CPU (cpu_s), and ctrl_sim with its logic fault, a few seconds each

An attempt to halve the startup bench's time with reltol 1e-3 failed at ff_hot (design notes,
Controller), so the bench stays at 1e-4.

Two cores
---------

Before the controller, the models configuration without the model bench and its fault took
5,382 CPU seconds (90 minutes) here. The same configuration took 128 CPU minutes on the
slowest machine of this kind recorded so far and 65 on the fastest, so this machine ran at
about 0.7 times the speed of the fastest, and the slowest takes about 128/90 = 1.42 times as
long.

The final clean-clone run of 2026-12-25, on the code with the controller, was made on two
cores of this machine (``taskset -c 0,1`` around ``.ci/run``, so signoff ran two simulations at
a time). It ended in SIGNOFF PASS on both configurations, with every figure equal to the
8-core run above.

.. list-table::
   :header-rows: 1

   * - part (clean-clone ``.ci/run`` on 2 cores, 2026-12-25)
     - wall time on 2 cores
     - CPU time
   * - signoff/ankercharge.toml, spec check
     - 73 min 33 s
     -
   * - signoff/ankercharge.toml, faults check
     - 18 min 48 s
     -
   * - signoff/ankercharge.toml, whole
     - 92 min 22 s
     - 10,644 s user, 54 s system
   * - signoff/ankercharge_integrator.toml
     - 18 s
     - 25 s user, 2 s system
   * - whole run
     - 93 min 7 s
     - 10,693 s user, 59 s system (179 min)

The run finishes within the 120 minutes on 2 cores of this machine. Scaled by 1.42 it would
take about 132 minutes on the slowest machine recorded, and its CPU time would be 222 CPU
minutes (from the 8-core run) to 254 (from the 2-core run) there, against the 120 minutes and
about 200 CPU minutes allowed. The budget is therefore missed on the slower kind of machine
by this estimate, and the miss stands in signoff/pending. Two cores raise the CPU time of the
same simulations (the model bench printed cpu_s of 379 to 460 s, where the 8-core run printed
350 to 374 s), because its four simulations share two cores.

The faults check ends with the hold fault, whose two startup runs at tt (clean and patched
copies) follow each other on one thread, about 12 minutes of the faults check on 2 cores
(read from the running processes).

A last clean-clone run on 8 cores, after the documents above were written, ended in SIGNOFF
PASS on both configurations with every figure equal to the two runs above. It took 34 min 41 s
and 11,704 s user plus 69 s system (196 CPU minutes), the models configuration 34 min 2 s and
11,644 s user. Its model bench printed cpu_s of 497, 488, 492 and 508 s (tt, ss_cold, ss_hot,
ff_hot), 1.4 times the first 8-core run's figures for the same simulations two hours earlier,
so the speed of this machine itself varied by that much within the day. The estimate for the
slowest machine rests on the ratio of one earlier sitting and carries that uncertainty.

Merging the fingers
-------------------

The extracted netlist made the transfer runs 2.5 times slower than the schematic, because
Magic extracts every finger as its own device. ``make pex`` now merges the parallel fingers
into one device each, with m and mult equal to the count (design notes, Merged extraction),
which is what the run at the top of this page measures. Attempts on the startup bench are in
the design notes (Controller): 30 cycles instead of 40 (kept), reltol 1e-3 (refused, because
the controller's count broke at ff_hot) and KLU (4 to 15 %, not kept).
