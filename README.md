# uvkeep

uvkeep is a Python package that draws a small standard-cell library for asynchronous
circuits on SkyWater SKY130 (the sky130A kit under `PDK_ROOT`) with laygo2 templates and
grids, on the project's own 12-track template (4.08 um rows, a 0.46 um site), and writes
the views of each cell. The library it is building toward serves precharge half-buffer
(PCHB) pipelines: domino evaluate blocks with keepers, Muller C-elements and a mutex. Built
so far are the cells INV_2, C2_1 (the Muller C-element, the first cell that holds state),
TAP_1 and FILL_1, with their CDL, GDS, LEF, Liberty at
tt_025C_1v80 and ss_100C_1v60, Verilog and datasheets; their sign-off gates (DRC with
Magic, with the kit's KLayout deck and with the template's own rules that neither deck
checks here, LVS with netgen, the post-extraction check, LEF and Liberty consistency, the
XOR against the kit's cells); the faults those gates must catch; and a routed block: a
chain of 16 INV_2 stages and a 4-stage Muller pipeline of C2_1 with INV_2 acknowledge
inverters, placed and routed with TAP_1 and FILL_1. Everything the specification asks for
that is not built yet is on the list of unmet figures: `uvkeep unmet` prints it.

## Set-up on a fresh machine

Two commands, from the top of the checkout:

```
make library    # creates .venv, installs uvkeep with laygo2 0.6.9 pinned, builds every cell and view
make test       # runs the sign-off gates and the fault tests (builds the library first)
```

What they print while they run: `make venv` shows pip's own lines (each package it collects
and installs); `make library` prints each extraction and, as each ngspice session ends, the
sessions and cells done by count (`char tt_025C_1v80: 3/5 sessions, 1/3 cells done (INV_2
arc A->Y: A rise, Y fall)`), and ends by listing the views it wrote under `build/library/`
and saying that `make views` rewrites the committed ones in `library/`; `make test` names
each test as it runs and ends with a summary of the failures, errors and listed misses
(`MISS`), without the passes, and the count line.

What they need:

- Debian packages `python3` (3.11 or newer; Debian 13 has 3.13), `python3-venv`, `make` and
  `ca-certificates` (`apt-get install python3 python3-venv make ca-certificates`). `make`
  uses `python3` from `PATH`; `make PYTHON=/usr/bin/python3 library` picks another one.
  The Python packages come from the registry into `.venv` (see `pyproject.toml`).
- The EDA tools `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `iverilog` and
  `yosys` on `PATH`, and `PDK_ROOT` set to the folder that holds the sky130A kit, as on the
  machine this project is developed on (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8,
  ngspice 45, OpenROAD 26Q2, OpenSTA 3.1.0, Icarus Verilog 13, Yosys 0.69). Neither `make`
  nor `.ci/run` installs them or the kit; `.ci/run` stops with a failure when one is missing.

`.ci/run` does the same on a CI machine, with an empty `HOME` and Debian's
`/usr/bin/python3`: it installs the Debian packages above, checks that the EDA tools and the
kit are there, runs `make venv`, `make library`, the cases handed over beside the checkout
(`shared/cases/c-01-kitcopy-reframed`, `shared/cases/c-02-klayout-feol-offgrid`,
`shared/cases/c-03-kitcopy-stretched` and `shared/cases/c-04-abutment-flipped`, each
`run.sh` from the project's root; a missing case fails) and then the tests of `make test`
(without building the library a second time), prints the wall time of each stage and, at the end, the
list of unmet figures, also when a stage failed. It fails when pytest runs no test, and stops
with a failure after the specification's time limit (`ci.minutes_max`, 60 minutes).

### Packages named by the specification

The specification names one package, laygo2; the registry serves it, and laygo2 0.6.9 is
pinned, so nothing stands in for it. laygo2 places the cells on the template's grids; the
project writes the GDS itself with gdstk (`src/uvkeep/views/gds.py`), because laygo2's own
GDS writer drops the mirroring of placed instances and puts labels on layer 0/0.
`pyproject.toml` also installs gdstk for GDS, liberty-parser for Liberty and klayout (the
`klayout.db` module) for the XOR against the kit's cells.

## Where the views are

Committed views (rewritten only by `make views`; `make library` writes the same views,
regenerated from source, under `build/library/`, and the tests compare the two):

- `library/lef`: the cell LEF `uvkeep.lef` (every cell) and the technology LEF fragment
  `uvkeep_tech.lef` with the project's SITE, read after the kit's technology LEF;
- `library/lib`: one Liberty file per corner (tt_025C_1v80, ss_100C_1v60);
- `library/verilog`: the Verilog models, with `specify` delays read from the typical Liberty
  file;
- `library/reports`: short reports (`rise_fall.txt`: rise and fall delay of each static
  cell's arcs at the nominal point, against the sizing target; then every C-element arc at
  both corners against the values table's c_element band, each arc outside it printed: a
  C-element with such an arc keeps its row `figure:c-element-ratio:CELL` on the unmet list,
  and the build never fails on it);
- `library/datasheets`: a one-page datasheet per cell (`CELL.md`, with the layout picture
  `CELL.svg`: drawn layers, pin names, a layer legend and a scale bar): function; width by
  height; pins with the outputs' max_capacitance and max_transition; the DRC and LVS
  verdicts of the run that wrote the sheet; the tap cell the kit's latch-up rules ask for
  (the distance read from Magic's rule text for the kit); each device's W and L; and delay,
  transition, energy, input capacitance and leakage at the nominal point at each corner
  beside the kit's nearest cell in two ways, each labelled by its source: the kit cell's
  layout from the kit's GDS extracted and characterised on uvkeep's own bench in the same
  run (`uvkeep.char.samebench`), and the kit's own Liberty file; then both cells at equal
  electrical effort (each loaded with four times its own input capacitance). Every section
  names its run (the build command and its date); `tests/test_datasheet.py` compares each
  committed sheet with the one `make library` writes, every line but the run lines, whose
  form it tests.

GDS, extraction and routed output are written under `build/` and never committed.

Rows of the routed block start and end wherever the placer puts a cell: every cell's nwell
reaches 0.045 um past its side edges, so a logic cell at a row end still encloses its pdiff,
and the tap cell `TAP_1` ties the nwell to VPWR and the substrate to VGND.

## Command line

```
uvkeep build                                 # build every cell and write every view (make library runs it)
uvkeep drc FILE.gds --top CELL --between-taps TAP_1
                                             # Magic full-style DRC, the kit's KLayout deck and the
                                             # template's rules neither deck checks here, on
                                             # CELL_between_taps: TAP_1, CELL, TAP_1 in one row, as the
                                             # sign-off gate checks it (TAP_1 from FILE.gds if it holds
                                             # it, else drawn from the source)
uvkeep drc FILE.gds --top CELL               # the same decks on the lone cell; a logic cell has no taps
                                             # (they are in TAP_1), so Magic reports nwell.4, LU.2 and
                                             # LU.3: expected to fail, exits 1 with the note
                                             # "Run again with --between-taps TAP_1"
uvkeep lvs FILE.gds SCHEMATIC --cell CELL [--pins "A Y VPWR VGND"]
                                             # Magic extraction and netgen with the kit's set-up;
                                             # --pins: the declared pin order, space-separated
                                             # (default: the manifest's for a uvkeep cell, else
                                             # the schematic's .subckt line)
uvkeep kitcopy FILE.gds --top CELL           # KLayout XOR against every kit cell under PDK_ROOT:
                                             # a copy of a kit cell's devices (also with each
                                             # diff or tap island placed on its own) or of its
                                             # four layers, wherever it is placed, fails (below)
uvkeep check-lef LEF [--gds FILE.gds]        # LEF against the layout and the regenerated LEF
uvkeep check-liberty LIB --corner CORNER     # Liberty against the regenerated file, and every table,
                                             # pin capacitance and leakage state against the
                                             # independent bench (thresholds and units read from
                                             # LIB's header); max_capacitance, max_transition
                                             # against their definitions
uvkeep sta-read LIB                          # OpenSTA reads a Liberty file with no error or warning
uvkeep postlayout CELL [--gds FILE.gds]      # the extracted netlist against the Verilog model
uvkeep block [--stages N] [--muller-stages M] # place, route and sign off the routed block; other
                                             # inputs: --cell-lef, --site-lef, --cell-gds (repeatable),
                                             # --liberty CORNER=FILE (repeatable)
uvkeep unmet                                 # print the list of unmet figures
```

The KLayout gate runs the kit's deck with its three rule groups switched on (`-rd feol=true
-rd beol=true -rd offgrid=true`: front-end, back-end and off-grid rules). The deck exits 0
with violations and writes a category into its report for every rule that ran, also one
with no error. The gate reads from the deck the rules that each group runs whenever it is
on (those at the level of the group's own `if FEOL` ... `end` blocks, not under a further
condition: 68 front-end, 48 back-end and 75 off-grid rules in the kit's deck here), and
every one of them must be in the report: when one is missing the gate cannot run (exit 2)
and names the group, its run-time variable and the missing rules. A deck in which a group
has no block or no such rule, or whose blocks do not balance, cannot run either.
`tests/test_drc_klayout_groups.py` leaves each group off the command line in a copy of the
tree, and plants in copies of INV_2 and C2_1 a poly stub 5 nm under the poly spacing
(poly.2, 0.21 um), which the KLayout and Magic gates fail naming poly.2, and a poly end
1 nm off the 5 nm grid, which Magic's full style passes and the KLayout gate fails naming
poly_OFFGRID; the same plants at the limit (the stub at 0.21 um, the end moved 5 nm) pass.

The DRC gates run each cell between tap cells and in the abutment array
(`src/uvkeep/arrays.py`): five rows, each odd row flipped about x, so that a flipped row
shares its top edge (VPWR) with the row below and its bottom edge (VGND) with the row above.
Rows 0 and 1 hold each cell beside itself and beside every other cell; rows 2 to 4 hold
segments in which, across each shared edge, each cell faces itself and every other cell at
every site offset at which their frames touch, along the edge or at a corner. `uvkeep.signoff.abutment` reads the array back
from its GDS (the top cell's instances and each cell's prBoundary) and fails, naming each
arrangement it lacks, unless it holds all of these: each ordered pair of cells beside each
other in a row and in a flipped row, and each ordered pair facing across the top edges and
across the bottom edges at each such site offset; a placement other than R0 or MX, a
cell without a prBoundary or a frame off the site grid cannot be judged (exit 2).
`tests/test_abutment.py` runs it on the built array and on arrays written by copies of the
writer damaged by deliberate test-bug patches (`tests/cases/faults/array_*.patch`: no
flipped rows, no cell beside itself, no cell beside another, facings at offset 0 alone, no
row above the last flipped row), each of which fails naming what it left out; and it plants
in copies of INV_2 and C2_1 faults that only one arrangement exposes (poly ends 80 nm from
the top or the bottom edge, 0.16 um from the facing row's under poly.2's 0.21 um; met1 stubs
65 nm from a side edge, 0.13 um from the neighbour's under the met1 spacing of 0.14 um):
both decks fail the array naming the rule, pass each planted cell between tap cells, and
pass the array with the ends at 105 nm and the stubs at 70 nm. The array on the built cells
(INV_2, C2_1, TAP_1, FILL_1), written by `make library` on 2026-12-18, holds 1630 placed
cells: 16 of 16 pairs beside each other in each kind of row, 112 of 112 facings across each
edge; `uvkeep drc build/ctx/abutment_array.gds --top abutment_array --deck magic`, run the
same day, found 0 errors in 3.6 s, and with `--deck klayout` 0 errors in 5.8 s.

Each command exits 0 on a pass, 1 on a failed verdict and 2 when it cannot run (a missing
tool, file or report section, a file that is not what it should be, a tool's complaint, a
crash or a time-out), printing the cause. The gates that write files as they run (DRC, LVS,
post-layout, STA read; kit copy when it must rewrite a kit GDS) write them in a fresh run
folder under `build/signoff/<tool>/`: after a pass the folder is removed; after a failed
verdict or a could-not-run it is kept and its path printed
(`run folder kept (failed): PATH`). Setting `UVKEEP_KEEP_RUN_FOLDERS=1` keeps the folders of
passing runs too. A caller that hands a gate a folder of its own (the tests, the block flow)
keeps what the gate wrote there, and `uvkeep block` keeps its run folder
`build/block/block_invN_mullerM` after a pass as well: it holds the routed block that the block's tests
read. `tests/test_readme_commands.py` runs every example command of this README as written,
on the built library's files, except `make test` and `uvkeep build` (the test says why).

`uvkeep kitcopy` compares the cell with every kit cell under `PDK_ROOT` in orientations R0,
MX, MY and R180, each moved onto the kit cell by the offsets at which most corners of their
polygons coincide and by the offset that aligns their bounding boxes. A kit cell whose layer
areas alone keep it at or past the threshold at any placement is ruled out without an XOR
(the summary counts these and the cells XORed). It fails (exit 1, naming the kit cell, the
orientation and the offset) when any of three fractions, XOR area over union area, lies
below the values table's `kit_copy_xor_fraction` (0.10):

- devices: each of diff, tap and poly that the cell draws, judged on its own, the whole
  cell at one placement, so that a kit cell moved into the 4.08 um frame with new met1
  rails (and new li1) is caught by its transistors;
- islands: the devices again, each island (a merged polygon of diff or of tap) placed on
  its own, so that a kit cell ported to the taller frame by stretching (its pfet islands
  moved away from its nfet islands, the gates lengthened across the gap) is caught. Each
  island of the cell is paired with at most one island of the kit cell in the same well
  (inside nwell or not), best-matching pairs first; XOR and union are summed over the pairs
  on diff, on the gates (poly AND diff) and on tap, an island left unpaired counting whole,
  and the greatest of those the cell draws is judged. The report names the orientation and
  how far each paired island moved;
- four layers: diff, poly, li1 and met1 summed, the measure of the specification (section
  3.4), which re-framed and stretched copies pass because their new rails dominate met1.

`uvkeep kitcopy` of the kit's inv_2 re-framed as the case `c-01-kitcopy-reframed` writes it,
run on 2026-12-17, read 6129 kit cells in 555 GDS files, XORed 16 and failed it on its
devices at 0.0000 (diff and poly), its four layers at 0.3540. Of the kit's nand2_1 stretched
by 0.68 um as the case `c-03-kitcopy-stretched` writes it, run on 2026-12-18: XORed 36 kit
cells and failed it on its islands at 0.0000 (diff and gates; the kit's inv_2 has the same
islands and is named too), while its devices lie at 0.5652 and its four layers at 0.5735.
The built cells, run the same day: INV_2's closest islands 0.2766 (the kit's inv_2), C2_1's
0.3419, TAP_1's 0.4370. What it cannot catch: a filler, which draws no diff, tap or poly, is
judged on the four layers alone, so a kit filler re-framed with new rails passes (its li1
and met1 are rails, like any filler's); a cell that holds a kit cell beside devices of its
own passes when the added devices change diff, tap, poly or gates by the threshold or more;
and a port that changes the transistors themselves by the threshold or more passes: one that
resizes them, splits an island's shared diffusion into two islands or joins two, or moves a
transistor within its island. The pairing takes the best-matching pairs first; it is not
searched over every pairing. The islands term does not ask where the islands lie relative to
each other, so kit cells whose islands match the copy's are named beside the one copied.

`uvkeep lvs` also takes a cell and schematic from elsewhere, such as the kit's own
`sky130_fd_sc_hd__inv_2` from its library GDS and its CDL or SPICE netlist. The gate
extracts only the named cell, and writes the reference netgen reads into the run folder:
M cards become the X cards Magic writes, the kit's short device names (`nfet_01v8`) get
their full names from the kit's netgen set-up, `m=` stays netgen's multiplier, and values
like `650000u` are written as plain numbers; each change is printed as a note. A card the
gate cannot compare (an M card of a model the set-up does not list, a missing node, W or L,
a `mult` other than 1) and any complaint of netgen while reading a netlist stop the run
(exit 2), quoting the card or netgen's complaint and the line it names, never a verdict.
The well labels joined by name get an exception only in uvkeep's own logic and fill cells
(the tap cells of a row tie them).

## Cells that hold state

A manifest row (`src/uvkeep/cells/__init__.py`) says how its function is read: `timing`
"combinational" (each output a function of the inputs) or "state", where the function is a
next-state rule naming the output itself for the value the cell holds. C2_1, the Muller
C-element, is `Y = (A&B)|(Y&(A|B))`. `uvkeep.cells.logic` is the one reading of it that the
characteriser, the Liberty and Verilog writers and the post-extraction check share: the
stable states (six for C2_1), their Liberty `when` strings, the one start of each arc and
input edge, the way into a start, and a walk through every single-input change.

- Characterisation: arcs A->Y and B->Y, positive unate; Y rises from A rising while B is
  high, falls from A falling while B is low (and the same for B). Each session first drives
  the cell into its start state (the inputs start where they decide the held output, then
  change one at a time) and measures the output just before the measured edge; a bench not
  in its start state cannot run, naming the session, the point and the state. Leakage is
  read for every stable state, one copy of the cell per state in one `op`, each output
  started at its held value by a `.nodeset` and checked at the operating point.
- Liberty: explicit timing arcs (OpenSTA times the cell by them) and a statetable that
  OpenSTA reads without a word; `tests/test_state.py` has OpenSTA time a path through C2_1
  with the table's own delay for each arc and edge.
- Verilog: a sequential UDP per output, written from the rule over 0, 1 and x, with the
  `specify` delays read from the Liberty file.
- Post-extraction check: the walk through every change between the stable states, so both
  hold states (A and B unequal) are sampled after each output edge, at both corners.
- The independent bench reads the rule its own way (stable states, one start per edge),
  drives each copy into each start its own way and checks it there, and runs one transient
  per arc.

## The routed block

`uvkeep block` (`src/uvkeep/block`) writes the block's gate-level netlist: a chain of INV_2
stages from port `a` to port `y`, and a Muller pipeline whose stage i is a C2_1 taking the
request from its left on A and, on B, the inverted output of the stage to its right (an
INV_2 per stage), with handshake ports `req_in`, `ack_out` on the left and `req_out`,
`ack_in` on the right. OpenROAD places and routes it with TAP_1 and FILL_1; Magic merges
the cells' GDS; both DRC decks, the template-rules DRC and netgen LVS check the merged
block; OpenSTA times it at both corners with each corner's RC corner.

The handshake makes a timing loop of each pair of neighbouring stages. The SDC
(`src/uvkeep/block/sdc.py`) cuts each loop with `set_disable_timing` at the B->Y arc of the
left stage's C-element (`src/uvkeep/block/loops.py`), so that the request path, A->Y
through every stage, stays timed; the run's summary lists every cut arc. Two checks read
the cuts: the netlist's own arcs must form no loop once the SDC's are removed, and each
loop OpenSTA reports (it finds loops before it reads the SDC) must pass through an SDC cut,
be broken by OpenSTA at that arc and nowhere else, with the arcs OpenSTA shows disabled by
constraint equal to the SDC's. A loop OpenSTA broke at an arc the SDC did not name fails
the block; `tests/test_block_loops.py` plants one (a copy whose cut list drops a cut).

## Repository layout

- `src/uvkeep/template.yaml`: the template file (cell height, tracks, site, rails, pin grid,
  well and implant edges, devices, the design rules drawn to; lengths in nm). Every
  generator reads it.
- `src/uvkeep/tech`: the laygo2 technology.
- `src/uvkeep/cells`: one generator per cell, and the cell manifest (`__init__.py`).
- `src/uvkeep/cdl`: the CDL schematics, written as source.
- `src/uvkeep/views`: the view writers (GDS, LEF, Liberty, Verilog, report, datasheet).
- `src/uvkeep/signoff`: the sign-off gates (DRC with Magic, the KLayout deck and the
  template's rules; the abutment array's arrangements; LVS; post-extraction; kit-copy XOR;
  STA read).
- `src/uvkeep/arrays.py`: the DRC contexts (each cell between tap cells, the abutment array).
- `src/uvkeep/char`: the ngspice characterisation benches (`arcs.py`), the independent
  bench the Liberty gate checks them with (`independent.py`: its own Magic extraction, stimulus,
  measurement and leakage bench; its opening lines say what it shares with the characteriser),
  and the kit's nearest cells on the same bench (`samebench.py`).
- `src/uvkeep/kitlib.py`: where the kit's standard-cell library files are, and readers of
  one named cell in each (the datasheets read the kit through it).
- `src/uvkeep/block`: the routed-block flow (OpenROAD, Magic merge, DRC, LVS, OpenSTA).
- `src/uvkeep/unmet.yaml`: the list of unmet figures; `src/uvkeep/unmet.py` reads and prints it.
  Its `misses` are test cases that fail and stay in: each names an existing test and the words
  its assertion fails with; `make test` reports such a case as `MISS` (counted as xfailed,
  not failed) only when it fails that way, and as a failure when it crashes, cannot run,
  fails in other words or passes (`tests/conftest.py`).
- `tests`: the tests; `tests/cases` holds inputs the project writes (fault patches among
  them), `tests/fixtures` files taken from elsewhere.
- `.ci/run`: the CI script.

## Figures

Each figure in these docs names the run that made it. `library/reports/rise_fall.txt` was
written by `make views` (the command `uvkeep build --commit-views`) on 2026-12-17 from the
Magic RC extraction of INV_2: rise/fall ratio 1.104 at tt_025C_1v80 and 0.971 at
ss_100C_1v60. The datasheets in `library/datasheets` were written by the same run, which also
extracted and characterised the kit's sky130_fd_sc_hd__inv_2 on uvkeep's bench: INV_2 has
1.5 times its area (4.08 um rows against 2.72 um), rises faster at the nominal point (46.1
ps against 72.6 ps at tt_025C_1v80), falls about as fast (41.8 ps against 40.2 ps), and
leaks more: 0.58 nW against the kit cell's 0.0029 nW on the same leakage bench at
tt_025C_1v80 (2.91 against 0.0068 nW at ss_100C_1v60), since the specification (section 2.2)
gives logic cells sky130_fd_pr__pfet_01v8 where the kit's inverter uses the hvt pfet. The
kit's own Liberty file gives that cell 4.574 nW at ss_100C_1v60, 671 times what its layout
leaks on uvkeep's bench; each datasheet sets both beside uvkeep's figure, labelled by source.
The same run characterised C2_1, the Muller C-element, from its Magic RC extraction: at the
nominal point its rise/fall delay ratio is 1.007 on A->Y and 0.925 on B->Y at tt_025C_1v80
(about 169 and 168 ps, 161 and 174 ps), 1.102 and 1.019 at ss_100C_1v60, all four inside the
values table's c_element band of 0.85 to 1.15. The kit has no C-element; C2_1's datasheet
sets beside it the kit's sky130_fd_sc_hd__maj3_1 with its output X fed back to its input C,
extracted and characterised on uvkeep's bench by the same run: at tt_025C_1v80 it rises in
194.8 ps and falls in 359.2 ps on A->Y (ratio 0.54), and C2_1 takes 13.14 um2 against its
10.01 um2. A clean `make library JOBS=3` on 2026-12-17
spent 65.1 s on the tt_025C_1v80 corner (extraction 1.9 s, characterisation 37.0 s, the
independent bench 26.1 s) and 62.1 s on ss_100C_1v60; the build prints these lines itself
(`char CORNER: wall time: ...`).
`make library` writes the report and the datasheets again under `build/library/` on every run.

## Requirements

The requirements are the uvkeep library specification and its values table (section 10),
kept beside the checkout in `shared/spec/` (or set `UVKEEP_SPEC_DIR`). Project files cite
it as "uvkeep library specification, section N".
