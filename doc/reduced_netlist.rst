Reduced netlist of bfd_osc
==========================

1 Design
--------

The benches simulate ``bfd_osc`` through a netlist reduced from Magic's
extraction with resistance and capacitance, which signoff takes through the
cell's ``extracted`` key. ``make reduced`` extracts the built GDS with
``signoff extract`` and writes the reduced netlist with ``python3 -m
bfd.pex.reduce`` into ``build/sky130/bfd_osc.reduced.spice``. Signoff matches
that netlist to the schematic before any bench runs.

Magic's netlist of the pair holds 17,700 resistors on 2,222 nodes. Most of
them form a dense mesh on vss and on the rings' vdd (11,443 resistors on the
756 nodes of vss, with values from 0.3 ohm to 7e13 ohm), and the mesh, not the
rings, sets the cost of a transient. The reduction keeps every device and
every capacitor as extracted and changes only resistors, in two passes of two
steps.

1. A segment is dropped when it carries at most 1 % of the current that flows
   between its two ends, that is when its conductance times the effective
   resistance between its ends (its leverage) is at most 0.01. Parallel
   segments are summed first. A segment with leverage below one never
   disconnects a net, and the reduction fails if a net falls apart.
2. A node without a device, a port or a capacitor carries no charge, so its
   time constant is zero, and it is eliminated exactly (series segments are
   summed, and a star becomes the mesh of its neighbours) wherever that adds
   no segment.

The reduction then compares the effective resistance between every two nodes
that it kept in each net with Magic's netlist, and fails above 15 %. On the
pair the largest change is 10.8 %, on a 12.7 ohm path of vss between two
device nodes, and the median change on vss is 1.7 %. The netlist keeps 5,421
resistors on 2,074 nodes and all 847.6 fF of wiring capacitance.

2 Cost and figures of four netlists
-----------------------------------

Four netlists of the same layout were compared: Magic's "rc" netlist, the
reduced one, Magic's "c" netlist (``parasitics = "c"``) and the "rc" netlist
with every resistor of vss, vdd, vdd_a and vdd_b shorted (supply merged). The
readings below were printed by ``python3 studies/netlist/readings.py
rc=RC reduced=REDUCED c=C supply_merged=MERGED`` after a ``signoff run
signoff/bfd_sky130.toml``, eight runs at a time on this machine (8 cores).
Each run holds one ring running behind the source model for 50 ns at a 20 ps
maximum step, ring A at code 0 or ring B at code 17, and the periods are
averaged from 20 ns. Δμ is T_B/T_A − 1. The cost is that of the two runs,
averaged.

============== ======== ========== ========== =========== =========
Netlist        Corner   T_A (ns)   f_A (MHz)  Δμ (%)      Core s/ns
============== ======== ========== ========== =========== =========
rc             tt       6.27537    159.353    0.7013      2.69
rc             ss_cold  8.77279    113.989    0.6063      2.53
rc             ff_hot   5.43557    183.974    0.7769      2.74
reduced        tt       6.27823    159.280    0.7012      1.11
reduced        ss_cold  8.77685    113.936    0.6045      1.06
reduced        ff_hot   5.43787    183.895    0.7761      1.22
c              tt       5.78563    172.842    0.7017      0.21
c              ss_cold  8.18551    122.167    0.6036      0.20
c              ff_hot   5.00378    199.849    0.7786      0.24
supply merged  tt       5.99917    166.690    0.7053      0.39
supply merged  ss_cold  8.40616    118.960    0.6104      0.39
supply merged  ff_hot   5.21342    191.813    0.7771      0.47
============== ======== ========== ========== =========== =========

The "c" netlist runs 13 times faster but 7 to 9 % faster in frequency, and
merging the supplies alone runs 7 times faster but 4.3 to 4.6 % faster, so the
resistance of the supply network sets about half of the frequency that
resistance costs. Neither holds ring_freq within a tenth of its margin at
ss_cold (1.0 %), so neither is used. The reduced netlist is 2.25 to 2.43 times
cheaper than "rc" at 20 ps, slightly short of the 2.5 that the plan assumes.

Probes at tt with both rings running for 40 ns at 20 ps, four runs at a time
(scripts outside the repository), gave the costs below against 2.53 to 2.87
core-s a ns for "rc" in the same runs. The drop limit of 0.01 was chosen from
them, and a second pass at that limit, as built, drops 400 more segments.

======================================================== ========= ===========
Variant                                                   Core s/ns f_A change
======================================================== ========= ===========
Leverage limit 0.001, three passes                        1.75      -0.005 %
Leverage limit 0.003, three passes                        1.45      -0.019 %
Leverage limit 0.01, one pass                             1.01      -0.046 %
Segments of 10 kohm and more dropped, spanning tree kept  1.26      -0.04 %
Segments of 1 kohm and more dropped, spanning tree kept   0.75      -0.8 %
======================================================== ========= ===========

A layout with fewer resistive segments was not tried in this step. The
probes of the pair's drawing quoted in "Flow costs of the SKY130 block"
(section 2) show the share of the straps and the contact spacing.

3 Agreement with the full netlist
---------------------------------

The rows that the reduced netlist serves so far are compared below with the
full "rc" netlist at every corner. The ring_freq and startup figures of the
"rc" netlist were printed by ``signoff run -v signoff/bfd_sky130.toml`` on
commit 6d5548b (same layout, Magic's netlist), those of the reduced netlist by
the same command on this commit, and Δμ by the readings of section 2. The
tolerance is a tenth of the row's margin at that corner. For ring_freq the
least frequency of the corner is given. Δμ is held to a tenth of the margin
of trim_step, the row it feeds first: Δμ spans 17 steps, so the tolerance is
0.1 × (Δμ − 17 × 0.02 %).

========== ======== ============ ============ ============ ============
Row        Corner   rc           reduced      Difference   Tolerance
========== ======== ============ ============ ============ ============
ring_freq  tt       154.917 MHz  154.843 MHz  -0.074 MHz   5.5 MHz
ring_freq  ss_cold  111.356 MHz  111.306 MHz  -0.050 MHz   1.14 MHz
ring_freq  ff_hot   178.003 MHz  177.935 MHz  -0.068 MHz   7.8 MHz
startup    tt       13.952 ns    13.955 ns    0.003 ns     8.6 ns
startup    ss_cold  17.186 ns    17.191 ns    0.005 ns     8.3 ns
startup    ff_hot   12.041 ns    12.043 ns    0.002 ns     8.8 ns
Δμ         tt       0.7013 %     0.7012 %     -0.0001 %    0.036 %
Δμ         ss_cold  0.6063 %     0.6045 %     -0.0018 %    0.027 %
Δμ         ff_hot   0.7769 %     0.7761 %     -0.0008 %    0.044 %
========== ======== ============ ============ ============ ============

Every difference lies well inside its tolerance. The pex_shift row compares
the drawn pair with the netlist that signoff simulates, and moved from 19.09
to 20.07 % with "rc" to 19.13 to 20.10 % with the reduced netlist. The
lock_range row, whose bench is not built yet, depends on the supply network
at the rings' harmonics, and its bench must be compared once with the full
netlist when it is built.

4 Planted faults
----------------

Signoff simulates a project's netlist only while it matches the schematic. A
run of the stage-short fault that strapped the GDS and the reduced netlist
alone gave no ring_freq value ("not an extraction of this cell"), which is no
catch. The fault therefore plants the strap in the GDS, in the reduced
netlist and in the schematic, and ring A then prints 0 MHz at every corner.
A short in the layout alone is still found by the lvs check, which compares
the layout with the schematic, but no longer reaches the benches. The
poly-spacing fault is caught by drc as before.
