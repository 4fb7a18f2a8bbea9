Flow costs of the SKY130 block
==============================

1 Checks of bfd_osc
-------------------

The sign-off checks of ``bfd_osc`` (498 devices, 7,607 um2) were timed one by
one with ``/usr/bin/time`` around ``signoff run signoff/bfd_sky130.toml --only
CHECK`` on this machine (8 cores). Core time is user and system time of the
command and its children. The pex check extracts the layout with resistance
and capacitance (17,700 resistors and 847.6 fF of wiring) and matches it to
the schematic.

============ ========== ===========
Check        Wall (s)   Core (s)
============ ========== ===========
drc          5.3        7.9
lvs          1.9        2.7
pex          6.2        6.9
lef          0.8        1.5
============ ========== ===========

2 Simulation cost of the extracted pair
---------------------------------------

The cost per simulated ns of extracted ``bfd_osc`` was measured with
``python3 studies/flow_costs/pair_cost.py`` at tt, codes 0, on the netlist of
the sign-off's pex check and behind the source model, 40 ns a run, four runs
at a time. In the one-ring runs ring B's enable is held low.

======================= ====== ========== ============ ===========
Setting                 Rings  Step (ps)  Core s/ns    f_A (MHz)
======================= ====== ========== ============ ===========
Both rings, 50 ps       2      50         1.62         158.846
One ring, 50 ps         1      50         1.72         159.111
Both rings, 20 ps       2      20         3.20         159.114
One ring, 20 ps         1      20         3.14         159.352
======================= ====== ========== ============ ===========

A second run of the same script gave 1.57, 1.56, 3.02 and 3.16 core-s a ns,
so the figures hold to about 6 %. A stopped ring saves nothing, as on two ``bfd_ring`` instances, where the plan
measured 0.35 core-seconds a ns at 50 ps and 0.8 at 20 ps. The pair costs
about four times as much, because of its supply network rather than its
rings. The netlist holds 17,700 resistors against 3,334 of one ``bfd_ring``,
most of them on vss and the rings' vdd in the decoupling, its straps and its
taps. Two probes of variants of the layout, each extracted by ``signoff
extract`` and simulated for 40 ns at 50 ps beside two others, show the share.
Without the met2 straps between ring and decoupling the pair cost 1.04 core-s
a ns against 1.39 for the layout as built, and straps at every column cost
1.82. In an earlier drawing with spread contacts on the poly bars, halving the
decoupling rows cut the cost from 0.87 to 0.61.

The benches now simulate the reduced netlist of "Reduced netlist of bfd_osc"
(section 1), which keeps 5,421 of the 17,700 resistors. With one ring running
at 20 ps it cost 1.06 to 1.22 core-s a ns at the three corners against 2.53
to 2.74 for Magic's netlist in the same runs (that document, section 2), 2.25
to 2.43 times less, and the plan's 2.5 is not yet reached.

3 Benches of bfd_osc
--------------------

Each bench was timed at each corner with ``/usr/bin/time`` around ``signoff
sim signoff/bfd_sky130.toml BENCH --corner CORNER``, four at a time. Each run
includes its own extraction of about 7 core-seconds. The ring bench simulates
two transients of 45 ns at 50 ps, the startup bench one of 150 ns at 50 ps,
and the pex bench 45 ns of the extracted and the drawn pair in one run. The
stage-short fault runs the ring bench once more at every corner.

========== =========== =========== =========== ==================
Bench      tt (core s) ss_cold     ff_hot      Three corners
========== =========== =========== =========== ==================
ring       59.7        58.7        62.7        181.1
startup    103.3       84.0        103.2       290.5
pex        52.8        46.4        46.8        146.0
trim       1231.3      1603.8      1101.4      3936.5
pulling    813.8       1226.6      676.4       2716.8
cells      213.7       211.0       214.4       639.1
========== =========== =========== =========== ==================

The trim bench ("Trim bench of bfd_osc") was priced from its count of
readings before it was built, and measured after. Each corner runs a pilot of
40 ns at 50 ps with both rings, then one run a ring at 10 ps through the
fifteen windows of the short form. Its windows last the settling time, two
periods and a spare each, so a ring runs 284 ns at tt, 396 ns at ss_cold and
250 ns at ff_hot. At the 2.1 core-seconds a ns of one ring at 10 ps (twice
the 1.06 to 1.22 at 20 ps, "Trim bench of bfd_osc", section 4), with 65
core-seconds for the pilot and 7 for the extraction, that prices the bench
at 1,265, 1,735 and 1,121 core-seconds at tt, ss_cold and ff_hot, 69
core-minutes for three corners. The trim row of the table was measured
three corners at a time on an otherwise idle machine, on the tree of commit
16f3183, each run under its own copy of the configuration, and lies 2 to 8 %
below the price. The planted fault trim_unit_doubled runs the bench again at
every corner on the patched and re-extracted cell, which was not timed on
its own and is taken as the same again. The bench thus costs about 131
core-minutes a kit with its fault (66 for three corners, twice), against the
18 that the plan allots, and stands open as plan:budget:trim. No corner, code
or period was dropped to shorten it. The 10 ps step costs twice the 20 ps of
the plan (C10 of "Changes to the plan"), and the reduced netlist in use
costs twice the second reduction that the allotment assumes.

The time-step check of the trim bench, its short form at 5 ps against 10 ps,
is a make target outside CI (``make trim-timestep``). At tt its long runs
took 2,397 core-seconds and the largest step difference was 0.00123 %
points, within a tenth of the least step (0.002 % points); at ff_hot 2,110
core-seconds and 0.00080 % points ("Trim bench of bfd_osc", section 4, and
``doc/runs/trim_timestep_CORNER.txt``). The long form of all 64 codes
(``make trim-sweep``) is also outside CI; its costs are in section 5 of that
document.

The pulling bench ("Pulling bench of bfd_osc") was priced from its schedule
before it was built. A corner runs a pilot of 40 ns at 50 ps and one run at
20 ps that reads each ring alone for its start-up and seven periods and then
the pair for 1.15 predicted beats: about 540 ns at tt, 860 ns at ss_cold and
460 ns at ff_hot. At the 1.06 to 1.22 core-seconds a ns of the reduced pair at
20 ps that priced it at about 640, 1,100 and 560 core-seconds with the pilot,
38 core-minutes for three corners. Its row above is the wall time of
``signoff sim`` at each corner, one ngspice thread a run, measured with
``/usr/bin/time`` while seven to nine other ngspice runs shared the machine,
with the decks of commit 32268a2 (user time 812, 1,078 and 675 seconds). The
three corners thus cost about 45 core-minutes against the 12 that the plan
and the 10 that the issue of the bench allot, and the bench stands open as
plan:budget:pulling. No corner or reading was dropped to shorten it. The time-step check, the floor on separate
supplies and the full beat are make targets or studies outside CI, with their
costs in their reports (``doc/runs/``).

The logic cells bench ("Logic cells of the BFD block", section 4) was priced
before it was built from a probe of one extracted bfd_dff, 600 ns at a
largest step of 20 ps in 21 core-seconds, 0.035 core-seconds a ns. Its 33
flops over 46.5 ns came to about 55 core-seconds a corner, with the gates
taken as small beside them. The first deck scanned setup and hold with 104 flops side by side,
and ngspice spent 223 s of one trial run expanding its subcircuits before the
transient began, so each scan now spreads its offsets over three flops that
take one offset every two clock edges. The bench as built costs 211 to 214
core-seconds a corner, four times its price, because the two counters'
extracted netlists (about 8,800 resistors each) set the cost of every time
step and ngspice's subcircuit expansion takes about 23 s of each run. The
row above was measured with ``/usr/bin/time`` around ``signoff sim`` at each
corner, three at a time beside one other ngspice run, on the deck and cells
of commit 583231b; each includes the extraction of the six cells. The
three corners cost about 11 core-minutes. The plan's budget ("BFD TRNG Core
Generator: Architecture", section 8) gives this bench no allotment of its
own, so it is booked against the 30 core-minutes of the logic item, which
the logic bench and the counter-reset fault will share, and stands open as
plan:budget:cells. At half its step the bench cost 362
core-seconds at ss_cold (``make cells-timestep``, "Logic cells of the BFD
block", section 7). The library configuration of the cells
(``signoff/bfd_cells_sky130.toml``), with the flop and the clock gate held a
microsecond a vector and its two planted faults, took 21 s of wall time and
112 core-seconds in a run of its own on commit 1cd450b, timed with
``/usr/bin/time``; in the CI run on commit 1b6df76 its logic check took 9 s
and its faults check 13 s.

The figures of ring, startup and pex above were measured on the reduced
netlist. On Magic's netlist the same benches had cost 349.7, 624.6 and 292.1 core-seconds for three
corners (ring 108.3 to 125.7, startup 194.7 to 226.6 and pex 91.3 to 103.6
a corner). The pex bench simulates the drawn pair as well, which the
reduction does not touch. With the stage-short fault the three benches now
take about 800 core-seconds, 13 core-minutes a kit, against the 10
core-minutes that the plan's third revision allots to ring, startup and pex
together with both stage-short faults. Each of
the three stays open as plan:budget:ring, plan:budget:startup and
plan:budget:pex. No corner, code or period was dropped to shorten them. A
whole ``signoff run -v signoff/bfd_sky130.toml`` with both faults took 168 s
of wall time and 774 core-seconds (13 core-minutes), against 318 s and 1,496
core-seconds on Magic's netlist. Section 5 gives the time of the whole
``.ci/run``.

4 Budget of the whole block
---------------------------

The allotments of "BFD TRNG Core Generator: Architecture" (section 8, third
revision) are listed below against what is measured so far. Items without a
cell or bench are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Item
     - Allotment (core-minutes a kit)
     - Measured
   * - pytest, build, DRC, LVS, extraction, reduction and LEF of every cell
     - 5
     - 0.3 for the checks of bfd_osc, and about 1 for the tests and the model
       (section 6)
   * - ring, startup, pex with both stage-short faults
     - 10
     - 13 with the stage-short fault (section 3), open
   * - trim, one ring a reading, three corners, with its fault
     - 18
     - about 131: 66 for three corners and as much again for the fault
       (section 3), open
   * - lock range, one beat at a count near 50, three corners
     - 12
     - about 45 for three corners (section 3), open
   * - calibration, 40 samples and three corners
     - 21
     - not built
   * - drift, ten samples and three corners, six grid points
     - 20
     - not built
   * - logic on bfd_logic, three corners and the reset fault
     - 30
     - about 11 for the cells bench, which the plan does not allot
       (section 3), open; the logic bench is not built
   * - current on bfd_core, three corners
     - 5
     - not built
   * - capture on bfd_core, three captures from a preset start, two corners
     - 35
     - not built
   * - jitter (stretch), 100 periods at tt
     - 6
     - not built
   * - Total
     - 162
     -

The allotments assume the second reduction of the netlist, at about 0.55
core-seconds a ns at 20 ps. The reduced netlist in use costs about 1.1, and
the trim bench runs at 10 ps, about twice the cost of 20 ps (section 3), so
its overrun comes from both.

5 CI time
---------

The whole ``.ci/run`` on a clean clone of commit 3931f6b with an empty HOME,
timed with ``/usr/bin/time``, took 1,919 s of wall time (32 minutes) and
9,187 core-seconds (153 core-minutes) on this machine (8 cores), beside up
to three runs of the cells bench and one of its time-step check for part of
the time. It holds 1,087 tests, the sign-off of the logic cells as a library
(8 s), and the block's sign-off, whose spec check, now with the cells bench,
took 1,115 s and whose faults check took 704 s. The run on commit 1c842ab,
before the logic cells, took 1,739 s of wall time (29 minutes) and
8,108 core-seconds (135 core-minutes), with no other
run beside it. It holds the installation of the virtual environment, 825
tests, the extraction and reduction of ``bfd_osc``, the model's comparison,
the guard-ring check and the sign-off with its three faults, in whose report
the spec check, which now holds the pulling bench beside the trim bench, took
919 s and the faults check 734 s. An earlier run on commit a5bb7d8, with two
long runs of the pulling bench beside it, took 2,084 s and 9,526
core-seconds; two of its faults failed in their builds, because the Makefile
had put the project's environment, which lacks KLayout's Python module, first
on PATH, and the bench's command now names the environment's Python instead.

The longest single runs set the wall time: the run of one ring of the trim
bench at ss_cold (about 13 minutes on one thread) in the spec and the faults
checks, and the pulling bench at ss_cold (about 15 minutes) in the spec check,
which the sign-off runs beside the trim bench. The trim bench overruns its
allotment by 113 core-minutes, the pulling bench by about 33 and ring,
startup and pex by 3, so with every other bench at its allotment a kit would
take about 311 core-minutes, and both kits about 78 minutes on 8 cores with
perfect packing, more than the 60 that CI may take. That is what
plan:budget:trim and plan:budget:pulling stand for. ``make check`` runs the
kits one after another.

Before the pulling bench, the whole run on a clean clone of commit 015b457
took 1,854 s of wall time and 7,668 core-seconds, and before the trim bench,
on commit 9d2a13d, 243 s and 825 core-seconds (416 s and 1,621 core-seconds
on Magic's netlist, commit a96b120).

6 Count model
-------------

The count model runs in CI twice, in its tests and in ``bfd model``, which
prints the comparison with the reference. Both run on one core, and
``OPENBLAS_NUM_THREADS = 1`` keeps NumPy's import from starting a thread on
every core. The costs below were measured with ``/usr/bin/time`` on this
machine (8 cores).

================================================ ========== ===========
Step                                             Wall (s)   Core (s)
================================================ ========== ===========
``bfd model`` (10^6 and 2·10^5 counts a point)   26.4       26.4
Tests of the model (235 of the 440 tests)        20.1       20.1
``.ci/run`` on a clean clone, whole              95.6       154.6
================================================ ========== ===========

The whole run thus rose from 116 to 155 core-seconds. The model's share, about
47 core-seconds, lies well within the 5 core-minutes that the plan gives the
tests, the build and the checks of every cell, and it does not grow with the
block. Its draws are counted, not timed:
the streams stop at a number of counts, never at a time limit.

7 Measured costs of bfd_ring
----------------------------

Sections 7 to 9 were measured on the single ring before the pair replaced it
in the sign-off, and are kept because the plan's settings rest on them.

The sign-off checks of ``bfd_ring`` (168 devices, 902 um2) were timed one by
one with ``/usr/bin/time`` around ``signoff run signoff/bfd_sky130.toml --only
CHECK`` on this machine (8 cores). Core time is user and system time of the
command and its children. The extraction is part of the pex check, which
extracts the layout with resistance and capacitance and matches it to the
schematic.

============ ========== ===========
Check        Wall (s)   Core (s)
============ ========== ===========
drc          4.6        6.1
lvs          1.1        1.5
pex          2.4        2.5
lef          0.7        1.0
============ ========== ===========

The ring bench simulates two transients of 45 ns on the extracted netlist.
Its cost at each corner was timed the same way around ``signoff sim
signoff/bfd_sky130.toml ring --corner CORNER``. The first columns were taken
with the sparse solver that ngspice uses by default, and the last with the
KLU solver, which the sign-off options now select (``klu``). Both solvers
printed the same frequencies and currents to the last digit.

========= ================ ================ ================ ================
Corner    Sparse wall (s)  Sparse core (s)  KLU wall (s)     KLU core (s)
========= ================ ================ ================ ================
tt        103.1            103.4            16.7             17.1
ss_cold   97.3             97.6             15.1             15.5
ff_hot    108.6            108.9            21.4             21.8
========= ================ ================ ================ ================

A whole ``signoff run -v signoff/bfd_sky130.toml`` with the KLU solver, which
includes both planted faults, took 33 s of wall time and 96 s of core time.
The whole ``.ci/run`` on a clean clone with an empty HOME, with the
installation of the virtual environment, took 49 s of wall time and 116 s of
core time before the count model was added. Section 6 gives the time with it.

8 Time step of the extracted ring
---------------------------------

The time step was chosen by a study of the extracted ring at the typical
corner (``studies/flow_costs/timestep.py``). Each setting simulates 125 ns at
codes 0 and 1, whose periods differ by one trim step of about 0.04%, and
takes the mean period over 15 periods after 20 ns of start-up. A setting
resolves a period difference of 0.02% when its code step agrees with a run at
half its time step within a tenth of that, 0.002% of the period. The table
below was printed with the KLU solver.

====== ======== ============= ==================== ==================== ===========
h (ps) reltol   Step (%)      Step against h/2     Period against h/2   Core s/ns
====== ======== ============= ==================== ==================== ===========
50     default  0.04098       +0.00046%            +0.172%              0.17
25     default  0.04052       -0.00001%            +0.036%              0.41
12.5   default  0.04053       +0.00005%            +0.010%              0.47
6.25   default  0.04048       (finest)             (finest)             0.89
50     1e-4     0.04017       -0.00001%            -0.015%              0.36
====== ======== ============= ==================== ==================== ===========

A maximum time step of 50 ps therefore resolves a 0.02% period difference of
periods averaged over 15 periods, at 0.17 core-seconds per simulated ns. At the default reltol this rests in part
on the fixed grid of the run, on which the errors of the two codes cancel.
With reltol = 1e-4, which lets the simulator choose its own steps, 50 ps
agrees with 25 ps to 0.00001% at 0.36 core-seconds per ns, again for
periods averaged over 15 periods (single periods need more, below). The absolute
period is off by 0.2% at 50 ps, which is of no account against the 100 to
600 MHz of ring_freq, so the ring bench runs at 50 ps and the default reltol.

Note that the averaging hides the error of a single period. The review of
these changes ("Design review", section 4, finding 1) ran a 64-code sweep of
one settling and one measured period a code on a drawn model of the ring. At
ss_cold, 50 ps with reltol = 1e-4 left single steps with a spread of 0.010%
and a least step of 0.0196% where the true steps were 0.040% to 0.043%, a
false failure of trim_step. A spread of 0.0002% needed 10 ps with
reltol = 1e-4 (1.7 times the cost), and 0.0006% needed 50 ps with
reltol = 1e-5 (2.1 times). Two rings in one run at 50 ps and the default
reltol even locked to each other in the simulator at ss_cold (finding 2). A
bench that reads one period a code, or Δμ from two rings in one run, must
therefore show its setting by a half-step check of single periods on the
extracted cell, as the trim bench's own validation asks, before it is used.

9 Solver and extraction
-----------------------

The cost per simulated ns is set by the resistor network of the supplies.
Of the 3,334 resistors of the extracted netlist, 2,687 lie on vdd and vss,
most of them between the contacts of the source straps, taps and rails. A run of
the same netlist with the supply resistors removed and their nodes joined was
5.7 times faster with the sparse solver, but 4% faster in frequency, so that
resistance is real and stays. The KLU solver gave the same factor of speed on
the full netlist without changing any figure, so it is used for every bench.
