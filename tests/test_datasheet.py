"""The datasheets (uvkeep library specification, sections 1.2, 1.5 and 7.3).

- Each committed datasheet is the one the build writes (`make library`, under build/library):
  every line equal but the run lines, which name the run and its date and so differ from
  run to run; their form is tested instead. Numbers agree within the values table's
  regenerated-figure limit (they come out equal when nothing changed).
- uvkeep's figures are the committed Liberty files' and agree with the independent bench.
- The kit cell on uvkeep's bench agrees loosely with the kit's own Liberty file (see
  KIT_BENCH_RATIO for why loosely, and what it still catches).
- The equal-effort load is EFFORT times each cell's input capacitance; the device rows are
  the netlists'; every section names its run; the picture has the pin names, a legend and a
  scale bar.
- A missing or garbled kit file stops the datasheet step (CannotRun) before any sheet is
  written, and the undamaged copy of the kit passes the same step in the same test.
"""

import re
from decimal import Decimal
from xml.etree import ElementTree

import pytest

from conftest import built, committed
from uvkeep import kitlib
from uvkeep.build import cell_gds_cell, phase1_corners
from uvkeep.cells import CELLS
from uvkeep.char.samebench import EFFORT
from uvkeep.signoff import CannotRun
from uvkeep.template import PACKAGE_DIR, pdk_dir, values
from uvkeep.views import datasheet, liberty

KIT_INV = "sky130_fd_sc_hd__inv_2"


def _libs():
    return {c: committed("lib", f"uvkeep__{c}.lib") for c in phase1_corners()}


# ---------------------------------------------------------------- reading a sheet

def sections(md):
    """{heading: [lines]} of a sheet: "" for the head, then each "## " section."""
    out, cur = {"": []}, ""
    for line in md.splitlines():
        if line.startswith("## "):
            cur = line[3:]
            out[cur] = []
        else:
            out[cur].append(line)
    return out


def tables(lines):
    """The Markdown tables of some lines: [(header cells, [row cells])], each preceded by
    the last non-table line before it in `title`: [(title, header, rows)]."""
    out, title, k = [], "", 0
    while k < len(lines):
        if lines[k].startswith("|") and k + 1 < len(lines) and lines[k + 1].startswith("|---"):
            head = [c.strip() for c in lines[k].strip("|").split("|")]
            rows, k = [], k + 2
            while k < len(lines) and lines[k].startswith("|"):
                rows.append([c.strip() for c in lines[k].strip("|").split("|")])
                k += 1
            out.append((title, head, rows))
            continue
        if lines[k].strip():
            title = lines[k]
        k += 1
    return out


def table_dict(head, rows):
    """{row label: {column: cell}}."""
    return {r[0]: dict(zip(head[1:], r[1:])) for r in rows}


def nominal_tables(md):
    """{corner: {row label: {column: cell}}} of the "At the nominal point" section."""
    out = {}
    for title, head, rows in tables(sections(md)["At the nominal point"]):
        out[title.split()[0]] = table_dict(head, rows)
    return out


def run_lines(md):
    return [l for l in md.splitlines() if l.startswith(datasheet.RUN_PREFIX)]


# ---------------------------------------------------------------- committed = built

_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def line_differences(a, b, rel):
    """Where two sheet lines differ, other than numbers within `rel` of each other (or one
    unit of their last printed digit): [] when they agree."""
    ta, tb = _NUM.split(a), _NUM.split(b)
    na, nb = _NUM.findall(a), _NUM.findall(b)
    if ta != tb or len(na) != len(nb):
        return [f"{a!r} vs built {b!r}"]
    out = []
    for x, y in zip(na, nb):
        if x == y:
            continue
        digits = len(x.split(".")[1]) if "." in x and "e" not in x else 0
        if abs(float(x) - float(y)) > max(rel * abs(float(y)), 10 ** -digits):
            out.append(f"{x} vs built {y} in {a!r}")
    return out


def sheet_differences(committed_md, built_md, rel):
    a = [l for l in committed_md.splitlines() if not l.startswith(datasheet.RUN_PREFIX)]
    b = [l for l in built_md.splitlines() if not l.startswith(datasheet.RUN_PREFIX)]
    if len(a) != len(b):
        return [f"{len(a)} lines vs built {len(b)} (run lines aside)"]
    return [d for x, y in zip(a, b) for d in line_differences(x, y, rel)]


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_datasheet_is_the_built_one(name):
    """Every line but the run lines equal (numbers within the regenerated-figure limit);
    the run lines of both of the right form."""
    rel = values()["consistency"]["liberty_regenerated_rel"]
    ours, fresh = committed("datasheets", f"{name}.md").read_text(), built("library", "datasheets", f"{name}.md").read_text()
    assert sheet_differences(ours, fresh, rel) == []
    for md in (ours, fresh):
        lines = run_lines(md)
        assert lines and len(set(lines)) == 1, lines
        assert datasheet.run_line_problems(lines[0]) == []
    assert committed("datasheets", f"{name}.svg").read_text() == datasheet.svg(cell_gds_cell(name))
    assert built("library", "datasheets", f"{name}.svg").read_text() == datasheet.svg(cell_gds_cell(name))


def test_sheet_comparison_sees_a_change_but_not_the_run_line():
    md = committed("datasheets", "INV_2.md").read_text()
    rel = values()["consistency"]["liberty_regenerated_rel"]
    other_run = "\n".join(datasheet.RUN_PREFIX + datasheet.run_text(False, "2031-01-02") + "."
                          if l.startswith(datasheet.RUN_PREFIX) else l for l in md.splitlines())
    assert sheet_differences(md, other_run, rel) == []
    m = re.search(r"\| A->Y delay rise, ps \| (\d+\.\d)", md)
    changed = md.replace(m.group(0), m.group(0)[:-len(m.group(1))] + f"{float(m.group(1)) * 1.05:.1f}", 1)
    assert any("delay rise" in d for d in sheet_differences(md, changed, rel))
    assert sheet_differences(md, md.replace("PASS", "FAIL", 1), rel)
    assert sheet_differences(md, md.replace("Function: Y = !A", "Function: Y = A"), rel)


def test_run_line_form():
    good = datasheet.RUN_PREFIX + datasheet.run_text(True, "2026-12-17") + "."
    assert datasheet.run_line_problems(good) == []
    assert datasheet.run_line_problems(datasheet.RUN_PREFIX + datasheet.run_text(False, "2026-12-17") + ".") == []
    assert datasheet.run_line_problems(good.replace(" on 2026-12-17", "")) != []           # no date
    assert datasheet.run_line_problems(good.replace("2026-12-17", "2026-13-45")) != []     # not a date
    assert datasheet.run_line_problems(good.replace("make views", "make library")) != []   # disagree
    assert datasheet.run_line_problems(good.replace("`uvkeep build --commit-views`", "`uvkeep build`")) != []
    assert datasheet.run_line_problems("Run: none given.") != []                       # no command


@pytest.mark.parametrize("name", list(CELLS))
def test_every_section_names_its_run(name):
    md = committed("datasheets", f"{name}.md").read_text()
    secs = sections(md)
    assert len(secs) >= 6, list(secs)
    for heading, lines in secs.items():
        text = [l for l in lines if l.strip() and not l.startswith("# ")]
        assert text and text[0].startswith(datasheet.RUN_PREFIX), f"{name}: section {heading!r} names no run first"
        assert datasheet.run_line_problems(text[0]) == []


# ---------------------------------------------------------------- uvkeep's figures

@pytest.mark.parametrize("name", list(CELLS))
def test_uvkeep_figures_are_the_committed_liberty(name):
    c = CELLS[name]
    md = committed("datasheets", f"{name}.md").read_text()
    tabs = nominal_tables(md)
    assert set(tabs) == set(phase1_corners())
    for corner, tab in tabs.items():
        f = datasheet.figures(liberty.read(committed("lib", f"uvkeep__{corner}.lib")), name, c.drive)
        col = f"{name}, its Liberty file"
        assert tab["leakage, nW"][col] == datasheet._nw(f["leakage_nw"])
        for p in c.inputs:
            assert tab[f"{p} capacitance, pF"][col] == datasheet._pf(f["pins"][p])
        for (rel, pin), figs in f["arcs"].items():
            for kind, label in datasheet.TIME_KINDS:
                assert tab[f"{rel}->{pin} {label}"][col] == datasheet.FORMAT[kind](figs[kind])
        for p, (cap, tran) in f["limits"].items():
            row = next(r for r in tables(sections(md)["Size and pins"])[0][2] if r[0] == p)
            head = tables(sections(md)["Size and pins"])[0][1]
            assert row[head.index(f"max_capacitance pF, {corner}")] == f"{cap:g}"
            assert row[head.index(f"max_transition ns, {corner}")] == f"{tran:g}"


@pytest.mark.parametrize("corner", phase1_corners())
def test_datasheet_figures_against_independent_bench(corner):
    """Delays and transitions within the re-simulation limit (5% or 2 ps), energies within
    5% or 0.1 fJ, each at the nominal point."""
    path = committed("lib", f"uvkeep__{corner}.lib")
    meas = liberty.independent_figures(path, corner)
    cons = values()["consistency"]
    lib = liberty.read(path)
    nom = values()["liberty"]["nominal_point"]
    checked = 0
    for c in CELLS.values():
        if not c.function:
            continue
        f = datasheet.figures(lib, c.name, c.drive)
        point = (nom["input_transition_ns"], nom["output_load_pf_per_drive"] * c.drive)
        for (rel, pin), figs in f["arcs"].items():
            bench = meas.cells[c.name]["arcs"][f"{rel}->{pin}"]["points"]
            nominal = next(v for p, v in bench.items() if p == pytest.approx(point, rel=1e-9))
            for kind, got in figs.items():
                ref = nominal[kind]
                floor = cons["arc_resimulated_abs_ps"] * 1e-3 if "power" not in kind else 1e-4
                assert abs(got - ref) <= max(cons["arc_resimulated_rel"] * abs(ref), floor), \
                    (c.name, corner, kind, got, ref)
                checked += 1
    assert checked


# ---------------------------------------------------------------- the kit on the same bench

# The kit cell on uvkeep's bench against the kit's own Liberty file, at each corner: within a
# factor of KIT_BENCH_RATIO either way. Loose, because the two are not one measurement: the
# kit's file was characterised by the kit's makers on their own extraction, bench and an
# earlier release of the models (its leakage at ss_100C_1v60 is hundreds of times what the
# same netlist leaks on today's models, so leakage is not compared here), and on INV_2's
# kit counterpart the two differ by up to 27% (rise transition at tt). Loose still catches a
# factor of 2 and a swapped edge: the kit's rise and fall differ by more than KIT_BENCH_RATIO
# at the nominal point on delay and transition, and its energies differ in sign, so a
# swapped pair falls outside; the test plants both and asserts they fail.
KIT_BENCH_RATIO = 1.4
COMPARED = [(k, l) for k, l in datasheet.TIME_KINDS]


def kit_bench_misses(bench, lib):
    """Entries of {label: value} outside KIT_BENCH_RATIO of the kit's Liberty figures."""
    out = []
    for label, ref in lib.items():
        got = bench[label]
        if got * ref <= 0 or not (1 / KIT_BENCH_RATIO <= got / ref <= KIT_BENCH_RATIO):
            out.append(f"{label}: bench {got} vs the kit's Liberty {ref}")
    return out


def _kit_columns(md, corner):
    tab = nominal_tables(md)[corner]
    labels = ["A capacitance, pF"] + [f"A->Y {l}" for _, l in COMPARED]
    return ({l: float(tab[l][datasheet.KIT_SOURCE]) for l in labels},
            {l: float(tab[l][datasheet.KIT_LIBERTY]) for l in labels})


@pytest.mark.parametrize("corner", phase1_corners())
def test_kit_same_bench_agrees_loosely_with_the_kits_liberty(corner):
    md = committed("datasheets", "INV_2.md").read_text()
    bench, lib = _kit_columns(md, corner)
    assert kit_bench_misses(bench, lib) == []
    # The kit's Liberty figures are the kit's own, read afresh.
    f = datasheet.kit_liberty_figures(corner, KIT_INV, CELLS["INV_2"].drive)
    assert lib["A->Y delay rise, ps"] == float(datasheet._ps(f["arcs"][("A", "Y")]["cell_rise"]))
    # A factor of 2 and a swapped edge on the bench side each fail.
    for label in bench:
        assert kit_bench_misses({**bench, label: 2 * bench[label]}, lib), label
    for a, b in (("delay rise", "delay fall"), ("transition rise", "transition fall"),
                 ("internal energy rise", "internal energy fall")):
        la, lb = f"A->Y {a}, {'fJ' if 'energy' in a else 'ps'}", f"A->Y {b}, {'fJ' if 'energy' in b else 'ps'}"
        swapped = {**bench, la: bench[lb], lb: bench[la]}
        assert kit_bench_misses(swapped, lib), (a, b)


def test_kit_columns_are_labelled_by_source():
    md = committed("datasheets", "INV_2.md").read_text()
    for corner, tab in nominal_tables(md).items():
        cols = set(next(iter(tab.values())))
        assert cols == {"INV_2, its Liberty file", datasheet.KIT_SOURCE, datasheet.KIT_LIBERTY}
    assert datasheet.KIT_SOURCE == "kit cell, uvkeep bench: extracted and characterised here"
    assert datasheet.KIT_LIBERTY == "kit's Liberty file"
    notes = "\n".join(sections(md)["Notes"])
    assert "The same-bench figure is the one to compare" in notes
    assert "Internal energy on the output's falling edge is negative" in notes


@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if not c.function])
def test_cells_without_logic_say_so(name):
    md = committed("datasheets", f"{name}.md").read_text()
    assert f"{name} has no logic: no delay, transition, energy or input capacitance" in md
    assert f"{name} has no logic: no equal-effort figure." in md
    tab = nominal_tables(md)
    for corner in phase1_corners():
        row = tab[corner]["leakage, nW"]
        assert float(row[datasheet.KIT_SOURCE]) >= 0
        assert row[datasheet.KIT_LIBERTY] == f"no {CELLS[name].kit_equivalent} in the kit's Liberty file"


def test_equal_effort_load_is_four_times_each_input_capacitance():
    md = committed("datasheets", "INV_2.md").read_text()
    (title, head, rows), = tables(sections(md)["At equal electrical effort"])
    tab = table_dict(head, rows)
    nominal = nominal_tables(md)
    assert EFFORT == 4
    for corner in phase1_corners():
        lib = liberty.read(committed("lib", f"uvkeep__{corner}.lib"))
        cin_lib = float(lib.get_group("cell", "INV_2").get_group("pin", "A")["capacitance"])
        for who, col in (("uvkeep", f"{corner} INV_2"), ("kit", f"{corner} {KIT_INV}, uvkeep bench")):
            cin = float(tab["A input capacitance, pF"][col])
            load = float(tab[f"A->Y load ({EFFORT} x input capacitance), pF"][col])
            assert abs(load - EFFORT * cin) <= (EFFORT + 1) * 0.5e-5, (who, corner, cin, load)
            # each cell's own capacitance, as this bench measured it
            if who == "uvkeep":
                assert tab["A input capacitance, pF"][col] == datasheet._pf(cin_lib)
            else:
                assert tab["A input capacitance, pF"][col] == nominal[corner]["A capacitance, pF"][datasheet.KIT_SOURCE]
        # the two cells' loads differ: each is its own
        assert tab["A input capacitance, pF"][f"{corner} INV_2"] != tab["A input capacitance, pF"][f"{corner} {KIT_INV}, uvkeep bench"]


# ---------------------------------------------------------------- devices

def _netlist_devices(text, name):
    """(card, model, W um, L um) of each card of a subcircuit, read here by pattern (not by
    the project's reader), W and L with an optional u suffix."""
    body = re.search(r"^\.subckt %s\b.*?$(.*?)^\.ends" % re.escape(name), text, re.M | re.S | re.I).group(1)
    out = []
    for line in re.sub(r"\n\+", " ", body).splitlines():
        if not re.match(r"^[XxMm]", line):
            continue
        tok = line.split()
        model = [t for t in tok if "=" not in t][-1]
        model = model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model

        def val(key):
            v = re.search(r"\b%s=(\S+)" % key, line, re.I).group(1)
            return Decimal(v[:-1]) / 1000000 if v.endswith("u") else Decimal(v)
        out.append((tok[0], model.replace("sky130_fd_pr__", ""), val("w").normalize(), val("l").normalize()))
    return out


@pytest.mark.parametrize("name", list(CELLS))
def test_device_rows_are_the_netlists(name):
    c = CELLS[name]
    md = committed("datasheets", f"{name}.md").read_text()
    got = {}
    for _, head, rows in tables(sections(md)["Devices"]):
        for r in rows:
            got.setdefault(r[0], []).append((r[1], r[2], Decimal(r[3]).normalize(), Decimal(r[4]).normalize()))
    want = {name: _netlist_devices((PACKAGE_DIR / "cdl" / f"{name}.cdl").read_text(), name),
            c.kit_equivalent: _netlist_devices(kitlib.path("spice").read_text(), c.kit_equivalent)}
    for cell_name, devs in want.items():
        if devs:
            assert got.get(cell_name) == devs, cell_name
        else:
            assert cell_name not in got and f"{cell_name}: no devices." in md
    if name == "INV_2":
        assert len(got["INV_2"]) == 4 and len(got[KIT_INV]) == 4


# ---------------------------------------------------------------- size, sign-off, taps

@pytest.mark.parametrize("name", list(CELLS))
def test_size_signoff_and_taps(name):
    c = CELLS[name]
    md = committed("datasheets", f"{name}.md").read_text()
    w, h = datasheet.cell_size_um(cell_gds_cell(name))
    assert f"Size: {w:g} x {h:g} um (width x height" in md
    assert h == pytest.approx(values()["template"]["height_um"])
    kw, kh = kitlib.size_um(c.kit_equivalent)
    assert f"The kit's {c.kit_equivalent}: {kw:g} x {kh:g} um" in md
    signoff = "\n".join(sections(md)["Sign-off"])
    for deck in ("magic drc(full)", "klayout sky130A_mr.drc", "template rules"):
        assert re.search(rf"^- DRC {re.escape(deck)} .* on {name}_between_taps .*: PASS, 0 error\(s\)$", signoff, re.M), deck
    assert re.search(rf"^- LVS, .*build/gds/{name}\.gds against src/uvkeep/cdl/{name}\.cdl: PASS$", signoff, re.M)
    dist, _, _ = kitlib.drc_rule_distance("LU.2")
    assert dist == 15.0 and kitlib.drc_rule_distance("LU.3")[0] == dist
    assert '"N-diff distance to P-tap must be < 15.0um (LU.2)"' in signoff
    if c.kind == "logic":
        assert f"a row needs a TAP_1 less than {dist:.1f} um from every diffusion of {name}" in signoff


# ---------------------------------------------------------------- the picture

@pytest.mark.parametrize("name", list(CELLS))
def test_picture_has_pin_names_legend_and_scale_bar(name):
    svg_text = committed("datasheets", f"{name}.svg").read_text()
    root = ElementTree.fromstring(svg_text)
    ns = "{http://www.w3.org/2000/svg}"
    texts = [(t.get("class"), t.text) for t in root.iter(ns + "text")]
    pins = {t for cls, t in texts if cls == "pin"}
    assert pins == set(CELLS[name].pins), pins
    legend = [t for cls, t in texts if cls == "legend"]
    drawn = {n for n in (p.get("class") for p in root.iter(ns + "polygon"))}
    for n, _ in datasheet.SVG_LAYERS:
        ln, dt = datasheet.layer(n)
        assert f"{n} {ln}/{dt}" in legend
    assert drawn <= {n for n, _ in datasheet.SVG_LAYERS} and "met1" in drawn
    bar = next(l for l in root.iter(ns + "line") if l.get("class") == "scale-bar")
    length = float(bar.get("x2")) - float(bar.get("x1"))
    assert (("scale", f"{datasheet.SCALE_BAR_UM:g} um") in texts)
    # The bar measures the drawing: the met1 rails span the cell's width.
    w, _ = datasheet.cell_size_um(cell_gds_cell(name))
    xs = [float(v.split(",")[0]) for p in root.iter(ns + "polygon") if p.get("class") == "met1"
          for v in p.get("points").split()]
    assert (max(xs) - min(xs)) / length == pytest.approx(w / datasheet.SCALE_BAR_UM, rel=1e-3)


def test_picture_without_a_pin_label_lacks_that_name():
    g = cell_gds_cell("INV_2").copy("INV_2")
    labels = [l for l in g.labels if l.text == "A"]
    g.remove(*labels)
    texts = ElementTree.fromstring(datasheet.svg(g)).iter("{http://www.w3.org/2000/svg}text")
    assert {t.text for t in texts if t.get("class") == "pin"} == {"Y", "VPWR", "VGND"}


# ---------------------------------------------------------------- missing and garbled kit files

def fake_kit(tmp_path, files=None, tech=None):
    """A PDK_ROOT whose sky130A is the real kit, linked file by file, except the kit library
    files named in `files` ({kind: text or bytes}) and, if given, Magic's technology file."""
    real = pdk_dir()
    kit = tmp_path / "pdk" / "sky130A"
    kit.mkdir(parents=True)
    for e in real.iterdir():
        if e.name not in ("libs.ref", "libs.tech"):
            (kit / e.name).symlink_to(e)
    for top in ("libs.ref", "libs.tech"):
        (kit / top).mkdir()
        for e in (real / top).iterdir():
            if e.name not in (kitlib.LIBRARY, "magic"):
                (kit / top / e.name).symlink_to(e)
    magic = kit / "libs.tech" / "magic"
    magic.mkdir()
    for e in (real / "libs.tech" / "magic").iterdir():
        if e.name == "sky130A.tech" and tech is not None:
            (magic / e.name).write_text(tech)
        else:
            (magic / e.name).symlink_to(e)
    lib = kit / "libs.ref" / kitlib.LIBRARY
    lib.mkdir()
    replaced = {}
    for kind, value in (files or {}).items():
        corner = phase1_corners()[0] if kind == "lib" else None
        rel = kitlib.FILES[kind].format(lib=kitlib.LIBRARY, corner=corner)
        replaced[rel] = value
    for d in (real / "libs.ref" / kitlib.LIBRARY).iterdir():
        if not d.is_dir():
            continue
        (lib / d.name).mkdir()
        for f in d.iterdir():
            rel = f"{d.name}/{f.name}"
            if rel in replaced:
                if replaced[rel] is None:
                    continue                               # missing
                v = replaced[rel]
                (lib / rel).write_bytes(v) if isinstance(v, bytes) else (lib / rel).write_text(v)
            else:
                (lib / rel).symlink_to(f)
    return tmp_path / "pdk"


def _inside_cell(text, cell, old, new):
    """`text` with the first `old` after cell `cell`'s Liberty group opens replaced."""
    at = text.index(f'cell ("{cell}")')
    k = text.index(old, at)
    return text[:k] + new + text[k + len(old):]


def _damaged():
    corner = phase1_corners()[0]
    spice = kitlib.path("spice").read_text()
    lib = kitlib.path("lib", corner).read_text()
    lef = kitlib.path("lef").read_text()
    cut = lib.index(f'cell ("{KIT_INV}")') + 2000
    return {
        "spice missing": ({"spice": None}, "the kit's SPICE netlist", "not found"),
        "spice without the cell": ({"spice": spice.replace(f".subckt {KIT_INV} ", ".subckt nokit_inv_2 ")},
                                   KIT_INV, "has no .subckt"),
        "spice W garbled": ({"spice": spice.replace(
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=65o000u", 1)},
            "card X0", "no W, L or m that reads as a number"),
        "liberty missing": ({"lib": None}, "the kit's Liberty file", "not found"),
        "liberty cut short in the cell": ({"lib": lib[:cut]}, KIT_INV, "has no closing brace"),
        "liberty value garbled": ({"lib": _inside_cell(lib, KIT_INV, "capacitance : 0.004459", "capacitance : 0.00x459")},
                                  "capacitance", "is not a number"),
        "liberty direction missing": ({"lib": _inside_cell(lib, KIT_INV, "direction : \"input\";", "")},
                                      "pin A", "has no direction"),
        "lef without the cell": ({"lef": lef.replace(f"MACRO {KIT_INV}\n", "MACRO nokit_inv_2\n")},
                                 "the kit's LEF", f"no MACRO {KIT_INV}"),
        "gds cut short": ({"gds": kitlib.path("gds").read_bytes()[:100000]}, "GDS", "cut short"),
    }


DAMAGE = ["spice missing", "spice without the cell", "spice W garbled", "liberty missing",
          "liberty cut short in the cell", "liberty value garbled", "liberty direction missing",
          "lef without the cell", "gds cut short"]


def _sheet_inputs(corner):
    """What the datasheet step reads of the kit for INV_2 at one corner, without ngspice:
    the cell description, the kit's Liberty figures, size and devices, and the extraction."""
    from uvkeep.char import samebench
    kc = samebench.kit_cell_description(CELLS["INV_2"], corner)
    figs = datasheet.kit_liberty_figures(corner, KIT_INV, 2)
    size = kitlib.size_um(KIT_INV)
    devs = kitlib.spice_subckt(KIT_INV)[1]
    return kc, figs, size, devs


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_kit_file_stops_the_datasheet_step(tmp_path, monkeypatch, damage):
    from uvkeep.char import samebench
    files, where, words = _damaged()[damage]
    corner = phase1_corners()[0]
    # The undamaged copy passes the same reading and the same extraction.
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "good")))
    kc, figs, size, devs = _sheet_inputs(corner)
    assert kc.pins == ("A", "VGND", "VNB", "VPB", "VPWR", "Y") and figs["arcs"] and size == (1.38, 2.72) and len(devs) == 4
    net = samebench._extract(kitlib.path("gds"), KIT_INV, kc.pins, corner, tmp_path / "good_run")
    assert net.is_file()
    # The damaged copy stops it with the file and the damage named.
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "bad", files)))
    out = tmp_path / "sheets"
    with pytest.raises(CannotRun) as e:
        _sheet_inputs(corner)
        samebench._extract(kitlib.path("gds"), KIT_INV, kc.pins, corner, tmp_path / "bad_run")
    assert where in str(e.value) and words in str(e.value), str(e.value)
    # The build's datasheet step stops before writing any sheet.
    with pytest.raises(CannotRun):
        datasheet.write_all(["INV_2"], _libs(), out, datasheet.run_text(False), tmp_path, tmp_path, 1,
                            tmp_path / "work")
    assert not out.exists() or not list(out.iterdir())


def test_magic_rule_text_without_the_distance_stops_the_sheet(tmp_path, monkeypatch):
    real = (pdk_dir() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "good", tech=real)))
    assert kitlib.drc_rule_distance("LU.3")[0] == 15.0
    assert "15.0 um" in datasheet.latchup_lines(CELLS["INV_2"])[0]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "bad", tech=real.replace(
        '"P-diff distance to N-tap must be < 15.0um (LU.3)"', '"P-diff distance to N-tap (LU.3)"'))))
    with pytest.raises(CannotRun, match="no rule text of LU.3 with a distance"):
        datasheet.latchup_lines(CELLS["INV_2"])


def test_kit_figures_are_the_kits():
    """The kit's inverter read through the datasheet's own path has the kit's area, and a
    cell the kit's Liberty lacks reads as None, never as zero."""
    f = datasheet.kit_liberty_figures("tt_025C_1v80", KIT_INV, 2)
    w, h = kitlib.size_um(KIT_INV)
    assert f["area_um2"] == pytest.approx(w * h, rel=1e-6)
    assert f["arcs"][("A", "Y")]["cell_rise"] > 0
    assert datasheet.kit_liberty_figures("tt_025C_1v80", "sky130_fd_sc_hd__tapvpwrvgnd_1", 1) is None
    with pytest.raises(CannotRun, match="no MACRO nokit_inv_2"):
        kitlib.size_um("nokit_inv_2")


# ---------------------------------------------------------------- the kit cell as the characteriser sees it

def test_kit_cell_description_from_its_netlist_and_liberty(monkeypatch):
    from uvkeep.char import samebench
    corner = phase1_corners()[0]
    kc = samebench.kit_cell_description(CELLS["INV_2"], corner)
    assert kc.name == KIT_INV and kc.pins == tuple(kitlib.spice_subckt(KIT_INV)[0])
    assert kc.directions == {"A": "input", "Y": "output", "VGND": "inout", "VNB": "inout",
                             "VPB": "inout", "VPWR": "inout"}
    assert kc.function == {"Y": "(!A)"} and kc.drive == CELLS["INV_2"].drive and kc.kind == "logic"
    tap = samebench.kit_cell_description(CELLS["TAP_1"], corner)
    assert tap.pins == ("VGND", "VPWR") and not tap.function and tap.kind == "tap"
    # The netlist and the Liberty file disagree on the pins: cannot run.
    real = kitlib.liberty_pins
    monkeypatch.setattr(kitlib, "liberty_pins", lambda k, n: (
        {**real(k, n)[0], "B": ("input", None)}, real(k, n)[1]))
    with pytest.raises(CannotRun, match="are not the Liberty file's pins"):
        samebench.kit_cell_description(CELLS["INV_2"], corner)
    # A supply pin the bench cannot tie: cannot run.
    monkeypatch.setattr(kitlib, "liberty_pins", lambda k, n: (
        real(k, n)[0], {**real(k, n)[1], "KAPWR": "primary_power"}))
    with pytest.raises(CannotRun, match="supply pins KAPWR the bench cannot tie"):
        samebench.kit_cell_description(CELLS["INV_2"], corner)
    # A signal pin with no Liberty cell to give its direction: cannot run.
    monkeypatch.setattr(kitlib, "liberty_pins", lambda k, n: None)
    with pytest.raises(CannotRun, match="no such cell to give the directions of its pins A, Y"):
        samebench.kit_cell_description(CELLS["INV_2"], corner)


@pytest.mark.parametrize("reverse", [False, True], ids=["points_forward", "points_reversed"])
def test_cell_size_is_the_boundary_span(reverse):
    """Width and height are greatest less least of the boundary, whatever order its points
    come in; a cell without a boundary cannot be sized."""
    import gdstk
    ln, dt = datasheet.layer("prbnd")
    pts = [(-1, 2), (3, 2), (3, 7), (-1, 7)]
    c = gdstk.Cell("T")
    c.add(gdstk.Polygon(pts[::-1] if reverse else pts, layer=ln, datatype=dt))
    c.add(gdstk.rectangle((-5, -5), (10, 10), layer=68, datatype=20))   # metal past it: not the size
    assert datasheet.cell_size_um(c) == (4, 5)
    with pytest.raises(CannotRun, match="has no prBoundary"):
        datasheet.cell_size_um(gdstk.Cell("U"))


# ---------------------------------------------------------------- a composed kit stand-in

def test_stand_in_composed_as_the_manifest_says():
    """C2_1's stand-in: the kit's maj3_1 with X fed back to C, named as C2_1's pins, read
    as a cell that holds state with the kit's function renamed."""
    from uvkeep.char import samebench
    corner = phase1_corners()[0]
    c = CELLS["C2_1"]
    raw = samebench.kit_cell_description(c, corner)
    comp = samebench.composed(raw, c)
    assert raw.function == {"X": "(A&B) | (A&C) | (B&C)"}
    assert comp.function == {"Y": "(A&B) | (A&Y) | (B&Y)"} and comp.timing == "state"
    assert comp.pins == ("A", "B", "Y", "VGND", "VNB", "VPB", "VPWR")
    assert comp.inputs == ["A", "B"] and comp.outputs == ["Y"]
    # A cell without kit_pins is the kit cell itself.
    inv = samebench.kit_cell_description(CELLS["INV_2"], corner)
    assert samebench.composed(inv, CELLS["INV_2"]) is inv


def test_stand_in_wrapper_ties_the_fed_back_pin(tmp_path):
    from uvkeep.char import samebench
    c = CELLS["C2_1"]
    raw = samebench.kit_cell_description(c, phase1_corners()[0])
    comp = samebench.composed(raw, c)
    ext = tmp_path / "ext.spice"
    ext.write_text(f".subckt {raw.name} {' '.join(raw.pins)}\n.ends\n")
    out = samebench.wrapper_netlist(raw, comp, c.kit_pins, ext, tmp_path / "w.spice")
    lines = out.read_text().splitlines()
    assert f".subckt {comp.name} A B Y VGND VNB VPB VPWR" in lines
    # the kit's ports A B C VGND VNB VPB VPWR X: C and X both on Y
    assert f"Xkit A B Y VGND VNB VPB VPWR Y {raw.name}" in lines


@pytest.mark.parametrize("bad", [{"A": "A", "B": "B", "X": "Y"},                  # C left out
                                 {"A": "A", "B": "B", "C": "Y", "X": "Y", "D": "A"}])  # no such pin
def test_stand_in_with_kit_pins_not_its_pins_cannot_run(bad):
    import dataclasses
    from uvkeep.char import samebench
    c = dataclasses.replace(CELLS["C2_1"], kit_pins=bad)
    raw = samebench.kit_cell_description(c, phase1_corners()[0])
    with pytest.raises(CannotRun, match="do not name its signal pins A B C X"):
        samebench.composed(raw, c)


def test_stand_in_liberty_figures_named_as_the_cell():
    """The kit's own maj3_1 figures under C2_1's names: A and B, the fed-back C left out."""
    c = CELLS["C2_1"]
    plain = datasheet.kit_liberty_figures("tt_025C_1v80", c.kit_equivalent, 1)
    named = datasheet.kit_liberty_figures("tt_025C_1v80", c.kit_equivalent, 1, c.kit_pins)
    assert set(plain["arcs"]) == {("A", "X"), ("B", "X"), ("C", "X")}
    assert set(named["arcs"]) == {("A", "Y"), ("B", "Y")}
    assert set(named["pins"]) == {"A", "B"}
    assert named["arcs"][("A", "Y")] == plain["arcs"][("A", "X")]


# The stand-in on uvkeep's bench against the kit's own Liberty file for maj3_1, which the
# kit's makers characterised without the feedback: the fed-back input C is then part of the
# load the output drives, so the file is read at the nominal load plus C's own capacitance
# (the file's). Delay and transition within KIT_BENCH_RATIO either way. The internal energies
# are not compared: the file holds no switching of C, which the composed cell's output drives
# on each edge (listed unmet: check:kit-stand-in-energy:C2_1).
def stand_in_reference(corner):
    from uvkeep.views import liberty
    c = CELLS["C2_1"]
    k = c.kit_equivalent
    g = kitlib.liberty_cell(corner, k)
    cc = float(g.get_group("cell", k).get_group("pin", "C")["capacitance"])
    nom = values()["liberty"]["nominal_point"]
    load = nom["output_load_pf_per_drive"] * c.drive + cc
    out = {}
    for kind, label in COMPARED:
        if "energy" in label:
            continue
        v = liberty.interpolate(*liberty.table(g, k, "X", "A", kind), nom["input_transition_ns"], load)
        out[f"A->Y {label}"] = float(datasheet.FORMAT[kind](v))
    return out


@pytest.mark.parametrize("corner", phase1_corners())
def test_stand_in_same_bench_agrees_loosely_with_the_kits_liberty(corner):
    md = committed("datasheets", "C2_1.md").read_text()
    tab = nominal_tables(md)[corner]
    ref = stand_in_reference(corner)
    bench = {label: float(tab[label][datasheet.KIT_SOURCE]) for label in ref}
    assert kit_bench_misses(bench, ref) == []
    for label in bench:
        assert kit_bench_misses({**bench, label: 2 * bench[label]}, ref), label
        assert kit_bench_misses({**bench, label: bench[label] / 2}, ref), label
    # The stand-in's fall is far slower than its rise: a swapped delay edge fails.
    swapped = {**bench, "A->Y delay rise, ps": bench["A->Y delay fall, ps"],
               "A->Y delay fall, ps": bench["A->Y delay rise, ps"]}
    assert kit_bench_misses(swapped, ref)


def test_stand_in_sheet_says_how_the_kit_figure_was_obtained():
    md = committed("datasheets", "C2_1.md").read_text()
    assert "its stand-in is sky130_fd_sc_hd__maj3_1 composed as the manifest says (its pins C and X " \
           "joined as Y)" in md
    assert "wrapped in a subcircuit that joins those pins" in md
    assert "nothing fed back" in md
    for corner, tab in nominal_tables(md).items():
        assert set(next(iter(tab.values()))) == {"C2_1, its Liberty file", datasheet.KIT_SOURCE,
                                                 datasheet.KIT_LIBERTY}
