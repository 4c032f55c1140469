Active core
===========

The active core ``da_core`` holds everything of the amplifier but the eight spirals: three
common-source gain cells, a PMOS current source at each drain, the replica that sets the gate
bias, the ESD ladder, the two line terminations, the padding capacitors and the decoupling.
``railda build`` renders it and its subcell ``esd_ladder`` from the sized design into
``build/da/``, and the spirals enter the benches through ``da_lines``, a subcircuit of their
pi-models. Every element of both cells is a kit device. Neither cell is drawn yet, so
``signoff`` holds the specification rows to their schematics.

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
``diode_pw2nd_05v5`` from VSS and a ``diode_pd2nw_05v5`` to VDD, section 1 first.

Gain cells and bias
-------------------

Each gain cell is an ``nfet_01v8_lvt`` of 20 fingers of 10 um at L = 0.18 um. The replica is
the same device with 2 fingers, diode connected through a 1 kohm poly filter, and the
reference current of 500 uA that enters at ``iref`` runs it at the cells' current density.
Its gate is ``vb``, which is decoupled by 40 pF and biases the gate line through the gate
termination, so each cell carries ten times the reference current. Until the bias network
exists the benches feed ``iref`` from an ideal 500 uA source, the same at every corner. The
cell current then stays between 4.0 and 4.5 mA (below the nominal 5 mA, see the hazard
below), while gm runs from 40 mS at ss and 125 C to 60 mS at ff and -40 C. This gives the
spread of the gain between corners, which the bias network is meant to take out.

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
drain voltage when cold, so they carry 0.9 to 1.7 mA, a k of 0.2 to 0.4. The drain
termination carries the rest. This is the fixed-k feed of the plan, and the drain-feed study
compares it with the other two.

The mirror node ``vp`` carries 10 pF to VDD. Without it the sources' gates move with the
drain signal through their gate-drain capacitance and feed it back into every drain, and the
linear model missed the bench by up to 0.36 dB at ss and 125 C. With it the model agrees
within 0.05 dB on S21 at every corner.

Terminations and decoupling
---------------------------

Both terminations are ``res_generic_po`` of Z0 at the typical corner, 48.2 ohm per square,
so they follow the resistance corner by about 15%. The drain termination carries DC current.
The kit gives no current limit for poly or for its contacts. The kit's technology LEF for
the high-density cells gives 0.36 mA per mcon cut at a junction temperature of 90 C, and a
row of cuts across the resistor head at the 0.36 um mcon pitch carries 1.0 mA per um of
width. We hold the poly to half of that, 0.5 mA per um, and draw it for the cells' whole
current of 15 mA, because the sources fall short of k at the cold corners. That makes it
30 um wide.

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
     - operating point with the reference current drawn from VDD
     - ``idd_ma``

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
solve (KLU and the default solver disagree). The gate line takes no real DC current, but in
the benches this phantom current flows through the gate termination and the bias filter, and
the replica loses it. The sparam bench prints the filter's drop as ``filter_drop_mv``, which
in mV is that current in uA. It is 37 to 61 uA, so the cells run at 4.0 to 4.5 mA rather
than their nominal 5 mA, and every gain figure carries that loss. In a first form of the
esdcap bench, which fed all four gate ports of the core from one node, the phantom current
moved the measured gate bias by 10 mV. The ladder is therefore sized 1% above its total.

Figures
-------

.. include:: core_table.rst

With the ideal reference current the schematic meets the gain, S11, ESD capacitance and
supply rows at every corner. It misses the flatness row at tt and 125 C, ss and -40 C and ss
and 125 C, where the spirals' resistance at r = 0.7 tilts the gain. The line-end and loss
study of the next step takes that up.
