Active core
===========

The active core ``da_core`` holds everything of the amplifier but the eight spirals: three
common-source gain cells, a PMOS current source at each drain, the replica that sets the gate
bias, the ESD ladder, the two line terminations, the padding capacitors and the decoupling.
``railda build`` renders it and its subcell ``esd_ladder`` from the sized design into
``build/da/``, and the spirals enter the benches through ``da_lines``, a subcircuit of their
pi-models. Every element of both cells is a kit device. ``esd_ladder`` is drawn
(doc/esd_ladder.rst); ``da_core`` is not, so ``signoff`` holds the specification rows to the
schematics, and the esdcap bench's own ladder is the extracted one.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``g1`` ``g2`` ``g3``
     - gate-line nodes: cell gates, diode pairs and padding
   * - ``gt``
     - gate-line end, through the gate termination to the bias node ``vb``
   * - ``d1`` ``d2`` ``d3``
     - drain-line nodes: cell drains, drain sources and padding
   * - ``dt``
     - drain-line end, through the drain termination to VDD
   * - ``iref``
     - reference current into the replica
   * - ``VDD`` ``VSS``
     - 1.2 V supply and ground

``esd_ladder`` has the ports ``g1 g2 g3 VDD VSS``. Each gate node carries a
``diode_pw2nd_05v5`` from VSS and a ``diode_pd2nw_05v5`` to VDD, section 1 first. It is drawn
by Magic from the same sections; its layout, guard rings, HBM wiring and capacitance by corner
are in doc/esd_ladder.rst.

Gain cells and bias
-------------------

Each gain cell is an ``nfet_01v8_lvt`` of 20 fingers of 10 um at L = 0.18 um. The replica is
the same device with 2 fingers, diode connected at ``iref``, where the bias cell's mirror feeds
it with the reference current, 500 uA at tt by design; it runs at the cells' current density,
so each cell carries ten times the reference current. The bias cell's buffer drives ``vb``,
which is decoupled by 40 pF and biases the gate line through the gate termination, until the
gate nodes sit at the replica's gate (doc/bias.rst). The reference is a constant-gm cell, so
the cells' current rises when hot and gm is held closer than with a fixed current; its
resistor's process corner still spreads gm between ss and ff (the rows "Cell 1 current" and
"Cell 1 gm" of the table "Operating point by corner" under Figures).

The first core's benches fed ``iref`` from an ideal 500 uA source through a 1 kohm filter.
Until step 5a the studies below ran that way, and each names its run.

We chose a 200 um cell at the shortest length rather than the 200 to 300 um cells at 0.25 um
of the plan. ``studies/cell_sweep.py`` sizes the lines for each candidate and runs the tt
linear model. At 0.25 um a 240 um cell finds no drain spirals within 2% of r, and a 200 um
cell needs 3 and 3.5-turn spirals on most sections and gives 5.94 dB of lowest S21. The same
cell at 0.18 um gives 8.10 dB with 1.5-turn spirals at both gate ends, because its gate
capacitance is 338 fF rather than 412 fF. A 160 um cell at 4 mA gives 6.44 dB.

Drain feed
----------

A ``pfet_01v8`` source of 40 fingers of 10 um at L = 0.18 um feeds each drain. The sources
mirror an 8-finger diode, which a copy of the replica (``sink``) feeds with the reference
current, so by the mirror ratios each source carries k = 0.5 of its cell's current. The
sources sit at a lower source-drain voltage than the diode, and the sink runs with little
drain voltage when cold, so they carry less, least at the cold corners (the row "Source 1
current" under Figures). The drain termination carries the rest. This is the fixed-k feed of the plan, and the drain-feed study
compares it with the other two.

The mirror node ``vp`` carries 10 pF to VDD. Without it the sources' gates move with the
drain signal through their gate-drain capacitance and feed it back into every drain, and the
linear model missed the bench by up to 0.36 dB at ss and 125 C. With it the model agrees
within 0.05 dB on S21 at every corner.

Terminations and decoupling
---------------------------

Both terminations are ``res_generic_po``, 48.2 ohm per square at the typical corner, so they
follow the resistance corner by about 15%. The gate termination is 34 ohm and the drain
termination 44 ohm rather than Z0, because the lower values flatten the gain (see "Flat gain
at r = 0.7" below). The type is a decision of the sized design (``terminations.kind``):
``generic``, or parallel strips 5.73 um wide and at least 1 um long of ``res_high_po``
(``high``) or ``res_xhigh_po`` (``xhigh``), whose ohms come from the kit's model of a strip, its
heads and body on their effective widths (``railda.core.termination_strips``). Each emitted
termination of every type is held to its ohms within 1% by ngspice at tt
(``test_terminations_against_ngspice``). The types are compared under "Line ends and
terminations on the bench".

The drain termination carries DC current. The kit gives no current limit for poly or for its
contacts. The kit's technology LEF for the high-density cells gives 0.36 mA per mcon cut at a
junction temperature of 90 C, and a row of cuts across the resistor head at the 0.36 um mcon
pitch carries 1.0 mA per um of width. We hold the poly to half of that, 0.5 mA per um, and
draw it for the cells' whole current of 15 mA, because the sources fall short of k at the cold
corners. That makes it 30 um wide, or six strips of 5.73 um.

VDD carries 40 pF, 36 pF of it behind 5 ohm of poly, as the supply study with the bond wire
asked (``studies/vdd_bondwire.sp``). The ``vb`` node carries 40 pF to VSS. All capacitors are
``cap_mim_m3_1`` in plates of at most 30 um, with the top plate on the signal node.

Padding
-------

Padding brings each section to its capacitance from the line synthesis. The drain sections
also hold the sources' drain capacitance, about 150 fF each at tt, measured at the sizing's
estimate of the drain level. A padding below the least MIM plate of 1 um is
left out.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``benches/sparam.sp``
     - operating point, then ``.sp`` from 0.1 to 6 GHz in 50 MHz steps, with DC-blocked ports
     - S-parameter rows, and the bias, current, gm, gds and headroom of each cell and source
   * - ``benches/esdcap.sp``
     - the amplifier's operating point sets the gate bias, then an AC drive of a second ladder
       held at that bias
     - ``cap_n_ff``, ``cap_p_ff``
   * - ``benches/supply.sp``
     - operating point, the bias cell drawn from VDD with the core
     - ``idd_ma``, ``iref_ua``, ``iref_dev_pct``
   * - ``benches/bias.sp``, ``benches/startup.sp``
     - the bias cell's operating point and load, and its start-up (doc/bias.rst)
     - ``load_shift_pct``, ``settle_us``, ``startup_share_pct``
   * - ``benches/p1db.sp``
     - ac analysis at 2 GHz, then a transient at 2 GHz over a low step at -20 dBm and a drive
       that steps up 1 dB every 5 ns from -14 dBm, with the post script ``benches/p1db.py``
     - ``in_p1db_dbm`` against the ac gain, the low step's gain, and at that drive the least
       headroom of the cells' drains, their gates and the sources, each gate's swing and the
       highest drain voltage

``benches/p1db.sp`` drives the amplifier at 2 GHz from a 50 ohm source. It first runs an ac
analysis of the same deck and source at 2 GHz, and the transducer gain there,
``20 log |2 v(port2)|`` for a 1 V source, is the small-signal gain that P1dB is read against. The
transient then holds the source's available power at -20 dBm for the 2 ns lead-in and the
first step, and from the second step raises it in 1 dB steps from -14 dBm to -1 dBm. Each
step lasts 5 ns, and its last 2 ns (four periods) are measured after 3 ns of settling. The
post script ``benches/p1db.py`` takes the FFT of the output over each step's window, gives
the gain as the output power at the fundamental, V^2 / 2R, less the available power, and
interpolates the input at which the gain has fallen 1 dB below the small-signal gain. The
output's DC block is 20 pF, so that it recharges within a step when the drain level moves
under drive as a bias tee's would in a CW measurement; 1 uF there left the output off its
steady state and put P1dB 0.7 dB high at tt.

Because the reference no longer comes from the transient, an offset between the FFT and the ac
analysis would pass into P1dB at about three times its size. The low step guards against it:
the post script fails when the low step's gain lies more than 0.15 dB from the ac gain. The
tolerance comes from the scatter at every corner in the table below, -0.128 dB (tt and -40 C)
to +0.058 dB (ss and -40 C). The step sits at -20 dBm rather than near -30 dBm, because the kit
diodes' series resistance of about 1 nohm leaves ngspice an internal node whose current it
resolves only coarsely. At -30 dBm the diodes' charging current is a few tens of uA, and the
transient's gain came out 0.37 dB under the ac gain at tt, where a copy with ``rs_int = 0`` on
the six diodes lies 0.018 dB under it. At -20 dBm the copy shows the gain 0.05 to 0.07 dB
compressed at every corner, so the rest of the scatter on the kit's devices is the diodes'
artifact. Higher up the artifact fades, and P1dB on the kit's devices lies within 0.07 dB of
the copy's at every corner. A copy with ``rs_int = 0`` is a study copy only, because netgen
reports the parameter as a property error against any layout.

At the P1dB drive the post script also reports three headrooms, with the operating point's
Vdsat and threshold of each device: the least Vds - Vdsat of the cells (the drain side), the
least gate voltage less the cells' threshold (the gate side), and the least Vsd - Vdsat of
the sources. It also gives each cell's gate swing, half the peak-to-peak voltage over the
step's window, and the highest drain voltage. The table "At the P1dB drive by corner" under
Figures names the side with the least headroom at each corner. At ff and 125 C, ss and 125 C
and tt and 125 C the drains swing down to Vdsat or below it first, while the gates keep 0.14
to 0.20 V above threshold. At tt and -40 C, ss and -40 C and ff and -40 C the gate troughs
reach the threshold first (0.038 V under it at ss and -40 C) while the drains keep 0.054 to
0.098 V. At tt both sides keep 0.02 to 0.06 V. The gate swing is not
the incident 0.158 V of -6 dBm: ``g1`` carries the incident wave times the magnitude of
1 + S11, and the gates further down the line carry less.

The bench's cost is counted in Newton iterations on the kit's devices. The previous bench
(commit 94e8ac3: 22 steps of 7 ns from -16 dBm after a 10 ns lead-in, default options) took
2,863,169 iterations at tt, 25 a time point. Nearly all of them come from the diodes' internal
nodes: a copy with ``rs_int = 0`` runs the new schedule with a sixth of the points and a
sixtieth of the iterations. Three levers were tried: the schedule, ``vntol`` and the
integration. The schedule (5 ns steps from -14 dBm, whose P1dB lies 0.005 dB from that of 7 ns
steps) halves the simulated time. A looser ``vntol`` cuts the iterations a time point. The
default of 1 uV can hold back only nodes near 0 V, the output port among them, because
elsewhere 1e-3 of the node's voltage is far larger, and while the diodes' current is resolved
coarsely those nodes rarely meet it. 0.1 mV takes the iterations of the same schedule from
1,467,397 to 214,050. It adds 0.1 mV to each node's tolerance of 1e-3 of its voltage, so it
matters most at nodes near ground. The deck sets it for itself. In the ``[spice]`` table of
``signoff/da.toml``, which applies to every bench, it kept the bias bench's operating point at
ss and -40 C from converging with 200 uA pushed into a gate node: gmin and source stepping
failed, and ngspice's transient fallback settled with ``g1`` at -0.28 V and every cell off.
Gear integration did not help, and in the review's runs a larger ``abstol`` (1e-9 and 1e-8)
made the bench slower. The bench takes 214,050 iterations at tt, 7.5% of the previous bench's,
and its P1dB lies 0.051 dB from the previous bench's steps read against the same ac gain.

.. include:: p1db_variants_table.rst

.. include:: p1db_corners_table.rst

Both tables come from ``python3 studies/transient_cost.py`` run on 2026-12-21, five runs at a
time on an 8-core machine whose other cores ran CI, so the seconds are those of a loaded
machine and the iterations are the budget. The transient benches that ``signoff run`` simulates at every corner cost, at
tt:

.. include:: transient_table.rst

``railda compare-p1db`` holds the bench to a second simulation of our own at tt: one transient
from the operating point at each of five levels within 1 dB of the bench's P1dB, 40 ns at
10 ps each, the output's fundamental fitted by least squares over the last 30 periods, and
P1dB interpolated against the ac gain of the same deck. It fails when the two differ by more
than 0.15 dB. On 2026-12-21, after the ladder was drawn, it gave -7.611 dBm at tt against
the bench's -7.621 dBm. CI runs it after ``signoff run``.
``test_small_signal_gain_against_the_sparam_bench`` holds the ac gain within 0.1 dB of the
sparam bench's S21 at 2 GHz at tt (0.04 dB apart, from the different output block) and the
low step within the tolerance.

``railda compare-linear`` runs the sparam bench at every corner with our own ngspice runs,
then measures each part of the core at that bench's operating point (cells and sources as
two-ports, each gate node's diodes, each padding capacitor, the spirals' DC resistance and the
two terminations looking into the core) and cascades them in the linear model. It holds the
cascade to the bench within 0.3 dB on S21 and 1 dB on S11 over the band.

A hazard of the kit's diode models
----------------------------------

The kit's ESD diode models carry a series resistance of 0.6 nohm (p) and 0.98 nohm (n), which
ngspice 45 keeps as an internal node. Rounding at that node leaves a phantom DC current of
tens of uA at every gate node with a p diode, of a size and sign set by the order of the
solve (KLU and the default solver disagree). The gate line takes no real DC current. With the
first core's ideal reference the phantom current ran through the gate termination and a 1 kohm
bias filter, and the replica lost it, so the cells ran below their nominal 5 mA. The bias
cell's buffer now holds the gate nodes at the replica's gate and supplies the phantom current
itself, up to the designed 200 uA of either sign; every bench prints it as ``gate_dc_ua`` (the
row "Gate line DC current" under Figures), and ``studies/diode_artifact.py`` shows the effect
in five lines (doc/bias.rst). In a first form of the esdcap bench, which fed all four gate
ports of the core from one node, the phantom current moved the measured gate bias by 10 mV.
The ladder is therefore sized 1% above its total.

Drain feed
----------

``studies/drain_feed.py`` builds the core with each of the three feeds of the plan and runs the
P1dB and sparam benches at every corner with the bench's reference current. All use the same
``pfet_01v8`` sources of 40 fingers of 10 um at L = 0.18 um, and the gate and drain
terminations of 34 and 44 ohm.

* fixed k: the mirror of the chosen design (8 fingers, k = 0.5 by the ratios) and one of
  6 fingers (k = 0.67);
* tracking: an amplifier sets the sources' gate so that a drain replica at 1/40 of a section,
  fed through 40 x 3 times the drain termination, sits at 0.80 V, so the real termination
  carries a fixed current;
* servo: the same amplifier holds the average of the three drains at 0.75 V.

The amplifier is a PMOS pair (``pfet_01v8_lvt``, L = 1 um) on an NMOS mirror, biased from a
copy of the replica, with its inputs at half the sensed and target levels. Its loop is far
slower than a 7 ns step of the P1dB bench, so the bench sees the servo's drain levels of the
undriven amplifier and not its correction of the shift under drive.

.. list-table::
   :header-rows: 1

   * - Feed
     - Worst P1dB (dBm)
     - Least headroom at P1dB (V)
     - Lowest S21 at ff, 125 C (dB)
     - Source drain C at tt (fF)
     - Drain 3 level (V)
   * - fixed k, 8-finger mirror
     - -7.68
     - 0.008
     - 5.81
     - 149
     - 0.63 to 0.72
   * - fixed k, 6-finger mirror
     - -7.49
     - -0.043
     - 5.75
     - 166
     - 0.68 to 0.77
   * - tracking, 0.80 V
     - -7.87
     - -0.008
     - 5.70
     - 147
     - 0.65 to 0.75
   * - servo, 0.75 V
     - -7.62
     - 0.004
     - 5.72
     - 144
     - 0.69 to 0.72

The table comes from ``python3 studies/drain_feed.py`` run on 2026-12-20. Each feed ran at
the one setting listed. We did not search each feed for its best k or target, nor vary the
sources' length and width, so the table compares the feeds at comparable settings rather
than at their optima.

The worst P1dB lies at a cold corner for every feed (ss and -40 C for the chosen one) and
the best at a hot corner, -5.8 dBm for the fixed feed and -4.8 dBm for the servo. With the
ideal reference current the cells carry the same current at every corner, so at -40 C they
have 2.5 to 3 dB more gain and reach the same drain swing at a lower input. Of the drains and
the sources, the cells' drains have the least headroom at P1dB, near zero at every corner, and
a feed can only move the balance between the two. That bench did not measure the gate side.
On the placed bias the gates reach their threshold first at the three cold corners (The P1dB
bench, above), so the drain swing alone does not set compression there. We
keep the fixed feed with the 8-finger mirror: it has the best worst-corner headroom and the
highest S21 at ff and 125 C, its worst P1dB lies within 0.2 dB of the best, and it needs no
amplifier. Its P1dB misses the row at tt, tt and -40 C, ss and -40 C and ff and -40 C, by up
to 1.7 dB at ss and -40 C. A bias that holds gm rather than current would take the extra
gain out of the cold corners, and that is where the row is taken up again.

The drain levels follow ``railda.design.drain_levels``, from the termination's current and each
drain spiral's DC resistance at the corner's resistance and temperature.
``test_drain_levels_against_the_bench`` holds it to the sparam bench within 2 mV at tt.

Flat gain at r = 0.7
--------------------

At r = 0.7 the first core's gain fell with frequency at the hot corners, by 4.1 dB over the
band at ss and 125 C, while it stayed within 1 dB at -40 C. ``studies/line_ends.py`` takes the
cascade of the core's measured parts at every corner, which agrees with the bench within
0.05 dB, and changes one thing at a time. The table gives the worst corner of each row for
the core with 34 and 44 ohm terminations (run on 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst ripple (dB)
     - at
     - Lowest S21 (dB)
     - at
     - Highest S11 (dB)
   * - the built core
     - 2.72
     - ff_cold
     - 4.57
     - ss_hot
     - -14.6
   * - spiral resistance near zero
     - 4.85
     - ff_cold
     - 5.56
     - ff_hot
     - -10.5
   * - spiral resistance halved
     - 3.74
     - ff_cold
     - 5.72
     - ff_hot
     - -13.1
   * - substrate branches shorted
     - 3.18
     - ff_cold
     - 4.81
     - ss_hot
     - -13.8
   * - cells' output conductance removed
     - 3.10
     - ss_hot
     - 5.05
     - ss_hot
     - -14.3
   * - terminations 50 and 50 ohm
     - 3.82
     - ss_hot
     - 4.47
     - ss_hot
     - -11.8
   * - terminations 30 and 50 ohm
     - 3.02
     - ff_cold
     - 4.54
     - ss_hot
     - -15.7
   * - terminations 50 and 40 ohm
     - 3.40
     - ss_hot
     - 4.54
     - ss_hot
     - -11.7
   * - terminations 34 and 44 ohm
     - 2.72
     - ff_cold
     - 4.57
     - ss_hot
     - -14.6
   * - terminations 45 and 60 ohm
     - 3.92
     - ss_hot
     - 4.40
     - ss_hot
     - -12.5
   * - degeneration 5 ohm, 5 pF
     - 3.34
     - ff_cold
     - 3.40
     - ss_hot
     - -15.4
   * - degeneration 10 ohm, 10 pF
     - 5.78
     - ff_cold
     - 3.00
     - ff_hot
     - -14.8

The spirals' resistance makes the tilt: with it near zero the sparam bench itself gives
1.60 dB instead of 2.58 dB at ss and 125 C (a run with the pi-models' resistors set to
1 uohm). Its change over temperature and corner is what no single design flattens, because
the same line that tilts down at ss and 125 C peaks at ff and -40 C once it is compensated.
Lower terminations are the strongest remedy. A gate termination below Z0 reflects part of
the gate wave at low frequency, where the line loses little, and costs nothing at S11, which
improves. The study's search over both terminations in 2 ohm and 4 ohm steps on the same
cascades finds no pair below 2.66 dB of worst ripple (40 and 36 ohm), and pairs from 34 and
44 ohm to 38 and 40 ohm lie within 0.06 dB of it. We take 34 and 44 ohm, which keeps the
best S11 of them, -14.6 dB. A degenerated cell, whose gm rises with
frequency, lowers the gain everywhere and peaks the cold corners further, so it is not
used. With the ideal reference current the ripple stays above the row at ss and 125 C
(2.58 dB) and ff and -40 C (2.67 dB) in the bench. Like P1dB, it depends on the gain spread
that the bias network is to narrow.

Line ends and terminations on the bench
---------------------------------------

The gain does not tilt one way. On the placed bias the sparam bench falls from 7.49 dB at
0.5 GHz to 5.03 dB at 2.25 GHz at ss and 125 C, rises from 7.55 dB to 10.28 dB at 3 GHz at ff
and -40 C, and stays within 0.4 dB at tt. A change that moves every corner's slope alike trades
one of those corners against the other, so the flatness row can be met only by a change that
narrows the spread between them: less of the spirals' resistance, or a compensation that moves
with it. The kit's met5 moves from -40% (ff, -40 C) to +58% (ss, 125 C) of its tt value, and the
compensation that today's lines carry, terminations below 50 ohm, would have to fall where the
spirals' resistance rises. ``studies/termination_resistors.py`` (run on 2026-12-21) gives each
resistor type at the seven corners, in percent of its tt value:

.. include:: termination_table.rst

No kit resistor falls where met5 rises: every type rises at ss and 125 C and falls at ff and
-40 C, as the spirals do. The direction that helps is the opposite one, ohms that fall when hot
and at the high-resistance corner, because the low end of the band follows the terminations and
the top follows the spirals' loss. The kit's types differ in how far they go the wrong way:
``res_generic_po``, which the terminations are drawn in today, rises 28% at ss and 125 C,
``res_high_po`` 18% and ``res_xhigh_po`` 15%, and ``res_xhigh_po`` does not move with
temperature at tt. At ff and -40 C they fall by 18%, 16% and 15%.

``studies/line_end_bench.py`` (run on 2026-12-21) builds each variant from a copy of the sized
design with ``railda build``, so the synthesis pads it to Z0, holds r and derives any half
section, and runs the sparam bench at the seven corners. Every variant shares the design's cells
and bias. The variants are the four pairs of lines that the grid allows within 2% of r (the two
placements of the gate cutoff, see doc/line_synthesis.rst), symmetric ends, m-derived half
sections at m = 0.5, 0.6 and 0.7 at all four ends and at m = 0.6 at either pair of ends, and
terminations of the three poly types at gate and drain values from 30 to 40 and from 40 to 50
ohm. A variant whose operating point no 1.2 V circuit can reach (a drain above VDD or a gate
below ground, at any corner) is listed with that state in place of its figures.

.. include:: line_end_table.rst

Three attempts are recorded there, none of which meets 2 dB at every corner.

* The line pairs: today's lines are the best of the four. The mirror image and the two pairs of
  the lower placement (4.72 GHz) raise the worst ripple to 3.65 to 6.01 dB at ss and 125 C and
  lose up to 4.1 dB of the lowest S21, because they carry 3-turn spirals on most sections.
* The line ends: no pair of lines holds r within 2% with even one symmetric end. The m-derived
  half sections make the ripple worse at every m (4.68 dB and more at ss and 125 C at all four
  ends, 2.78 dB at the terminations alone) and cost up to 3.8 dB of the lowest S21. Each adds two
  spirals with their resistance, and the library's steps (0.31, 0.73, 1.06, 1.69, 2.25 and
  3.12 nH) leave the arm's spiral far from its value.
* The terminations: ``res_generic_po`` finds no pair below 2.68 dB (34 and 48 ohm).
  ``res_high_po`` gives 2.33 dB at 34 and 48 ohm and ``res_xhigh_po`` 2.10 dB at 36 and 48 ohm,
  the least worst ripple found, 2.10 dB at both ss and 125 C and ff and -40 C. Two of the
  neighbouring ``res_xhigh_po`` pairs (32 and 44, 37 and 50 ohm) put the sparam bench's operating
  point at ss and 125 C in a false state with the drains at 1.8 to 4.0 V, and half sections at
  the terminations with 36 and 48 ohm put it there at tt. The kit models the type's body with a
  voltage coefficient that grows as the strip shortens; strips of 4 um or more kept the three
  pairs out of those states but lost the gain in flatness (2.29 dB at 36 and 48 ohm).

We keep today's lines and terminations. ``res_xhigh_po`` at 36 and 48 ohm has the best figure,
but its neighbours fall into false states, so its operating point cannot be trusted without a
check of every bench's state. ``res_high_po`` at 34 and 48 ohm was built into the default
design and run through ``signoff run`` locally on 2026-12-21: its flatness was 2.33 dB at ff and
-40 C, and the bias bench's operating point at ss and -40 C with 200 uA pushed into ``g1`` fell
into a false state with ``g1`` at -0.28 V, every cell off and the buffer's pass device at 6.6 mA,
so the met ``bias_load_shift`` row read 100%. A DC sweep of that load on the same build reached
200 uA without the jump in steps of 2 and 5 uA, and with it in steps of 8 and 10 uA, and in steps
of 4 uA the cells' current alternated between solutions 10% apart: the kit diodes' phantom
current, tens of uA of either sign, adds to the bench's load there. On the default design the
same sweep alternates between solutions up to 2.8% apart in cell 1's current in steps of 2 uA,
so the bench's figure at ss and -40 C carries that much of the solve; it stands in the pending
list as ``miss:bias_load_shift_solve``. The flatness row stays in the pending list with the
best figure of 2.10 dB.

Figures
-------

.. include:: core_table.rst

On the placed bias the schematic meets the gain, S11, ESD capacitance, supply and bias rows at
every corner; the ESD capacitance rows are read on the extracted ladder, which adds 14.5 fF (n)
and 65.5 fF (p) of wiring to the diodes (doc/esd_ladder.rst). It misses the flatness row at ss
and 125 C and ff and -40 C, and, at the crossings of the passives against the transistors, at
tt and ss at -40 C with low passives and at tt at 125 C with high passives, as "Flat gain at
r = 0.7" explains. It misses the P1dB row at every corner. At the hot corners the drains reach
Vdsat first, because the constant-gm reference raises the cells' current when hot and the
drains fall with it (doc/bias.rst compares the first core's ideal reference). At the cold
corners the gate troughs reach the cells' threshold first.
