ESD ladder
==========

``esd_ladder`` holds the diode pair of each gate-line node, section 1 first: a
``sky130_fd_pr__diode_pw2nd_05v5`` from VSS (n+ in p-well, anode VSS) and a
``sky130_fd_pr__diode_pd2nw_05v5`` to VDD (p+ in n-well, cathode VDD) at each of ``g1``, ``g2``
and ``g3``. Its ports, in order, are ``g1 g2 g3 VDD VSS``. The diodes are the sized design's
squares, which hold the 300 fF total of each polarity at every corner for a band of 30 mV either
side of each corner's gate bias (Architecture, ESD network). The sides are held to a 0.01 um grid,
because the kit's generator draws a diode about its centre and each edge must land on the
layout's 0.005 um grid.

.. image:: esd_ladder.png
   :width: 100%

The picture is drawn by ``scripts/ladder_picture.py`` from ``build/da/esd_ladder.gds`` in the
kit's KLayout colours.

How it is drawn
---------------

``railda build`` renders ``build/da/esd_ladder.tcl`` from the sized design with
``railda/templates/esd_ladder.tcl.j2``; the Tcl sources the procedures of
``layout/esd_ladder.tcl`` and records its plan (the cell's size, and each section's diode sides,
current, places and bar width) in comment lines. ``railda draw-ladder`` holds that plan to the
current rule below, runs Magic on the Tcl in a fresh folder and writes
``build/da/esd_ladder.gds``. A sizing that moves the diodes renders and draws the ladder again
with no other work. Nothing of the layout is committed but its generator, the template and the
picture.

Each section is a column, section 1 on the left:

- the p diode in the lower row, drawn by ``magic::gencell`` with the kit's
  ``sky130_fd_pr__diode_pd2nw_05v5``: the p+ body in its own n-well inside an n+ tap ring, and
  the generator's p+ tap ring outside the n-well;
- the n diode in the upper row, drawn with the kit's ``sky130_fd_pr__diode_pw2nd_05v5``: the n+
  body inside a p+ tap ring;
- on every ring a closed frame of via1 up to met2, and on the p diode's n+ ring a second frame of
  via2 up to met3;
- across each body, on a strip as wide as the section's bar, via1 to via4 from the body's met1
  up to met5; the body's met1, which the generator draws over the whole body with its contacts,
  brings the current to the strip;
- the section's bar of met4 and met5, from the p diode's body over the n diode's body to the top
  edge.

VSS is a met2 plane over the whole cell and VDD a met3 plane over the whole cell, each with a
window round every body (and the VSS plane round each p diode's n+ ring). The n diodes' p+ rings
and the p diodes' outer p+ rings join the VSS plane through their frames; the p diodes' n+ rings
join the VDD plane. Both planes reach the top edge.

Ports
-----

The top edge faces the gate line. ``g1``, ``g2`` and ``g3`` are labelled on met5 at the top end
of each section's bar, 4 um wide and 1 um deep; ``VDD`` is labelled on the met3 plane and ``VSS``
on the met2 plane, each along the whole top edge, 1 um deep. ``da_top`` brings each gate
spiral's end down to its bar on met5 from above the cell: the bars are the only met5 of the cell
and end at the top edge, so no met5 route crosses a diode, and the spiral ends land on the bars
at the sections' pitch of the cell (x of 11.66, 30.94 and 46.65 um from the left edge). The
core reaches VDD on met3 and VSS on met2 anywhere along the top edge.

Guard rings
-----------

Every diode lies inside a closed ring of the tap that matches it: a p+ tap ring to VSS around
each n diode, and an n+ tap ring to VDD in the same n-well around each p diode. The rings are
the generator's, with their contacts on all four sides. ``layout/guard_rings.py`` reads the GDS
and refuses a diode that lies in no hole of one merged shape of its matching tap, so a gap of
one grid step opens a ring; it also refuses a p diode whose ring sits in another n-well, and a
file, cell or layer it cannot read. Its cases are in ``tests/test_guard_rings.py`` (a closed
ring, a gap of one database unit, a ring of the wrong tap, no ring, a missing layer, an
unreadable file, and the built ladder). CI runs it on ``build/da/esd_ladder.gds``. Extraction
cannot see the rings; the script checks no design rule.

HBM current and the wiring
--------------------------

A 2 kV HBM discharge through 1.5 kohm from 100 pF peaks at 1.33 A and decays with a time
constant of 150 ns. Section 1 takes about 97% of it in the architecture's ladder (Architecture,
ESD network), so its wiring is drawn for the whole 1.33 A, and each of sections 2 and 3 for
10% of it (133 mA), more than three times the 3% that the two share. The VDD plane beside the n
diodes carries the sum, 1.6 A.

The kit's electromigration figures are for steady current and say nothing of a 150 ns pulse, so
the wiring is held to a heating rule of our own, with a rise of at most 100 K in any wire or cut:
a project margin far under the 535 K that takes aluminium from 125 C to its melting point. The
exponential pulse heats a wire as its peak held for half the time constant, 75 ns.

- A wire heats with no time to lose heat: I^2 (Rs L / W) t = c W H L dT, with c = 2.43 J/(cm3 K)
  for aluminium (2.70 g/cm3 and 0.90 J/(g K)), so the peak per um of width is
  sqrt(c dT H / (Rs t)). Sheet resistance and thickness are read from the kit's Magic
  technology file.
- A cut reaches its thermal steady state within a few ns, so it is a plug heated evenly and held
  at both ends by the metal: its rise is I^2 R Rth / 8 with Rth = h / (k A), and k = 100 W/(m K),
  a round figure below bulk tungsten's 173 W/(m K) for the liners. Each cut's resistance, size
  and height are read from the same file, and the cuts of a contact are counted as Magic's
  squares-grid places them; a test counts them again in the drawn GDS.

The rule at two points against a hand calculation (``tests/test_ladder_layout.py``): met1 of
0.125 ohm/sq and 0.36 um carries 96.6 mA/um, and one via4 cut of 0.38 ohm, 0.8 um and 0.505 um
carries 517 mA. ``railda draw-ladder`` refuses a plan with any wire or cut array short of its
share, naming it. The table of every path, generated by ``railda ladder-table`` and checked
against each CI build:

.. include:: esd_ladder_currents.rst

The tightest paths are the met2 of the VSS plane above section 1's n diode (95%), the met3 of
the VDD plane left of section 1's p diode (90%) and section 1's met5 bar (89%). The diode's own
contacts to its diffusion are the generator's full arrays; the kit's models give the diodes no
failure current, so the diodes themselves are not rated here.

Area
----

54.75 by 39.9 um, 2184.5 um2 (``esd_ladder.area_um2`` of the local run of ``signoff run
signoff/da.toml`` on 2026-12-21, which passed DRC in the kit's KLayout deck and Magic's full
rules, LVS with 6 devices and 5 ports, and extraction).

Capacitance by corner
---------------------

The ``esdcap`` bench holds a second ladder at each corner's gate bias with VDD at 1.2 V and reads
each polarity's capacitance at 1 GHz. On the extracted cell the wiring adds its capacitance to
both totals: Magic gives 23.8, 22.0 and 19.7 fF from ``g1``, ``g2`` and ``g3`` to VDD and 3.7,
4.8 and 5.9 fF to VSS (``build/signoff/da/netlists/esd_ladder.spice`` of the same run), from the
fringes of the planes' window edges and the frames beside each body's met1, and from the bars
where they cross the VDD plane. The extracted bench beside the schematic one, by
``studies/ladder_capacitance.py``:

.. include:: esd_ladder_table.rst

The bench's difference between the two cells, 14.5 fF of n and 65.5 fF of p at every corner,
is the sum of the extracted wiring capacitors to VSS (14.4 fF) and to VDD (65.5 fF), a second
reading of the same wiring.

The gate line's padding is drawn against the schematic's diodes. Once ``da_core`` is drawn and
places the extracted ladder, the synthesis must take the ladder's wiring (27.5, 26.8 and 25.6 fF
at ``g1`` to ``g3``) out of each gate section's padding, which is 68.0, 42.1 and 451.4 fF today;
the held schematic of ``da_core`` places the schematic ladder, so no bench of the amplifier sees
that wiring yet.

Planted faults
--------------

================================ ============================================================== =========================================
Fault                            Patch                                                          Caught by
================================ ============================================================== =========================================
``sec1_diode_dropped``           the Tcl template leaves out section 1's n diode                ``lvs:esd_ladder``
``sec1_diode_dropped_esd_cap_n`` the same patch                                                 ``spec:esd_cap_n``
``split_ascending``              the ladder's sections take the sized diodes in ascending order ``railda check-ladder`` on the netlist
``split_ascending_layout``       the same patch                                                 ``railda check-ladder`` on the layout Tcl
================================ ============================================================== =========================================

``railda check-ladder`` reads the netlist's areas and, with ``--layout``, the areas that the Tcl
places, and judges each against the split and the two against each other, naming a fault in
both views.
