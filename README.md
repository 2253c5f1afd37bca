# henlay

henlay draws the analog cells that an SG13G2 amplifier is made of, as parameterised
Python code on klayout.db, and checks each one against the kit's decks and its own
schematic as it is drawn. Each primitive gives a GDS layout, a SPICE subcircuit, a CDL
netlist for the kit's KLayout LVS deck and an xschem symbol that includes its subcircuit.
The library is proved on one block: a 1.2 V BiCMOS rail-to-rail op-amp, `rr_opamp`, which
must meet its specification's table after Magic RC extraction at every corner.

Kit: IHP SG13G2 (`ihp-sg13g2` under `$PDK_ROOT`). Every device comes from that kit; the
MOS devices are drawn by henlay's own drawer, not by the kit's PCells.

## Commands

You draw one cell with your own parameters like this, once `make .venv/stamp` (or `make`)
has made `.venv`:

    .venv/bin/python -m henlay draw pair_centroid type=nmos w=2 l=0.5 units=2

The command writes the cell's views to `build/draw` (`--out` names another folder) under
the name `pair_centroid_nmos_w2_l0p5_units2` (`--name` gives another), runs the kit's
KLayout LVS and the placement checker on it, and prints one line per step. It exits with
1 when a check fails or can't run.

| file | holds |
|---|---|
| `build/draw/gds/NAME.gds` | the layout |
| `build/draw/views/spice/NAME.spice` | the SPICE subcircuit |
| `build/draw/cdl/NAME.cdl` | the CDL netlist for the kit's LVS |
| `build/draw/views/xschem/NAME.sym` | the xschem symbol |
| `build/draw/klvs/NAME/run.txt` | the log of the kit's LVS deck |

A value is read as TOML (`w=2`, `dummies=false`, a list such as `[1,2]`), or as a string
when it is one bare word (`type=nmos`). An unknown cell or parameter, a parameter
given twice, a garbled value or a set the cell refuses stops the command with exit code 2
before anything is written. `python -m henlay --help` lists the cells and their defaults.
A bare ring (`ring_substrate`, `ring_nwell`) is compared as the tie device that the kit's
deck extracts from its markers (ptap1 or ntap1, with the ring's Activ area and perimeter).

For the sweeps you need two commands on a fresh machine:

    make          # makes .venv from requirements.txt, draws every case of the sweeps
                  # (tests/cases/*.toml) and the op-amp's sized variants, writes their
                  # views, the primitives' signoff configuration and the op-amp's
                  # netlist to build/
    make test     # unit tests, the kit's KLayout LVS, the placement checker and the
                  # rule script over every case, signoff on the primitives and on
                  # rr_opamp, then prints signoff/pending

`make` finds its own interpreter in `.venv`; set `PYTHON=...` to use another one. Other
targets, one per view or check: `make gds`, `make spice`, `make cdl`, `make xschem`,
`make config` (the primitives' signoff configuration and bench decks), `make views`
(copies the built SPICE and symbol views and the generated configuration over the
committed ones), `make klvs`, `make check-placement`, `make rules`, `make pytest`,
`make pending`.
`make crossings` runs the primitives' benches at the crossings the table allows, outside
CI, and rewrites doc/crossings.md.
`make tables` rewrites the op-amp's gm/Id, body-effect and npn13G2 tables from the kit's
models (see "gm/Id and npn13G2 tables" beside them in blocks/rr_opamp/gmid).
`make sizing` sizes the op-amp from those tables at every corner and supply, prints each
requirement at its worst point, fails on any that fails, and rewrites the sized variants
(blocks/rr_opamp/sizes.toml) and the schematic (blocks/rr_opamp/rr_opamp.sch); then
`make views` netlists the schematic with xschem (see "rr_opamp: design description").
`make classab-study` runs the op-amp's thd bench with and without each device of its
class-AB loop, outside CI.
`make mc` runs the op-amp's offset bench on 500 mismatch samples at tt 1.2 V and at
sizing's worst point, outside CI, and writes its table and histogram into build/mc and
its figures into doc/rr_opamp.md.
`make netlist` remakes the op-amp's sized variants and its netlist in views/spice; it is
the build of the planted fault half_width_input.

`.ci/run` installs the system packages it needs and calls `make test`.

## Listed misses

A sweep case that fails a check stays in the sweep. Give it the key `miss`, naming its
row on `signoff/pending` (for example `miss = "henlay:klvs:mirror_simple_x"`). The
builder, the kit's LVS and every later check still run the case and print it as `MISS`.
They fail when a listed case passes (its row must go), when an unlisted case fails, and
when a `miss` key is not a row of the pending list.

## Sign-off

The project's sign-off is the `signoff` command of this machine (`signoff help`). It runs
the kit's KLayout DRC, Magic extraction with netgen LVS, Magic RC extraction, the
specification's rows at every corner on the extracted netlists, the planted faults and the
lock of the locked files. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`; it is not a
sign-off.

- `signoff run signoff/primitives.toml`: every drawn case of the sweep. Generated by
  `make config` from the sweep files; the limits and their reasons are in each cell's
  bench module (`henlay/benches/`).
- `signoff run signoff/rr_opamp.toml`: the op-amp. Its specification's table is
  `signoff/rr_opamp.limits.toml`, a locked file that the project never edits.
- `signoff/pending`: every unmet figure and every part of the specification not built
  yet. CI prints it. No release while it holds a row.

## Tools

Python 3.11 with the packages of `requirements.txt` (klayout 0.30.12, numpy, scipy,
pytest); the KLayout 0.30 binary (the kit's LVS deck runs in it); ngspice 45 with the
kit's PSP103 OSDI model; Magic and netgen (through signoff); xschem 3.4 in batch mode;
`signoff`.

## Layout of the repository

    henlay/tech.py            layers, 5 nm grid, each design rule with its kit rule name
    henlay/geom.py            boxes, Via1 pads, port labels
    henlay/cell.py            the cell protocol and the registry of cells
    henlay/sweep.py           sweep files, listed misses and the pending list
    henlay/devices/mos.py     own sg13_lv_nmos / sg13_lv_pmos row drawer
    henlay/devices/split_row.py  the two-sided row of the one-row pair
    henlay/devices/netlist.py device records and their SPICE and CDL lines
    henlay/cells/             one primitive a file
    henlay/views/             SPICE/CDL subcircuit writer, xschem symbol writer
    henlay/check/klvs.py      the kit's KLayout LVS over the sweeps
    henlay/check/placement.py matched groups share one centroid, rings are closed
    henlay/check/rules.py     the project's own measure of LU.b and wide-line spacing
    henlay/check/layers.py    ties and N+ Activ, read alike by both checks
    henlay/devices/ring.py    guard ring drawer
    henlay/devices/mirror.py  parts shared by the three mirrors (palindrome, rows, rating)
    henlay/devices/npn.py     the npn13G2 row: shared device rings, risers, buses
    henlay/devices/mim.py     the cap_cmim array: point-symmetric groups, plates, tracks, spines
    henlay/devices/rppd.py    the rppd string: segments at one pitch, risers, tracks, ties
    henlay/kit/               kit PCell variants made in one KLayout process, cached in build/kit
    henlay/devices/stack.py   rows stacked and joined by side columns
    henlay/devices/columns.py the side columns that join rows, rated for their current
    henlay/devices/pair.py    parts shared by the two matched pairs
    tests/faults/*.patch      planted faults, applied by signoff to a copy
    henlay/benches/           one bench generator a primitive, with its limits
    henlay/build.py           sweep files -> GDS and views
    henlay/draw.py            one cell from the command line (python -m henlay draw)
    henlay/ngspice.py         ngspice runs of the project's own, on the kit's models
    henlay/crossings.py       the crossings run and its page
    henlay/signoff_config.py  sweep files -> signoff/primitives.toml and its decks
    tests/cases/*.toml        the sweeps; refused sets carry their expected error
    views/                    committed SPICE and xschem views (generated)
    signoff/                  signoff configurations, the locked table, pending
    blocks/rr_opamp/          the op-amp: sizing.py, circuit.py, schematic.py, netlist.py,
                              its gm/Id tables (gmid/) and benches (benches/)
    doc/design_review.rst     the review table: each failing case, its fix and its test
    doc/rr_opamp.md           the op-amp: how it is made, its rules, sizing and dc figures
    doc/primitives.md         a page per primitive: ports, parameters, measured figures
    doc/crossings.md          the primitives' figures at the crossings (generated)

## Adding a primitive

A new primitive touches three files and nothing else:

| file | holds |
|---|---|
| `henlay/cells/NAME.py` | `Params`, ports, schematic, matched groups and `draw`, joined to the registry by `@register` |
| `tests/cases/NAME.toml` | the sweep: drawn cases and the sets the cell must refuse |
| `henlay/benches/NAME.py` | `config(cases)`: the bench decks, the spec rows and the reasons for their limits |

Then run `make views` and commit the regenerated views and configuration.

## Primitives

| cell | status |
|---|---|
| mirror_simple | drawn: 1:N nmos or pmos mirror, mirror-symmetric row, end dummies, rated for its current |
| mirror_cascode | drawn: the mirror under a cascode row, low-voltage (cascode gates on VB) or stacked |
| mirror_regcascode | drawn: the mirror with its output cascode held by a local amplifier biased through IBIAS |
| npn_pair | drawn: matched npn13G2 pair in ABBA groups, shared emitter or shared base, each device in its own tie ring |
| npn_mirror | drawn: 1:N npn13G2 mirror in a palindrome, diode-connected at the IN bus |
| pair_interdigitated | drawn: matched pair with a common source in one row of ABBA and BAAB islands, its two sides mirror images |
| pair_centroid | drawn: the same pair over two rows, A and B swapped in the upper row |
| ring_substrate | drawn: closed ptap guard ring around an inner box |
| ring_nwell | drawn: closed ntap guard ring in an n-well annulus |
| cmim_array | drawn: identical cap_cmim units in point-symmetric groups on one bottom plate, a dummy ring tied to it |
| rppd_string | drawn: rppd segments in series at one pitch, plain or tapped with sections in common centroid, dummies tied to VSS |

The MOS primitives take an enclosing guard ring (`ring = "substrate"`, or `"nwell"` for
pmos), tied to their own VSS or VDD.

A unit of `mirror_simple` is two fingers sharing one drain. The units are placed as a
palindrome so that reference and output share one centroid; a set with no palindrome
(an odd unit count on one side of an even row total, such as 1:3 with one reference
unit) is refused at build time with an error that names `units` and `ratio`.
