bfd_osc: ring oscillator pair with filtered supplies (SKY130)
=============================================================

1 Design
--------

``bfd_osc`` holds the two ring oscillators of the beat-frequency detector,
A and B, each with its 6-bit varactor trim bank. Both rings are the 15-stage
ring of "bfd_ring: ring oscillator with 6-bit trim bank" (sections 1 and 3),
and ring B is drawn as ring A mirrored about the vertical axis of the cell, so
that the two rings and their wiring match by construction. Every array ends
in dummies: a dummy stage at each end of the stage row and a column of dummy
trim units at each end of the bank.

Each ring has a supply of its own. The vdd pin feeds each ring through its
own strap and its own poly resistor into its own MOS decoupling capacitor,
and the ring draws its current from that capacitor. The rings' vss returns
through straps of their own that meet only at the vss pin. The resistor lies
in vdd alone, because both rings' NMOS bodies are the one substrate, which
would short a resistor in vss. A guard ring encloses both rings and their
capacitors: an n-well tap ring on vdd inside a substrate tap ring on vss.

The filter keeps the supply current of one ring at the harmonics of its
stage transitions (the 15th harmonic lies near 2.4 GHz at the typical corner)
away from the other ring, which the rings' shared impedance would otherwise
turn into injection pulling. The lock range that remains is the lock_range
row of the specification and is measured by the pulling bench ("Pulling bench
of bfd_osc"): 0.026 to 0.038 % at the three corners as an upper bound, and
0.022 % at tt on one whole beat.

2 Ports
-------

The ports of the cell are listed below, in the order of the subcircuit.

============= ========= ==================================================
Port          Direction Function
============= ========= ==================================================
enable_a      in        Ring A runs while high. Each low pulse lasts at
                        least one period of the ring (9 ns at code 63 and
                        ss_cold, section 6), because a shorter one can
                        leave the ring running in a harmonic mode, which
                        at ss_cold persists until enable is next held low
                        that long.
enable_b      in        Ring B runs while high, with the least low time
                        of enable_a
code_a[5:0]   in        Trim code of ring A; a higher code is slower
code_b[5:0]   in        Trim code of ring B
osc_a         out       Buffered output of ring A
osc_b         out       Buffered output of ring B
vdd, vss      supply    1.8 V supply and ground
============= ========= ==================================================

The separate enables let a bench run one ring alone. The supply pins lie on
the axis at the top of the cell, vdd on met1 and vss on met2. The other pins
lie on the met1 tracks inside each ring.

3 Devices
---------

The devices of one half are listed below. The ring's own devices are those of
the ring's description (section 3), with the ring's supply renamed vdd_a or
vdd_b.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Count a ring
     - Nets
   * - Ring with trim bank, drivers and buffer
     - as in the ring's description
     - 168 transistors
     - vdd_a, vss
   * - Decoupling capacitor, nfet_01v8
     - W = 8 um, L = 2 um
     - 80, in 4 rows of 20 (1,280 um2 of gate)
     - gate on vdd_a, source, drain and body on vss
   * - Supply resistor, res_generic_po
     - W = 12 um, L = 4.6 um (0.38 squares)
     - 1
     - vdd to vdd_a

Magic's resistance extraction crashed with a segmentation fault on the
local-interconnect resistor res_generic_l1, which was tried first, and ran on
the poly resistor.

4 Layout
--------

Each half stacks, from the bottom, the ring, its decoupling and its resistor.
The decoupling rows alternate a poly bar (vdd_a), a row of gates, a substrate
tap (vss), a row of gates and the next bar, so that each bar and each tap
serves two rows. The lowest bar is joined to the ring's vdd rail in met1 over
the whole length of the row. Met2 straps run from the ring into the
decoupling at every third source column of the stage row (vss, from the
ring's rail between its NMOS row and the bank to every tap) and at every
third drain column (vdd_a, to every bar). The rails alone left 12.3 ohm
between the ring's NMOS sources and the decoupling, more than the
decoupling's reactance at the harmonics, and the straps bring this to
4.8 ohm. Straps at every column gave 4.1 ohm but made the extracted pair a
third slower to simulate. A wide met2 column beside each ring carries its vss up to a
bridge across the axis, and the vss pin lies in the bridge. The resistor
stands above the top bar with its current upwards, and a met1 strap from its
upper terminal meets the other half's strap at the vdd pin. The n-well guard
ring lies 1.5 um outside the halves, and the substrate ring 0.6 um outside
the n-well ring.

The cell measures 109.45 by 69.505 um (7,607 um2). The contacts of the
decoupling's diffusion are spread 0.8 um apart and those of the guard rings
2 um apart, which keeps the extracted network smaller, while the poly bars
carry contacts at the least spacing, since their 152 ohm each set most of the
decoupling's series resistance.

5 Supply filter
---------------

The filter was measured with ``python3 studies/osc/supply_filter.py`` on
the drawn netlist and on Magic's netlist with resistance and capacitance
(then the netlist of the sign-off's pex check, now written by ``make
reduced`` beside the reduced one), at the typical corner with both rings
stopped. An AC source at the vdd pin sees both
filters in parallel, so the table gives twice the measured impedance.

=========== ================= =============== =============== ==============
Netlist     C at 1 MHz (pF)   Re Z at 1 MHz   Re Z at 2 GHz   abs Z at 2 GHz
=========== ================= =============== =============== ==============
drawn       10.88             18.90 ohm       18.73 ohm       20.14 ohm
extracted   11.22             36.85 ohm       36.51 ohm       37.42 ohm
=========== ================= =============== =============== ==============

A hand calculation agrees with the drawn netlist. The oxide of 4.148 nm gives
8.32 fF per um2, so 1,280 um2 of gate hold 10.66 pF, against 10.88 pF
simulated, which also holds the gates of the stopped ring. The poly resistor
of 48.2 ohm per square and 0.38 squares gives 18.48 ohm, against 18.90 ohm.

The extracted filter has about 18 ohm more in series, from the contacts and
straps between the pin, the resistor and the decoupling. The wiring
resistances below were printed by ``python3 studies/osc/supply_paths.py``
on the same netlist, each between two groups of terminals held shorted.

======================================== ==========
Path of ring A                           Resistance
======================================== ==========
Resistor to the decoupling gates         9.23 ohm
Resistor to the ring's PMOS              10.89 ohm
Decoupling gates to the ring's PMOS      4.03 ohm
Ring's NMOS to the decoupling            4.80 ohm
vss pin to the ring's NMOS               7.61 ohm
======================================== ==========

The ring therefore sees its decoupling through about 8.8 ohm of wiring, and
the vdd pin through about 30 ohm of resistor and wiring. At 0.52 mA for both
rings at tt the drop to each ring is about 8 mV, and 10 mV at ff_hot, somewhat
above the 7 mV that the plan expects of a 20 ohm filter. The larger series resistance lowers the
coupling between the rings. The pulling bench meets its row with this
wiring, and its decoupling study ("Pulling bench of bfd_osc", section 7)
shows that with half the decoupling the short form no longer meets it.

6 Measured results
------------------

The figures below were printed by ``signoff run -v signoff/bfd_sky130.toml``
on the netlist extracted with resistance and capacitance (17,700 resistors
and 847.6 fF of wiring), with the layout that this document describes. Every
bench feeds the
cell through the source model of the datasheet, an ideal source behind
2.5 ohm and 0.5 nH in each of vdd and vss, with no capacitance outside the
cell. Both rings run in the ring bench, all code bits of both rings low and
then high. The current is that of the whole cell.

========= ================= ================= ============ ============ ===========
Corner    f, code 0 (A, B)  f, code 63 (A, B) IDD, code 0  Startup      pex shift
========= ================= ================= ============ ============ ===========
tt        158.84, 158.83    154.94, 154.92    516.0 uA     13.95 ns     19.83 %
ss_cold   113.83, 113.81    111.38, 111.36    311.4 uA     17.19 ns     20.07 %
ff_hot    183.01, 183.00    178.03, 178.00    698.9 uA     12.04 ns     19.09 %
========= ================= ================= ============ ============ ===========

Frequencies are in MHz. ring_freq holds at every corner, with 11.4 % of
margin above the 100 MHz limit at ss_cold, and startup holds with 83 % of
margin below its 100 ns limit. The pex_shift stretch row is missed at every
corner (at most 15 %), because wiring costs the rings a fifth of their drawn
frequency. It stands in the pending list with its figure.

The pex bench simulates the drawn and the extracted netlist side by side in
one ngspice run. Its extracted frequencies agree with those of the ring bench
at code 0 within 0.05 MHz (158.889 against 158.843 MHz for ring A at tt), and
the ring bench on the drawn netlist (``signoff sim signoff/bfd_sky130.toml ring
--corner tt --schematic``) gave 198.14 MHz at code 0, as the pex bench's
drawn pair did.

The startup bench ramps the supply source and both enables from 0 to VDD in
10 ns and simulates 150 ns. The figure is the later of the two rings' settle
times, counted from the start of the ramp, so that it includes the ramp. A
ring has settled at the first rising edge from which every cycle to the end
of the record swings from under 10 % to over 90 % of VDD at a period within
1 % of the mean of the last four cycles. A ring that never settles, or that
stops before the end of the record, fails the run.

7 Guard-ring check
------------------

The project's own check, ``python -m bfd.checks.guard_ring GDS CELL``, runs
in ``make check`` on the built GDS. It fails where there is no closed
substrate tap ring (p+ tap outside n-well), no closed n-well tap ring inside
it, where diffusion or poly lies outside the substrate ring or p+ diffusion
outside the n-well ring, and where a ring is not joined to its label (vss or
vdd) through tap, licon, li, mcon, met1, via and met2. A gap of a single
5 nm grid step opens a ring. The check is not a design-rule check: ring
width, spacing and the number of contacts are left to the sign-off's DRC, and
a single contact joins a whole ring to its net.

8 Planted faults
----------------

Both faults of the ring act on ring A of the pair. The sign-off's faults check
caught both in the run of section 6. The stage short made ring A read 0 MHz
at both codes and every corner, against the 100 MHz minimum of ring_freq,
while ring B ran within 0.1 % of its clean frequency. The moved gate failed
drc on poly.2 (two KLayout markers).
