Changes to the plan
===================

The changes below were made to "BFD TRNG Core Generator: Architecture" while
the SKY130 ring, the ring pair, its benches and the logic cells were built. Each gives the change and the measurement behind
it. The plan's other sections stand as written.

1 Changes
---------

The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Change
     - Basis
   * - C1
     - The trim units sit only on the 14 nodes that inverters drive, five
       sites to a node (63 units and 7 dummies). The NAND2 output carries
       none. Dummy units have their source and drain on vdd, so they stay in
       depletion. For k stages the sites per node are 63/(k - 1) rounded up.
     - The series pull-down of the NAND2 is half as strong as an inverter's,
       so a unit on its output would weigh more than the others and could
       break monotonicity at a major carry.
   * - C2
     - Each code line is driven by an inverter from its code bit, so a high
       bit adds capacitance and the period rises with the code (code 0 is
       fastest, as section 1.2 needs for pointer 0).
     - The trim_monotonic row asks for the period to rise with the code.
   * - C3
     - The stage row is folded: stages 1 to 8 take every second position and
       stages 9 to 15 the positions between, so every link spans two
       positions, except the turns from stage 8 to 9 and 15 to 1, which span
       one. Drains rise on met2 spines, and every source and drain
       column is strapped in met1.
     - Equal link lengths keep the node loads equal. The li of a contact
       column alone is too resistive to carry the drain current.
   * - C4
     - Trim unit 0.42 by 0.25 um (0.412 fF switched over the full swing).
     - Mean step of codes 0 to 63 on the extracted ring: 0.040% at tt,
       0.035% at ss_cold and 0.044% at ff_hot (ring bench). At the typical
       process the step is 0.928 times as large at 1.62 V and -40 °C and
       1.094 times at 1.98 V and 125 °C, which the drift budget must carry
       ("Design review", section 4, finding 3). At 0.035% the pointer covers
       m from -1.84% to +2.57% (finding 9).
   * - C5
     - The ring runs at 161.6 MHz at tt, 116.1 MHz at ss_cold and 185.6 MHz
       at ff_hot at code 0 (157.7, 113.6 and 180.6 MHz at code 63), where the
       plan budgets 200 MHz at tt and 0.6 and 1.45 times that at the slow and
       fast corners.
     - Extracted wiring and junction capacitance cost 13% and resistance 7%
       against the drawn netlist (200.0 MHz). The fast corner is hot, which
       offsets its speed. The slow corner keeps 14% above the 100 MHz limit.
   * - C6
     - The sign-off SPICE options carry ``klu`` besides ``rshunt=1e12``. A
       noise analysis must select the sparse solver, because ngspice 45 runs
       no ``.noise`` under KLU, and must fail when its noise vectors are
       missing.
     - The KLU solver ran the ring bench 5 to 6 times faster than the default
       sparse solver and printed the same figures. Under KLU a ``.noise``
       run aborts with an error and still exits with status 0.
   * - C7
     - A bench that reads one period a code, or Δμ from two rings in one run,
       runs at a setting shown by a half-step check of single periods on the
       extracted cell. The trim and pair benches start from a maximum time
       step of 10 ps with reltol = 1e-4. The ring bench stays at 50 ps.
     - "Flow costs of the SKY130 block", section 2, and findings 1 and 2 of
       "Design review", section 4. Averaged over 15 periods, 50 ps resolves
       the step, but a single period at 50 ps does not, and two rings at
       50 ps locked to each other in the simulator at ss_cold.
   * - C8
     - The CI budget of the plan is replaced by the budget of "Flow costs of
       the SKY130 block", section 4, given as simulated time per bench.
     - Measured costs of bfd_ring. At its estimates the budget of the whole
       block does not close (about 1,590 core-minutes a kit), and it stands
       open in the pending list.
   * - C9
     - The rules of the second review (listed in "Design review", section 3)
       are requirements of the loop, the counter with arming, the capture
       bench and the pair benches.
     - The study of the five cases of the second review ("Design review",
       section 2).
   * - C10
     - The trim bench reads its periods at a 10 ps maximum time step, with
       every crossing interpolated on the cubic through the four samples
       around it, where the plan's third revision gives 20 ps. Its
       time-step check runs the short form at 5 ps.
     - "Trim bench of bfd_osc", section 4. At 20 ps a single period of the
       reduced pair scatters by 0.0005 to 0.0007 % (standard deviation, at
       ff_hot), and the short form at 20 ps differed from the one at 10 ps by
       up to 0.0041 % in a step at ff_hot, twice a tenth of the least step.
       At 10 ps the scatter is 0.0001 %. The bench costs about twice as much.
   * - C11
     - The period of a code is modelled as code 0 plus the sum S of its bit
       weights plus a compression κ·S²/T0 common to the bank (κ is
       negative), with κ fitted to eight composite codes: the plan's five
       (3, 7, 15, 31 and 63) and 40, 48 and 56, which the short form reads
       in addition. The gate is the plan's: every composite within a quarter
       of the least step of the model, or the bench fails.
     - "Trim bench of bfd_osc", sections 2 and 3. With a plain sum the
       extracted rings miss at code 63 by −0.004 to −0.010 % at every
       corner, growing with S, in both rings, at 10 and at 20 ps, so the
       plan's model failed the bench on a sound design. With κ the largest
       residual is 0.0011 %. The three added composites bound what κ can
       absorb of an error at code 63 alone to about 0.011 %, and expose a
       slow node at an upper carry ("Design review", section 6, findings T1
       and T2).
   * - C12
     - A reading starts 0.75 of a code-0 period after the code change, and
       never less than 4.3 ns after it, where the plan gives one period. A
       pilot run of 40 ns at 50 ps gives that period (the last one of the
       run) and the start of the rings before the code schedule is written.
     - "Trim bench of bfd_osc", section 4. The code lines draw their charge
       from the ring's filtered supply, and with 31 lines rising the first
       period is off by 0.0024 % when it starts 2.3 ns after the change, by
       under 0.0005 % from 3 ns and by under 0.0002 % from 4.3 ns at tt. At
       ff_hot 0.75 of a period is only 4.1 ns, hence the floor ("Design
       review", section 6, finding T6).
   * - C13
     - The Adler count of a detuning Δμ and a lock range K is
       1/sqrt(Δμ² - K²) - 1 for Δμ > 0, as section 1.3 gives, and
       1/sqrt(Δμ² - K²) + 1 for Δμ < 0. A detuning with |Δμ| ≤ K is refused
       as locked, and a bench prints its count as 0, which fails every count
       row.
     - With ring A the slower ring it completes 1/(1 + |Δμ|) cycles a period
       of ring B, so a beat takes (1 + |Δμ|)/|Δμ| periods. Section 1.3 gives
       the form for ring A the faster ring only. The calibration search
       passes through negative Δμ where m is below -63·s.
   * - C14
     - The pulling bench fits Adler's slip to the rise and fall of all
       fifteen stage nodes of both rings, each ring's cycles as a line in
       time plus every harmonic of the beat phase from the 1st to the count
       less four (the 90th at most) and harmonics 1 to 12 of the other
       ring's own phase, where section 6 samples the beat phase once a period
       of ring B. At a count near 50 the figure is an upper bound, and the
       full beat at a count of 272 is its reference.
     - "Pulling bench of bfd_osc", section 3, and "Design review", section 7.
       Sampled once a period at a count near 50, the 45th harmonic aliases
       onto the 1st, 6th and 14th at the three corners, linear interpolation
       between edges loses a quarter of a 15th-harmonic pull, the motion of
       ring A's edges within every period of ring B read as a pull of
       0.052 % at ff_hot, past the limit, and a fit of the stage harmonics
       alone read a true lock range of 0.06 % as 0.017 to 0.043 %.
   * - C15
     - The stand-in load of the logic runs only while both rings run. Each
       ring alone is read with the load off.
     - With the load running beside ring B alone, its 0.34 mA at tt would
       drop the pins by about 1.7 mV more than while ring A is read. Taking
       the period as about the -1.5th power of the supply, an estimate that
       was not simulated, that moves ring B's reading by about 0.15 % of the
       period, about a thirteenth of the detuning at a count near 50.
   * - C16
     - The logic cells are signed off twice. They are cells of the block's
       configuration, ``signoff/bfd_sky130.toml``, where they pass drc, lvs,
       pex and lef, and the same cells, views and corners form a second
       configuration of kind cells, ``signoff/bfd_cells_sky130.toml``, whose
       last line must be SIGNOFF PASS too. Section 6 gives one configuration
       a kit.
     - The block's configuration is of kind analog, whose sign-off has no
       check of a cell's function and none against the kit's cells. The
       kind cells adds ``original`` (no cell equals a kit cell in diffusion,
       poly and first metal) and ``logic`` (each extracted cell through every
       input vector and state against its Verilog) at every corner ("Logic
       cells of the BFD block", section 3).
