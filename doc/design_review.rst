Design review
=============

The block has two ring oscillators with 6-bit varactor trim banks, a sampler, a
10-bit counter, a capture register and a calibration loop. Only bfd_osc (the
ring pair with its supply filters and guard ring) and the logic cells are built
so far. Most findings therefore wait for benches and cells that do not exist
yet, and each such row names the bench or row that will cover it. The plan of
record is "BFD TRNG Core Generator: Architecture", and a section number below
refers to it unless another document is named.

1 Findings of the first review
------------------------------

The findings of "Design review of the architecture" (section 1) are listed
below with the fix that the plan carries and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - Mismatch that the trim compensates at 27 °C returns at other supplies
       and temperatures, because its threshold part scales with gm/ID and the
       varactor step does not. A part with a mismatch of 1σ of the old budget
       left 200 to 500 at 1.62 V and -40 °C, while the old drift row ran with
       m = 0 and passed.
     - high
     - Threshold σ(ΔT/T) near 0.1 % from large-area stage devices, a ring near
       200 MHz at tt, a lock threshold of 272 that centres the drift margin,
       track mode and the binding row drift_mc.
     - Not covered yet. The drift and drift_mc rows (drift bench on bfd_osc),
       the 500-sample make target and the track case of the loop bench will
       cover it. Case 3 below shows that pulling through the supply narrows the
       low side of this margin.
   * - R2
     - The first capture after reset, a load or enable counts a partial beat,
       so the capture row failed on a clean design and a restored pointer with
       the loop free locked one step high.
     - high
     - Arming. The first beat after reset_n, trim_load or enable only restarts
       the counter.
     - Not covered yet. The capture row (capture bench on bfd_core) and the
       load case of the loop bench will cover it. Cases 2 and 5 below show two
       ways in which arming as written still fails.
   * - R3
     - The CI budget did not close with five corners, 64-code trim runs at fine
       steps and a 40-sample calibration, and the planned total alone exceeded
       60 minutes on 2 cores.
     - high
     - Three corners per kit, a continuous PWL trim sweep, startup on bfd_osc,
       drift with an internal grid and measured costs in step 1.
     - Partly covered. "Flow costs of the SKY130 block" measures the checks
       and the ring bench on extracted bfd_ring and rewrites the budget of the
       whole block. At its estimates the budget does not close, so it stands
       open as plan:budget:ci until bfd_osc is timed.
   * - R4
     - Full-block runs were far over budget, and a capture run at the slow
       corner exceeded the 30-minute run limit of signoff.
     - high
     - Capture with the beat phase preset, and bfd_core timed before step 5
       with its minutes set from the measurement. Since the fourth revision
       capture runs at every corner, each interval in a preset run of its own
       ("Design review of the architecture", section 6, R28).
     - Not covered yet. The measured run time of bfd_core before step 5 and the
       capture row at every corner will cover it.
   * - R5
     - A bisection on the count 1/\|Δμ\| crosses the pole where Δμ changes sign,
       so a negative mismatch led the search away from the lock point and gave
       a false calibration failure.
     - medium
     - Search on the signed Δμ ≤ 1/272, with pointer 0 handled as the hardware
       does.
     - Not covered yet. The unit test of the calibration search with m of both
       signs against a step-by-step replay of the loop's rule (step 6) will
       cover it.
   * - R6
     - Two planted faults voided runs instead of failing rows. A latched ring
       left the period measurement empty, and a cut restart net had no DC path.
     - medium
     - The ring bench counts crossings in a fixed window and prints 0 for a
       stalled ring, the capture bench prints 0 for missing captures, and
       rshunt = 1e12.
     - Partly covered. The ring bench (ring.sp with ring_freq.py) counts
       full-swing edges in a fixed window and prints 0 for a stalled ring, and
       the sign-off SPICE options carry rshunt = 1e12. The sign-off
       configuration plants the stage-short fault against the ring_freq row.
       The capture bench's 0 for missing captures and the counter-reset fault
       are not covered yet and come with the capture bench in step 5.
   * - R7
     - The current budget under-counted the flip-flops clocked at ring B, so
       the matched design exceeded the 1.5 mA limit at the fast corner.
     - medium
     - A logic budget of 0.45 mA with gated clocks on the capture and loop
       flops, and a lower ring frequency.
     - Not covered yet. The current row on bfd_core at the fast corner will
       cover it. The synchronisers and the fresh-sample flag added by cases 2,
       4 and 5 run on the free-running ring B clock and must be counted in the
       logic budget.
   * - R8
     - Both jitter stretch rows are out of reach by construction, because
       kT/C jitter and Pelgrom mismatch both scale as C^-1/2.
     - medium
     - Kept as stretch rows with the bound and the best figure recorded, and
       no binding row is traded toward them.
     - Not covered yet. The jitter bench on bfd_osc (step 4) and three
       recorded attempts before a release will cover it.
   * - R9
     - The trnoise check compared white noise with a .noise integral that
       flicker dominated, so sources sized to pass would inflate σ.
     - medium
     - Sources sized from the white floor at ten times the flicker corner and
       compared over a band where flicker is under 5 % of white.
     - Not covered yet. The trnoise comparison test of the jitter step
       (step 4) will cover it.
   * - R10
     - The calibration rows were measured without the loop, so a comparator
       that reads the previous capture would lock one pointer late and still
       pass.
     - medium
     - The loop logic as its own extracted cell bfd_loop, with a stimulated
       bench and the binding row calibration_logic.
     - Not covered yet. The calibration_logic row (loop bench on bfd_loop,
       step 6) will cover the logic. Case 1 below shows that the plan as
       written wires exactly this fault into the core, where a stimulated bench
       of bfd_loop cannot see it, so a closed-loop run is added.
   * - R11
     - The model's count and the circuit's count differ by 1.5 counts, which
       moves the bit bias at the operating point.
     - medium
     - A second model stream with the circuit's count definition for the
       operating-point statistics.
     - Partly covered. The circuit-definition stream of the count model has
       its mean within 0.2 counts of 1/Δμ - 1 at Δμ of 0.2, 0.28 and 0.5 %
       and its σ_G within 3 % of the equation-2 stream's, in the tests of the
       model ("Count model", section 3). The behavioural Verilog model within
       0.2 counts of that stream is not built yet.

2 Cases of the second review
----------------------------

The five cases of the second review were checked against the plan's own text
and run on models of the rules as the plan states them. The models step on the
rising edges of ring B, with a period of 5 ns for ring B and 5 ns times
(1 - Δμ) for ring A, Gaussian period jitter of σ/T = 1.5e-4 and seeded draws.
The sampler, the two resolving flops, the guard of 8, arming, capture and the
loop follow the plan, and each fix is a switch of the same model. Case 3 was
also probed with ngspice (section 2.1 below).

Each row below gives the figures that the named study script printed for the
plan as written, the verdict, the rule that the design must follow and its
status. No part that a case concerns is built yet, so each rule is the
description that the future part must meet, and each case carries the pending
key shown until that part meets it. Cases 3, 4 and 5 were run with the fix of
case 1 in place, so that each shows its own fault.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 26 10

   * - Case
     - Plan as written
     - Verdict
     - Rule
     - Status
   * - 1. The loop compares the capture register, which still holds the
       previous count on the capture edge, so it decides one capture late and
       locks one pointer past the first pointer whose count reaches 272.
     - case1_loop_reads_previous_count.py. At s = 0.1 % with pointers at Δμ
       of 0.37, 0.27 and 0.17 %, the loop locked at pointer 62 with a mean
       count of 587.2 and cal_done high (369.6 at pointer 61 with the fix).
       Over 60 values of m at s = 0.04 % the locked counts were 277.7 to 348.1
       and the low-side drift margin 0.087 % (271.2 to 305.1 and 0.127 % with
       the fix). At s = 0.1 %, 23 of 60 locked with the count outside 200 to
       500, up to 605.3 (none with the fix).
     - Holds. Section 1.4 compares count, which section 1.1 defines as the
       last captured count, and section 1.3 clocks the loop on the capture
       edge. The loop bench drives bfd_loop with its own counts and
       cannot see this wiring.
     - The comparison reads the counter value that is captured on the same
       edge. A closed-loop run of counter, capture register and loop checks the
       final pointer.
     - The cycle model of the logic holds the rule, with a test of the
       case's own figures ("Count model", section 7). The circuit is not
       built yet (plan:case:1)
   * - 2. A short trim_load never reaches the pointer, because the pointer
       flops are clocked only on capture edges and the first beat after a load
       only arms the counter.
     - case2_trim_load_missed.py. With m = 0, s = 0.04 %, cal_hold high and a
       100 ns trim_load with trim_in = 54, the pointer stayed at 0 for all 40
       pulse phases and the mean count was 38.7 instead of 276.8. The load was
       taken only with pulses of 400 ns or longer, two beats of 193 ns at
       pointer 0. The capture bench with the load missed (trim_in = 13) read 39,
       38 and 39, a ratio of 0.958 to 0.983 to 1/Δμ, and the row passed. With
       the fix the pointer took 54 for all 40 phases, also with 15 ns pulses.
     - Holds. The plan gives the load no clock edge of its own (sections 1.1
       and 1.3).
     - trim_load is synchronised to the free-running ring B clock, and its
       synchronised rising edge clocks the pointer flops once with trim_in and
       arms the counter, without a capture. trim_load is held for at least
       three ring B periods. The capture bench checks that trim_out equals
       trim_in.
     - The cycle model of the logic holds the rule, with a test of the
       case's own figures ("Count model", section 7). The circuit is not
       built yet (plan:case:2)
   * - 3. Rings that pull toward each other near the operating point pass every
       binding row, because the calibration and drift benches infer the count
       from ring periods in a short window and the capture row runs at
       Δμ = 2 %.
     - case3_injection_pulling_spice.py. Two schematic rings at Δμ = 0.366 % on
       one supply with 5 pF of decoupling beat at 0.6640 MHz against 0.7525 MHz
       on separate ideal supplies, with one complete count of 309 against 274
       (section 2.1 below). They did not lock.
       case3_injection_pulling.py. With an assumed lock range of 0.4 %, the
       plan's 140 ns bench reported 274.3 to 317.5 while its pointer lay inside the
       lock range for 4 of 8 coupling phases, and the capture row's count moved
       by 2.08 %. The loop itself locked at 299.4 to 300.3 with cal_done high,
       and a drift of -0.13 % in Δμ then stopped the beats in 8 of 8 runs.
       With the probe's pulling the same drift gave 457 to 613, against 429
       without pulling.
     - Partly. No binding row sees pulling, and the probe shows that one
       supply with 5 pF of decoupling slows the beat by 12 % at the operating
       point. The loop does not wait forever after reset, because it judges
       real beats and locks before the pair enters the lock range. The failure
       shows instead as lost drift margin.
     - At least one full beat of the ring pair at the calibrated pointer is
       simulated with both rings on one supply through a realistic impedance,
       and CI fails outside 200 to 500. This runs on extracted bfd_osc in
       step 3 and on bfd_core in step 5.
     - Partly covered. On extracted bfd_osc ``make full-beat`` gave counts
       of 276 at the lock threshold and 484 near 480, and the lock_range
       row holds at every corner in CI ("Pulling bench of bfd_osc",
       sections 5 and 8). The plan's third revision moved the full beat out
       of CI (section 8), so CI fails on the lock_range row, not on the
       full-beat count. The run on bfd_core is not built yet (plan:case:3).
   * - 4. cal_hold and track reach the pointer flops without synchronisers, so
       a release of cal_hold near a capture edge lets some pointer bits step
       while others hold.
     - case4_unsynchronised_hold.py. With m = -0.1 %, s = 0.04 %, pointer 31
       and cal_hold released within 30 ps of a capture edge (40 ps spread of the
       flops' sampling instants), the pointer after that edge was neither 31
       nor 32 in 489 of 1000 runs (57 values from 0 to 63). The loop then
       locked with the count outside 200 to 500 in 55 of 1000 runs, 22 of them
       at pointer 63 with a count of 1000.0 and Δμ = -0.10 %. A release at a
       random instant hits the window with a probability of 9.6e-5. With the
       fix every run held 31 on that edge and locked at pointer 52.
     - Holds, at a low rate per release. The plan leaves the synchronisation of
       the outputs to the system (section 1.1) and says nothing of the inputs.
     - cal_hold and track pass through two-flop synchronisers on the
       free-running ring B clock before any loop logic uses them. trim_in is
       stable while trim_load is high.
     - The cycle model of the logic holds the rule, with a test of the
       case's own figures ("Count model", section 7). The circuit is not
       built yet (plan:case:4)
   * - 5. The sampler flops keep their last value while enable is low. A stale
       0 followed by a fresh 1 after the restart looks like a beat, uses up
       the arming, and the next beat is captured as a partial count.
     - case5_stale_sampler_bit.py. Locked at a mean count of 300 with the
       resolved bit 0 when enable fell, the first capture after the restart
       was 297, 270, 225 and 180 for a clock-to-data skew at the sampler of
       0.05, 0.5, 1.25 and 2.0 ns. Over 200 restarts at random instants with
       1.25 ns skew, 113 gave a first count more than 10 % low (near 225). The
       capture row with a disable and re-enable step read 38, 50 and 50 at a
       mean count of 50 and failed. With the fix none of the 200 was wrong.
     - Holds. Section 1.3 arms on the first beat after enable rises, but does
       not require that beat to come from samples taken after the restart.
     - After enable, reset or a load, the counter is armed only by a beat
       whose three low samples were all taken after that event. The capture
       bench includes a disable and re-enable sequence.
     - The cycle model of the logic holds the rule, with a test of the
       case's own figures ("Count model", section 7). The circuit is not
       built yet (plan:case:5)

2.1 Supply probe of case 3
~~~~~~~~~~~~~~~~~~~~~~~~~~

The probe (case3_injection_pulling_spice.py) ran two instances of the schematic
netlist of bfd_ring, as built with a trim unit of 0.42 by 0.22 um before the
unit was lengthened to 0.25 um, on SKY130 tt at 27 °C, with reltol = 1e-4, a maximum time
step of 25 ps and one thread a run. Alone on an ideal supply, ring A at code 0
ran at 4845.857 ps (206.362 MHz) and ring B at code 9 at 4863.658 ps, a Δμ of
0.366 % at 0.041 % a step. Code 9 is the code nearest to a Δμ of 0.35 %. The
shared supply is an ideal 1.8 V source behind 5 ohm and 1 nH, which stand for
the supply grid, a bond wire and the package, with a decoupling capacitor on the
block node. A value of 5 pF was taken as the nominal case, and 1 pF and 20 pF
bracket it. The ground is ideal and the substrate is not modelled, so the probe
couples the rings through VDD only. Note that the block's own supply straps
(section 1.5) still meet at the one VDD pin. Each run covered
3,475 ns, that is 2.3 to 2.7 beats.

The results are listed below. The pulling figures are the amplitudes of a
fit of Adler's law to the slip of the beat phase on each B period.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - Separate ideal supplies
     - One supply, 1 pF
     - One supply, 5 pF
     - One supply, 20 pF
   * - Period of ring A, ring B (ps)
     - 4845.037, 4862.767
     - 4848.961, 4867.154
     - 4864.038, 4879.797
     - 4862.091, 4879.744
   * - Δμ from the mean periods
     - 0.3646 %
     - 0.3738 %
     - 0.3229 %
     - 0.3618 %
   * - Beat frequency from the phase difference
     - 0.7525 MHz
     - 0.7709 MHz
     - 0.6640 MHz
     - 0.7440 MHz
   * - Complete count of A sampled on B
     - 274
     - 267
     - 309
     - 276
   * - Spread of the slip per B period
     - 0.0216 %
     - 0.0191 %
     - 0.1161 %
     - 0.0354 %
   * - Pulling on the first harmonic
     - 0.0007 %
     - 0.0004 %
     - 0.0126 %
     - 0.0013 %
   * - Pulling on the 15th harmonic
     - 0.0211 %
     - 0.0032 %
     - 0.1664 %
     - 0.0446 %
   * - Supply ripple, peak to peak
     - none
     - 30.94 mV
     - 11.70 mV
     - 3.76 mV
   * - ngspice time for 3,475 ns
     - 674 s
     - 854 s
     - 687 s
     - 698 s

The rings kept beating in every run, so they did not lock at a Δμ of 0.366 %.
With 5 pF the beat ran 12 % slower than on separate supplies, and the single
complete count rose from 274 to 309. The pulling acts on the 15th harmonic of
the beat phase, once for every stage transition of the 15-stage ring. The
0.0211 % on separate supplies is the floor of the fit, set by the time grid that
the simulator shares between the rings. The slower beat is not a static supply
effect, because each ring alone at the shared run's mean supply of 1.79712 V gave
a Δμ of 0.3651 % on an ideal source and 0.3677 % behind its own 5 ohm, 1 nH and
5 pF. Adler's law with a detuning of 0.3651 % and a pulling of 0.1664 % gives a
mean slip of 0.325 %, close to the 0.323 % measured. On this network the rings
would lock at a Δμ below about 0.17 %. With 1 pF the pulling fell to the floor
but the beat ran 2.4 % faster, and with 20 pF the beat ran 1.1 % slower. The
coupling thus depends strongly on the decoupling, and the extracted layout will
change it again, so these figures hold for this schematic and these networks
only. The shared run with 5 pF took 687 s for 3,475 ns, about 0.2 s of one core
per simulated ns, so one beat at a count of 300 (about 1,500 ns) costs about
5 core-minutes on the schematic pair.

3 Rules added by the second review
----------------------------------

The rules below are added to the plan as requirements of the parts that are not
built yet. Rules 1, 3 to 6 and 9 carry the corrections of the review in
section 4 (findings 5, 7 and 8).

1. The calibration loop must judge the counter value that is captured on the
   same ring B edge, and never the capture register. The counter, the capture
   register and the loop flops must be timed together at every corner, either
   all on the free-running ring B clock with clock enables or with the gated
   clock balanced against the counter's clock.
2. A closed-loop run of counter, capture register and loop must check that the
   final pointer is the first pointer whose captured count reaches 272, on
   extracted bfd_core at ff_hot.
3. trim_load must pass through a synchroniser on the free-running ring B clock.
   Its synchronised rising edge must load trim_in into the pointer once,
   without a capture, and put the counter into the waiting state of rule 7. A
   load is taken only while enable is high and ring B runs, so the system
   loads after it raises enable and confirms the load by reading trim_out.
4. trim_load must stay high for at least 30 ns, three ring B periods at
   ss_cold with margin, and trim_in must be stable while trim_load is high.
5. The capture bench must check that trim_out equals trim_in after the load,
   also for a load given while enable is low and repeated after it rises.
6. cal_hold and track must pass through two-flop synchronisers on the
   free-running ring B clock before any loop logic uses them. The datasheet
   must state that a change of cal_hold takes effect two ring B periods later.
7. After enable rises, after reset_n is released and after a load, the counter
   must be armed only by a rising edge of the resolved beat signal whose three
   low samples were all taken after that event, as "BFD TRNG Core Generator:
   Architecture" (section 1.3) states it.
8. The capture bench must include a disable and re-enable sequence and judge
   the first three captures after it.
9. At least one full beat of the ring pair at the calibrated pointer must be
   simulated with both rings on one supply through a realistic impedance, on
   extracted bfd_osc in step 3 and on bfd_core in step 5. The run must hold a
   count of 500, that is 20 ns and 501 periods of ring B at code 63 with the
   beat phase preset, and CI must fail when the count lies outside 200 to 500
   or no beat completes.
10. The cost of the full-beat run of rule 9 must be measured on the extracted
    cells and entered in the flow budget.
11. The current budget of the logic must include the flip-flops that the
    synchronisers and the arming rule add on the free-running ring B clock.

4 Review of the changes to the plan
-----------------------------------

The changes C1 to C9 of "Changes to the plan" were given to one reviewer who
saw only the specification, the plan and the documents that the changes cite.
The reviewer tried to break them with concrete cases, worked out in hand
calculations and on a drawn model of the ring of its own (15 stages with the same devices and bank,
no parasitics, 199.1 MHz at tt), since it did not read the project's
netlists. Its corner ratios of frequency and step agreed with the extracted
ring within 0.4%. The findings are listed below with the fix made and the
test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The time step of C7 rested on periods averaged over 15 periods. A
       64-code sweep of one settling and one measured period a code at 50 ps
       and reltol = 1e-4 gave single steps with a spread of 0.010% at
       ss_cold and a least step of 0.0196% where the true steps were 0.040%
       to 0.043%, a false failure of trim_step.
     - high
     - C7 rewritten. Such benches start from 10 ps and reltol = 1e-4 (spread
       0.0002% in the review) and show their setting by a half-step check of
       single periods on the extracted cell. The budget is priced at it.
     - The trim bench's time-step check: its short form at 5 ps against
       10 ps on extracted bfd_osc at tt and ff_hot, by the command of ``make
       trim-timestep`` ("Trim bench of bfd_osc", section 4), which closed
       plan:review:1.
   * - 2
     - Two rings in one run at 50 ps and the default reltol locked to each
       other in the simulator. At ss_cold with a true Δμ of 0.366% the run
       read 0.0001% over 300 ns. At reltol = 1e-5 the counts straddled 500.
     - high
     - C7 covers benches that read Δμ from two rings in one run. At 10 ps
       and reltol = 1e-4 the review read Δμ within 0.0005%.
     - Not covered yet. A time-step check on extracted bfd_osc at ss_cold at
       Δμ near 0.2% and 0.37% in step 3 (plan:review:2).
   * - 3
     - The drift budget leaves out that the trim step itself moves with
       supply and temperature, so the trim offset of about nine steps drifts
       on its own. On extracted bfd_ring at tt the mean step is 0.928 times
       as large at 1.62 V and -40 °C and 1.094 times at 1.98 V and 125 °C
       (``signoff sim signoff/bfd_sky130.toml ring --corner tt --at vdd=1.62
       --at temp=-40``, and likewise at 1.98 V and 125 °C). With the
       review's factors of 0.917 and 1.075, a part with m = -0.25% of
       threshold mismatch locks at pointer 48 with a count of 285 and reads
       546 at 1.62 V and -40 °C. The review's Monte Carlo gave a 10-sample
       pass chance of drift_mc of 0.81, against 0.98 with a constant step.
       Its model also gave ring-level threshold factors of 1.89 and 0.56 for
       PMOS against the plan's 1.47 and 0.72.
     - high
     - No fix yet. The drift budget and the optimiser's drift constraint must
       carry the term (k - 1)·(63 - p)·s, with k measured on the extracted
       ring, and the threshold factors must be measured at ring level. The
       ways out are a fixed offset element with a small supply and
       temperature coefficient, a smaller threshold mismatch, or a varactor
       whose switched charge depends less on VDD - VT.
     - Not covered yet. The drift and drift_mc rows and the 500-sample make
       target with the term included (plan:review:3).
   * - 4
     - The CI budget of "Flow costs of the SKY130 block" took its capture
       span at 200 MHz and without the restart of rule 8, gave the full beat
       2,000 ns where a count of 500 needs 3,200 ns, and priced two-ring
       benches at a setting that fails finding 2. The longest single runs
       exceeded the 30 minutes that the sign-off allows a run.
     - high
     - Section 4 of that document rewritten with spans from the measured
       periods, rules 8 and 9 and the settings of findings 1 and 2. The total
       is now about 1,590 core-minutes a kit, and the long runs must be
       split. Samples run at the typical corner only, as the sign-off runs a
       row with samples, so the review's case of samples at every corner does
       not arise.
     - Replaced by the plan's second revision, whose allotments rest on
       measured costs. The cost of extracted bfd_osc is measured in "Flow
       costs of the SKY130 block" (sections 1 to 3), and each bench over its
       allotment stands open as plan:budget:BENCH.
   * - 5
     - A full-beat run of 2,000 ns holds one count only up to about 312, so a
       lock at 300 slowed 12% by pulling (336) would read as no beat.
     - medium
     - Rule 9 now asks for a run that holds a count of 500.
     - ``make full-beat FULL_COUNT=480 FULL_NEAREST=--nearest`` on
       extracted bfd_osc held a count of 484 at pointer 58
       (``doc/runs/full_beat_tt_480.txt``); the run on bfd_core stays open
       as plan:case:3.
   * - 6
     - ngspice 45 runs no ``.noise`` under ``option klu``. It prints "Noise
       simulation is not (yet) supported with 'option KLU'" and exits with
       status 0, so the trnoise sizing and the check of R9 would read
       nothing. A rerun of the review's deck printed the same message.
     - medium
     - C6 now asks noise analyses to select the sparse solver and to fail
       when their noise vectors are missing.
     - Not covered yet. The noise-sizing test of step 4 under the sign-off
       options (plan:review:6).
   * - 7
     - A trim_load given while enable is low is never seen, because ring B
       is stopped. Rule 4 gave the pulse in ring B periods, which the system
       cannot see. Rule 3 let the load arm the counter, which rule 7 forbids.
       Rule 6 did not state the latency of cal_hold.
     - medium
     - Rules 3 to 6 rewritten.
     - plan:case:2 and plan:case:4, with the load-while-disabled case of
       rule 5 in the capture bench.
   * - 8
     - With the loop on the gated capture clock, the gated clock arrives
       about when the counter restarts. Standard-cell figures at the fast
       corner used as a proxy gave 0.295 ns for the gated clock against
       0.214 ns of clock to output plus 0.05 to 0.08 ns through the
       comparator. If the race is lost the loop reads 1 and ends in cal_fail.
     - medium
     - Rule 1 asks for one timing of counter, capture register and loop at
       every corner, and rule 2 for the closed-loop run at ff_hot.
     - plan:case:1.
   * - 9
     - At ss_cold with s = 0.035% the pointer covers m from -1.84% to
       +2.57%, where the plan states -2.2% to +2.9% at 0.04%.
     - low
     - None needed. The coverage is still more than 12σ of the 0.15% budget,
       and C4 records it.
     - The calibration_corners row, pending.
   * - 10
     - The pex_shift stretch row is already missed: 19.2% against 15%.
     - low
     - None now. The row stays open with its figure, and the wiring of the
       spines and tracks is the lever.
     - plan:row:pex_shift.
   * - 11
     - The two turns of the folded row (stage 8 to 9 and 15 to 1) span one
       position, not two.
     - low
     - Text corrected in the ring datasheet and in C3. The extra wire is
       about 0.25% of a node.
     - No run needed.

The review also worked through the following and found them sound: the mean
steps follow from the stated frequencies, a unit on the NAND2 output would
weigh 1.256 times a unit elsewhere (units on inverter nodes lie within 3.1%),
its 64-code reference sweeps were monotonic with the least step at 31 to 32
(0.96 of the mean at tt), dummy units on vdd load a node like code-0 units,
the lock window spans 272 to 301 at s = 0.035% and 272 to 309 at 0.044%,
the smallest count at the edge of coverage is 16.9 against the guard of 8,
the rings and logic stay under 1.5 mA, its model started in the fundamental
mode within 14.2 ns at ss_cold, and the longest search takes 67 us.

5 Findings of the review of the second revision
-----------------------------------------------

The findings R12 to R16 of "Design review of the architecture" (section 3)
are listed below with the fix that the plan carries and the test or run that
covers each. Steps are those of the plan's order of work (section 10).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R12
     - Straps of its own do not isolate a ring. At the 15th harmonic (2.42 GHz
       at tt) the transfer impedance between the rings stays near 4 ohm with
       0.2 to 2 ohm straps and 20 pF, and scaled to the extracted rings the
       lock range comes to about 0.056 % at tt and 0.079 % at ss_cold, over
       the 0.05 % limit. The pulling bench also lacked the logic's current on
       ring B's edges.
     - high
     - Each ring behind its own resistor of about 20 ohm into about 10 pF,
       and a stand-in load for the logic's charge in the pulling bench.
     - Partly covered. bfd_osc is built with a poly resistor and 1,280 um2
       of MOS decoupling a ring. The drawn filter measured 18.9 ohm and
       10.88 pF, against 18.48 ohm from the poly's sheet resistance and
       10.66 pF from the gate oxide, and the extracted
       one 36.9 ohm and 11.2 pF, with 8.8 ohm of wiring between the ring and
       its decoupling ("bfd_osc: ring oscillator pair with filtered
       supplies", section 5). The pulling bench measures the lock_range row
       at every corner with the stand-in load, 0.026 to 0.038 % as an upper
       bound, and the full beat at tt gives 0.022 % ("Pulling bench of
       bfd_osc", sections 5 and 8). The repetition on bfd_core is not
       covered yet (plan:case:3 and plan:review:P8).
   * - R13
     - The drift budget left out the step's own factors. With m = -0.25 %,
       s = 0.04 % and K = 0.02 % the loop locks at p = 48 (count 285) and
       reads 530 at 1.62 V and -40 °C. A seeded model fails 1.6 % of parts.
     - high
     - Step factors in the drift budget, a fixed offset element on ring B with
       its drift measured, more gate area bought with less logic current, and
       under 0.02 % failures a part.
     - Not covered yet. The drift and drift_mc rows and the 500-sample make
       target (step 8, plan:review:3).
   * - R14
     - Capture and loop flops on the free-running clock add 0.39 to 0.47 mA,
       so the block draws 1.64 to 1.72 mA against 1.5 mA.
     - medium
     - A gated ring B clock for the capture, toggle and loop flops, balanced
       against the counter's clock and timed with it at every corner.
     - Not covered yet. The current row at ff_hot (step 7) and the logic
       bench at every corner (step 6).
   * - R15
     - The logic bench cannot reach the lock threshold within its allotment:
       a lock boundary alone costs 32 core-minutes unpreset.
     - high
     - The logic bench presets its flip-flops by .ic in many short runs, and
       the long unpreset sequences run as a make target.
     - Not covered yet. The cost of the logic bench in "Flow costs of the
       SKY130 block" and the long-sequence make target (step 6).
   * - R16
     - The flow budget did not close at its own costs: at least 256
       core-minutes a kit against 152, and 64 minutes for both kits on 8
       cores.
     - high
     - One measured period a reading, presets in the logic bench, every bench
       priced before it is built, and a netlist about 2.5 times cheaper at
       equal figures.
     - Partly covered, the measured part. Extracted bfd_osc costs 1.62
       core-seconds a simulated ns at 50 ps and 3.20 at 20 ps, four times the
       0.35 and 0.8 of two extracted bfd_ring instances, because of the
       decoupling's network. The ring, startup and pex benches together take
       more than their 5 core-minutes and stand open as plan:budget:ring,
       plan:budget:startup and plan:budget:pex ("Flow costs of the SKY130
       block", sections 2 and 3). The cheaper netlist is step 3a.


6 Review of the trim bench and the changes C10 to C12
-----------------------------------------------------

The trim bench as first built and the changes C10 to C12 of "Changes to the
plan" were given to one reviewer who had no part in them and saw the
requirements and the plan with those changes. It tried to break them with
concrete cases, worked out on models of the bank. The record of the review
itself was lost with the machine's temporary files, and the findings below
were written again from the fixes that were made for them. Each is listed
with the fix made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With κ fitted to the plan's five composites (3, 7, 15, 31, 63) alone,
       κ absorbs an error confined to the period of code 63. An error of
       −0.019 % at code 63, which takes the true step from 62 to 63 under
       0.02 %, left every residual within a quarter of the least step, so
       trim_step passed on a computed step.
     - high
     - The short form reads 40, 48 and 56 as well, so κ is fixed by the
       upper half of the bank and an error at 63 shows in its residual
       (C11). What κ can still absorb at code 63 alone is bounded at about
       0.011 %.
     - test_an_error_at_code_63_that_breaks_the_row_fails_superposition at
       −0.019 and −0.027 %. The gate still misses an error of +0.01 % at
       code 63 alone, because the fitted compression takes it up. That case
       fails and stays in as a strict xfail,
       test_superposition_catches_an_error_at_code_63_alone, listed in
       signoff/pending as plan:miss:trim_code63. An error that small moves
       the step from 62 to 63 by at most about 0.011 % points, and the
       measured steps lie at 0.033 % or more at every corner, so it cannot
       take that step out of the row; in the node model at tt an error that
       does (from −0.0186 % on) fails the gate, as the test above shows.
   * - T2
     - A slow node (a unit behind a resistive contact, whose weight falls as
       more of its units switch) puts its least step at a carry that the
       short form does not read (55 to 56, 59 to 60 or 61 to 62), at 0.011 to
       0.020 %, and κ fitted to five composites hid it.
     - high
     - As T1: the composites 40, 48 and 56 expose it in the residuals. No
       second planted fault was added, since one more fault run at three
       corners would cost about 60 core-minutes.
     - test_a_slow_node_fails_superposition on the node model of the drawn
       bank at four nodes and knees; the long form of all 64 codes at tt,
       ss_cold and ff_hot (section 5 of "Trim bench of bfd_osc").
   * - T3
     - The bench at 10 ps, one ring a run, three corners and the fault at
       every corner cannot meet the 18 core-minutes that the plan allots it.
     - medium
     - None in the bench. The overrun stands open as plan:budget:trim with
       its measured cost; the second reduction of the netlist is the lever.
     - "Flow costs of the SKY130 block", sections 3 and 4.
   * - T4
     - The long form ran at tt only, though the steps lie nearest the row's
       lower limit at ss_cold and nearest its upper limit at ff_hot, and a
       slow node can be worse at ss_cold.
     - medium
     - ``make trim-sweep TRIM_CORNER=CORNER`` runs the long form at any
       corner.
     - The long forms at tt, ss_cold and ff_hot, whose reports are
       committed (section 5 of "Trim bench of bfd_osc").
   * - T5
     - The window had no spare past its second period, so a step larger than
       the row's bound could push the measured period past the window and
       read the next code's period; the pilot read T0 from its first period,
       which the supply filter's droop lengthens.
     - medium
     - A spare of max(0.05·T0, 0.1 ns), windows sized for steps up to 0.2 %
       a code (a larger step voids the run with the window named), and T0
       from the pilot's last period.
     - test_window_plan_holds_settling_two_periods_and_spare and
       test_window_periods_refuse_a_dwell_too_short.
   * - T6
     - At ff_hot 0.75·T0 is 4.1 ns, below the 4.3 ns that the filtered
       supply takes to recover from the charge of 31 code lines, so the
       first reading after a major carry would start early.
     - medium
     - The settling time is 0.75·T0 and never less than 4.3 ns (C12).
     - test_settling_time_has_its_floor.
   * - T7
     - T0 comes from one reading at 10 ps, so a scatter of T0 enters every
       step.
     - low
     - None needed. A single period at 10 ps scatters by 0.0001 %, a
       two-hundredth of the least step.
     - The time-step check at tt and ff_hot (section 4 of "Trim bench of
       bfd_osc").
   * - T8
     - The cubic crossing was chosen at tt; at ff_hot the edges are faster
       and the samples around a crossing fewer.
     - low
     - None in the bench. The time-step check also runs at ff_hot.
     - The time-step check at ff_hot and the run at 20 ps there (section 4
       of "Trim bench of bfd_osc"), reports committed.

7 Review of the pulling bench and the changes C13 to C15
--------------------------------------------------------

The pulling bench, the Adler count and the changes C13 to C15 of "Changes to
the plan" were given to one reviewer who had no part in them and saw the
requirements (the issue that asks for the bench and the locked
specification), the plan, its earlier review, the changes and the bench's
document, with the fit and the Adler count as objects to run. It ran no
ngspice. It built synthetic ring pairs, integrated Adler's equation with the
coupling split between the rings, and fed their edges to the fit. The
findings are listed below with the fix made and the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The fit of harmonics 1, 2, 15, 30 and 45 alone misses a pull on any
       other harmonic. The first stage of each ring is a NAND2, so the pull
       has a part on every harmonic. A comb of fifteen bumps with one bump
       15 % larger and a true peak of 0.060 % read 0.043 %, with one bump
       30 % larger 0.035 %, and a pull of 0.08 % on the 14th, 16th, 44th or
       46th harmonic read 0.012 to 0.014 %, with residuals no larger than the
       bench's.
     - high
     - The fit takes every harmonic from the 1st to the count less four,
       and the 90th at most (C14). The review's cases then read within
       0.5 % of the truth. At a count near 50 the figure becomes an upper
       bound (P3).
     - test_a_pull_off_the_stage_harmonics_is_caught (3rd, 14th, 16th and
       44th at 0.8 and 1.2 times the limit) and
       test_a_comb_with_one_odd_stage_is_caught. The full beat at tt found
       no harmonic above the 45th larger than 0.0003 %.
   * - P2
     - An error of the edge times that follows the beat phase, such as the
       simulator's shared time step can make, reads as pull and leaves no
       residual: 576 fs at the 45th harmonic read as the whole limit at tt.
       The bench had no floor and no half-step run.
     - medium
     - A floor study runs each ring in its own bfd_osc on its own ideal
       source with the same step and fit, and the short form was run at
       10 ps at ss_cold and ff_hot.
     - Floor 0.0011 % at tt, 0.0071 % at ss_cold and 0.0039 % at ff_hot
       (``doc/runs/pulling_floor_CORNER.txt``). At 10 ps the lock range
       moved by +0.0015 and +0.0048 % points, past a tenth of the row's
       margin, and stays within the limit; listed as
       plan:miss:pulling_timestep ("Pulling bench of bfd_osc", section 6).
   * - P3
     - At a count near 50, products of one ring's stage harmonics with the
       other ring's own first harmonic fall on beat harmonics count − 15,
       count − 30 and count − 45, and in a record of 1.2 beats cannot be
       told from pull. C14 also named the wrong aliases of the 45th
       harmonic (the 1st, 6th and 14th at the three corners, not the 2nd to
       the 7th).
     - medium
     - The short form keeps these terms, so its figure is an upper bound,
       and the full beat at a count of 272, where they turn far from any
       fitted harmonic, is its reference. C14 corrected.
     - ``make full-beat``: at tt the short form's 35th to 37th harmonics
       (up to 0.0088 %) read 0.0001 % or less in the full beat, the
       harmonics of the pull agree within 0.0002 % points, and the short
       form's lock range is 1.65 times the full beat's.
   * - P4
     - The full-beat count against the Adler count within 5 % cannot catch a
       wrong lock range: at Δμ = 1/273 a 5 % change of the count needs K =
       0.11 %, and lock ranges of 0.035 and 0.060 % give counts under 1 %
       apart.
     - medium
     - The full beat is fitted as well, and its report lists its lock range
       and harmonics beside the short form's.
     - ``doc/runs/full_beat_tt_272.txt``.
   * - P5
     - The Adler count is exact for a pull on one harmonic. At K = 0.05 %
       and Δμ = 0.249 % other shapes of G move the count by −6.5 to +3.1,
       and at K = 0.1 % by −29 to +14.5.
     - low
     - None in this bench; the count stays the plan's. At the lock range
       measured on the full beat (0.022 %) the error scales to about a
       fifth of these. The calibration and drift benches may take the count
       as the mean of 1/(s + G) over the fitted coupling.
     - Open, for the calibration bench (plan:review:P5 in signoff/pending).
   * - P6
     - C13's reasoning said ring A completes 1 − \|Δμ\| cycles a period of
       ring B, where it completes 1/(1 + \|Δμ\|); the result stood. A detuning
       of 1e-300 raised a division by zero, not a refusal.
     - low
     - C13's text corrected. The Adler count takes two square roots and
       refuses a detuning that gives no finite count.
     - test_a_tiny_detuning_gives_a_count_or_a_clear_refusal.
   * - P7
     - The bench's count figure is usually empty, because a record of 1.15
       beats holds a whole count for one start phase in five.
     - low
     - The bench's document says so. The full beat places its record's
       start five periods before a beat.
     - "Pulling bench of bfd_osc", section 5; the full beat held one count.
   * - P8
     - The stand-in load is not shown to bound K from above. K follows the
       load current's parts near the 15th and 45th harmonics of ring B, not
       its charge, and osc_b drives one NAND2 input where the core will
       drive clk_b.
     - low
     - None yet. The load's charge is the plan's bound until bfd_logic is
       measured, and the pulling bench on bfd_core repeats the measurement
       with the real logic.
     - Open (plan:review:P8 in signoff/pending).

The reviewer found these parts sound, each run on synthetic pairs: a pull
split in any proportion between the rings reads the same lock range; the
cross harmonics take out edge motion of up to 7e-4 cycles in the other
ring's own phase and do not absorb a real pull, also with unevenly spread
edges; a slow drift of a ring's period reads high, never low; a record of
1.02 predicted beats fails; white edge noise reads high; C13's sign rule
lies within 0.11 counts of the exact form for both signs from 200 to 516
counts at K up to 0.05 %; garbled inputs to the Adler count are refused;
and the fitted detuning is the Δμ of section 1.3 of the plan. It reasoned,
without running them, that C15 and the stand-in's hand figures hold and that
the 2.5 % change of frequency between the bench's codes and the working
codes does not move K noticeably.

8 Review of the logic cells' second configuration, change C16
-------------------------------------------------------------

Change C16 of "Changes to the plan", which signs off the logic cells in a
second configuration of kind cells beside the block's, was given to one
reviewer who had no part in it and saw the requirements (the issue that asks
for the cells, the locked specification and the project's rules), the plan
and the change. It worked on copies of the project, ran the sign-off on
copies of both configurations, planted faults in copies of the cells and ran
its own ngspice decks of the clock gate. The findings are listed below with
the fix made and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Rows flipped to share the vss rail broke difftap.3. The substrate tap
       of every cell began 0.125 um above the bottom edge, so two mirrored
       rows put their taps 0.25 um apart against 0.27 um. A copy of the
       library with row = true and ``--only abutment`` found 98 KLayout and
       135 Magic errors. Neither configuration checks abutment, because the
       cells are blocks (row = false).
     - high
     - The tap now keeps half of difftap.3 from the bottom edge, and the row
       is 6.83 um high. As row cells the library would also need a site, a
       Liberty and a routed block, which the project does not have, so the
       abutment check stays a one-off run until bfd_logic places the cells.
     - A copy of the library with row = true, ``signoff run ... --only
       abutment``: no violation on 78 side-by-side junctions in 13 rows,
       flipped above and below. The standing check is the drc of bfd_logic,
       and plan:review:L1 stays open until it passes.
   * - L2
     - A clock gate without the keeper of its latch passed every check of
       both configurations, because ``logic`` read each vector 5.4 ns after
       applying it. At ff_hot, with clk held high and enable rising after
       the edge, gclk of the faulted cell rose after about 150 ns.
     - medium
     - The flop and the clock gate hold each vector for 1 us in the library
       (step_ns = 1000), and two planted faults stand in the library's
       configuration: the clock gate without its keeper and the flop whose
       slave latch ignores clear_n.
     - The faults check of ``signoff/bfd_cells_sky130.toml``: the keeper
       fault fails logic at ff_hot (gclk at 1.98 V after 900 ns where the
       model says 0), the clear fault at tt (q at 1.8 V after a clear with
       clk low).
   * - L3
     - No check measures the clock gate's enable setup and hold, the flop's
       recovery and removal of clear_n or a least clock pulse, because the
       library has no Liberty, so ``arcs`` does not run, and the cells bench
       changes enable well away from the clock's edge. The review's own
       scan of the extracted clock gate at ss_cold found cut or short pulses
       of gclk for enable falling 68 to 26 ps and rising 261 ps before the
       rising edge of clk, so the gate needs about 0.26 to 0.28 ns of setup
       there, more than the flop's 160 ps. No runt came from a change after
       the edge at ss_cold or ff_hot.
     - medium
     - Not closed: these figures are not yet measured by the project's
       bench. bfd_logic's timing must hold its enable paths to the clock
       gate's setup, and its reset to the flop's recovery.
     - plan:review:L3 in the pending list, with the review's figures.
   * - L4
     - The library's corners are its own, not the locked ones, because a
       configuration of kind cells that includes the locked limits turns
       into kind analog. A copy with ss_cold at 1.8 V and 27 °C and no
       ff_hot passed lock and logic. A cell, port or view added to one
       configuration alone would be signed off without the other's checks.
     - medium
     - A test holds both configurations alike: corners equal to the locked
       ones, the same kit and spice options, every logic cell in both, with
       the same views, ports and parasitics.
     - tests/test_configurations.py, with a changed copy for each kind of
       difference (a corner's supply, a dropped corner, the options, a
       dropped cell in either file, ports, parasitics).
   * - L5
     - A failing check of the library with a pending row keyed to it ends
       in SIGNOFF OPEN with exit 0, so ``make check`` would go on, against
       C16's rule that the library must end in SIGNOFF PASS.
     - medium
     - The pending list may hold no row keyed to the library.
     - test_no_pending_row_opens_the_library.
   * - L6
     - A SIGNOFF PASS of the block's configuration alone no longer covers
       the cells' function and originality, and neither configuration had a
       fault for the cells.
     - low
     - The README states that both configurations must end in SIGNOFF PASS,
       and a release runs both with ``--release``. The faults of L2 stand in
       the library.
     - The faults check of the library; ``make check`` runs both
       configurations.
   * - L7
     - The cells bench adds about 11 core-minutes a kit, which the plan's
       budget does not allot, and the logic item then keeps 19 of its 30 for
       the logic bench and its fault.
     - medium
     - Not closed. Its cost is set by the two counters' extracted netlists
       (about 8,800 resistors each). The levers are a "c" extraction of the
       counters' cells where path_ratio moves by less than a tenth of its
       margin, or one counter in place of two.
     - plan:budget:cells in the pending list; "Flow costs of the SKY130
       block", section 3.
   * - L8
     - The two configurations extract slightly different netlists from the
       same GDS (for example 584 against 615 resistors in bfd_dff), with the
       same capacitance and the same resistance from each pin to every
       device within 2e-6.
     - low
     - "Logic cells of the BFD block" names the configuration whose
       extraction each figure comes from.
     - The document's tables.

9 Corrections of the documents
------------------------------

The statements below were corrected in words after the reviews above. No
figure changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - hold_rise_ps read as a rising d's hold, and enable had no least low
       time against a harmonic mode.
     - medium
     - Reworded in "Logic cells of the BFD block" (section 4) and "bfd_osc:
       ring oscillator pair with filtered supplies" (section 2).
     - None.
