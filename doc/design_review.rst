Design review
=============

The plan was given to reviewers who had no part in it, together with the requirements.
Their findings R1 to R9 are those of the architecture's design review, kept here in our own
words with the test or run that covers each. A second reading of the plan gave the cases S1
to S3, the second round of the architecture's review gave T1 to T5, and its third round U1 to
U4 (under "The bias network" below). Where the covering test or run is not built yet, the row
says so and names the step of the order of work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A stand-in constant-gm bias ran the cells at 16 to 17 mA at ff and 125 C, leaving the
       last drain 60 mV above Vdsat, while gm fell 20% at ss and 125 C and S21 dropped to 2.6 dB.
     - high
     - Split drain feed with a PMOS source carrying a fraction k of each cell's current. Cells,
       reference resistor, replica ratio and k are sized against the hot corners and judged by
       the worst corner.
     - The schematic ``sparam`` and ``supply`` benches at all seven corners, with the ideal
       reference current of the bench. ``sparam`` prints each cell's and source's current and
       headroom (doc/core.rst). The bias network comes in step 5, and the check of the
       headroom against the P1dB swing with the P1dB bench.
   * - R2
     - Diodes sized for exactly 300 fF at tt summed to 246 to 298 fF at ff and -40 C.
     - high
     - Diodes are sized at ff and -40 C, and a total is judged by its minimum over the corners.
     - ``test_total_of_299_ff_at_the_least_corner_refused``, and ``railda size``, which sizes
       the diodes at each corner's own replica bias. The ``esdcap`` bench measures the
       ``esd_ladder`` at all seven corners, and ``test_esdcap_bench_against_the_sizing``
       holds it to the sizing's coefficients at tt. On the extracted ladder (step 6) the least
       totals are 320.4 fF (n) and 371.1 fF (p) at ff and -40 C in the local sign-off run of
       2026-12-21 (doc/esd_ladder.rst).
   * - R3
     - Inverting r cannot be relied on to fail ``spec:flatness``, and a patch to r never
       reached the build. The drain spirals stay as sized, so fc_d / fc_g moves to 1.00, not
       to 1/r. On the sparam bench the patch lowers the ripple at six of seven corners, from
       4.02 dB to 3.17 dB at ss and 125 C (``studies/r_inverted.py``, table in the pending
       row ``da:faults:r_inverted``), and on the tt linear model from 1.87 dB to 1.04 dB.
     - high
     - Padding is derived at build time. An own check that fc_d / fc_g of the emitted L and C
       equals r within 2% catches the patch, and the ``spec:flatness`` entry stays as a listed
       miss with its figures.
     - ``railda check-lines`` on the emitted netlist and the caught fault
       ``r_inverted_ratio``, with ``test_r_inverted_patch_does_what_its_comment_says`` for the
       figures. The ``r_inverted`` entry against ``spec:flatness`` is planted and not caught,
       because the row already fails at three corners; it stands as ``da:faults:r_inverted``.
   * - R4
     - Dropping the section-1 diode goes unseen when the capacitance bench measures loose pair
       cells.
     - high
     - The three pairs form one cell, ``esd_ladder``, placed in the core and measured by
       ``esdcap``, with separate fault entries for ``lvs`` and ``spec:esd_cap_n``.
     - ``esd_ladder`` is one cell, drawn by one Magic Tcl, placed in ``da_core`` and measured
       on its extraction by ``esdcap``. The patch that leaves section 1's n diode out of the Tcl
       is caught by ``lvs:esd_ladder`` (entry ``sec1_diode_dropped``) and by
       ``spec:esd_cap_n``, at 166.8 fF at ff and -40 C (entry
       ``sec1_diode_dropped_esd_cap_n``), in the local sign-off run of 2026-12-21. Only the
       decreasing split is built, so the fault runs in that split alone; the equal split comes
       with the study of both splits (``study:esd_splits``).
   * - R5
     - The ascending split also passes "section 1 carries the largest current", because the
       kit's diode model has about 0.03 ohm at 1.3 A and the spirals set the split.
     - medium
     - The ladder comparison is made on every section's current, and an own check reads the
       emitted areas for a fall from section 1 to 3.
     - ``railda check-ladder`` reads the emitted ``esd_ladder`` netlist and the areas that its
       layout Tcl places, and catches the planted fault on each (entries ``split_ascending``
       and ``split_ascending_layout``). The ladder comparison comes with the HBM bench (step 7).
   * - R6
     - Modified Wheeler falls below a filament sum at 1 and 1.5 turns, where the half turn
       makes the coil asymmetric.
     - medium
     - The Greenhouse sum over the drawn segments, leads and underpass included, is the design
       value, and Wheeler checks it within 10%. Here Wheeler is 9.6% low at 1 turn and 16.7%
       low at 1.5 turns; the latter is listed as ``miss:wheeler_spiral_t1p5``.
     - ``test_wheeler_checks_greenhouse_for_every_spiral`` at all six spirals, with the
       hand calculations in ``tests/test_inductance.py``.
   * - R7
     - The bias node needs tens of pF (S11 of -6.6 dB with 5 pF at ``vb``), and the drain
       termination and p-diodes return to an ideal VDD in the benches.
     - medium
     - 40 pF at ``vb`` and about 40 pF of VDD decoupling, budgeted with their area, and a
       bond-wire bench.
     - ``da_core`` carries 40 pF at ``vb`` and 40 pF on VDD, 36 pF of it behind 5 ohm. The
       schematic ``sparam`` gives S11 of -15.4 dB at ss and 125 C. The extracted core comes
       with the layout (step 6), the bond-wire bench with S1 below (step 8).
   * - R8
     - The gate capacitance was budgeted at the 60 fF operating-point value; the AC value is
       98 fF with overlap and 111 fF with the Miller share.
     - medium
     - The linear model takes capacitances from an AC extraction of the cell.
     - The line synthesis takes the cell's input capacitance from its Y parameters with the
       drain loaded by 25 ohm (338 fF for the 200 um cell), checked by a second simulation
       in ``test_cell_input_capacitance_by_second_simulation``. The cascade agrees with
       ngspice ``.sp`` in ``test_ideal_netlist_matches_cascade``, and with the
       transistor-level ``sparam`` bench within 0.05 dB on S21 at every corner
       (``railda compare-linear``).
   * - R9
     - With the split feed alone the lowest S21 stayed at 3.0 to 3.3 dB at the hot corners,
       because a 0.15 um cell has a gm/gds near 6 when hot; the bias current spread from
       5.6 to 18.5 mA.
     - high
     - Cell length is a sizing variable and the replica follows it. The bias holds the cells'
       gm over corners, and short PMOS sources use ``pfet_01v8``.
     - The schematic ``sparam`` and ``supply`` benches at all seven corners print gm and gds
       of every cell and source. The 0.18 um cell keeps gm/gds at 22 or more at every corner
       with the fixed reference current (doc/core.rst). The bias network comes in step 5.
   * - S1
     - The 1 nH bond wire and 40 pF of VDD decoupling resonate at 796 MHz. The study deck
       ``studies/vdd_bondwire.sp`` (ngspice 45, run on 2026-12-20) gives a peak supply
       impedance of 50.1 ohm, a reflection of 0.334 at the drain termination and an S21 bump
       of up to 2.5 dB, while every binding bench uses an ideal supply.
     - high
     - Damp the decoupling. In the same deck, 5 ohm in series with 90% of it brings the peak
       to 8.2 ohm and the bump to 0.64 dB. The bond-wire bench is to hold the gain, flatness
       and S11 rows at every corner.
     - The supply study only. The amplifier is not built yet, so the case is listed as
       ``miss:vdd_bondwire_resonance`` until the bond-wire bench of step 4 holds those rows.
   * - S2
     - An HBM bench with VDD held at 0 V returns a positive pulse through that source and
       passes with a clamp that never conducts; it compares only the section currents.
     - high
     - VDD floats from 0 V, both polarities are applied, the peak gate-to-VSS voltage is held
       to a stated oxide limit at every corner, and a planted fault disables the clamp.
     - Not built yet (step 6). The rule stands in the ``bench:hbm`` row of the pending list.
   * - S3
     - At ss and -40 C a 5.6 mA stand-in current with k = 1/3 sets the drain at 1.01 V, so a
       0.26 V peak drives it to 1.27 V, above VDD, where the PMOS clips; P1dB is first
       simulated after layout.
     - high
     - The P1dB bench moves to the first sized schematic with real PMOS sources at each
       corner's bias, and k and the PMOS size are chosen for both upper and lower drain
       headroom before layout.
     - The ``p1db`` bench runs on the schematic with the real sources at every corner and
       reports the least headroom of the cells and of the sources at the P1dB drive. The
       highest drain voltage under drive is 1.03 V at ff and -40 C, so no drain reaches VDD.
       Of the drains and the sources, the cells' drains reach Vdsat first at every corner.
       On the placed bias the bench also reports the gate side, and at the three cold corners
       the gates reach their threshold before the drains reach Vdsat (doc/core.rst).
   * - T1
     - Stretch rows listed under ``stretch:`` keys were said to fail the lock check and hold up
       a release.
     - none
     - Wrong in its first part: the locked pending list carries the five ``stretch:`` rows.
       They gate nothing in CI, and an unmet stretch row stays listed with its best figure.
     - ``signoff lock`` in the work tree.
   * - T2
     - A short ``pfet_01v8`` source at 2.5 mA has 2 to 4 mS of output conductance, and 4 mS on
       each drain node cost about 1.5 dB of S21 in an ideal three-section model.
     - high
     - The source's L and W are sizing variables, and its gds and drain capacitance enter the
       linear model. The feed is chosen on the lowest S21 at ff and 125 C, the drain-node
       capacitance and the worst-corner headroom.
     - The linear model takes the source's measured admittance, and
       ``railda compare-linear`` holds it to the bench at every corner. The sources of the
       first core have 0.6 to 1.3 mS. ``studies/drain_feed.py`` compares the three feeds on
       those criteria at every corner, and the fixed feed is kept (doc/core.rst).
   * - T3
     - A ladder with one fixed Resd cannot match the HBM bench, and the gate termination's
       branch carried up to 31 mA. 0 V current probes stopped ngspice with a timestep error.
     - medium
     - Each diode follows its exponential law with the kit's parameters for its area, the
       termination branch is in the ladder, and the bench senses through 1 mohm.
     - Not built yet (step 7).
   * - T4
     - With the clamp disabled the transient stalled past 10 V, so the planted fault would end
       in a time-out.
     - high
     - The bench stops once any gate passes 6 V and prints ``gate_peak_v`` there.
     - Not built yet (step 7).
   * - T5
     - The drain-level formulas left out the drain spirals' DC drop, which puts ``d3`` 56 to
       87 mV below ``d1`` at 10 mA.
     - medium
     - The drain levels are computed in one place from the pi-models' DC resistance at the
       corner's temperature, and headroom is judged at ``d3``.
     - The ``sparam`` bench prints every drain level at every corner; ``d3`` sits 52 to 77 mV
       below ``d1``. ``railda.design.drain_levels`` computes them from the spirals' DC
       resistance at the corner's resistance and temperature, held to the bench by
       ``test_drain_levels_against_the_bench``.

Repairs after the first review of steps 1 and 2
-----------------------------------------------

A review of the landed work read the tests, the own checks and the documents against the
code. Items F1 to F4 are its findings about our own checks, each shown on a copy of main.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - ``make signoff`` depended on ``size``, which copies ``build/da.sized.yaml`` over the
       committed ``designs/da.sized.yaml``, so the ``[[rebuilt]]`` check compared a file with
       its own copy and could not fail locally.
     - high
     - ``make signoff`` depends on ``resize``, which writes only into ``build/``. Promoting a
       new sizing stays the explicit ``make size``.
     - ``test_signoff_leaves_the_committed_sizing_alone`` in ``tests/test_make.py``
   * - F2
     - A listed miss that crashed (a ``ValueError`` from the geometry, a missing
       ``wiring_fF`` figure) was reported as an expected failure, because the xfail mark
       took any exception.
     - high
     - A listed case raises ``FigureMiss`` for its figure alone, and the mark expects only
       that, so a crash, a missing figure or any other assertion fails.
     - ``test_only_the_listed_figure_is_an_expected_failure`` in ``tests/test_misses.py``
   * - F3
     - The ESD total test read only the total that the sized design records. With the
       section-1 n diode cut to 5 um wide the test stayed green, and ``railda build`` went on.
     - high
     - ``railda build`` measures the diode coefficients at all seven corners, sums each
       polarity from the sized diodes, refuses a total below the specification's at its
       least corner and refuses a record that differs from the sum.
     - ``test_sized_totals_hold_at_least_corner``, ``test_build_refuses_a_shrunk_diode`` and
       ``test_totals_unlike_the_record_refused`` in ``tests/test_design.py``
   * - F4
     - R3 and the pending list said that inverting r moves the ripple by 0.7 dB at most, a
       figure that is not ours. On the stand-in design of step 2 our linear model gave a fall
       from 2.61 dB to 0.49 dB, and ``check-lines`` reads fc_d / fc_g near 1.00 on the patched
       build.
     - medium
     - R3, the pending row and the patch's comment give our figures and the reason for 1.00.
       The drain spirals are decisions of the sized design, so the patch moves only the drain
       capacitance, by r^2, and the cutoff ratio by 1/r, from r to 1.
     - ``test_r_inverted_patch_does_what_its_comment_says`` in ``tests/test_design.py``

Findings of the first core
--------------------------

Building the core schematic, its benches and the P1dB and line-end studies found these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The mirror node ``vp`` had no decoupling. The sources' gates then followed the drain
       signal through their gate-drain capacitance and fed it into every drain, and the linear
       model built from the parts missed the bench by up to 0.36 dB on S21 at ss and 125 C.
     - medium
     - 10 pF from ``vp`` to VDD.
     - ``railda compare-linear``: 0.032 to 0.040 dB on S21 at every corner.
   * - C2
     - The kit's diode models carry 0.6 and 0.98 nohm of series resistance, which ngspice 45
       keeps as an internal node. Rounding there leaves a phantom current of 37 to 61 uA at
       the gate nodes, which the replica loses, so the cells run at 4.1 to 4.6 mA instead of
       5 mA. In one bench it moved the gate bias by 10 mV.
     - medium
     - None in the circuit, because the models are the kit's. The benches avoid one node on
       several ports, the ladder is sized 1% above its total, and the sparam bench prints the
       phantom current as ``filter_drop_mv``.
     - ``filter_drop_mv`` at every corner (doc/core.rst).
   * - C3
     - Our own ngspice runs did not load the kit's settings (``ngbehavior=hsa``), while
       ``signoff`` does. At ff and -40 C the replica's gate bias then came out 8 mV lower in
       sizing than in the bench, and the n diodes, sized to 300.1 fF there, gave 299.5 fF in
       ``esdcap``.
     - high
     - Every run of ``railda.ngspice`` writes the kit's ngspice settings beside its deck.
     - ``esdcap`` at every corner, and ``test_esdcap_bench_against_the_sizing``.
   * - C4
     - With the ideal reference current the cells carry the same current at every corner, so
       they have 2.5 to 3 dB more gain at -40 C than at 125 C. The cold corners then reach the
       cells' drain swing at a lower input, and P1dB misses the row there by up to 1.7 dB
       whatever the drain feed.
     - high
     - None in the core. The bias network is to hold the cells' gm rather than their current.
     - ``p1db`` at every corner and ``studies/drain_feed.py`` (doc/core.rst).
   * - C5
     - The gain fell by 4.1 dB over the band at ss and 125 C, from the spirals' resistance at
       r = 0.7, while it stayed flat at -40 C.
     - high
     - Gate and drain terminations of 34 and 44 ohm, which bring the bench's worst ripple to
       2.67 dB and S11 below -14 dB. The ripple still misses the row at ss and 125 C and ff
       and -40 C, which pull in opposite directions.
     - ``studies/line_ends.py`` on the cascade of the measured parts, and ``sparam`` at every
       corner.
   * - C6
     - In the stepped P1dB transient a 1 uF output DC block holds its charge when the drain
       level moves under drive, so the load takes a DC share that a CW measurement would not
       see, and P1dB came out 0.7 dB high at tt.
     - medium
     - A 20 pF output block, which recharges within a step.
     - ``test_small_signal_gain_against_the_sparam_bench``: the lowest-drive gain lies within
       0.2 dB of the sparam bench's S21 at 2 GHz.

Repairs after the second review
-------------------------------

A second review of the work up to step 4a drew 24 random single-line mutants over the modules
of ``railda/`` and ``benches/`` (seed 20261221) and ran each against ``pytest -x tests`` on a
copy. Seven lived. Items M1 to M7 are those seven. Each new case was run against its mutant,
applied to a copy, with the test files of the mutated module (``pytest -x``), and fails there;
on the unchanged copy the same files pass. In each, the code was right and a test was missing.
Item G1 is a figure of the documents that had outlived its design.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - ``max(2.0, ...)`` to ``min(2.0, ...)`` in the drain termination's width draws the
       resistor that carries the cells' 15 mA 2 um wide, 7.5 mA per um against the 0.5 mA per
       um of doc/core.rst, and no test read the emitted width.
     - high
     - A test holds the emitted ``xdrain_termination`` to 30 um and 44 ohm, and the width
       to the current rule on both sides of a whole micron and at the 2 um floor.
     - ``test_drain_termination_drawn_for_the_cells_current`` and
       ``test_drain_termination_width_edges`` in ``tests/test_core.py``
   * - M2
     - ``padding[3 + index]`` to ``padding[3 - index]`` puts gate padding on the drain line
       of the corner cascade. Only ``railda compare-linear`` in CI would see it, as a
       deviation from the bench.
     - medium
     - The cascade's assembly from the measured parts is its own function,
       ``railda.corners.cascade``, which refuses a count of parts unlike that of the deck. A
       test feeds it parts numbered in the deck's order and checks where each lands.
     - ``test_parts_reach_their_places_in_the_cascade`` and
       ``test_parts_of_another_count_refused`` in ``tests/test_corners.py``
   * - M3
     - ``error.max(axis=1)`` to ``error.max(axis=2)`` in the choice of drain spirals. No test
       called ``choose_spirals`` for a result.
     - medium
     - Cases worked by hand: one section, and two sections where the drain spirals of the
       least summed error are not those of the least worst error, in both orders.
     - ``test_spirals_chosen_by_hand`` and ``test_spirals_chosen_for_the_worst_section`` in
       ``tests/test_synthesis.py``
   * - M4
     - ``>=`` to ``>`` in the gate's capacitance test refuses a section whose capacitance is
       exactly met.
     - low
     - A library whose figures are exact in binary: 780 fF of devices and 20 fF of oxide on
       the 800 fF of 2 nH, and the drain exactly met too, held; 781 fF takes the next spirals.
     - ``test_section_capacitance_exactly_met_is_held`` and
       ``test_section_capacitance_just_short_takes_the_next_spirals``
   * - M5
     - ``ratio <= 0`` to ``ratio < 0`` lets a cutoff ratio of zero through to the tolerance
       test, which then names it as 100% from r rather than as no ratio at all.
     - low
     - The garbled-ratio cases name the message, with a zero ratio alone and after a good one.
     - ``test_cutoff_ratio_garbled_refused``
   * - M6
     - ``distance <= 0`` to ``distance < 0`` lets two filaments at zero distance reach a
       division by zero.
     - low
     - Zero and negative distances must raise the named ``ValueError``; a distance just above
       zero is accepted.
     - ``test_filaments_not_apart_refused`` and ``test_filaments_just_apart_accepted`` in
       ``tests/test_inductance.py``
   * - M7
     - ``count < 2`` to ``count < 3`` refuses a P1dB sweep of exactly two steps, the least
       from which a compression can be read.
     - low
     - Sweeps of two and three steps were read, one and fewer refused. Since the third review
       the first step is the low step, so three steps are the least and two are refused.
     - ``test_four_steps_read``, ``test_steps_by_hand`` (three steps) and
       ``test_sweep_of_fewer_than_three_steps_refused`` in ``tests/test_p1db.py``
   * - G1
     - doc/core.rst gave the P1dB bench's lowest-drive gain at tt as 7.41 dB against 7.44 dB
       of S21 at 2 GHz, figures of an earlier core. The landed core gives 7.77 dB in the
       sparam bench.
     - medium
     - ``railda core-table`` writes both figures at every corner from the runs it names, and
       the text points at that table. CI writes the table again from its own runs and fails
       when it differs from the committed one.
     - ``test_gain_of_both_benches_by_corner`` in ``tests/test_report.py``, and the table
       check in ``.ci/run``

The bias network
----------------

Rows U1 to U4 are the findings of the architecture's third review round on the bias, in our own
words with the run or test that covers each. Rows B1 to B5 are the hazards that building the
bias cell found. The figures are those of the local sign-off run of 2026-12-21 on the placed
bias (core tables in doc/core.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - A constant-gm law holds gm over temperature but passes the resistor's process corner
       into gm, and the corners pair high resistance with ss, so no single resistor meets
       both P1dB at ff and -40 C and S21 at ss.
     - high
     - ``res_high_po``, whose corners spread least of the types we could size at this value
       (``studies/bias_resistor.py``, doc/bias.rst). On the placed bias cell 1's gm runs from
       43 mS (ss, 125 C) to 63 mS (ff, -40 C). The bias windows of the next step judge it.
     - ``sparam`` and ``bias`` at every corner; the windows of step 5c
   * - U2
     - Holding gm when hot breaks the supply and drain budgets.
     - high
     - Acceptance checks of this step: the supply current is at most 23.67 mA at ff and
       125 C, inside the 24 mA row. The drains fall when hot, and P1dB now misses at every
       corner, worst -8.21 dBm at ff and 125 C, where the ideal reference met it. A reference
       that limits its hot current is compared in step 5c. The reference current moves from
       -41% to +42% over the corners, so ``stretch:iref_spread`` stays listed with that figure.
     - ``supply`` and ``p1db`` at every corner
   * - U3
     - The kit diodes' phantom current is not bounded by 50 uA, changes sign and does not
       shrink with a stiffer node.
     - high
     - The buffer holds the gate nodes' average at the replica's gate and supplies up to
       200 uA of either sign; every bench prints ``gate_dc_ua``.
     - ``bias_load_shift`` (at most 1.68%, ss and -40 C), ``gate_dc_load`` (-27.4 to 32.1 uA),
       ``studies/diode_artifact.py``, ``test_load_shift_against_gm_and_the_buffer_output_resistance``
   * - U4
     - The ESD totals depend on ``vb``; at ff and -40 C the p total falls 0.083 fF per mV.
     - medium
     - ``railda size`` measures each diode at the edge of a 30 mV band either side of each
       corner's ``vb`` on the bias cell, and ``railda build`` refuses a recorded ``vb`` outside
       its band.
     - ``esdcap`` at every corner on the placed bias (least 305.6 fF), and
       ``test_build_refuses_vb_outside_its_band``
   * - B1
     - With the spirals' pi-models in the start-up bench, the all-zero start rang the lines at
       GHz and held ngspice to picosecond steps: 41 ns of simulated time in 10 minutes. Three
       copies of the circuit on three ramps in one transient stopped with a timestep too small.
     - medium
     - The start-up bench carries the lines at DC, 2 ohm a spiral, and runs one transient per
       ramp in one ngspice run, the rise set by ``alterparam``.
     - ``startup`` at every corner, about 20 s a corner
   * - B2
     - Without its start-up device the bench printed no figure: the share figure read a device
       that is gone, and the 100 us ramp stopped with a timestep too small at tt. The gate line
       floats while the bias is off, and there the kit's diode artifact (U3) leaves ngspice no
       step it can converge on; the design with its start-up device is held by the buffer early
       in the ramp.
     - medium
     - The share is read at ``ng`` as the reference device's current less its mirror's, and
       the start-up bench places the ports as the other benches do: a 1 uF DC block to 50 ohm
       at the input and the output.
     - ``startup_removed``, caught by ``spec:startup_settle`` (1000 us at tt, tt_cold, ss_cold
       and ff_cold); ``test_startup_bench_reads_no_startup_device``
   * - B3
     - The reference's PMOS mirror feeds the pair's branch some 16% more than the
       reference's, because its diode sits at a higher source-drain voltage, and the short
       reference pair gives gm R = 0.56 against the square law's 1.0.
     - low
     - None in this step: R is sized on the simulated current, 500 uA into the replica at tt.
       A longer mirror is a candidate for step 5c.
     - ``test_reference_current_against_its_loop``; ``miss:beta_multiplier_law``
   * - B4
     - The first reader of the bias decisions named a missing key of a nested table without
       its ``bias.`` prefix (``missing key buffer.pass``).
     - low
     - Every table of ``bias`` is read under its full key.
     - ``test_missing_key_named`` in ``tests/test_bias.py``
   * - B5
     - In weak inversion the reference's loop gain is about K = 4, so on every ramp but those of
       ss and -40 C the reference without its start-up device left its zero-current state by
       itself, within 0.003 us (ff, 125 C) to 5.9 us (tt, -40 C): ramps alone do not show what
       the start-up device is for.
     - medium
     - A fourth run of the start-up bench holds VDD at its top from the start with the
       mirrors' gates at VDD, the zero-current state a supply dip can leave. The design
       starts from it within 1.95 us at every corner; without its start-up device the
       reference stays off at tt and at -40 C.
     - ``startup`` at every corner; ``test_startup_bench_holds_nodes_that_exist``

Repairs after the third review
------------------------------

A third review of the work up to 94e8ac3 reran the P1dB figures of the placed bias with a
steady-state drive, timed the P1dB bench and drew 24 random single-line mutants over railda/
and benches/ (seed 20261222). Rows N1 to N6 are its items and M8 to M12 the mutants that lived.
Rows V1, V3, V4 and V5 are the findings of the architecture's fourth review round that these
items take up (V2 comes with the cell options of step 7). The figures are those of the local
sign-off run of 2026-12-21 and of ``studies/transient_cost.py`` run the same day
(doc/core.rst, The P1dB bench).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The P1dB bench read its reference gain from its lowest step, -16 dBm, where the gain
       is already 0.10 to 0.14 dB compressed, so P1dB came out 0.3 to 0.7 dB high.
     - high
     - The deck runs an ac analysis of itself at 2 GHz and P1dB is read against that gain. A
       low step at -20 dBm must lie within 0.15 dB of it, a tolerance set from the scatter of
       -0.128 to +0.058 dB at the seven corners. On the placed bias P1dB is now -6.89 dBm
       (ss and -40 C) to -8.63 dBm (ff and 125 C).
     - ``test_reference_is_the_small_signal_gain_not_the_low_step``,
       ``test_bench_tolerance_edges`` and ``test_low_step_just_past_the_tolerance_refused`` in
       ``tests/test_p1db.py``; ``railda compare-p1db`` in CI, -7.611 dBm in the steady state
       against -7.621 dBm on the bench at tt; ``tests/test_compression.py``
   * - N2
     - The P1dB bench took 2,863,169 Newton iterations at tt, 25 a time point, almost all of
       them for the kit diodes' internal nodes.
     - medium
     - 5 ns steps from -14 dBm after the low step, and ``vntol`` of 0.1 mV in the deck: 214,050
       iterations at tt, 7.5% of before, at a P1dB 0.051 dB from the previous bench's steps
       read against the same ac gain. In the ``[spice]`` table the same option kept the bias
       bench's operating point at ss and -40 C from converging, so the deck sets it alone.
     - ``studies/transient_cost.py`` and the tables of doc/core.rst, The P1dB bench
   * - N3
     - doc/core.rst said that the cells' drain swing sets compression at every corner, but
       the bench measured only the drains and the sources.
     - medium
     - The bench prints the gate side (the least gate voltage less the cells' threshold) and
       each gate's swing at the P1dB drive. The drains bind at the three hot corners, the
       gates at the three cold ones, and at tt the drains keep 0.024 V and the gates 0.058 V.
     - ``test_steps_by_hand``, ``test_binding_side_in_every_order`` and
       ``test_side_with_least_headroom_by_corner``; the row "Least headroom" of the core table
   * - N4
     - Five mutants lived; M8 to M12 below.
     - low
     - A case for each, or the reason that none can exist.
     - M8 to M12
   * - N5
     - The bias bench loaded ``g1`` alone and reported the change of the three cells' summed
       current, which hides a change at one end of the line.
     - medium
     - The bench loads ``g1`` and ``g3`` in turn, both signs, and reports the largest change
       of any one cell. The figure runs from 2.04% (ff and -40 C) to 3.47% (ss and -40 C),
       where the summed one had been 1.68% at most; at tt and at ss and -40 C the worst case
       is cell 1 with 200 uA pushed into ``g1``.
     - ``test_load_shift_against_gm_and_the_gate_levels`` in ``tests/test_bias.py``
   * - N6
     - A specification with ``vdd: 1.2`` and then ``vdd: 1.8`` sized at 1.8 V without a word;
       the YAML reader keeps the last value.
     - medium
     - Every YAML input is read by a loader that refuses a key given twice in one mapping and
       names the key and both lines.
     - ``test_key_given_twice_refused`` in ``tests/test_specification.py``;
       ``test_sized_design_key_given_twice_refused`` (top level and nested) in
       ``tests/test_design.py``
   * - M8
     - ``"index": index + 1`` to ``index + 2`` in ``core_netlist``. The key was read by no
       template; a change of the numbers in the instance names would leave the benches'
       probes of ``xcell1`` without a device, and no test held the names.
     - low
     - The unused key is gone. The emitted cells and sources are held to 1 to 3 on the nodes
       of their own section.
     - ``test_cells_and_sources_numbered_from_one`` in ``tests/test_core.py``
   * - M9
     - ``+`` to ``-`` where the lumped cell adds its drain source's output conductance.
     - low
     - A case by hand: 2 mS of the cell and 3 mS of the source give 5 mS.
     - ``test_lumped_cell_adds_its_source_conductance`` in ``tests/test_design.py``
   * - M10
     - ``TARGET_OHM * (1 - share)`` to ``(1 + share)`` in the feed amplifier's target divider.
     - low
     - The emitted divider of the servo and tracking feeds is held to half the target level
       from the resistors' lengths.
     - ``test_feed_target_divider_gives_half_the_target`` in ``tests/test_core.py``
   * - M11
     - ``enumerate(..., 1)`` to ``2`` numbers the core table's diode rows from 2.
     - low
     - The rows are held to n1 to n3 and p1 to p3 with the sized widths in order.
     - ``test_ladder_rows_numbered_from_section_one`` in ``tests/test_report.py``
   * - M12
     - ``@dataclass(frozen=True)`` to ``frozen=False`` on ``PiModel``.
     - none
     - No case: no code assigns to a pi-model or hashes one, so the mutant changes no result.
       It stands as ``miss:mutant_pimodel_frozen`` in the pending list.
     - The pending list
   * - V1
     - A buffer that held ``vb`` alone would leave the load's drop across the termination and
       spirals outside its loop, 14 to 20% of the cells' current at tt and -40 C.
     - high
     - The buffer senses the gate nodes. With the load at either end, both signs, the cells'
       current moves by 3.47% at most (ss and -40 C), and 1.98 to 2.42% over the 30 mismatch
       samples at tt.
     - N5; the ``bias_load_shift`` and ``mc_bias_load_shift`` rows
   * - V3
     - Read against the ac analysis, an offset between the transient's FFT and the analysis
       passes into P1dB at about three times its size.
     - medium
     - The low step and its tolerance of N1. At -30 dBm the kit diodes' artifact put the low
       step 0.37 dB under the ac gain at tt, so the step sits at -20 dBm; an offset below
       0.15 dB passes unseen, and ``railda compare-p1db`` bounds the bench at tt from outside.
     - N1
   * - V4
     - The plan's seven minutes for a whole run was stale: the P1dB bench alone took 34
       CPU-minutes over seven corners.
     - medium
     - N2. At tt the transient benches now take 214,050 (p1db) and 15,126 (startup) Newton
       iterations, about 1.6 million over the seven corners.
     - The transient table of doc/core.rst, The P1dB bench
   * - V5
     - The gate swing at ``g1`` is the incident wave times the magnitude of 1 + S11, not the
       0.158 V of -6 dBm.
     - low
     - The bench prints each gate's swing at the P1dB drive: ``g1`` swings 0.119 to 0.138 V at
       the corners' P1dB of -6.89 to -8.63 dBm, and the gates down the line less.
     - ``test_small_signal_gain_against_the_sparam_bench`` holds ``g1``'s swing at -14 dBm
       within the incident wave times 1 plus or minus the largest magnitude of S11

Flat gain over the corners
--------------------------

Building the line ends, the cutoff placements and the termination types into the synthesis and
comparing them on the sparam bench at every corner found these cases. The figures are those of
``studies/line_end_bench.py`` and of a local sign-off run, both of 2026-12-21 (doc/core.rst,
Line ends and terminations on the bench).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A symmetric end, its spiral the library's nearest to half its neighbour, leaves no pair
       of lines within 2% of r on the half-turn grid, even at one end of one line; the earlier
       study's symmetric ends were copies whose padding was not made again.
     - medium
     - The synthesis takes symmetric ends as a constraint and refuses a design it cannot hold
       to r, with its message.
     - ``test_symmetric_end_takes_half_its_neighbour``, ``test_symmetric_end_off_its_partner_refused``;
       the study's symmetric row
   * - L2
     - Terminations of ``res_xhigh_po`` in strips of about 1 um put the sparam bench's operating
       point into states that no 1.2 V circuit can reach (drains at 1.8 to 4.0 V at ss and
       125 C, or at -3.07 V at tt) for three of the variants run.
     - high
     - The study lists a variant whose drains lie above VDD or whose gates lie below ground with
       that state instead of its figures. The type is not built into the default design.
     - ``false_states`` in ``studies/line_end_bench.py``
   * - L3
     - With ``res_high_po`` terminations of 34 and 48 ohm the bias bench's operating point at
       ss and -40 C with 200 uA pushed into ``g1`` fell into a false state, and the met
       ``bias_load_shift`` row read 100%. On the default design a sweep of the same load
       alternates between solutions up to 2.8% apart.
     - high
     - Today's terminations stay. The bench's resolution at that corner stands as
       ``miss:bias_load_shift_solve``.
     - The pending list
   * - L4
     - With half sections at the line ends, the ideal netlist's nine digits left the cascade
       1.5e-6 dB from ngspice at an S11 null near -50 dB.
     - low
     - The ideal netlist carries 15 digits.
     - ``test_ideal_netlist_with_half_sections_matches_cascade``

The gain cell
-------------

Rows V2, W1 to W5 and X1 to X4 are the findings of the architecture's fifth and sixth review
rounds on the gain cell, in our own words, with the run or test that covers each. The figures
are those of ``studies/cell_budget.py`` (doc/cell_budget.rst) and ``studies/cell_forms.py``
(doc/gain_cell.rst), both run on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V2
     - Poly degeneration cannot narrow the spread between ss and ff on a poly-referenced
       constant-gm bias, and the S21 and supply margins cap 1 + gm Rs near 1.11.
     - high
     - The hand budget credits degeneration with what it gives at 1.11: 0.9 dB of P1dB at ff
       and -40 C by hand, and the same 0.9 dB off S21 at ss and 125 C (3.97 dB, under the
       row). It is not built.
     - doc/cell_budget.rst, the row "degenerated to 1.11"
   * - W1
     - Capacitive division does not pay within the supply: holding S21 takes gm up by the
       inverse of the division, so only its MIM corner term remains.
     - high
     - Credited with its corner term only, about 1 dB less spread for a series MIM equal to
       the cell's gate; the cells' growth and NF are the architecture's figures, not
       recomputed. It is not built.
     - doc/cell_budget.rst, "Capacitive division"
   * - W2
     - No kit resistor gives the flatness that the typical gate termination gave.
     - high
     - The terminations of ``res_xhigh_po`` and ``res_high_po`` were compared at every corner
       in step 5b; today's stay, and the flatness row stands pending with its figures.
     - ``studies/line_end_bench.py`` and the pending row ``da:spec:flatness/schematic``
   * - W3
     - The plan counted on P1dB from flat lines at ff and -40 C.
     - medium
     - The hand budget counts nothing on the lines: its drain side scales today's bench.
     - the p1db bench at every corner (doc/core_table.rst)
   * - W4
     - Under division a buffer that senses ``g1`` to ``g3`` moves every gate by the load.
     - medium
     - Division is not built, so the buffer still senses the gate nodes, which are the gates.
     - the ``bias_load_shift`` row with the load at both ends
   * - W5
     - A gate behind a division may stay under 5.0 V with the clamp disabled.
     - medium
     - Division is not built; the HBM bench, which must judge the gate-line nodes as well, is
       not built either.
     - not covered yet: ``bench:hbm`` and ``fault:clamp_disabled`` stand pending
   * - X1
     - With a termination to VDD the complementary cell's sources could only turn off.
     - high
     - The drain termination's return is a decision of the sized design (``drain_return``:
       ``vdd`` or ``coupled``, with a MIM of at least a tenth of the termination's reactance at
       0.5 GHz, 72.3 pF for 44 ohm), and the complementary cell is refused without a coupled
       return. In the study every complementary variant's sources carry their cells' whole
       current at every corner (least share 1.00).
     - ``test_complementary_cell_needs_the_servo_and_a_coupled_return``,
       ``test_drain_return_limits``; the supply column of doc/gain_cell.rst
   * - X2
     - The line cannot take the source's whole gate.
     - high
     - The coupling MIM is a decision (0.2 to 2 pF), the coupled source is a part of its own in
       each gate section (``source_gate``), the ideal netlist draws it as the MIM in series with
       the rest of the source's gate, ``check-lines`` counts that branch in series, and the
       synthesis refuses a section whose parts exceed its inductance, naming each part. In the
       study 14 and 16 fingers with 28 and 32-finger sources left no drain spirals within 2% of
       r and were refused.
     - ``test_section_over_its_inductance_names_the_coupled_source``,
       ``test_coupled_source_gate_counts_in_series``; the refused rows of doc/gain_cell.rst
   * - X3
     - The specification names ``nfet_01v8_lvt`` gain cells.
     - medium
     - Each complementary cell is still the ``nfet_01v8_lvt`` with the drain source's gate
       driven from the line; the plain cell's figures stand beside every variant's.
     - doc/gain_cell.rst
   * - X4
     - A servo can settle in a false state that no 1.2 V circuit reaches.
     - low
     - ``railda check-servo`` holds the sparam bench's operating point of the sign-off run to a
       start-up from 0 V of its own at every corner and, in the complementary cell, each source
       to half its cell's current; CI runs it. The other benches' operating points are not
       compared, and the start-up bench has no servo case of its own. The study also flags
       drains or gates outside 0 to VDD and overflows.
     - ``tests/test_servocheck.py``; ``summary`` in ``studies/cell_forms.py``

Repairs after the fourth review
-------------------------------

A fourth review of the work up to ec82172 read the change since 94e8ac3 against the rules for
our own checks and drew 24 random single-line mutants over ``railda/`` (seed 20261223), each run
against ``pytest -x tests`` on a copy; 17 were killed. Rows P1 to P8 are its items and M13 to
M18 the six mutants that lived. P9 was found while mending P2. Each new case of P1, P2 and P9
was run against the code before its fix, and each case of P3 to P5 and M13 to M18 against its
mutant (or the limit moved) on a copy, with the test file of the changed module; every one
fails there and passes on the mended code.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - ``railda check-servo`` passed a start-up table with drain 3 at ``nan`` over its last 60
       of 400 points against a bench state at -99.6 V ("within 0.0 mV"), and judged a flat
       table that ended at 5 us on its own last 3 us.
     - high
     - The start-up's end is refused for a value that is not a finite number (the column is
       named), for a last time short of the run's 30 us, and for a table that is not a time
       column and four node columns.
     - ``test_start_up_with_a_value_not_a_number_refused``,
       ``test_start_up_with_an_infinite_time_refused``,
       ``test_start_up_that_stopped_early_refused`` (5 and 29.9 us),
       ``test_garbled_start_up_table_refused``
   * - P2
     - The ladder's current rule read its currents from the Tcl's plan lines with ``float()``:
       a section 1 current of ``nan`` passed the rule and Magic ran, a ``nan`` bar ended in a
       bare ``ValueError``, and a section 1 recorded at 0.133 A was held to 0.133 A.
     - high
     - The plan reader refuses a field that is not a finite number as an unreadable plan line,
       naming the line, and a recorded current more than 1e-5 from the ladder's own
       ``section_currents``. ``railda draw-ladder`` and the current table both read the plan
       through it.
     - ``test_plan_field_not_a_finite_number_refused``,
       ``test_plan_cell_not_a_finite_number_refused``,
       ``test_plan_current_other_than_the_ladder_s_refused`` in
       ``tests/test_ladder_layout.py``
   * - P3
     - No case held the 1e-6 dB agreement of the levels' ac gains in ``railda compare-p1db``;
       with ``> 1e6`` every case passed.
     - medium
     - Levels 0.9e-6 dB apart pass and 1.1e-6 dB apart are refused, in both signs, with the
       level runs replaced by hand figures.
     - ``test_levels_ac_gains_just_inside_agreement``,
       ``test_levels_ac_gains_just_outside_agreement_refused``
   * - P4
     - check-servo's 2 mV settling limit and 10-point floor had cases at 5.9 mV and 2 points
       only; with a 5 mV limit every case passed.
     - medium
     - Spreads of 1.9 mV (settled) and 2.1 mV (refused); tails of 9 points (refused) and 10
       points (judged).
     - ``test_settling_limit_edges``, ``test_tail_point_floor_edges``
   * - P5
     - The ladder plan's limit of a bar against its diode had one case, a 3.0 um side against
       the 4.8 um limit; with the other inset every case passed.
     - medium
     - Section 3's 4 um bar on a 4.8 um diode is accepted and on a 4.79 um diode refused, for
       the n and the p diode.
     - ``test_bar_against_the_diode_edges``
   * - P6
     - The ESD ladder's note (HBM current and the wiring) named section 1's met5 bar (89%) as
       the second-tightest path, where its generated table gives the VDD met3 left of section
       1's p diode at 90%. The active core's note (Benches) gave the drains 0.06 to 0.10 V at
       the cold corners, where its table gives 0.054 V at ff and -40 C.
     - low
     - Both lines now say what the tables give: 95%, 90% and 89% for the three tightest paths,
       and 0.054 to 0.098 V.
     - the current table and the core table, each checked against its build in CI
   * - P7
     - Six mutants lived; M13 to M18 below.
     - low
     - A case for each.
     - M13 to M18
   * - M13
     - ``drain_c >= drain_need + drain_oxide`` to ``- drain_oxide`` in ``choose_spirals``:
       a drain section could be chosen that cannot hold its devices and the spirals' oxide.
     - medium
     - A case where the oxide decides the fit: 1561 fF of devices and 40 fF of oxide against
       the 1600 fF of the only drain spirals at r.
     - ``test_drain_oxide_decides_the_fit``
   * - M14
     - ``stop = frequencies[-1]`` to ``frequencies[0]`` in the linear model's parts deck.
     - medium
     - The deck's one sweep is held to the first and last frequency of the grid given.
     - ``test_parts_deck_sweeps_the_model_s_grid``
   * - M15
     - A layer's centre height ``bottom + thickness / 2`` to ``bottom + thickness * 2`` in the
       Greenhouse sum. The met5-over-met4 case used 10 um strips, whose mean distance does not
       depend on the height.
     - medium
     - 1 um strips, 1.5575 um apart by the layers' centres, against a hand figure of 0.078158 nH
       (the mutant gives 0.0712 nH).
     - ``test_narrow_met5_over_met4_strip_hand_calculation``
   * - M16
     - The start-up deck's spirals from 2 to 3 ohm; the deck gave every spiral a fixed 2 ohm.
     - medium
     - Each spiral gets its pi-model's DC resistance at the corner (the kit's met5 and met4
       cards at the corner's temperature, the vias and the skin term); a design with m-derived
       half sections, which the deck does not draw, is refused. On the default design with its
       servo at 0.85 V the start-up now lies 0.03 to 1.03 mV from the bench at the seven
       corners, where 2 ohm a spiral gave 12.50 to 21.13 mV (the gain cell note, What is not
       built).
     - ``test_start_up_lines_are_the_pi_models_at_dc`` (each resistor against ngspice's DC
       resistance of its pi-model at ss and 125 C, within 1e-4),
       ``test_start_up_deck_refuses_another_line``, ``test_start_up_refuses_half_sections``;
       ``studies/servo_lines.py``
   * - M17
     - The 3 us tail taken from the second-last point instead of the last.
     - low
     - A result can move: after a long last step, points more than 3 us before the end enter
       the tail. A case with three points 50 mV off between 26 and 27 us and a last step of
       1 us.
     - ``test_tail_is_measured_from_the_last_point``
   * - M18
     - ``length < least_length - 1e-9`` to ``<=`` in the transistor reader.
     - low
     - A result can move at a length of exactly the model's least less 1e-9 um, which a sized
       design can hold. The case takes that length and refuses one 1.1e-9 um under.
     - ``test_model_range_rounding_allowance``
   * - P8
     - ``core``, ``devices``, ``design``, ``bias``, ``report`` and the ladder's layout module
       imported each other in a circle, held open by imports inside functions.
     - medium
     - The kit's device names, model ranges, the transistor and the record readers are in
       ``railda/primitives.py``, and ``bias`` reads its records through them. The table writer
       and the check of committed tables are in ``railda/tables.py``. ``railda build`` renders
       the ladder's Tcl, not ``core``. No module of ``railda/`` but the command line imports
       inside a function. The default design's build (netlists, Tcl, line table, core parts,
       linear model) and its sizing were compared byte for byte before and after: identical
       but for the path of the Tcl's procedures, which named the scratch copy.
     - the generated-table checks of CI; the whole test suite
   * - P9
     - Found while mending P2: the ladder's Tcl reader took a diode side of ``nan``, which
       ``railda check-ladder`` passes in an equal split and against the netlist, both judged
       by differences.
     - medium
     - A side that is not a finite positive number is refused.
     - ``test_layout_side_not_a_positive_number_refused_in_an_equal_split``

The divided cell and the line at r = 0.7
----------------------------------------

Rows Y1 to Y6 are the findings of the architecture's seventh review round, in our own words,
with the run or test that covers each; Z1 and Z2 were found while building them. The figures
are those of ``studies/line_choice.py``, ``studies/divided_cells.py`` and
``studies/division_budget.py``, run on 2026-12-22 (doc/line_synthesis.rst, doc/gain_cell.rst).
Step 7b is not finished: the p1db bench's steady state of a servo is not built, and no divided
cell is the default design yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1
     - At Z0 the grid's middle gate section holds at most 0.874 pF and the complementary cell's
       sections carry 973, 853 and 699 fF, so the only lines at r gave a drain cutoff of
       3.35 GHz. The 600 fF splits hold still more.
     - high
     - The sized design's ``line_choice`` lets a gate section fall below Z0, down to a share of
       it, where its devices and oxide alone exceed Z0's capacitance, and chooses among the pairs
       at r by the least gate capacitance or the highest lowest drain cutoff. Down to 0.9 of Z0
       the cell's lines run at 49.0, 45.7 and 50.0 ohm with a lowest drain cutoff of 4.78 GHz. A
       taper (``taper``) lets each stage's cell differ. The 600 fF splits are not sized with the
       divided cell yet; ``study:esd_splits`` stays pending.
     - ``test_gate_section_below_z0_where_its_devices_exceed_it``,
       ``test_least_gate_impedance_edges``, ``test_choice_rules_by_hand_in_either_library_order``,
       ``test_tapered_build_measures_each_stage``; ``studies/line_choice.py``
   * - Y2
     - Division at the same density keeps neither the gain nor the supply margin: the wide cell
       puts more output conductance on the drain line and more Miller term on its gate.
     - high
     - The series MIM and the sources' coupling MIM are sized from the wide cell's measured input
       with the drain line's load, and the division is judged from its measured two-port at
       every corner. The loss is larger than the width explains (Z1). Cells at L = 0.25 um were
       compared and lose more S21. k = 0.6 draws 22.95 mA at ff and 125 C.
     - ``studies/divided_cells.py``, ``studies/division_budget.py``
   * - Y3
     - The bias law cannot be built of kit devices.
     - high
     - Step 7c, not taken up here.
     - not covered yet
   * - Y4
     - The held P1dB of a servo design is optimistic, and its settled figure needs the servo's
       steady state, which a short transient does not reach.
     - high
     - Not built yet. The comparison's P1dB figures are the 5 ns bench's, said so in its table;
       on every divided complementary cell that bench left one or two corners unmeasured,
       because the low step lay more than 0.15 dB from the ac gain.
     - not covered yet: ``da:spec:p1db/schematic`` says so
   * - Y5
     - Under division a buffer that senses the line nodes would move the divided cells by the
       line's DC load.
     - high
     - Under division the buffer senses ``vb``; the cells move by 1.0 to 1.9% for 200 uA at
       every corner where the operating point is the intended one.
     - ``test_buffer_senses_vb_under_division``; the bias bench in the comparison
   * - Y6
     - The division's corner term was overstated from k at 2 GHz.
     - low
     - k is quoted from each corner's own run: for the 15 + 30 cell 0.77 at tt, 0.80 at ss and
       0.73 at ff at -6 dBm, and at tt the measured k lies within 0.5% of Cs / (Cs + Cin).
     - ``test_division_against_the_series_capacitance_by_hand``; the k column of the comparison
   * - Z1
     - Behind a series MIM the gate no longer sits on the line: the drain's swing reaches it
       through Cgd, which adds gm Cgd / (Cs + Cgg) of output conductance. The divided 18 + 36
       cell carries 7.24 mS where the same cell undivided carries 4.17 mS and the 12 + 24 cell
       2.76 mS, and the lowest S21 at tt falls from 7.23 to 5.03 dB on the same lines.
     - high
     - Division is taken at k = 0.75 to 0.86, where the gain still holds; the lowest S21 falls
       from 4.56 dB at k = 6/7 to 3.99 dB at k = 0.75.
     - ``test_divided_two_port_from_the_undivided_one``; ``studies/division_budget.py``
   * - Z2
     - The bias bench's loaded operating points of every servo design fall, at some corner or
       Monte Carlo sample, into a state with ``vp`` at VDD, the sources off and the servo's
       sense node at 99 V (21.6% at ss and 125 C for the 15 + 30 cell); nodesets, gmin steps and
       a DC sweep of the load reach the same state.
     - high
     - No divided cell is built into the default design until the bench, or the servo's sense
       network, reaches the intended state at every corner and sample.
     - the load shift column of the comparison; ``da:spec:p1db/schematic``
