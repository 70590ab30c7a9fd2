# Fault cases

Each `*.patch` here is a deliberate test bug: its first lines say so and what it breaks.
tests/test_faults.py (and tests/test_lef.py, tests/test_block.py and
tests/test_liberty_faults.py for their own) apply each to a copy of the tree and require the
named gate to fail with a verdict; the control patches (`*_at_rule`, `*_inside_tolerance`)
must pass. The list is fixed and runs on every CI run. The `c2_*` patches plant the same
layout faults in C2_1 (its CDL, generator or LEF writer); C2_1's W fault is written in the
CDL, since one finger of its shared diffusion cannot be widened alone without breaking a
DRC rule. C2_1's view faults: `liberty_c2_delay_halved` (check-liberty), `liberty_c2_arc_swapped`
(its A->Y rise and fall tables exchanged: the independent comparison) and
`verilog_c2_combinational` (its model made Y = A & B: the post-extraction check).

The `klayout_without_*` patches leave one rule group of the kit's KLayout deck (`feol`,
`beol`, `offgrid`) off the KLayout gate's command line; tests/test_drc_klayout_groups.py
requires the gate to stop as could-not-run (exit 2), naming that group and rules of it,
where the undamaged copy passes.

The `array_*` patches leave one arrangement out of the abutment array that
`src/uvkeep/arrays.py` writes (the rows flipped about x, each cell beside itself, each cell
beside another, the facings at offsets other than 0, the row above the last flipped row);
tests/test_abutment.py requires the abutment check to fail naming what was left out, where
the undamaged copy passes.

## remake.py

Rewrites the patches whose context moves with the product (the DRC spacing patches, the
`c2_*` patches of C2_1, the Liberty patches: a halved delay, a halved rise_power table, a
doubled pin capacitance, swapped leakage states, C2_1's halved delay and swapped arc; and
C2_1's combinational Verilog model): `.venv/bin/python tests/cases/faults/remake.py` after a
change to a generator or a new characterisation.

## random_draws.py

A review score, never a CI gate: run it at review with a new seed; survivors go on the
unmet list. `.venv/bin/python tests/cases/faults/random_draws.py --seed N --count K
[--cell INV_2] [--out DIR] [--jobs 1|2]` builds the cell from source and draws K faults with
numpy's `default_rng(N)`: a drawn layer (diff, tap, poly, licon1, li1, mcon, met1, nsdm,
psdm, nwell, npc; uniform over those the cell has), one of its rectangles, and one mutation
(delete; shift by 5 nm in x or y; grow or shrink one edge by 5 or 50 nm). Each draw gets its
own folder under DIR (default a new folder in /tmp), two draws run at a time at most. Each
draw runs Magic DRC, the KLayout deck and the template-rules DRC on the product's two DRC
contexts (the cell between TAP_1 cells: `_taps`; the abutment array: `_abut`) and LVS on the cell alone; when all of
these pass it also runs the post-layout check. It prints the unmutated cell's verdicts first
(no score unless all pass), then one line per draw: id, layer, mutation with the original
box in nm, each gate's verdict (`pass`, `FAIL(n)` or `FAIL`, `ERROR` when the gate could not
decide, `-` not run) and the class: `caught` (a gate failed with a verdict), `survivor:
benign` (every gate and the post-layout check pass), `SURVIVOR` (every gate passes, the
post-layout check fails) or `error`; `[merged geometry unchanged]` marks a mutation that the
layer's other shapes absorb. Last comes the score line, caught / drawn, and the list of
survivors and tool errors. It exits 1 only when the unmutated cell fails or a gate cannot
run; survivors never change the exit code.
