Hand calculation of the delay cell
==================================

The tap's delay cell was first sized from the kit's sheet values, the first-order equations
of the architecture and short schematic runs. In this release it is re-centred on the gain
stage's load with the small-signal delay model and the gm/ID tables (doc/device_tables.rst)
beside the schematic benches (section Re-centring on the gain stage). Every size in
design/tap.yaml comes from this page. The figures that signoff measures on the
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
sets ``vbp`` at the current density of MS. MS is 32 µm against MP3's 3.4 µm at the same
length, so the follower current is 18.8 times the reference current. Three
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
     - 5.67 x 5.67
     - 49.1 fF
   * - Rb (rhigh)
     - 4 segments of 0.5 x 13
     - 155 kohm
   * - R
     - 1.0 x 3.5
     - 969 ohm
   * - C
     - 3.79 x 3.79
     - 22.2 fF
   * - RS
     - 5 segments of 1.0 x 10.8
     - 14.4 kohm
   * - RC
     - 2 segments of 0.5 x 9.85
     - 10.5 kohm

The values at tt are the kit's own, from the model's element decks (``make study``).
This gives tau = RC = 21.5 ps and k = C1 / (C1 + 4C) = 0.36, so k tau = 7.7 ps. Rb
against C1 alone would put the input high-pass corner at 21 MHz, but the lattice and
the wiring add their capacitance at ``a`` to C1. A schematic AC run at tt of the
differential ``a`` against the input read the corner at 7.9 MHz, 3 dB under the in-band
figure, with an earlier release's C1 of 4.5 um, which is below the plan's 20 MHz. It was
not run again for the larger C1 of this release, which can only lower the corner.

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

The follower is 64 um wide and carries 229 uA at tt, which gives gm = 3.34 mS. The
three-term model takes its load as 0.19 pF, the sum of the gain stage's gate networks with
rhigh rails (about 111 fF, section Gain stage load), the next tap's input (about 24 fF),
the follower's own n-well (19.4 fF at 0.5 V, below), the drain of MS (about 18 fF) and the
wiring of ``nx`` (19.1 fF on the extracted netlist). This gives tau_b = 57 ps. With the
rails of about 1 kohm of this release the gate networks load ``nx`` with 189 fF and 1.22 mS
in parallel at tt and 1.95 GHz, and the larger C1 raises the next tap's input to 35 fF
(``python3 -m densetap.cell_gain``). The three terms leave this out. ``make study`` prints
the three-term model with its two estimates, and beside it the small-signal model of
doc/device_tables.rst, which holds the follower's input capacitance, the gate networks, the
wells and the wiring.

The follower's input capacitance loads the lattice output. Its gate-drain capacitance is
not bootstrapped because the drain is on vss. This adds a nearly flat part of about 25 ps to the delay that the three-term
model does not hold. The extracted cell reads 66.1 to 86.6 ps over the corners with a
spread of at most 14.0 % (``signoff run signoff/tap.toml -j 3`` at commit 0e601f3, with R
and C extraction, the well junctions and the gain stage on every follower output).

.. figure:: group_delay.png
   :alt: Group delay against frequency at the seven corners

   Group delay of the extracted tap at the seven corners at code +0, with the gain stage on
   every follower output, from the delay bench of ``signoff run signoff/tap.toml -j 3`` at
   commit 0e601f3, drawn by ``make plot`` at commit 0e601f3.

Gain stage load
---------------

Every follower output drives the gain stage of its own tap. The delay and supply benches
carry that gain stage itself, as the subcircuit ``tap_gain`` that ``make netlist`` writes
from the design point into build/netlist/tap_gain.spice (``densetap.gain_netlist``). It
holds the same devices, sizes and nets as the gain stage of the whole tap's schematic,
which ``tests/test_gain_netlist.py`` checks against the xschem netlist of that schematic.
Its outputs reach the receiver's 0.6 V through 25 ohm each, and its controls come from
sources. The delay bench runs codes +0, +63 and -63 and reports the worst of each figure
and the least cell gain. The supply bench runs code +0, at which every slice is steered to
the dump node, because that code reads the most ripple (below).

The follower sees the gain stage through two gate networks. CN couples ``nx`` into the NMOS
gate node ``gn``, which carries the rail resistor RN to the bias line ``vbn`` and the gates
of the 63 NMOS units. CP, RP, ``vbpg`` and the 63 PMOS units form the other network. The two
sides share ``vbn`` and ``vbpg``, so these lines are AC grounds for the differential signal,
and each network loads ``nx`` with

    Y = jwCN (YR + Yg) / (jwCN + YR + Yg)

where YR is the admittance into the rail resistor and Yg that of the units' gates. The delay
model and the hand calculation of the cell gain take CN, CP, RN and RP from the kit's own
elements at 1.95 GHz. Yg comes from a copy of one unit of each slice, whose four terminals
follow the nodes of a gain stage whose inputs are driven in antiphase at the follower
outputs' level. Its gate current is therefore a unit's at its operating point, with the
Miller current of the units' drains, which swing at about a fifth of the gate voltage at tt.
The model keeps Yg as a series R and C to ground, so that its loss grows with frequency as
the units' does. The units' gate capacitance alone, with the drains held still, reads the
load 5 % low and its series resistance three to five times low, and the hand cell gain then
lies 2.8 to 3.9 % above the bench.

``python3 study/array_load.py`` holds both follower outputs of the whole tap's schematic at
their own operating point, drives them in antiphase at code +0 and reads the current of CN
and CP, whose sum equals the whole tap's load less the delay cell's own. It prints that
admittance as a series C and R beside the model's. The table gives both at 1.95 GHz for the
design point of commit b18c54c (rhigh rails of about 268 kohm, CN 11 um and CP 13 um) and,
with ``--set``, for rails of one rppd bar of 0.5 x 3.85 um (about 2.1 kohm) on the same
commit.

.. list-table:: Gain stage's load on each follower output at 1.95 GHz (fF, ohm)
   :header-rows: 1

   * - Corner
     - rhigh rails, schematic
     - rhigh rails, model
     - 2.1 kohm rails, schematic
     - 2.1 kohm rails, model
   * - tt
     - 111.85, 32.8
     - 111.58, 33.5
     - 136.14, 239.4
     - 136.05, 240.7
   * - ss_hot
     - 113.16, 43.1
     - 112.81, 43.0
     - 136.47, 238.9
     - 136.20, 240.2
   * - ss_cold
     - 114.68, 51.1
     - 114.43, 53.6
     - 139.46, 238.5
     - 139.62, 240.7
   * - ff_cold
     - 110.51, 25.1
     - 110.37, 26.6
     - 135.98, 239.5
     - 136.11, 240.7
   * - ff_hot
     - 108.69, 26.7
     - 108.57, 28.7
     - 134.32, 247.2
     - 134.52, 248.5
   * - sf
     - 111.72, 30.4
     - 111.49, 31.2
     - 135.76, 238.8
     - 135.72, 240.1
   * - fs
     - 112.14, 35.6
     - 111.84, 35.9
     - 136.68, 239.4
     - 136.53, 240.7

With the rhigh rails the series resistance is the units' channel and Miller loss, which
follows the MOS corner by a factor of two. The rppd rails put a real part ten times larger
on ``nx``, which damps the follower's pole. This release's rails of one rppd bar of
1.0 x 3.6 um (995 ohm at tt), with CN and CP of 15.5 um, load each follower output with
241.8 fF in series with 177.4 ohm at tt and 1.95 GHz, and the model reads 241.8 fF and
178.2 ohm. Over the seven corners the schematic reads 240.4 to 244.6 fF and 174.2 to
179.1 ohm (``python3 study/array_load.py`` at commit f8f9b50).

``tests/test_array_load.py`` holds the model's admittance of each network within 5 % of the
schematic's, and its real part within 25 %, at 1.7, 1.95 and 2.2 GHz, at tt, ss_hot, ss_cold
and ff_cold, for the design point's rails, the 2.1 kohm rails and the rhigh rails. On commit
b18c54c the largest errors read 1.3 % and 16 %, the latter at the band's edges with the
rhigh rails. The test also checks that half or twice CN, CP, the units' capacitance and,
where each carries the real part, the rail conductance or the units' series resistance leave
these bounds. On commit f8f9b50 the largest errors read 1.7 % and 3.2 % with the design
point's rails, and 2.0 % and 23.4 % with the rhigh rails, both at ss_cold, so the rhigh
variant with CN and CP of 15.5 um sits near the real part's bound. With the design point's
rails the units' series resistance no longer carries the real part, and a factor of 2 in it
stays inside the bounds. That case stays in the test as an expected failure.

The previous release carried a fitted equivalent, 110 fF in series with 36 ohm to ground.
It held the delay within 0.86 ps of the whole tap's schematic at tt, ss_hot and ff_cold
with the rhigh rails, but it returns to ground, so it could not show the vdd ripple that
``vbpg`` brings to ``nx`` through RP and CP, and it did not follow the rails as they change.
The table below compares it with the gain stage itself on the extracted cell. The first
figure of each cell comes from ``make signoff`` at commit 09396c6 (the equivalent), the
second from ``make signoff`` at commit 61a1b75 (the gain stage), and the third from the same
run on a copy of that commit whose RN and RP are the 2.1 kohm rppd bars, which is not
committed. The ripple is the worse side's.

.. list-table:: Extracted cell with the equivalent, the gain stage and 2.1 kohm rails
   :header-rows: 1

   * - Corner
     - Least delay (ps)
     - Largest delay (ps)
     - Spread (%)
     - Cell gain
     - Ripple at nx (dB)
   * - tt
     - 71.79, 72.13, 70.02
     - 83.85, 83.81, 78.65
     - 15.53, 15.01, 11.58
     - 0.1351, 0.1346, 0.1203
     - -37.97, -37.23, -25.57
   * - ss_hot
     - 75.96, 75.81, 74.48
     - 89.99, 89.19, 84.97
     - 16.94, 16.23, 13.16
     - 0.1328, 0.1314, 0.1182
     - -35.10, -34.59, -24.34
   * - ss_cold
     - 75.40, 75.03, 73.45
     - 89.31, 87.86, 83.45
     - 16.93, 15.80, 12.75
     - 0.1334, 0.1311, 0.1176
     - -36.77, -36.35, -24.47
   * - ff_cold
     - 67.08, 67.82, 64.88
     - 77.39, 77.85, 71.81
     - 14.30, 13.69, 9.96
     - 0.1358, 0.1361, 0.1211
     - -39.16, -38.26, -26.57
   * - ff_hot
     - 67.85, 68.50, 65.49
     - 77.91, 78.19, 72.21
     - 13.82, 13.08, 9.55
     - 0.1368, 0.1376, 0.1226
     - -39.06, -37.87, -26.96
   * - sf
     - 71.66, 72.16, 70.07
     - 83.85, 83.99, 78.81
     - 15.70, 15.18, 11.68
     - 0.1341, 0.1338, 0.1196
     - -38.18, -37.42, -25.50
   * - fs
     - 71.94, 72.11, 69.96
     - 83.86, 83.62, 78.48
     - 15.33, 14.80, 11.47
     - 0.1361, 0.1354, 0.1212
     - -37.73, -37.02, -25.64

The halved-capacitor fault reads a least delay of 58.56, 59.36 and 56.62 ps at ff_cold in
the three runs, so it fails by 1.44, 0.64 and 3.38 ps. With the gain stage itself the
ripple at ``nx`` misses the -35 dB goal at ss_hot by 0.41 dB, and with the 2.1 kohm rails
it misses it by 8.0 to 10.7 dB at every corner, because RP then passes the ripple of
``vbpg`` to the gate node and CP passes it on to ``nx``. The code moves that ripple only a little. On
the schematic at ss_hot the supply bench reads -35.34 dB at code +0, -35.35 dB at +1,
-35.50 dB at +31 and -35.60 dB at +63 and -63, and -35.61 dB with the gain stage on a quiet
supply, the same as with the equivalent.

Both benches start from the whole tap's operating point at tt: the gain stage from nodesets
inside ``tap_gain``, and the delay cell's named nets from build/netlist/delay.nodeset and
build/netlist/supply.nodeset, one set for each instance of ``tap`` in the bench. Without
them every operating point of a bench falls back on gmin stepping and takes several seconds
with two gain stages. With them the operating points converge directly at tt, ff_cold,
ff_hot and fs. At ss_hot, ss_cold and sf ngspice still falls back on gmin stepping, as the
delay cell alone did at every corner before, because the values at tt lie too far from
those corners' operating point.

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
     - 64 / 0.13, 8 fingers
     - 229 uA, gm 3.34 mS
   * - MS (each side)
     - 32 / 0.75, 8 fingers
     - 229 uA, VDSAT 0.31 V, 0.40 V of margin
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
     - 3.4 / 0.75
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
follower's source-gate voltage, 0.51 V at ss_cold and 0.55 V at ss_hot. MS and MP3 run at
a current density that gives VDSAT = 0.31 V at tt and 0.34 V at ss_hot, so the margin is
0.40 V at tt and 0.21 V at ss_hot, the worst corner (``make corners``; the start-up bench on
the extracted netlist reads 0.399 V and 0.210 V). The start-up bench reads the margin
from the model's operating point on copies of MS at the drawn devices' terminal voltages
(startup.margin_p_v and startup.margin_n_v), and signoff/tap.toml bounds each at 0.15 V.
The knee of a DC sweep of MS lies within 9 % of the model's VDSAT (tests/test_margin.py).

Power budget
------------

The re-centred delay cell draws 0.498 mA at tt and 1.2 V (0.60 mW, start-up bench on the
extracted netlist), within the 0.55 mA that signoff/tap.toml allows it. The previous
release drew 0.465 mA, and the 34 uA more go to the followers. The whole tap draws 0.795 mA
at tt (0.954 mW) and 1.299 mW at ff_hot, both at 1.2 V and its worst code (power bench of
``signoff sim signoff/tap_whole.toml`` on the schematic), within the 0.867 mA and 1.425 mW
that the revised gain stage keeps. The budget below was set with the previous release's
figures.

The tap must stay below 1.5 mW at ff_hot and 1.2 V with 5 % margin, so below 1.425 mW or
1.188 mA. The delay cell takes 0.651 mA of it, which leaves 0.536 mA at ff_hot for the
gain stage. A gain stage biased from this reference rises 1.375 times from tt, so it may
draw at most 0.390 mA at tt, a little more than the 0.36 mA that the plan allocates to
the array, its bias and its logic.

Planted fault
-------------

The fault allpass_cap_halved halves the area of C on both sides, in the schematic and the
layout alike (3.79 x 1.895 um). In ``signoff run signoff/tap.toml -j 3`` at commit 0e601f3
it takes group_delay_min to 57.48 ps at ff_cold, against 66.13 ps without the fault, so the
fault is caught with 2.52 ps to spare, 1.52 ps inside the 59 ps that the 1 ps margin asks
for. Only the fast corners (ff_cold 57.48 ps and ff_hot 58.22 ps) fall below 60 ps, and the
other five corners still read 61.00 to 64.15 ps. Before this re-centring the same run read
57.41 ps against 66.08 ps (commit cb83409).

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
follower well is 6.43 um x 8.62 um (55.4 um2, 30.1 um) around the 64 um follower. With the
model's area, sidewall and corner terms at 27 C and xd = 0,

C = 70.13 aF/um2 A / (1 + V/0.3357)^0.3874 + 471.3 aF/um P / (1 + V/0.6372)^0.2843
+ 389.8 aF/um x 14.4 um / (1 + V/0.51)^0.3029,

which at 0.5 V of reverse bias gives 2.73 + 12.03 + 4.56 = 19.3 fF. ``tests/test_wells.py``
compares this formula with an AC run of the written diode and the written sizes with the
drawn wells on every CI run. The previous release's 80 um follower had a well of 64.2 um2
and 20.6 fF. signoff/pending holds the row extraction:well_junctions, whose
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

Every MOS has its own body tap, as tall as its active, 0.5 um beyond its last source or
drain strip, and a second one 1.1 um beyond the other end of the active, past the gate
contact, when the active is 18 um wide or wider. The kit allows at most 20 um from any part
of an active to its tie (LU.a for P+ Activ in NWell, LU.b for N+ Activ outside it). The nc
decoupling NMOS MCN1 and MCN2 have actives of 19.34 um x 20 um, so they take two taps,
and the middle of each lies (19.34 + 0.5 + 1.1) / 2 = 10.47 um from both. ``make latchup``
reads the same 10.47 um as the farthest part of N+ Activ in the cell.

The Gm array and the sign switches of the next release go below the signal row, fed by
``nx`` from the followers at the outer ends, and mirrored about the same line. The cell
is 127.5 um x 61.9 um (7894 um2) now.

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
1 fF bias bound. The table holds ``make symmetry`` on the extracted netlist of this
release's sign-off run, and every pair passes.

.. list-table::
   :header-rows: 1

   * - Pair
     - p side (fF)
     - n side (fF)
     - Largest row (fF)
   * - in
     - 2.21
     - 2.21
     - vss 1.38
   * - a
     - 10.42
     - 10.42
     - vss 8.39
   * - o
     - 7.75
     - 7.75
     - vss 4.95
   * - nx
     - 19.05
     - 19.06
     - vss 13.26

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

Re-centring on the gain stage
-----------------------------

The sizes above were centred with the 47 fF stand-in. With the gain stage's load in the
delay bench (then its fitted equivalent, section Gain stage load), the same sizes read 65.4
to 88.1 ps on the extracted netlist with a spread of 18.2 % at ss_hot, and the whole tap's
schematic reads 55.8 ps at ff_cold and 18.3 % at ss_hot. The cell was moved to the new load
in two passes with the small-signal model (Device tables and the delay model, section Delay
model) and the gm/ID tables beside the schematic benches, and the last steps of each pass
were run on the extracted netlist. The first pass moved the delay cell alone, while the gain
stage's rail resistors were rhigh chains, and it left the spread at 16.9 %. The second pass
follows the revised gain stage. It moves the rail resistors RN and RP and the coupling
capacitors CN and CP with the delay cell, and it meets every row.

Where the slope comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first pass the delay fell by 11 to 13 ps across the band. The hand formulas of section
Cell gain, taken over the band with the kit's elements and devices at tt on the first pass's
sizes and rhigh rails, split it by stage (group delay of each stage's transfer at 1.7 and 2.2 GHz):

.. list-table::
   :header-rows: 1

   * - Stage
     - 1.7 GHz (ps)
     - 2.2 GHz (ps)
   * - Input to ``a`` (attenuator)
     - -44.3
     - -33.8
   * - ``a`` to ``o`` (lattice)
     - 89.5
     - 76.0
   * - ``o`` to ``nx`` (follower)
     - 26.8
     - 18.7
   * - Cell
     - 72.1
     - 60.9

The schematic delay bench read 73.9 and 62.7 ps. The lattice output ``o`` carries the
follower's input, cgd whole and cgs through 1 - F. With the gain stage's load on ``nx`` the
follower gain F is complex in the band (1 - F = 0.34 + j0.34 at 1.95 GHz), so cgs (49 fF)
shows at ``o`` as 14 to 19 fF and as a negative conductance of -0.17 to -0.23 mS from 1.7 to
2.2 GHz, against 1/R = 0.98 mS. The negative conductance takes about a fifth off the real
part of the lattice's denominator, which lifts the lattice's delay well above its unloaded
2 tau and steepens its fall, and it grows with the load through the phase of F. The
follower's own pole, (cgs + CL) / gm with CL about 0.2 pF, adds the rest of the fall. In the
model at ss_hot on the previous sizes, half the cgs takes the spread from 22.1 to 17.5 %,
25 % more gm takes it to 18.0 %, and half the cgd changes nothing. The follower's current is
held by the goals that gate the cell (550 uA at tt and -35 dB of supply ripple at every
corner, signoff/tap.toml), and a narrower follower loses gm with its cgs.

Steps of the first pass
~~~~~~~~~~~~~~~~~~~~~~~

Each step ran ``python3 study/delay_recentre.py`` with the step's sizes: the model without
wiring, the schematic delay bench with the gain stage's equivalent, the whole tap's delay
bench at code +0, and the start-up and supply benches, at all seven corners. The table gives
the least delay at ff_cold, the largest delay and the spread at ss_hot, which are the worst
corners in every step. The last two steps were also built and run through
(``make signoff``).

.. list-table::
   :header-rows: 1

   * - Step
     - Model (ps, ps, %)
     - Delay bench (ps, ps, %)
     - Whole tap (ps, ps, %)
     - Extracted (ps, ps, %)
     - Cell current at tt (uA)
     - Ripple at ss_hot (dB)
   * - Previous sizes
     - 52.1, 74.4, 22.1
     - 55.1, 77.1, 19.1
     - 55.9, 76.3, 18.3
     - 65.4, 88.1, 18.2
     - 473
     - -37.1
   * - MP3 3.4 um, 8 % more follower current
     - 53.3, 75.6, 21.1
     - 55.8, 77.8, 18.1
     - 56.6, 77.0, 17.3
     -
     - 507
     - -36.4
   * - MF 64 um in 8 fingers
     - 53.8, 75.8, 20.6
     - 55.9, 77.4, 17.7
     - 56.7, 76.6, 16.9
     -
     - 507
     - -35.6
   * - R 1.0 x 4.05, C 3.62, C1 4.4 (best of search 3 within the goals)
     - 58.6, 82.5, 20.1
     - 60.6, 84.0, 17.4
     - 61.5, 83.1, 16.6
     - 69.9, 93.8, 17.0
     - 507
     - -35.6
   * - R 1.0 x 3.7 (end of the first pass)
     - 55.7, 78.6, 20.4
     - 57.8, 80.2, 17.5
     - 58.7, 79.3, 16.7
     - 67.1, 90.0, 16.9
     - 507
     - -35.6

The model without wiring reads 4 to 6 % low on the least delay and 2 to 3 points high on
the spread, for the reason given in the model's own section. It ranked the steps in the same
order as the benches on the least and the largest delay. On the spread the last two steps
differ by 0.1 to 0.3 points, within its error, and the model and the extracted cell rank
them the other way round. With the wiring estimate it predicted 68.0 ps, 91.7 ps and
17.6 % for the fourth step and 65.1 ps, 87.8 ps and 17.6 % for the last, against the
extracted 69.9, 93.8 and 17.0 and 67.1, 90.0 and 16.9. With the extracted wiring of the
last step (``make study``) it reads 67.9 ps, 90.9 ps and 17.5 %. The cell current and the
ripple are the schematic start-up and supply benches'. On the extracted netlist the last
step draws 498 uA at tt and its worst ripple is -35.15 dB at ss_hot.

The fourth step left the halved-capacitor fault above 60 ps at every corner (61.7 ps at
ff_hot), so the fault was no longer caught. The last step shortens R to lower every delay
by about 3 ps. It puts the extracted cell's two margins level, 11.8 % above 60 ps at ff_cold
and 10.0 % below 100 ps at ss_hot, and the fault then reads 58.56 ps at ff_cold.

Searches of the first pass
~~~~~~~~~~~~~~~~~~~~~~~~~~

Three random searches (``python3 study/delay_search.py N``, seeds 1 to 3) ran the schematic
delay bench with the gain stage's equivalent at tt, ss_hot and ff_cold, with the follower
wells of the drawn 64 um follower.

.. list-table::
   :header-rows: 1

   * - Search
     - Ranges (um)
     - Sizings
     - Least spread at ss_hot
     - Least spread with MP3 3.4 um
   * - 1
     - R 2 to 7, C 3 to 7, C1 4 to 10, MF 48 to 96, MP3 3.4 and 3.7
     - 120
     - 17.3 % (gain 0.098)
     - 17.3 %
   * - 2
     - R 2 to 7, C 3 to 7, C1 2.5 to 6, MF 48 to 96, MP3 3.0 to 3.4
     - 150
     - 15.7 % (MP3 3.0 um, gain 0.058)
     - 17.0 % (gain 0.119)
   * - 3
     - R 3.3 to 5.5, C 3 to 4.3, C1 3.8 to 5.5, MF 40 to 64, MP3 3.2 and 3.4
     - 150
     - 16.2 % (MP3 3.2 um, gain 0.113)
     - 16.8 % (gain 0.113)

No sizing reaches 15 % at ss_hot. The few below 16.5 % take MP3 down to 3.0 or 3.2 um,
which puts the follower current 15 to 23 % above the previous release's. The best of search 2
(MP3 3.0 um) draws 563 uA at tt against the cell's 550 uA and reads -34.2 dB of ripple at
ss_hot, with a cell gain of 0.058 through its small C1. The best of search 3 (MP3 3.2 um)
draws 533 uA and reads -34.6 dB (``study/delay_recentre.py`` on both points). Among the sizings with MP3 3.4 um, a cell
gain of 0.137 or more and a largest delay that leaves the extracted cell inside 95 ps, the
best reads 17.3 %.

Rail resistors as a damping load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pass left the spread at 16.9 % at ss_hot. Its steps and searches moved the
lattice, C1, the follower and its current. They held MS (32 / 0.75 um), the reference and
the whole gain stage, whose rail resistors RN and RP were then rhigh chains of about
268 kohm. With those rails the gate networks are almost pure capacitance, and the only real
part on ``nx`` is the units' own (section Gain stage load).

A rail resistor of a kilohm or two changes that. Each gate network then puts about G a² on
``nx``, where G = 1/RN and a is the network's gate drive. G is small against the gate
node's susceptance, w (CN + Cg), which is about 5.7 mS at 1.95 GHz, so a hardly moves with
G. In the model the gate drive at ff_cold, the lowest corner, reads 0.722 with rails of
2.1 kohm and 0.707 with 0.95 kohm. The real part damps the follower and takes phase out of
F. At tt and 1.95 GHz the hand formulas of section Cell gain give 1 - F = 0.34 + j0.34 with
the rhigh rails on the first pass's sizes, 0.46 + j0.31 with the 2.1 kohm rails of commit
cb83409 and 0.52 + j0.26 with this release's rails of 1.0 kohm. The negative conductance that cgs shows at ``o``
across the band falls from -0.16 to -0.21 mS with the 2.1 kohm rails to -0.13 to -0.18 mS
with those of 1.0 kohm. Over the band the same formulas put the delay's fall at 10.2 ps
(72.1 to 61.9 ps) with the 2.1 kohm rails and at 7.2 ps (69.6 to 62.4 ps) on this release's
sizes, and the follower's own share falls from 7.6 to 5.1 ps.

The price is the follower's gain, abs(F) = 0.62 with the 2.1 kohm rails and 0.55 with those
of 1.0 kohm. A larger C1 wins it back in the attenuator, whose gain rises from 0.22 to 0.31,
at a small cost in spread. The moves were ranked before each bench run with the model's
elements at the design point of commit cb83409, scaled one at a time with the wiring
estimate, in a scratch script on ``densetap.model`` that is not part of the project. Half
the resistance of both rails took the spread at ss_hot from 18.1 to 14.7 %, 25 % more gm took
it to 15.0 %, 20 % more C to 17.8 % and 30 % less C1 to 17.8 %. A 20 % larger CN and CP at
the same rails raised it by 0.2 points.

The follower's current stays where the first pass put it. On the extracted cell the supply
ripple at ss_hot reads -35.1 dB from 10 to 300 kHz, 0.1 dB inside its goal, and a narrower
follower raises it (steps 8 and 9 below), so neither more current nor a narrower follower is
open. The gate drive bounds the rails from below. It must stay at 0.7 or more at every corner,
and CN and CP at 2.5 times their array's gate capacitance or more.

Steps of the second pass
~~~~~~~~~~~~~~~~~~~~~~~~

Each step ran ``python3 study/delay_recentre.py --jobs 3`` with the step's sizes at all seven
corners, the first three at tt, ss_hot and ff_cold only, with ``--whole`` where the table
gives the whole tap. The benches carry the gain stage itself. Steps 4 and 10 were built and
run through ``signoff run signoff/tap.toml -j 3`` (commit 0e601f3 for step 10), and the first
row's extracted figures come from the same run at commit cb83409. The table gives the least
delay at ff_cold and the largest delay and the spread at ss_hot, the benches' worst corners in
every step. Sizes are in um, and the rail resistance is the kit's at tt.

.. list-table::
   :header-rows: 1

   * - Step
     - Model (ps, ps, %)
     - Delay bench (ps, ps, %)
     - Whole tap (ps, ps, %)
     - Extracted (ps, ps, %)
     - Gain at tt, bench and extracted
     - Ripple at ss_hot, bench and extracted (dB)
   * - 0: commit cb83409, RN = RP 0.5 x 3.85 (2.1 kohm), C1 4.4, R 1.0 x 3.7, C 3.62,
       CN = CP 15
     - 54.9, 76.2, 20.5
     - 56.9, 77.0, 16.9
     - 57.0, 77.0, 16.9
     - 66.08, 86.83, 16.33
     - 0.118, 0.108
     - -35.6, -35.06
   * - 1: RN = RP 0.5 x 3.0 (1.7 kohm)
     - 54.4, 75.4, 19.5
     - 56.2, 76.0, 16.0
     -
     -
     - 0.115
     - -35.6
   * - 2: RN = RP 0.5 x 2.5 (1.4 kohm)
     - 53.9, 74.6, 18.6
     - 55.5, 74.9, 15.2
     -
     -
     - 0.112
     - -35.6
   * - 3: RN = RP 0.5 x 5.0 (2.7 kohm)
     - 55.1, 76.6, 21.3
     - 57.3, 77.7, 17.7
     -
     -
     - 0.120
     - -35.6
   * - 4: RN = RP 1.0 x 3.8 (1.05 kohm), C1 5.4
     - 55.6, 76.6, 17.3
     - 56.9, 76.6, 14.1
     -
     - 65.85, 86.25, 14.19
     - 0.143, 0.130
     - -35.6, -35.10
   * - 5: step 4 with C1 6.24, C 4.14, R 1.0 x 2.91
     - 54.7, 75.0, 17.5
     - 56.0, 75.2, 14.5
     -
     -
     - 0.154
     - -35.6
   * - 6: RN = RP 1.0 x 3.4 (0.94 kohm), C1 5.4
     - 54.8, 75.4, 16.4
     - 55.9, 75.3, 13.4
     -
     -
     - 0.140
     - -35.6
   * - 7: RN = RP 1.0 x 3.6 (1.0 kohm), C1 5.4
     - 55.2, 76.0, 16.8
     - 56.4, 76.0, 13.8
     - 56.6, 76.0, 13.8
     -
     - 0.141
     - -35.6
   * - 8: step 7 with MF 48 in 6 fingers
     - 55.0, 75.1, 16.1
     - 55.8, 74.7, 13.2
     -
     -
     - 0.146
     - -34.5
   * - 9: step 7 with MF 56 in 7 fingers
     - 55.2, 75.7, 16.4
     - 56.2, 75.5, 13.5
     -
     -
     - 0.143
     - -35.1
   * - 10: step 7 with CN = CP 15.5, C1 5.67, C 3.79, R 1.0 x 3.5 (this release)
     - 55.8, 76.7, 17.0
     - 57.0, 76.7, 13.9
     - 57.1, 76.7, 13.9
     - 66.13, 86.56, 14.00
     - 0.144, 0.131
     - -35.6, -35.10

Steps 1 to 3 confirm the lever. The spread follows the rails' resistance, and the cell gain
follows it too. Step 4 doubles the rails' conductance from step 0 and widens C1 to win the
gain back. On the extracted cell it meets the spread with 0.06 points to spare (14.19 %), and the
halved-capacitor fault reads 57.56 ps at ff_cold. Steps 5 to 9 looked for margin. Step 5
spends it on gain and misses the spread on the bench (14.5 %). Step 6 finds margin with
rails of 0.94 kohm, and step 7 keeps most of it with rails of 1.0 kohm, where the model's gate
drive at ff_cold (0.708) leaves little room above 0.7. Steps 8 and 9 narrow the follower,
which lowers the spread but raises the ripple at ss_hot to -34.5 and -35.1 dB on the bench.
The bench reads 0.5 dB below the extracted cell there, so both would miss the goal, and
they were not kept. Step 10 takes CN and CP to 15.5 um, which lifts the gate drive at
ff_cold to 0.723, and C1 to 5.67 um for gain, with C and R moved to hold the delay. Rails
below 1 kohm (step 6) were not kept either, because they move the gate node's high-pass
corner towards the band (about 340 MHz at 1 kohm) and leave less room for the gate drive.

The model without wiring reads 0.8 to 2.0 ps below the bench on the least delay and 3.0 to
3.6 points above it on the spread, and it ranks the eleven steps in the same order as the
bench on the spread. The bench reads 0.1 points below the extracted cell on the spread at
ss_hot in steps 4 and 10, and 0.6 points above it at commit cb83409. Near step 10 the model
gives about 6 % more cell gain for a C1 10 % larger, at 0.25 points more spread. That last
quarter point was kept as margin for the gain stage's own wiring.

Result
~~~~~~

Every row of the delay cell holds its 5 % margin at every corner on the extracted cell
(``signoff run signoff/tap.toml -j 3`` at commit 0e601f3). The least delay is 66.13 ps at
ff_cold against 63 ps, the largest is 86.56 ps at ss_hot against 95 ps and the spread is
14.00 % at ss_hot against 14.25 %. The halved-capacitor fault reads 57.48 ps at ff_cold and
is caught with 1.52 ps inside 59 ps. The goals read 498.3 uA of cell current at tt, at least
333.6 uA of start-up current (ss_cold), 0.210 V of source margin on both sides (ss_hot) and
-35.10 dB of supply ripple at worst (ss_hot, nx_p). The cell gain reads 0.126 to 0.136,
against 0.104 to 0.112 at commit cb83409.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted cell (ps, ps, %)
     - Whole tap's schematic, codes 0 and +-63 (ps, ps, %)
     - Gain, extracted and whole tap
     - Ripple, extracted (dB)
     - Halved C, extracted (ps)
   * - tt
     - 71.06, 80.38, 12.27
     - 62.19, 70.37, 12.29
     - 0.1307, 0.1440
     - -38.49
     - 61.12
   * - ss_hot
     - 75.24, 86.56, 14.00
     - 66.73, 76.71, 13.93
     - 0.1267, 0.1405
     - -35.10
     - 64.15
   * - ss_cold
     - 74.19, 85.11, 13.59
     - 65.48, 75.13, 13.56
     - 0.1255, 0.1386
     - -37.35
     - 63.14
   * - ff_cold
     - 66.13, 73.57, 10.43
     - 56.99, 63.50, 10.52
     - 0.1333, 0.1459
     - -39.63
     - 57.48
   * - ff_hot
     - 66.88, 74.16, 10.06
     - 57.89, 64.19, 10.01
     - 0.1359, 0.1493
     - -39.34
     - 58.22
   * - sf
     - 71.15, 80.57, 12.34
     - 62.24, 70.50, 12.38
     - 0.1299, 0.1428
     - -38.69
     - 61.20
   * - fs
     - 70.93, 80.14, 12.19
     - 62.12, 70.18, 12.18
     - 0.1316, 0.1452
     - -38.26
     - 61.00

The whole tap's figures come from ``signoff sim signoff/tap_whole.toml delay --schematic
--samples 0 -j 3`` at commit f8f9b50, whose delay moves by at most 0.60 ps between the three
codes (ss_cold), against 0.16 ps in the first pass. The ripple is the worse side's. The gain
is the delay bench's cell_gain row (section Cell gain). The ripple bench of the whole tap
(``python3 study/gate_networks.py --parts ripple``) reads a gate drive of 0.723 (ff_cold) to
0.778 (ss_hot) for a_n and 0.723 to 0.770 for a_p. CN and CP (363 fF at tt) are 3.2 times
the units' gate capacitance that the model reads (110 fF NMOS, 113 fF PMOS).

The whole tap's schematic keeps its least delay below 60 ps at the fast corners (56.99 ps at
ff_cold and 57.89 ps at ff_hot). That schematic holds none of the delay cell's wiring, which
adds 9.1 ps at ff_cold (66.13 ps extracted against 56.99 ps on the schematic delay bench),
and the halved capacitor takes 8.65 ps off the extracted least delay there. For the fault to
fail by 1 ps the extracted least delay must stay below 59 + 8.65 = 67.65 ps, so the whole
tap's schematic stays below about 58.5 ps at ff_cold. The whole tap's own layout will add
the gain stage's wiring, which moves every delay up, and the catch must be looked at again
then.

Gain stage rows with the re-centred cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The re-centred cell passes 0.144 of its input to the follower outputs at tt on the whole
tap's schematic, against 0.118 at commit cb83409 and 0.148 at the end of the first pass, and
the gain stage's ripple figure moves with it. The table gives the ripple bench of the whole
tap at every corner without samples (``signoff sim signoff/tap_whole.toml ripple --schematic
--samples 0 -j 3`` at commit f8f9b50).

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
   * - Ripple, 3 sigma at +1 (dB)
     - 37.0
     - 28.4
     - 31.8
     - 36.1
     - 31.3
     - 37.5
     - 36.7

The figure misses 30 dB at ss_hot only, where it is worst at 16 kHz. Its cause there was not
analysed in this pass. The codes, ripple and bias benches at tt with their Monte Carlo
samples (``signoff sim signoff/tap_whole.toml codes ripple bias --schematic --corner tt -j 3``,
the run of ``make gain-tt``) read the ripple row at 30.9 to 36.8 dB in 20 samples, no falling
step and no wrong sign in 10 samples, a full-scale gain of -38.8 dB (-39.2 to -38.5 dB in the
samples) and a sign phase of 46.8 degrees. The bias bench reads 0.083 V of current source
margin and 0.089 V of tail margin at tt against 0.1 V, and the array's current moves
1.44 %/V with vdd. ``densetap.open_rows`` finds every missed row of that run open in
signoff/pending. The codes and bias benches were not run at the other corners in this pass,
and the narrowed-PMOS fault was not run again.

On this release's gain stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The re-centring was run with the gain stage of commit cb83409, whose small slices held NMOS
units of 2.4 um and PMOS units of 1.3 / 0.5 um. This release's small slices present less
gate capacitance, so the cell sees a lighter load, its delay falls and its spread narrows.
The delay cell's sizes were not changed again. The table gives ``make signoff`` on this
release's design point (extracted cell) and ``make gain GAIN_SAMPLES=0`` (whole tap's
schematic, codes 0 and +-63).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted cell (ps, ps, %)
     - Whole tap's schematic (ps, ps, %)
     - Gain, extracted and whole tap
     - Ripple, extracted (dB)
   * - tt
     - 69.34, 75.87, 8.93
     - 60.17, 65.53, 8.41
     - 0.1354, 0.1491
     - -38.98
   * - ss_hot
     - 74.48, 83.27, 11.14
     - 65.67, 73.07, 10.63
     - 0.1330, 0.1473
     - -35.14
   * - ss_cold
     - 73.29, 81.88, 10.83
     - 64.29, 71.60, 10.40
     - 0.1318, 0.1454
     - -37.97
   * - ff_cold
     - 63.41, 67.92, 6.64
     - 54.02, 57.57, 6.08
     - 0.1365, 0.1492
     - -40.02
   * - ff_hot
     - 64.05, 68.47, 6.43
     - 54.78, 58.22, 5.80
     - 0.1389, 0.1524
     - -39.89
   * - sf
     - 69.42, 75.99, 8.97
     - 60.21, 65.62, 8.46
     - 0.1346, 0.1479
     - -39.19
   * - fs
     - 69.22, 75.70, 8.89
     - 60.10, 65.41, 8.36
     - 0.1364, 0.1503
     - -38.73

Every row and goal of the delay cell is met on the extracted cell. The least delay holds
0.41 ps over its 63 ps goal at ff_cold, the largest is 83.27 ps against 95 ps and the
spread 11.14 % against 14.25 %. The halved-capacitor fault reads 54.87 ps at ff_cold and
is caught 4.1 ps inside 59 ps. The goals read 498.2 uA of cell current at tt, at least
333.7 uA of start-up current (ss_cold), 0.210 V of source margin on both sides (ss_hot) and
-35.14 dB of supply ripple at worst (ss_hot, nx_p).

Cell gain
---------

The delay cell passes about 0.14 of its differential input to the follower outputs at
1.95 GHz. You can check this by hand as the product of three gains, each taken on one side
with the other side in antiphase:

- attenuator A = jwC1 / (jwC1 + Ya + (1 - L) / R + jwC (1 + L)), with Ya the shunt at ``a``
- lattice L = (1 - jwRC) / (1 + jwRC + jwR (Co + Cgd + Cgs (1 - F))), with Co the shunt at ``o``
- follower F = (gm + jwCgs) / (gm + gds + jwCgs + YL)

Only 1 - F of Cgs loads ``o``, because the follower bootstraps it. YL is the load on ``nx``:
csd of MF, the drain of MS, the well junction, the gain stage's two gate networks and the
next tap's input jwC1 (1 - A). Each gate network is CN (or CP) in series with the
capacitance and conductance of its gate node, which hold the rail resistor and the units'
gates (section Gain stage load). The bench's second tap carries no further tap, so its A is
found first. ``python3 -m densetap.cell_gain`` takes the elements and the units' gate
admittance from the kit at 1.95 GHz, as the delay model does, and MF and MS from the kit's
own devices of the drawn size at the cell's operating point. The gm/ID tables are not used
here. Their device is one finger of 10 um, which overstates the follower's cgd by 23 % and
its csd five times.

.. list-table::
   :header-rows: 1

   * - Term
     - Inputs at tt
     - Gain at tt
   * - Attenuator
     - C1 49.1 fF, 1.6 fF and 12.5 uS at ``a``
     - 0.309
   * - Lattice
     - R 969 ohm, C 22.2 fF, 0.33 fF at ``o``, cgs 49.1 fF, cgd 24.8 fF
     - 0.855
   * - Follower
     - gm 3.34 mS, gds 0.19 mS, csd 3.9 fF, MS drain 18.2 fF, well 19.4 fF,
       next tap 35.2 fF, CN 362.9 fF into 110.4 fF and 1094 uS, CP 362.9 fF into
       112.6 fF and 1069 uS, which together load ``nx`` with 189.1 fF and 1.22 mS
     - 0.549
   * - Cell, hand
     - A L F
     - 0.145
   * - Cell, schematic delay bench
     - abs(H) of the bench at 1.95 GHz, least of the three codes
     - 0.144

The schematic figures per corner come from ``signoff sim signoff/tap.toml delay --schematic
-j 3`` (figure ``delay.cell_gain``) and the hand figures from ``python3 -m densetap.cell_gain
--corner NAME``, both on the design point of commit 0e601f3 (C1 5.67 x 5.67 um, R 1.0 x
3.5 um, C 3.79 x 3.79 um, MF 64 / 0.13 um in 8 fingers, RN and RP 1.0 x 3.6 um, CN and CP
15.5 x 15.5 um). The hand figure lies 0.5 to 0.7 % above the bench at every corner, and
``tests/test_cell_gain.py`` holds the two within 3 % in magnitude and 3 degrees in phase at
tt (-64.1 degrees by hand, -65.8 on the bench). The first design read 0.164 at tt
(densetap-sizer architecture, section Gain stage). On the extracted cell the delay bench
reads 0.126 to 0.136 (section Re-centring on the gain stage).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic bench
     - Hand
   * - tt
     - 0.1440
     - 0.1448
   * - ss_hot
     - 0.1405
     - 0.1414
   * - ss_cold
     - 0.1386
     - 0.1394
   * - ff_cold
     - 0.1459
     - 0.1467
   * - ff_hot
     - 0.1493
     - 0.1501
   * - sf
     - 0.1428
     - 0.1437
   * - fs
     - 0.1452
     - 0.1460

Gain stage
----------

The gain stage is designed at schematic level in this release. ``make schematic`` writes it
with the delay cell into ``xschem/whole/tap.sch``, and ``make gain`` runs the whole tap's
benches on that schematic with ``signoff sim signoff/tap_whole.toml``. Its layout is not
drawn, so the signed-off cell is still the delay cell, whose delay and supply benches carry
the gain stage from its schematic, and the rows of the gain stage stay on signoff/pending.
This section describes the stage as revised by the gate bias design note (design review,
findings GN1 to GN5), which replaces rule 7 of the plan's gain stage section. The first
design and its attempts are summarised at the end.

Unless a figure names another run, the figures below come from the design point of this
release on the whole tap's schematic: ``make gain GAIN_SAMPLES=0`` at every corner for the
delay, power, bias and ripple benches, and ``signoff sim signoff/tap_whole.toml codes
--schematic --samples 0`` at every corner for the codes bench. The Monte Carlo figures at tt
come from ``make gain-tt``, the run that CI makes.

Supply isolation options
~~~~~~~~~~~~~~~~~~~~~~~~

The plan allows two ways to keep vdd away from the PMOS units (rule 2): (A) tail-fed
slices, whose p-side and n-side inverters share an NMOS tail to vss and a PMOS tail from
vdd, and (B) a quiet rail that feeds the array's PMOS sources through a cascoded PMOS source
and holds them with a shunt element. Option A was built. Option B was worked on paper with
the tables and the terms measured on A's schematic (``study/gain_options.py``, which takes
H, a and the follower outputs' common-mode ripple from ``study/gain_ac.py``). The figures in
this subsection are those of the gain stage's first release.

.. list-table::
   :header-rows: 1

   * - Term, code +1
     - (A) tail-fed slices, built
     - (B) quiet rail, on paper
   * - H at 1.95 GHz (tt, ss_hot, ss_cold)
     - 0.147, 0.143, 0.140
     - the same delay cell
   * - a_n, a_p at 1.95 GHz (tt)
     - 0.76, 0.72
     - the same coupling
   * - g_n, g_p of one unit (tt, op)
     - 33.9 µS, 35.6 µS at 2.0 µA
     - the same units
   * - sigma_n, sigma_p (mismatch table, gm at gm/ID 17)
     - 0.232, 0.107
     - 0.232, 0.107
   * - v_n, v_p
     - a unit's ripple current over its gm. The common-mode terms stop at the shared
       tail, and what is left is the tail's own output admittance at frequency: the PMOS
       b0 tail moves 2.26 µA/V at 100 MHz (gds 0.87 µS, 3.3 fF of drain junction and
       overlap to vdd), so v_p = 0.032 there, and v_n = 0.0013 (from the bench's terms)
     - v_n = a_n times the follower outputs' common-mode ripple, 0.010 at tt and 0.015 at
       ss_hot; v_p = the rail's −40 dB, 0.010
   * - 3-sigma rejection at code +1 (tt, ss_hot, ss_cold)
     - 25.3, 24.2, 22.0 dB (bench, worst at 100 MHz)
     - 27.5, 25.5, 25.5 dB; 33 dB needs sigma_n at most 0.106 to 0.142, NMOS units three
       to five times larger
   * - Stack at 1.08 V with the receiver at 0.6 V (PMOS side 0.48 V)
     - tail with 0.1 V margin and unit: 0.46 V at ss_hot (bias bench), fits
     - cascoded feed with 0.1 V margin on each device and unit: 0.79 V, does not fit
   * - Power at ff_hot and 1.2 V
     - 1.243 mW, 0.760 mA at tt
     - about 0.04 mA more at tt for the shunt and the rail's bias, near the 0.867 mA
       ceiling
   * - Follower load
     - a_n C_gate,n + a_p C_gate,p, about 117 fF a side
     - the same, and three to five times the NMOS gate capacitance for sigma_n

Option A was chosen. Option B does not fit the PMOS side's headroom at ss_hot even without
margins (GR1), its NMOS units would still see the follower's common-mode ripple and would
have to grow three to five times, and its shunt current eats the power that the revision
has left.

Circuit
~~~~~~~

Each slice k has 2^k units a side. The p-side and n-side units of a slice share an NMOS
tail MTNk to vss and a PMOS tail MTPk from vdd, both copies of the gain stage's own
reference. The PMOS units of a slice sit in a well on the slice's tail node, so that no
unit junction loads that node from vdd. The drains of a side's units meet on the slice
output ``dk_p`` or ``dk_n``, which three transmission gates connect to the straight
output, the crossed output or the dump node of that side.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (each side unless noted)
     - Size
   * - Gate coupling
     - CN from ``nx`` to ``gn``, RN from ``gn`` to ``vbn``; CP from ``nx`` to ``gp``, RP
       from ``gp`` to ``vbpg``
     - cap_cmim 15.5 x 15.5 um (363 fF); rppd 1.0 x 3.6 um (925 ohm at tt)
   * - Units (MUN, MUP)
     - 63 units and 3 dummies in the common-centroid row; dummies sit off on their rails
     - NMOS 0.6 / 0.13 and PMOS 1.2 / 0.13, 2 fingers each; the PMOS of slices 0 and 1
       2.4 / 0.13 and of slice 2 1.7 / 0.13
   * - Tails (MTN, MTP, shared by both sides)
     - 2^k copies per slice, gates on ``vbnt`` and ``vbpt``
     - NMOS 2 / 1 and PMOS 12 / 3 in four fingers per unit pair
   * - Tail shunts (MCT, shared)
     - NMOS capacitors from the tail nodes ``tp0`` to ``tp4`` to vss
     - 40 / 2 in four fingers each
   * - Steering (MSS, MSC, MSD)
     - one transmission gate per slice to the straight output, the crossed output and
       ``dump_p`` or ``dump_n``; each PMOS in a well on its slice output
     - NMOS 1 / 0.13 and PMOS 4 / 0.13 per unit of the slice
   * - Dump node (shared)
     - RD from each output to ``dump``, RE from ``dump_p`` and ``dump_n`` to ``dump``,
       and an NMOS bank to vss (12 pF at tt)
     - rppd 4 x 60 um (3.9 kohm) and 10 x 0.7 um (25 ohm)
   * - Reference (shared)
     - constant-gm core MGP1, MGP2 (9 times wider, RGS in its source), MGN1, MGN2, with
       PMOS cascodes whose gates come from their own branch (MGPB, RGP, RGD, MGNB),
       plain NMOS cascodes of 8 um length, and a gated start-up (MGST1 to MGST3)
     - PMOS 16 / 2 and 32 / 1, NMOS 16 / 8, RGS rppd 4 x 0.5 x 10.8 um
   * - Tail lines (shared)
     - cascoded copies MGP3/MGPC3 and MGNC3/MGN3 into the diodes MLN and MLP, each a
       tail of one unit pair, then filters RFTN and RFTP into the banks of ``vbnt`` (to
       vss) and ``vbpt`` (to vdd)
     - rhigh 0.5 x 160 um (435 kohm) and 0.5 x 200 um (544 kohm); banks NMOS 640 / 2 and
       PMOS 960 / 2
   * - Gate lines (shared)
     - a replica of half a unit on an offset resistor (MRN on RNO, MRP on RPO), a
       cascoded copy carrying most of each resistor's current, then filters RFGN and RFGP
       into banks of cap_cmim to vss on ``vbn`` and ``vbpg``
     - offset rhigh 2 x 0.5 x 7.9 um and 2 x 0.5 x 7.85 um; filters rhigh 0.5 x 1760 um
       (4.79 Mohm); banks four cap_cmim of 30 x 30 um each (5.42 pF)
   * - Logic (shared)
     - for each bit two NAND gates with sign and its complement, their inverters, and
       two inverters for the dump gates, on a supply ``vdl`` filtered from vdd by RFL
       into an NMOS bank MDL
     - NMOS 0.3 / 0.13, PMOS 0.6 / 0.13; RFL rhigh 0.5 x 80 um (218 kohm), MDL 80 / 2

Sign 0 is non-inverting. A tail-fed split-gate unit inverts, so sign 0 closes the crossed
gates (``ss`` and ``sc`` lines of the logic). With both inputs of a slice's NAND gates
low, the dump gates close. ``tests/test_gain_stage.py`` settles the logic at switch level
from the device list and checks that exactly one gate closes for each slice, side, sign
and bit, and that no device but CN and CP touches the follower outputs.

The control lines run at vdd on the steering gates, whose channel and overlap couple them
into the outputs as common mode. On vdd they carried 108 µA/V of common-mode ripple into
the outputs at 100 MHz, which the mismatch of the two sides then split (design review, M1).
The logic's own supply ``vdl`` sits behind RFL and its bank, which leaves 2.7 µA/V.

The PMOS of slices 0 to 2 are wider than the unit, because their mismatch sets the ripple
figure of the low codes. Their NMOS keep the unit's 0.6 um. A wider unit at the same tail
current has a higher gm, and NMOS of 1.2 um in slices 0 to 2 made their seven units
outgrow the eight of slice 3, so the carry from 7 to 8 fell by 0.28 LSB at tt (14 falling
steps). ``tests/test_gain_faults.py`` holds every binary carry at tt against that.

Sign at the carrier
~~~~~~~~~~~~~~~~~~~

The codes bench judges the sign of every code in band, at 1.95 GHz, against the delay
cell's own phase. It writes Y, the output current over the input voltage, and H, the
cell's transfer from the input to the follower outputs, and the post takes the phase of
Y / H. A code reads positive within 75 degrees of 0, negative within 75 degrees of 180,
and undecided otherwise, which counts as a wrong sign. The gates' bias corner enters only
through its lead at 1.95 GHz, 9 to 11 degrees for the corner near 340 MHz, whereas at
100 MHz the same corner turns every code by about 65 degrees.

On the schematic Y / H lags by 26 to 61 degrees, because each closed transmission gate
feeds the capacitance of its slice output. The post prints the largest distance from the
axis over the nonzero codes as ``sign_phase_max_deg`` (row sign_phase). Every code reads
its sign right at every corner, and every step of the 127 codes rises. In 10 Monte Carlo
samples at tt every sign reads right, no step falls and the stray lies between 35.2 and
35.5 degrees.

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
   * - Largest stray of Y / H (degrees)
     - 35.1
     - 44.9
     - 60.8
     - 28.0
     - 26.2
     - 33.3
     - 37.4
   * - Code
     - +63
     - +1
     - -1
     - +63
     - +63
     - +63
     - +63
   * - Full-scale gain (dB)
     - -38.6
     - -39.5
     - -41.6
     - -38.4
     - -37.4
     - -38.6
     - -38.6

The window is 14 degrees wider than the stray at ss_cold and 15 degrees short of
quadrature. Note that the layout will add wiring and well capacitance to the slice
outputs, which moves the stray towards the window (design review, finding V4). The
full-scale gain misses the stretch row's -25 dB by 12 to 17 dB.

You can check the phase at tt and code +1 by hand. RN and RP (1.0 kohm by the kit's
expression) with CN and CP and the units' gates lead by 11.2 degrees (NMOS) and 8.7
degrees (PMOS). The closed gate of slice 0 has 1.96 kohm, and the slice output holds
21.9 fF from the units' drains and the three gates' source side, so it lags by atan(omega
(1956 + 25) ohm 21.9 fF) = 28.0 degrees. The output node holds 352 fF of gate drains into
the 25 ohm load and lags by 6.2 degrees. The unit inverts and sign 0 crosses the wires, so
Y / H should be positive at -24.2 degrees, and the bench reads -31.3 degrees
(``tests/test_gain_stage.py``, with the op values at tt, within 10 degrees). The hand
figure leaves out the units' gate-drain feedforward and their own phase at 1.95 GHz.

Gate drive
~~~~~~~~~~

No divider stands ahead of the gates (rule 1). The 63 NMOS units present 58.9 fF of gate
at their operating point (the tables' cgg at vgs and vds of the b0 unit at tt), so CN
passes a_n = 362.9 / (362.9 + 58.9) = 0.860, and the PMOS units present 94.5 fF, so CP
passes a_p = 362.9 / (362.9 + 94.5) = 0.793. An AC run of the whole tap at 1.95 GHz reads
0.854 and 0.769, the difference being RN and RP, which the ratio leaves out
(``tests/test_gain_stage.py``). Over the corners the ripple bench reads a_n 0.830 to 0.871
and a_p 0.744 to 0.789, least at ff_cold. CN and CP are 6.2 and 3.8 times the gate
capacitance.

Reference and bias lines
~~~~~~~~~~~~~~~~~~~~~~~~

The delay cell's reference moves 6.7 %/V at tt and 9.6 %/V at ss_cold, and it is part of
the signed-off cell, so the gain stage has a reference of its own. Its PMOS core and
cascodes keep their drain voltages referenced to vdd and its NMOS side is a cascode stack of
long devices, so its current moves 0.26 to 0.64 %/V at the seven corners
(``study/gain_supply.py``). The tails copy it through cascoded copies and diodes at their
own density. The bias bench reads the change of the summed tail currents for a 10 mV step
of vdd at code +63:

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
   * - PMOS tails (%/V)
     - 1.30
     - 1.62
     - 1.68
     - 1.33
     - 1.39
     - 1.15
     - 1.30
   * - NMOS tails (%/V)
     - 0.72
     - 1.62
     - 1.39
     - 0.52
     - 0.34
     - 0.73
     - 0.65

The PMOS tails move more because the PMOS units' drain-induced barrier lowering moves the
tail node with vdd, which no diode replica follows. The bias bench's figure agrees with the
slope of a DC sweep of vdd from 1.15 to 1.25 V within 1 % (``tests/test_gain_measure.py``).

Each tail line reaches its bank through an rhigh filter, RFTN (435 kohm) and RFTP
(544 kohm), so that the reference's own ripple near 0.6 MHz, where its loop stops
correcting its nodes, does not reach the tails. Without them
the NMOS tail line carried 0.91 % of vdd at 631 kHz, which MTN0's gm of 57 µS turned into
190 to 235 nA/V of NMOS term. With them the NMOS tail line reads 0.05 to 0.09 % of vdd
over the band (ripple bench, ``vbnt``). The reference starts from a vdd ramp of 10 us at
every corner within 30 us (transient runs of the exploration work, not part of the
project).

Gate lines
~~~~~~~~~~

The gate lines ``vbn`` and ``vbpg`` come from their replicas, and each reaches the gate
networks through a filter resistor into a bank to vss. The gates therefore follow their
replica at DC, so the array keeps its DC operating point and its supply sensitivity, and
they are quiet above the filter's corner f_v.

Below f_v the PMOS gates follow ``vbpg``, which follows vdd through its replica, so each
PMOS tail node follows vdd too. The units' drains sit at the receiver's 0.6 V, so their
source-drain voltage carries the whole ripple. A unit's gm and drain conductance then move
its current by about 3.4 µA/V each in opposite senses at ss_hot (b0, 16 kHz), and the
shared tail holds their sum, but their mismatch between the two sides survives (design
review, GN1). With filters of 0.5 x 220 um and no bank, which put f_v near 365 kHz, the
fixed figure at code +1 read 24.5 dB at ss_hot and 27.7 dB at ss_cold, worst at 16 to
20 kHz, with 417 nA/V of PMOS term and 282 nA/V of NMOS term at ss_hot. The NMOS term came
from ``vbn``, which carried 2.1 % of vdd there.

Above f_v the gates are quiet, the PMOS tail node stays still, and the tail takes the
ripple across its own drain and source. Its current then moves by gm (1 - v(vbpt)) + gds +
j omega C, with v(vbpt) the tail line's ripple (0.91 % short of vdd at 1 MHz at tt, 1.24 % with the earlier bank of 480 / 2 um) and C
its capacitance to vdd, and this is common to the two units of the slice. Only its split
by the units' mismatch reaches the output. The off slices'
tail currents flow to the dump node as common mode (see Steering and dump node).

The row binds at every frequency up to 100 MHz, down to DC, so a filter only moves this
term below f_v. There each line carries its replica's whole ripple, the PMOS tail nodes
follow vdd, the units' mismatch turns it into differential output current, and the row
fails at the slow corners, ss_hot and ss_cold. The ripple bench starts at 10 kHz and no run
of the project looks below it, so the row has no figure there. Each filter is
one rhigh bar of 0.5 x 1760 um (3520 squares of 1360 ohm, 4.79 Mohm). Each bank is four
cap_cmim of 30 x 30 um (1.355 pF each at 1.5 fF/um^2 plus the edge, 5.42 pF), so

f_v = 1 / (2 pi x 4.79 Mohm x 5.42 pF) = 6.1 kHz.

At 10 kHz a line then keeps 1 / sqrt(1 + (10 / 6.1)^2) = 0.52 of its replica's ripple, and
below f_v it keeps the whole of it. At 10 kHz this term still sets the fixed figure at
ss_hot (32.1 dB, which 100 Monte Carlo samples put 1.8 dB lower, section Monte Carlo against
the figure; 30.8 dB with three copies a line, 4.07 pF and 8.2 kHz, and 24.5 dB without the
bank; section Attempts on the ripple row).

The banks are cap_cmim because a MOS bank's gate current flows through the filter. A bank
of thin-oxide NMOS of 2000 um^2 (22 pF, f_v near 1.5 kHz) met the ripple row from 10 kHz
up at every corner, but at ff_hot the gate current of the bank and the units dropped 221 mV across
the filter (the bank's gate-source current alone read 30 nA). The PMOS tails then lost
their saturation (tail margin -0.096 V at ff_hot) and the array moved 6.2 %/V at ff_cold.
A PMOS bank with its gate on vss and its channel and well on the line dropped 135 mV. Such
a drop is the filter's time constant times the gate current per farad of bank, 1000 to
2000 A/F for both, so it does not depend on how the time constant is split between R and
C. cap_cmim leaks nothing. The eight capacitors take 7200 um^2, and
because cap_cmim lies between Metal5 and TopMetal1, the layout can place them over the gain
stage's devices. Each line settles with a time constant of 26 us after start-up, and the
filter's kT/C of 28 µV rms on each line lies almost wholly below f_v and is common to both
sides.

The PMOS tails are 12 / 3 um in four fingers per unit pair, the same W/L as the earlier
8 / 2 um, so their saturation voltage is unchanged and their gds is lower. This took the
fixed figure from 30.5 to 31.6 dB at ss_cold, where the tail's current sets the PMOS term
near 200 kHz, at the cost of 7.3 to 8.5 fF of capacitance to vdd at the b0 tail node (bias
bench, against 4.9 to 5.5 fF with 8 / 2 um and the 1 fF that GR4 asks for). NMOS capacitors of 40 / 2 um in four fingers from the tail
nodes of slices 0 to 4 to vss take most of the tail's capacitive current at 100 MHz, which
otherwise sets the figure at ss_cold (28.9 dB at 100 MHz with shunts of 10 / 2 um).
The PMOS tail line's bank is 960 / 2 um, twice the capacitance of the earlier 480 / 2 um,
so the line's corner halves and ``vbpt`` follows vdd more closely above it. The tail's
shortfall term gm (1 - v(vbpt)) sets the PMOS and dump terms at ss_cold near 150 kHz, and
the larger bank took the figure there from 30.5 to 32.1 dB. The bank is a thin-oxide PMOS
on a filter of 544 kohm, so its gate current drops a DC voltage as the MOS gate-line banks
did, but the bias bench reads the same margins as with the smaller bank (tail margin
0.103 V at ss_hot and 0.143 V at ss_cold, against 0.102 and 0.144 V, and 0.050 V at
ff_hot against 0.047 V, where the row is not judged).

RN and RP are one rppd bar of 1.0 x 3.6 um each (925 ohm at tt, 824 to 1029 ohm over the
corners on the ripple bench). With CN and CP they put the gate networks' corner near
340 MHz, so their real part damps the follower and flattens the delay cell's group delay
(section Re-centring on the gain stage), while at 1.95 GHz they pass a_n and a_p as given
under Gate drive. The RN and RP mismatch turns a difference between a gate line and the
follower output into differential gate ripple, δ x / (1 + x^2) with x = omega R C (design
review, GB2). With quiet lines this term reads below 0.05 nA/V at every corner.

``python3 study/gate_networks.py`` compares the design point with rails of 0.5 x 3.85 um
(2.1 kohm) at every corner. The stronger rails damp the follower, and the weaker ones give
more gain:

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.0 x 3.6 um rails (design point)
     - 0.5 x 3.85 um rails
   * - Whole tap's spread at code +0, schematic (tt, ss_hot)
     - 8.41 %, 10.63 %
     - 13.34 %, 14.93 %
   * - In-band transconductance at +1 and +63 (tt)
     - 9.01 µS, 472 µS
     - 10.67 µS, 559 µS
   * - Full-scale gain (tt, ss_cold)
     - -38.6 dB, -41.6 dB
     - -37.1 dB, -40.2 dB
   * - Ripple figure at +1 (worst corner, without the length term)
     - 30.9 dB (ss_hot)
     - 32.3 dB (ss_hot)
   * - a_n, a_p at 1.95 GHz (tt)
     - 0.854, 0.769
     - 0.867, 0.779
   * - RN and RP noise at the output, +63 (tt)
     - 3.29 pA/rtHz
     - 2.42 pA/rtHz

The spread with the weaker rails would take the extracted cell past its 14.25 % goal, which
the schematic already reaches at ss_hot, so the design point keeps the 1 kohm rails. Both
noise figures lie far below the 25.7 pA/rtHz of the receiver's 25 ohm at tt.

Steering and dump node
~~~~~~~~~~~~~~~~~~~~~~

Every unit is biased at every code (rule 6). An off slice's outputs go to ``dump_p`` and
``dump_n``. Each dump side reaches the common ``dump`` node through 25 ohm, the receiver's
own load, so a slice output sees the same impedance whether the slice is on or off, and
``dump`` is tied to both outputs through RD, so it sits at the receiver's 0.6 V at every
corner. What the dump collects reaches the outputs as common mode.

Above the gate lines' corner the off slices' PMOS tails move with vdd (section Gate
lines), and that common-mode current flows from the dump node to the outputs through RD.
A mismatch between the two RD then turns it into differential ripple (design review, M2).
RD is drawn as one rppd bar of 4 x 60 um (3.9 kohm at tt), whose 1-sigma pair mismatch is
0.14 % by the project's passive table, and the dump's bank of 12 pF takes most of that
current above a few MHz. The figure carries this as its dump term, 84 to 216 nA/V at 3
sigma, worst near 0.3 to 0.5 MHz, and ``tests/test_gate_networks.py`` checks it against a
run with RD offset by 3 sigma.

A first dump node held by an NMOS diode sat at 0.55 to 0.67 V, and the delay moved by up to
1.2 ps between codes. With the node at 0.6 V but without the 25 ohm, the delay still moved
0.90 to 1.08 ps, because the big slices' outputs saw 25 ohm more when they were on, which
changes the Miller load of the units' gate-drain capacitance. With both, the delay of the
whole tap moves by at most 0.50 ps between codes 0, +63 and -63 (ss_cold, row code_move,
against 1 ps).

Each PMOS of a transmission gate sits in a well on its slice output. With its well on vdd
the body effect left it barely on at 0.6 V at ss_cold (1.08 V, -40 C), and the in-band
transconductance at code +1 was 1.75 µS there against 6.6 µS at tt. With the well on the
slice output it conducts at every corner. The closed gates carry only the NMOS-minus-PMOS
imbalance of their slice and drop at most 0.06 mV at tt. Note that these wells will load
the slice outputs when the layout is drawn.

Headroom
~~~~~~~~

The receiver holds the outputs at 0.6 V, so at 1.08 V the PMOS side has 0.48 V and the NMOS
side 0.6 V (GR1). The stack was sized at ss_hot first. The table gives drain-source
voltage minus saturation voltage from the bias bench, at code +63 and, where it is lower,
code 0.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_hot (V)
     - ss_cold (V)
   * - PMOS tail MTP0 (b0)
     - 0.147
     - 0.177
   * - PMOS tail MTP5 (b5)
     - 0.103
     - 0.143
   * - PMOS unit, slices 0 and 1 (2.4 / 0.13)
     - -0.019
     - 0.049
   * - PMOS unit, slice 2 (1.7 / 0.13)
     - -0.005
     - 0.061
   * - NMOS unit, b0
     - 0.147
     - 0.218
   * - NMOS tail MTN0
     - 0.124
     - 0.162
   * - MGP4, the NMOS gate line's replica feed
     - 0.032
     - 0.077
   * - Steering gates
     - below 0.1 mV of drop
     - below 0.5 mV of drop

Every tail keeps 0.1 V between its drain-source voltage and its saturation voltage at both
slow corners (least 0.103 V on MTP5 at ss_hot, row tail_margin). The wider PMOS units of
slices 0 to 2 sit up to 19 mV inside the linear region at ss_hot, because their gate lies
on the line that the replica of a 1.2 um unit sets. They still carry their tail's current,
and the codes bench finds every step rising there. The copies in the bias lines reach
only 0.032 V (MGP4, which feeds the NMOS gate line's replica) and 0.073 V (MGP3 and MGP5)
at ss_hot, so the bias bench's row over every current source misses (row current_source_margin, 0.1 V). A
longer MGP4 (16 / 16 um) left the NMOS term of the ripple figure unchanged at ss_hot, so
MGP4's headroom is not what moves ``vbn``. The steering devices cannot be 0.1 V inside
saturation. A saturated PMOS steering device needs its saturation voltage and 0.1 V, about
0.26 V at ss_hot, on top of the tail's 0.30 V and the unit's 0.16 V, which is 0.72 V
against the PMOS side's 0.48 V. The plan's GR1 fix has them drop tens of millivolts
instead, and they work as transmission gates.

Ripple budget and figure
~~~~~~~~~~~~~~~~~~~~~~~~

The ripple bench drives vdd with an AC source from 10 kHz to 100 MHz and holds the input
on its 9 ohm source. At each code the fixed 3-sigma figure is the in-band transconductance
abs(Y(c) - Y(0)) at 1.95 GHz over three times the 1-sigma differential ripple current, at
the worst frequency. The nominal figure of a symmetric schematic is above 190 dB and shows
only that the sides are equal, so the 1-sigma ripple current is the quadrature sum of these
terms:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - Units, per type
     - At code +63 the bench shifts the threshold of the first p-side unit of each slice
       and type by 5 mV and writes the change of the differential ripple. Each unit of a
       slice adds that change per volt times its own threshold sigma, A_VT / sqrt(W L) from
       the project's mismatch table, in power, 2^(k + 1) units for slice k. A second set of
       sweeps lengthens the same units by 2 nm, and each unit adds that change per metre
       times the kit's length sigma of one device (2 nm, its parameter dl_mm) in power as
       well
   * - Gate networks
     - The RN and RP mismatch (0.0129 at 1 sigma for the pair) turns the difference between
       the gate line and the gate into differential gate ripple, and the CN and CP mismatch
       the difference between the follower output and the gate; the side's units that are
       on turn it into current through their gm
   * - Dump resistors
     - The RD mismatch (0.0014 at 1 sigma) splits the common-mode current that flows from
       the dump node to the outputs
   * - Resistor and capacitor mismatch
     - from the project's passive table, made from the kit's own mismatch models

A unit's ripple current comes from its gm, gds and gmb together, so the NMOS and PMOS
parts of a side cannot cancel in the figure, and the shift sweeps carry the body effect and
the drain conductance's mismatch (design review, GN1). The length sweeps carry the part of
the drain conductance's mismatch that no threshold shift gives: at 0.13 um a unit's gds is
about its current per volt, and the kit draws each device's length with its own 2 nm sigma,
so below the gate lines' filter corner, where the PMOS tail nodes and so the units'
source-drain voltage follow vdd, the lengths' spread splits that ripple (section Monte Carlo
against the figure). In a Monte Carlo sample the row
takes the sample's own figure, because the sample already holds its own mismatch.

Code +1 decides at every corner:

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
     - 35.0
     - 32.1
     - 32.1
     - 33.5
     - 33.0
     - 35.4
     - 34.4
   * - Worst frequency
     - 10 kHz
     - 10 kHz
     - 126 kHz
     - 10 kHz
     - 200 kHz
     - 10 kHz
     - 10 kHz
   * - In-band transconductance at code +1 (µS)
     - 9.01
     - 7.84
     - 5.78
     - 9.37
     - 10.40
     - 9.04
     - 8.95
   * - PMOS units (nA/V)
     - 130
     - 142
     - 116
     - 171
     - 148
     - 127
     - 134
   * - NMOS units (nA/V)
     - 40
     - 104
     - 11
     - 22
     - 24
     - 29
     - 56
   * - Dump resistors (nA/V)
     - 83
     - 79
     - 84
     - 94
     - 174
     - 79
     - 86
   * - 3-sigma rejection at code +32 (dB)
     - 36.8
     - 37.1
     - 32.2
     - 35.3
     - 36.3
     - 36.7
     - 36.8

The table is this release's run ``signoff sim signoff/tap_whole.toml ripple --schematic
--samples 0`` at every corner (the ripple step of ``make gain GAIN_CORNERS=all``), with
the length sweeps, four cap_cmim a line and the PMOS tail line's bank of 960 / 2 um. The
gate network terms stay below 0.05 nA/V at every corner. From 10 kHz up, where the bench
sweeps, the fixed figure is above the row's 30 dB at every corner, with 2.1 dB of margin at
ss_cold; at ss_hot the Monte Carlo samples read lower (section Monte Carlo against the
figure). Below 10 kHz the row fails at ss_hot and ss_cold (section Gate lines). At most
corners the gate lines' filters set the figure at 10 kHz through the PMOS units' source
(section Gate lines); at ss_cold and ff_hot the PMOS tails' current and the dump resistors
set it at 126 and 200 kHz. On the previous banks (three cap_cmim a line, a tail line bank
of 480 / 2 um) the same run read 30.5 dB at ss_cold and 30.8 dB at ss_hot, and the length
term took 0.5 and 0.1 dB of that (section Attempts on the ripple row).
Code +32, where slice 5 alone is on without a tail shunt, comes next.

In 20 Monte Carlo samples at tt the row reads 35.1 to 51.3 dB (``make gain-tt``). A
sample's row takes its own figure, because the fixed figure would add the table's mismatch
on top of the sample's own. The fixed figure is still printed for each sample. Earlier in
this release the shift sweeps set each shifted unit's threshold shift to 5 mV and then to zero,
which wiped that unit's sampled mismatch, so the printed figure of a sample read 15.4 to
32.5 dB in ``make gain-tt`` before the fix.
The sweeps now move each unit from its own threshold and length and put them back.

Second simulations check the figure at tt, on this release's banks.
``tests/test_ripple_sigma.py`` gives the b0 NMOS unit of the p side exactly a 3-sigma threshold shift by a DC source in
series with its gate (55.8 mV), and the ripple bench at code +1 then reads 1.65e-8 A/V of
differential ripple against the figure's NMOS term of 1.65e-8 A/V at 631 kHz (ratio 1.00).
The b0 PMOS with a 16.2 mV shift reads 8.36e-8 A/V against 8.46e-8 A/V at 100 MHz (ratio
0.99). The same file draws the b0 PMOS unit 8.5 nm longer (the pair's 3-sigma length
difference, sqrt(2) times 3 times 2 nm) and reads 8.52e-8 A/V at 10 kHz against the
figure's length term of 9.44e-8 A/V (ratio 0.90). ``tests/test_gate_networks.py`` offsets
RP by its 3-sigma mismatch and reads 3.55e-9 A/V against the term's 4.02e-9 A/V at
100 MHz (ratio 0.88), and RD by 3 sigma reads 1.00e-7 A/V against 1.02e-7 A/V at 631 kHz
(ratio 0.98). The same file checks the PMOS gate's ripple at 100 MHz against the node
equation of RP, CP and the gates (0.00303 against 0.00294, ratio 0.97).

Monte Carlo against the figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Long Monte Carlo runs were made outside CI on the schematic of commit 1d098eb (three
cap_cmim a line and the PMOS tail line's bank of 480 / 2 um, before the length sweeps),
``signoff sim signoff/tap_whole.toml ripple --schematic --samples 200 --corner C``, at tt,
ss_cold and ss_hot (design review, V2). A sample's row is its own nominal figure, over every
code and the band:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
   * - Row in the 200 samples (dB)
     - 33.47 to 51.20
     - 30.68 to 49.43
     - 28.57 to 50.40
   * - Samples below 30 dB
     - 0
     - 0
     - 2 (28.57 and 29.79 dB)
   * - Worst sample
     - 19, code +1, 794 kHz
     - 19, code +1, 631 kHz
     - 54, code +1, 10 kHz
   * - Three times the samples' rms at code +1, least over the band (dB)
     - 33.96 (63 kHz)
     - 30.16 (100 to 250 kHz)
     - 29.85 (10 kHz)
   * - Fixed figure at code +1 with the length term (dB)
     - 34.01 (63 kHz)
     - 30.45 (158 kHz)
     - 30.83 (10 kHz)
   * - Fixed figure without it (dB)
     - 34.08 (79 kHz)
     - 31.0 (200 kHz)
     - 30.9 (10 kHz)

While the ss_cold and ss_hot runs went on, the post began to take the length-shift file,
so the posts of 98 samples at ss_cold and 192 at ss_hot failed. Those samples' rows come
from the bench's own files of each sample through the same nominal figure (the exploration
script), which matches the post exactly on every sample whose post ran: all 200 at tt, 102
at ss_cold and 8 at ss_hot. The fixed figures in the table are the runs at each corner of
the same banks, with and without the length sweeps.

At each frequency three times the samples' rms ripple at code +1 stands for the 3-sigma
ripple that the fixed figure estimates. At tt the two agreed within 0.6 dB from 25 kHz up,
but at 10 kHz the samples read 34.1 dB against the figure's 36.7 dB. Runs at tt with the
kit's mismatch switched off (``mm_ok=0``) in every device but one group, 30 samples a group
with seeds 1001 to 1030 (an exploration script that is not part of the project), split the
samples' ripple at code +1 (dB, three times the rms):

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - 10 kHz
     - 63 kHz
     - 1 MHz
   * - Units, all of the kit's mismatch
     - 35.6
     - 36.3
     - 37.4
   * - Units, threshold only (``delvto``)
     - 39.0
     - 36.7
     - 37.5
   * - Units, current factor, width and length (``factuo``, ``dw``, ``dl``)
     - 38.9
     - 51.4
     - 55.2
   * - Resistors and capacitors
     - 39.2
     - 36.4
     - 36.3
   * - Steering gates and logic
     - 87.2
     - 84.7
     - 81.6
   * - Slice tails and tail shunts
     - 195
     - 207
     - 211
   * - Gain stage reference, replicas, line banks and sign inverter
     - 195
     - 207
     - 210
   * - Delay cell, buffer and follower
     - 141
     - 125
     - 102

The threshold group matches the figure's unit terms and the resistor group its dump term.
The third group is the one the figure left out. It falls by 12.5 dB from 10 to 63 kHz, as
the gate lines' filter does above its corner, so it rides on the PMOS tail node's ripple
below f_v (section Gate lines). The same sweeps as the threshold shifts, with the b0 PMOS
unit's length moved by 2 nm and then its current factor by 1 % at tt, give 115 and 8 nA/V
at 3 sigma at 10 kHz, against 102 nA/V from the group. So the figure takes the length
sweeps (section Ripple budget and figure) and leaves the current factor out, whose term of
8 to 11 nA/V over the band adds below 0.1 dB to the 128 nA/V PMOS term. With the length
term, the fixed figure at tt reads 34.19 dB at 10 kHz against the samples' 34.09 dB, and
the two agree within 0.1 dB up to 10 MHz and within 0.4 dB at 100 MHz; the least over
the band is 34.01 dB for the figure and 33.96 dB for the samples.

At ss_cold the samples' three times rms lies 0.3 dB below the figure across the band, within
the 0.4 dB that the rms of 200 samples carries at one sigma. At ss_hot the two agree within
0.1 dB from 40 kHz up, but at 10 kHz, where the gate lines' filter passes the most, the
samples read 1.0 dB below the figure (29.85 against 30.83 dB), and two of the 200 samples
fall below 30 dB there. So at ss_hot and 10 kHz the figure still leaves out about 1 dB, or
about 115 nA/V in quadrature with its 225 nA/V, from a term not found in this release.
The units' current factor (1 %) and width (4 nm), swept at ss_hot like the length, give
at most 11 and 5 nA/V at 3 sigma there, so they do not explain it. A split by device group
at ss_hot was not run. This release's banks lift the figure at ss_hot
by 1.3 dB, to 32.1 dB. One hundred samples on this release's banks at ss_hot (``signoff sim
signoff/tap_whole.toml ripple --schematic --samples 100 --corner ss_hot``) read 30.05 to
50.89 dB, none below 30 dB, and the worst is sample 54 again, at code +1 and 10 kHz. There
three times the samples' rms reads 30.33 dB against the figure's 32.15 dB, and it stays
about 1 dB under the figure up to 40 kHz. That gap is larger than on the earlier banks,
though the rms of 100 samples carries about 0.6 dB of spread at one sigma. From 10 kHz up,
where the bench starts, the row holds in these samples at ss_hot, with little margin, and
the fixed figure of 32.1 dB is withdrawn at ss_hot in favour of the samples. The row binds
down to DC, though, and below f_v it fails at ss_hot and ss_cold (section Gate lines).

The figure's unit terms come from each corner's own shift sweeps, so each corner's bias
sets them at its own gm/ID, while A_VT / sqrt(W L) and the kit's 2 nm hold at every corner.

Attempts on the ripple row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was an AC run of the ripple bench on the whole tap's schematic, either with
``study/gain_attempts.py``, which overrides entries of the design point and prints the
3-sigma figure at code +1, or, from the ninth row on, with an exploration script that does
the same at every corner and is not part of the project. The figure's method changed along
the way, so the rows compare within their own method. Before the sixth row the figure took
gm v_gs alone and the switches' PMOS sat on vdd, the seventh row is the design note's own
figure with the table's gm mismatch, and from the ninth row on the unit terms come from the
threshold-shift sweeps. The eighth row is the figure of commit f8f9b50.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code +1 (dB)
     - Outcome
   * - Tail-fed slices with the first reference (6 to 15 %/V)
     - 20.2 at tt
     - NMOS term from the reference's supply sensitivity near 1 MHz
   * - Reference with cascodes on both sides and long NMOS devices, PMOS tail 4 / 1
     - 20.9 at tt
     - Reference within 0.7 %/V, array within 3 %/V; the PMOS term at 100 MHz and a
       gate-source term near 400 kHz remain
   * - Tail line banks three times larger
     - 21.0 at tt
     - The PMOS tail line's deficit against vdd falls; tail gds and drain capacitance stay
   * - PMOS tail 1.5 / 0.5, banks six and three times larger
     - 27.4 at tt
     - PMOS term 262 nA/V at 100 MHz, but the array moves 3.0 to 4.6 %/V and an NMOS term
       of 255 nA/V appears near 800 kHz; not kept
   * - The same with PMOS units of 2.4 / 0.13 (sigma_p 0.073) and CP 18 x 18 um
     - 27.3 at tt
     - The PMOS term falls to 177 nA/V, the NMOS term near 800 kHz limits; 100 fF more of
       follower load; not kept
   * - Unit ripple current from gm, gds and gmb; PMOS tail 4 / 1 with the large banks
     - 25.3 at tt, 22.0 at ss_cold
     - The first release. PMOS term 385 nA/V at 100 MHz
   * - The gate bias design note: RN and RP of rppd, tail line filters, gate lines banked
       to vss near 70 kHz, larger units in slices 0 and 1
     - 35.1 at tt, 29.6 at ss_cold
     - Limited by the PMOS term at 100 MHz; the larger units of the same W/L fell out of
       saturation at ss_hot (GN4)
   * - PMOS of slices 0 and 1 of 1.3 / 0.5, NMOS of 2.4 / 0.13, filters without banks
     - 28.4 at ss_hot (16 kHz), 31.3 to 37.5 elsewhere, with the re-centred cell
     - The slice output lags by up to 82 degrees at ss_cold, so codes read the wrong sign;
       not kept
   * - PMOS of slices 0 to 2 of 2.4, 2.4 and 1.7 / 0.13, NMOS of 1.2 / 0.13, filters of
       0.5 x 220 um without banks (corner near 365 kHz)
     - 36.2 at tt, 24.5 at ss_hot, 27.7 at ss_cold, with the re-centred cell
     - The slow corners limit at 16 to 20 kHz, below the filters' corner, with 417 nA/V
       of PMOS and 282 nA/V of NMOS term at ss_hot (GN1)
   * - The same with MGP4 of 16 / 16 um
     - 24.6 at ss_hot
     - NMOS term 282 to 280 nA/V; MGP4's headroom does not move ``vbn``; not kept
   * - Filters of 0.5 x 1760 um (4.79 Mohm) into thin-oxide NMOS banks of 1000 / 2 um to
       vss
     - 28.9 (ss_cold, 100 MHz) to 36.6
     - Low-frequency terms gone, but the bank's gate current drops 221 mV across the
       filter at ff_hot: tail margin -0.096 V, array 6.2 %/V at ff_cold; not kept
   * - The same with tail shunts of 40 / 2 um in four fingers
     - 30.3 to 37.4
     - The 100 MHz term falls; the same DC fault; not kept
   * - PMOS banks with their gate on vss
     - 30.4 to 36.6
     - 135 mV of drop, tail margin -0.038 V at ff_hot, 5.6 %/V; not kept
   * - Banks of two and of four cap_cmim of 30 x 30 um a line
     - two: 29.9 at ss_hot (10 kHz), 30.6 at ss_cold; four: 33.1 and 30.5
     - No DC drop; ss_hot follows the filter's corner
   * - Three cap_cmim a line, PMOS tails 8 / 2 and then 12 / 3 um
     - 30.5 to 34.2, then 31.6 to 35.2
     - The longer tails lower the PMOS and dump terms; with NMOS of 1.2 um in slices 0
       to 2 the carry from 7 to 8 fell by 0.28 LSB at tt
   * - The same with NMOS of 0.6 um in slices 0 to 2
     - 30.9 (ss_hot) to 34.5
     - The design of commit 49cba67; every code monotonic and of the right sign at every
       corner
   * - The same, the figure with the length term (section Monte Carlo against the figure)
     - 30.5 (ss_cold, 158 kHz) to 34.4
     - ss_cold limits through the PMOS tails' current and the dump resistors
   * - The same with the PMOS tail line's bank of 960 / 2 um
     - 32.1 at ss_cold (100 kHz), 30.8 at ss_hot (10 kHz)
     - ss_hot stays with the gate lines' filter
   * - The same with the tail line's filter of 0.5 x 400 um as well
     - 31.5 at ss_cold, 30.5 at ss_hot, both at 10 kHz
     - Worse at 10 kHz; not kept
   * - The PMOS tail line's bank of 960 / 2 um and four cap_cmim a line
     - 32.1 (ss_cold, 126 kHz) to 35.4
     - This release; the same margins (tail margin 0.103 V at ss_hot), every code monotonic
       and of the right sign at every corner, 7200 um^2 of cap_cmim

Power
~~~~~

The power bench of the whole tap's schematic reads 0.946 mW at tt and 1.277 mW at ff_hot
(code 0), both at 1.2 V, against the row's 1.5 mW and the 1.425 mW that the revision keeps
(row power_margin). The array takes 0.253 mA at tt. The gate lines' filters and banks add
no standing current.

Planted faults of the gain stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both faults are patches of ``densetap/design.py`` in ``tests/faults/``. They wait for the
gain stage's layout before they become ``[[fault]]`` entries of the sign-off, and
``tests/test_gain_faults.py`` runs each on a patched copy of the whole tap's schematic at tt.

``sign_switch_swapped.patch`` exchanges the gate lines of the straight and crossed steering
gates. Every nonzero code then has the wrong sign: at tt and 1.95 GHz Y / H reads 148.7
degrees at +1 and 144.9 degrees at +63, and -31.3 and -35.1 degrees at -1 and -63, on the
codes bench cut to magnitudes 1, 2, 31, 32 and 63 with both signs. The same test runs the
clean schematic at ff_hot and ss_cold, where every one of these codes reads right.

``pmos_narrowed.patch`` draws the p side's b0 PMOS at the kit's least width, 0.15 um in one
finger, against 2.4 um on the n side. In weak inversion the shared tail's current then
splits 1 to 16, so (2.4 - 0.15) / (2.4 + 0.15) = 0.882 of any change of the b0 PMOS tail
current reaches the differential output. At 1 MHz the gates and the tail node are quiet,
and the tail moves by its gm times the tail line's shortfall against vdd plus its output
admittance, abs(45.6 µS x 0.91 % + 0.33 µS + j omega 7.16 fF) = 0.74 µA/V. With the patched
in-band transconductance of 8.34 µS, code +1 should read 20 log10(8.34 / (0.882 x 0.74)) =
22.1 dB. The ripple bench reads 22.1 dB on the patched schematic at 1 MHz and 21.6 dB at
its worst (79 kHz), against 233.5 dB nominal on the clean one, so the fault is caught at
the nominal corner. From 10 kHz up, where the bench sweeps, the clean schematic reads at
least 30 dB at every corner; below 10 kHz it misses the row too (section Gate lines).

First design
~~~~~~~~~~~~

The first gain stage took the signal through attenuating gate networks (a 6.3 fF capacitor
to the NMOS gates and a four-section ladder to the PMOS gates), switched the sign in the
input path and turned slices off through their cascodes. Its units' supply-driven current
stayed full size while the gates saw 0.056 and 0.116 of the follower's signal, and with
the first fixed figure (one 3-sigma mismatch of 0.95 on a side's net ripple) it read 5.8 dB
at tt and −0.7 dB at ss_hot at code +1. The attempts on it were AC runs with exploration
scripts that are not part of the project.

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

