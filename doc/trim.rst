Trim bench of bfd_osc
=====================

1 Design
--------

The trim bench measures the period step of every code transition of both
rings of ``bfd_osc`` (rows trim_step and trim_monotonic). It runs as
``python3 benches/trim.py signoff/bfd_sky130.limits.toml`` under ``signoff``,
once a corner, on the reduced extracted netlist, and feeds the cell through
the source model of the datasheet (an ideal source behind 2.5 ohm and 0.5 nH
in each of vdd and vss).

Each ring is read alone, with the other ring's enable held low, because in a
pair run every single period is pulled by up to half the lock range, which
is about as large as a step. A corner takes three ngspice runs of one thread
each.

1. A pilot run holds both rings at code 0 for 40 ns at a 50 ps step. It gives
   the later of the rings' first rising edges and T0, the longer of the two
   rings' last code-0 periods. The last period is the one least disturbed by
   the droop of the supply filter at start-up.
2. Two runs, one a ring, start together. Each steps the ring's code through
   the fifteen codes of the short form by PWL sources with 50 ps edges:
   0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 40, 48, 56 and 63. These are code 0,
   the six one-bit codes, both sides of every carry, and three composites
   of the upper half (40, 48 and 56) that fix the compression of the model
   (section 2).
3. The reading of a code is the period between the first two rising edges of
   the ring's output that come at least the settling time after the code
   change. The settling time is 0.75·T0, and never less than 4.3 ns, the time
   that the filtered supply takes to recover from the charge of the code
   lines (section 4). The code's window lasts the settling time, then
   2·T0·(1 + 0.002·code), and then a spare of 0.05·T0 or 0.1 ns, whichever
   is longer. It therefore holds the period that spans the settling time's
   end and one whole period at any step up to 0.2 % a code, twice the row's
   largest. A design with larger steps voids the run with the window named,
   rather than giving a figure.

The first window opens one period after the first rising edge of the pilot
run. The readings run at a 10 ps maximum time step, and every crossing is
interpolated on the cubic through the four samples around it. Both settings
are the outcome of section 4.

2 Figures
---------

The period of a code is modelled from the readings as code 0 plus the sum S
of the weights of its bits, less a compression that is common to the whole
bank:

   T(c) = T0 + S(c) + κ·S(c)²/T0

Each one-bit reading holds its own compression, T(2^i) = T0 + w_i + κ·w_i²/T0,
so the weights and κ are found together. κ is fitted by least squares to the
eight composite codes (3, 7, 15, 31, 40, 48, 56 and 63), and the residual of every
composite against the model must lie within a quarter of the least step of
the specification (0.005 % of the period). Past that the bench fails and
names the worst residual, so the row cannot pass on a computed step. A plain
sum of the weights (κ = 0) misses the extracted rings at code 63 by −0.0045
to −0.0087 % in the readings of section 3, past the gate in five of the six
rings, which is why the compression was added. The change and
its review are recorded in "Changes to the plan" (C10 to C12) and "Design
review" (section 6).

The figures that the bench prints are listed below.

=================== ======== ==================================================
Figure              Count    Meaning
=================== ======== ==================================================
step_pct            126      Step of each of the 63 transitions of ring A, then
                             ring B, in percent of the period of the lower code
monotonic           1        1 when every step of both rings is positive
period_a_ns,        1 each   Reading at code 0
period_b_ns
compression_a,      1 each   κ of the ring
compression_b
residual_a_pct,     8 each   Residuals of the composite codes against the model
residual_b_pct
=================== ======== ==================================================

A ring that has no rising edge after a code change, or does not start in the
pilot run, is reported stalled and prints a step of 0, so the row fails with
a figure. A missing or garbled waveform, an ngspice run that exits with an
error, a window too short for a period, a missing code and an unreadable
limits file fail the run.

3 Results
---------

The figures below are those of the ``signoff run -v
signoff/bfd_sky130.toml`` that ``.ci/run`` made on a clean clone of commit
16f3183. Its readings, written to ``trim_readings.json`` in each corner's run
folder, were equal to those of ``signoff sim signoff/bfd_sky130.toml trim
--corner CORNER`` on the same tree, and the least, greatest and mean steps,
the place of each and the worst residual were computed from them with the
bench's own functions (``bfd.trim``). Both rows were met at every corner.

========= ==== ======== ============== ============== ======== ========= ==================
Corner    Ring T0 (ns)  Least step (%) Greatest       Mean     κ         Worst residual
                        and where      step (%)       step (%)           (%) and code
========= ==== ======== ============== ============== ======== ========= ==================
tt        A    6.2769   0.037571,      0.042498, 3-4  0.03987  −0.17961  −0.001087 at 31
                        55-56
tt        B    6.2778   0.037259,      0.043077, 3-4  0.03986  −0.16323  −0.000946 at 31
                        55-56
ss_cold   A    8.7771   0.032843,      0.036883,      0.03448  −0.16064  −0.000973 at 31
                        55-56          31-32
ss_cold   B    8.7783   0.033225,      0.037360,      0.03448  −0.12870  −0.000457 at 63
                        55-56          31-32
ff_hot    A    5.4348   0.041405,      0.049548,      0.04421  −0.14175  +0.001033 at 15
                        55-56          31-32
ff_hot    B    5.4355   0.041374,      0.048597, 3-4  0.04422  −0.16361  −0.000346 at 31
                        55-56
========= ==== ======== ============== ============== ======== ========= ==================

The least step of the block is 0.032843 % (ring A, 55 to 56, ss_cold), 1.64
times the lower limit of 0.02 %, and the greatest is 0.049548 % (ring A, 31
to 32, ff_hot), half the upper limit of 0.1 %. The steps of a ring lie
from about 6 % below to 12 % above its mean step, because the bit weights
are not exactly binary. The greatest steps come at the carries 3 to 4 and 31 to 32, where a
bit replaces lighter bits below it, and the least at 55 to 56, where bit 3
replaces bits 0 to 2 high in the bank. The step of bit 0 falls by about 3 %
from 0 to 1 to 62 to 63, as the compression κ gives. The worst residual,
0.0011 %, is a fifth of the gate of 0.005 %.

The trim bench and the ring bench measure the same ring A on the same
netlist in different ways, the trim bench single periods at 10 ps with the
ring alone and the ring bench frequencies averaged over many periods at
50 ps with both rings running. Their mean step from code 0 to 63,
(T63/T0 − 1)/63, agrees within 1 % at every corner (0.04035 against 0.0400 %
at tt), and the ring bench's period is 0.1 to 0.5 % longer, as its time step
leads one to expect ("Flow costs of the SKY130 block", section 8). A test of
the sizer holds this agreement (``tests/test_sizing.py``).

``signoff`` reports the row as "124 values" at tt and ss_cold and "125
values" at ff_hot, where the bench prints 126 steps: it counts distinct values,
and two or one pairs of steps agree to the six decimals that the bench
prints.

4 Time step, crossing and settling
----------------------------------

The settings were chosen by probes of the reduced netlist of one ring at a
time, run while the bench was written on the tree of commit 96239e4. Their
scripts and run folders were not kept, so their figures are quoted here as
the basis of the choice, and the runs that check the settings as built are
the make targets below, whose reports are committed.

* Scatter of a single period. With 20 ps and a crossing interpolated on a
  straight line, one period at a fixed code scattered by 0.0012 % (standard
  deviation, at ff_hot), and by 0.0006 % with the cubic crossing. At 10 ps
  with the cubic crossing it scattered by 0.0001 %, and at 12.5 ps by
  0.0002 %. Tighter reltol or trtol and Gear integration did not reduce the
  scatter at 20 ps.
* Cost. One ring costs 1.0 to 1.3 core-seconds a simulated ns at 20 ps and
  1.9 to 2.2 times as much at 10 ps.
* Settling. With 31 code lines rising at once the filtered supply recovers
  from their charge: at tt the first period read was off by 0.0024 % when it
  started 2.3 ns after the change, by under 0.0005 % from 3 ns and by under
  0.0002 % from 4.3 ns. Hence the settling time of 0.75·T0, never less than
  4.3 ns (at ff_hot 0.75·T0 is 4.1 ns).
* 20 against 10 ps. The twelve-code short form of the bench at 20 ps
  differed from the one at 10 ps by 0.0011 % points in a step at tt, but by
  0.0041 % points at ff_hot, and one residual moved by 0.0047 %, close to the
  gate. The bench therefore runs at 10 ps ("Changes to the plan", C10).

The runs below check the settings as built. Each ran the command of its
make target, ``python3 benches/trim_long.py KIND SHORT WORK REPORT``, on the
tree of commit 16f3183, with SHORT a copy of the run folder of ``signoff sim``
at the same corner (so that the corners could run at once, each from a copy
of the configuration under its own name), and each is set against a tenth of
the least step of the specification (0.002 % points). Other runs shared the
machine, so the wall times are long. Each column gives the largest difference
over both rings and the step (from the code named to the next) or composite
where it lies. The run at 20 ps was then made again by ``make trim-coarse
TRIM_CORNER=ff_hot`` itself on commit 015b457, with its own build,
extraction and short form (14 minutes of wall time and 1,616 core-seconds
for the whole target), and gave the same figures; the table gives that run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 20 18 18

   * - Run
     - Corner
     - Largest step difference (% points)
     - Largest residual difference (% points)
     - Long runs (wall s, core-s)
   * - 5 ps against 10 ps, ``make trim-timestep``
     - tt
     - +0.00123 (B, 31)
     - 0.00093 (A)
     - 1488, 2397
   * - 5 ps against 10 ps, ``make trim-timestep TRIM_CORNER=ff_hot``
     - ff_hot
     - +0.00080 (B, 15)
     - 0.00060 (B)
     - 1347, 2110
   * - 20 ps against 10 ps, ``make trim-coarse TRIM_CORNER=ff_hot``
     - ff_hot
     - +0.00258 (B, 3)
     - 0.00306 (B)
     - 333, 641

Both time-step checks lie within a tenth of the least step (0.002 % points),
so 10 ps resolves the row at tt and at ff_hot. At 20 ps the short form moves
by 0.00258 % points at ff_hot and one residual by 0.00306 %, past that
tenth, as the probes of the bench's first form had shown, which is why the
bench runs at 10 ps and not at the plan's 20 ps. The reports are
``doc/runs/trim_timestep_tt.txt``, ``doc/runs/trim_timestep_ff_hot.txt`` and
``doc/runs/trim_coarse_ff_hot.txt``.

5 Long form
-----------

The long form (``make trim-sweep``, and ``make trim-sweep
TRIM_CORNER=CORNER`` at the other corners) reads all 64 codes of each ring
alone, with the same pilot, windows, settling and 10 ps step, and compares
every measured step with the step that the short form computes from its
bit weights and compression. It was run once at each corner on the tree of
commit 16f3183, in the same way as the runs of section 4, against the short
form of ``signoff sim`` on the same tree, whose readings equal those of the
``.ci/run`` of that commit. The reports
are ``doc/runs/trim_sweep_tt.txt``, ``doc/runs/trim_sweep_ss_cold.txt`` and
``doc/runs/trim_sweep_ff_hot.txt``. A difference is the measured step less
the computed one, and the code is the lower code of the step.

.. list-table::
   :header-rows: 1
   :widths: 10 6 22 22 20 20

   * - Corner
     - Ring
     - Largest difference, with compression (% points, code)
     - Largest difference, plain sum (% points, code)
     - Least measured step (%, code)
     - Greatest measured step (%, code)
   * - tt
     - A
     - +0.00211 (55)
     - +0.00290 (31)
     - 0.03838 (61)
     - 0.04357 (31)
   * - tt
     - B
     - +0.00207 (55)
     - +0.00340 (31)
     - 0.03820 (21)
     - 0.04415 (31)
   * - ss_cold
     - A
     - +0.00151 (55)
     - +0.00226 (31)
     - 0.03330 (57)
     - 0.03794 (31)
   * - ss_cold
     - B
     - −0.00079 (35)
     - +0.00160 (31)
     - 0.03318 (49)
     - 0.03799 (31)
   * - ff_hot
     - A
     - −0.00126 (35)
     - −0.00144 (35)
     - 0.04207 (49)
     - 0.04906 (31)
   * - ff_hot
     - B
     - −0.00128 (35)
     - +0.00264 (31)
     - 0.04189 (23)
     - 0.04913 (31)

Every measured step of both rings lies inside the row at every corner
(0.03318 to 0.04913 %), and both rings are monotonic, so the long form
agrees with the short form's verdict on both rows. The long runs took 2,924 s
of wall time and 5,083 core-seconds at tt, 3,650 s and 6,657 core-seconds at
ss_cold, and 2,691 s and 4,688 core-seconds at ff_hot, with other runs
sharing the machine.

The computed steps agree with the measured ones within 0.00211 % points at
tt, 0.00151 at ss_cold and 0.00128 at ff_hot. At ss_cold and ff_hot that is
within a tenth of the least step of the specification (0.002 % points), the
tolerance that the long form's report applies, and at tt it is just past it,
at the step from 55 to 56 in both rings. That miss is listed in
``signoff/pending`` as plan:miss:trim_sweep_tt. Its size is within what the
bench's gate allows: a step is the difference of two periods, and the gate
holds each composite period only to a quarter of the least step, so a step
between two composites is held only to half the least step, not to a tenth. Two
readings of the same code in the short and the long form differ by up to
0.0006 % (ring B, code 32, tt), which is part of every difference above.

At 55 to 56 the computed step is smaller than the measured one at every
corner, so there the short form errs towards the row's lower limit. The
short form's least computed step lies below the least measured step in five
of the six rings, by 0.0005 to 0.0009 % points; at ss_cold ring B it lies
0.00005 % points above it (0.033225 against 0.03318 %). The plain sum of
the weights misses by up to 0.0034 % points, which is why the compression
is kept.

6 Planted fault
---------------

The fault trim_unit_doubled (``tests/faults/trim_unit_doubled.patch``)
draws the bit-0 unit of ring A at twice its width, in the schematic and in
the layout, so bit 0 weighs about as much as bit 1 and the step at every
carry out of bit 0 nearly vanishes. ``signoff`` applies it to a copy of the
project, rebuilds and re-extracts the cell, and runs the trim bench at every
corner. In the ``.ci/run`` of commit 16f3183 it was caught by
spec:trim_step, and the faults check printed::

    fail trim_step: 0.002539 % (at least 0.02, at most 0.1) at ss_cold;
    377 values from 0.002539 to 0.080098, 93 outside

Computed from the fault run's readings with ``bfd.trim``, ring A had 31
steps under 0.02 % at every corner, the 31 transitions from an odd to an
even code, with its least step at 55 to 56 (0.005661 % at tt, 0.002539 % at
ss_cold, 0.007172 % at ff_hot), and its greatest at 0 to 1 (0.0733 to
0.0801 %). Ring B kept every step inside the row. The superposition held in
both rings (worst residual 0.0017 %), as it should, since a heavier bit 0 is
still a sum of weights: the fault fails on the computed steps, which is what
the row judges.

7 Equation sizer
----------------

The equation sizer of the ring (``bfd/sizing/``, "Equation sizer of the ring
pair (SKY130)", section 6) is compared with the trim bench at every corner,
ring A, from the readings at codes 0 and 63. The predicted period is 0.80 to 0.83 of
the bench's and the predicted step 1.11 to 1.37 times the bench's mean step,
within the bound of 1/1.5 to 1.5 at every corner; the sizer does not model
the wiring, which slows the extracted ring by about a fifth. The figures are
in ``studies/sizing/comparison.txt``, written by ``python3
studies/sizing/compare.py --drawn``, and a test holds the prediction at tt
within the bound of both benches.