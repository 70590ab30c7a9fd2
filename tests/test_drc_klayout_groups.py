"""The kit's KLayout deck runs its front-end (FEOL), back-end (BEOL) and off-grid rule
groups, and its front-end and off-grid rules catch a fault just past their limits
(uvkeep library specification, sections 4.3 and 4.9).

- Each group left off the gate's command line (a patch in tests/cases/faults/, applied to
  a copy of the tree): the gate cannot run (exit 2), naming the group, its run-time
  variable and rules of the group; the undamaged copy passes the same command.
- Planted in copies of the built GDS, in INV_2 and in C2_1, at a place found from the
  cell's own poly and diffusion: a poly stub on a gate finger leaving 5 nm less than the
  poly spacing (poly.2, 0.21 um) to the next finger fails the KLayout gate and the Magic
  gate, each naming poly.2 at the stub; the same stub leaving exactly the spacing passes
  both. A poly end moved 1 nm past the 5 nm grid fails the KLayout gate naming
  poly_OFFGRID at that end; moved 5 nm (on the grid) it passes. The unplanted copy passes
  each gate in the same test.
"""


import klayout.db as kdb
import pytest

from conftest import built, copied_tree, drc_boxes, patched_tree, run_cli
from uvkeep.signoff import drc_klayout
from uvkeep.template import layer, template

CELLS = ("INV_2", "C2_1")
TAP = "TAP_1"
R = template()["rules"]
GRID = template()["manufacturing_grid_nm"]
UM = 1e-3                       # um per database unit (1 nm)


def _drc(gds, cell, deck, tree=None):
    return run_cli(["drc", gds, "--top", cell, "--between-taps", TAP, "--deck", deck],
                   tree=tree)


def _verdict(r, code, *words):
    out = r.stdout + r.stderr
    assert r.returncode == code, f"exit {r.returncode}, not {code}:\n{out}"
    for w in words:
        assert w in out, f"{w!r} not in:\n{out}"
    return out


# ---------------------------------------------------------------- a group left off

GROUP_OF = {"feol": "FEOL", "beol": "BEOL", "offgrid": "OFFGRID"}


@pytest.mark.parametrize("var", list(GROUP_OF))
def test_group_left_off_cannot_run(tmp_path, var):
    """The deck run without one group: the report lacks every rule of that group, and the
    gate stops as could-not-run naming the group, its variable and its first rules (as
    the deck lists them), and no other group."""
    group = GROUP_OF[var]
    names = drc_klayout.group_rules(drc_klayout.deck())[group]
    gds = built("gds", "uvkeep.gds")
    r = _drc(gds, "INV_2", "klayout", patched_tree(tmp_path / "bad", f"klayout_without_{var}"))
    out = _verdict(r, 2, "CANNOT RUN",
                   f"lacks {len(names)} of the {len(names)} rules of the deck's {group} "
                   f"group (run-time variable {var}): " + ", ".join(names[:drc_klayout.SHOWN]))
    for other in set(GROUP_OF.values()) - {group}:
        assert f"{other} group" not in out, out
    _verdict(_drc(gds, "INV_2", "klayout", copied_tree(tmp_path / "good")), 0,
             "INV_2_between_taps: PASS, 0 error(s)")


# ---------------------------------------------------------------- planted faults

def _read(cell):
    ly = kdb.Layout()
    ly.read(str(built("gds", "uvkeep.gds")))
    assert ly.cell(cell) is not None, f"no {cell} in the built GDS"
    return ly, ly.cell(cell)


def _region(ly, cell, name):
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*layer(name)))).merged()


def _short(poly, keep_off, stub):
    """The poly spacings short of the rule (edge-pair boxes) once `stub` is added; None
    when the stub comes nearer than the poly-to-diffusion spacing to a diffusion or a
    diffusion contact, or leaves poly narrower than its width."""
    new = (poly + kdb.Region(stub)).merged()
    if not ((keep_off & kdb.Region(stub)).is_empty()
            and new.width_check(R["poly_width"]).is_empty()):
        return None
    near = new.space_check(R["poly_space"], False, kdb.Metrics.Euclidian)
    return [e.bbox() for e in near.each()]


def _stub_place(ly, cell):
    """(x0, y0, x1, y1, xb) nm: a poly stub on the right side of a gate finger, from its
    edge x0 to x1, leaving exactly the poly spacing to the next finger's left edge xb. The
    place is the lowest above the top of a diffusion (the lowest first) at which that stub
    is clean and the stub 5 nm longer is short of the spacing to that finger alone."""
    poly, diff = _region(ly, cell, "poly"), _region(ly, cell, "diff")
    keep_off = (diff + (_region(ly, cell, "licon1") - poly)).sized(R["poly_diff_space"])
    h, m = R["poly_width"] + 2 * GRID, R["poly_space"]
    for d in sorted((p.bbox() for p in diff.each()), key=lambda b: b.bottom):
        gates = sorted((p.bbox() for p in (poly & kdb.Region(d)).each()), key=lambda b: b.left)
        for a, b in zip(gates, gates[1:]):
            x0, x1 = a.right, b.left - m
            if x1 <= x0:
                continue
            for y0 in range(d.top + R["poly_diff_space"], poly.bbox().top, GRID):
                at = _short(poly, keep_off, kdb.Box(x0, y0, x1, y0 + h))
                past = _short(poly, keep_off, kdb.Box(x0, y0, x1 + GRID, y0 + h))
                gap = kdb.Box(x1 + GRID, y0 - m, b.left, y0 + h + m)
                if at == [] and past and all(gap.contains(e.p1) and gap.contains(e.p2)
                                             for e in past):
                    return x0, y0, x1, y0 + h, b.left
    return None


def _end_place(ly, cell):
    """(x0, x1, y) nm: the leftmost of the poly ends at the cell's lowest poly edge."""
    poly = _region(ly, cell, "poly")
    bb = poly.bbox()
    edge = poly & kdb.Region(kdb.Box(bb.left, bb.bottom, bb.right, bb.bottom + 1))
    ends = sorted((p.bbox() for p in edge.each()), key=lambda b: b.left)
    assert ends and bb.bottom % GRID == 0, f"{cell.name}: no poly end on the grid"
    return ends[0].left, ends[0].right, bb.bottom


def _write(ly, cell, box, path):
    cell.shapes(ly.layer(*layer("poly"))).insert(kdb.Box(*box))
    ly.write(str(path))
    return path


def _shift(ly, cell):
    """x in nm of the cell's origin in its between-taps context: after one tap cell."""
    bnd = ly.layer(*layer("prbnd"))
    tap = kdb.Region(ly.cell(TAP).begin_shapes_rec(bnd)).bbox()
    return tap.width() - kdb.Region(cell.begin_shapes_rec(bnd)).bbox().left


def _at(boxes, xs, ys, eps=0.0005):
    """Some box, and every box reaches the x span xs and lies inside the y span ys (um, to
    half a nm: the summary prints 3 decimals). Magic marks a spacing error on the far
    side of the gap's edge, KLayout on the gap itself."""
    return bool(boxes) and all(b[0] <= xs[1] + eps and xs[0] - eps <= b[2] and
                               ys[0] - eps <= b[1] and b[3] <= ys[1] + eps for b in boxes)


@pytest.mark.parametrize("deck", ["klayout", "magic"])
@pytest.mark.parametrize("cell", CELLS)
def test_poly_spacing_past_rule(tmp_path, cell, deck):
    """The stub 5 nm under poly.2: the deck names poly.2 in the gap between the stub and
    the next finger, and nothing else; at the rule, and unplanted, the deck passes."""
    ly, c = _read(cell)
    place = _stub_place(ly, c)
    assert place, f"{cell}: no place for a poly stub between two gate fingers"
    x0, y0, x1, y1, xb = place
    gap = R["poly_space"] - GRID
    past = _write(ly, c, (x0, y0, xb - gap, y1), tmp_path / "past.gds")
    r = _drc(past, cell, deck)
    # KLayout reports in the cell's own coordinates, Magic in the context's.
    dx = 0 if deck == "klayout" else _shift(ly, c)
    rule = f"poly.2 (in cell {cell}, its own coordinates)" if deck == "klayout" else "(poly.2)"
    out = _verdict(r, 1, f"{cell}_between_taps: FAIL", rule)
    assert len([l for l in out.splitlines() if "box(es)" in l]) == 1, out    # one rule
    m = R["poly_space"]                 # the euclidian check may reach round the corners
    assert _at(drc_boxes(out, "poly.2"), ((dx + xb - gap) * UM, (dx + xb) * UM),
               ((y0 - m) * UM, (y1 + m) * UM)), out
    ly, c = _read(cell)
    at = _write(ly, c, (x0, y0, x1, y1), tmp_path / "at.gds")
    _verdict(_drc(at, cell, deck), 0, f"{cell}_between_taps: PASS, 0 error(s)")
    _verdict(_drc(built("gds", "uvkeep.gds"), cell, deck), 0,
             f"{cell}_between_taps: PASS, 0 error(s)")


@pytest.mark.parametrize("cell", CELLS)
def test_poly_end_off_grid(tmp_path, cell):
    """A poly end moved down 1 nm: the KLayout deck names poly_OFFGRID at that end, and
    nothing else; moved 5 nm, and unplanted, the deck passes."""
    for drop, code in ((1, 1), (GRID, 0)):
        ly, c = _read(cell)
        x0, x1, y = _end_place(ly, c)
        g = _write(ly, c, (x0, y - drop, x1, y), tmp_path / f"drop{drop}.gds")
        r = _drc(g, cell, "klayout")
        if code == 0:
            _verdict(r, 0, f"{cell}_between_taps: PASS, 0 error(s)")
            continue
        out = _verdict(r, 1, f"{cell}_between_taps: FAIL",
                       f"poly_OFFGRID (in cell {cell}, its own coordinates)")
        assert len([l for l in out.splitlines() if "box(es)" in l]) == 1, out
        assert _at(drc_boxes(out, "poly_OFFGRID"), (x0 * UM, x1 * UM),
                   ((y - drop) * UM, (y - drop) * UM)), out
    _verdict(_drc(built("gds", "uvkeep.gds"), cell, "klayout"), 0,
             f"{cell}_between_taps: PASS, 0 error(s)")
