"""LEF writer and LEF check (uvkeep library specification, sections 1.2, 1.3, 4.7, 4.8, 4.9).

The writer is tested on shapes these tests draw; the check on the committed LEF against the
cells built from source, and on faults: a pin moved off its shape (a patch applied to a copy
of the writer), a pin moved by one manufacturing grid, a removed or garbled LEF, one pin of
one cell wrong while the rest are right."""

import re

import gdstk
import pytest

from conftest import patched_tree, run_python
from uvkeep.template import layer, template
from uvkeep.views import lef


# ----------------------------------------------------------------------------- drawn cells

def _rect(cell, name, x0, y0, x1, y1):
    ln, dt = layer(name)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ln, datatype=dt))


def _pin(cell, lname, text, x0, y0, x1, y1, label_at=None):
    _rect(cell, lname, x0, y0, x1, y1)
    _rect(cell, f"{lname}_pin", x0, y0, x1, y1)
    ln, dt = layer(f"{lname}_label")
    x, y = label_at or ((x0 + x1) / 2, (y0 + y1) / 2)
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=ln, texttype=dt))


def _frame(cell, width):
    h, rw = template()["frame"]["height"], template()["frame"]["rails"]["width"]
    _rect(cell, "prbnd", 0, 0, width, h)
    _pin(cell, "met1", "VGND", 0, -rw // 2, width, rw // 2)
    _pin(cell, "met1", "VPWR", 0, h - rw // 2, width, h + rw // 2)


def drawn_inv(a_shift=0):
    c = gdstk.Cell("INV_2")
    _frame(c, 920)
    _pin(c, "li1", "A", 145 + a_shift, 1020, 315 + a_shift, 2720)
    _pin(c, "li1", "Y", 605, 340, 775, 3740, label_at=(690, 2000))
    _rect(c, "li1", 400, 3400, 775, 3570)          # joins Y: one merged L-shaped port
    _rect(c, "li1", 145, 0, 315, 400)              # source strap: OBS
    _rect(c, "li1", 145, 300, 315, 600)            # overlaps the strap: merged into it
    _rect(c, "met1", 400, 1500, 560, 1800)         # internal met1: OBS
    return c


def drawn_tap():
    c = gdstk.Cell("TAP_1")
    _frame(c, 460)
    _rect(c, "li1", 145, 0, 315, 500)
    return c


def drawn_fill():
    c = gdstk.Cell("FILL_1")
    _frame(c, 460)
    return c


def drawn():
    return [drawn_inv(), drawn_tap(), drawn_fill()]


def _gds(path, cells):
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))
    return path


def _macro(text, name):
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S)
    assert m, f"no MACRO {name}"
    return m.group(1)


def _pin_block(macro, pin):
    m = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", macro, re.M | re.S)
    assert m, f"no PIN {pin}"
    return m.group(1)


# ----------------------------------------------------------------------------- the writer

def test_cell_lef_from_drawn_shapes():
    t = lef.text(drawn())
    site = template()["frame"]["site"]
    inv = _macro(t, "INV_2")
    assert "  CLASS CORE ;" in inv and f"  SITE {site['name']} ;" in inv
    assert "  SYMMETRY X Y ;" in inv and "  ORIGIN 0 0 ;" in inv
    assert "  SIZE 0.92 BY 4.08 ;" in inv
    assert "  CLASS CORE WELLTAP ;" in _macro(t, "TAP_1")
    assert "  CLASS CORE SPACER ;" in _macro(t, "FILL_1")
    a = _pin_block(inv, "A")
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a
    assert re.findall(r"RECT .*;", a) == ["RECT 0.145 1.02 0.315 2.72 ;"]
    y = _pin_block(inv, "Y")
    assert "DIRECTION OUTPUT ;" in y and "LAYER li1 ;" in y
    # The L-shaped Y port, merged and cut into rectangles covering exactly its area.
    rects = [tuple(float(v) for v in r.split()) for r in re.findall(r"RECT (.*) ;", y)]
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects)
    assert area == pytest.approx(0.17 * 3.4 + 0.205 * 0.17, abs=1e-9)
    vpwr, vgnd = _pin_block(inv, "VPWR"), _pin_block(inv, "VGND")
    assert "USE POWER ;" in vpwr and "LAYER met1 ;" in vpwr and "RECT 0 3.84 0.92 4.32 ;" in vpwr
    assert "USE GROUND ;" in vgnd and "RECT 0 -0.24 0.92 0.24 ;" in vgnd
    obs = inv.split("  OBS\n")[1]
    assert "RECT 0.145 0 0.315 0.6 ;" in obs            # two overlapping li1 rects, merged
    assert "LAYER met1 ;" in obs and "RECT 0.4 1.5 0.56 1.8 ;" in obs
    assert "0.145 1.02" not in obs                     # pin shapes are not obstructions
    assert "OBS" not in _macro(t, "FILL_1")


def test_pin_order_is_the_manifests():
    t = _macro(lef.text(drawn()), "INV_2")
    assert re.findall(r"^  PIN (\S+)$", t, re.M) == ["A", "Y", "VPWR", "VGND"]


def test_tech_fragment_from_template(monkeypatch):
    t = lef.tech_text()
    assert re.search(r"SITE uvkeep_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.46 BY 4.08 ;\n"
                     r"END uvkeep_site", t)
    # Values come from the template file: a changed site shows in the fragment.
    monkeypatch.setitem(template()["frame"]["site"], "name", "other_site")
    monkeypatch.setitem(template()["frame"]["site"], "width", 920)
    t = lef.tech_text()
    assert "SITE other_site" in t and "SIZE 0.92 BY 4.08 ;" in t


def test_layers_come_from_template(monkeypatch):
    # Labels read from another GDS layer in the template: the writer no longer finds A, Y.
    cells = drawn()
    monkeypatch.setitem(template()["layers"], "li1_label", [67, 99])
    with pytest.raises(ValueError, match="layout pins differ"):
        lef.text(cells)


def test_writer_rejects_label_off_its_shape():
    c = drawn_inv()
    ln, dt = layer("li1_label")
    c.add(gdstk.Label("A", (3.0, 3.0), layer=ln, texttype=dt))
    with pytest.raises(ValueError, match="lies on no li1 shape"):
        lef.text([c, drawn_tap(), drawn_fill()])


def test_writer_rejects_boundary_off_origin():
    c = gdstk.Cell("FILL_1")
    _frame(c, 460)
    c.remove(*[p for p in c.polygons if (p.layer, p.datatype) == layer("prbnd")])
    _rect(c, "prbnd", 10, 0, 470, 4080)
    with pytest.raises(ValueError, match="not at the origin"):
        lef.text([c])


def test_rectangles_of_shapes():
    L = gdstk.Polygon([(0, 0), (300, 0), (300, 100), (100, 100), (100, 400), (0, 400)])
    rs = lef.rectangles(L)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rs) == 300 * 100 + 100 * 300
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (500, 500)), gdstk.rectangle((100, 100), (400, 400)),
                         "not", precision=1)
    rs = [r for p in ring for r in lef.rectangles(p)]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rs) == 500 * 500 - 300 * 300
    with pytest.raises(ValueError, match="not rectilinear"):
        lef.rectangles(gdstk.Polygon([(0, 0), (100, 0), (50, 77)]))


# ----------------------------------------------------------------------------- the check

@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    """The cells' GDS, built from source once for this module."""
    return lef.build_gds(["INV_2", "C2_1", "TAP_1", "FILL_1"], tmp_path_factory.mktemp("lef_gds"))


def test_committed_cell_lef_matches_layout():
    r = lef.check(lef.CELL_LEF)            # cells rebuilt from source
    assert r.ok, r.summary()
    assert r.cells == ["INV_2", "C2_1", "TAP_1", "FILL_1"]


def test_committed_tech_lef_matches_template():
    r = lef.check(lef.TECH_LEF)
    assert r.ok, r.summary()


def test_check_on_given_gds(cell_gds):
    r = lef.check(lef.CELL_LEF, gds=cell_gds)
    assert r.ok, r.summary()


def test_check_on_drawn_shapes(tmp_path):
    g = _gds(tmp_path / "d.gds", drawn())
    out = lef.write(drawn(), tmp_path / "d.lef")
    assert lef.check(out, gds=g).ok


def test_whitespace_is_normalised(tmp_path):
    """Control: the same LEF re-indented and with blank lines added passes."""
    t = lef.CELL_LEF.read_text()
    p = tmp_path / "ws.lef"
    p.write_text("\n\n".join("\t" + re.sub(r" +", "   ", ln.strip()) for ln in t.splitlines()))
    r = lef.check(p)
    assert r.ok, r.summary()


def _fault_lef(tmp_path, patch):
    """The LEF that the patched copy of the writer writes for the cells built from source."""
    tree = patched_tree(tmp_path / "tree", patch)
    out = tmp_path / "faulty.lef"
    r = run_python(tree, "from uvkeep.views import lef\n"
                         f"lef.write(['INV_2', 'C2_1', 'TAP_1', 'FILL_1'], {str(out)!r})\n"
                         f"r = lef.check({str(out)!r})\n"
                         "print('SELFCHECK', r.text_ok, r.geometry_ok)\n")
    assert r.returncode == 0, r.stderr
    return tree, out, r.stdout


def off_shape(cell, pin, layer_name, rect, outside_nm2):
    """The verdict's line for a LEF pin rectangle (nm) that lies partly off its layout shape."""
    return (f"{cell}: pin {pin} {layer_name} RECT {' '.join(lef._um(v) for v in rect)} lies off the "
            f"layout's {pin} shape ({outside_nm2:.0f} nm2 outside)")


def rect_line(rect):
    return "RECT " + " ".join(lef._um(v) for v in rect) + " ;"


def test_lef_pin_moved_one_grid(tmp_path):
    """INV_2's pin Y moved by one manufacturing grid (5 nm): the check fails, naming the pin,
    the moved rectangle and the 5 nm strip of its width that lies past the layout's shape,
    and nothing else; the LEF of the undamaged writer passes the same check."""
    assert template()["manufacturing_grid_nm"] == 5
    tree, out, stdout = _fault_lef(tmp_path, "lef_pin_moved_one_grid")
    r = lef.check(out)
    assert r.exit_code == 1 and r.text_ok is False and r.geometry_ok is False, r.summary()
    (was,) = lef.parse(lef.CELL_LEF.read_text())["macros"]["INV_2"]["pins"]["Y"]["li1"]
    moved = (was[0], was[1] + 5, was[2], was[3] + 5)
    assert len(r.problems) == 2, r.summary()
    assert r.problems[0] == off_shape("INV_2", "Y", "li1", moved, 5 * (was[2] - was[0])), r.summary()
    assert r.problems[1].startswith("committed LEF differs from the regenerated one at line ")
    assert r.problems[1].endswith(f": committed '{rect_line(moved)}', regenerated '{rect_line(was)}'"), \
        r.summary()
    assert "SELFCHECK True False" in stdout, stdout
    good = lef.write(["INV_2", "C2_1", "TAP_1", "FILL_1"], tmp_path / "good.lef")
    assert lef.check(good).exit_code == 0, lef.check(good).summary()


def test_lef_pin_moved_on_drawn_shapes(tmp_path):
    """Geometry term alone on drawn shapes, both directions of a one-grid move."""
    g = _gds(tmp_path / "d.gds", drawn())
    lays = lef.layouts([g])
    for shift in (+5, -5):
        moved = lef.text([drawn_inv(a_shift=shift), drawn_tap(), drawn_fill()])
        probs = lef.geometry_problems(lef.parse(moved), lays)
        assert probs == [off_shape("INV_2", "A", "li1", (145 + shift, 1020, 315 + shift, 2720),
                                   5 * 1700)], probs
    assert lef.geometry_problems(lef.parse(lef.text(drawn())), lays) == []


def test_removed_lef_fails(tmp_path):
    r = lef.check(tmp_path / "absent.lef")
    assert r.exit_code == 2 and "absent.lef: not found" in r.summary(), r.summary()
    assert r.text_ok is None and r.geometry_ok is None       # no check ran: none is reported


@pytest.mark.parametrize("garble", ["truncated", "empty", "junk", "letter", "no_end"])
def test_garbled_lef_fails(tmp_path, garble):
    t = lef.CELL_LEF.read_text()
    g = {"truncated": t[: len(t) // 2],
         "empty": "",
         "junk": t.replace("  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  FROB 1 ;", 1),
         "letter": re.sub(r"RECT (\S+)", r"RECT \1x", t, count=1),
         "no_end": t.replace("END LIBRARY", "")}[garble]
    assert g != t
    first_x = re.search(r"RECT (\S+)", t).group(1)
    cause = {"truncated": "LEF ends early", "empty": "is empty",
             "junk": "LEF: unknown MACRO statement FROB 1",
             "letter": f"LEF: '{first_x}x' is not a number",
             "no_end": "LEF: no END LIBRARY"}[garble]
    p = tmp_path / "g.lef"
    p.write_text(g)
    r = lef.check(p)
    assert r.exit_code == 2 and r.cannot_run == f"LEF file {p}: {cause}", r.summary()
    assert r.text_ok is None and r.geometry_ok is None, r.summary()


@pytest.mark.parametrize("block,message", [
    (r"^MACRO TAP_1\n.*?^END TAP_1\n", "TAP_1: layout cell has no MACRO"),
    (r"^  PIN Y\n.*?^  END Y\n", "INV_2: layout pin Y has no LEF PIN")])
def test_macro_or_pin_removed_fails(tmp_path, block, message):
    p = tmp_path / "cut.lef"
    # The first match alone: INV_2's pin Y (C2_1 has a pin Y too, and keeps it).
    p.write_text(re.sub(block, "", lef.CELL_LEF.read_text(), count=1, flags=re.M | re.S))
    r = lef.check(p)
    assert r.exit_code == 1 and r.geometry_ok is False and r.text_ok is False, r.summary()
    # The geometry term names the removed MACRO or PIN alone; the text term points at the
    # line where the regenerated text has it.
    gone = "MACRO TAP_1" if "TAP_1" in message else "PIN Y"
    assert len(r.problems) == 2 and r.problems[0] == message, r.summary()
    assert r.problems[1].startswith("committed LEF differs from the regenerated one at line ")
    assert r.problems[1].endswith(f", regenerated '{gone}'"), r.summary()
    assert lef.check(lef.CELL_LEF).exit_code == 0                   # the file before the cut


def test_first_difference_is_printed(tmp_path):
    t = lef.CELL_LEF.read_text()
    p = tmp_path / "d.lef"
    p.write_text(t.replace("CLASS CORE WELLTAP", "CLASS CORE", 1))
    r = lef.check(p)
    assert r.exit_code == 1 and r.text_ok is False and r.geometry_ok is True, r.summary()
    assert len(r.problems) == 1, r.summary()
    assert r.problems[0].endswith("committed 'CLASS CORE ;', regenerated 'CLASS CORE WELLTAP ;'"), r.summary()
    assert "committed 'CLASS CORE ;', regenerated 'CLASS CORE WELLTAP ;'" in r.summary()
    p.write_text(t)
    assert lef.check(p).exit_code == 0, lef.check(p).summary()     # the same copy, unchanged


def test_regeneration_failure_fails(tmp_path):
    """A GDS the writer cannot read (no uvkeep cell in it) fails the check."""
    g = tmp_path / "other.gds"
    lib = gdstk.Library()
    lib.new_cell("OTHER").add(gdstk.rectangle((0, 0), (1, 1)))
    lib.write_gds(str(g))
    r = lef.check(lef.CELL_LEF, gds=g)
    assert r.exit_code == 2, r.summary()
    assert r.cannot_run == f"cannot regenerate the LEF: {g}: no uvkeep cell among its top cells ['OTHER']", \
        r.summary()


def test_check_on_one_cell_gds(cell_gds):
    """A GDS holding one of the LEF's cells checks that macro alone and names the others."""
    one = [g for g in cell_gds if g.name == "INV_2.gds"]
    assert len(one) == 1
    r = lef.check(lef.CELL_LEF, gds=one[0])
    assert r.exit_code == 0 and r.cells == ["INV_2"], r.summary()
    assert "not checked: MACRO C2_1, TAP_1, FILL_1" in r.summary(), r.summary()


# ----------------------------------------------------------------------------- extremes

@pytest.mark.parametrize("longer", ["committed", "regenerated"])
def test_first_difference_where_one_text_ends(longer):
    """One text is the other plus lines: the first difference is the first line past the
    shorter one, on either side."""
    short, long_ = "A ;\nB ;\n", "A ;\nB ;\nC ;\nD ;\n"
    a, b = (long_, short) if longer == "committed" else (short, long_)
    d = lef.first_difference(a, b)
    want = "committed 'C ;', regenerated '<end>'" if longer == "committed" else \
        "committed '<end>', regenerated 'C ;'"
    assert d == f"line 3: {want}", d


# A square ring cut open by a vertical slit from its bottom edge to its hole: the slabs
# crossing the slit meet it twice, and the two intervals on either side must join.
SLIT = [(0, 0), (250, 0), (250, 100), (100, 100), (100, 400), (400, 400), (400, 100),
        (250, 100), (250, 0), (500, 0), (500, 500), (0, 500)]


@pytest.mark.parametrize("points", [SLIT, SLIT[::-1]], ids=["ccw", "cw"])
def test_rectangles_join_across_a_slit(points):
    rs = lef.rectangles(gdstk.Polygon(points))
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rs) == 500 * 500 - 300 * 300
    assert (0, 0, 500, 100) in rs, rs


@pytest.mark.parametrize("reverse", [False, True], ids=["ccw", "cw"])
def test_size_from_boundary_points_either_order(reverse):
    c = gdstk.Cell("FILL_1")
    _frame(c, 460)
    c.remove(*[p for p in c.polygons if (p.layer, p.datatype) == layer("prbnd")])
    pts = [(0, 0), (0.46, 0), (0.46, 4.08), (0, 4.08)]
    ln, dt = layer("prbnd")
    c.add(gdstk.Polygon(pts[::-1] if reverse else pts, layer=ln, datatype=dt))
    assert "  SIZE 0.46 BY 4.08 ;" in _macro(lef.text([c]), "FILL_1")


# ----------------------------------------------------------------------------- check terms

def _drawn_lays(tmp_path):
    return lef.layouts([_gds(tmp_path / "d.gds", drawn())])


def _edit_macro(text, name, fn):
    m = re.search(rf"^MACRO {name}\n.*?^END {name}$", text, re.M | re.S)
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


@pytest.mark.parametrize("cell", ["INV_2", "TAP_1"])
@pytest.mark.parametrize("dw", [-5, +5])
def test_size_one_grid_off_fails_that_cell_alone(tmp_path, cell, dw):
    """SIZE one manufacturing grid narrower or wider than the boundary, in one cell while
    the others are right: only that cell is named."""
    lays = _drawn_lays(tmp_path)
    w = {"INV_2": 920, "TAP_1": 460}[cell]
    t = _edit_macro(lef.text(drawn()), cell, lambda m: m.replace(
        f"SIZE {lef._um(w)} BY", f"SIZE {lef._um(w + dw)} BY"))
    probs = lef.geometry_problems(lef.parse(t), lays)
    h = template()["frame"]["height"]
    assert probs == [f"{cell}: SIZE {(w + dw, h)} nm, boundary {(w, h)} nm"], probs


@pytest.mark.parametrize("inset", [5, 80])
def test_pin_rect_inside_its_shape_passes_geometry(tmp_path, inset):
    """Just inside: a LEF pin rectangle shrunk into the layout's shape lies on it."""
    lays = _drawn_lays(tmp_path)
    t = lef.text(drawn()).replace(
        "RECT 0.145 1.02 0.315 2.72 ;",
        f"RECT {lef._um(145 + inset)} {lef._um(1020 + inset)} "
        f"{lef._um(315 - inset)} {lef._um(2720 - inset)} ;")
    assert t != lef.text(drawn())
    assert lef.geometry_problems(lef.parse(t), lays) == []


@pytest.mark.parametrize("edge", ["x0", "y0", "x1", "y1"])
def test_pin_rect_one_grid_past_each_edge_fails(tmp_path, edge):
    """Just past: pin A's rectangle grown by one grid on one edge at a time."""
    lays = _drawn_lays(tmp_path)
    r = [145, 1020, 315, 2720]
    k = ["x0", "y0", "x1", "y1"].index(edge)
    r[k] += -5 if k < 2 else 5
    t = lef.text(drawn()).replace("RECT 0.145 1.02 0.315 2.72 ;",
                                  "RECT " + " ".join(lef._um(v) for v in r) + " ;")
    probs = lef.geometry_problems(lef.parse(t), lays)
    edge_nm = 2720 - 1020 if edge in ("x0", "x1") else 315 - 145     # the strip along that edge
    assert probs == [off_shape("INV_2", "A", "li1", r, 5 * edge_nm)], probs


def test_pin_on_a_layer_the_layout_pin_lacks_fails(tmp_path):
    lays = _drawn_lays(tmp_path)
    t = _edit_macro(lef.text(drawn()), "INV_2", lambda m: m.replace(
        "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;",
        "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;"))
    probs = lef.geometry_problems(lef.parse(t), lays)
    assert probs == ["INV_2: pin A on met1: the layout has no met1 shape of this pin"], probs


def test_lef_pin_not_in_layout_fails(tmp_path):
    lays = _drawn_lays(tmp_path)
    t = _edit_macro(lef.text(drawn()), "INV_2", lambda m: m.replace("  PIN A\n", "  PIN B\n")
                    .replace("  END A\n", "  END B\n"))
    probs = lef.geometry_problems(lef.parse(t), lays)
    assert sorted(probs) == ["INV_2: LEF pin B is not a pin of the layout",
                             "INV_2: layout pin A has no LEF PIN"], probs


def test_macro_without_layout_fails(tmp_path):
    lays = [x for x in _drawn_lays(tmp_path) if x.name != "TAP_1"]
    probs = lef.geometry_problems(lef.parse(lef.text(drawn())), lays)
    assert probs == ["TAP_1: MACRO has no layout"], probs


@pytest.mark.parametrize("dw", [-5, +5])
@pytest.mark.parametrize("what", ["width", "height"])
def test_tech_site_one_grid_off_fails(tmp_path, what, dw):
    site = template()["frame"]["site"]
    w, h = site["width"], site["height"]
    new = (w + dw, h) if what == "width" else (w, h + dw)
    t = lef.tech_text().replace(f"SIZE {lef._um(w)} BY {lef._um(h)} ;",
                                f"SIZE {lef._um(new[0])} BY {lef._um(new[1])} ;")
    assert t != lef.tech_text()
    p = tmp_path / "tech.lef"
    p.write_text(t)
    r = lef.check(p)
    assert r.exit_code == 1 and r.text_ok is False, r.summary()
    assert len(r.problems) == 1 and r.problems[0].endswith(
        f"committed 'SIZE {lef._um(new[0])} BY {lef._um(new[1])} ;', "
        f"regenerated 'SIZE {lef._um(w)} BY {lef._um(h)} ;'"), r.summary()
    p.write_text(lef.tech_text())
    assert lef.check(p).exit_code == 0, lef.check(p).summary()


@pytest.mark.parametrize("garble", ["removed", "truncated", "no_size", "empty"])
def test_tech_lef_removed_or_garbled_fails(tmp_path, garble):
    t = lef.tech_text()
    site = template()["frame"]["site"]["name"]
    p = tmp_path / "tech.lef"
    if garble != "removed":
        p.write_text({"truncated": t[: len(t) // 2], "no_size": re.sub(r"  SIZE .*\n", "", t),
                      "empty": ""}[garble])
    cause = {"removed": "not found", "truncated": "LEF ends early",
             "no_size": f"LEF: SITE {site} statements ['CLASS', 'SYMMETRY']", "empty": "is empty"}[garble]
    r = lef.check(p)
    assert r.exit_code == 2 and r.cannot_run == f"LEF file {p}: {cause}", r.summary()


# ----------------------------------------------------------------------------- reader and writer limits

A_RECT = "RECT 0.145 1.02 0.315 2.72 ;"


@pytest.mark.parametrize("rect,ok", [
    ("0.145 1.02 0.146 2.72", True), ("0.145 1.02 0.145 2.72", False), ("0.145 1.02 0.144 2.72", False),
    ("0.145 1.02 0.315 1.021", True), ("0.145 1.02 0.315 1.02", False), ("0.145 1.02 0.315 1.019", False)],
    ids=["one_unit_wide", "zero_wide", "negative_wide", "one_unit_tall", "zero_tall", "negative_tall"])
def test_parse_empty_rectangle_fails(rect, ok):
    """A RECT one database unit wide or tall is read; zero or less is an empty rectangle."""
    t = lef.text(drawn())
    assert A_RECT in t
    t = t.replace(A_RECT, f"RECT {rect} ;")
    if ok:
        assert lef.parse(t)["macros"]["INV_2"]["pins"]["A"]["li1"]
    else:
        with pytest.raises(ValueError, match="empty rectangle"):
            lef.parse(t)


@pytest.mark.parametrize("x0,ok", [("0.145", True), ("0.1451", False), ("0.1449", False)])
def test_parse_off_database_grid_fails(x0, ok):
    """A coordinate a tenth of a database unit off the grid, either way, is refused."""
    assert template()["dbu_nm"] == 1
    t = lef.text(drawn()).replace(A_RECT, f"RECT {x0} 1.02 0.315 2.72 ;")
    if ok:
        lef.parse(t)
    else:
        with pytest.raises(ValueError, match="off the database grid"):
            lef.parse(t)


def _fill_with_boundary(w, h):
    c = gdstk.Cell("FILL_1")
    _frame(c, 460)
    c.remove(*[p for p in c.polygons if (p.layer, p.datatype) == layer("prbnd")])
    _rect(c, "prbnd", 0, 0, w, h)
    return c


@pytest.mark.parametrize("dw,dh", [(-5, 0), (5, 0), (0, -5), (0, 5), (460 - 5, 0), (460 + 5, 0)],
                         ids=["narrower", "wider", "shorter", "taller", "two_sites_narrower",
                              "two_sites_wider"])
def test_boundary_off_the_site_fails(dw, dh):
    """A boundary one grid off a whole number of sites, in width or height, either way."""
    site = template()["frame"]["site"]
    with pytest.raises(ValueError, match="is not on the"):
        lef.text([_fill_with_boundary(site["width"] + dw, site["height"] + dh)])


@pytest.mark.parametrize("sites", [1, 2])
def test_boundary_on_the_site_passes(sites):
    site = template()["frame"]["site"]
    t = lef.text([_fill_with_boundary(sites * site["width"], site["height"])])
    assert f"SIZE {lef._um(sites * site['width'])} BY {lef._um(site['height'])} ;" in t
