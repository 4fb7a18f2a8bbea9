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
The whole ``.ci/run`` on a clean clone, with the installation of the virtual
environment, took about 4 minutes with the sparse solver.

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

A maximum time step of 50 ps therefore resolves a 0.02% period difference, at
0.17 core-seconds per simulated ns. At the default reltol this rests in part
on the fixed grid of the run, on which the errors of the two codes cancel.
With reltol = 1e-4, which lets the simulator choose its own steps, 50 ps
agrees with 25 ps to 0.00001% at 0.36 core-seconds per ns, so a trim bench
should run at 50 ps and reltol = 1e-4. The absolute period is off by 0.2% at
50 ps, which is of no account against the 100 to 600 MHz of ring_freq. The
ring bench runs at 50 ps and the default reltol.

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
as the simulated time that it needs, at the corners and samples of its rows,
and its cost follows from a cost per simulated ns at 50 ps with the KLU
solver. Only the cost of ``bfd_ring`` is measured (0.17 core-seconds per ns,
section 2). The other cells are estimated and must be timed when they are
first built. ``bfd_osc`` is taken at 0.5 s per ns (two rings and the guard
ring, three times the node count of one ring at a cost that grows a little
faster than the node count), ``bfd_loop`` at 0.3 s and ``bfd_core`` at
2 s. Every simulated span below includes 20 ns of start-up. The estimates have
the counts of the plan, and rows and corners are never dropped to shorten
them.

.. list-table::
   :header-rows: 1
   :widths: 24 46 14 16

   * - Item
     - Simulated time
     - Core-minutes
     - Plan's core-minutes
   * - pytest, build, DRC, LVS, extraction and LEF of every cell
     - none (about 15 core-seconds for bfd_ring, taken ten times for the
       block)
     - 3
     - 9
   * - ring, startup and pex on bfd_osc
     - 3 corners of 2 x 45 ns for ring, 3 of 150 ns for startup, one
       extracted and one drawn run of 90 ns for pex
     - 7
     - 4
   * - trim on bfd_osc, 3 corners
     - 64 codes of 2 periods each (one to settle, one measured) with 20 ns of
       start-up: 814, 1,134 and 711 ns at tt, ss_cold and ff_hot, at
       reltol = 1e-4 (0.36 s per ns of bfd_ring, taken as 1 s for bfd_osc)
     - 44
     - 18
   * - calibration, 40 samples and 3 corners
     - 43 runs of 60 ns, the last two pointers in one transient
     - 22
     - 20
   * - drift, 3 corners and 10 samples
     - 13 runs of 60 ns at 27 °C and six runs of 40 ns at the grid points
     - 33
     - 16
   * - full beat of the pair on one supply (rule 9 of the design review)
     - one beat at a count near 300 on bfd_osc (2,000 ns) and later on
       bfd_core (2,000 ns), at tt
     - 84
     - none
   * - loop on bfd_loop, 3 corners
     - about 400 stimulated captures at 6 ns, 2,400 ns a corner
     - 36
     - 8, with current
   * - current on bfd_core, 3 corners
     - 70 ns a corner
     - 7
     -
   * - capture on bfd_core, tt and ff_hot
     - the arming beat and three beats at a count near 50, 1,100 ns a corner
     - 73
     - 20
   * - jitter on bfd_osc, tt
     - 500 periods, 3,100 ns at 25 ps for trnoise (1 s per ns)
     - 52
     - 5
   * - Faults (drc, spec:ring_freq, spec:trim_step, spec:capture)
     - one more run of each row at its corners
     - 119
     - 42
   * - Total per kit
     -
     - about 480
     - about 142

On 8 cores one kit would take about 60 minutes of wall time once the block
is complete, and two kits about two hours. On 2 cores one kit would take
about four hours. The budget therefore does not close at these estimates.
The largest items are the capture row and its fault on ``bfd_core`` and the
full-beat run, which all simulate whole beats of the full block. The first
figure to settle it is the measured cost of ``bfd_osc`` in the next step,
after which the node count of the supply network (section 3) is the measured
lever that is left. Until the budget closes it stands open in the pending
list. The landings before ``bfd_core`` exists fit easily, since the present
sign-off of ``bfd_ring`` takes 33 s of wall time.
