Design review
=============

densetap-sizer builds one tap of an analog FIR self-interference canceller for a
1.7 to 2.2 GHz full-duplex receiver on IHP SG13G2, after the RF canceller of the Zhang
dissertation (section 4.4.1) and ISSCC 2017 paper 18.1. This release contains the delay
cell of the tap, which is made of the C1 attenuator, the RC-CR all-pass lattice, the PMOS
source-follower buffer and the constant-gm bias. The 7-bit inverter-based Gm stage (sign
and 6-bit magnitude) is designed at schematic level and simulated, but not laid out, so
the signed-off cell is still the delay cell.

The plan was reviewed once before design work by reviewers who had no part in it. Each
finding was worked as a concrete failing case, and the plan was fixed before design
started. No limit of the specification was eased. The cgg figure of R5 and the kit's
mismatch figures behind R1 were checked with a short ngspice run and a read of the kit's
mismatch library. The other numbers come from hand calculations and small nodal models.

A second review of the plan added cases S1 to S3. They were found by reading the plan. The
ripple bench of the whole tap's schematic now implements S1 and S3, and the codes bench
checks S2.

Findings
--------

The status column gives the state in this release. You can find the pending rows named
there in ``signoff/pending``, which CI prints at the end of every run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status in this release
   * - R1
     - Ripple at code +1 under Monte Carlo at tt. Only one unit per side is on, and the lv
       PMOS mismatch (2.2 mV·µm) gives about 11 % gm difference between two
       2.5 µm × 0.13 µm units. With 0.73 to 0.8 of the vdd ripple across each PMOS gate
       and source, rejection is about 18 dB at 1σ, and all 20 samples pass with a chance
       near 1e-13. Larger units cannot fix it (about 36 µm² of gate per unit).
     - Blocks ripple_rejection
     - The PMOS gates are held to vdd up to 100 MHz by a stiff vdd-referenced bias line,
       and the signal reaches them through a high-pass with its corner between 0.5 and
       1 GHz. The ripple fraction across a PMOS gate and source must stay below 0.09 at
       100 MHz. Rejection is budgeted code by code from the kit's mismatch, code +1 first.
     - Ripple bench in 20-sample Monte Carlo at codes +1 to +63, and the fixed 3σ figure at
       every corner (S3).
     - The revised gain stage (tail-fed slices, gate drive of 0.72 to 0.76, see GR1 to GR5)
       reads 22.6 to 26.1 dB at 3σ at code +1 on the schematic with the re-centred delay
       cell (22.0 to 25.4 dB before it), limited by the PMOS tail's
       output admittance at 100 MHz. ``tests/test_ripple_sigma.py`` checks the figure against
       a run with a 3σ threshold shift on the b0 units (ratios 1.10 and 1.09). The row stays on
       tap:spec:ripple_rejection.
   * - R2
     - Delay bench at code +63 and tt. The follower drives 0.35 to 0.65 pF (the Gm array
       through its coupling capacitors, the next tap's C1 and lattice, the switches, the
       wells and the routing), which puts the pole of a 4 mS follower at 1 to 1.75 GHz.
       The delay is 78 to 110 ps with a 17 to 35 % spread, and the gain to the Gm gates
       falls from 0.36 to between 0.11 and 0.20. A 12 mS follower would fix it at about
       2.1 mW.
     - Blocks group_delay_max and delay_spread, then power
     - The follower pole τb = CL/gm is budgeted as one delay term of 25 to 40 ps. CL is
       kept near 0.15 pF by a higher lattice impedance, small moderate-inversion Gm units
       and short wiring. A separate follower for the array is allowed.
     - Delay bench (``benches/delay.sp``) with two taps in cascade and a stand-in
       capacitor for the Gm array on every follower output, at all seven corners on the
       extracted netlist.
     - Fixed. The delay bench runs in ``signoff run signoff/tap.toml``, and its figures
       are in the signoff report of the CI run.
   * - R3
     - The plan's own lattice rule with an ideal buffer. No τ and k give both at least
       60 ps at ff (τ × 0.80) and at most 15 % spread at ss (τ × 1.22). The best pair
       spreads 17.4 %, and the plan's example gives 46 to 49 ps at ff.
     - Blocks group_delay_min and delay_spread
     - The cell delay is built from three first-order terms that track R·C. These are the
       lattice zero, the C1 pole and the follower pole. The constant-gm bias makes gm
       follow 1/R.
     - ``tests/test_delay.py`` compares the three-term model with an ngspice AC run of
       ideal elements and an ideal follower pole, within 0.5 ps. Delay bench at all
       corners.
     - Fixed. The unit test runs in CI, and the delay bench runs at all seven corners.
   * - R4
     - Power at ff_hot and 1.2 V. The constant-gm currents rise about 1.31 times from tt,
       so 1.08 mW at tt becomes 1.42 mW, a margin of 5 % instead of 28 %.
     - Blocks power once the buffer grows
     - The total current at tt must stay below about 0.95 mA, and the budget was redone
       to that limit.
     - Power bench at every corner at 1.2 V.
     - Not run yet as a row. The delay cell draws 0.465 mA at tt on the extracted
       netlist (``startup.idd_ua``), and the budget in ``doc/hand_calculation.rst`` leaves
       0.390 mA at tt for the gain stage (see D5). The power bench comes with the gain
       stage, and tap:spec:power stays pending.
   * - R5
     - gm/ID tables built from the operating-point cgg. A 10 µm × 0.13 µm NMOS at VGS
       0.5 V shows 3.0 fF there against 15.3 fF from its AC gate current, so every load
       and fT would be 4 to 11 times optimistic.
     - Blocks sign-off (delay rows miss after extraction)
     - The sweep takes capacitances from AC gate currents.
     - Unit test comparing the table's Cgg at one point with an AC run, within 10 %, and
       table points against a direct ngspice run within 2 %.
     - tests/test_tables.py: 15.26 fF from the table's AC figure against 15.3 fF, and
       2.99 fF at the operating point. The model of doc/device_tables.rst uses the AC
       figures and reads the extracted delay within 1 to 3 % at every corner.
   * - R6
     - The planted PMOS fault sits in the 32-unit slice. At quarter width it changes only
       codes +32 and ±63, which still read 32 to 38 dB at the nominal corners, and the
       worst code (+1) does not use that slice.
     - Blocks sign-off (a required fault is not caught)
     - The fault narrows the PMOS of the b0 unit on one side, to a width that a hand
       calculation shows takes code +1 below 30 dB at the nominal corners.
     - ``[[fault]] pmos_narrowed`` failing spec:ripple_rejection, with the hand
       calculation beside it in the test.
     - The patch halves the p side's b0 PMOS (0.3 µm against the 0.53 µm that the hand
       calculation allows). ``tests/test_gain_faults.py`` reads 16.1 dB at code +1 and
       tt on the patched schematic (17.6 dB by hand) against 176 dB on the clean one.
       The ``[[fault]]`` waits for the layout, and it can only be caught once
       ripple_rejection passes (unbuilt:fault:pmos_narrowed).
   * - R7
     - Delay bench with no gain code set. Switching unit gates to the rails changes the
       follower load with the code, and the cell delay moves by up to 26 ps between codes
       0 and +63.
     - Blocks sign-off (delay rows judged at an undefined case)
     - Units are turned off through their bias lines and keep their gates on the same
       coupling network. The delay bench runs both taps at codes 0, +63 and −63 and
       reports the worst.
     - Delay bench at every corner. Its post-processing (``densetap/measure.py``,
       ``tests/test_measure.py``) already reports the worst over several cases.
     - Run on the whole tap's schematic at codes 0, +63 and −63 (``make gain``), where
       the delay moves by less than 0.1 ps with the code. Not yet in the signed-off cell.
   * - R8
     - Sign set mapping. The split-gate inverter inverts, so the straight switch set gives
       a negative transconductance at 100 MHz. With sign 0 closing the straight set, every
       nonzero code counts as wrong and the planted swap passes.
     - Blocks gain_sign
     - The two sets are named by the polarity they give. Sign 0 closes the non-inverting
       set, which crosses the wires.
     - Codes bench, a unit test of the chain sign at 100 MHz against a hand calculation,
       and ``[[fault]] sign_switch_swapped`` failing spec:gain_sign.
     - Codes bench on the whole tap's schematic: no wrong sign at any of the seven
       corners. The unit test of the chain sign passes, and ``tests/test_gain_faults.py``
       shows the swapped sets inverting every code on the schematic. The ``[[fault]]``
       waits for the gain stage's layout (unbuilt:fault:sign_switch_swapped).
   * - R9
     - Large input at ss_cold. The follower charges its load only with its bias current
       (about 160 µA), so it slews above about 32 mV of output at 2 GHz. IIP3 lands near
       +3 dBm, and the dissertation's full-system swing of 2.5 V peak clips.
     - Degrades iip3 (stretch)
     - The design input level is stated as tones up to −10 dBm each, referred to 50 Ω
       differential. The full-system swing would need a smaller C1 at a cost in gain.
     - Linearity bench at every corner (stretch row iip3).
     - Input level stated. Not run yet, because the linearity bench is not built.
   * - R10
     - Follower headroom at ss_cold and 1.08 V. The current source has about 0.18 V, which
       leaves about 80 mV of upward swing.
     - Degrades iip3, risks every row at ss_cold
     - The lattice input is biased to vss through Rb, so the PMOS follower gate sits at
       0 V and its source near abs(VGS). At least 0.15 V must stay across the follower
       current source.
     - The start-up bench (``benches/startup.sp``) prints each follower current source's
       drain-source voltage minus its saturation voltage (``startup.margin_p_v``,
       ``startup.margin_n_v``), and ``signoff/tap.toml`` bounds each at 0.15 V as a
       ``[[goal]]`` at every corner on the extracted netlist. ``make corners`` prints
       the bare voltage across the source and the same margin on the schematic.
     - Fixed. The margin is 0.23 V at ss_hot, the worst corner, and the voltage across
       the source is 0.51 V at ss_cold.
   * - S1
     - Off units keep the signal on their gates, so their gate-drain capacitance (about
       1.5 fF per 2.5 µm NMOS) still drives the output. At code +1 the 62 off units pass
       about 1.1 mS at 1.95 GHz against about 0.1 mS for the selected unit. The ripple
       figure then reads about 21 dB high, a true 15 dB reads 36 dB and passes, and the
       narrowed-PMOS fault cannot be caught.
     - Blocks ripple_rejection (a miss passes)
     - The ripple bench must take abs(Y(c) − Y(0)) at 1.95 GHz, with the same sign bit
       for both codes, as the in-band transconductance. The narrowed-PMOS fault must be
       sized with the same definition.
     - Ripple bench and ``[[fault]] pmos_narrowed``.
     - The ripple bench takes abs(Y(c) − Y(0)) (``densetap/gain_measure.py``). The fault
       waits for the layout. Carried by tap:spec:ripple_rejection.
   * - S2
     - At code 0 all 63 units per side are off but their gates carry the signal, which
       leaks about 1.2 mS at 1.95 GHz (about 12 LSB) against 6 mS full scale. Code 0 sits
       only 14 dB below full scale, code +1 gives about −44 dB instead of −66 dB, and
       below about code 12 the output is mostly leakage near 90° from the wanted phase.
       The code rows miss it, because the sign is taken at 100 MHz where the leakage is
       20 times smaller, and the monotonic count projects onto Y(+63) and skips the step
       between the zero codes.
     - Blocks gain_monotonic (low codes do not control the tap)
     - The array must be neutralised by cross-coupled always-off devices from each signal
       side to the opposite output. The codes bench must also check that abs(Y(+0)) and
       abs(Y(−0)) at 1.95 GHz stay below one LSB.
     - Codes bench.
     - Every unit stays biased and an off slice is steered to the dump node, whose two sides
       meet in one node, so the off slices' signal cancels there and reaches the outputs only
       as common mode. The codes bench reads ``zero_leak_lsb`` below 1e-8 LSB at every corner on
       the schematic, and a goal of the whole tap bounds it at 1 LSB. The row stays on
       tap:spec:gain_monotonic until the layout.
   * - S3
     - Monte Carlo runs only at tt. Take a tap whose worst sample reads 31 dB there. At
       ss_hot R·C rises 21 %, the high-pass corner falls and the ripple fraction at
       100 MHz rises 1.7 dB (first order) or 3.3 dB (second order), so rejection drops to
       about 29 or 28 dB. The symmetric ss_hot run still reads far above 30 dB.
     - Blocks ripple_rejection at the slow corners
     - At every corner the ripple bench must also compute rejection from the ripple
       current of each side times a fixed 3σ unit mismatch, and report the lower of the
       two figures as psrr_min_db.
     - Ripple bench at every corner.
     - The ripple bench reports the lower of the nominal and the 3σ figure. The 3σ figure now
       takes each device type's unit ripple current with its own mismatch (0.232 NMOS, 0.107
       PMOS) and adds the types in quadrature (``doc/hand_calculation.rst``). Carried by
       tap:spec:ripple_rejection.
   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status in this release
   * - D1
     - Extraction with wire resistance. With ``parasitics = "rc"`` the tt delay moved
       from 74.4–80.8 ps to 77.3–84.9 ps and the ss_hot spread from 12.6 % to 13.8 %,
       and the halved lattice capacitor read 63.3 ps at ff_cold, so the fault escaped.
     - Blocks sign-off, because a required fault escapes
     - The tap is extracted with R and C. The cell was re-centred (R 3.3 µm, C1 4.5 µm,
       follower 80 µm in 10 fingers, MS 32 µm, supply tracks three rows wide) so that
       every delay row keeps 5 % of margin at every corner and the fault is caught by at
       least 1 ps. The steps are recorded in ``doc/hand_calculation.rst``.
     - ``signoff run`` with ``parasitics = "rc"``, the delay bench at all seven corners
       and the fault allpass_cap_halved.
     - Fixed. Least delay 65.3 ps (ff_cold), largest 86.4 ps and spread 13.0 %
       (ss_hot). The halved capacitor reads 57.3 ps at ff_cold.
   * - D2
     - Floorplan. The halves stood end to end in a 224 µm strip, the cross-coupled
       lattice capacitors reached across the cell, wiring added 205 fF against a 14 fF
       lattice capacitor, a_p and a_n differed by 0.8 fF to vss and a_n coupled 4.8 fF
       into ``vbp``.
     - Degrades delay, symmetry and rejection
     - The halves are mirror images about the centre line with the lattice between them,
       each follower beside its source, and ``vbp`` fed from its decoupling on the centre
       line. vss runs between the bias lines and the signal tracks, every signal track
       mirrors its partner, and the crossing ``a`` tracks lie between two vss shields.
     - ``make symmetry`` in CI on the extracted netlist (2 % per pair and row, 1 fF into
       a bias net), with tests in ``tests/test_symmetry.py``, and the router's tests in
       ``tests/test_layout.py``.
     - Fixed. Every pair matches to 0.01 fF (a: 10.54 fF each side), and the largest
       coupling into a bias net is 0.95 fF (``nx`` into ``vbp``).
   * - D3
     - Supply ripple at the follower outputs. An AC source on vdd reached nx_p at
       −17.0 dB (tt) and −16.2 dB (ss_hot) on the extracted netlist, because the
       reference current moved about 72 %/V with vdd and vbp followed vdd by only 0.76.
       The gain stage's NMOS gates take the ripple in full, and at code +1 the NMOS
       mismatch (about 19 % at 1σ) leaves about 29.5 dB at tt.
     - Blocks ripple_rejection once the gain stage is attached
     - A self-biased cascode NMOS mirror in the reference (6.7 %/V at tt), a separate
       follower bias line from a diode at the source's current density, decoupling of
       vbp to vdd (16.5 pF of PMOS gate) and of the cascode line to vss, and vss run as
       a shield between the lattice tracks and the bias tracks. The hand calculation
       allows −27 dB for 30 dB at 3σ, so the goal of −35 dB applies.
     - Supply bench (``benches/supply.sp``) at every corner on the extracted netlist,
       bounded by a ``[[goal]]`` at −35 dB on each side. ``tests/test_benches.py``
       compares the figure at 10 kHz with the hand calculation of the ripple path.
     - Fixed. −36.1 dB at ss_hot and 100 MHz, the worst corner, and −38.3 dB at tt.
   * - D4
     - Follower well junction. Each follower's n-well is tied to ``nx`` and adds about
       16 fF to the substrate, which neither the PMOS model nor the kit's Magic extraction
       holds. Added to the extracted netlist it took the halved-capacitor fault to
       62.5 ps at ff_cold and the ss_hot spread to 14.2 %.
     - Blocks sign-off (a required fault escapes) and thins delay_spread
     - The layout generator writes every well that carries a signal as the kit's
       ``ddnwpsub`` diode with the drawn area and perimeter, and every bench includes it.
       The row extraction:well_junctions in signoff/pending, with a reason that starts
       with 'tool:', records what signoff's extraction leaves out.
     - Delay, supply and start-up benches at every corner. ``tests/test_wells.py``
       compares the diode's capacitance at 0.5 V with the model's coefficients by hand,
       and the written sizes with the drawn wells.
     - Fixed in the benches (20.6 fF each at 0.5 V). The extraction's gap stays open as
       a 'tool:' row.
   * - D5
     - Power at ff_hot with the gain stage. The delay cell drew 0.571 mA at tt and
       0.765 mA at ff_hot and 1.2 V. With the gain stage at its planned 0.36 mA the tap
       took 1.51 mW at ff_hot.
     - Blocks power
     - The delay cell is held to 0.55 mA at tt. It draws 0.465 mA, which rises 1.378
       times to ff_hot at 1.2 V. With 5 % margin on 1.5 mW the gain stage may draw
       0.390 mA at tt, which is handed to the gain stage as its budget.
     - ``[[goal]]`` on spec.cell_current (start-up bench at tt, at most 550 µA) and the
       power budget in ``doc/hand_calculation.rst``. The power row itself waits for the
       power bench.
     - Fixed for the delay cell. The gain stage's share is open with tap:spec:power.
   * - D6
     - Follower current source at ss_hot. MS copied the large overdrive of a
       0.5 µm × 0.5 µm diode, so it sat 85 mV from saturation (0.521 V against
       0.436 V), and the headroom goal bounded only the voltage across it.
     - Degrades ripple rejection and swing at ss_hot
     - MS and the diode MP3 run at a current density with VDSAT 0.30 V at tt and 0.33 V
       at ss_hot, and the bound is on the drain-source voltage minus VDSAT, read from the
       model's operating point.
     - Start-up bench (``startup.margin_p_v``, ``startup.margin_n_v``) at every corner,
       bounded at 0.15 V. ``tests/test_margin.py`` compares VDSAT with the knee of a DC
       sweep of MS.
     - Fixed. 0.24 V of margin at ss_hot, 0.43 V at tt.
   * - D7
     - The symmetry figure read 1.20 fF from each ``nx`` into ``vbp``, above the 1 fF
       bound, with the source MS at 40 µm. The coupling grows with the width of MS.
     - Degrades rejection through the follower bias line
     - MS is 32 µm in 8 fingers and MP3 3.7 µm, so the follower current is 17.3
       times the reference current and the source keeps 0.24 V of margin at ss_hot.
     - ``make symmetry`` in CI.
     - Fixed. 0.95 fF.
   * - D8
     - With R and C extraction the ripple at ss_hot rose to −34.3 dB against the goal of
       −35 dB. The supply tracks' resistance cost 0.7 dB, and the stubs of MS, placed
       between the lattice and the attenuator, crossed the ``a`` track with 0.25 fF from
       each of ``vbp`` and vdd (0.8 dB).
     - Fails the supply ripple goals
     - The supplies run three rows wide in the channel, and MS stands outermost with the
       attenuator between the lattice and the follower, so that no stub of MS crosses a
       lattice track.
     - Supply bench at every corner on the extracted netlist, bounded by the ``[[goal]]``
       rows at −35 dB.
     - Fixed. −36.1 dB at ss_hot.
   * - D9
     - In the mirrored channel the crossing ``a`` tracks take two rows. The upper side's
       stubs were one row longer, and ``a_p`` read 0.21 fF (2.5 %) more to vss than
       ``a_n``.
     - Fails the symmetry bound of 2 %
     - The lower side's stubs rise on to the upper side's row, past their own track, and
       vss shields lie on both outer faces of the pair.
     - ``make symmetry`` in CI and ``tests/test_layout.py``.
     - Fixed. 8.37 fF to vss on both sides.
   * - D10
     - The plan draws Rb in rppd. The rppd chain took 26 µm of width on each side, set
       the height of the signal row and ran the ``o`` track over it, and with the mirrored
       floorplan it no longer fitted the layout's area bound of 8000 µm².
     - Degrades delay and area
     - Rb is drawn in rhigh, 4 segments of 0.5 µm × 13 µm (155 kΩ). The input high-pass
       corner is 7.9 MHz at tt, below the plan's 20 MHz.
     - Area test in ``tests/test_layout.py`` and the delay bench at every corner, which
       holds the corner through the rhigh temperature coefficient.
     - Changed from the plan. The tap is 7894 µm².

Findings on the gain stage's schematic
--------------------------------------

The gain stage exists at schematic level in this release (``xschem/whole/tap.sch``) and
is simulated with ``make gain``, which runs ``signoff sim signoff/tap_whole.toml`` on its
schematic netlist. These cases were found while the first gain stage was designed. The
revised plan that answers them was reviewed (GR1 to GR5 below), and the status column gives
the state of the revised stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status in this release
   * - G1
     - Per-slice gate networks. Turning a slice off through its own gate bias lines needs
       a coupling capacitor and a bias resistor per slice and side. With the NMOS
       coupling corner near 15 MHz and about 2 fF of gate per unit, the one-unit slice
       needs about 5 MΩ, which cannot be drawn in rhigh.
     - Blocks the layout of the plan's gain stage
     - All units of a side share one NMOS gate network and one PMOS gate network, and
       each slice is turned off through the gate lines of its own cascodes (NMOS to vss,
       PMOS to vdd). The gates stay on the same network at every code. This departs from
       the plan and waits for review.
     - Delay bench of the whole tap at codes 0, +63 and −63 (``make gain``).
     - Superseded by the revised plan (rule 6), whose review found GR5: every unit stays
       biased and an off slice is steered to the dump node. The delay of the whole tap's
       schematic moves by at most 0.16 ps between codes 0, +63 and −63 at every corner.
   * - G2
     - NMOS cascode gates driven to vdd. The cascode then works as a triode switch whose
       source follows vdd, the unit's drain voltage moves 0.28 V/V, and the unit
       current moves 33 %/V. At code +1 the ripple current of a side read 0.8 µS from
       10 kHz, more than the signal.
     - Blocks ripple_rejection
     - The NMOS cascode line swings between vss and ``vbnc``, a vss-referenced level
       from a diode fed by the reference, so the unit current follows the reference
       alone and tracks the PMOS unit current, which follows the same reference.
     - Ripple bench (``make gain``).
     - Fixed at schematic level. The ripple current of a side at code +1 read
       0.004 µS at 10 kHz. The cascode lines of G7 move with the reference through
       their offset drop, and it now reads 0.20 µS.
   * - G3
     - PMOS ladder nodes tied to vdd. The first coupling capacitor then couples vdd into
       the follower output, and the ripple at ``nx`` rose from −36.8 dB to −28.4 dB.
     - Blocks ripple_rejection through the NMOS path
     - The first ladder node is tied to vss, the middle nodes to vdd and the gates to
       ``vbpg``. The ripple fraction across the PMOS gates is then set by the stages
       after the first.
     - Ripple bench; ``tests/test_gain_stage.py`` compares the ladder's ripple fraction
       at 100 MHz with an ideal-element calculation.
     - Fixed at schematic level. −36.8 dB at ``nx`` at tt, and −40.6 dB once the
       switches sit behind CS (G8).
   * - G4
     - Supply ripple through the bias lines between 1 and 30 MHz at code +1. The NMOS
       and PMOS unit currents both follow the reference, and the reference moves
       6.7 %/V, so at low frequency the two changes cancel in each output. Above about
       1 MHz the decoupling of ``vbpg`` to vdd and of ``vbn`` to vss filter the two
       changes differently, and the reference's ripple reaches each output as up to
       0.41 µS per unit, against an in-band transconductance of 0.76 µS at code +1.
     - Blocks ripple_rejection
     - None yet. The two unit bias lines must follow the reference with the same time
       constant, or the reference current must stop moving with vdd in that band.
     - Ripple bench in ``make gain``.
     - Fixed by the revision. The slices are tail-fed, the gain stage has its own reference
       (0.26 to 0.64 %/V), the array's current moves at most 2.72 %/V, and the two tail lines
       follow the reference with time constants of 205 and 213 ns at tt. The NMOS term of the
       3σ figure is now 28 to 32 nA/V. The row is still missed through the PMOS tail (R1).
   * - G5
     - Delay with the real array. The array loads each follower partly through
       resistors of the PMOS ladder, which lowers the follower's output time constant.
       On the schematic the least delay falls from 60.4 ps with the 47 fF stand-in to
       52.5 ps at tt and 47.1 ps at ff_cold.
     - Blocks group_delay_min once the gain stage is in the signed-off cell
     - The delay cell is re-centred on the revised array, whose input the delay bench now
       carries as 110 fF in series with 36 Ω (fitted to the whole tap's schematic within
       0.86 ps at tt, ss_hot and ff_cold).
     - Delay bench of the whole tap (``make gain``), the signed-off delay bench, and
       ``tests/test_array_load.py``.
     - Fixed on the extracted cell, with the gain stage itself in the benches and the rails
       RN and RP of about 1 kohm: 66.1 to 86.6 ps and a spread of at most 14.0 %, each with
       5 % of margin, and the halved-capacitor fault is caught by 2.52 ps (``signoff run`` at
       commit 0e601f3). The whole tap's schematic, which holds no wiring, reads 57.0 ps at
       ff_cold.
   * - G6
     - PMOS coupling corner. Four ladder sections of 97 fF and 2.9 kΩ (562 MHz each)
       load one another and the gates, so the ladder is 3 dB below its high-frequency
       value at 1.92 GHz and not between 0.5 and 1 GHz as the plan asks.
     - Degrades gain, and departs from the plan
     - None yet. A corner inside the plan's range with the ripple fraction of G3 needs
       a different ladder, which waits for G4.
     - ``tests/test_gain_stage.py`` (ripple fraction); the corner is computed in
       ``doc/hand_calculation.rst``.
     - Closed by the revision: the ladder is gone, and CP passes a_p = 0.72 at 1.95 GHz with
       its bias corner at 1.7 MHz (``tests/test_gain_stage.py``).
   * - G7
     - NMOS cascode line from a plain diode (0.5 µm × 3 µm). At ss_cold the NMOS slice
       lines fell to 0.10 V and the NMOS units left saturation.
     - Degrades gain and mirror accuracy at ss_cold
     - Each cascode line is a diode at the cascodes' current density plus an rhigh
       offset (0.35 V and 0.28 V at tt), so the slice lines stay near 0.3 V and
       vdd − 0.25 V at every corner.
     - Operating point at every corner on the whole tap's schematic.
     - Fixed at schematic level (0.29 to 0.32 V).
   * - G8
     - Sign switches at ss_cold. ``nx`` sits at 0.56 V, so with 1.08 V on the gates at
       −40 °C the NMOS of each transmission gate has 0.52 V of gate-source voltage, below
       its threshold, and the PMOS 0.56 V, barely above. The closed set's resistance and
       the array's load put a pole near 100 MHz. At +63 the phase at 100 MHz is −52°, so
       the sign cannot be decided, and the in-band transconductance is 4 µS against
       45 µS at tt.
     - Blocks gain_sign and gain_monotonic at ss_cold
     - Each follower output is coupled through CS (151 fF) onto a node held at vss by
       RU, and the switch sets are NMOS with the whole supply on their gates. A PMOS
       eight times wider had only brought the phase to −24° and cost 20 % of the in-band
       gain at tt.
     - Codes bench at every corner (``make gain GAIN_CORNERS=...``).
     - Closed by the revision: no switch stands in the input path. The steering gates at the
       output sit at the receiver's 0.6 V, so each of their PMOS sits in a well on its slice
       output, and the codes bench finds every sign right and every step rising at the seven
       corners.
   * - G9
     - Area. Drawn with the delay cell's blocks (a tap per device, a well per PMOS, a
       channel between every two rows), the gain stage's blocks take 1125 µm of row
       length, about 18000 µm² at the cell's width of 126 µm, and the tap would exceed
       the area row's 20000 µm².
     - Blocks area
     - None in this sizing. No layout style fits it, since the devices alone exceed the
       row; the MOS banks, the PMOS tails and the gate-line filters would have to shrink.
     - Block sizes from the layout generator's own blocks (``layout/tap_blocks.py``),
       summed by an exploration script that is not part of the project.
     - Missed by the present sizing: the transistors' channels with their source and drain
       strips and the resistors' bodies alone exceed 20000 µm² (signoff/pending,
       tap-whole:spec:area).
   * - G10
     - Documents called the ripple row met, though the bench starts at 10 kHz, and left
       the whole tap's area out.
     - Degrades
     - Pending, README and hand calculation corrected.
     - None; documents only.
     - Mended; both rows stay in signoff/pending.

Findings of the gain stage revision
-----------------------------------

The plan's gain stage was revised after the first design missed the ripple row (ripple
budget, tail-fed slices or a quiet rail, a reference within 3 %/V, polarity at the output).
One reviewer who had no part in it read the requirements and the revised plan and worked
cases by hand. The plan carries each fix, and the revised stage was built at schematic
level in this release with option A, tail-fed slices. The figures come from ``signoff sim
signoff/tap_whole.toml`` on the whole tap's schematic (``make gain`` at every corner).

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status in this release
   * - GR1
     - Headroom at ss_hot. With the receiver at 0.6 V and vdd at 1.08 V the PMOS side has
       0.48 V, and a cascoded PMOS source plus a unit needs about 0.49 V at ss_cold and
       0.62 V at ss_hot at the saturation floor, before any switch drop.
     - Blocks ripple_rejection at the slow corners
     - Size the stack at ss_hot first: single long tails, steering devices that drop tens of
       millivolts, the 3 %/V met inside the reference, every device in saturation, and the
       tails' impedance at frequency carried in the budget.
     - Bias bench at every corner (``benches/bias.sp``): tail margin, every current source's
       margin, the units' margin and the steering drop.
     - Tails hold 0.101 V (MTP0) and more at ss_hot and ss_cold, units stay in saturation
       (0.014 V at least), steering gates drop at most 0.4 mV. The bias lines' copies reach
       only 0.032 V, and saturated steering devices do not
       fit by analysis (both in the reason of tap:spec:gain_monotonic).
   * - GR2
     - Power. 0.90 mA at 1.2 V rising 1.37 times gives 1.48 mW at ff_hot, and a shunt rail or
       a faster follower takes the tap past 1.5 mW.
     - Blocks power
     - Hold the tap to 0.867 mA at tt (1.425 mW at ff_hot). Let the follower pole sit near 45
       to 50 ps and re-centre the delay cell on the real load.
     - Power bench at every corner at 1.2 V, with a goal of 1.425 mW (power_margin).
     - Met on the schematic: 0.760 mA and 0.913 mW at tt, 1.243 mW at ff_hot. Option B was
       not built (``doc/hand_calculation.rst``, options table). With the re-centred delay
       cell, whose followers carry 229 µA each, the whole tap reads 0.795 mA and 0.954 mW at
       tt and 1.299 mW at ff_hot.
   * - GR3
     - Narrowed-PMOS fault. With option A the tail's low-frequency change alone leaves
       38.5 dB, so the fault falls below 30 dB only through the 100 MHz path, if at all.
     - Degrades a required fault
     - The fault's hand calculation carries the b0 tail node's capacitance to vdd; a miss
       stays a listed miss and the design is not weakened.
     - ``tests/test_gain_faults.py`` on a patched copy of the schematic at tt, with the hand
       calculation in its docstring.
     - Caught on the schematic: 9.8 dB at code +1 against 10.2 dB by hand, from 7/9 of the b0
       tail's |gds + j omega C| = 2.26 µA/V at 100 MHz (C = 3.31 fF). It becomes a
       ``[[fault]]`` with the layout (unbuilt:fault:pmos_narrowed).
   * - GR4
     - Option A at 100 MHz. The tail's impedance there is 1/(omega C) of its node's
       capacitance to vdd. With the first units 1 fF leaves 36 dB and 2.45 fF takes the
       rejection to 30 dB, and a DC step of vdd cannot see it.
     - Blocks ripple_rejection from 2.45 fF
     - Budget the tail impedance at frequency, read the array's current in an AC run at
       100 MHz, and keep the b0 tail node below 1 fF to vdd.
     - Ripple bench (the 3σ figure uses the units' ripple currents from AC node voltages, and
       reports the array's change at 100 MHz); bias bench (``tail_c_ff``).
     - Open. The b0 PMOS tail node has 3.4 to 4.0 fF to vdd, the PMOS array moves 44 to
       62 %/V at 100 MHz, and the row reads 22.6 to 26.1 dB with the re-centred delay cell
       (tap:spec:ripple_rejection).
   * - GR5
     - Slices turned off at their tails lose about 23 fF of intrinsic gate capacitance a
       side, and the delay moves 1.4 to 2.4 ps between codes.
     - Degrades, and blocks group_delay_min at the fast corners
     - Keep every unit biased and steer an off slice's current to a dump node near the
       receiver's level.
     - Delay bench of the whole tap at codes 0, +63 and −63 at every corner, with a goal of
       1 ps on the largest move (``gd_code_move_ps``).
     - Met on the schematic: at most 0.16 ps. The dump node sits at 0.600 to 0.610 V, and
       each side reaches it through 25 ohm, the receiver's own load.

Findings on the revised gain stage's design note
------------------------------------------------

A reviewer who had no part in the design read the requirements and the gain stage section
of ``doc/hand_calculation.rst`` and worked five cases by hand, without simulating. V5 found
two errors in the note, which are mended. The others concern steps that come after this
release (layout, extraction, long Monte Carlo runs) and stay open with the fix to take.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status in this release
   * - V1
     - Extraction of the b0 PMOS tail node. The node runs from MTP0 to the two b0 units at
       the centre of the unit row, beside vdd and ``vbpt`` (which follows vdd through its
       bank). About 2 fF more to vdd takes |gds + j omega C| from 2.26 to 3.45 µA/V at
       100 MHz and the ripple figure down by about 3.7 dB.
     - Degrades ripple_rejection after extraction
     - Place each slice's tails beside its units, route the tail node short and shielded by
       vss, away from vdd and ``vbpt``, draw MTP0 with a shared drain, and feed the
       extracted capacitance to vdd into the figure.
     - Bias bench (``tail_c_ff``) and the ripple bench on the extracted netlist, once the
       gain stage is drawn.
     - Open, for the layout.
   * - V2
     - The fixed 3σ figure against Monte Carlo. At tt the fixed figure is 25.3 dB, and the
       worst of 20 samples of the sampled mismatch alone reads 24.6 dB. If that is the
       usual 2.1σ worst of 20, the true 3σ figure would be about 21.6 dB, so the samples
       may hold a term that the figure leaves out. The mismatch is also taken at tt's gm/ID
       at every corner, which understates it at ss_cold.
     - Degrades the printed ripple figure, which is already missed
     - Run about 200 samples at tt and ss_cold outside CI, switch mismatch on by device group
       to find any missing term, and take each corner's own gm/ID.
     - Ripple bench in Monte Carlo (20 samples at tt in this release); 200 samples at tt,
       ss_cold and ss_hot outside CI on commit 1d098eb, and runs by device group
       (doc/hand_calculation.rst, section Monte Carlo against the figure).
     - Partly mended after this release. The samples held a term that the figure left out: the
       units' length mismatch, which moves their drain conductance at 0.13 um, 2.6 dB at
       10 kHz at tt. The bench now lengthens each slice's first unit by 2 nm and the figure
       takes the kit's 2 nm length sigma; then it lies within 0.1 dB of three times the
       samples' rms up to 10 MHz at tt and within 0.3 dB at ss_cold. At ss_hot and 10
       kHz it still lies 1.0 dB above them (30.83 against 29.85 dB on the earlier
       banks), from a term not yet found, and 2 of 200 samples read below 30 dB there
       (28.6 dB at worst). On this release's banks 100 samples at ss_hot read 30.05 dB at
       worst, and three times their rms 30.33 dB against the figure's 32.15 dB at 10 kHz.
       The unit terms come from each corner's own shift sweeps, so each corner's gm/ID is
       its own.
   * - V3
     - Replica mismatch at ss_hot. The PMOS tail nodes follow ``vbpg`` and the half-unit
       replica MRP, so its threshold offset (3σ of about 17 mV, 21 mV with the b0 units)
       moves every tail node at once. At ss_hot the b0 PMOS unit has 0.014 V of margin and
       MTP0 0.101 V, so one direction puts the unit in triode and the other takes the tail
       to about 0.08 V.
     - Degrades the headroom of GR1 and the ripple figure at ss_hot
     - Build each replica from many units placed in the unit row, lower the PMOS unit's
       saturation voltage, budget the layout's IR drop, and run the bias bench in Monte Carlo
       at ss_hot.
     - Bias bench at every corner, nominal only in this release.
     - Open.
   * - V4
     - Slice output pole at ss_cold. The in-band transconductance at code +1 is 4.57 µS at
       ss_cold against 7.09 µS at tt, most of it from the transmission gates and the slice
       output's capacitance. Extraction adds route and well capacitance that does not scale
       with the slice, so b0 would lag b5 by several degrees, and only codes 0, +63 and −63
       were compared for the delay.
     - Degrades gain at ss_cold and the codes' phase match
     - Place each slice's gates beside its units, size them to keep the output pole well
       above 2.2 GHz at ss_cold with the extracted capacitance, and compare codes ±1, ±31,
       ±32 and ±63.
     - Codes bench at every corner (monotonic steps and signs pass at ss_cold).
     - Open, for the layout.
   * - V5
     - Planted faults. The note's hand check of the narrowed PMOS took the clean in-band
       transconductance (7.1 µS), but the 1 to 8 split keeps only 0.40 of the PMOS pair's
       differential gm, and the clean schematic misses the ripple row too, so as a sign-off
       fault it cannot count as caught yet. The reviewer also took the swapped sign fault
       for one that passes, because the codes stay monotonic.
     - Degrades a required fault
     - Take the patched run's in-band transconductance in the hand check, and list the fault
       as not caught by its row until the row is met. The sign fault needs no change:
       gain_sign counts every nonzero code whose sign differs from the sign bit.
     - ``tests/test_gain_faults.py``
     - Mended. The hand check reads 10.2 dB with 5.7 µS in band against 9.8 dB on the
       bench, unbuilt:fault:pmos_narrowed says the fault counts only once the row is met,
       and the swapped sets turn all four codes of the test to the wrong sign.

Findings on the re-centring note
-------------------------------

A reviewer who had no part in the design read the requirements and the note's sections Gain
stage load, Re-centring on the gain stage and Cell gain, and worked five cases by hand with
the note's own figures, without simulating. Each finding was then checked against the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status in this release
   * - D1
     - Out of reach for the spread. The searches are bounded by the cell current goal, the
       supply ripple goal and a cell gain floor, which are not rows of the specification, and
       the best spread still fell as MP3 was narrowed (16.8, 16.2 and 15.7 % at 3.4, 3.2 and
       3.0 um).
     - Blocks delay_spread
     - Say what bounds the claim. The cell current (550 µA at tt) and ripple (-35 dB) goals
       gate the cell in signoff/tap.toml and are kept, so narrower MP3 is not open. The
       gain floor only ranks the searches' results.
     - ``study/delay_search.py`` 1 to 3 and ``study/delay_recentre.py`` on the two best
       points (563 µA and -34.2 dB, 533 µA and -34.6 dB).
     - Closed by the second pass of the re-centring, which held both goals and moved the
       gain stage's rails RN and RP, which the searches had held fixed. The spread reads
       14.0 % at ss_hot on the extracted cell, and the row left signoff/pending.
   * - D2
     - The last step lowers every delay by about 3 ps, and the halved-capacitor fault is then
       caught. The whole tap's schematic falls to 58.6 ps at ff_cold and 59.4 ps at ff_hot,
       under 60 ps, and the catch is 0.63 ps at ff_hot. The 8.5 ps of wiring compared the
       whole tap with the extracted cell, not like for like (9.3 ps).
     - Degrades a required fault
     - Judge the step by the extracted cell's margins: at R 4.05 um they were 16.5 and 6.2 %,
       at 3.7 um 11.8 and 10.0 %, so the worst margin grew and the gain stage's wiring, which
       raises every delay, has room. State the schematic figures and the like-for-like wiring.
     - ``make signoff`` of both steps and ``signoff sim signoff/tap_whole.toml delay``.
     - Mended in the note. The schematic figures stand in the reason of
       tap:spec:gain_monotonic, and the catch must be looked at again with the gain stage's
       layout.
   * - D3
     - The load equivalent at ss_cold. Its R is 46 to 57 ohm there, outside the fitted grid,
       the fit misses 1 ps by 0.5 ps, and the test ran at tt only. With R at 51 ohm the
       reviewer's hand estimate puts the spread at ss_cold near 17.4 %.
     - Degrades
     - Run the whole tap at ss_cold against the bench. It reads 16.4 % against 17.7 % with the
       equivalent, so the equivalent errs on the safe side there. Extend the test to ss_hot
       and ff_cold, and keep ss_cold as a listed miss.
     - ``tests/test_array_load.py`` at tt, ss_hot and ff_cold, ss_cold listed.
     - Mended.
   * - D4
     - The slope analysis. A 73 ps pole and a 20 ps zero can't give the lattice's 93 to 71 ps.
       With F complex, cgs loads ``o`` through 1 - F as a capacitance and a negative
       conductance (-0.17 to -0.23 mS against 1/R = 0.98 mS), which the note left out. Two
       sentences on the model's error and ranking did not match the tables.
     - Degrades
     - Rewrite the section with the complex 1 - F and correct the two sentences.
     - The Cell gain formulas over the band at tt (lattice 89.5 to 76.0 ps, cell 72.1 to
       60.9 ps against the bench's 73.9 to 62.7 ps).
     - Mended.
   * - D5
     - The cell gain test allowed 10 %. The hand figure and the bench agree within 0.8 %, and
       a hand figure without the next tap's input reads 7.4 % high and would still pass. The
       phase was not compared.
     - Degrades
     - Hold the magnitude within 3 % and the phase within 3 degrees.
     - ``tests/test_cell_gain.py`` (0.7 % and 1.8 degrees at tt).
     - Mended.

Findings of the plan's gate bias review
---------------------------------------

The plan's rule 7 (gate bias and common mode) came with its own review, GB1 to GB5 (design
review of the tap plan, section Gate bias and common mode). The table gives what this
release built for each finding and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status in this release
   * - GB1
     - The PMOS gate line's bank. With the PMOS corner above 100 MHz and the bank on vdd,
       CP carries vdd into ``nx``: with RP of 2.1 kohm the whole tap's schematic reads 0.056
       of vdd at ``nx_p`` at 100 MHz at tt (-25 dB), and 0.078 (-22 dB) with a bank ten
       times larger, against the delay cell's -35 dB goal, which the follower alone nearly
       fills at ss_hot (0.0171 at 100 MHz).
     - Blocks the supply ripple goal, so rule 7 (i) can't be built
     - The gate lines reach the gate networks through rhigh low-pass resistors and carry no
       bank, so the gates follow vdd only below a few hundred kHz and CP injects little.
       The supply bench carries the gain stage itself.
     - Supply bench with the gain stage (``signoff run signoff/tap.toml``);
       ``tests/test_gate_networks.py`` holds the PMOS gate's ripple at 100 MHz against its
       node equation (ratio 1.003).
     - Mended. The supply ripple goal is met (section Gate bias and common mode of the hand
       calculation gives the figures).
   * - GB2
     - RP mismatch between the sides turns the gate line's ripple into differential gate
       ripple, which the fixed figure could not see.
     - Blocks ripple_rejection at 3 sigma
     - The fixed figure takes RN, RP, CN and CP mismatch from the kit's mismatch models
       (``densetap.passive``), and the dump resistors RD as well, which Monte Carlo showed
       to matter more.
     - ``tests/test_gate_networks.py``: RP and RD each offset by 3 sigma against their terms
       (ratios 0.92 and 0.98); the passive table against the kit's model cards
       (``tests/test_passive.py``).
     - Mended.
   * - GB3
     - Gate drive at the low rails: a_p falls below 0.7 at 1 kohm with R and C 10 % low.
     - Degrades
     - a_n and a_p are read at 1.95 GHz with the resistors in place at every corner (the
       ripple bench writes them), and CN and CP are sized to keep 0.7.
     - Ripple bench at every corner (``ripple_gate.txt``), ``study/gate_networks.py``.
     - Mended.
   * - GB4
     - The delay cell's load: the gate networks with small rails are a series R and C far
       from the fitted 110 fF and 36 ohm.
     - Blocks group_delay_min and moves allpass_cap_halved
     - The delay and supply benches carry the gain stage itself (``tap_gain``), the model and
       the hand cell gain take the gate networks, and the cell is re-centred on them.
     - ``tests/test_array_load.py`` (the model's branches against the whole tap at four
       corners), ``signoff run signoff/tap.toml`` with and without the fault.
     - Mended (section Re-centring on the gain stage).
   * - GB5
     - Sign of a code: at 100 MHz the gate networks lead by 60 to 80 degrees once the corner
       moves up, so the codes bench would count every code wrong.
     - Blocks gain_sign
     - The sign is judged at 1.95 GHz from the phase of Y / H, within 75 degrees.
     - ``tests/test_gain_faults.py``: the clean design at ff_hot and ss_cold reads every sign
       right (largest stray 31 and 67 degrees), the swapped-sign patch every sign wrong.
     - Mended.

Findings on the gate bias design note
-------------------------------------

The revision that replaces rule 7 (i) was written as a design note and given with the
owner's requirements to a reviewer who had no part in it. The reviewer worked cases by hand
and with small ngspice decks of one unit pair and stopped at five faults. Rows M1 and M2
came from Monte Carlo runs of the revised schematic afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 11 25 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status in this release
   * - GN1
     - Below the gate lines' corner the PMOS gates and the tail node follow vdd, so the
       units' drain-source voltage carries the ripple and the tail holds their sum. The
       gm-only figure sees a net unit current near zero, while the drain conductance's own
       mismatch survives: 3 sigma of 190 nA/V at 10 kHz at ss_cold in a deck of one b0 pair,
       29 dB against 5.4 µS.
     - Blocks ripple_rejection at the slow corners
     - The figure's unit terms come from the bench's own threshold-shift sweeps of each
       slice's unit, which carry the drain conductance and body effect, scaled by the
       unit's threshold sigma. The gate lines then reach their gates through filters of
       4.79 Mohm into cap_cmim banks to vss, a corner of 8.2 kHz, so the PMOS tail node
       stays still from 10 kHz up and the term falls to 125 to 165 nA/V at ss_hot, all of
       it at 10 kHz.
     - ``tests/test_ripple_sigma.py`` (the figure against a 3-sigma shift, ratios 1.02 and
       0.98); ripple bench at every corner (30.9 dB at ss_hot, 31.0 dB at ss_cold).
     - Mended on the schematic; ss_hot keeps 0.9 dB of margin at 10 kHz.
   * - GN2
     - The note's own ss_cold figures (27.9 to 29.6 dB) miss 30 dB, and the tail shunt can't
       take the tail's drain conductance below 10 MHz.
     - Blocks ripple_rejection
     - PMOS tails of 12 / 3 um in four fingers lower gds at the same saturation voltage,
       NMOS shunts of 40 / 2 um on the tail nodes of slices 0 to 4 take the tail's
       capacitive current at 100 MHz, and the PMOS of the three smallest slices are wider.
     - Ripple bench at every corner (31.0 dB at ss_cold).
     - Mended on the schematic.
   * - GN3
     - At 4.05 kohm rails the whole tap's spread is 15.5 % at ss_hot.
     - Blocks delay_spread
     - Smaller rails (2.1 kohm, then about 1 kohm in the re-centring) and the cell re-centred
       on them.
     - ``signoff run signoff/tap.toml`` at every corner.
     - Mended (section Re-centring on the gain stage).
   * - GN4
     - Longer units in the small slices need a lower gate voltage (reverse short-channel
       effect), so on the shared gate lines the b0 PMOS unit falls out of saturation at
       ss_hot, and the note's claim that their gm moves less than 20 % was wrong (24 to 34 %
       for NMOS).
     - Degrades
     - The small slices keep the unit's 0.13 um length and only grow wider. Units of 0.5 um
       also lagged the cell's phase by 82 degrees at ss_cold, beyond the sign window. The
       wider PMOS units of slices 0 and 1 still sit 23 mV inside triode at ss_hot (bias
       bench), which is recorded. Wider NMOS units in slices 0 to 2 raised their gm enough
       to break the carry from 7 to 8 at tt, so they keep the unit's 0.6 um.
     - Bias bench at every corner; codes bench at every corner;
       ``tests/test_gain_faults.py`` (every binary carry at tt).
     - Mended in part; the margin is recorded in the hand calculation.
   * - GN5
     - The note gave both gate corners at 150 to 300 MHz; the PMOS corner was about
       107 MHz at 4.05 kohm.
     - Minor
     - Corners stated per type and the network terms evaluated at their own peaks.
     - Ripple bench (``ripple_gate.txt``, the post's term peaks).
     - Mended.
   * - M1
     - Monte Carlo at tt, 30 samples: 31.0 dB at 100 MHz at worst while the fixed figure read
       39 dB. The steering gates' control lines sit at vdd, and their channel and overlap
       couple 108 µA/V of common-mode ripple into each output at 100 MHz, which the steering
       devices' mismatch turns differential.
     - Blocks ripple_rejection in the samples
     - The control logic runs from vdd through an rhigh low-pass into a bank (``vdl``), which
       takes the outputs' common-mode ripple at 100 MHz down to 2.7 µA/V.
     - Monte Carlo at tt, 30 samples again: worst 34.8 dB; 20 samples of this release
       (``make gain-tt``): 33.5 dB at worst.
     - Mended.
   * - M2
     - Monte Carlo at tt and ss_cold, 30 samples each, read 130 to 160 nA/V at 3 sigma from
       0.3 to 10 MHz, above the fixed figure. The off slices' PMOS tails move with vdd above
       the gate lines' corner, and their common-mode current reaches both outputs through
       RD, whose mismatch splits it.
     - Blocks ripple_rejection
     - The figure takes RD's mismatch times the current through RD, and RD is drawn
       4 x 60 um (0.14 % pair sigma).
     - ``tests/test_gate_networks.py`` (RD offset run, ratio 0.98).
     - Figure mended; the term reads 84 to 216 nA/V and shares the figure with the PMOS
       term at tt and the fast corners, where the row holds 1.7 dB or more of margin.

Not reviewed
------------

The reviewers did not work through the CI time budget, the start-up transient of the
constant-gm reference or the layout parasitics. These are covered by the timed CI run
(60 minutes on a 2-core machine), the start-up bench at every corner and the benches on
the extracted netlist.
