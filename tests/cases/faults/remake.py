"""Rewrite the fault patches whose context moves with the product: the DRC spacing patches
(their line of inv_2.py) and the halved Liberty delay (a figure of the committed Liberty
file, which changes whenever the layout is re-characterised). Run it after such a change:

    .venv/bin/python tests/cases/faults/remake.py

Each patch keeps its header, whose first lines say it is a deliberate test bug. The other
patches in this folder change code lines that do not move with the data; edit them as
ordinary patches."""

import difflib
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent

PAD_LINE = re.compile(r'^(\s+"pad_x0": pins\["offset_x"\] - tech\.R\["li_width"\] / 2,)$', re.M)


def _write(name, rel, old, new):
    patch = HERE / f"{name}.patch"
    header = patch.read_text().split("\n--- a/")[0].rstrip("\n")
    diff = "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                        f"a/{rel}", f"b/{rel}"))
    if not diff:
        sys.exit(f"{name}: the edit changed nothing")
    patch.write_text(header + "\n\n" + diff)
    print(f"wrote {patch}")


def drc_pad(name, x1_nm):
    rel = "src/uvkeep/cells/inv_2.py"
    old = (REPO / rel).read_text()
    new, n = PAD_LINE.subn(lambda m: f'{m.group(1)} "pad_x1": {x1_nm},', old)
    if n != 1:
        sys.exit(f"{name}: the pad line of {rel} was not found once")
    _write(name, rel, old, new)


def liberty_halved():
    rel = "library/lib/uvkeep__tt_025C_1v80.lib"
    old = (REPO / rel).read_text()
    # INV_2 A->Y cell_rise, row 1 (input transition 0.04 ns), column 2 (load 0.008 pF).
    m = re.search(r'cell_rise \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(', old)
    if not m:
        sys.exit("liberty_delay_halved: no cell_rise table")
    rows_start = m.end()
    rows_end = old.index(");", rows_start)
    rows = old[rows_start:rows_end]
    quoted = list(re.finditer(r'"([^"]*)"', rows))
    vals = [v.strip() for v in quoted[1].group(1).split(",")]
    half = float(vals[2]) / 2
    vals[2] = f"{half:.6g}"
    new_row = '"' + ", ".join(vals) + '"'
    a, b = rows_start + quoted[1].start(), rows_start + quoted[1].end()
    new = old[:a] + new_row + old[b:]
    _write("liberty_delay_halved", rel, old, new)
    print(f"  halved {float(vals[2]) * 2:g} ns to {vals[2]} ns")


if __name__ == "__main__":
    drc_pad("drc_spacing_cut", 440)
    drc_pad("drc_spacing_at_rule", 435)
    liberty_halved()
