Line synthesis
==============

The gate line and the drain line are artificial transmission lines of three sections, each
built from four library spirals. The first and last spiral of a line are its half sections,
so each belongs whole to the one inner node beside it, and a spiral between two inner nodes
is shared half and half. With spirals of L/2, L, L and L/2 every node sees a section
inductance of L.

Gate line
---------

Each gate node carries the n and p ESD diodes at their operating bias, the gain cell's AC
input capacitance and half the oxide capacitance of the spirals on either side. The diode
capacitance is measured by an ngspice AC run of the kit's ``diode_pw2nd_05v5`` and
``diode_pd2nw_05v5`` with the gate node at the cell's gate bias and VDD at 1.2 V, so the n
diode is reverse biased by the gate bias and the p diode by VDD less the gate bias. The cell's
input capacitance comes from its Y parameters in an AC run at its bias, with the drain loaded
by half of Z0 as the drain line loads it, so the overlap and Miller share are both in.

A section is matched when L = Z0^2 C. The spirals come from the half-turn grid, so the
section capacitance is taken as L / Z0^2 and a padding capacitor closes the difference to the
devices and spirals. Padding can only add, so the spirals are chosen for the least total
capacitance that still holds every node's devices, which puts the gate cutoffs as high as the
grid allows.

A cell with a large input can carry more devices and oxide than Z0 allows a section of the
grid. The sized design's ``line_choice`` then lets a gate section fall below Z0, down to
``least_gate_share`` of Z0 (0.8 at most, where a section alone reflects -19 dB), by taking the
capacitance of its devices and oxide with no padding. Each section's image impedance,
sqrt(L / C), is in the line table, and S11 is judged at every corner by the sparam bench. Among
the pairs of lines that hold r, ``line_choice.rule`` takes either the least gate capacitance
(``least_capacitance``, the first pair found, which keeps the gate cutoffs high) or the
highest lowest drain section cutoff (``highest_cutoff``). The default design keeps every gate
section at Z0 by the first rule.

The complementary cell of 12 fingers with 24-finger sources coupled by 1.1 pF shows what the
choice costs. At Z0 its sections carry 973, 853 and 699 fF against the 916 and 770 fF that
today's first two gate sections allow, so the only lines that hold r put a 3.0-turn spiral in
section 1 with 376 fF of padding, a gate cutoff of 4.72 GHz and a drain cutoff of 3.35 GHz.
With gate sections down to 0.9 of Z0 the synthesis takes gate spirals t1p5, t3p5, t1p0, t2p5
and drain spirals t2p5, t3p5, t2p5, t2p5, whose gate sections run at 49.0, 45.7 and 50.0 ohm
and whose lowest drain cutoff is 4.78 GHz, by either rule. The linear model at tt then gives
a lowest S21 of 7.23 dB and S11 of -17.2 dB, against 5.53 dB and -12.6 dB at Z0. Down to 0.8
of Z0 the highest cutoff takes 41 ohm sections and loses again (5.36 dB, S22 -10.0 dB). These
figures come from ``studies/line_choice.py``, run on 2026-12-22.

Drain line
----------

The cutoff of a matched section is 1 / (pi Z0 C), so the drain line runs at r times the gate
cutoff when its section capacitance is C_g / r. The drain spirals are then chosen so that
every section's cutoff ratio, computed from L and C, lies within 2% of r at sizing, the
bound that the emitted netlist is held to. On the half-turn grid no drain spirals came within
1% for the 200 um cell. ``railda check-lines`` reads only the inductors and
shunt capacitors of the netlist, skips the deck's title line and reads every ngspice scale
factor. The planted fault ``r_inverted_ratio`` pads the drain to C_g r instead, and that check
fails on it. The drain spirals stay as sized, so the patched build has fc_d / fc_g near 1.00
rather than 1/r.

Padding is derived by ``railda build`` from the decisions in ``designs/da.sized.yaml``, so a
change to the synthesis reaches the built netlist without sizing again. The drain capacitance
includes the PMOS drain sources' output capacitance.

Line ends
---------

Each of the four line ends, the gate's port and termination and the drain's termination and
port, is a decision of the sized design (``line_ends``), of one of three kinds.

.. list-table::
   :header-rows: 1

   * - Kind
     - At the end
   * - ``whole``
     - the end spiral as the synthesis chooses it, its whole inductance in the end section
       (the default design)
   * - ``symmetric``
     - the end spiral is the library's nearest to half its neighbour's inductance, so that the
       end section is a whole section cut at the middle of its series arm
   * - ``m_derived``
     - an m-derived half section (the reference paper on distributed ESD protection, section
       II-A) between the end spiral and the port or termination: a series spiral of m L / 2,
       and at the outer node a shunt arm of a spiral of (1 - m^2) / (2 m) L and a MIM of
       m C / 2, L and C being those of the end section; m lies from 0.3 to 0.9

A symmetric end constrains the synthesis, which then takes only end spirals of half their
neighbour. For the default design's sections no pair of lines holds r within 2% with even one
symmetric end, so such a design is refused with the synthesis's message.

The half sections are derived by ``railda build`` from the end sections, as the padding is.
Each spiral is the library's nearest to its value, and the MIM is drawn as the padding is. In
``da_lines`` the end spiral then starts at the node ``OUTER_half``, the series spiral joins that
node to the outer node, and the arm runs from the outer node to ``OUTER_arm``, where the MIM
returns it to ground. The MIM sits in ``da_lines`` beside the spirals, because it belongs to the
lines that ``da_top`` places around the core; ``da_top`` is not drawn yet, so no layout holds
it. The linear model and the ideal netlist carry the half sections, and ``railda check-lines``
reads them: it prints each half section's series and arm inductance and its arm capacitance,
and computes the sections' cutoff ratios without them. ``railda compare-linear`` refuses a
design with half sections, because its deck measures none.

Placement of the cutoffs
------------------------

``choose_spirals`` takes a share of the highest gate cutoff (``cutoff_scale``) and returns, of
all pairs of lines whose cutoff ratio lies within 2% of r, the one whose gate line's lowest
section cutoff lies nearest that share. For the default design's sections the half-turn grid
holds four such pairs only (``studies/line_end_bench.py`` lists them). Their lowest gate
cutoffs are 6.09 GHz (today's pair and its mirror image) and 4.72 GHz (two pairs), so the
placement takes two values. A third would need spirals off the half-turn grid, or a looser
ratio than the 2% that ``railda check-lines`` holds. The reference paper met the same limit
and left its m-derived half sections out of the design on its grid of turns.

ESD diodes
----------

The kit lowers the diode capacitance at ff and more at -40 C, so every diode is sized to hold
its section's share at every corner of the specification, with the gate node at that
corner's replica bias and 1% of margin (doc/core.rst gives the reason). A total is judged by
its least value over the corners. For the default design this is ff at -40 C, where the n
diodes sum to 303.1 fF and the p diodes to 303.1 fF (``designs/da.sized.yaml``). At tt the
same diodes give about 1.23 and 1.14 times as much, and the synthesis uses the tt values.

``railda build`` does not trust the recorded totals. It measures the diode coefficients at
all seven corners again, sums each polarity from the sized diodes and refuses a design whose
least total falls below the specification's, or whose record differs from the sum.

Example design
--------------

The default design (``designs/da.yaml``) has a decreasing split of 300 fF in the ratio 3:2:1
and the core of doc/core.rst, with gain cells of 200 um by 0.18 um at 5 mA. The table's cell
and source capacitances come from AC runs at tt with the replica's gate bias and the drain at
0.83 V, the level that the drain termination would leave at the mirror's nominal k.

.. include:: line_table.rst

Linear model
------------

``railda build`` also writes a scikit-rf model of the whole amplifier: the spiral pi-models,
the cell's and drain source's measured Y parameters, the diodes as capacitors, the padding and
the core's terminations of 34 and 44 ohm, as a cascade of two-line ABCD sections. The same
design with the cell reduced to its input capacitance, transconductance, output conductance
and output capacitance is written as an ideal-L netlist, and ngspice's ``.sp`` of that netlist
agrees with the cascade within 1e-6 dB and 1e-5 degrees from 0.1 to 6 GHz, the bound that
``test_ideal_netlist_matches_cascade`` holds, and with half sections at all four ends or at
either pair of them, ``test_ideal_netlist_with_half_sections_matches_cascade``. The netlist
carries its values to 15 digits: in a run of that test on 2026-12-21 with nine digits, an S11
null near -50 dB left the two 1.5e-6 dB apart.
At tt and 27 C the model gives the figures below (``build/da/linear_figures.yaml``, from the
build named under the table above). It takes the drain at the sizing's estimate and the
replica's own bias, so its lowest S21 lies 0.5 dB above the transistor-level bench at tt. The cascade of
``railda compare-linear``, built from the parts at the bench's own operating point, agrees
with the bench within 0.05 dB (doc/core.rst). They are not sign-off figures.

============================== =======
Figure                         Value
============================== =======
Lowest S21, 0.5 to 3 GHz       8.37 dB
S21 peak to peak               0.43 dB
Highest S11                    -16.3 dB
Highest S22                    -17.3 dB
Group-delay spread             56.4 ps
============================== =======

``make benchmark`` runs ``scripts/benchmark_linear.py``, which times one ngspice ``.sp`` run
of the ideal netlist and 200 evaluations of the same model in the same run. On this machine,
on 2026-12-20, ngspice took 11.4 ms and one evaluation 1.06 ms, a ratio of 10.8. Most of the
ngspice time is starting the process. A run with the kit's models loaded takes a few seconds.
