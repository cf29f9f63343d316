Device tables and the delay model
=================================

The sizer takes its device figures from gm/ID tables that it sweeps itself in ngspice with
the kit's PSP models, and its mismatch figures from a fixed-seed Monte Carlo of device pairs
with the kit's mismatch library. The delay model of the tap combines those tables with the
kit's passive elements at each corner and, once a sign-off run exists, the wiring of its
extracted netlist.

You build the tables with ``make tables``. It runs ``python3 -m densetap.tables build``,
``python3 -m densetap.mismatch build`` and ``python3 -m densetap.passive build``, which sweep
only the tables whose stored fingerprint (a hash of the kit's model and OSDI files) differs
from the kit's current files. CI removes
``build/tables`` first, so every CI run sweeps them from scratch.

gm/ID tables
------------

Each table holds one device at one corner of the specification's corner list, at the
corner's process and temperature. The swept device is 10 µm wide with one finger, and
every width-proportional figure is stored per µm of width. PMOS voltages are magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Length
     - 0.13, 0.18, 0.25, 0.35, 0.5 and 1.0 µm
   * - VGS
     - 0 to 1.2 V in 20 mV steps
   * - VDS
     - 0.1, 0.2, 0.4, 0.6, 0.9 and 1.2 V
   * - VSB
     - 0 (PMOS, bulk on source), 0, 0.2 and 0.4 V (NMOS)

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Source
   * - id_w, gm_w, gds_w
     - A/µm, S/µm
     - operating point of the PSP model
   * - gm_id, gds_id
     - 1/V
     - ratios of the above
   * - ft
     - Hz
     - gm / (2π cgg)
   * - cgg, cgs, cgd, cdd
     - F/µm
     - imaginary parts of the terminal currents in an AC run at 1.95 GHz, with the
       excitation on the gate (cgg), the drain (cgd, cdd) or the source (cgs)
   * - cgg_op
     - F/µm
     - operating-point cgg, kept only for comparison

The operating-point cgg leaves out the overlap and fringe capacitance. For a 10 µm ×
0.13 µm sg13_lv_nmos at VGS 0.5 V and VDS 0.6 V at tt the table reads 15.26 fF from the AC
gate current against 2.99 fF at the operating point (tests/test_tables.py).

Every table exists in two flavours. The schematic flavour is the kit's pre-layout device
(``pre_layout=1``), whose overlap and fringe stand in for wiring that is not drawn yet. The
layout flavour (``pre_layout=0``) leaves them out, as the extracted fingers do, because the
extraction adds that wiring itself. At |VGS| 0.5 V the layout flavour of a 0.13 µm PMOS
reads about a third less cgg than the schematic one.

One deck is run for each corner, device, flavour and length. It holds 3 × 61 copies of the
device, one per gate voltage in each of three groups that take the AC excitation on the
gate, the drain or the source, and a control loop steps the shared drain and bulk sources.
Each ngspice run has its own folder under ``build/tables/runs`` and one thread, and as many
runs go in parallel as the machine has cores (``TABLE_JOBS``). The sweep prints each run
and its total time. The two flavours hold 122,976 points in all and took 84 s with 8 jobs
on an 8-core machine in the CI run of commit 05f12c5 (printed, not judged).

``tables.load(corner, device, flavour=...)`` returns a table. ``Table.at(l, vgs, vds, vsb)``
interpolates with a cubic in VGS through the logarithm of id_w, gm_w and gds_w and linearly
in length, VDS and VSB. ``Table.at_gm_id(l, gm_id, vds, vsb)`` finds the gate voltage above
the gm/ID peak. A point outside the swept range is refused with an error that names the
axis. At a bias between grid points at a grid length, id, gm and cgg come within 0.6 % of a
direct ngspice run. Between two grid lengths the linear interpolation is up to 5 % off in
id and gm, so a device that matters is best sized at a grid length.

.. figure:: gmid_nmos_pmos.png
   :alt: gm/ID against ID/W for both lv devices at tt

   gm/ID against current density of sg13_lv_nmos and sg13_lv_pmos at tt and VDS 0.6 V,
   drawn by ``make figures`` (``python3 -m densetap.figures``) from the tables of
   ``make tables`` at commit e02e0a3.

.. figure:: ft_gmid.png
   :alt: fT against gm/ID for both lv devices at tt

   fT against gm/ID of both devices at tt and VDS 0.6 V, above the gm/ID peak, from the
   same run.

Mismatch
--------

The mismatch table is taken at tt and 27 °C with the kit's library ``mos_tt_mismatch``.
For each device, each of the six lengths and the widths 0.3, 0.6, 1.2 and 2.4 µm, one deck
holds 200 pairs of single-finger devices at a common gate and a drain at 0.6 V and sweeps
the gate from 0 to 1.5 V in 5 mV steps. The seed is fixed (``.option seed``), and a deck's
seed follows from the base seed and its place in the list, so two builds give the same
table. The table gives the 1σ relative difference of ID and of gm between the two devices
of a pair at gm/ID from 6 to 22. The 48 decks took 28 s with 8 jobs in the CI run of commit
05f12c5.

The kit's threshold coefficient is recovered from the pairs by a fit of
σ(ΔID/ID)² = (gm/ID)² s_VT² + s_β² over gm/ID for each size, with A_VT = s_VT √(WL) / √2.
The median over the sizes is 3.85 mV µm for the NMOS and 2.23 mV µm for the PMOS, against
the 3.9 and 2.2 mV µm of the plan.

.. list-table:: Units of the first gain stage
   :header-rows: 1

   * - Unit (W / L, µm)
     - gm/ID (1/V)
     - σ of ΔID/ID
     - σ of Δgm/gm
     - 3σ of Δgm/gm
   * - NMOS 0.6 / 0.13
     - 16
     - 0.304
     - 0.224
     - 0.672
   * - PMOS 0.6 / 0.18
     - 10.6
     - 0.101
     - 0.065
     - 0.193
   * - PMOS 0.6 / 0.18
     - 12
     - 0.114
     - 0.074
     - 0.222

Note that the gm difference of a pair is smaller than its current difference in moderate
inversion, because a threshold shift moves gm less than ID there. The ripple budget of the
gain stage takes σ of gm from this table, not the current figure.

.. figure:: mismatch_gm.png
   :alt: 3 sigma gm difference of a mirrored pair against gm/ID

   3σ gm difference of a pair of identical units against gm/ID at tt for a few unit sizes
   of both devices, drawn by ``make figures`` from the mismatch table of ``make tables`` at
   commit e02e0a3.

Resistor and capacitor mismatch
-------------------------------

The gain stage biases each gate through a resistor and couples it through a capacitor, so a
difference between the two sides' RP, or between their CP, turns the gate line's supply
ripple into differential gate ripple. The passive table gives the 1σ relative difference
between two equal rppd, rhigh or cap_cmim devices, measured in the same way as the MOS
pairs, and ``build/tables/passive.npz`` holds it.

The kit draws the mismatch of every instance on its own in the sections
``res_typ_mismatch`` and ``cap_typ_mismatch``. The r3_cmc resistors run with ``sw_mman=1``
and take three unit Gaussian draws (nsmm_rsh, nsmm_w and nsmm_l), and cap_cmim scales its
whole capacitance by one draw of ``cap_carea_mm``.

.. list-table:: Mismatch terms of one device in the kit's model cards
   :header-rows: 1

   * - Model
     - Term
     - 1σ
   * - rppd
     - sheet resistance
     - 1.5 % µm / √(W L)
   * - rhigh
     - sheet resistance
     - 5 % µm / √(W L)
   * - rppd, rhigh
     - width
     - 0.01 µm^1.5 / √L
   * - rppd, rhigh
     - length
     - 0.01 µm^1.5 / √W
   * - cap_cmim
     - capacitance
     - 1 % µm / √(W L)

W and L of a resistor are those that the subcircuit hands to r3_cmc (the drawn width plus
6 nm for rppd, less 40 nm for rhigh), and the width term is relative to the model's own
effective width. The end contacts do not vary, so they dilute the mismatch of a short bar,
by 21 % for an rppd of 4 × 1 µm. Note that the kit centres the nsmm draws on 1 rather than
0, so every resistor of a mismatch run reads about one local σ above its typical value (an
rppd of 2 × 15 µm averages 1977.2 Ω against 1973.4 Ω at ``res_typ``). The pair difference
does not depend on it.

Each deck holds 1000 pairs of one size at 27 °C, every device behind its own ammeter from
one source. A resistor is read at an operating point with 0.1 V across it, and a capacitor
from the imaginary part of its current in an AC run at 1 MHz. The table keeps the sample σ
over the pairs of (a − b) / ((a + b) / 2), which is known within about 2.2 % (1/√(2 × 999))
at 1σ. Seeds are fixed as in the MOS table.

.. list-table:: Sizes of the passive table
   :header-rows: 1

   * - Model
     - Width (µm)
     - Length (µm)
   * - rppd, rhigh, single bars
     - 0.5, 1, 2 and 4
     - 1, 2, 4, 8, 15, 30 and 60
   * - rppd, chains of 1, 2, 4 and 8 bars
     - 0.5
     - 3.85
   * - rhigh, chains of 1, 2, 4 and 8 bars
     - 0.5
     - 15
   * - cap_cmim
     - 5, 7, 10, 14, 20 and 30
     - 5, 7, 10, 14, 20 and 30

The 99 decks took 30.8 s with 2 jobs on the shared 8-core machine in the ``make tables``
run of commit 25278e6, which made the figures of this section.

``passive.resistor(size)`` and ``passive.capacitor(size)`` take a size as the design point
writes it, for example ``{"w": 0.5, "l": 15.0, "segments": 6, "model": "rhigh"}`` or
``{"w": 13.0, "l": 13.0}``. A resistor without a model is an rppd, as in the schematic.
The look-up interpolates σ √(W L) of the measured table bilinearly in log W and log L, and
a chain of N equal bars takes the single bar's σ over √N, for N from 1 to 8. It refuses an
unknown model, a size outside the table, a chain outside 1 to 8 bars, a key it does not
read, and a table that is missing, garbled or built from other kit files.
``python3 -m densetap.passive sigma rhigh 0.5 15 --segments 6`` prints one figure.

The chains follow 1/√N within the statistics, with a slope of σ against N in log scale of
−0.527 for rppd and −0.531 for rhigh. At every one of its 92 sizes the table reads 0.958
to 1.053 times the hand formula of the model cards (the three terms in quadrature, diluted
by the contacts, times √2 for the pair), and tests/test_passive.py holds every size within
4.5 standard errors of it. The look-up still reads the measured table, not the formula.
Between grid points a direct run of rppd 0.5 × 7.7 µm read 1.443 % against 1.462 % from the
table.

.. list-table:: 1σ pair difference of a few sizes
   :header-rows: 1

   * - Device (W × L, µm)
     - Table
     - Hand formula
   * - rhigh 0.5 × 15 in 6 bars (RN, RP)
     - 1.186 %
     - 1.149 %
   * - rppd 0.5 × 3.85
     - 1.996 %
     - 1.992 %
   * - rppd 0.5 × 7.7
     - 1.462 %
     - 1.436 %
   * - rppd 1 × 7.7
     - 0.903 %
     - 0.900 %
   * - rppd 2 × 15.4
     - 0.433 %
     - 0.419 %
   * - rppd 4 × 30
     - 0.199 %
     - 0.203 %
   * - cap_cmim 11 × 11 (CN)
     - 0.1285 %
     - 0.1286 %
   * - cap_cmim 13 × 13 (CP)
     - 0.1098 %
     - 0.1088 %

The rhigh bar of 0.5 × 15 µm reads 2.906 % in the table, 3.3 % above the formula's
2.814 %. Six more runs of 1000 pairs with other seeds averaged 2.815 % (a run that is not
committed), so the difference is the sampling error of the table's own seed.

Delay model
-----------

``python3 -m densetap.model`` predicts the group delay of the delay bench (two taps in
cascade from a 9 Ω source, the second loading the first, with the follower wells and the
gain stage stand-in on every output) by nodal analysis from 1.7 to 2.2 GHz. Its parts are
taken as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
   * - C1, R, C and the rhigh chain Rb
     - one kit deck at each corner, with the corner's res and cap libraries and
       temperature, which drives each element from either end and keeps its series
       admittance and the capacitance at each end at 1.95 GHz (Rb as the admittance into
       its input, because the long chain is a distributed line there)
   * - Operating point
     - the same deck's operating point of the tap: the follower current, its gate and
       source voltages and the follower bias line
   * - Follower MF
     - the PMOS table at the follower's current density, VSD and L: gm, gds, cgs and cgb
       together (bulk on source), cgd whole to vss, and the drain junction (cdd − cgd)
       from the output to vss
   * - Current source MS
     - the PMOS table at its VSG and VSD: cdd and gds on the output
   * - Follower wells
     - the layout's ddnwpsub diodes (build/gds/tap.wells.spice) driven at the follower's
       source voltage in the same kit deck
   * - Wiring
     - the extracted netlist of the last sign-off run, each device of the delay cell placed
       at the subnode where its terminals land, the wire resistors of the signal nets kept
       and their capacitance to every other net taken to ground; without a netlist, a
       per-node estimate; none for the schematic comparison
   * - Gain stage
     - on each follower output CN and CP, each into its gate node, which carries its rail
       resistor and the units' gate admittance; the kit's elements at 1.95 GHz and a copy of
       one unit of each slice that follows the terminals of a gain stage driven in antiphase
       (Hand calculation of the delay cell, section Gain stage load)

The follower's input capacitance is therefore cgd whole plus cgs reduced by the follower's
own gain, which the nodal solution gives without a separate Miller factor. Without wiring
the model takes the schematic flavour of the tables, and with wiring it takes the layout
flavour.

``make study`` prints the model beside the delay bench on the schematic netlist
(``make schematic-delay``) and on the extracted netlist of the last sign-off run at every
corner. The figures below come from ``python3 -m densetap.cli study --require --jobs 3`` (the
command of ``make study``) at commit f8f9b50 after ``signoff run signoff/tap.toml -j 3`` at
commit 0e601f3, with the gain stage on every follower output in the delay bench (Hand
calculation of the delay cell, section Gain stage load).

.. list-table:: Model against the extracted netlist (ps)
   :header-rows: 1

   * - Corner
     - Least, model
     - Least, extracted
     - Largest, model
     - Largest, extracted
   * - tt
     - 72.07
     - 71.06 (+1.4 %)
     - 82.04
     - 80.38 (+2.1 %)
   * - ss_hot
     - 75.99
     - 75.24 (+1.0 %)
     - 88.53
     - 86.56 (+2.3 %)
   * - ss_cold
     - 74.33
     - 74.19 (+0.2 %)
     - 86.91
     - 85.11 (+2.1 %)
   * - ff_cold
     - 67.29
     - 66.13 (+1.8 %)
     - 75.00
     - 73.57 (+1.9 %)
   * - ff_hot
     - 68.10
     - 66.88 (+1.8 %)
     - 75.58
     - 74.16 (+1.9 %)
   * - sf
     - 72.14
     - 71.15 (+1.4 %)
     - 82.10
     - 80.57 (+1.9 %)
   * - fs
     - 71.97
     - 70.93 (+1.5 %)
     - 81.97
     - 80.14 (+2.3 %)

The model reads +0.2 to +2.3 % off the extracted cell. The missing term is the drawn
junction of the follower fingers. The table's device takes the kit's pre-layout diffusion
(0.34 µm for each µm of width) where the drawn fingers have 0.19 µm, so the drain junction
on the follower output is overestimated. The spread reads 12.9 % against 12.3 % at tt.
``make study`` fails when the least or largest delay at tt, ss_hot or ff_cold lies more
than 5 % from the extracted figure.

Against the schematic netlist the model reads 1.6 to 3.9 % low on the least delay and within
0.4 % on the largest, and its spread reads 12.2 to 17.4 % against 10.0 to 13.9 %. The
schematic's follower is one device of eight 8 µm fingers, whose gate capacitance per µm is
below that of the table's single 10 µm finger, so the model loads the lattice output too
heavily there. tests/test_model.py holds the least and largest delay at tt within 5 % of
an ngspice AC run of the schematic netlist.

The rhigh chain, the lattice resistor's own capacitance and the wiring resistance of the
follower gate all come into the model. On the extracted netlist at tt the wire resistors
of the ``o`` nets alone add about 4 ps and those of the ``a`` nets about 2 ps (found by
shorting each net's wire resistors in a copy of the extracted bench, a run that is not
committed).

.. figure:: model_delay.png
   :alt: Model against extracted group delay at tt, ss_hot and ff_cold

   Group delay of the model with the extracted wiring (dashed) against the extracted delay
   bench (solid) at tt, ss_hot and ff_cold, drawn by ``make figures`` at commit f72e9c7
   from the sign-off run of commit 0e601f3.
