Pulling bench of bfd_osc
========================

1 Design
--------

The pulling bench measures the lock range of the two rings of ``bfd_osc`` (row
lock_range, figure pulling.lock_pct, at most 0.05 % at every corner). It runs
as ``.venv/bin/python benches/pulling.py`` under ``signoff``, once a corner,
on the reduced extracted netlist, and feeds the cell through the source model
of the datasheet (an ideal source behind 2.5 ohm and 0.5 nH in each of vdd and
vss). Ring A runs at code 0 and ring B at code 48, which gives a count near 50
at every corner (46 at ff_hot, 51 at tt, 59 at ss_cold).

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

Its mean current over the record is printed as standin_ma. The hand
calculation C·VDD·f for 1.1 pF switched once a period of ring B gives 0.309 mA
at tt (1.8 V, 156.2 MHz) and 0.392 mA at ff_hot (1.98 V, 180.0 MHz). The bench
measured 0.344 and 0.453 mA, 11 and 16 % more. The hand calculation counts
the capacitor alone, not the inverters' own capacitance and short-circuit
current. At ff_hot the load thus draws the 0.45 mA of the
budget.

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
every harmonic of φ from the 1st to the count less four (to the 90th at
most), and the difference of the two rings' harmonic terms gives G. Four
reasons forced this form, each found on synthetic edges, on the first runs or
in the design review of the bench ("Design review", section 7).

* Interpolating ring A's cycles linearly between its edges at every edge of
  ring B loses a quarter of a 15th-harmonic pull at a count near 50, because
  that harmonic turns by 0.3 of a cycle each period.
* Sampled once a period, the 45th harmonic turns by 0.76 to 0.98 of a cycle a
  period at the counts of the three corners and aliases onto the 1st, 6th and
  14th. The thirty stage edges of each ring sample its phase thirty times a
  period, which resolves every harmonic below the count. A harmonic that
  would turn by more than 0.4 of a cycle between samples is not fitted and
  is named in the bench's note. Harmonics within four of the count are left
  out, because such a harmonic turns once a period of ring B, as the first
  cross harmonic below does, and the two cannot be told apart.
* Ring B's supply current and the stand-in load move ring A's edges back and
  forth within every period of ring B, by up to 7e-4 cycles at tt, without
  pulling the beat phase. Fitted as G, that motion read as a 45th-harmonic
  pull of 0.052 % at ff_hot, over the limit. Each ring's fit therefore holds
  harmonics 1 to 12 of the other ring's own phase as well, which cut the
  rms residual of ring A's edges at tt from 4.6e-4 to 0.9e-4 cycles (with
  harmonics 1, 2, 15, 30 and 45 of the beat phase).
* A fit of the stage harmonics alone (1, 2, 15, 30 and 45) misses a pull on
  any other harmonic. The first stage of each ring is a NAND2 without trim
  units, so the pull can have a part on every harmonic, and the review built
  synthetic pairs whose true lock range of 0.06 % such a fit read as
  0.017 to 0.043 %. Fitted on every harmonic below the count, those cases
  read within 0.5 % of the truth.

The price of the last choice is that the figure is an upper bound at a count
near 50. There, the products of one ring's 15th, 30th and 45th harmonics with
the other ring's own first harmonic turn at the same rate as beat harmonics
count − 15, count − 30 and count − 45, and in a record of 1.2 beats the fit
cannot tell them from pull. They do not pull the rings near lock, where they
turn at the ring frequency. The full beat at a count of 272 (section 8)
separates them, and shows how far the short form reads high. White motion
of the edges also reads high, never low.

The fit's tests (tests/test_pulling.py) hold it against Adler's equation
integrated on a fine grid: the pull at the 1st and the 15th harmonic is
recovered within 0.5 %, a lock range of 0.99 and 1.01 times the limit falls on
the right side of it, and so do pulls of 0.8 and 1.2 times the limit on the
3rd, 14th, 16th and 44th harmonics and on a comb of fifteen bumps with one
larger bump. A record shorter than one beat fails, and so do garbled edges
and harmonics.

4 Figures
---------

The figures that the bench prints are listed below.

=================== ============================================================
Figure              Meaning
=================== ============================================================
lock_pct            Peak of |G|, the lock range, in percent of the period
detuning_alone_pct  Δμ = (TB - TA)/TB of the rings read alone in the same run
detuning_fit_pct    Δμ of the free-running slip s of the fit
harmonics           Number of beat harmonics fitted
strongest_h,        The harmonic of G with the largest amplitude, and that
strongest_pct       amplitude
pull_hN_pct         Amplitude of harmonic N of G, for N = 1, 2, 15, 30 and 45
                    where fitted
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

5 Results at the three corners
------------------------------

The three corners were run by ``signoff sim signoff/bfd_sky130.toml pulling``
with the decks of commit 32268a2, and their waveforms were fitted again with
the fit of commit 901fdd1 (``.venv/bin/python benches/pulling.py --again FOLDER``, or
the same re-fit inside the long forms), which is the fit that CI runs. The
results are listed below. The strongest harmonic other than the 15th is
named with its pull.

============================== =========== =========== ===========
Figure                         tt          ss_cold     ff_hot
============================== =========== =========== ===========
lock_pct (limit 0.05)          0.03587     0.03775     0.02594
detuning_alone_pct             1.91872     1.66572     2.12273
detuning_fit_pct               1.90958     1.65681     2.11931
pull_h1_pct                    0.00298     0.00405     0.00175
pull_h15_pct                   0.00911     0.01540     0.00477
Strongest other harmonic       36: 0.00876 44: 0.00835 31: 0.00699
Harmonics fitted               47          55          42
residual_cycles                4.2e-5      2.7e-5      4.4e-5
beats                          1.178       1.185       1.205
adler_count                    51.13       59.05       46.11
standin_ma                     0.344       0.221       0.453
============================== =========== =========== ===========

The row is met at every corner, with the figure at 0.52 to 0.76 of the limit.
The strongest harmonics after the 15th lie at count − 15 at every corner
(36, 44 and 31), where the cross-terms of section 3 fall, and the full beat
at tt shows them to be no pull (section 8). The genuine lock range at tt is
about 0.022 %, 4.3 times the plan's budget of 0.005 % (section 1.6), which
was drawn from a probe without the logic's load, the guard ring and the
shared substrate.

The detuning fitted to the pair lies 0.003 to 0.009 % points below the
detuning of the rings alone. In Adler's model the fitted slip is the
free-running one, so that difference is a static effect of running both rings
and the load at once (a larger drop at the pins, on rings at different
codes), which the bench does not separate. It matters to the count (section
8). No complete count fell inside the records, which hold 1.18 to 1.21 beats
from a start phase that the deck fixes.

6 Time step and the simulator's floor
-------------------------------------

The short form was run at 10 ps at ss_cold and ff_hot (``make
pulling-timestep PULL_CORNER=CORNER``, reports
``doc/runs/pulling_timestep_CORNER.txt``). The lock range, the peak of the
summed harmonics, moved by +0.0015 % points at ss_cold and +0.0048 % points at
ff_hot, past the tenth of the row's margin that the check allows (0.0012 and
0.0024 % points). The largest move of a single harmonic was 0.0010 % points
at ss_cold (the 15th) and 0.0028 % points at ff_hot (the 31st, a cross-term
at count − 15). At 10 ps
the figures are 0.0393 and 0.0308 %, still within the limit. The bench stays
at 20 ps, and the miss is listed in signoff/pending as plan:miss:pulling_timestep.
A run at 10 ps would cost about 1.5 times as much, and its longest single run,
at ss_cold, would take about 28 minutes of the 60 that CI may take.

The floor study (``studies/pulling/floor.py``, reports
``doc/runs/pulling_floor_CORNER.txt``) runs ring A in one bfd_osc and ring B
in another, each on its own ideal source, with the same codes, step and fit,
so that only the simulator's shared time step couples them. It read
0.0011 % at tt, 0.0071 % at ss_cold and 0.0039 % at ff_hot, against 0.0359,
0.0378 and 0.0259 % for the pair, so the numerical part of the figure is a
fifth of it at most.

7 Decoupling
------------

The decoupling study (``studies/pulling/decoupling.py``, report
``doc/runs/decoupling_tt.txt``) ran the bench at tt on bfd_osc built with
2, 4, 6 and 8 rows of decoupling a ring, each extracted and reduced, and on
the nominal netlist with its 160 decoupling devices deleted (the wiring
kept), which ``signoff sim`` refused as no extraction of the cell and which
was run through the bench's script directly, outside the sign-off. The area budget of bfd_osc was
taken as 12,000 um2, an estimate that leaves 6,000 um2 of the core_area row
for the logic and 2,000 um2 for routing, so 8 rows (11,493 um2) is the
largest size. Its results, fitted with the fit that CI runs, are listed
below.

=========== ============ ============== ========== ==========
Decoupling  Area (um2)   C a ring (pF)  lock_pct   pull_h15
=========== ============ ============== ========== ==========
none        7,607        0              0.18103    0.05194
2 rows      5,665        5.33           0.05197    0.02063
4 rows      7,607        10.66          0.03587    0.00911
6 rows      9,550        15.98          0.02929    0.00560
8 rows      11,493       21.31          0.02941    0.00391
=========== ============ ============== ========== ==========

Without decoupling, and with 2 rows, the row fails at tt. Each doubling of
the capacitor about halves the 15th-harmonic pull, while the 1st harmonic,
which the stand-in load drives from the pins, falls only from 0.0042 to
0.0024 %. Above 6 rows the figure no longer falls, because the cross-terms
at count − 15 that the short form cannot separate dominate it. The nominal
4 rows are kept: they meet the row at every corner, and 8 rows would add
3,886 um2 and about 21 pF of gate to the pair for a figure no smaller. The lock range is
thus met, and the study is recorded here, not as an attempt at an unmet row.

8 Full beat
-----------

``make full-beat`` runs one whole beat of the pair at tt with the stand-in
load through the source model, at the first pointer whose Adler count (from
the trim model of the trim short form and the lock range of the pulling short
form, both at tt) reaches the lock threshold of 272: pointer 54, ring A at
code 54 and ring B at code 63. A reference run to the start of the record
gives ring A's phase there, and ring B's restart is delayed so that the
record starts five periods before a beat and holds one whole count. The
report is ``doc/runs/full_beat_tt_272.txt``; its run took 2,246
core-seconds on commit 32268a2, and its waveforms were fitted again with the
fit that CI runs. Its figures are listed below.

================================================ ==========
Figure                                           Value
================================================ ==========
Detuning alone (%)                               0.36924
Detuning fitted to the pair (%)                  0.36169
Lock range of the short form at tt (%)           0.03587
Lock range fitted to the full beat (%)           0.02169
Adler count, detuning alone, short-form K        271.12
Count of the full beat                           276
================================================ ==========

The count of the full beat lies 1.8 % above the Adler count, within the 5 %
that the check allows. The difference is the static offset of section 5:
with the detuning fitted to the pair and the full beat's lock range, the
Adler count is 276.0. The
calibration and drift benches, which take their counts from readings of the
rings, must therefore read the detuning with both rings and the load
running, or carry that offset.

A second full beat (``make full-beat FULL_COUNT=480 FULL_NEAREST=--nearest``,
report ``doc/runs/full_beat_tt_480.txt``, 3,649 core-seconds on commit
32268a2) ran at pointer 58, whose Adler count lies nearest 480, so that a run
of the plan's full-beat rule holds a count near the top of the window. Its
count was 484, 2.3 % above the Adler count of 472.95 from the detuning alone
(0.21402 %, against 0.20647 % fitted to the pair), and its lock range
0.02186 %. Both full beats thus stay in 200 to 500.

The full beat also holds the fit to a second simulation. At a count of 276
every harmonic to the 90th is resolved and the cross-terms turn far from any
fitted harmonic. Harmonics 1, 2, 3, 13, 15, 16 and 30 agree with the short
form within 0.0002 % points, while the short form's 35th, 36th and 37th
(0.0037, 0.0088 and 0.0064 %) read 0.0001 % or less in the full beat. No
harmonic above the 45th exceeds 0.0003 %. The short form's lock range is
thus 1.65 times the full beat's at tt (1.64 times at pointer 58), an upper
bound as section 3 expects.

9 Cost
------

The short form costs 676 to 1,227 core-seconds a corner, about 45 core-minutes
for three corners against the 12 that the plan allots, and it stands open as
plan:budget:pulling ("Flow costs of the SKY130 block", section 3). The long
forms ran outside CI, each with its cost in its report: the time-step check
took 1,567 core-seconds at ss_cold and 1,032 at ff_hot, the full beats 2,246
and 3,649 at tt, the floor 1,049 at tt, 1,730 at ss_cold and 875 at ff_hot,
and the decoupling study 4,469 for its five sizes.
