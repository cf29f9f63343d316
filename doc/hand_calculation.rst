Hand calculation of the delay cell
==================================

The tap's delay cell is sized here from the kit's sheet values and the first-order
equations of the architecture. The gm/ID sizer does not exist yet, so every size in
design/tap.yaml comes from this page and from short schematic runs of the delay and
start-up benches (``signoff sim signoff/tap.toml delay --schematic`` and
``signoff sim signoff/tap.toml startup --schematic``). The figures that signoff measures
on the extracted netlist are in its report, and the closing figures of each release
are quoted with the run that made them.

Circuit
-------

Each side has a series cap_cmim C1 from the input to the lattice node ``a``, a chain of
rppd segments Rb from ``a`` to vss, the lattice resistor R from ``a`` to ``o`` and the
lattice capacitor C from the other side's ``a`` to ``o``. A PMOS source follower (MF)
has its gate on ``o``, its drain on vss and its source and n-well on ``nx``. A PMOS
current source (MS) feeds it from vdd.

The bias is a constant-gm reference. MP1 and MP2 (four times wider, with RS in its source)
set the PMOS gate line ``pg``, MN1 and MN2 mirror the current, and MN3 copies it into the
diode MP3 that makes the follower bias line ``vbp``. CD decouples ``vbp`` to vdd. Three
diode-connected NMOS devices in series (MST1 to MST3) run from ``pg`` to ``ng`` and start
the loop.

The lattice node is biased at vss through Rb, so the follower gate sits at 0 V and its
source near the follower's source-gate voltage. This leaves the largest headroom across
MS, which is what limits the follower at ss_cold and 1.08 V.

Passive values
--------------

rppd is 260 ohm per square with a head term of 70 ohm um, and cap_cmim is 1.5 fF/um2 with
40 aF/um of edge, at the typical corner. The bcs and wcs corners move rppd by -10 % and
+10 % and cap_cmim by -10 % and +10 %, so R times C moves by -19 % and +21 %.

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn size (um)
     - Value at tt
   * - C1
     - 7.75 x 7.75
     - 91.3 fF
   * - Rb
     - 7 segments of 0.5 x 25
     - 90.9 kohm
   * - R
     - 1.0 x 5.0
     - 1.36 kohm
   * - C
     - 3.0 x 3.0
     - 14.0 fF
   * - RS
     - 1.0 x 20
     - 5.24 kohm
   * - CD
     - 10 x 10
     - 152 fF

This gives tau = RC = 19.0 ps and k = C1 / (C1 + 4C) = 0.62, so k tau = 11.8 ps. At 1.95 GHz
the two lattice terms are 18.1 ps and 11.6 ps. Rb against C1 puts the input high-pass
corner at 19 MHz.

Delay budget
------------

The cell delay is the sum of three first-order terms that all track R times C: the lattice
zero, the C1 pole and the follower pole (tau_b = CL / gm). The constant-gm reference keeps
the follower gm close to a fixed multiple of 1/RS, so tau_b follows the rppd corner.

The model's tau_b uses gm = 3.1 mS and CL = 95 fF, which is the Gm array stand-in (47 fF),
the next tap's input (about 15 fF), the follower's own n-well and junctions (about 25 fF)
and the current source drain (about 8 fF). This gives tau_b = 30.6 ps, and
``make study`` prints the three-term model at 54.4 ps at 1.95 GHz and tt.

The follower's input capacitance loads the lattice output. Its gate-drain capacitance is
not bootstrapped because the drain is on vss, and with a 40 um follower it is larger than
C. This adds a nearly flat part of about 20 ps to the delay that the three-term model does
not hold. The delay bench on the schematic netlist
(``signoff sim signoff/tap.toml delay --schematic``) gives 72.1 to 77.9 ps at tt, against
53.3 to 55.5 ps from the model.

Gm array stand-in
-----------------

Until the gain stage exists, benches/delay.sp places 47 fF on every follower output. The
figure budgets 63 units per side, each with an NMOS and a PMOS of 0.3 um by 0.13 um whose
gates are coupled through 2 fF each. The AC gate capacitance is 1.53 fF/um (15.3 fF for a
10 um NMOS in the plan's review), so a gate is 0.46 fF, a gate behind its coupling
capacitor is 0.37 fF and a unit is 0.75 fF. Note that the gain stage must either keep to
this load or add a separate follower for the array, because a larger load widens the
delay spread at the slow corners first.

Follower and bias
-----------------

The operating points below come from ``make corners`` (densetap.corners, schematic
netlist, each corner's own supply) and ``python3 -m densetap.corners --vdd 1.2``.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Operating point at tt
   * - MF (each side)
     - 40 / 0.13, 8 fingers
     - 264 uA, gm 3.1 mS
   * - MS (each side)
     - 12 / 0.5, 4 fingers
     - 264 uA
   * - MP1, MP2
     - 16 / 0.5 and 64 / 0.5
     - 15.8 uA in each branch
   * - MN1, MN2, MN3
     - 2 / 0.5
     - 15.8 uA
   * - MP3
     - 0.5 / 0.5
     - 15.8 uA
   * - MST1 to MST3
     - 0.5 / 1.0
     - 0.2 nA

The supply current of the delay cell is 0.571 mA at tt (0.69 mW). At ff_hot and 1.2 V it
is 0.765 mA, 1.34 times the tt figure. The plan gives 0.50 mA to the followers and
0.10 mA to the bias at tt, and the cell uses 0.53 mA and 0.04 mA. The power row itself is
judged once the gain stage and the power bench exist.

The start-up chain carries 0.2 nA at tt and 51 nA at ff_hot and 1.32 V, which is 0.2 % of
the reference current. With two diodes instead of three the same run at ff_hot gives a
leak of more than 1 % of the reference current, so a third was added. The model's
zero-current state of the reference is unstable with MP2 four times wider than MP1, so the
reference also starts in simulation without the chain. The chain remains because a real
circuit can rest in that state through leakage. The start-up bench ramps vdd from 0 V at
every corner, and signoff bounds the supply current that follows (spec.startup_current,
at least 150 uA, against 336 uA at ss_cold on the extracted netlist).

Headroom
--------

The current source MS must keep at least 0.15 V at ss_cold and 1.08 V. With the follower
gate at 0 V the follower source sits at 0.60 V there, which leaves 0.48 V across MS. The
start-up bench prints this headroom for each side at every corner (startup.headroom_p_v and
startup.headroom_n_v), and signoff/tap.toml bounds each at 0.15 V.

Planted fault
-------------

The fault allpass_cap_halved halves the area of C on both sides, in the schematic and the
layout alike. In ``signoff run signoff/tap.toml`` it takes group_delay_min to 59.5 ps at
ff_cold, and 2 of the 7 corners (ff_cold and ff_hot) fall below 60 ps. The other five
corners still read 66 to 72 ps, so the fault does not fail the row at every corner.

The reason is the share of the delay that C controls. Halving C removes the lattice zero's
half and a third of the C1 pole term, which is about 9 ps at tt, because the follower's
input capacitance and the follower pole set most of the rest. For the fault to fail at the
slow corners, the least delay there (about 1.2 times the fast-corner figure, which must
stay above 60 ps) would have to fall by at least 20 %, which needs the C-dependent terms to
carry about half of the cell delay. With the follower needed to drive the next tap and the
Gm array within the power budget, that share is not reached by this topology.

Three sizing searches were run at schematic level to look for a point where the fault fails
at every corner while the nominal rows hold. They used exploration scripts that are not
part of the project, with the delay bench's circuit at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Search
     - Sizings
     - Outcome
   * - Grid over R length (4 to 7 um), C side (3 to 4 um), C1 side (7.75 and 9 um) and the
       bias line width, with an 80 fF array stand-in
     - 48
     - The spread at ss_hot exceeded 15 % at nearly every point, and the halved-C least
       delay stayed at 66 ps or more at the worst corner.
   * - Random over R length (1.5 to 8 um), C side (2.5 to 6 um), C1 side (6 to 13 um),
       follower width (16 to 48 um) and RS length (16 to 24 um), 47 fF stand-in
     - 96
     - No point that kept the rows took the halved-C fault below 62 ps at ss_hot.
   * - Random over wider ranges (R 1.5 to 15 um, C 2 to 8 um, C1 4 to 16 um, follower 10 to
       60 um, RS 14 to 26 um)
     - 320
     - The lowest halved-C figure at the worst corner was 62.5 ps, at a point whose own
       least delay at ff_cold was 57.1 ps, below the row.
