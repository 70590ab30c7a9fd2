"""The abutment array (uvkeep library specification, section 4.3) holds every arrangement
the specification names, and each arrangement is what exposes a fault of its own:

- the check (uvkeep.signoff.abutment) on arrays drawn here, one group of placements per
  arrangement: all present passes; one left out fails naming it and nothing else, for each
  kind (beside in a row, beside in a flipped row, facing across the top edges and across the
  bottom edges, at the least and the greatest offset where the frames touch); placements
  just past an arrangement (a gap, rows not flipped) do not count; bad input cannot run;
- the project's array writer, in copies of the tree damaged by deliberate test-bug patches
  (tests/cases/faults/array_*.patch) that each leave out one arrangement: the check fails
  naming it, where the undamaged copy passes;
- faults planted in copies of the built cells that only one arrangement exposes (met1 stubs
  near the side edges, poly ends near the top or the bottom edge): both DRC decks fail the
  array naming the rule, pass it with the stubs or ends at the rule's distance, and pass
  each planted cell between tap cells."""

import math

import gdstk
import pytest

from conftest import built, copied_tree, patched_tree, run_python
from uvkeep.cells import CELLS
from uvkeep.signoff import abutment
from uvkeep.template import template

SITE = template()["frame"]["site"]["width"] / 1000          # um
H = template()["frame"]["height"] / 1000                    # um
PRBND = (235, 4)
WIDTHS = {"A": 1, "B": 2}        # cells drawn here, in sites


def frame_cell(name, sites):
    c = gdstk.Cell(name)
    c.add(gdstk.rectangle((0, 0), (sites * SITE, H), layer=PRBND[0], datatype=PRBND[1]))
    return c


def asked(widths=WIDTHS):
    """Every arrangement the check asks of cells of these widths, as groups to place."""
    groups = [("beside", a, b, o) for o in ("row", "flipped row") for a in widths for b in widths]
    groups += [("facing", a, b, k, e) for e in ("top edges", "bottom edges")
               for a in widths for b in widths for k in range(-widths[b], widths[a] + 1)]
    return groups


def place(top, cells, group, x):
    """One arrangement's placements at x (um), each group in a column of its own."""
    def ref(name, sx, row, flipped):
        # a flipped row r occupies r*H..(r+1)*H, mirrored about x
        y = (row + 1) * H if flipped else row * H
        top.add(gdstk.Reference(cells[name], (sx, y), x_reflection=flipped))
    if group[0] == "beside":
        _, a, b, o = group
        ref(a, x, 0, o == "flipped row")
        ref(b, x + WIDTHS[a] * SITE, 0, o == "flipped row")
    else:
        _, a, b, k, e = group
        lower, upper = (False, True) if e == "top edges" else (True, False)
        ref(a, x, 0, lower)
        ref(b, x + k * SITE, 1, upper)


def write_array(path, groups, extra=()):
    """An array of these groups, 10 um apart, and extra (group, x) placements."""
    cells = {n: frame_cell(n, w) for n, w in WIDTHS.items()}
    top = gdstk.Cell("ARRAY")
    for i, g in enumerate(groups):
        place(top, cells, g, 10 * i)
    for g, x in extra:
        place(top, cells, g, x)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(*cells.values(), top)
    lib.write_gds(str(path))
    return path


def words(group):
    if group[0] == "beside":
        _, a, b, o = group
        return f"{a} beside {b} (on its right) in a {o}"
    _, a, b, k, e = group
    return f"{a} below {b} across {e}, {b}'s left edge {k:+d} sites from {a}'s"


def check(path):
    return abutment.run(path, "ARRAY", list(WIDTHS))


def test_every_arrangement_passes(tmp_path):
    r = check(write_array(tmp_path / "a.gds", asked()))
    assert r.exit_code == 0 and not r.missing, r.summary()
    # (A,A) 3 offsets (-1 to 1), (A,B) 4, (B,A) 4, (B,B) 5: 16 per edge; 4 ordered pairs per
    # kind of row
    for line in ("beside, in a row: 4 of 4", "beside, in a flipped row: 4 of 4",
                 "facing across top edges, every site offset where they touch: 16 of 16",
                 "facing across bottom edges, every site offset where they touch: 16 of 16"):
        assert f"  {line}" in r.summary().splitlines(), r.summary()


# one of each kind, and the facings at the least and the greatest offset (corners touching)
# and at one where the frames share an edge
LEFT_OUT = [("beside", "A", "B", "row"), ("beside", "B", "B", "flipped row"),
            ("facing", "B", "B", -2, "top edges"), ("facing", "B", "B", 2, "top edges"),
            ("facing", "A", "B", -1, "top edges"),
            ("facing", "A", "B", -2, "bottom edges"), ("facing", "B", "A", 2, "bottom edges")]


@pytest.mark.parametrize("gone", LEFT_OUT, ids=lambda g: words(g).replace(" ", "_"))
def test_one_arrangement_left_out_fails_naming_it(tmp_path, gone):
    r = check(write_array(tmp_path / "a.gds", [g for g in asked() if g != gone]))
    assert r.exit_code == 1 and r.missing == [words(gone)], r.summary()
    assert f"  MISSING: {words(gone)}" in r.summary().splitlines(), r.summary()


@pytest.mark.parametrize("gone,near", [
    (("facing", "B", "B", 2, "top edges"), ("facing", "B", "B", 3, "top edges")),
    (("facing", "B", "A", -1, "bottom edges"), ("facing", "B", "A", -2, "bottom edges")),
], ids=["right_of_the_corner", "left_of_the_corner"])
def test_facing_just_past_the_corner_does_not_count(tmp_path, gone, near):
    """B three sites right of B, or A two sites left of B: one site apart, not touching."""
    groups = [g for g in asked() if g != gone] + [near]
    r = check(write_array(tmp_path / "a.gds", groups))
    assert r.exit_code == 1 and r.missing == [words(gone)], r.summary()


def test_beside_with_a_gap_does_not_count(tmp_path):
    """A beside B in a row drawn 1 nm apart, in place of the abutting pair."""
    gone = ("beside", "A", "B", "row")
    path = write_array(tmp_path / "a.gds", [g for g in asked() if g != gone])
    lib = gdstk.read_gds(str(path))
    top, a, b = (next(c for c in lib.cells if c.name == n) for n in ("ARRAY", "A", "B"))
    top.add(gdstk.Reference(a, (500, 0)), gdstk.Reference(b, (500 + SITE + 0.001, 0)))
    lib.write_gds(str(path))
    r = check(path)
    assert r.exit_code == 1 and r.missing == [words(gone)], r.summary()


def test_rows_not_flipped_do_not_count(tmp_path):
    """Every facing drawn with both rows unflipped (a row's top edge on the next row's
    bottom edge): no facing counts, and the check says that no row is flipped."""
    beside = [g for g in asked() if g[0] == "beside" and g[3] == "row"]
    cells = {n: frame_cell(n, w) for n, w in WIDTHS.items()}
    top = gdstk.Cell("ARRAY")
    for i, g in enumerate(beside):
        place(top, cells, g, 10 * i)
    for i, (_, a, b, k, e) in enumerate(g for g in asked() if g[0] == "facing"):
        top.add(gdstk.Reference(cells[a], (200 + 10 * i, 0)),
                gdstk.Reference(cells[b], (200 + 10 * i + k * SITE, H)))
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(*cells.values(), top)
    lib.write_gds(str(tmp_path / "a.gds"))
    r = check(tmp_path / "a.gds")
    assert r.exit_code == 1 and r.missing[0] == "no row flipped about x", r.summary()
    assert set(r.missing[1:]) == {words(g) for g in asked() if g not in beside}, r.summary()


def test_a_cell_left_out_of_the_array_fails(tmp_path):
    r = abutment.run(write_array(tmp_path / "a.gds", asked()), "ARRAY", ["A", "B", "C"])
    assert r.exit_code == 1 and r.missing == ["C is not placed in the array"], r.summary()


# ---------------------------------------------------------------- input the check cannot judge

def test_garbled_gds_cannot_run(tmp_path):
    bad = tmp_path / "a.gds"
    bad.write_bytes(b"garbage" * 20)
    r = check(bad)
    assert r.exit_code == 2 and r.cannot_run.startswith(f"GDS {bad}"), r.summary()


def test_missing_gds_cannot_run(tmp_path):
    r = check(tmp_path / "absent.gds")
    assert r.exit_code == 2 and r.cannot_run == f"GDS {tmp_path / 'absent.gds'}: not found", \
        r.summary()


def test_missing_top_cannot_run(tmp_path):
    r = abutment.run(write_array(tmp_path / "a.gds", asked()), "nokit_array", list(WIDTHS))
    assert r.exit_code == 2 and "no cell nokit_array" in r.cannot_run, r.summary()


def test_cell_without_frame_cannot_run(tmp_path):
    path = write_array(tmp_path / "a.gds", asked())
    lib = gdstk.read_gds(str(path))
    b = next(c for c in lib.cells if c.name == "B")
    b.remove(*b.polygons)
    b.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(path))
    r = check(path)
    assert r.exit_code == 2 and r.cannot_run.startswith("cell B has no prBoundary"), r.summary()


@pytest.mark.parametrize("how", ["rotated", "mirrored_in_y", "off_site"])
def test_placement_that_cannot_be_judged(tmp_path, how):
    path = write_array(tmp_path / "a.gds", asked())
    lib = gdstk.read_gds(str(path))
    top = next(c for c in lib.cells if c.name == "ARRAY")
    a = next(c for c in lib.cells if c.name == "A")
    if how == "off_site":
        a.remove(*a.polygons)
        a.add(gdstk.rectangle((0, 0), (SITE + 0.005, H), layer=PRBND[0], datatype=PRBND[1]))
        cause = "cell A is 465 database units wide, not a whole number of 460-unit sites"
    else:
        # rotated by 90 degrees; or mirrored in y: MX turned by 180 degrees
        rot, refl = (math.pi / 2, False) if how == "rotated" else (math.pi, True)
        top.add(gdstk.Reference(a, (900, 0), rotation=rot, x_reflection=refl))
        cause = "only R0 (a row) and MX (a row flipped about x) can be judged"
    lib.write_gds(str(path))
    r = check(path)
    assert r.exit_code == 2 and cause in r.cannot_run, r.summary()


# ---------------------------------------------------------------- the project's array writer

def array_check(tree):
    """Write the DRC contexts of the built cells with the tree's writer and check its array."""
    code = ("import sys, gdstk\n"
            "from uvkeep import arrays\n"
            "from uvkeep.cells import CELLS\n"
            "from uvkeep.signoff import abutment\n"
            f"lib = gdstk.read_gds({str(built('gds', 'uvkeep.gds'))!r})\n"
            "arrays.write_contexts('ctx', cell_gds={c.name: c for c in lib.cells})\n"
            "r = abutment.run('ctx/abutment_array.gds', 'abutment_array', list(CELLS))\n"
            "print(r.summary())\n"
            "sys.exit(r.exit_code)\n")
    return run_python(tree, code)


def test_built_array_holds_every_arrangement():
    r = abutment.run(built("ctx", "abutment_array.gds"), "abutment_array", list(CELLS))
    assert r.exit_code == 0, r.summary()
    n = len(CELLS)
    assert f"  beside, in a row: {n * n} of {n * n}" in r.summary().splitlines(), r.summary()


ARRAY_FAULTS = [  # patch, words that must be in the verdict
    ("array_without_flipped_rows", ["MISSING: no row flipped about x",
                                    "MISSING: INV_2 beside INV_2 (on its right) in a flipped row"]),
    ("array_without_self_beside", ["MISSING: INV_2 beside INV_2 (on its right) in a row",
                                   "MISSING: C2_1 beside C2_1 (on its right) in a flipped row"]),
    ("array_without_other_beside", ["MISSING: INV_2 beside C2_1 (on its right) in a row"]),
    ("array_facing_aligned_only", ["MISSING: INV_2 below INV_2 across top edges, "
                                   "INV_2's left edge -2 sites from INV_2's"]),
    ("array_without_bottom_edges", ["facing across bottom edges, every site offset where they",
                                    "across bottom edges"]),
]


@pytest.mark.parametrize("patch,want", ARRAY_FAULTS, ids=[p for p, _ in ARRAY_FAULTS])
def test_array_writer_fault_caught(tmp_path, patch, want):
    bad = array_check(patched_tree(tmp_path / "bad", patch))
    assert bad.returncode == 1, bad.stdout + bad.stderr
    for w in want:
        assert w in bad.stdout, f"{w!r} not in:\n{bad.stdout}"
    good = array_check(copied_tree(tmp_path / "good"))
    assert good.returncode == 0, good.stdout + good.stderr


# ---------------------------------------------------------------- faults one arrangement exposes

MET1, POLY = (68, 20), (66, 20)


def poly_ends(ly, cell, side, gap):
    """Boxes that run each topmost (or bottommost) poly end of a cell to `gap` nm from its
    top (or bottom) frame edge."""
    import klayout.db as db
    frame = db.Region(cell.begin_shapes_rec(ly.layer(*PRBND))).bbox()
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*POLY))).merged()
    edge = poly.bbox().top if side == "top" else poly.bbox().bottom
    out = []
    for p in poly.each():
        b = p.bbox()
        if (b.top if side == "top" else b.bottom) != edge:
            continue
        cut = db.Box(b.left, edge - 1, b.right, edge) if side == "top" else \
            db.Box(b.left, edge, b.right, edge + 1)
        end = (db.Region(p) & db.Region(cut)).bbox()
        out.append((POLY, (end.left, edge - 5, end.right, frame.top - gap) if side == "top"
                    else (end.left, frame.bottom + gap, end.right, edge + 5)))
    assert out, f"no poly end at the {side} of {cell.name}"
    return out


def met1_stub(ly, cell, side, gap):
    """A 0.14 x 0.70 um met1 stub `gap` nm from the cell's left or right frame edge, at
    mid-height, where the built cells draw no met1."""
    import klayout.db as db
    frame = db.Region(cell.begin_shapes_rec(ly.layer(*PRBND))).bbox()
    x0 = frame.left + gap if side == "left" else frame.right - gap - 140
    return [(MET1, (x0, 1700, x0 + 140, 2400))]


def planted_contexts(tmp, plants, gap):
    """The DRC contexts, written by the project's writer, of a copy of the built cells with
    each plant(ly, cell, gap) -> [(layer, box nm)] added: {cell name: [plant, ...]}."""
    import klayout.db as db
    from uvkeep import arrays
    ly = db.Layout()
    ly.read(str(built("gds", "uvkeep.gds")))
    for name, fns in plants.items():
        c = ly.cell(name)
        for fn in fns:
            for layer, box in fn(ly, c, gap):
                c.shapes(ly.layer(*layer)).insert(db.Box(*box))
    tmp.mkdir(parents=True)
    ly.write(str(tmp / "planted.gds"))
    lib = gdstk.read_gds(str(tmp / "planted.gds"))
    return arrays.write_contexts(tmp / "ctx", cell_gds={c.name: c for c in lib.cells})


def top_ends(ly, c, gap):
    return poly_ends(ly, c, "top", gap)


def bottom_ends(ly, c, gap):
    return poly_ends(ly, c, "bottom", gap)


def left_stub(ly, c, gap):
    return met1_stub(ly, c, "left", gap)


def right_stub(ly, c, gap):
    return met1_stub(ly, c, "right", gap)


EXPOSED = [  # arrangement, plants, (failing gap, passing gap) nm, rule words (magic, klayout)
    ("across top edges", {"INV_2": [top_ends], "C2_1": [top_ends]}, (80, 105),
     ("poly.2", "poly.2")),
    ("across bottom edges", {"INV_2": [bottom_ends], "C2_1": [bottom_ends]}, (80, 105),
     ("poly.2", "poly.2")),
    ("INV_2 beside itself", {"INV_2": [left_stub, right_stub]}, (65, 70), ("met1.2", "m1.2")),
    ("INV_2 beside C2_1", {"INV_2": [right_stub], "C2_1": [left_stub]}, (65, 70),
     ("met1.2", "m1.2")),
]


@pytest.mark.parametrize("what,plants,gaps,rules", EXPOSED,
                         ids=[e[0].replace(" ", "_") for e in EXPOSED])
def test_fault_exposed_by_one_arrangement(tmp_path, what, plants, gaps, rules):
    """Planted edges meet only in the arrangement named: poly ends 2 x 80 nm apart under
    poly.2's 0.21 um, met1 stubs 2 x 65 nm apart under the met1 spacing of 0.14 um. Both
    decks fail the array naming the rule and pass each planted cell between tap cells; at
    2 x 105 nm and 2 x 70 nm, the rules' distances, both pass the array."""
    from uvkeep.signoff import drc_klayout, drc_magic
    for gap, fails in ((gaps[0], True), (gaps[1], False)):
        ctx = planted_contexts(tmp_path / str(gap), plants, gap)
        for deck, rule in zip((drc_magic, drc_klayout), rules):
            r = deck.run(ctx["abutment_array"], "abutment_array", workdir=tmp_path / "runs")
            if fails:
                assert r.exit_code == 1 and rule in r.summary(), r.summary()
            else:
                assert r.exit_code == 0, r.summary()
            if fails:
                for name in plants:
                    top = f"{name}_between_taps"
                    t = deck.run(ctx[top], top, workdir=tmp_path / "runs")
                    assert t.exit_code == 0, t.summary()
