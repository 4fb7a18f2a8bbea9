Equation sizer of the ring pair (SKY130)
========================================

1 Design
--------

The equation sizer predicts the period and the trim step of one ring of
``bfd_osc`` from a few device figures that ngspice gives at one corner. It
builds ``bfd_ring`` from its ``RingDesign`` and reads the devices of the
middle node (``n8``) from the cell's device list, so that widths, lengths,
fingers and junction areas are those of the drawn ring. The middle node is
driven by an inverter and loads an inverter. Like every node that an
inverter drives, it carries five trim sites.

Every figure of a corner comes from one ngspice run of about 5 s on one
thread, with the kit's models loaded from ``sky130.lib.spice`` under
``PDK_ROOT`` and the ``.spiceinit`` settings of the sign-off. The sizer is the
package ``bfd.sizing``. ``predict`` returns the prediction at a corner, and
``compare`` sets it against the bench figures.

2 Operating points
------------------

The on-currents I_n and I_p are those of the driving stage's NMOS and PMOS
(4/0.5 um and 8/0.5 um in two fingers) at abs(VGS) = abs(VDS) = VDD.

Each capacitance is a charge over the full swing of the node divided by VDD.
A voltage source holds the node at each of 37 points of a DC sweep from 0 to
VDD, a small-signal analysis at 1 MHz gives the capacitance that the source
sees at each point, and the charge is its integral by trapezoids. In a
separate ngspice run of the same circuits at tt on 2026-12-24, whose deck is
not kept, halving the step changed no capacitance by more than 0.06 %. The charges are taken
separately, each on a node of its own.

* C_gate is the charge of the next stage's gates. Its output moves from VDD
  to 0 while the node rises, so the gate-drain overlap is counted twice.
* C_drain is the charge of the driving stage's drains, with its input moving
  from VDD to 0. It holds the drain junctions, the gate-drain overlap and the
  drain's share of the channel charge.
* C_low and C_high are the charges of one trim unit (0.42/0.25 um) with its
  code line at VDD (code bit low) and at 0 (code bit high).

A charge stored in the devices depends only on their terminal voltages, so
the path of the sweep between the state before and after a transition does
not change it. The gate charge that ngspice reports at a DC point (``qg`` of
the model instance) holds the intrinsic charge alone. For the unit with its
line at 0 it gave 0.587 fF against the 0.794 fF below, in a separate ngspice
run on 2026-12-24 whose deck is not kept, so the sizer does not use it.

3 Equations
-----------

The stage delay is the mean of the falling and the rising delay, each
C·VDD/(2·I).

   t_d = C_node·VDD/4·(1/I_n + 1/I_p)

   C_node = C_gate + C_drain + 5·C_low

   T = 2·k·t_d·F, with k = 15 stages

The load C_node is that of a node at code 0, where every site is in its low
state, because unused sites hold dummy units whose line is tied to vdd. The
ring capacitance C_ring is k·C_node, so the NAND2 output is counted as an
inverter node. One unit that switches adds C_high − C_low to one node, and
the relative trim step is

   ΔT/T = (C_high − C_low)/C_ring.

The sizer models neither the wiring of the layout nor the NAND2 stage nor the
drop across the supply filter. The factor F takes up all that the equations
leave out in the drawn ring.

4 Fitted factor
---------------

F was fitted once, at tt and code 0, to the ring bench's deck run on the
drawn netlist of ``bfd_osc`` (``views/sky130/bfd_osc.spice`` of commit
713cbeb). It was not fitted to an extracted netlist, so the comparison of
section 6 is not circular. The figures below were printed by ``python3
studies/sizing/fit_factor.py`` on 2026-12-24 on commit 96239e4, which also
wrote them into the generated file ``bfd/sizing/fitted.py``.

================================== ============
Figure                             Value
================================== ============
Drawn ring A, tt, code 0           198.142 MHz
Drawn ring A, tt, code 63          192.387 MHz
Equations with F = 1, tt           334.497 MHz
F                                  1.68817
================================== ============

The drawn frequency at code 0 equals the 198.14 MHz of the ring bench on the
drawn netlist that the datasheet of ``bfd_osc`` quotes ("bfd_osc: ring
oscillator pair with filtered supplies", section 6).

5 Results
---------

The operating points below were printed by ``python3
studies/sizing/compare.py --drawn`` on 2026-12-24 on commit 96239e4 with the
sizer added, which also wrote the generated report
``studies/sizing/comparison.txt``.

========= ====== ====== ======== ======== ====== ======= ======== ======== =======
Corner    I_n    I_p    C_gate   C_drain  C_low  C_high  C_node   C_ring   t_d
          (uA)   (uA)   (fF)     (fF)     (fF)   (fF)    (fF)     (fF)     (ps)
========= ====== ====== ======== ======== ====== ======= ======== ======== =======
tt        904.1  349.4  34.900   19.003   0.3810 0.7936  55.808   837.13   99.65
ss_cold   779.9  177.6  31.439   16.698   0.3875 0.7446  50.075   751.12   140.21
ff_hot    943.4  541.3  38.475   21.183   0.3776 0.8378  61.547   923.20   88.57
========= ====== ====== ======== ======== ====== ======= ======== ======== =======

The same run repeated the transient ramp of the varactor study (``measure``
of ``studies/varactor/gate_charge.py``) on the unit at tt. The table below
sets the two methods side by side. The switched capacitance of the DC sweep
is 0.07 % above that of the transient.

===================== ========== =========== ==============
Method                C_low (fF) C_high (fF) Switched (fF)
===================== ========== =========== ==============
DC sweep              0.3810     0.7936      0.4126
Transient ramp        0.3811     0.7934      0.4123
===================== ========== =========== ==============

6 Comparison with the benches
-----------------------------

The bench figures are those of ring A on the extracted and reduced netlist,
from two benches. The first is the ring bench of the ``signoff run`` of commit
96239e4 ("bfd_osc: ring oscillator pair with filtered supplies", section 6),
whose step is the mean step (f_0/f_63 − 1)/63 from two transients averaged
over many periods at 50 ps, 0.0400 % at tt. The table below gives each ratio
as predicted over bench figure, for the period and for the step, from the run
of section 5.

========= ========== ========== ======== ========= ========= ======
Corner    Predicted  Bench      Period   Predicted Bench     Step
          (MHz)      (MHz)      ratio    step (%)  step (%)  ratio
========= ========== ========== ======== ========= ========= ======
tt        198.14     158.84     0.802    0.0493    0.0400    1.233
ss_cold   140.82     113.83     0.808    0.0475    0.0349    1.362
ff_hot    222.93     183.01     0.821    0.0498    0.0444    1.123
========= ========== ========== ======== ========= ========= ======

The second is the trim bench ("Trim bench of bfd_osc"), from ``signoff sim
signoff/bfd_sky130.toml trim --corner CORNER`` on the tree of commit 16f3183:
single periods at 10 ps with ring A alone, at codes 0 and 63, whose mean step
(T_63/T_0 − 1)/63 is 0.04035 % at tt.

========= ========== ========== ======== ========= ========= ======
Corner    Predicted  Bench      Period   Predicted Bench     Step
          (MHz)      (MHz)      ratio    step (%)  step (%)  ratio
========= ========== ========== ======== ========= ========= ======
tt        198.14     159.31     0.804    0.0493    0.0403    1.221
ss_cold   140.82     113.93     0.809    0.0475    0.0348    1.365
ff_hot    222.93     184.00     0.825    0.0498    0.0448    1.112
========= ========== ========== ======== ========= ========= ======

The two benches agree on the mean step within 1 % at every corner, and the
ring bench's period at 50 ps is 0.1 to 0.5 % longer than the trim bench's at
10 ps, as its time step leads one to expect ("Flow costs of the SKY130
block", section 8). A test holds this agreement.

The extracted ring runs about 20 % slower than the drawn one because of its
wiring, which the sizer does not model, so every predicted period is about a
fifth short and every predicted step is 12 to 36 % too large. At tt the
period ratio measures only this shift, since F was fitted to the drawn ring
at tt. The step does not depend on F.

The same run simulated the ring bench's deck on the drawn netlist at every
corner, with the sign-off's passive corners. The table below gives the
ratios against the drawn ring, and shows how well F, fitted at tt, carries to
the other corners.

========= ========== ========== ======== ========= ========= ======
Corner    Predicted  Drawn      Period   Predicted Drawn     Step
          (MHz)      (MHz)      ratio    step (%)  step (%)  ratio
========= ========== ========== ======== ========= ========= ======
tt        198.14     198.14     1.000    0.0493    0.0475    1.038
ss_cold   140.82     142.39     1.011    0.0475    0.0421    1.128
ff_hot    222.93     226.25     1.015    0.0498    0.0522    0.956
========= ========== ========== ======== ========= ========= ======

7 Tests
-------

The tests hold the predicted period and step at tt within 1/1.5 to 1.5 times
the figures of both benches. This bound holds the known shift of the wiring
with margin and fails a prediction that is off by a factor of two. They hold
the two benches within 2 % of each other in step, and the ratio of their
periods within 0.004 of 0.997, at every corner. The tests
also check the equations on hand values, the bound just inside and just past
each end, the fitted factor as read from its file, the switched capacitance
of the unit against the 0.412 fF of the transient study within 3 %, and that
a missing ngspice, an ngspice that prints garbled or incomplete figures, and
an unknown kit each raise an error. They run one ngspice process, for about
5 s.

The sizer was not run against Monte Carlo samples. No ``signoff run`` was
made for this document; the figures of the trim bench come from the
``signoff sim`` runs named above.
