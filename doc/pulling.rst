Pulling bench of bfd_osc
========================

1 Design
--------

The pulling bench measures the lock range of the two rings of ``bfd_osc``
(row lock_range, figure pulling.lock_pct, at most 0.05 % at every corner).
It runs as ``python3 benches/pulling.py`` under ``signoff``, once a corner,
on the reduced extracted netlist, and feeds the cell through the source
model of the datasheet (an ideal source behind 2.5 ohm and 0.5 nH in each of
vdd and vss). Ring A runs at code 0 and ring B at code 48, which gives a
count near 50 at every corner (46 at ff_hot, 51 at tt, 59 at ss_cold).

A corner takes two ngspice runs of one thread each.

1. A pilot run starts both rings together for 40 ns at a 50 ps step. It
   gives each ring's start-up delay and its last period, from which the
   main run is scheduled.
2. The main run, at a 20 ps maximum time step, first runs ring B alone,
   then ring A alone, each read over four periods from the third period
   after its first edge. Ring B then starts again beside ring A, so that
   the beat starts at a phase that the deck's timing alone sets, and the
   stand-in load of the logic (section 2) starts with it. The record of
   the pair begins three periods of ring B after that start and holds 1.15
   predicted beats and four periods more.

Every crossing is interpolated on the cubic through the four samples around
it, and the run writes the output of each ring, the current of the stand-in
load and both edges of all fifteen stage nodes of each ring.

2 Stand-in load of the logic
----------------------------

The logic draws about as much current on ring B's edges as ring B itself, and
current drawn at the pins couples into a ring's supply more strongly than the
other ring's current does. Until bfd_logic is measured, the bench draws the
charge of the old 0.45 mA logic budget at ff_hot from the block's pins. A
NAND2 of osc_b and a load enable drives two inverters (4/0.15 and 8/0.15 um,
then 20/0.15 and 40/0.15 um) into 1.1 pF to vss, all from kit devices except
the capacitor. The load is enabled only with the pair, so that each ring
alone is read on the same static supply drop as the other. With the load
running beside ring B alone, its drop of about 1.7 mV at tt would move ring
B's reading against ring A's by an estimated 0.15 % of the period ("Changes
to the plan", C15).

Its mean current over the record is printed as standin_ma. By hand, 1.1 pF
switched once a period of ring B draws C·VDD·f, 0.309 mA at tt (1.8 V,
156.2 MHz) and 0.392 mA at ff_hot (1.98 V, 180.0 MHz). The bench measured
0.344 and 0.453 mA, 11 and 16 % more, which is the switched capacitance of
the inverters themselves and their short-circuit current. At ff_hot the load
thus draws the 0.45 mA of the budget.

3 Fit of Adler's slip
---------------------

The beat phase φ is the number of cycles that ring A has gained over ring B.
In Adler's model it slips by dφ/dn = s + G(φ) a period of ring B, where s is
the free-running slip and G the coupling, a sum of harmonics of φ. The rings
lock where the detuning falls inside the range of G, so the bench reports the
peak of |G| as the lock range.

The fit (bfd/pulling.py) takes the edges of both rings, not a phase sampled at
each edge of ring B. Each ring's cycle count is a whole number at each of its
own edges, plus a fixed offset for each kind of edge (the rise or fall of
one stage node). It is fitted at those edges as a straight line in time plus
harmonics 1, 2, 15, 30 and 45 of φ, and the difference of the two rings'
harmonic terms gives G. Three reasons forced this form, each found on
synthetic edges or on the first runs.

* Interpolating ring A's cycles linearly between its edges at every edge of
  ring B loses a quarter of a 15th-harmonic pull at a count near 50, because
  that harmonic turns by 0.3 of a cycle each period.
* Sampled once a period, the 45th harmonic turns by 0.86 to 0.98 of a cycle a
  period and aliases onto the 2nd to the 7th. The thirty stage edges of each
  ring sample its phase thirty times a period, which resolves every harmonic
  up to the 45th at a count near 50. A harmonic that would turn by more than
  0.4 of a cycle between samples is not fitted and is printed as unresolved.
* Ring B's supply current and the stand-in load move ring A's edges back and
  forth within every period of ring B, by up to 7e-4 cycles at tt, without
  pulling the beat phase. Fitted as G, that motion read as a 45th-harmonic
  pull of 0.052 % at ff_hot, over the limit. Each ring's fit therefore holds
  harmonics 1 to 12 of the other ring's own phase as well, which cuts the
  residual of ring A's edges from 4.6e-4 to 0.6e-4 cycles rms at tt and leaves
  the harmonics of φ to the pull.

The fit's tests (tests/test_pulling.py) hold it against Adler's equation
integrated on a fine grid: the pull at the 1st and the 15th harmonic is
recovered within 0.5 %, a lock range of 0.97 and 1.01 times the limit falls on
the right side of it, a record shorter than one beat fails, and so do garbled
edges and harmonics. Without its second harmonic, which a count near 50 cannot
resolve, a 15th-harmonic pull at the limit reads 1.3 % high.

4 Figures
---------

The figures that the bench prints are listed below.

=================== ============================================================
Figure              Meaning
=================== ============================================================
lock_pct            Peak of |G|, the lock range, in percent of the period
detuning_alone_pct  Δμ = (TB - TA)/TB of the rings read alone in the same run
detuning_fit_pct    Δμ of the free-running slip s of the fit
pull_hN_pct         Amplitude of harmonic N of G
residual_cycles     Rms of the edges' cycle counts less the fit
beats               Beats that the record holds
adler_count         1/sqrt(Δμ² - K²) - 1 of the detuning alone and the lock range
period_a_ns,        Periods of the rings alone
period_b_ns
standin_ma          Mean current of the stand-in load over the record
count               Each complete count of the circuit's definition in the record
=================== ============================================================

A record that holds less than one beat means that the rings beat far slower
than alone or lock. The bench then prints the detuning alone as the lock
range, which fails the row, with the reason. A stage node that stops during
the record, a missing waveform or a failed run fails the bench.
