# Railda

Railda sizes a three-stage distributed amplifier for SKY130 at a 1.2 V supply, for a receiver
that needs a broadband 50 ohm input over 0.5 to 3 GHz. The gate line carries distributed ESD
protection, a diode pair at each of its three nodes, and an on-chip constant-gm bias holds the
gain cells. Railda picks the spiral turn counts and device sizes, writes the netlists, layouts
and testbenches, and hands them to the sign-off command.

The first cells built are the spiral library: six square met5 coils from 1 to 3.5 turns, with
an inner radius of 55 um, a width of 10 um and a spacing of 2 um, each with a met4 underpass
for its inner end. One segment list feeds the layout, the inductance and the schematic. The
coil is drawn under a met5 resistor marker, so extraction sees one
`sky130_fd_pr__res_generic_m5` between the pins `outer` and `inner`. See
[doc/spirals.rst](doc/spirals.rst) for the coil and its figures.

Each spiral also has a single-pi model for simulation, `spiral_t2p5_pi` beside the cell
`spiral_t2p5`. The line synthesis picks the spirals of both lines on the half-turn grid,
sizes the ESD diodes at their weakest corner and pads every section to L = Z0^2 C, with the
drain line at C_g / r. A scikit-rf cascade of the whole amplifier gives S-parameters and
group delay in milliseconds. See [doc/line_synthesis.rst](doc/line_synthesis.rst).

The active core `da_core` and its ESD ladder `esd_ladder` are rendered as kit-device
schematics from the sized design: three 200 um gain cells at 0.18 um, a PMOS source at each
drain, the replica that biases the gate line, poly terminations, MIM padding and decoupling.
The `sparam`, `esdcap`, `supply` and `p1db` benches in `benches/` run on them at all seven
corners through `signoff`, and `railda compare-linear` holds the linear model to the `sparam`
bench at every corner. The studies of the drain feed and of the gain's tilt at r = 0.7 are
in `studies/`. See [doc/core.rst](doc/core.rst).

The gain cell's form is a decision of the sized design: the plain cell under its current
source, or the complementary cell, whose source's gate is coupled to the cell's gate node by a
MIM and set from the servo through a high-poly resistor, with the drain termination returned
through a MIM. Either form may be divided (a series MIM before each cell's gate, held at `vb`
through high poly) and tapered (each stage's cell fingers of its own), and the line choice may
let a gate section fall below Z0 where its devices exceed it. The default design keeps the plain
cell; the hand budget of the levers and the comparison of the forms at every corner are in
[doc/cell_budget.rst](doc/cell_budget.rst) and [doc/gain_cell.rst](doc/gain_cell.rst).

`esd_ladder` is drawn: Magic Tcl, rendered from the sized design, places the kit's diode
generators in their guard rings and wires them for the HBM peak, and `signoff` runs DRC, LVS
and extraction on it; the `esdcap` bench measures its extraction at every corner. A KLayout
script holds every diode to a closed ring of its tap. `da_core` and `bias` are not drawn yet.
See [doc/esd_ladder.rst](doc/esd_ladder.rst).

The bias cell `bias` feeds the core's replica from a constant-gm reference (the cells' device
at their density over a `res_high_po` resistor), with a native start-up device, and its
buffer holds the gate line at the replica's gate against the kit diodes' phantom DC current.
Every bench places it; the `bias` and `startup` benches measure its load shift and its
start-up. See [doc/bias.rst](doc/bias.rst).

## Set-up

On a fresh machine these two commands do all the set-up:

```
make signoff    # installs the package, sizes the default design into build/, builds it and signs it off
make test       # installs the package and runs the tests
```

`make signoff` never writes the committed `designs/da.sized.yaml`, so `signoff` can tell
whether the sizing still gives it. A new sizing is promoted with `make size`, which copies
`build/da.sized.yaml` over it.

CI runs `.ci/run`. It first runs `scripts/check_tools`, then installs what it uses, runs
`make test`, builds every layout and netlist from source, sizes the default design again into
`build/` and runs `signoff run signoff/da.toml` whole. `signoff` then checks that the sizing
gives the committed `designs/da.sized.yaml` again. Last, `layout/guard_rings.py` holds every
diode of the drawn ladder to a closed ring of its tap, `railda check-servo` holds a servo's
operating point to a start-up from 0 V, `railda check-oxide` holds the
pi-models to that run's extraction, `railda compare-linear` holds the linear model to the
`sparam` bench at every corner, and `railda compare-p1db` holds that run's P1dB at tt to a
steady-state drive of our own. Then each generated table of `doc/` is written again from
these runs and compared with the committed one, so that a table cannot outlive its design.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, benches and planted faults |
| Magic 8.3, netgen, KLayout | layout, extraction and the kit's rule decks, called by `signoff` |
| ngspice 45 | benches and studies |
| sky130A under `PDK_ROOT` | models, Magic technology file and rule decks |
| Python 3.11 | the `railda` package: numpy, scipy, optuna, jinja2, scikit-rf, pyyaml, pytest, klayout |

The machine must have ngspice 45, Magic 8.3, netgen, KLayout (the `klayout` program) and the
`signoff` command on its PATH, and the sky130A kit under `PDK_ROOT` with
`sky130A/libs.tech/combined/sky130.lib.spice` and `sky130A/libs.tech/magic/sky130A.tech`.
`.ci/run` first runs `scripts/check_tools`, which prints one line for each missing tool, wrong
version or missing kit file and stops CI before anything is installed or built. Run it alone
to check a machine by hand.

Every package that the specification names is served by PyPI, so none was replaced.

The sign-off command `signoff` is a tool that the project needs; it is installed on the
machine and is not part of this repository. Its last line is the verdict, and only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of rows, cells, benches and faults not yet built or met, which CI
prints. A stretch row of the specification gates nothing, and `signoff` refuses a pending row
under which nothing fails, so each stretch row is listed under a key of its own
(`stretch:nf_2g`, `stretch:s22_max`, `stretch:gd_spread`, `stretch:iref_spread`,
`stretch:s21_min_4g`) until it is measured and met at every corner.

## Commands

| Command | Result |
|---|---|
| `railda spirals` | `build/spirals/spiral_tNpM.gds` and `.spice` for each library spiral |
| `railda size designs/da.yaml --out FILE` | diode sizes and turn counts of both lines (the sized design) |
| `railda build designs/da.sized.yaml --out build/da` | padding and any m-derived half section at the line ends, the cells `esd_ladder` (netlist and Magic Tcl), `da_core` and `bias`, `da_lines.spice`, `spirals_pi.spice`, `lines.yaml`, `da_ideal.spice`, the linear model's Touchstone files and figures; refuses diodes whose total falls below the specification's at any corner, a recorded `vb` outside the 30 mV band that the diodes were sized for, and a symmetric line end whose spiral is not half its neighbour |
| `railda check-lines NETLIST --specification SPEC` | each section's fc_d / fc_g against r, within 2%, and the values of any m-derived half section |
| `railda check-ladder NETLIST --specification SPEC [--layout TCL]` | the emitted `esd_ladder`'s diode areas against the split: falling from section 1, or equal; with `--layout`, the areas that the ladder's Tcl places too, and the two views against each other |
| `railda draw-ladder TCL` | holds the plan that `build/da/esd_ladder.tcl` records to the HBM current rule, then runs Magic on it and writes `build/da/esd_ladder.gds` |
| `python3 layout/guard_rings.py GDS` | every diode of a drawn cell inside a closed ring of its matching tap; exit 1 for a diode without, 2 for a file, cell or layer it cannot read |
| `railda check-servo` | a servo feed's operating point in the sign-off run's sparam bench against a start-up from 0 V of its own at every corner, within 50 mV, and in the complementary cell each source carrying at least half its cell's current; a design without a servo is named and nothing judged |
| `railda compare-linear` | the linear model from the core's parts against the `sparam` bench at every corner, within 0.3 dB on S21 and 1 dB on S11 |
| `railda compare-p1db` | the `p1db` bench's P1dB at tt in the last sign-off run against one transient a drive level from the operating point, within 0.15 dB |
| `railda check-oxide` | each pi-model's oxide capacitance against the extracted one of the last sign-off run, within 25% |
| `railda spiral-table`, `railda line-table`, `railda core-table`, `railda ladder-table`, `railda spiral-fixture` | generated tables in `doc/` and the capacitance fixture; with `--check FILE` a table is compared with the committed one, line by line, and the first line that differs is named |
| `make signoff` | sizes into `build/`, builds and draws the default design and runs `signoff run signoff/da.toml` |
| `make size` | promotes `build/da.sized.yaml` to the committed `designs/da.sized.yaml` |
| `make compare` | `railda compare-linear` on the build in `build/da` |
| `make doc`, `make fixtures` | renew the generated tables and `tests/fixtures/spiral_pex.json` after a sign-off run and `make compare` |
| `make benchmark` | linear-model evaluations in the time of one ngspice `.sp` run |

## Repository

| Path | Contents |
|---|---|
| `railda/` | the sizing tool |
| `railda/layout/` | the spirals' KLayout generator and the ladder's plan, Tcl rendering and Magic run |
| `layout/` | the ladder's Magic Tcl procedures and the guard-ring check |
| `railda/templates/` | Jinja2 templates of the cells, the line and pi-model netlists, and the ladder's Magic Tcl |
| `benches/` | ngspice testbenches that `signoff` runs on the cells, and the P1dB bench's post script |
| `designs/` | specifications (`da.yaml`), sized designs (`da.sized.yaml`, generated) and the spiral library `spirals.yaml` |
| `scripts/` | the tool check of `.ci/run`, the linear-model benchmark and the ladder's picture |
| `signoff/` | `da.toml`, the locked `da.limits.toml` and `pending` |
| `studies/` | ngspice decks and scripts run outside CI, each named in the document that quotes it |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | own inputs, outside files, fault patches |
| `doc/` | design notes and the design review |
