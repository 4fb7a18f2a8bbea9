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
sum of the weights (κ = 0) misses the extracted rings at code 63 by −0.004 to
−0.010 % (section 5), which is why the compression was added. The change and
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

RESULTS

4 Time step, crossing and settling
----------------------------------

SETTINGS

5 Long form
-----------

SWEEP

6 Planted fault
---------------

FAULT

7 Equation sizer
----------------

SIZER
