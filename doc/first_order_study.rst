First-order delay study
=======================

The delay line of each canceller tap is a passive RC-CR all-pass lattice. In the
dissertation's cell the lattice is a single first-order section of 500 Ω and 160 fF
(τ = RC = 80 ps), reported at 65 ps simulated delay (Zhang dissertation, section 4.4.1,
and ISSCC 2017 paper 18.1, body text). The project's own tap drives a shorter lattice
through the series attenuator capacitor C1 and buffers it with a PMOS source follower.

The study puts the first-order model of the dissertation's cell beside its reported
figure, and then evaluates the three-term model of the project's own cell from
``design/tap.yaml``. You run it from the project root:

.. code-block:: console

   python3 -m densetap.cli study

``make study`` runs the same with ``--require``, which fails when a values table is
missing. After the three-term model it prints the small-signal model of
doc/device_tables.rst at every corner beside both values tables, with the difference in
percent. The two values tables are those that signoff writes:
``build/signoff/tap.sim.delay/spec/values.csv`` from
``signoff sim signoff/tap.toml delay --schematic`` (the loaded cell, simulated on the
schematic netlist with its real loads) and ``build/signoff/tap/spec/values.csv`` from
``signoff run signoff/tap.toml`` (the extracted cell). ``--loaded`` and ``--report``
name other tables.

Delay model
-----------

The functions in ``densetap/delay.py`` take SI units (Hz, s, Ω, F) and accept scalars
or numpy arrays. With ω = 2πf, the group delay terms are as follows.

.. list-table::
   :header-rows: 1

   * - Function
     - Group delay
     - Use
   * - ``first_order(f, tau)``
     - 2τ / (1 + ω²τ²)
     - First-order all-pass (Zhang dissertation, section 4.3.1, equation 4.2)
   * - ``lattice(f, tau, k)``
     - τ / (1 + ω²τ²) + kτ / (1 + ω²k²τ²)
     - Lattice driven through C1, with k = C1 / (C1 + 4C) from ``attenuation(c1, c)``
   * - ``follower(f, tau_b)``
     - τb / (1 + ω²τb²)
     - Follower pole, with τb = CL / gm from ``follower_time_constant(gm, load)``
   * - ``cell(f, r, c, c1, gm, load)``
     - lattice + follower
     - Cell delay of the project's tap

The lattice term follows from the unloaded transfer H(s) = k (1 − sτ) / (1 + skτ).
With k = 1 it reduces to the first-order term.

``band_figures(delays)`` returns the least and largest delay and the spread,
(largest − least) / mean in percent. The study samples the band from 1.7 to 2.2 GHz in
5 MHz steps (``band_frequencies()``), so the mean is taken over the whole band and not
over its two edges. The limits are read from the delay rows of
``signoff/tap.limits.toml`` (``delay.gd_min_ps``, ``delay.gd_max_ps`` and
``delay.gd_spread_pct``).

Every function raises ``ValueError`` for a value that is zero, negative, infinite,
NaN, a bool or a string, and ``lattice()`` also refuses k above 1.

First-order cell
----------------

``python3 -m densetap.cli study`` prints the first-order delay of 500 Ω and 160 fF.

.. list-table::
   :header-rows: 1

   * - Frequency
     - First-order model
     - Dissertation, simulated
   * - 1.70 GHz
     - 92.5 ps
     - 65 ps
   * - 1.95 GHz
     - 81.6 ps
     - 65 ps
   * - 2.00 GHz
     - 79.6 ps
     - 65 ps
   * - 2.20 GHz
     - 72.0 ps
     - 65 ps

Over the band the model runs from 92.5 ps down to 72.0 ps, a spread of 25.1 % of its
mean. The dissertation gives a single simulated figure for the cell and no frequency,
so the same 65 ps stands in every row. The study only compares the two and neither
fits nor scales anything to 65 ps. Note that the model is of the unloaded section,
and the references do not say under what load the 65 ps was simulated.

Why the tap uses three shorter terms
------------------------------------

A first-order section with τ close to 1/ω gives the most delay per stage (Zhang
dissertation, section 4.3.1, equation 4.4), but it sits on the steep part of its curve.
Its 25 % spread exceeds the 15 % limit on ``delay.gd_spread_pct``, and the study marks
that row as missed.

The kit's corners make this worse. The study prints the first-order band at the
resistor and capacitor corners of the SG13G2 ngspice models (``res_bcs`` and ``cap_bcs``,
``res_wcs`` and ``cap_wcs``).

.. list-table::
   :header-rows: 1

   * - Corner
     - rppd (Ω/sq)
     - cap_cmim (fF/µm²)
     - Change of τ
     - First-order spread
   * - typ
     - 260
     - 1.50
     - 0 %
     - 25.1 %
   * - bcs
     - 234
     - 1.35
     - −19 %
     - 19.7 %
   * - wcs
     - 286
     - 1.65
     - +21 %
     - 29.9 %

The project's cell therefore splits the delay into three shorter terms: the lattice
time constant τ, the attenuated time constant kτ set by C1, and the follower pole τb.
Each time constant is shorter than 1/ω across the band, where its delay changes less
with frequency, so the spread of the sum stays below that of one long section. The
three terms together must still meet the 60 ps lower limit on ``delay.gd_min_ps``.

Project cell
------------

The second part of the study reads ``design/tap.yaml`` with ``densetap.design.load()``
and converts the drawn sizes with the typical kit values.

.. list-table::
   :header-rows: 1

   * - Element
     - Device
     - Value
   * - Lattice R
     - rppd
     - 260 Ω/sq × l / w
   * - Lattice C, attenuator C1
     - cap_cmim
     - 1.5 fF/µm² × w × l
   * - Follower gm
     - hand estimate, typical corner
     - 3.34 mS
   * - Follower load
     - hand estimate, typical corner, with the gain stage's load
     - 0.19 pF

The gm and load are hand estimates kept in ``FOLLOWER_ESTIMATES`` in
``densetap/study.py``. They have not been simulated, so the follower term is only as
good as those two numbers. The study prints R, C, C1, k, τ and τb, a table of the
lattice, follower and cell delay at 1.7, 1.95, 2.0 and 2.2 GHz, and the band figures
against the limits. Because these follow the design point, run the study again after
every change to ``design/tap.yaml`` instead of quoting older output.

Loaded and extracted figures
----------------------------

When a values table exists, the study prints the least and largest delay and the spread
at every corner beside the model's typical figures. It takes the rows group_delay_min,
group_delay_max and delay_spread, with netlist ``schematic`` from the loaded table and
``layout`` from the extracted one. A missing table is normal before the runs, and the
study then prints ``loaded: not run yet`` or ``extracted: not run yet`` and exits with 0.
A table that cannot be parsed, lacks any of the three rows, or holds a value that is not
a finite number makes the study exit with 1 and a message on stderr.

Note that the model leaves out the follower's input capacitance on the lattice output,
which the simulations include. At tt this capacitance adds about 25 ps, so the model
reads well below the loaded and extracted figures (doc/hand_calculation.rst).

Tests
-----

You run the checks of the model and of the study with:

.. code-block:: console

   python3 -m pytest -v -s tests/test_delay.py tests/test_study.py

.. list-table::
   :header-rows: 1

   * - Test
     - Check
   * - ``test_hand_calculation_at_1p7_ghz``
     - Three-term model against the hand arithmetic written in the test, and the lattice
       example of 1 kΩ, 45 fF and 180 fF (k = 0.5) at 57.8 ps and 53.0 ps
   * - ``test_first_order_dissertation_cell_at_2_ghz``
     - 79.6 ps within 0.1 ps, and the band figures of the first-order cell
   * - ``test_lattice_against_ngspice``
     - Lattice model against an ngspice AC run of ideal R, C and C1 at 1.95 GHz, within
       0.5 ps
   * - ``test_three_terms_against_ngspice``
     - Cell model against the same run with an ideal unity buffer into R_b and C_b,
       within 0.5 ps
   * - ``test_band_figures_any_order``, ``test_verdicts_just_past_each_limit``,
       ``test_garbled_input_raises``
     - Band figures whatever the order of the values, each limit met exactly and missed
       just past it, and refused input
   * - ``test_study_*``
     - Study without values tables, with the table fixtures in ``tests/cases/``, and its
       non-zero exit on a garbled table

The ngspice checks write their deck to the test's temporary folder and run
``ngspice -b`` with one thread. They fail when ngspice is not on the path.
