Flow costs of the SKY130 block
==============================

1 Measured costs of bfd_ring
----------------------------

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
core time before the count model was added. Section 5 gives the time with it.

2 Time step of the extracted ring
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
agrees with 25 ps to 0.00001% at 0.36 core-seconds per ns, so a trim bench
agrees with 25 ps to 0.00001% at 0.36 core-seconds per ns. The absolute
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

3 Solver and extraction
-----------------------

The cost per simulated ns is set by the resistor network of the supplies.
Of the 3,334 resistors of the extracted netlist, 2,687 lie on vdd and vss,
most of them between the contacts of the source straps, taps and rails. A run of
the same netlist with the supply resistors removed and their nodes joined was
5.7 times faster with the sparse solver, but 4% faster in frequency, so that
resistance is real and stays. The KLU solver gave the same factor of speed on
the full netlist without changing any figure, so it is used for every bench.

4 CI budget of the whole block
------------------------------

The budget below replaces the plan's budget of the flow. Each bench is given
as the simulated time that it needs at the corners and samples of its rows,
and its cost follows from a cost per simulated ns with the KLU solver. Only
the cost of ``bfd_ring`` is measured (section 2). The other cells are
estimated and must be timed when they are first built. ``bfd_osc`` is taken
at 0.5 core-seconds per ns at 50 ps and the default reltol (two rings and the
guard ring, three times the node count of one ring), and at 1.4 s at 10 ps
with reltol = 1e-4, the setting that single periods and two-ring runs need
(section 2; the cost ratio of 2.76 was measured on a drawn pair in the
review). ``bfd_loop`` is taken at 0.3 s, and ``bfd_core`` at 2 s and 5.5 s.
The spans use the measured ring B periods (6.34 ns at tt, 8.80 ns at
ss_cold and 5.54 ns at ff_hot at code 63) and include 20 ns of start-up.
Samples run at the typical corner only, as the sign-off runs a row with
samples. Rows and corners are never dropped to shorten a run.

.. list-table::
   :header-rows: 1
   :widths: 24 46 14 16

   * - Item
     - Simulated time and setting
     - Core-minutes
     - Plan's core-minutes
   * - pytest, build, DRC, LVS, extraction and LEF of every cell
     - none (about 15 core-seconds for bfd_ring, taken ten times for the
       block)
     - 3
     - 9
   * - ring, startup and pex on bfd_osc
     - 3 corners of 2 x 45 ns for ring, 3 of 150 ns for startup, one
       extracted and one drawn run of 90 ns for pex, at 50 ps
     - 7
     - 4
   * - trim on bfd_osc, 3 corners
     - 64 codes of one settling and one measured period: 814, 1,134 and
       711 ns at tt, ss_cold and ff_hot, at 10 ps and reltol = 1e-4
       (1.7 s per ns)
     - 75
     - 18
   * - calibration, 40 samples and 3 corners
     - 43 runs of 60 ns, the last two pointers in one transient, at 10 ps
     - 60
     - 20
   * - drift, 3 corners and 10 samples
     - 13 runs of 60 ns at 27 °C and six of 40 ns at the grid points, at
       10 ps
     - 91
     - 16
   * - full beat of the pair on one supply (rule 9 of the design review)
     - a count of up to 500 with the phase preset, 20 + 501 x 6.34 ns =
       3,200 ns on bfd_osc and again on bfd_core, at tt and 10 ps
     - 368
     - none
   * - loop on bfd_loop, 3 corners
     - about 400 stimulated captures at 6 ns, 2,400 ns a corner
     - 36
     - 8, with current
   * - current on bfd_core, 3 corners
     - 70 ns a corner at 50 ps
     - 7
     -
   * - capture on bfd_core, tt and ff_hot
     - a load, the arming beat and three beats at a count near 50, then the
       disable and re-enable sequence of rule 8 with three more beats:
       2,300 and 2,000 ns, at 10 ps
     - 394
     - 20
   * - jitter on bfd_osc, tt
     - 500 periods, 3,200 ns at 10 ps, since a single period at 50 ps
       scatters by 3.6 ps, more than the jitter itself
     - 75
     - 5
   * - Faults (drc, spec:ring_freq, spec:trim_step, spec:capture)
     - one more run of each row at its corners
     - 472
     - 42
   * - Total per kit
     -
     - about 1,590
     - about 142

The budget does not close. One kit would take more than three hours of wall
time on 8 cores, and 13 hours on 2. The longest single runs are the
full beat on bfd_core (290 core-minutes) and the capture run at tt
(210 core-minutes), each far over the 30 minutes that the sign-off allows a
run, so they must be split into shorter runs in any case. The capture row,
its fault and the full-beat run, all of which simulate whole beats of the
full block, make up three quarters of the total, and the cost of bfd_core
(2 and 5.5 s per ns) is the weakest estimate in it. The first figures to
settle the budget are the measured costs of bfd_osc and then of bfd_core.
Until the budget closes it stands open in the pending list. The landings
before bfd_core exists fit easily, since the present sign-off of bfd_ring
takes 33 s of wall time.

5 Count model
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
