Gain cell: the complementary cell against the plain cell
========================================================

The default design keeps the plain cell: a 20-finger ``nfet_01v8_lvt`` under a 40-finger
``pfet_01v8`` current source whose gate sits on the fixed feed's mirror, with the drain
termination returned to VDD. The complementary cell is built as a decision of the sized design
and compared with it below at every corner; no variant of it that the line synthesis accepts
holds the lowest S21 at ss and 125 C, so it is not the default.

The complementary cell as built
-------------------------------

``cell_form`` in the sized design chooses the form:

================================ ================================================== ========================
Key                              Meaning                                            Held to
================================ ================================================== ========================
``cell_form.kind``               ``plain`` or ``complementary``                     one of the two
``cell_form.coupling_pf``        MIM from the cell's gate node to its source's gate 0.2 to 2 pF
``cell_form.bias_ohm``           ``res_xhigh_po`` from ``vp`` to the source's gate  100 kohm to 2 Mohm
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
