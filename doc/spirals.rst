Spiral library
==============

The lines of the amplifier use square met5 spirals with an inner radius of 55 um, a width of
10 um and a spacing of 2 um, from 1 to 3.5 turns in half-turn steps. The library is defined in
``designs/spirals.yaml`` and each spiral is a cell named after its turn count, such as
``spiral_t2p5``.

Coil
----

The coil starts at its inner end, one pitch past the lower left corner of the innermost ring,
and runs counter-clockwise. Ring k has a centre-line half size of 60 um + 12 um k, and the
path steps out to the next ring at the lower left corner, so every pair of neighbouring sides
is exactly one pitch apart. A coil of N turns has 4N sides. The inner end drops through a
6 x 6 array of via4 cuts to a met4 underpass, which leaves straight down under the bottom sides
and comes back up to met5 one pitch outside the coil. Each lead ends 20 um past that point in
a 10 x 10 um pin on met5. With whole turns both pins leave below the coil; with half turns
the ``outer`` pin leaves above it.

The class ``railda.spiral.Spiral`` returns this path as a list of straight segments, in the
direction of current, from the ``outer`` pin to the ``inner`` pin. The KLayout generator, the
inductance and the schematic all read that list, so they describe the same coil.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Connects to
   * - ``outer``
     - met5
     - outer end of the coil
   * - ``inner``
     - met5
     - inner end of the coil, through the met4 underpass

Layout and schematic
--------------------

``railda spirals`` draws each cell into ``build/spirals/`` with KLayout's Python module. A met5
resistor marker (72/13) covers the coil from the edge of the inner via landing to the outer
end of the last side, so Magic extracts one ``sky130_fd_pr__res_generic_m5`` between the two
pins. The schematic is that resistor, with W equal to the coil width and L computed from the
geometry model, never read back from the layout.

L is the centre-line length of the marked coil. We chose to follow Magic's own rule for bent
resistors rather than mark a straight stretch, so that the extracted resistor stands for the
whole coil. In ``tests/test_layout.py`` Magic 8.3.629 extracts a U-shaped strip with a 470 um
centre line as exactly 470 um, and a strip bent like one spiral turn as its centre line too.
We did not see a U-shaped strip read as 473.33 um with this Magic, and every spiral passes
LVS in ``signoff`` with L taken from the centre line.

Inductance
----------

The design value is the Greenhouse sum over every drawn segment, leads and underpass included.
Each segment adds its self inductance as a rectangular bar of its width and the layer's
thickness from the kit's Magic technology file, and each parallel pair adds the mutual
inductance of two filaments at the geometric mean distance of the two strips. The sign of a
mutual term follows the current in the two segments; perpendicular pairs add nothing. The
vertical distance between met4 and met5 enters the distance of the underpass to the coil.

The modified Wheeler expression for a square coil (Mohan and others, "Simple accurate
expressions for planar spiral inductances", section II) checks the sum, with the inner
diameter of 110 um and an outer diameter taken as the mean of the drawn outline's width and
height. The two agree within 10% at every spiral but the 1.5-turn coil, where Wheeler is
16.7% lower. There the half turn makes the coil asymmetric and the outer lead is 32 um long,
which the expression cannot see. That spiral stands in the pending list as
``miss:wheeler_spiral_t1p5``.

The tests compare one mutual term, one self term and the Wheeler value of the 2-turn coil
with hand calculations, and a closed square loop with Grover's closed form.

Resistance
----------

The DC resistance adds the met5 and met4 squares of the whole path and the two via landings,
with the sheet and via resistances of the kit's Magic technology file (29 mohm per square for
met5, 47 mohm for met4 and 0.38 ohm per via4 cut). That file gives the typical values without
a temperature, and we take them as the 27 C figure.

In simulation the kit's ``sky130_fd_pr__res_generic_m5`` gives 27.5 mohm per square at 27 C,
about 5% less than Magic. Its model card sets rsh = 27.5 mohm with tc1 = 3.5e-3 per K and
tref = 30 C, which would give 27.2 mohm at 27 C, but ngspice 45 drops the card's tref with a
warning and applies the temperature terms from 27 C. ``test_met5_sheet_resistance_as_simulated``
in ``tests/test_pimodel.py`` simulates a 10 um by 1000 um strip and holds it to 27.5 mohm per
square within 0.02%, which tells the two figures apart.

Pi-model
--------

Each spiral enters simulation through a single-pi model after Yue and Wong ("Physical
modeling of spiral inductors on silicon", section III), written by ``railda build`` into one
include file, ``spirals_pi.spice``. The subcircuit of ``spiral_t2p5`` is ``spiral_t2p5_pi``
with the pins ``outer``, ``inner`` and ``sub``, so a bench never calls the layout cell by
mistake.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - series L
     - the Greenhouse sum
   * - series R, DC
     - the kit's ``res_generic_m5`` over the met5 path and ``res_generic_m4`` over the
       underpass, so it follows the resistance corner and temperature, plus the via cuts
   * - series R, skin
     - the rise of the metal resistance at the band centre, 1.75 GHz for the default design,
       as a fixed resistor
   * - feed-through C
     - met5 over met4 overlap capacitance at each place where the underpass crosses a turn
   * - oxide C
     - met5 and met4 area and fringe capacitance to substrate from the kit's Magic
       technology file, half at each pin
   * - substrate R and C
     - a stated substrate of 10 ohm cm over an effective depth of 10 um, under half the
       drawn metal at each pin

The fringe of an edge that faces the next turn across the 2 um spacing ends on that turn,
and met5 over met4 is shielded by the met4, so both are left out of the oxide capacitance.
Counting every edge gave 31% and 32% above the extracted capacitance at 3 and 3.5 turns. With
the shielding the pi-model lies 4% to 19% below the figure of ``signoff``, whose extraction
also counts the coupling of the underpass to the turns, within the 25% that
``tests/test_pimodel.py`` holds it to.

Figures
-------

.. include:: spiral_table.rst

All six cells pass ``drc``, ``lvs`` and ``pex`` in ``signoff run signoff/da.toml``. The
planted fault ``spiral_spacing_cut`` cuts the library spacing to 1 um, below the 1.6 um met5
spacing rule, and ``drc`` fails on it.
