Hand calculation of the delay cell
==================================

The tap's delay cell is sized here from the kit's sheet values, the first-order equations
of the architecture and short schematic runs. The gm/ID and mismatch tables and the
small-signal delay model now exist (doc/device_tables.rst), but no size has been chosen
with them yet, so every size in design/tap.yaml comes from this page. The figures that signoff measures on the
extracted netlist are in its report, and the closing figures of each release are quoted
with the run that made them.

Circuit
-------

Each side has a series cap_cmim C1 from the input to the lattice node ``a``, a chain of
rhigh segments Rb from ``a`` to vss, the lattice resistor R (rppd) from ``a`` to ``o`` and the
lattice capacitor C from the other side's ``a`` to ``o``. A PMOS source follower (MF)
has its gate on ``o``, its drain on vss and its source and n-well on ``nx``. A PMOS
current source (MS) feeds it from vdd, with its gate on the follower bias line ``vbp``.

The bias is a constant-gm reference. MP1 and MP2 (nine times wider, with RS in its
source) set the PMOS gate line ``pg``. MN1 and MN2 mirror the current through a
self-biased cascode. RC drops about 0.13 V between the cascode gate line ``nc`` and the
NMOS gate line ``ng``, so both lower devices sit at the same drain voltage whatever vdd
does. A third branch (MN3 and MNC3, two copies of the mirror) feeds the diode MP3, which
sets ``vbp`` at the current density of MS. MS is 32 µm against MP3's 3.7 µm at the same
length, so the follower current is 17.3 times the reference current. Three
diode-connected NMOS devices in series (MST1 to MST3) run from ``pg`` to ``nc`` and start
the loop.

Two banks of inverted MOS gates decouple the bias lines. MCP1 to MCP3 (3 × 240 µm ×
2 µm, 16.5 pF at tt) hold ``vbp`` to vdd, and MCN1 and MCN2 (2 × 160 µm × 2 µm) hold
``nc`` to vss. The channel length of 2 µm keeps their channel resistance low enough to
act at 100 MHz.

The lattice node is biased at vss through Rb, so the follower gate sits at 0 V and its
source near the follower's source-gate voltage. This leaves the largest voltage across
MS, which is what limits the follower at the slow corners and 1.08 V.

Passive values
--------------

rppd is 260 ohm per square with a head term of 70 ohm um, rhigh is 1360 ohm per square
with a head term of 160 ohm um and a width offset of -0.04 um, and cap_cmim is
1.5 fF/um2 with 40 aF/um of edge, at the typical corner. The bcs and wcs corners move
rppd by -10 % and +10 % and cap_cmim by -10 % and +10 %, so R times C moves by -19 % and
+21 %.

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn size (um)
     - Value at tt
   * - C1
     - 4.5 x 4.5
     - 31.1 fF
   * - Rb (rhigh)
     - 4 segments of 0.5 x 13
     - 155 kohm
   * - R
     - 1.0 x 3.3
     - 0.92 kohm
   * - C
     - 3.75 x 3.75
     - 21.7 fF
   * - RS
     - 5 segments of 1.0 x 10.8
     - 14.4 kohm
   * - RC
     - 2 segments of 0.5 x 9.85
     - 10.5 kohm

This gives tau = RC = 20.0 ps and k = C1 / (C1 + 4C) = 0.26, so k tau = 5.3 ps. Rb
against C1 alone would put the input high-pass corner at 33 MHz, but the lattice and
the wiring add their capacitance at ``a`` to C1. A schematic AC run at tt of the
differential ``a`` against the input reads the corner at 7.9 MHz, 3 dB under the in-band
figure, which is below the plan's 20 MHz.

Rb is drawn in rhigh rather than the plan's rppd. The rppd chain of 90.9 kohm took
26 um of width on each side, set the height of the signal row and ran the ``o`` track
over it. With the wide supply tracks of the mirrored floorplan it left 19 um2 under the
layout's area bound of 8000 um2 (tests/test_layout.py), before the second shield row of
the cross connections was added. The rhigh chain gives 155 kohm in 14 um.
Its temperature coefficient (-2300 ppm/K) moves the corner by about 15 % between -40 C
and 85 C, which is of no consequence in the band.

Delay budget
------------

The cell delay is the sum of three first-order terms that all track R times C: the lattice
zero, the C1 pole and the follower pole (tau_b = CL / gm). The constant-gm reference keeps
the follower gm close to a fixed multiple of 1/RS, so tau_b follows the rppd corner.

The follower is 80 um wide and carries 212 uA at tt, which gives gm = 3.4 mS. Its load is
about 0.11 pF: the Gm array stand-in (47 fF), the next tap's input (C1 in series with
the lattice node, about 17 fF), the follower's own n-well (20.6 fF at 0.5 V, below), the
drain of MS (about 8 fF) and the wiring of ``nx`` (22.4 fF on the extracted netlist).
This gives tau_b = 32 ps. ``make study`` prints the three-term model with these two
estimates, and beside it the small-signal model of doc/device_tables.rst, which holds the
follower's input capacitance, the wells and the wiring that the three terms leave out.

The follower's input capacitance loads the lattice output. Its gate-drain capacitance is
not bootstrapped because the drain is on vss. This adds a nearly flat part of about 25 ps to the delay that the three-term
model does not hold. The extracted cell reads 65.3 to 86.4 ps over the corners with a
spread of at most 13.0 % (``signoff run`` of the closing note, with R and C extraction and
the well junctions).

.. figure:: group_delay.png
   :alt: Group delay against frequency at the seven corners

   Group delay of the extracted tap at the seven corners, from the delay bench of
   ``signoff run signoff/tap.toml`` at commit 403b543, drawn by ``make plot``.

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
     - 80 / 0.13, 10 fingers
     - 212 uA, gm 3.4 mS
   * - MS (each side)
     - 32 / 0.75, 8 fingers
     - 212 uA, VDSAT 0.30 V, 0.43 V of margin
   * - MP1, MP2
     - 8 / 2 and 72 / 2
     - 12.3 uA in each branch
   * - MNC1, MNC2, MN1, MN2
     - 16 / 1 and 8 / 2
     - 12.3 uA
   * - MNC3, MN3
     - 32 / 1 and 16 / 2
     - 24.6 uA
   * - MP3
     - 3.7 / 0.75
     - 24.6 uA
   * - MST1 to MST3
     - 1 / 1
     - 0.04 nA

The reference current moves 6.7 %/V with vdd at tt and 9.3 %/V at ss_hot (one operating
point at vdd and one 50 mV higher). A plain beta multiplier with 0.5 um devices moves
about 72 %/V, almost all of it because MN1's drain follows vdd while MN2's does not, and
the lv NMOS has an output conductance of 0.15 to 0.6 times its current per volt even at
channel lengths of 8 um. The cascode takes that term out. What is left comes mostly from MP2's
output conductance, which the loop passes on at about half its size with MP2 nine times
MP1, and from the cascodes' finite gain.

The start-up chain runs from ``pg`` to ``nc``. In the zero-current state it sees the full
supply across three diodes and injects current into the cascode gates. Once the loop runs
it sees about 0.15 V and carries 0.04 nA at tt and 5.8 nA at ff_hot and 1.32 V, 0.03 % of
the reference current. A chain of four stages did not start at ss_cold within the bench's
150 us ramp, because the decoupling banks load every node of the loop.

Supply ripple at the follower outputs
-------------------------------------

The gain stage's NMOS gates take the follower outputs with a low coupling corner, so any
ripple at ``nx`` reaches them in full. The ripple is common to both sides and is rejected
only as well as the two sides match.

Allowed ripple fraction
~~~~~~~~~~~~~~~~~~~~~~~

At code +1 one unit is on each side. The lv NMOS threshold mismatch (3.9 mV um) gives
6.8 mV at 1 sigma for a 2.5 um x 0.13 um unit, 9.7 mV between two units, and at gm/ID of
20 a gm difference m of 19 % at 1 sigma and 57 % at 3 sigma. With the in-band gain |H|
of 0.40 from the input to the gates, the NMOS and PMOS of a unit both carrying the signal,
and only the NMOS taking the ripple fraction R, the rejection is 2 |H| / (m R). For 30 dB
(31.6) at 3 sigma the fraction must stay below

R = 2 x 0.40 / (0.57 x 31.6) = 0.044, which is -27.0 dB.

The project's bound of -35 dB on the ripple at ``nx`` is tighter and applies. At -35 dB
(0.018) the NMOS path uses 0.57 x 0.018 = 0.010 of the 0.025 that 30 dB allows at 3 sigma.
The rest is left for the PMOS path of the gain stage. If the two paths add in phase, the
PMOS ripple fraction must then stay below 0.015 / 0.33 = 0.046 at 3 sigma of the lv PMOS
mismatch (11 % at 1 sigma), and below 0.070 if they add in quadrature. Both are tighter
than the 0.09 that the plan gives for the PMOS bias network alone, which the gain stage
must take into account.

Ripple path at low frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At low frequency the ripple reaches ``nx`` as a change of the current in MS, which the
follower turns into a voltage. MS copies the reference through MN3 and MP3, so its
current moves by the reference's sensitivity S, and its drain-source voltage takes the
full ripple because ``nx`` stays put, which adds its output conductance. The ripple
fraction is

R = (I_MS S + g_ds,MS) / (g_m,MF + g_ds,MF + g_ds,MS).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
   * - Reference sensitivity S
     - 6.7 %/V
     - 9.3 %/V
   * - I_MS S
     - 14.2 uA/V
     - 19.4 uA/V
   * - g_ds,MS
     - 13.1 uS
     - 19.0 uS
   * - g_m,MF + g_ds,MF + g_ds,MS
     - 3.60 mS
     - 3.28 mS
   * - R by hand
     - 0.0076 (-42.4 dB)
     - 0.0117 (-38.6 dB)
   * - R at 10 kHz, schematic supply bench
     - -42.1 dB
     - -37.5 dB

``vbp`` follows vdd to within the reference's current step over MP3's transconductance,
S I_3 / g_m3 = 0.012 at tt and 0.018 at ss_hot, which the AC run gives as 0.012 and
0.021. ``tests/test_benches.py`` repeats the comparison at tt on every CI run (within
a factor of 1.33 either way).

Ripple path up to 100 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~

Above a few hundred kilohertz the reference loop no longer corrects its own nodes, and
``vbp`` follows vdd through the decoupling bank against its capacitance to vss (the
wiring, about 47 fF, and the gate-drain capacitance of MS). With 16.5 pF in MCP the
error at 100 MHz is 0.003 at tt and 0.004 at ss_hot. The NMOS side of the reference would
otherwise carry the ripple at a few megahertz into MN3 and MNC3, which is why ``nc`` has
its own bank. What remains at 100 MHz is the direct path through MS's gate-drain and
drain-well capacitance and the lattice node, whose capacitance to ground (mostly C1)
holds the follower gate. On the extracted netlist, with R and C and the well junctions,
the largest ripple over 10 kHz to 100 MHz is -36.1 dB, at ss_hot and 100 MHz.

Extraction showed two couplings that the schematic does not hold. A bias track beside
the lattice tracks coupled 2.9 fF from ``vbp`` into ``a_p``, which took the ripple to
-28.5 dB, so the router now runs vss between the signal tracks and every other net.
The source and gate stubs of MS crossed the lattice tracks, so MS is placed at the outer
end of each half.

The extraction with wire resistance took 1.2 dB more off the margin at ss_hot, found by
removing one class of parasitic at a time from the extracted netlist of the supply bench.
The resistance of the supply tracks moved the reference and the source of MS with the
ripple current (0.7 dB), and the gate and source stubs of MS, where it stood between the
attenuator and the follower, crossed the ``a`` track with 0.25 fF each from ``vbp`` and
vdd (0.8 dB). Each 0.1 fF from a supply-following net into ``a`` or ``o`` costs about
0.3 dB, because those nodes sit behind C1 at about 20 kohm at 100 MHz. The supply tracks
now run three rows wide, and the attenuator sits between the lattice and the follower, so
that MS, outermost, crosses no lattice track.

Saturation margin
-----------------

MS must keep at least 0.15 V between its drain-source voltage and its saturation voltage
at every corner. With the follower gate at 0 V, the voltage across MS is vdd minus the
follower's source-gate voltage, 0.52 V at ss_cold and 0.57 V at ss_hot. MS and MP3 run at
a current density that gives VDSAT = 0.30 V at tt and 0.33 V at ss_hot, so the margin is
0.43 V at tt and 0.24 V at ss_hot, the worst corner. The start-up bench reads the margin
from the model's operating point on copies of MS at the drawn devices' terminal voltages
(startup.margin_p_v and startup.margin_n_v), and signoff/tap.toml bounds each at 0.15 V.
The knee of a DC sweep of MS lies within 9 % of the model's VDSAT (tests/test_margin.py).

Power budget
------------

The delay cell draws 0.465 mA at tt and 1.2 V (0.56 mW, start-up bench on the extracted
netlist). At ff_hot and 1.2 V the schematic draws 0.651 mA, 1.378 times its 0.473 mA at
tt, and the reference current rises 1.375 times (12.30 uA to 16.91 uA).

The tap must stay below 1.5 mW at ff_hot and 1.2 V with 5 % margin, so below 1.425 mW or
1.188 mA. The delay cell takes 0.651 mA of it, which leaves 0.536 mA at ff_hot for the
gain stage. A gain stage biased from this reference rises 1.375 times from tt, so it may
draw at most 0.390 mA at tt, a little more than the 0.36 mA that the plan allocates to
the array, its bias and its logic.

Planted fault
-------------

The fault allpass_cap_halved halves the area of C on both sides, in the schematic and the
layout alike. In ``signoff run signoff/tap.toml`` it takes group_delay_min to 57.3 ps at
ff_cold, against 65.3 ps without the fault, so the fault is caught with 2.7 ps to spare.
Only the fast corners (ff_cold 57.3 ps and ff_hot 57.9 ps) fall below 60 ps, and the
other five corners still read 61.2 to 65.0 ps.

The reason is the share of the delay that C controls. Halving C removes the lattice zero's
half and part of the C1 pole term, which is about 8 ps at the fast corners, because the
follower's input capacitance and the follower pole set most of the rest. For the fault to
fail at the slow corners, the least delay there (about 1.2 times the fast-corner figure,
which must stay above 60 ps) would have to fall by at least 20 %, which needs the
C-dependent terms to carry about half of the cell delay. With the follower needed to drive
the next tap and the Gm array within the power budget, that share is not reached by this
topology.

Three sizing searches were run at schematic level in an earlier release to look for a
point where the fault fails at every corner while the nominal rows hold. They used
exploration scripts that are not part of the project, with the delay bench's circuit at
tt, ss_hot and ff_cold.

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

Wire resistance and well junctions
----------------------------------

The tap is extracted with wire resistance and capacitance (``parasitics = "rc"``). At
2 GHz the lattice nodes sit at about a kilohm, so the wiring's resistance adds a few
picoseconds to the delay, which is one reason why the cell had to be re-centred.

Each follower sits in an n-well of its own, tied to its source ``nx``. The well's junction
to the substrate loads ``nx``, but the kit's Magic rules extract no well capacitance and
the PMOS model holds no well junction. The layout generator therefore writes every well
that carries a signal beside the GDS (``build/gds/tap.wells.spice``) as the kit's
``ddnwpsub`` diode with the drawn area and perimeter, and every bench includes it. The
follower well is 7.45 um x 8.62 um (64.2 um2, 32.1 um). With the model's area,
sidewall and corner terms at 27 C and xd = 0,

C = 70.13 aF/um2 A / (1 + V/0.3357)^0.3874 + 471.3 aF/um P / (1 + V/0.6372)^0.2843
+ 389.8 aF/um x 14.4 um / (1 + V/0.51)^0.3029,

which at 0.5 V of reverse bias gives 3.16 + 12.85 + 4.56 = 20.6 fF. ``tests/test_wells.py``
compares this with an AC run of the written diode (20.575 fF both) and the written sizes
with the drawn wells. signoff/pending holds the row extraction:well_junctions, whose
reason starts with 'tool:', for the part that signoff's extraction cannot see.

Floorplan
---------

The p and n halves of the signal row are mirror images about the cell's centre line. From
the axis outward each half holds the lattice capacitor and resistor, C1 and Rb, the
follower MF and its source MS. The row lies below the main channel, and the bias row and
the decoupling row lie above it. The follower bias line ``vbp`` comes down from its
decoupling bank on the centre line, so both halves see the same wire, and the bias row's
own stub into ``vbp`` carries only the reference current.

The channel has four bands, from the top: nets of the bias row only, nets that both rows
share (vdd three rows wide, ``vbp``), vss three rows wide, and the signal nets. vss thus
runs between every bias line and every signal track. Every signal track is the mirror
image of its partner. The cross connections ``a_p`` and ``a_n`` overlap at the centre, so
they take two rows of their own between two narrow vss shields, and the lower side's
stubs rise on to the upper side's row. Each side then has a shield on one face and its
partner on the other, and each side's stubs cross the other's track once. Before the
stubs were evened out, the upper side read 0.21 fF (2.5 %) more to vss.

The Gm array and the sign switches of the next release go below the signal row, fed by
``nx`` from the followers at the outer ends, and mirrored about the same line. The cell
is 126.5 um x 61.9 um (7833 um2) now.

Symmetry figure
---------------

``make symmetry`` reads the netlist that signoff extracted and sets, for each pair (in,
a, o and nx), the capacitance of the p side to every other net against that of the n side
to the mirror net. A row or the total fails when the sides differ by more than 2 % of the
larger value, and a signal net fails when it couples more than 1 fF into a bias net. A
row under 1 % of its pair's total is judged together with the other such rows, on the sum
of their differences. The resistor bodies under the rppd and rhigh marker layers come out
of the extraction as floating nets. They are folded into the series capacitance between
their neighbours, Ci Cj / sum(C), which is exact for a node that carries only capacitors.
The inner joints of the resistor chains carry no label, because the kit's KLayout LVS
deck takes every labelled net for a port, so they come out unnamed. They are judged as
one row for each side, and a signal net's coupling into any one of them is held to the
1 fF bias bound.

.. list-table::
   :header-rows: 1

   * - Pair
     - p side (fF)
     - n side (fF)
     - Largest row (fF)
   * - in
     - 2.23
     - 2.23
     - vss 1.40
   * - a
     - 10.54
     - 10.54
     - vss 8.37
   * - o
     - 8.54
     - 8.55
     - vss 5.14
   * - nx
     - 22.41
     - 22.41
     - vss 16.25

The largest coupling of a signal net into a bias net is 0.95 fF from ``nx`` into ``vbp``.
It grows in proportion to the width of MS (1.20 fF at 40 um and 0.86 fF at 30 um), which
points to the drain strips of MS beside its gate fingers, so MS was narrowed to 32 um.

Re-centring
-----------

With R and C extraction, the well junctions and the mirrored floorplan, the sizes of the
previous release read 72.6 to 95.6 ps with a spread of 15.4 % at ss_hot, and the halved
capacitor read 65.1 ps. The point was moved by hand in short steps. Each step built the
schematic and the layout in a copy of the project and ran ``signoff sim`` of the delay,
supply and start-up benches at all seven corners on the extracted netlist, with the
delay bench again on the copy with C halved. The script that ran the steps is not part of
the project.

.. list-table::
   :header-rows: 1

   * - Step
     - Least (ps)
     - Largest (ps)
     - Spread (%)
     - Halved C (ps)
     - Ripple (dB)
   * - Sizes of the previous release
     - 72.6
     - 95.6
     - 15.4
     - 65.1
     - -35.4
   * - MS 30 um, MP3 3 um, R 2.9 um, C1 5.5 um
     - 65.2
     - 85.6
     - 13.2
     - 58.4
     - -33.3
   * - MS 32 um, MP3 4 um (16 times the reference)
     - 65.0
     - 85.9
     - 15.6
     - 58.0
     - -36.1
   * - MP3 3.6 um, R 3.25 um, C1 4.5 um
     - 65.2
     - 86.1
     - 13.1
     - 57.6
     - -35.3
   * - Supply tracks three rows wide
     - 65.0
     - 85.8
     - 12.8
     - 57.5
     - -35.7
   * - MF 80 um in 10 fingers, MP3 3.7 um, R 3.15 um
     - 64.6
     - 85.4
     - 13.3
     - 57.0
     - -36.1
   * - Rb in rhigh, R 3.3 um
     - 65.3
     - 86.5
     - 13.0
     - 57.3
     - -35.9
   * - Shields on both faces of ``a``, decoupling in 8 fingers (this release)
     - 65.3
     - 86.4
     - 13.0
     - 57.3
     - -36.1

Least is the least delay at the worst corner (ff_cold in every step), largest and spread
are at ss_hot, and ripple is the worst side at ss_hot. The follower current trades the
spread against the ripple. More current shortens the follower pole, which sets most of
the spread at the slow corners, but the source MS, held to 32 um by the coupling bound,
then runs closer to saturation at ss_hot, and its output conductance raises the ripple.
A smaller C1 loads the follower less and narrows the spread. Each row keeps at least 5 %
of margin at every corner in the last step, and the halved capacitor reads 1.7 ps below
the 59 ps that the margin asks for.

Gain stage
----------

The gain stage is designed at schematic level in this release. ``make schematic`` writes
it with the delay cell into ``xschem/whole/tap.sch``, and ``make gain`` runs the whole
tap's benches on that schematic with ``signoff sim signoff/tap_whole.toml``. Its layout
is not drawn, so the signed-off cell is still the delay cell with its 47 fF stand-in,
and the rows of the gain stage stay on signoff/pending.

Circuit
~~~~~~~

Each side has two sign switch sets, a shared NMOS gate network, a shared PMOS gate
network, a row of 66 unit positions and six slice cascodes of each type.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (each side unless noted)
     - Size
   * - Switch coupling
     - CS from ``nx`` to ``u``, RU from ``u`` to vss
     - 10 x 10 um (151 fF), rhigh 6 x 0.5 x 15 um (268 kohm)
   * - Non-inverting set (MNONINV)
     - NMOS from the other side's ``u`` to ``sig``, closed by sign 0
     - 2 / 0.13 in 2 fingers
   * - Inverting set (MINV)
     - NMOS from the own side's ``u`` to ``sig``, closed by sign 1
     - as above
   * - NMOS gate network
     - CN from ``sig`` to ``gn``, RN from ``gn`` to ``vbn``
     - 2 x 2 um (6.3 fF), rhigh 6 x 0.5 x 15 um (268 kohm)
   * - PMOS gate network
     - four sections CP and RP from ``sig`` to ``gp``; RP1 to vss, RP2 and RP3 to vdd,
       RP4 to ``vbpg``
     - 8 x 8 um (97.3 fF), rppd 1 x 11 um (2.91 kohm)
   * - Units (MUN, MUP)
     - 63 units and 3 dummies, gates on ``gn`` and ``gp``, drains to the slice lines
       ``dn0`` to ``dn5`` and ``dp0`` to ``dp5``
     - NMOS 0.6 / 0.13 and PMOS 0.6 / 0.18, 2 fingers each
   * - Slice cascodes (MCN, MCP)
     - from the slice line to ``out``, gates on ``cn`` and ``cp`` of the slice
     - 0.3 / 0.13 per unit of the slice
   * - Unit bias (shared)
     - diodes MBN (``vbn``) and MBP (``vbpg``), each five units wide, fed with the
       reference current by a copy of MP1 and by a cascoded copy of MN1
     - 3.0 / 0.13 and 3.0 / 0.18, 10 fingers
   * - Cascode bias (shared)
     - diodes MBB and MBC at the cascodes' current density, each with an rhigh offset
       RBB or RBC, fed with the reference current; they give ``vbnc`` and ``vbpc``
     - 1.5 / 0.13 in 5 fingers; 0.5 x 9.5 um (28.4 kohm) and 0.5 x 7.6 um (22.8 kohm)
   * - Logic (shared)
     - an inverter for ``sign`` and three for each bit; the ``cn`` inverter pulls up to
       ``vbnc`` and the ``cp`` inverter pulls down to ``vbpc``
     - NMOS 0.3 / 0.13, PMOS 0.6 / 0.13
   * - Decoupling (shared)
     - ``vbpg`` and ``vbpc`` to vdd, ``vbn`` and ``vbnc`` to vss
     - PMOS 80 / 2, NMOS 10 / 2

The cascode lines sit one cascode gate-source voltage plus the offset drop (0.35 V and
0.28 V at tt) from their rails, so the NMOS slice lines stay near 0.3 V and the PMOS
slice lines near vdd − 0.25 V at every corner. A first version took ``vbnc`` from a plain
0.5 / 3 diode, and at ss_cold the NMOS slice lines fell to 0.10 V and the NMOS units left
saturation (design review, G7).

Each follower output reaches its switches through CS onto a node ``u`` that RU holds at
vss, so the sign switches are NMOS devices with the whole supply on their gates at every
corner. A first version switched ``nx`` itself with transmission gates. At the
follower's level of 0.56 V at ss_cold and 1.08 V their NMOS stayed below its threshold
and their PMOS barely above it, the closed set formed a pole near 100 MHz with the
array's load, and the codes bench could not decide the sign there (G8). RU against CS
and the ``sig`` load puts another high-pass corner near 3 MHz, so the chain phase at
100 MHz stays within 13 degrees at every corner.

Every unit is biased at every code, and a slice is turned off through the gate lines of
its cascodes, NMOS to vss and PMOS to vdd. The gates then keep the same network at every
code, so the follower load does not change with the code. This departs from the plan,
which turns the units off through their own gate bias lines (design review, G1).

The unit positions of a side pair off about the centre of the row. The central pair
holds the one-unit slice and a dummy, and the other 31 pairs follow the ruler sequence
5, 4, 5, 3, 5, 4, 5, 2 and so on, so that each slice of 2 to 32 units has its centroid
on the centre, and one dummy closes each end. ``design.centroid_order`` gives the order
and ``tests/test_gain_stage.py`` checks it.

Gate networks
~~~~~~~~~~~~~

The 66 NMOS units present 132 fingers of 0.3 um, 60.6 fF at the review's 1.53 fF/um, so
CN passes alpha_n = 6.3 / (6.3 + 60.6) = 0.094 of the signal (0.096 in the AC run at
1.95 GHz). RN sets the NMOS coupling corner at 1 / (2 pi 268 kohm 67 fF) = 8.9 MHz.

Each PMOS ladder section has its own corner at 1 / (2 pi 2.91 kohm 97.3 fF) = 562 MHz.
The sections load one another and the 60.6 fF of PMOS gate, so the ladder passes 0.29 of
the signal at high frequency and 0.20 at 1.95 GHz, and it is 3 dB below its
high-frequency value at 1.92 GHz. That corner is above the plan's range of 0.5 to
1 GHz (G6).

The ripple fraction across the PMOS gates and sources is 1 minus the gates' voltage over
vdd with the signal side held still. With the first ladder node on vss, the middle nodes
on vdd and the gates' bias line ideal, the nodal equations of the ladder give 0.0043 at
100 MHz, and an AC run of the same ladder with the kit's rppd, cap_cmim and the PMOS array
gives 0.0036 (``tests/test_gain_stage.py``). Both are far below the plan's 0.09. In the
whole tap ``vbpg`` does not follow vdd exactly, and the fraction at the gates reads
0.0026 at 100 MHz and up to 0.007 near 20 MHz at tt.

Unit mismatch
~~~~~~~~~~~~~

The kit's mismatch library gives threshold mismatch coefficients of 3.9 mV um for the lv
NMOS and 2.2 mV um for the lv PMOS. The unit NMOS (0.6 um x 0.13 um) then has 13.96 mV
at 1 sigma and the unit PMOS (0.6 um x 0.18 um) 6.69 mV. At the units' gm/ID of about 16
and 12, the unit currents differ between the two sides by 31.6 % and 11.4 % at 1 sigma.
The fixed 3-sigma unit mismatch of the ripple bench is the larger of the two,
M = 3 x 0.316 = 0.95, and a code with N units per side takes M / sqrt(N). This is
conservative for the PMOS part of the ripple current.

Ripple budget
~~~~~~~~~~~~~

At code c both the in-band transconductance and the ripple current of a side grow with
c, while the mismatch falls with sqrt(c). The 3-sigma rejection of code c is therefore
that of code +1 plus 10 log10(c), so code +1 sets the row and +63 has 18 dB more.

At code +1 and tt the in-band transconductance abs(Y(+1) − Y(+0)) is 0.76 uS. For 30 dB
at 3 sigma the ripple current of a side may then be at most 0.76 / (31.6 x 0.95) =
0.025 uS. The AC runs of the whole tap's schematic at tt give the terms below.

.. list-table::
   :header-rows: 1

   * - Path
     - Ripple current of a side at code +1, tt
   * - Unit currents following the reference, read at 10 kHz. The NMOS and PMOS
       changes cancel only in part, because the offset drop of each cascode line moves
       with the reference and shifts the slice lines.
     - 0.20 uS
   * - The same above 1 MHz, where the decoupling of ``vbpg`` to vdd and of ``vbn`` to
       vss stop the two unit currents following the reference at different
       frequencies (G4)
     - 0.41 uS near 13 MHz, the largest
   * - PMOS gate ripple fraction (0.0026 at 100 MHz) times gm of the PMOS unit (26 uS)
     - 0.07 uS at 100 MHz; the side's total there reads 0.043 uS
   * - NMOS gate, ripple at ``nx`` (−40.6 dB) times alpha_n times gm (40 uS)
     - 0.04 uS
   * - Allowed for 30 dB at 3 sigma
     - 0.025 uS

The largest terms come from the reference's own supply sensitivity, 6.7 %/V of 2.46 uA
per unit at tt, which reaches the outputs wherever the NMOS and PMOS bias paths stop
tracking each other. The ripple must fall by about 24 dB before the row can be met at
3 sigma.

The ripple bench on the whole tap's schematic (``signoff sim signoff/tap_whole.toml
ripple --schematic --samples 0`` on this release's design point) reads the figures below.
Code +1 decides at every corner. The nominal figures of a symmetric schematic are above
170 dB and show only that the two sides are equal.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - 3-sigma rejection at code +1 (dB)
     - 5.8
     - −0.7
     - 1.6
     - 7.1
     - 5.7
     - 4.3
     - 7.1

The 20-sample Monte Carlo at tt (the same command without ``--samples 0``) reads 5.3 to
22.9 dB from the sampled mismatch alone and 0.8 to 7.0 dB for the row's figure. The codes
bench's 10-sample Monte Carlo at tt finds no wrong sign and no falling step in any
sample.

Attempts on the ripple row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below was an AC run of the whole tap's schematic at tt with the exploration
scripts of this release, which are not part of the project. The side ripple is the
largest code-dependent ripple current of one side at code +1 from 10 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - In band at +1 (uS)
     - Side ripple (uS)
     - Outcome
   * - Three ladder sections, every inner node on vdd
     - 0.58
     - 0.95
     - The first coupling capacitor carried vdd into ``nx`` (−28.4 dB, G3)
   * - Three sections, first node on vss
     - 0.97
     - 1.37
     - Ripple fraction 0.050 at 100 MHz, PMOS gate ripple dominant
   * - Four sections, first node on vss, larger ``vbpg`` decoupling
     - 0.69
     - 0.26
     - Reference ripple dominant (G4); 3-sigma figure 6.2 dB at tt. The cascode lines of
       G7 were added afterwards, and the ripple of the offset resistors' drop took the
       figure to 4.1 dB; the switch coupling of G8 brought it back to 5.8 dB (this
       release)
   * - Four sections of 193 fF and 3.95 kohm, corner 0.64 GHz as the plan asks
     - 1.09
     - 0.93
     - Ripple fraction 0.031 at 100 MHz and ``nx`` at −31.8 dB; not kept
   * - PMOS cascodes on MP1 and MP2 of the reference
     - 
     - 
     - Reference sensitivity 6.7 to 4.1 %/V at tt and 9.3 to 4.4 %/V at ss_hot, short of
       the 1 %/V that the row needs; not kept
   * - The four unit bias lines filtered below 10 kHz through a PMOS of 0.15 um x 2 um
       held at zero gate-source voltage
     - 0.03
     - 0.04
     - Leakage into the filtered lines took ``vbn`` from 0.50 V to 0.07 V and turned
       the units off; not kept

The reference's sensitivity sets a floor that no sizing of the gain stage removes. In
weak inversion a unit's current moves by the same fraction S as the reference whatever
its threshold offset, so the two sides' currents differ by S I times their mismatch. For
30 dB at 3 sigma with M = 0.95 and 0.76 uS in band, S I M must stay below 0.025 uA/V,
which with 2.46 uA per unit asks for S below 1.1 %/V. The constant-gm reference gives
6.7 %/V at tt and 9.3 %/V at ss_hot. Larger NMOS units (lower M) and more signal at the
PMOS gates (more in-band transconductance) each buy a factor of 2 to 3, and both cost
delay-cell load or the ladder's corner. With the present delay cell and reference the
row is out of reach.

Follower load and delay
~~~~~~~~~~~~~~~~~~~~~~~

The array loads each follower through CS and the closed switch set: CN in series with the
NMOS gates (5.8 fF) and the PMOS ladder, whose first section is partly resistive in the
band. The delay bench of the whole tap reads 52.5 to 58.0 ps at tt on the schematic,
against 60.4 to 67.6 ps with the 47 fF stand-in and 54.3 to 58.0 ps with no load at all,
so the ladder's resistance lowers the follower's output time constant. The least delay
falls to 47.1 ps at ff_cold and the largest is 64.2 ps at ss_hot, with a spread of at most
10.7 %. The delay cell must be re-centred with the real array as its load (G5). The delay
moves by less than 0.1 ps between codes 0, +63 and −63.

Power
~~~~~

The gain stage draws the four bias branches of 12.3 uA each at tt and about 2.2 uA per
unit, 0.28 mA at full scale. The power bench of the whole tap's schematic reads
0.960 mW at tt and 1.330 mW at ff_hot, both at full scale and 1.2 V, against 1.5 mW.

Planted faults of the gain stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both faults are patches of ``densetap/design.py`` in ``tests/faults/``. They wait for the
gain stage's layout before they become ``[[fault]]`` entries of the sign-off, and
``tests/test_gain_faults.py`` runs each on a patched copy of the whole tap's schematic
at tt.

``sign_switch_swapped.patch`` exchanges the gate nets of the two switch sets, so sign 0
closes the straight set. The split-gate inverter then inverts the signal, and the codes
bench reads −0.32 uS at +1 and −17.1 uS at +63 at 100 MHz, the opposite of the clean
schematic.

``pmos_narrowed.patch`` draws the p side's b0 PMOS at 0.3 um instead of 0.6 um. At code
+1 only that unit and its partner on the n side carry current, and with equal devices
their ripple currents cancel in the differential output. A PMOS that loses a fraction d
of its current leaves d times the PMOS part of a side's ripple current, about 0.2 uS at
tt (the PMOS gate ripple and the PMOS share of the reference's ripple in the table
above), against 0.76 uS in band. The nominal rejection therefore falls below 30 dB once
d exceeds 0.76 / (31.6 x 0.2) = 0.12, that is below 0.53 um of width. At half width it
should read 20 log10(0.76 / (0.5 x 0.2)) = 17.6 dB. The ripple bench reads 16.1 dB on the
patched schematic at tt, against 176 dB on the clean one.
