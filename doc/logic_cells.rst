Logic cells of the BFD block (SKY130)
=====================================

1 Design
--------

The sampler, counter, capture register, synchronisers and calibration loop of
the block are drawn from six cells of the tool's own, each written by one
generator object in ``bfd/cells/logic.py`` as SPICE, GDS, LEF and behavioural
Verilog. No cell of the kit is copied or placed. The cells are listed below.

============ ============================== =========== ========= ===========
Cell         Function                       Devices     Width     Area (um2)
============ ============================== =========== ========= ===========
bfd_inv      y = not a                      2           1.36 um   9.29
bfd_nand2    y = not (a and b)              4           2.04 um   13.93
bfd_nor2     y = not (a or b)               4           2.04 um   13.93
bfd_xor2     y = a xor b                    12          5.44 um   37.16
bfd_dff      D flip-flop, asynchronous      30          12.92 um  88.24
             clear_n, q = 0 while low
bfd_clkgate  gclk = clk and enable, enable  18          8.16 um   55.73
             latched while clk is low
============ ============================== =========== ========= ===========

Every device is a sky130_fd_pr__nfet_01v8 of 0.42 um or a
sky130_fd_pr__pfet_01v8 of 0.84 um, at a length of 0.15 um. A stronger
output is drawn as more devices in parallel, never with a multiplier. The
XOR2 is a complementary AOI22 of the inputs and their inverses, y = not (a b +
a' b'), with the two input inverters inside the cell.

The flip-flop is a master and slave pair of transmission-gate latches. The
master is open while clk is low and the slave while clk is high, so the flop
takes d on the rising edge of clk. Each latch closes its loop through a NAND2
whose other input is clear_n, so clear_n low forces the master's output and
the slave's storage node high and q low at once, with or without a clock. The
clock enters through a two-finger inverter (ckb) followed by a one-finger
inverter (ckd), and q is driven by a two-finger inverter, because a single
finger there gave a clock-to-q of 467 ps at tt with three inverters of load
against 409 ps with both.

The clock gate is a latch that is open while clk is low, followed by
gclk = clk and latched enable (a NAND2 and a two-finger inverter). A change of
enable while clk is high therefore neither cuts nor starts a pulse. The
capture register, the toggle flop and the loop flops of bfd_logic are clocked
by one clock gate, and the counter by a second one with its enable tied high,
so that both clocks pass through the same cell and stay balanced, as
"BFD TRNG Core Generator: Architecture" (section 1.3) requires.

2 Row
-----

Every cell has the same height of 6.83 um, with a vss rail of met1 along the
bottom edge and a vdd rail along the top edge, each 0.52 um wide and running
from side to side, so that cells placed side by side join their rails. Each
cell carries its own substrate tap under the vss rail and its own n-well tap
under the vdd rail, so it needs no tap cell, and its n-well runs from side to
side. The NMOS row sits above the vss rail and the PMOS row below the vdd rail.

The cells are drawn on a grid of slots 0.34 um apart. Regions of diffusion
take the even slots and gates the odd slots, so every contacted region lies
0.34 um from the next gate and its li column clears the li of a poly contact
at that gate. A cell's width is its number of slots plus one, times 0.34 um.
Diffusion, taps, poly, li and the met1 of the tracks keep at least half of
their spacing rule from every side of the cell, so cells may abut side by
side and rows may be flipped to share a rail, while the rails, the implants
and the n-well run to the sides so that they join. The substrate tap keeps
half of difftap.3 from the bottom edge for that reason. The sign-off treats
the cells as blocks and abuts none of them. A one-off run of the library
with row = true and ``--only abutment`` found no violation on 78
side-by-side junctions in 13 rows, flipped above and below ("Design review",
section 8, finding L1).
A region between two gates in series takes no contact. A slot without
diffusion breaks the strip.

Between the two rows lies a channel of seven met1 tracks, 0.55 um apart. Every
net that joins two slots, and every port, takes a track, assigned by the
left-edge method with vertical constraints. Where an NMOS region or gate and a
PMOS region or gate of other nets share a slot, the NMOS net takes the lower
track, and a region from one row keeps off the track next to a contacted
region of the other row. A net whose contacts would form a cycle of such
constraints takes a copy on a second track. The two clock phases of the
flip-flop and the clock gate are drawn so, because the master's and the
slave's transmission gates take the phases in opposite rows. Every port is
labelled on its met1 track in the top cell, and the rails are the supply
pins.

3 Sign-off
----------

Each cell is a ``[[cell]]`` of the block's configuration,
``signoff/bfd_sky130.toml``, extracted with resistance and capacitance, and
passes drc, lvs, pex and lef there. The same cells, with the same views and
corners, form a library of kind cells in ``signoff/bfd_cells_sky130.toml``.
That kind adds two checks that the block's kind has not: ``original``, which
finds no cell equal to a cell of the kit in diffusion, poly and first metal,
and ``logic``, which drives each cell's extracted netlist through every input
vector and state at tt, ss_cold and ff_hot and compares its outputs with the
cell's Verilog. The flop and the clock gate hold each vector for 1 us there,
so that a node held only by its charge would leak and show. Two planted
faults stand in the library: the clock gate without the keeper of its latch,
which fails ``logic`` at ff_hot, and the flop whose slave latch ignores
clear_n, which fails it at tt. ``make check`` runs the library's sign-off
before the block's, and its last line is SIGNOFF PASS. The wiring that the
library's pex check extracted is listed below. The block's configuration
extracts the same GDS into slightly different pieces (615 resistors in
bfd_dff against 584, for example) with the same capacitance, and the cells
bench simulates the block's.

============ ============ ============
Cell         Wiring (fF)  Resistors
============ ============ ============
bfd_inv      1.77         12
bfd_nand2    2.72         43
bfd_nor2     2.68         36
bfd_xor2     8.79         174
bfd_dff      22.19        584
bfd_clkgate  13.50        342
============ ============ ============

4 Cells bench
-------------

The bench ``cells`` is an ngspice deck, ``benches/cells.sp``, written by
``bfd build`` from the schedule in ``bfd/cellbench.py`` and committed, and the
sign-off holds the committed deck equal to the built one. Its measurements are
``benches/cells.py``. It runs once at every corner on the extracted cells, in
one transient of 46.5 ns at a largest step of 20 ps. Every input of a cell
under test is driven by a bfd_inv from an ideal source, so that edges have a
cell's slope, and each output carries bfd_inv loads. The bench holds the parts
below.

- The four gates, each with three inverters of load, step through the input
  vectors 00, 01, 11, 10, 00, 10, 11, 01 and 00, two ns each, so that every
  input changes in both senses at least once. Each output is read at the end
  of each vector, and each change of output gives a delay from the input's
  crossing of half the supply to the output's last crossing. A fifth gate, an
  inverter with the same load, takes its input straight from an ideal source
  with a 50 ps edge, for the hand calculation of section 7.
- One flip-flop with three inverters of load takes eight edges of a 4 ns
  clock. clear_n falls once between two edges while q is high and once across
  an edge with d high, and q is read after each edge and during the first
  clear. Clock-to-q and clear-to-q are measured.
- One clock gate shares that clock, with enable rising and falling while clk
  is high. gclk is read during five clock pulses, and clock-to-gclk is
  measured.
- Twelve flip-flops scan the setup and hold times of each sense, in steps of
  20 ps, setup from -100 to 400 ps before the edge and hold from -300 to
  200 ps after it. The offsets are taken between the ideal sources ahead of
  the d and clock drivers. Each flop takes one offset every two edges of a
  2.5 ns clock. The first edge sets the old level and the second is the
  test. A test passes where the flop takes the new value (setup) or keeps
  the value before the change (hold) within 1.1 times the clock-to-q of the
  scan's largest offset. The figure is the least offset from which every
  larger offset passes, and a scan that passes or fails throughout is
  refused.
- Two 10-bit synchronous counters, each clocked through a bfd_clkgate with
  its enable tied high, start from 510 and 1021 by .ic on the slave node of
  every flop. They take four edges of an 8 ns clock, are cleared by clear_n
  between the fourth and the fifth edge and take the fifth. Every state is
  read after each edge. For each cycle not crossed by the clear, the last
  crossing of half the supply of each D input after the clock at the flops,
  plus the setup time of that crossing's sense, is the counter's path.

The counter is the structure that bfd_logic will use. Its carry c(i) = q0 and
... and q(i-1) ripples through one gate a bit, a NAND2 at even bits, which
gives the inverse of the carry, and a NOR2 of that and the inverse of q at
odd bits. The last NAND2 gives the inverse of sat = c(10), the count of 1023,
and is drawn twice in parallel because seven inputs read it. Each bit's toggle,
c(i) and not sat, is taken in the polarity that the ripple gives there, and
the D input is the XOR2 of q or its inverse with that toggle, so the counter
saturates at 1023. The longest path starts at q0 on the edge from 1022 to
1023 and runs through nine ripple gates, the inverter of sat, the toggle gate
and the XOR2. A ripple of NAND2 and inverter at every bit, tried first, gave
a path of 0.783, 0.927 and 0.659 of half the ring B period at tt, ss_cold and
ff_hot.

The bench prints the figures below. errors counts every wrong level of a gate,
the flop, the clock gate and the counters, and a level between 10 and 90 % of
the supply fails the run.

================ ======================================================
Figure           Meaning
================ ======================================================
errors           Wrong levels of every part of the bench
path_ns          Counter path, clock at the flops to a settled D plus setup
carry_ns         The same without the setup
period_b_ns      Period of ring B at code 0 that the bench states
path_ratio       path_ns over half of period_b_ns
inv_ps ...       Worst delay of each gate over its arcs
inv_step_ps      The same for the inverter driven by the ideal source
clk_q_rise_ps    Clock-to-q of the flop, q rising (clk_q_fall_ps falling)
clear_q_ps       clear_n falling to q falling
clk_gclk_ps      clk rising to gclk rising
setup_rise_ps    Setup time, d rising (setup_fall_ps for d falling)
hold_rise_ps     Hold time of a high d, which falls after the edge
                 (hold_fall_ps for a low d, which rises)
================ ======================================================

5 Rows
------

The rows below are the project's own, in ``signoff/bfd_sky130.toml``, and
hold at every corner.

============== ===================== ===============================================
Row            Figure                Bound
============== ===================== ===============================================
cell_function  cells.errors          at most 0
counter_path   cells.path_ratio      at most 1, the counter's path under half of
                                     the ring B period at code 0
stated_period  ring.stated_b_pct     -0.5 to 2 %, ring B's period at code 0 in the
                                     ring bench against the one the cells bench
                                     states
============== ===================== ===============================================

Ring B runs fastest at code 0, which it takes at pointer 126, so its period
there bounds every clock of the logic. The cells bench does not simulate the
ring. It states that period for each corner from the ring bench of bfd_osc
(158.83, 113.81 and 183.00 MHz at tt, ss_cold and ff_hot), and the ring bench
prints how far the period that it measures lies from the stated one. The row
stated_period fails when the pair runs more than 0.5 % faster than stated, so
a change of the pair cannot leave the counter_path row judged against a stale
period.

6 Results
---------

The figures below were printed by ``signoff sim signoff/bfd_sky130.toml cells
--corner CORNER`` at each corner, on the cells and deck of commit f3f9bdf.

=============== ========= ========= =========
Figure          tt        ss_cold   ff_hot
=============== ========= ========= =========
errors          0         0         0
path_ratio      0.706     0.877     0.586
path_ns         2.222     3.852     1.601
carry_ns        2.122     3.692     1.521
period_b_ns     6.296     8.787     5.464
inv_ps          117.5     187.7     85.8
nand2_ps        147.9     224.3     118.3
nor2_ps         192.8     321.1     134.7
xor2_ps         268.0     444.5     191.0
inv_step_ps     79.1      117.8     61.9
clk_q_rise_ps   409.5     690.9     290.0
clk_q_fall_ps   334.9     572.6     237.5
clear_q_ps      275.2     473.7     195.0
clk_gclk_ps     217.3     359.7     155.8
setup_rise_ps   100       160       80
setup_fall_ps   80        100       60
hold_rise_ps    20        20        40
hold_fall_ps    100       160       80
=============== ========= ========= =========

Both rows hold at every corner. The counter's path uses 88 % of half the ring
B period at ss_cold, 71 % at tt and 59 % at ff_hot. The longest path is that
of the edge from 1022 to 1023, where every D input dips while the carry
ripples and returns once sat has settled (3.69 ns after the clock at the
flops at ss_cold). The carry into bit 9 of the counter that starts at 510
settles after 3.27 ns there. The counter in bfd_logic adds the restart to 1
on a beat and the wiring between its slices, both on this path, so the logic
bench must show the row's margin again on the extracted bfd_logic at ss_cold.

The longest hold time lies below the shortest clock-to-q of the same corner
by at least 157 ps (at ff_hot), so a flop may feed the next flop directly, as
the sampler's chain and the synchronisers do, as long as the clock skew
between the two stays below that.

7 Checks of the figures
-----------------------

The bench's own measurements are product code with tests on synthetic
waveforms (``tests/test_cellbench.py``). An ideal circuit with planted
delays, setup and hold windows and counter settle times is written as the
bench's data file, and the bench must return the planted figures, count
planted wrong levels as errors and refuse missing, garbled or undecided
input.

One delay is compared with a hand calculation (``studies/cells/hand_delay.py``,
report in ``doc/runs/cells_hand_delay_tt.txt``), that of the inverter driven
by the ideal source at tt. For a step, the delay is C_L VDD/2 over the mean of
the device's on-current at Vds of VDD and VDD/2, from ngspice operating points
of the cell's own NMOS and PMOS with their extracted junctions and their
extracted source resistance, plus 0.69 of the drain's extracted wiring
resistance times C_L. C_L holds the load inverters' gate capacitance from the
same operating points, the drain overlaps of the driver twice and of each load
once more, the driver's drain junctions and the extracted wiring of the cell's
input and output (7.20 fF in all). The source's ramp of 40 ps (10 to 90 %) is
added as the root sum with half of it. The calculation gives 46.4 ps falling
and 57.7 ps rising, and the bench 79.1 ps, 1.37 times the worst hand value. A
bench figure off by a factor of 2 would read 2.74 or 0.69 times, so the
comparison catches it. Without wiring the same model gives 34.1 ps rising for
the drawn inverter, which a one-off ngspice run of the drawn cells with the
same source and loads (a deck that is not kept) put at 50.6 ps, 1.48 times.
The model's low bias is thus its own and not the wiring's.

The bench's time step was checked at ss_cold, the corner with the least
margin, by ``benches/cells_long.py`` (the make target ``cells-timestep``),
which runs the short form's deck at half its largest step
(``doc/runs/cells_timestep_ss_cold.txt``, on the deck and cells of commit
f3f9bdf). path_ratio moved by 0.0005, within a tenth of the row's margin
(0.0124), errors stayed 0, no setup or hold time moved, and no delay moved by
more than 1.04 ps (inv_step_ps, 0.9 %).

8 Cost
------

The bench costs 211 to 214 core-seconds a corner, about 11 core-minutes for
the three corners, and is priced and measured in "Flow costs of the SKY130
block" (section 3). The plan's budget gives it no allotment of its own, so it
stands open as plan:budget:cells.
