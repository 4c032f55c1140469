Gain cell: the complementary cell against the plain cell
========================================================

The default design keeps the plain cell: a 20-finger ``nfet_01v8_lvt`` under a 40-finger
``pfet_01v8`` current source whose gate sits on the fixed feed's mirror, with the drain
termination returned to VDD. The complementary cell is built as a decision of the sized design
and compared with it below at every corner; undivided, no variant of it that the line synthesis
accepts holds the lowest S21 at ss and 125 C. Divided at the same current density and on a line
whose gate sections may fall below Z0, the complementary cell of 15 or 16 fingers holds S21,
S11, the supply and the held P1dB at every corner the bench measured (Divided cells at every
corner, below). It is not the default yet, because the bias bench's loaded operating points of
every servo design we ran fall into a false state at some corner or sample, and the p1db bench
does not yet reach the servo's steady state.

The complementary cell as built
-------------------------------

``cell_form`` in the sized design chooses the form:

================================ ================================================== ========================
Key                              Meaning                                            Held to
================================ ================================================== ========================
``cell_form.kind``               ``plain`` or ``complementary``                     one of the two
``cell_form.coupling_pf``        MIM from the cell's gate node to its source's gate 0.2 to 2 pF
``cell_form.bias_ohm``           ``res_high_po`` from ``vp`` to the source's gate   100 kohm to 2 Mohm
``feed``                         the servo and its target level, which sets ``vp``  ``servo`` required
``terminations.drain_return``    ``vdd``, or ``coupled`` through a MIM to VDD       ``coupled`` required
``terminations.drain_return_pf`` the return MIM                                     72.3 to 200 pF at 44 ohm
================================ ================================================== ========================

A missing or garbled key is refused with its name, and so is each value just past its limit
(``tests/test_core.py``). The least return MIM is the one whose reactance at 0.5 GHz is a tenth
of the termination. The 100 kohm floor keeps the gate resistor's noise at 2 GHz behind the
coupling MIM.

In ``da_core`` each source's gate is its own node ``pgK``, coupled to ``gK`` by the MIM (top
plate on ``pgK``) and fed from ``vp`` by the resistor; the servo's amplifier drives ``vp`` so
that the drains' average sits at the target, and the drain termination runs from ``dt`` to
``dt_return``, which the return MIM ties to VDD, so it carries no DC current and each source
carries its cell's.

The sizing measures the whole cell as one two-port: the cell and its source on one drain, the
source's gate behind the drawn MIM and resistor, at the gate level where the source carries the
cell's current (``devices.balancing_source_gate``). The linear model and ``railda
compare-linear`` take that two-port, so both transconductances and both capacitances enter
them; on the 12-finger variant ``compare-linear`` stayed within 0.025 dB of the sparam bench's
S21 and 0.78 dB of its S11 at every corner (run of 2026-12-21 on the variant's copy). The
same cell without its source gives the cell's own input; the difference is the section's part
``source_gate``, which the ideal netlist draws as the coupling MIM in series with the rest of the
source's gate, ``check-lines`` counts in series, and the synthesis names when a section cannot
hold it. ``test_complementary_cell_transconductance_by_hand`` holds the two-port's y21 at
0.2 GHz within 5% of gm_n + a gm_p, a = Cc / (Cc + Cgg_p), from each device's own operating
point.

Division and the taper
----------------------

A divided cell has a series ``cap_mim_m3_1`` from each gate-line node ``gK`` (bottom plate) to
its cell's gate ``cgK`` (top plate), and a ``res_high_po`` from ``vb`` holds ``cgK`` at the
replica's gate. The diodes stay on the line node, so the divided gate carries no diode current.
Both forms take it, as ``cell_form.division``:

=================================== ================================================ ===================
Key                                 Meaning                                          Held to
=================================== ================================================ ===================
``cell_form.division.series_pf``    the series MIM before each cell's gate           0.1 to 5 pF
``cell_form.division.bias_ohm``     ``res_high_po`` from ``vb`` to the divided gate  100 kohm to 2 Mohm
``taper``                           each stage's cell fingers, stage 1 first         whole numbers
=================================== ================================================ ===================

The series MIM's range takes k = Cs / (Cs + Cin) from 1/2 to 9/10 against cell inputs of 0.1
to 0.5 pF. Under division the bias cell's buffer senses ``vb`` itself, because the divided
gates sit exactly at ``vb`` while the line nodes carry the line's DC load across the
termination and spirals. The sizing measures the divided cell as one two-port from its line
node, with the MIM and the resistor as drawn, so the linear model, ``railda compare-linear``
and the section's part ``cell_input`` take the divided input; the ideal netlist draws that part
as the MIM in series with the gate behind it, and ``check-lines`` counts it so.
``test_division_against_the_series_capacitance_by_hand`` holds the measured k at 2 GHz and tt
within 0.5% of Cs / (Cs + Cin), Cin from the plain cell's own y11, and the divided input within
2% of Cs Cin / (Cs + Cin); the divided gate's resistor adds about 3 fF of its own to Cin.

A taper gives each stage's cell its own fingers. That stage's source, coupling MIM and division
MIM scale with its cell from the ones recorded for ``cell``, so every stage keeps the sources'
share of its current and the same k; a source that would not come to a whole number of fingers
is refused. The sizing then measures one two-port for each distinct stage and the lines take
each section's own parts. A design without a taper, or with equal cells, builds exactly the
netlist of equal cells.

Divided cells at every corner
-----------------------------

``studies/divided_cells.py`` widens the complementary cell from 12 + 24 fingers to 14 to 20
fingers at the same current density (the replica and its mirror unchanged, so each cell draws
1/k times the current), and sizes its series MIM and its sources' coupling MIM at tt from the
wide cell's measured input with the drain line's load, so that its gate section carries what the
12 + 24 cell's does. Its lines come from the synthesis with gate sections down to 0.9 of Z0 by
the highest drain cutoff (Line synthesis, Gate line), the same lines for every such cell: gate
spirals t1p5, t3p5, t1p0, t2p5 at 49.0, 45.7 and 50.0 ohm, drain spirals t2p5, t3p5, t2p5, t2p5,
lowest drain cutoff 4.78 GHz. Each variant is built and judged as ``studies/cell_forms.py``
judges its variants. At -6 dBm a held drive of ``railda compare-p1db``'s level deck gives the
largest line node swing, the largest divided gate swing and their ratio k in cell 1, at every
corner. The table is the run of 2026-12-22; the P1dB columns are those of today's p1db bench,
whose 5 ns levels read the servo's held state, and "none" is a corner whose low step lay more
than 0.15 dB from the ac gain. The last column is the bias bench's largest change of any cell's
current under the 200 uA load.

.. include:: divided_cell_table.rst

Reading the table:

- Division lifts the held P1dB at every corner and moves the worst corner from ff and -40 C
  (gate side) to ff and 125 C (the drains). At k = 0.8 (15 + 30) the worst measured figure is
  -5.47 dBm, and at k = 0.75 with the reference resistor at 2.0 um (16 + 32) -5.30 dBm with
  every corner measured; undivided, step 7a's best gave -6.85 dBm.
- Division costs gain, more than the width alone explains (Where the gain goes, below): the
  lowest S21 falls from 4.56 dB at k = 6/7 to 4.38, 3.99, 3.26 and 2.60 dB at k = 0.8, 0.75,
  2/3 and 0.6, and now binds at ff and -40 C at the bottom of the band, where the line's low-end
  deficit (Active core, Flat gain at r = 0.7) adds to it. With 0.53 dB of P1dB and 0.38 dB of
  S21 margin, 15 + 30 is the balanced point; 16 + 32 with the 2.0 um resistor has 0.70 and
  0.18 dB.
- k by corner follows the MIM corner: the 15 + 30 cell runs at 0.77 at tt, 0.80 at ss and 0.73
  at ff, so division is deepest where the gain is highest.
- A taper with the middle cell two fingers smaller lifts the worst held P1dB by 0.5 dB and costs
  1.2 to 1.4 dB of the lowest S21. Cells at L = 0.25 um cost 1.8 dB of S21 or more. The plain
  cell divided at 27 + 54 draws 29.7 mA at ff and 125 C.
- The supply stays far inside the row: 17.92 mA at ff and 125 C for 15 + 30, 20.00 mA for 16 +
  32 with the 2.0 um resistor, 22.95 mA for k = 0.6.
- The bias bench's loaded operating points of every servo design fell, at some corner or in some
  Monte Carlo sample, into a state with ``vp`` at VDD, the sources off, the drains near 0.2 V and
  the servo's sense node at 99 V, which no 1.2 V circuit reaches (for 15 + 30, 21.6% at ss and
  125 C and two of the 30 samples at tt; for 16 + 32 with the 2.0 um resistor, four of the 30
  samples, and its sparam bench overflowed a ``res_xhigh_po`` body in one more). Nodesets on the servo's nodes,
  gmin steps, ``noopiter`` and a DC sweep of the load from zero all reached the same state; a
  transient ramp of the load stopped on a timestep too small. The plain divided cell has no
  servo and none of these states.

``railda compare-linear`` on the copies of 15 + 30 and of 16 + 32 with the 2.0 um resistor stayed
within 0.012 dB of S21 and 0.44 dB of S11 at every corner, and ``railda check-servo`` found the
sparam bench's operating point within 0.5 mV of a start-up from 0 V at every corner (runs of
2026-12-22 on those copies).

Where the gain goes
-------------------

A cell 1/k times wider puts 1/k times its output conductance on the drain line, and behind a
series MIM its gate no longer sits on the line's low impedance: the drain's swing reaches it
through Cgd, and gm turns that into more output conductance, gm Cgd / (Cs + Cgg).
``studies/division_budget.py`` swaps each part of the 12 + 24 cell's two-port for the divided
18 + 36 cell's on the same lines at tt (run of 2026-12-22):

.. include:: division_budget_table.rst

The input and the transfer change nothing, as the sizing intends; the whole loss is in the
output admittance, a third of it from the width and two thirds from the divided gates.
``test_divided_two_port_from_the_undivided_one`` holds the divided two-port to the undivided
one reduced by the series MIM, within 1%: on an 18-finger plain cell at tt, Cgd of about 45 fF
behind 0.5 pF lifts the output conductance from 1.9 to 4.7 mS at 2 GHz.

Comparison at every corner
--------------------------

``studies/cell_forms.py`` sizes each variant with ``railda size``'s own function (so the
synthesis chooses its spirals and pads it to Z0 and r, and the diodes follow its gate bias),
builds it in a copy of the project, draws its ladder, and runs ``signoff run signoff/da.toml
--only spec`` there: the sparam, esdcap, supply, p1db, bias and startup benches at the seven
corners. The first row is the default design from the local sign-off run of 2026-12-21.

.. include:: cell_form_table.rst

The table is that of the run of 2026-12-21. A P1dB of "none" is a corner whose post script
refused the sweep, because the gain at the low step lay more than 0.15 dB from the small-signal
gain; the worst P1dB of such a row is the worst of the corners measured. "Least source share" is
the least of any source's current over its cell's in the sparam bench at any corner.

Reading the table:

- The complementary cell lifts P1dB at every corner: the 12 + 24 cell at 1.1 pF reaches
  -5.67 dBm at tt, -4.78 at tt_hot and -3.76 at ss_hot, where the plain cell gives -7.62,
  -7.88 and -7.31, and -7.14 dBm at ff and -40 C against -8.18. Its worst corner is still ff
  and -40 C, bound on the gate side (the gate trough reaches the cell's threshold).
- It draws 12.9 to 16.9 mA at ff and 125 C against 23.67 mA, because the termination carries no
  current and the cells have 10 to 14 fingers.
- It loses S21 at ss and 125 C: 2.98 to 3.78 dB against the row's 4 dB. The coupled source adds
  256 fF to each gate section (a 12-finger cell's own 188 fF beside it), the synthesis takes
  longer spirals, and the gain falls at the top of the band (ripple 3.2 to 3.7 dB).
- More fingers fit only with less coupled gate: 14 and 16-finger cells with 28 and 32-finger
  sources at 1.1 pF, and 14 with 42, left no pair of drain spirals within 2% of r, and the
  sizing refused them. 14 fingers with 28 at 0.6 pF reach 3.55 dB, and 14 with 20 at 1.1 pF
  3.78 dB, still under 4 dB, and the latter's P1dB falls to -8.23 dBm at ff and -40 C: the gain
  that S21 needs is the gain that P1dB cannot take.
- A shorter reference resistor (more current on the constant-gm law) raised S21 at ss and
  125 C by 0.2 to 0.3 dB and moved P1dB at ff and -40 C by -0.2 to -0.3 dB; with it and the
  servo's target at 0.65 V the worst measured P1dB is -6.85 dBm (ff and -40 C), the best of the
  study, at 3.27 dB of S21.
- Ten fingers: S21 3.13 dB at ss and 125 C, and the p1db bench refused two corners (tt_hot,
  ff_hot), where the gain at the low step lay more than 0.15 dB from the small-signal gain.
- With a reference resistor of 1.8 um the sparam bench's operating point at ff and 125 C passed,
  on its way, through an excursion that overflowed the behavioural body of a servo sense resistor
  (``res_xhigh_po``: ``2.9e234 out of range for ^``), which voids the run in ``signoff``; the
  point it then reached agrees with a start-up from 0 V within 0.4 mV (``railda check-servo``
  on that variant's copy). The study marks the corner as an overflow.
- The plain cell with its drains held at 0.85 V by the servo reaches -7.79 dBm at ff and -40 C
  (the sources' headroom binds) and holds S21, but draws 25.08 mA at ff and 125 C, over the
  24 mA row.

The hand budget (doc/cell_budget.rst) gave the 12 + 24 cell at 1.1 pF -9.55 dBm at ff and
-40 C; the bench gives -7.14 dBm, 2.4 dB better. The hand model's drain side, scaled from the
plain cell's bench with its DC termination, is what it got wrong, as that note expected.

What is not built
-----------------

- ``railda check-servo`` holds the sparam bench's operating point of a sign-off run to a
  start-up from 0 V of our own at every corner (the bias and the core on a 1 us VDD ramp, the
  lines at DC, to 30 us), within 50 mV on each drain and on ``vp``, and, in the complementary
  cell, each source to at least half its cell's current; CI runs it, and on a design without a
  servo it says so and judges nothing. On the study's variants it gave 0.2 to 1.6 mV for the
  complementary cells and 12.5 to 21.1 mV for the plain cell with its servo at 0.85 V, whose
  termination current ran through the 2 ohm a spiral that the start-up then gave its lines.
  Each spiral now takes its pi-model's DC resistance at the corner, and the same plain cell
  lies 0.03 to 1.03 mV from the bench at the seven corners, against 12.50 to 21.13 mV with
  2 ohm a spiral (``studies/servo_lines.py``, run on 2026-12-21). The other benches' operating
  points (p1db, supply, bias, esdcap) are not compared, and the start-up bench itself has no
  servo case: the start-up of the check stands in for it. The default design places no servo.
- The complementary cell's coupling MIM and resistor have no HBM figure: the HBM bench is not
  built.
- No variant meets P1dB at ff and -40 C, so the row stands pending with the plain cell's
  figures and the best complementary figure.
