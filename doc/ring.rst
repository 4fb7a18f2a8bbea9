bfd_ring: ring oscillator with 6-bit trim bank (SKY130)
=======================================================

``bfd_ring`` was the first cell of the block. It is now the ring that
``bfd_osc`` places twice, described in "bfd_osc: ring oscillator pair with
filtered supplies", and is no longer signed off on its own. The measured
results and faults of sections 6 and 7 are those of the single ring on an
ideal supply, kept as the reference for the pair.

1 Design
--------

``bfd_ring`` is one ring oscillator of the beat-frequency detector with its
binary-weighted varactor trim bank. It has 15 stages. The first stage is a
NAND2 whose second input is ``enable``, and the other 14 are inverters, so the
ring stops with every node at a defined level once ``enable`` has been low for
one period. Every stage transistor is 0.5 um long, because the gate area of
the stages sets the mismatch between the two rings of the block. A two-stage
buffer on the NAND2 output drives ``out``.

Each trim unit is an NMOS varactor whose gate is a ring node and whose source
and drain are one code line. Line ``i`` is driven by an inverter from
``code[i]``, so a high code bit pulls its line low. The channel of each unit
then inverts while the node is high, which adds capacitance and lengthens the
period. The period therefore rises with the code, and code 0 is the fastest
setting. Bit ``i`` drives 2^i units, 63 in all.

The units are spread over the 14 nodes that inverters drive, five sites to a
node, so every such node carries the same load. The seven sites that no bit
needs hold dummy units tied to ``vdd``, which keeps them in depletion. The
NAND2 output carries no unit, because its series pull-down is weaker than an
inverter's, and a unit there would weigh more than a unit elsewhere.

2 Ports
-------

The ports of the cell are listed below, in the order of the subcircuit.

============ ========= ===================================================
Port         Direction Function
============ ========= ===================================================
enable       in        Ring runs while high
code[5:0]    in        Trim code, binary weighted; a higher code is slower
out          out       Buffered ring output (NAND2 output node)
vdd, vss     supply    1.8 V supply and ground
============ ========= ===================================================

3 Devices
---------

The devices of the cell are listed below. Widths are totals over fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - NMOS W/L (um)
     - PMOS W/L (um)
     - Fingers
     - Count
   * - Inverter stage
     - 4/0.5
     - 8/0.5
     - 2
     - 14
   * - NAND2 stage
     - two series stacks of 2/0.5
     - 8/0.5 on each input
     - 4 gates
     - 1
   * - Dummy stage
     - 4/0.5
     - 8/0.5
     - 2
     - 2, one at each end of the ring
   * - Output buffer
     - 0.42/0.5, then 2/0.5
     - 0.84/0.5, then 4/0.5
     - 1
     - 2
   * - Code-line driver
     - 2/0.5
     - 4/0.5
     - 1
     - 6
   * - Trim unit or dummy unit
     - 0.42/0.25
     -
     - 1
     - 70 sites on nodes, 10 in the two end columns

4 Layout
--------

The stages stand in one row, NMOS below and PMOS above a routing channel of
met1 tracks. The row is folded: stages 1 to 8 take every second position from
the left and stages 9 to 15 come back in the positions between, so that every
link of the ring spans two positions, except the two turns (stage 8 to 9 and
15 to 1), which span one, and no link crosses the whole row. The
gates are contacted in the channel. Source and drain columns carry met1 straps
over their contacts, and every signal drain rises on a met2 spine that meets
its channel track with a via and runs on down to the trim bank, because the li
of a contact column alone is too resistive for the drain current.

The trim bank lies below the substrate tap of the row in five rows of units.
Each node has one poly column that crosses its five units. A row segment of
one line joins its units on met1 and drops on met2 to the bus of its line,
under the bank. A dummy column ends the bank on each side. Substrate taps run
along both edges of the bank, and an n-well tap runs along the PMOS row. All
ports are labelled on met1 in the top cell. The cell measures 49.41 by
18.26 um (902 um2).

5 Trim unit sizing
------------------

The unit was sized from its switched capacitance, the gate charge drawn over a
full 0 to 1.8 V swing with the line low less that with the line high, divided
by the swing. The table below was printed by
``python3 studies/varactor/gate_charge.py`` at the typical corner.

====== ====== ================ ================= ================
W (um) L (um) Line low (fF)    Line high (fF)    Switched (fF)
====== ====== ================ ================= ================
0.42   0.15   0.527            0.328             0.200
0.42   0.20   0.663            0.362             0.301
0.42   0.22   0.716            0.370             0.346
0.42   0.25   0.793            0.381             0.412
0.42   0.30   0.922            0.408             0.513
0.84   0.15   1.057            0.655             0.402
====== ====== ================ ================= ================

The table agrees with a hand estimate. Lengthening the unit from 0.25 to
0.30 um adds 0.101 fF of switched capacitance, 4.8 fF per um2 of gate. The
channel of a unit is inverted only while the node lies above the threshold,
so a hand calculation gives a switched capacitance per area of
Cox·(VDD - VT)/VDD, about
8.3 x 1.2/1.8 = 5.6 fF per um2 with the model's oxide of 4.15 nm and a
threshold near 0.6 V, 15% above the simulated slope.

The step of one unit is ΔT/T = ΔC/C_ring. A step of 0.04% with C_ring near
1,000 fF needs about 0.4 fF of switched capacitance, twice that of the
smallest unit, so 0.42 by 0.25 um was chosen. As a check, the supply current
of the extracted ring at code 0 (267.2 uA at 161.62 MHz and 1.8 V) gives an
effective switched capacitance of 918 fF, which predicts 0.412/918 = 0.045%
per unit. The ring bench measured 0.040% per unit, averaged over the 63 steps
from code 0 to code 63 at the typical corner, 11% below the prediction.

6 Measured results
------------------

The figures below were printed by ``signoff sim signoff/bfd_sky130.toml ring
--corner CORNER`` on the netlist extracted with resistance and capacitance.
The mean trim step is the period ratio of codes 63 and 0 spread over 63
steps. The supply current includes the output buffer and its 10 fF load.

========= ============ ============= ============= ============= ===========
Corner    f, code 0    f, code 63    Mean step     IDD, code 0   Limit of f
========= ============ ============= ============= ============= ===========
tt        161.62 MHz   157.65 MHz    0.040%        267.2 uA      100 to 600 MHz
ss_cold   116.14 MHz   113.63 MHz    0.035%        161.8 uA      100 to 600 MHz
ff_hot    185.62 MHz   180.57 MHz    0.044%        361.0 uA      100 to 600 MHz
========= ============ ============= ============= ============= ===========

The typical frequency is below the 200 MHz budget of the plan. The same bench
on the drawn netlist (``--schematic``) gave 200.04 MHz at code 0, on the
netlist extracted with capacitance alone (the configuration with parasitics
= "c") 174.49 MHz, and on the full extraction 161.62 MHz. Wiring and junction
capacitance thus cost 13% and wiring, contact and diffusion resistance a
further 7%. The slow corner keeps 14% of margin above the 100 MHz limit. The
fast corner runs only 1.15 times faster than typical, because its 125 C
lowers the mobility. Two such rings would draw about 0.72 mA at the fast
corner, inside the 0.8 mA that the plan budgets for the rings.

7 Planted faults
----------------

The faults that guard this cell are planted by the sign-off in a copy of the
project. Each was first run once outside the faults check, with the result
below.

================ ==================================================== ==================================================
Fault            Planted by                                           Result
================ ==================================================== ==================================================
poly_spacing     ``tests/faults/poly_spacing.py`` moves the second    drc fails: poly.2 (2 KLayout markers, 24 Magic
                 gate of stage s8 in the built GDS by 0.1 um, leaving markers) with licon.5, licon.11, poly.7 and
                 0.18 um to the first                                 diff/tap.2 around the moved gate
stage_short      ``tests/faults/stage_short.py`` adds a met2 strap    ring_freq at tt is 0 MHz at both codes, so the
                 between the drain spines of stages s8 and s9, which  row fails its 100 MHz minimum
                 shorts the input of s9 to its output
================ ==================================================== ==================================================
