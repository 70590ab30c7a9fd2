"""Liberty consistency (uvkeep library specification, sections 4.6, 4.7, 4.8, 4.9 and 5.2).

The committed file of each corner is compared with a regenerated one (every figure within
1%, or 0.5 ps for times), and every table type of every arc and edge of every cell, every
pin capacitance and every leakage state with the independent bench (uvkeep.char.independent:
time tables within the values table's 5% or 2 ps, whichever is larger, and the bench's own
tolerances for energy, capacitance and leakage), at the nominal point and at the corners of
each table; max_capacitance and max_transition against their definitions. The 0.5 ps floor
of the regenerated term applies to times only (timing tables, transition indices and
limits); other figures (energy, capacitance, leakage, area, voltages) get the relative limit
alone. Each test edits a copy of the committed file (or of the regenerated one) and checks
the verdict; the characterisation and the bench run once per corner (liberty.reference).
"""

import re

import pytest

from bench_figures import figures_of
from uvkeep.cells import cell as manifest_cell, logic
from uvkeep.char import independent
from uvkeep.signoff import sta
from uvkeep.template import values
from uvkeep.views import liberty

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
JOBS = 2
CELL = "INV_2"
NCOL = len(values()["liberty"]["output_load_base_pf"])      # entries per table row
DRIVE = manifest_cell(CELL).drive


@pytest.fixture(scope="module")
def refs():
    """{corner: (committed path, regenerated path, the independent bench's figures)}"""
    out = {}
    for c in CORNERS:
        p = liberty.lib_path(c)
        assert p.is_file(), f"{p} is missing"
        reg, ind = liberty.reference(c, jobs=JOBS)
        out[c] = (p, reg, ind)
    return out


# ---------------------------------------------------------------- editing copies

def _block(text, cell, kind, nth=0):
    """(start, end) of the values list of the nth `kind` table of a cell."""
    pos = text.index(f'cell ("{cell}")')
    for _ in range(nth + 1):
        pos = text.index(f"{kind} (", pos + 1)
    v = text.index("values (", pos) + len("values (")
    return v, text.index(");", v)


def get_entry(text, cell, kind, i, j):
    v, e = _block(text, cell, kind)
    rows = re.findall(r'"([^"]*)"', text[v:e])
    return float(rows[i].split(",")[j])


def set_entry(text, cell, kind, i, j, fn):
    v, e = _block(text, cell, kind)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[v:e])]
    rows[i][j] = float(fn(rows[i][j]))
    body = ", \\\n".join('"' + ", ".join(repr(x) for x in r) + '"' for r in rows)
    return text[:v] + body + text[e:]


def set_attr(text, cell, attr, fn, nth=0, after=None):
    """Apply fn to the nth numeric `attr : value;` of a cell (after a marker if given)."""
    pos = text.index(f'cell ("{cell}")')
    if after:
        pos = text.index(after, pos)
    it = list(re.finditer(rf"\b{attr} : ([-0-9.eE+]+);", text[pos:]))
    m = it[nth]
    a, b = pos + m.start(1), pos + m.end(1)
    return text[:a] + repr(float(fn(float(text[a:b])))) + text[b:]


def get_attr(text, cell, attr, nth=0, after=None):
    out = []
    set_attr(text, cell, attr, lambda x: out.append(x) or x, nth, after)
    return out[0]


def write_copy(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def run_check(path, corner, refs, regenerated=None):
    _, reg, ind = refs[corner]
    return liberty.check(path, corner, regenerated=regenerated or reg, independent=ind)


def control_passes(refs, tmp_path, corner):
    """The undamaged copy of the committed file through the same gate: it passes."""
    r = run_check(write_copy(tmp_path, "control.lib", refs[corner][0].read_text()), corner, refs)
    assert r.exit_code == 0, r.summary()


# ---------------------------------------------------------------- the words of a verdict

def reg_words(kind, i, j, committed, regenerated):
    """The words of a failure line that names one entry of a CELL table and its committed
    and regenerated figures."""
    group, tmpl = ("internal_power", "power") if kind.endswith("_power") else ("timing", "delay")
    return (f'cell/"{CELL}" / pin/"Y" / {group}//related_pin="A" / {kind}/"uvk_{tmpl}_x{DRIVE}" / '
            f"values[{i * NCOL + j}]: {committed:.6g} vs regenerated {regenerated:.6g} (")


NOMINAL = "nominal"


def where_words(kind, pos):
    """How the verdict names one compared figure of CELL's A->Y tables: an entry [i][j], or
    the nominal point (interpolated)."""
    if pos == NOMINAL:
        n = values()["liberty"]["nominal_point"]
        return (f"{CELL} A->Y {kind} at the nominal point ({n['input_transition_ns']:g} ns, "
                f"{n['output_load_pf_per_drive'] * DRIVE:g} pF)")
    return f"{CELL} A->Y {kind}[{pos[0]}][{pos[1]}]"


def resim_words(kind, pos, committed, resimulated):
    """The words of a failure line that names one figure of CELL compared with the bench."""
    unit = "ns" if kind in independent.TIME_KINDS else "pJ"
    return f"{where_words(kind, pos)}: {committed:.6g} {unit} vs re-simulated {resimulated:.6g} {unit} ("


def table_point(lib, kind, pos):
    """(input transition, load) of a compared position of a CELL A->Y table."""
    if pos == NOMINAL:
        h = independent.header(lib, "committed")
        return independent.nominal(h, manifest_cell(CELL))
    i1, i2, _ = independent.file_table(lib.get_group("cell", CELL), "Y", "A", kind)
    return float(i1[pos[0]]), float(i2[pos[1]])


def bench(meas, kind, point):
    """The bench's figure of CELL A->Y `kind` at (transition, load)."""
    return meas.cells[CELL]["arcs"]["A->Y"]["points"][point][kind]


def file_figure(text, kind, pos):
    """A CELL A->Y table's figure at a compared position: its entry, or the nominal point's
    interpolation."""
    if pos != NOMINAL:
        return get_entry(text, CELL, kind, *pos)
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    i1, i2, vals = independent.file_table(lib.get_group("cell", CELL), "Y", "A", kind)
    return liberty.interpolate(i1, i2, vals, *table_point(lib, kind, NOMINAL))


def assert_failed_with(r, expected):
    """A failed verdict (exit 1) whose failure lines are exactly `expected`: each expected
    text lies in exactly one failure line, and no failure line is left over."""
    assert r.exit_code == 1, r.summary()
    left = list(r.failures)
    for words in expected:
        hits = [f for f in left if words in f]
        assert len(hits) == 1, (words, r.failures)
        left.remove(hits[0])
    assert not left, (left, r.summary())


def assert_cannot_run(r, *words):
    """Could not run (exit 2), the cause holding each of `words`."""
    assert r.exit_code == 2, r.summary()
    assert all(w in r.cannot_run for w in words), (words, r.summary())


# ---------------------------------------------------------------- the committed files

# Every table type at five points (four corners and the nominal point), three capacitances
# of pin A, two leakage states and cell_leakage_power of INV_2; the same tables of C2_1's two
# arcs, three capacitances of each of its two inputs, its six stable states' leakage and
# their mean; the cell_leakage_power of TAP_1 and FILL_1.
RESIMULATED = (6 * 5 + 3 + 2 + 1) + (2 * 6 * 5 + 2 * 3 + 6 + 1) + 2


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(refs, corner):
    r = liberty.check(refs[corner][0], corner, regenerated=refs[corner][1], independent=refs[corner][2])
    assert r.ok, r.summary()
    assert r.compared > 100 and r.resimulated == RESIMULATED, r.summary()
    assert set(r.worst_by_kind) == set(independent.TABLE_KINDS) | {
        "rise_capacitance", "fall_capacitance", "capacitance", "leakage_power", "cell_leakage_power"}


@pytest.mark.parametrize("corner", CORNERS)
def test_check_liberty_command_reuses_the_benches(refs, corner):
    """The command line runs the same gate on the committed file; the characterisation and
    the bench ran for refs already and are reused (their caches key on every input)."""
    from conftest import run_cli
    r = run_cli(["check-liberty", refs[corner][0], "--corner", corner])
    assert r.returncode == 0, r.stdout + r.stderr
    assert f"Liberty check {corner}: PASS;" in r.stdout
    assert f"{RESIMULATED} against the independent bench" in r.stdout, r.stdout


def test_both_corners_pass_together(refs):
    r = liberty.check_corners({c: refs[c][0] for c in CORNERS},
                              regenerated={c: refs[c][1] for c in CORNERS},
                              independent={c: refs[c][2] for c in CORNERS})
    assert r.ok, r.summary()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_follows_values_table(refs, corner):
    lib = liberty.read(refs[corner][0])
    v = values()
    cn = v["corners"][corner]
    assert str(lib.args[0]).strip('"') == f"uvkeep__{corner}"
    assert float(lib["nom_voltage"]) == cn["voltage_v"]
    assert float(lib["nom_temperature"]) == cn["temperature_c"]
    oc = [g for g in lib.get_groups("operating_conditions") if str(g.args[0]).strip('"') == corner][0]
    assert float(oc["voltage"]) == cn["voltage_v"] and float(oc["temperature"]) == cn["temperature_c"]
    assert str(lib["time_unit"]).strip('"') == v["liberty"]["units"]["time"]
    assert str(lib["leakage_power_unit"]).strip('"') == v["liberty"]["units"]["leakage_power"]
    for k, pct in v["liberty"]["delay_threshold_pct"].items():
        assert float(lib[f"{k.split('_')[0]}_threshold_pct_{k.split('_')[1]}"]) == pct
    for k, pct in v["liberty"]["slew_threshold_pct"].items():
        lu, rf = k.split("_")
        assert float(lib[f"slew_{lu}_threshold_pct_{rf}"]) == pct
    assert float(lib["slew_derate_from_library"]) == v["liberty"]["slew_derate_from_library"]
    assert float(lib["default_max_transition"]) == v["liberty"]["default_max_transition_ns"]


# ---------------------------------------------------------------- faults

def test_delay_halved_fails(refs, tmp_path):
    """Specification 4.8: a Liberty delay halved (the whole cell_rise table of a copy)."""
    corner = CORNERS[0]
    text = refs[corner][0].read_text()
    for i in range(6):
        for j in range(6):
            text = set_entry(text, CELL, "cell_rise", i, j, lambda x: x / 2)
    r = run_check(write_copy(tmp_path, "halved.lib", text), corner, refs)
    com, reg = refs[corner][0].read_text(), refs[corner][1].read_text()
    lib = liberty.read(refs[corner][0])
    assert_failed_with(
        r, [reg_words("cell_rise", i, j, get_entry(com, CELL, "cell_rise", i, j) / 2,
                      get_entry(reg, CELL, "cell_rise", i, j)) for i in range(6) for j in range(6)]
        + [resim_words("cell_rise", pos, file_figure(com, "cell_rise", pos) / 2,
                       bench(refs[corner][2], "cell_rise", table_point(lib, "cell_rise", pos)))
           for pos in COMPARED])
    control_passes(refs, tmp_path, corner)


def test_one_delay_entry_halved_fails(refs, tmp_path):
    corner = CORNERS[1]
    text = set_entry(refs[corner][0].read_text(), CELL, "cell_fall", 2, 3, lambda x: x / 2)
    r = run_check(write_copy(tmp_path, "one.lib", text), corner, refs)
    # The regenerated term alone: the entry is no compared corner and leaves the nominal
    # point's interpolation as it was.
    assert (2, 3) not in COMPARED
    assert file_figure(text, "cell_fall", NOMINAL) == file_figure(refs[corner][0].read_text(), "cell_fall", NOMINAL)
    assert_failed_with(r, [reg_words("cell_fall", 2, 3,
                                     get_entry(refs[corner][0].read_text(), CELL, "cell_fall", 2, 3) / 2,
                                     get_entry(refs[corner][1].read_text(), CELL, "cell_fall", 2, 3))])
    control_passes(refs, tmp_path, corner)


def test_rise_fall_swapped_fails(refs, tmp_path):
    corner = CORNERS[0]
    text = refs[corner][0].read_text()
    text = text.replace("cell_rise (", "cell_TMP (").replace("cell_fall (", "cell_rise (").replace(
        "cell_TMP (", "cell_fall (")
    r = run_check(write_copy(tmp_path, "swapped.lib", text), corner, refs)
    assert r.exit_code == 1, r.summary()
    # Every failure is an entry of a delay table (against the regenerated file or the bench),
    # and the last entry of each names the other table's committed figure.
    table = re.compile(r'^library / cell/"[^"]+" / pin/"[^"]+" / timing//related_pin="[^"]+" / '
                       r'cell_(rise|fall)/"[^"]+" / values\[\d+\]: \S+ vs regenerated \S+ \(|'
                       r'^\S+ \S+->\S+ cell_(rise|fall)(\[\d+\]\[\d+\]| at the nominal point \([^)]*\)): '
                       r'\S+ ns vs re-simulated ')
    assert all(table.match(f) for f in r.failures), [f for f in r.failures if not table.match(f)]
    com, reg = refs[corner][0].read_text(), refs[corner][1].read_text()
    lib = liberty.read(refs[corner][0])
    for kind, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        words = reg_words(kind, 5, 5, get_entry(com, CELL, other, 5, 5), get_entry(reg, CELL, kind, 5, 5))
        assert sum(words in f for f in r.failures) == 1, (words, r.failures)
        # The bench tells the edges apart where a slow input ramp acts unequally on them.
        words = resim_words(kind, (5, 0), get_entry(com, CELL, other, 5, 0),
                            bench(refs[corner][2], kind, table_point(lib, kind, (5, 0))))
        assert sum(words in f for f in r.failures) == 1, (words, r.failures)
    control_passes(refs, tmp_path, corner)


def test_power_rise_fall_swapped_fails(refs, tmp_path):
    corner = CORNERS[1]
    text = refs[corner][0].read_text()
    text = text.replace("rise_power (", "TMP_power (").replace("fall_power (", "rise_power (").replace(
        "TMP_power (", "fall_power (")
    r = run_check(write_copy(tmp_path, "pswap.lib", text), corner, refs)
    assert r.exit_code == 1, r.summary()
    table = re.compile(r'^library / cell/"[^"]+" / pin/"[^"]+" / internal_power//related_pin="[^"]+" / '
                       r'(rise|fall)_power/"[^"]+" / values\[\d+\]: \S+ vs regenerated \S+ \(|'
                       r'^\S+ \S+->\S+ (rise|fall)_power(\[\d+\]\[\d+\]| at the nominal point \([^)]*\)): '
                       r'\S+ pJ vs re-simulated ')
    assert all(table.match(f) for f in r.failures), [f for f in r.failures if not table.match(f)]
    com, reg = refs[corner][0].read_text(), refs[corner][1].read_text()
    lib = liberty.read(refs[corner][0])
    for kind, other in (("rise_power", "fall_power"), ("fall_power", "rise_power")):
        words = reg_words(kind, 5, 5, get_entry(com, CELL, other, 5, 5), get_entry(reg, CELL, kind, 5, 5))
        assert sum(words in f for f in r.failures) == 1, (words, r.failures)
        words = resim_words(kind, (5, 5), get_entry(com, CELL, other, 5, 5),
                            bench(refs[corner][2], kind, table_point(lib, kind, (5, 5))))
        assert sum(words in f for f in r.failures) == 1, (words, r.failures)
    control_passes(refs, tmp_path, corner)


def test_timing_sense_swapped_fails(refs, tmp_path):
    corner = CORNERS[0]
    com = refs[corner][0].read_text()
    text = com.replace("timing_sense : negative_unate", "timing_sense : positive_unate")
    r = run_check(write_copy(tmp_path, "sense.lib", text), corner, refs)
    # Two failures per arc changed, against the regenerated file and against the sense the
    # bench reads from its waveforms, each naming the word on both sides; CELL's among them.
    assert r.exit_code == 1, r.summary()
    assert len(r.failures) == 2 * com.count("timing_sense : negative_unate"), r.summary()
    assert all(f.endswith("/ timing_sense: positive_unate vs regenerated negative_unate")
               or f.endswith(" timing_sense: positive_unate vs re-simulated negative_unate")
               for f in r.failures), r.summary()
    assert (f'library / cell/"{CELL}" / pin/"Y" / timing//related_pin="A" / timing_sense: '
            "positive_unate vs regenerated negative_unate") in r.failures, r.summary()
    assert f"{CELL} A->Y timing_sense: positive_unate vs re-simulated negative_unate" in r.failures, r.summary()
    control_passes(refs, tmp_path, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_as_smallest_load_fails(refs, tmp_path, corner):
    text = refs[corner][0].read_text()
    smallest = min(values()["liberty"]["output_load_base_pf"]) * 2
    text = set_attr(text, CELL, "max_capacitance", lambda x: smallest)
    r = run_check(write_copy(tmp_path, "maxcap.lib", text), corner, refs)
    reg = get_attr(refs[corner][1].read_text(), CELL, "max_capacitance")
    largest = max(values()["liberty"]["output_load_base_pf"]) * DRIVE
    assert_failed_with(r, [f'cell/"{CELL}" / pin/"Y" / max_capacitance: {smallest:.6g} vs '
                           f"regenerated {reg:.6g} (",
                           f"{CELL} pin Y max_capacitance: {smallest:.6g} vs the largest load of its "
                           f"own index (pF) {largest:.6g}"])
    control_passes(refs, tmp_path, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_or_garbled_file_fails(refs, tmp_path, corner):
    absent = tmp_path / "absent.lib"
    assert_cannot_run(liberty.check(absent, corner, refs[corner][1], refs[corner][2]),
                      f"Liberty file {absent}: not found")
    text = refs[corner][0].read_text()
    half = write_copy(tmp_path, "half.lib", text[: len(text) // 2])
    assert_cannot_run(run_check(half, corner, refs), f"Liberty file {half}: does not parse as Liberty (at line ")
    word = write_copy(tmp_path, "word.lib", set_entry(text, CELL, "cell_rise", 0, 0, lambda x: x)
                      .replace('values ("', 'values ("x', 1))
    first = get_entry(text, CELL, "cell_rise", 0, 0)
    assert_cannot_run(run_check(word, corner, refs),
                      f"Liberty file {word}: cell {CELL} / pin Y / timing / cell_rise uvk_delay_x{DRIVE} / "
                      f"values: 'x{first!r}' is not a number")
    empty = write_copy(tmp_path, "empty.lib", "")
    assert_cannot_run(run_check(empty, corner, refs), f"Liberty file {empty}: is empty")
    control_passes(refs, tmp_path, corner)


def test_missing_regenerated_file_fails(refs, tmp_path):
    c = CORNERS[0]
    r = liberty.check(refs[c][0], c, regenerated=tmp_path / "none.lib", independent=refs[c][2])
    assert r.exit_code == 2 and "none.lib: not found" in r.summary(), r.summary()


def test_missing_cell_fails(refs, tmp_path):
    c = CORNERS[1]
    text = refs[c][0].read_text()
    a = text.index('  cell ("TAP_1")')
    b = text.index('  cell ("FILL_1")')
    r = run_check(write_copy(tmp_path, "notap.lib", text[:a] + text[b:]), c, refs)
    assert_failed_with(r, ['library / cell/"TAP_1": 0 group(s) vs regenerated 1'])
    control_passes(refs, tmp_path, c)


def test_wrong_corner_fails(refs):
    """The slow file checked as the typical one."""
    tt, ss = CORNERS
    r = liberty.check(refs[ss][0], tt, regenerated=refs[tt][1], independent=refs[tt][2])
    assert r.exit_code == 1, r.summary()
    cn = values()["corners"]
    assert r.failures[0] == f"{refs[ss][0]}: library 'uvkeep__{ss}' is not 'uvkeep__{tt}'", r.summary()
    assert (f"library / nom_voltage: {cn[ss]['voltage_v']:.6g} vs regenerated "
            f"{cn[tt]['voltage_v']:.6g} (") in "\n".join(r.failures), r.summary()


def test_missing_resimulation_fails(refs):
    """Figures without a cell of the file, of another corner, or of another header than the
    file's cannot stand for the bench: no verdict."""
    c, other = CORNERS
    first = str(liberty.read(refs[c][0]).get_groups("cell")[0].args[0]).strip('"')
    none = independent.Measurements(refs[c][2].plan, {})
    fewer = independent.Measurements({**refs[c][2].plan, "cells": {}}, {})
    r = liberty.check(refs[c][0], c, regenerated=refs[c][1], independent=fewer)
    assert_cannot_run(r, "the independent figures do not cover this file: no figures of cell " + first)
    r = liberty.check(refs[c][0], c, regenerated=refs[c][1], independent=none)
    assert r.exit_code == 2, r.summary()
    r = liberty.check(refs[c][0], c, regenerated=refs[c][1], independent=refs[other][2])
    assert_cannot_run(r, f"the independent figures are of corner {other}, not {c}")
    h = dict(refs[c][2].plan["header"], output_threshold_pct_rise=0.4)
    moved = independent.Measurements({**refs[c][2].plan, "header": h}, refs[c][2].cells)
    r = liberty.check(refs[c][0], c, regenerated=refs[c][1], independent=moved)
    assert_cannot_run(r, "they were measured under another header (output_threshold_pct_rise)")


HEADER_ENTRIES = list(independent.THRESHOLDS) + ["slew_derate_from_library", "time_unit", "voltage_unit",
                                                  "leakage_power_unit", "capacitive_load_unit"]


@pytest.mark.parametrize("entry", HEADER_ENTRIES)
def test_missing_header_entry_cannot_run(refs, tmp_path, entry):
    """The bench reads its thresholds, slew derate and units from the file's header: a file
    without one of them cannot be checked (exit 2, naming it), whatever else it holds."""
    c = CORNERS[0]
    text = refs[c][0].read_text()
    cut = "\n".join(ln for ln in text.splitlines() if not ln.strip().startswith(entry + " "))
    assert len(cut.splitlines()) == len(text.splitlines()) - 1
    r = run_check(write_copy(tmp_path, "cut.lib", cut + "\n"), c, refs)
    assert_cannot_run(r, f"the header has no {entry}")
    control_passes(refs, tmp_path, c)


GARBLED_HEADER = {  # (entry's line, garbled line, words of the cause)
    "time_unit": ('time_unit : "1ns";', 'time_unit : "1nx";', 'time_unit "1nx" is not a number and a unit of s'),
    "leakage_power_unit": ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";',
                           'leakage_power_unit "1nJ" is not a number and a unit of w'),
    "capacitive_load_unit": ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "pq");',
                             "capacitive_load_unit [1, \"pq\"] is not a number and ff or pf"),
    "threshold_range": ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 150;",
                        "output_threshold_pct_fall 150 is not a percentage between 0 and 100"),
    "slew_order": ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;",
                   "slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise"),
    "derate": ("slew_derate_from_library : 1;", "slew_derate_from_library : -1;",
               "slew_derate_from_library -1 is not a positive number"),
}


@pytest.mark.parametrize("how", list(GARBLED_HEADER))
def test_garbled_header_cannot_run(refs, tmp_path, how):
    c = CORNERS[1]
    line, bad, words = GARBLED_HEADER[how]
    text = refs[c][0].read_text()
    assert text.count(line) == 1
    r = run_check(write_copy(tmp_path, "garbled.lib", text.replace(line, bad)), c, refs)
    assert_cannot_run(r, words)
    control_passes(refs, tmp_path, c)


def test_bench_measures_at_the_headers_thresholds(refs, tmp_path):
    """The header of a copy (and of its regenerated file, so that term agrees) says the
    output thresholds are 40%: the gate runs the bench at 40% (new figures: the header is
    part of their key), and the delays measured at 50% fail where 10% of an output edge is
    more than the time tables' limit; transitions, energies, capacitances and leakage do not
    move. The file as committed passes."""
    c = CORNERS[0]
    edit = lambda t: (t.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;")
                      .replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;"))
    com = write_copy(tmp_path, "forty.lib", edit(refs[c][0].read_text()))
    reg = write_copy(tmp_path, "forty_reg.lib", edit(refs[c][1].read_text()))
    r = liberty.check(com, c, regenerated=reg, jobs=JOBS)
    assert r.exit_code == 1, r.summary()
    delay = re.compile(r"^(?:INV_2 A|C2_1 [AB])->Y cell_(rise|fall)(\[\d\]\[\d\]| at the nominal point \([^)]*\)): "
                       r"\S+ ns vs re-simulated \S+ ns \(([-+][\d.]+)%, ([-+][\d.]+) ps\)$")
    assert r.failures and all(delay.match(f) for f in r.failures), r.failures
    # A rising output passes 40% before 50%, a falling one after: the file's rise delays
    # (at 50%) are the longer, its fall delays the shorter.
    for f in r.failures:
        m = delay.match(f)
        assert (float(m.group(3)) > 0) == (m.group(1) == "rise"), f
    assert any(f.startswith(f"{CELL} A->Y cell_rise[5][5]") for f in r.failures)
    assert any(f.startswith(f"{CELL} A->Y cell_fall[5][5]") for f in r.failures)
    control_passes(refs, tmp_path, c)


def test_bench_that_cannot_run_fails(refs, tmp_path, monkeypatch):
    """No cached figures (a fresh folder) and no Magic on PATH: the bench cannot extract,
    the gate cannot run (exit 2, naming the tool), never a pass."""
    from conftest import path_without
    c = CORNERS[0]
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", "magic"))
    r = liberty.check(refs[c][0], c, regenerated=refs[c][1], workdir=tmp_path / "fresh",
                      inputs={n: {"gds": p} for n, p in liberty.cell_layouts(tmp_path / "gds").items()})
    assert_cannot_run(r, "magic not found on PATH")


# ---------------------------------------------------------------- limits, each side and kind

REL = values()["consistency"]["liberty_regenerated_rel"]
ABS_NS = values()["consistency"]["liberty_regenerated_abs_ps"] * 1e-3


def _limit_case(refs, tmp_path, corner, edit_copy, get_ref, bench_alike=False):
    """Run the check on a copy whose figure is set relative to the regenerated figure.
    bench_alike: the independent bench's figures are the copy's own (bench_figures), so that
    the regenerated term alone can fail where the bench's tolerance is as tight as 1%."""
    reg_text = refs[corner][1].read_text()
    ref = get_ref(reg_text)
    text = edit_copy(refs[corner][0].read_text(), ref)
    path = write_copy(tmp_path, "limit.lib", text)
    if bench_alike:
        return liberty.check(path, corner, regenerated=refs[corner][1], independent=figures_of(path, corner))
    return run_check(path, corner, refs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("rel,ok", [(0.0099, True), (0.0101, False)])
def test_time_relative_limit(refs, tmp_path, corner, sign, rel, ok):
    """A delay above 50 ps, where 1% exceeds 0.5 ps: just inside 1% passes, just past fails."""
    i, j = 5, 5
    f = 1 + sign * rel
    r = _limit_case(refs, tmp_path, corner,
                    lambda t, ref: set_entry(t, CELL, "cell_rise", i, j, lambda x: ref * f),
                    lambda t: get_entry(t, CELL, "cell_rise", i, j))
    ref = get_entry(refs[corner][1].read_text(), CELL, "cell_rise", i, j)
    assert ref * REL > ABS_NS
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [reg_words("cell_rise", i, j, ref * f, ref) + f"{sign * rel * 100:+.3f}%)"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("delta_ps,ok", [(0.49, True), (0.51, False)])
def test_time_absolute_limit(refs, tmp_path, corner, sign, delta_ps, ok):
    """A delay under 50 ps, where 0.5 ps exceeds 1%: +-0.49 ps passes, +-0.51 ps fails."""
    i, j = 0, 0
    assert get_entry(refs[corner][1].read_text(), CELL, "cell_fall", i, j) * REL < ABS_NS
    r = _limit_case(refs, tmp_path, corner,
                    lambda t, ref: set_entry(t, CELL, "cell_fall", i, j, lambda x: ref + sign * delta_ps * 1e-3),
                    lambda t: get_entry(t, CELL, "cell_fall", i, j))
    ref = get_entry(refs[corner][1].read_text(), CELL, "cell_fall", i, j)
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [reg_words("cell_fall", i, j, ref + sign * delta_ps * 1e-3, ref)])


NON_TIME = {      # (get, put, where the verdict names it)
    "rise_power": (lambda t: get_entry(t, CELL, "rise_power", 1, 1),
                   lambda t, v: set_entry(t, CELL, "rise_power", 1, 1, lambda x: v),
                   f'cell/"{CELL}" / pin/"Y" / internal_power//related_pin="A" / '
                   f'rise_power/"uvk_power_x{DRIVE}" / values[{NCOL + 1}]'),
    "fall_capacitance": (lambda t: get_attr(t, CELL, "fall_capacitance"),
                         lambda t, v: set_attr(t, CELL, "fall_capacitance", lambda x: v),
                         f'cell/"{CELL}" / pin/"A" / fall_capacitance'),
    # The first state, input A low: the smaller by decades, so that cell_leakage_power, the
    # mean of the states that the bench compares, stays well inside its limit.
    "leakage": (lambda t: get_attr(t, CELL, "value", 0),
                lambda t, v: set_attr(t, CELL, "value", lambda x: v, 0),
                f'cell/"{CELL}" / leakage_power//when="!A" / value'),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure", list(NON_TIME))
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("rel,ok", [(0.0099, True), (0.0101, False)])
def test_non_time_relative_limit(refs, tmp_path, corner, figure, sign, rel, ok):
    """Energies, capacitances and leakage: 1% alone (no 0.5 ps floor). The bench's figures are
    the copy's own here: its capacitance and leakage tolerances are as tight (the cases
    below test them)."""
    get, put, where = NON_TIME[figure]
    r = _limit_case(refs, tmp_path, corner, lambda t, ref: put(t, ref * (1 + sign * rel)), get,
                    bench_alike=True)
    ref = get(refs[corner][1].read_text())
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f"{where}: {ref * (1 + sign * rel):.6g} vs regenerated {ref:.6g} "
                               f"({sign * rel * 100:+.3f}%)"])


@pytest.mark.parametrize("bad_corner", CORNERS)
def test_one_corner_failing_fails_the_whole(refs, tmp_path, bad_corner):
    paths = {}
    for c in CORNERS:
        text = refs[c][0].read_text()
        if c == bad_corner:
            text = set_entry(text, CELL, "cell_rise", 5, 5, lambda x: x * 1.02)
        paths[c] = write_copy(tmp_path, f"{c}.lib", text)
    r = liberty.check_corners(paths, regenerated={c: refs[c][1] for c in CORNERS},
                              independent={c: refs[c][2] for c in CORNERS})
    assert r.exit_code == 1, r.summary()
    assert [x.exit_code for x in r.results] == [int(c == bad_corner) for c in CORNERS], r.summary()
    bad = r.results[CORNERS.index(bad_corner)]
    assert bad.corner == bad_corner
    assert_failed_with(bad, [reg_words("cell_rise", 5, 5,
                                       get_entry(refs[bad_corner][0].read_text(), CELL, "cell_rise", 5, 5) * 1.02,
                                       get_entry(refs[bad_corner][1].read_text(), CELL, "cell_rise", 5, 5))])


# ---------------------------------------------------------------- the independent bench's term

RS_REL = values()["consistency"]["arc_resimulated_rel"]
RS_ABS_NS = values()["consistency"]["arc_resimulated_abs_ps"] * 1e-3
COMPARED = [(0, 0), (0, 5), (5, 0), (5, 5), NOMINAL]     # INV_2's tables are 6 x 6


def gate_tol(refs, corner, kind, ref):
    """The bench's tolerance of a table figure (uvkeep.char.independent)."""
    h = refs[corner][2].plan["header"]
    if kind in independent.TIME_KINDS:
        rel, ab = independent.time_tolerance()
        return max(rel * abs(ref), ab / h["time_s"])
    return independent.energy_tolerance(h, ref)


def nominal_entries(lib, kind):
    """The four entries the nominal point is interpolated from (as liberty.interpolate)."""
    import numpy as np
    i1, i2, _ = independent.file_table(lib.get_group("cell", CELL), "Y", "A", kind)
    x1, x2 = table_point(lib, kind, NOMINAL)
    i = int(np.clip(np.searchsorted(i1, x1) - 1, 0, len(i1) - 2))
    j = int(np.clip(np.searchsorted(i2, x2) - 1, 0, len(i2) - 2))
    return [(i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1)]


def bench_ref(refs, corner, kind, pos):
    lib = liberty.read(refs[corner][0])
    return bench(refs[corner][2], kind, table_point(lib, kind, pos))


def _resim_case(refs, tmp_path, corner, kind, pos, target):
    """Set one compared figure to `target` in both the committed copy and the regenerated
    copy, so that only the bench's term can fail: an entry, or (for the nominal point) the
    four entries it is interpolated from, each moved by the same amount."""
    texts = [refs[corner][0].read_text(), refs[corner][1].read_text()]
    if pos == NOMINAL:
        entries = nominal_entries(liberty.read(refs[corner][0]), kind)
        assert not set(entries) & set(COMPARED)
        delta = target - file_figure(texts[0], kind, NOMINAL)
        for n, t in enumerate(texts):
            for e in entries:
                t = set_entry(t, CELL, kind, *e, lambda x: x + delta)
            texts[n] = t
        assert file_figure(texts[0], kind, NOMINAL) == pytest.approx(target, rel=1e-9)
    else:
        texts = [set_entry(t, CELL, kind, *pos, lambda x: target) for t in texts]
    rp = write_copy(tmp_path, "reg.lib", texts[1])
    return liberty.check(write_copy(tmp_path, "com.lib", texts[0]), corner, regenerated=rp,
                         independent=refs[corner][2])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", independent.TIME_KINDS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("rel,ok", [(0.049, True), (0.051, False)])
def test_resim_relative_limit(refs, tmp_path, corner, kind, sign, rel, ok):
    """Each time table at its largest transition and load, where 5% exceeds 2 ps: just
    inside passes, just past fails naming the entry and both figures."""
    ind = bench_ref(refs, corner, kind, (5, 5))
    assert ind * RS_REL > RS_ABS_NS
    r = _resim_case(refs, tmp_path, corner, kind, (5, 5), ind * (1 + sign * rel))
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [resim_words(kind, (5, 5), ind * (1 + sign * rel), ind)
                               + f"{sign * rel * 100:+.2f}%, "])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", independent.TIME_KINDS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("delta_ps,ok", [(1.9, True), (2.1, False)])
def test_resim_absolute_limit(refs, tmp_path, corner, kind, sign, delta_ps, ok):
    """Each time table at its smallest transition and load, where 2 ps exceeds 5%."""
    ind = bench_ref(refs, corner, kind, (0, 0))
    assert ind * RS_REL < RS_ABS_NS
    r = _resim_case(refs, tmp_path, corner, kind, (0, 0), ind + sign * delta_ps * 1e-3)
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [resim_words(kind, (0, 0), ind + sign * delta_ps * 1e-3, ind)])
        assert f"{sign * delta_ps:+.2f} ps)" in r.failures[0], r.failures


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", independent.POWER_KINDS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_energy_relative_limit(refs, tmp_path, corner, kind, sign, frac, ok):
    """Each energy table at its largest transition and load, where 2% exceeds 0.1 fJ."""
    ind = bench_ref(refs, corner, kind, (5, 5))
    tol = gate_tol(refs, corner, kind, ind)
    assert tol == pytest.approx(independent.ENERGY_REL * abs(ind))
    target = ind + sign * frac * tol
    r = _resim_case(refs, tmp_path, corner, kind, (5, 5), target)
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [resim_words(kind, (5, 5), target, ind)])


def floor_points(refs):
    """(corner, kind, position) of the energy figures compared where the 0.1 fJ floor
    exceeds 2% of the figure."""
    out = []
    for c in CORNERS:
        for kind in independent.POWER_KINDS:
            for pos in COMPARED:
                ind = bench_ref(refs, c, kind, pos)
                if independent.ENERGY_REL * abs(ind) < independent.ENERGY_ABS_PJ:
                    out.append((c, kind, pos))
    return out


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_energy_absolute_limit(refs, tmp_path, sign, frac, ok):
    """Where an energy figure is near zero (fall_power at the largest transition and the
    smallest load, at the slow corner) the 0.1 fJ floor governs: just inside passes, just
    past fails."""
    pts = floor_points(refs)
    assert pts, "no compared energy figure lies under the floor's reach: this case has no subject"
    for corner, kind, pos in pts:
        ind = bench_ref(refs, corner, kind, pos)
        target = ind + sign * frac * independent.ENERGY_ABS_PJ
        r = _resim_case(refs, tmp_path, corner, kind, pos, target)
        if ok:
            assert r.exit_code == 0, r.summary()
        else:
            assert_failed_with(r, [resim_words(kind, pos, target, ind)])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", independent.TABLE_KINDS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_nominal_point(refs, tmp_path, corner, kind, sign, frac, ok):
    """Each table type at the nominal point, interpolated in the table as STA does: the
    entries around it moved together to just inside / just past the tolerance, each way."""
    ind = bench_ref(refs, corner, kind, NOMINAL)
    target = ind + sign * frac * gate_tol(refs, corner, kind, ind)
    r = _resim_case(refs, tmp_path, corner, kind, NOMINAL, target)
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [resim_words(kind, NOMINAL, target, ind)])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", independent.TABLE_KINDS)
@pytest.mark.parametrize("order", ["min_for_max", "max_for_min"])
def test_resim_min_for_max(refs, tmp_path, corner, kind, order):
    """A table's figure of the smallest transition and load written at the largest, or the
    reverse (in both files, so the bench's term alone judges): that entry fails."""
    lo, hi = bench_ref(refs, corner, kind, (0, 0)), bench_ref(refs, corner, kind, (5, 5))
    pos, target, ind = ((5, 5), lo, hi) if order == "min_for_max" else ((0, 0), hi, lo)
    r = _resim_case(refs, tmp_path, corner, kind, pos, target)
    assert_failed_with(r, [resim_words(kind, pos, target, ind)])


def _attr_case(refs, tmp_path, corner, edit):
    """Apply `edit` to the committed copy and the regenerated copy: the bench's term alone."""
    com = write_copy(tmp_path, "com.lib", edit(refs[corner][0].read_text()))
    reg = write_copy(tmp_path, "reg.lib", edit(refs[corner][1].read_text()))
    return liberty.check(com, corner, regenerated=reg, independent=refs[corner][2])


def bench_caps(refs, corner):
    c = refs[corner][2].cells[CELL]["capacitance"]["A"]
    return {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"],
            "capacitance": 0.5 * (c["rise"] + c["fall"])}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["rise_capacitance", "fall_capacitance", "capacitance"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_capacitance_limit(refs, tmp_path, corner, key, sign, frac, ok):
    """Pin A's rise, fall and mean capacitance, each just inside / past 1% of the bench's."""
    ind = bench_caps(refs, corner)[key]
    target = ind * (1 + sign * frac * independent.CAP_REL)
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, CELL, key, lambda x: target))
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f"{CELL} pin A {key}: {target:.6g} pF vs re-simulated {ind:.6g} pF ("])


@pytest.mark.parametrize("corner", CORNERS)
def test_resim_capacitance_rise_fall_swapped(refs, tmp_path, corner):
    text = refs[corner][0].read_text()
    r_, f_ = get_attr(text, CELL, "rise_capacitance"), get_attr(text, CELL, "fall_capacitance")

    def swap(t):
        t = set_attr(t, CELL, "rise_capacitance", lambda x: f_)
        return set_attr(t, CELL, "fall_capacitance", lambda x: r_)
    r = _attr_case(refs, tmp_path, corner, swap)
    ind = bench_caps(refs, corner)
    assert_failed_with(r, [f"{CELL} pin A rise_capacitance: {f_:.6g} pF vs re-simulated {ind['rise_capacitance']:.6g} pF (",
                           f"{CELL} pin A fall_capacitance: {r_:.6g} pF vs re-simulated {ind['fall_capacitance']:.6g} pF ("])


def leak_rec(refs, corner, when):
    for rec in refs[corner][2].cells[CELL]["leakage"]:
        if "&".join(q if b else "!" + q for q, b in rec["state"].items()) == when:
            return rec
    raise KeyError(when)


STATES = ("!A", "A")          # in the file's order of leakage_power groups


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("state", range(len(STATES)))
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_leakage_limit(refs, tmp_path, corner, state, sign, frac, ok):
    """One state's leakage just inside / past its tolerance (1% of the bench's figure plus
    its gmin spread and floor), the other state right."""
    when = STATES[state]
    assert f'when : "{when}";' in refs[corner][0].read_text()
    rec = leak_rec(refs, corner, when)
    tol = independent.leakage_tolerance(refs[corner][2].plan["header"], corner, rec)
    target = rec["value"] + sign * frac * tol
    assert target > 0
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, CELL, "value", lambda x: target, state))
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f'{CELL} leakage_power when "{when}": {target:.6g} nW vs re-simulated '
                               f"{rec['value']:.6g} nW ("])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_resim_cell_leakage_limit(refs, tmp_path, corner, sign, frac, ok):
    """cell_leakage_power against the mean of the bench's states, with the mean of their
    tolerances."""
    h = refs[corner][2].plan["header"]
    recs = refs[corner][2].cells[CELL]["leakage"]
    mean = sum(r["value"] for r in recs) / len(recs)
    tol = sum(independent.leakage_tolerance(h, corner, r) for r in recs) / len(recs)
    target = mean + sign * frac * tol
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, CELL, "cell_leakage_power", lambda x: target))
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f"{CELL} cell_leakage_power (mean over the input states): {target:.6g} nW vs "
                               f"re-simulated {mean:.6g} nW ("])


@pytest.mark.parametrize("corner", CORNERS)
def test_resim_leakage_states_swapped(refs, tmp_path, corner):
    """The two states' values swapped (in both files): each state fails with both figures;
    their mean, cell_leakage_power, is unchanged and passes."""
    text = refs[corner][0].read_text()
    a, b = get_attr(text, CELL, "value", 0), get_attr(text, CELL, "value", 1)

    def swap(t):
        return set_attr(set_attr(t, CELL, "value", lambda x: b, 0), CELL, "value", lambda x: a, 1)
    r = _attr_case(refs, tmp_path, corner, swap)
    assert_failed_with(r, [f'{CELL} leakage_power when "!A": {b:.6g} nW vs re-simulated '
                           f"{leak_rec(refs, corner, '!A')['value']:.6g} nW (",
                           f'{CELL} leakage_power when "A": {a:.6g} nW vs re-simulated '
                           f"{leak_rec(refs, corner, 'A')['value']:.6g} nW ("])


@pytest.mark.parametrize("corner", CORNERS)
def test_resim_one_cell_of_several_fails(refs, tmp_path, corner):
    """TAP_1's leakage written as INV_2's (in both files): TAP_1 alone fails, INV_2 and
    FILL_1 pass."""
    text = refs[corner][0].read_text()
    v = get_attr(text, CELL, "cell_leakage_power")
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, "TAP_1", "cell_leakage_power", lambda x: v))
    ind = refs[corner][2].cells["TAP_1"]["leakage"][0]["value"]
    assert_failed_with(r, [f"TAP_1 cell_leakage_power (mean over the input states): {v:.6g} nW vs "
                           f"re-simulated {ind:.6g} nW ("])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["A", "Y"])
@pytest.mark.parametrize("factor,ok", [(1 - 1.02e-6, False), (1 - 0.98e-6, True), (1 + 0.98e-6, True),
                                       (1 + 1.02e-6, False), (0.5, False)])
def test_max_transition_definition(refs, tmp_path, corner, pin, factor, ok):
    """One pin's max_transition off the values table's default_max_transition_ns by just
    inside or just past the writer's printed precision, either way, or halved (in both
    files): past fails on that pin alone, inside passes."""
    mt = values()["liberty"]["default_max_transition_ns"]
    nth = 0 if pin == "A" else 1
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, CELL, "max_transition", lambda x: mt * factor, nth))
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f"{CELL} pin {pin} max_transition: {mt * factor:.6g} vs values table "
                               f"default_max_transition_ns, in ns, {mt:.6g}"])


def test_default_max_transition_definition(refs, tmp_path):
    c = CORNERS[0]
    mt = values()["liberty"]["default_max_transition_ns"]
    edit = lambda t: t.replace(f"default_max_transition : {mt:g};", "default_max_transition : 0.01;")
    assert edit(refs[c][0].read_text()) != refs[c][0].read_text()
    r = _attr_case(refs, tmp_path, c, edit)
    assert_failed_with(r, [f"library default_max_transition: 0.01 vs values table default_max_transition_ns, "
                           f"in ns, {mt:.6g}"])


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_definition_alone(refs, tmp_path, corner):
    """max_capacitance written as the smallest load in both files: the definition alone
    (the largest load of the output's own index) catches it."""
    smallest = min(values()["liberty"]["output_load_base_pf"]) * DRIVE
    largest = max(values()["liberty"]["output_load_base_pf"]) * DRIVE
    r = _attr_case(refs, tmp_path, corner, lambda t: set_attr(t, CELL, "max_capacitance", lambda x: smallest))
    assert_failed_with(r, [f"{CELL} pin Y max_capacitance: {smallest:.6g} vs the largest load of its "
                           f"own index (pF) {largest:.6g}"])


@pytest.mark.parametrize("order", [(0.01, 0.02), (0.02, 0.01)])
def test_reported_worst_bench_deviation_either_order(refs, tmp_path, order):
    """Two cell_rise figures moved off the bench's by 1% and 2% (inside its 5%), in either
    order: the worst reported for cell_rise and overall is the 2% one."""
    c = CORNERS[0]
    texts = [refs[c][0].read_text(), refs[c][1].read_text()]
    refs_ = {pos: bench_ref(refs, c, "cell_rise", pos) for pos in ((0, 5), (5, 5))}
    for n, t in enumerate(texts):
        t = set_entry(t, CELL, "cell_rise", 0, 5, lambda x: refs_[(0, 5)] * (1 + order[0]))
        texts[n] = set_entry(t, CELL, "cell_rise", 5, 5, lambda x: refs_[(5, 5)] * (1 + order[1]))
    rp = write_copy(tmp_path, "reg.lib", texts[1])
    r = liberty.check(write_copy(tmp_path, "com.lib", texts[0]), c, regenerated=rp, independent=refs[c][2])
    assert r.ok, r.summary()
    big = (0, 5) if order[0] > order[1] else (5, 5)
    assert r.worst_by_kind["cell_rise"][0] == where_words("cell_rise", big)
    assert r.worst_by_kind["cell_rise"][1] == pytest.approx(max(order), rel=1e-4)
    assert r.worst_resim == r.worst_by_kind["cell_rise"]


# ---------------------------------------------------------------- worst value, both orders

def test_worst_of_either_order():
    assert liberty.worst_of([("a", 0.1), ("b", 0.3)]) == ("b", 0.3)
    assert liberty.worst_of([("b", 0.3), ("a", 0.1)]) == ("b", 0.3)
    assert liberty.worst_of([]) is None


@pytest.mark.parametrize("order", [(0.003, 0.006), (0.006, 0.003)])
def test_reported_worst_deviation(refs, tmp_path, order):
    c = CORNERS[0]
    text = refs[c][0].read_text()
    text = set_entry(text, CELL, "cell_rise", 5, 4, lambda x: x * (1 + order[0]))
    text = set_entry(text, CELL, "cell_rise", 5, 5, lambda x: x * (1 + order[1]))
    r = run_check(write_copy(tmp_path, "worst.lib", text), c, refs)
    assert r.ok, r.summary()
    big = 4 if order[0] > order[1] else 5
    assert r.worst[0].endswith(f"[{5 * 6 + big}]"), r.worst
    assert r.worst[1] == pytest.approx(max(order), rel=0.02)


def test_within_limit_helper_sides():
    assert liberty.within(1.0099, 1.0, 0.01)
    assert not liberty.within(1.0101, 1.0, 0.01)
    assert liberty.within(0.9901, 1.0, 0.01)
    assert not liberty.within(0.9899, 1.0, 0.01)
    assert liberty.within(0.01049, 0.01, 0.01, 0.0005)
    assert not liberty.within(0.01051, 0.01, 0.01, 0.0005)


# ---------------------------------------------------------------- OpenSTA reads the files

@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed(refs, corner):
    r = sta.read_liberty(refs[corner][0])
    assert r.ok, r.summary()
    assert r.cells == len(liberty.read(refs[corner][0]).get_groups("cell"))


GARBLE = {
    "not_a_float": lambda t: set_entry(t, CELL, "cell_rise", 0, 0, lambda x: x).replace('values ("', 'values ("0.0x', 1),
    "short_row": lambda t: re.sub(r'values \("([^"]*), [^",]*"', r'values ("\1"', t, count=1),
    "unknown_pin": lambda t: t.replace('function : "!A"', 'function : "!B"'),
    "truncated": lambda t: t[: len(t) // 2],
    "empty": lambda t: "",
}


def garble_cause(how, text):
    """The words of the cause each garbled file must be refused with."""
    table = f"cell {CELL} / pin Y / timing / cell_rise uvk_delay_x{DRIVE} / values"
    return {"not_a_float": f"{table}: '0.0x{get_entry(text, CELL, 'cell_rise', 0, 0)!r}' is not a number",
            "short_row": f"{table}: row 1 has {NCOL - 1} entries, index_2 has {NCOL}",
            "unknown_pin": "function references unknown port B",
            "truncated": "does not parse as Liberty (at line ",
            "empty": "is empty"}[how]


@pytest.mark.parametrize("how", list(GARBLE))
def test_opensta_garbled_fails(refs, tmp_path, how):
    text = refs[CORNERS[0]][0].read_text()
    p = write_copy(tmp_path, f"{how}.lib", GARBLE[how](text))
    r = sta.read_liberty(p)
    assert r.exit_code == 2 and str(p) in r.cannot_run, r.summary()
    assert garble_cause(how, text) in r.cannot_run, r.summary()


def test_opensta_missing_file_or_tool_fails(refs, tmp_path, monkeypatch):
    r = sta.read_liberty(tmp_path / "absent.lib")
    assert r.exit_code == 2 and f"Liberty file {tmp_path / 'absent.lib'}: not found" in r.cannot_run, r.summary()
    assert sta.read_liberty(refs[CORNERS[0]][0]).exit_code == 0          # the same file, tool present
    monkeypatch.setenv("PATH", str(tmp_path))
    r = sta.read_liberty(refs[CORNERS[0]][0])
    assert r.exit_code == 2 and r.cannot_run == "sta not found on PATH", r.summary()


def test_deviation_is_relative_to_the_regenerated_figure_either_order():
    """The reported deviation divides by the regenerated figure, as the verdict does, so a
    figure failing at 1.01% is reported as 1.01%, whichever side is larger."""
    assert liberty.Deviation("w", 1.0, 2.0, True).rel == pytest.approx(0.5)
    assert liberty.Deviation("w", 2.0, 1.0, True).rel == pytest.approx(1.0)
    assert liberty.Deviation("w", -2.0, -1.0, False).rel == pytest.approx(1.0)
    assert liberty.Deviation("w", 1.0101, 1.0, False).rel == pytest.approx(0.0101)
    assert not liberty.within(1.0101, 1.0, 0.01)
    assert liberty.Deviation("w", 0.0, 0.0, False).rel == 0.0
    assert liberty.Deviation("w", 1e-3, 0.0, False).rel == float("inf")


@pytest.mark.parametrize("order", [0, 1])
def test_area_spans_every_boundary_piece(tmp_path, order):
    """The area written to Liberty is the box from the least to the greatest corner of the
    prBoundary shapes: two pieces that each hold one extreme, given in either order."""
    import gdstk
    from uvkeep.template import layer
    ln, dt = layer("prbnd")
    a = gdstk.rectangle((0, 0), (0.46, 4.08), layer=ln, datatype=dt)
    b = gdstk.rectangle((0.46, 0), (1.38, 4.08), layer=ln, datatype=dt)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    c = lib.new_cell("X")
    c.add(*([a, b] if order == 0 else [b, a]))
    c.add(gdstk.rectangle((-1, -1), (5, 9), layer=68, datatype=20))   # not the boundary
    lib.write_gds(str(tmp_path / "x.gds"))
    assert liberty.gds_area_um2(tmp_path / "x.gds", "X") == pytest.approx(1.38 * 4.08)


def test_area_without_boundary_fails(tmp_path):
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.new_cell("X").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(tmp_path / "x.gds"))
    with pytest.raises(ValueError, match="no prBoundary"):
        liberty.gds_area_um2(tmp_path / "x.gds", "X")
    with pytest.raises(KeyError):
        liberty.gds_area_um2(tmp_path / "x.gds", "Y")


# ---------------------------------------------------------------- verdict terms on small files
# Liberty files of one INV_2 arc (2 x 2 tables) and of C2_1 (every logic cell of the manifest
# is in a file that passes) written here, and independent figures made
# up here (read back from a small file, bench_figures): each term of check() and
# check_corners() alone, without a characterisation run.

SMALL_RISE = [[0.02, 0.05], [0.03, 0.2]]
SMALL_FALL = [[0.015, 0.04], [0.025, 0.18]]
SMALL_HEADER = """  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
"""


def _small_c2():
    """C2_1 in a small file, after INV_2 (the tests' edits act on the first match, INV_2's):
    two positive-unate arcs of 2 x 2 tables on drive 1's nominal load, six stable states."""
    def tab(kind, v):
        rows = ", ".join(f'"{", ".join(repr(x) for x in r)}"' for r in v)
        return (f'        {kind} ("c") {{\n          index_1 ("0.01, 0.1");\n'
                f'          index_2 ("0.0005, 0.005");\n          values ({rows});\n        }}\n')
    out = ['  cell ("C2_1") {', "    area : 13.1;", "    cell_leakage_power : 0.35;"]
    for k, st in enumerate(logic.states(manifest_cell("C2_1"))):
        out += ["    leakage_power () {", f"      value : {0.1 * (k + 1)!r};",
                f'      when : "{logic.when(manifest_cell("C2_1"), st)}";', "    }"]
    for p in ("A", "B"):
        out += [f'    pin ("{p}") {{', "      direction : input;", "      capacitance : 0.005;",
                "      rise_capacitance : 0.0051;", "      fall_capacitance : 0.0049;",
                "      max_transition : 1.5;", "    }"]
    out += ['    pin ("Y") {', "      direction : output;", '      internal_node : "Y";',
            "      max_capacitance : 0.005;", "      max_transition : 1.5;"]
    text = "\n".join(out) + "\n"
    for k, p in enumerate(("A", "B")):
        d = 0.01 * k
        text += (f'      timing () {{\n        related_pin : "{p}";\n        timing_sense : positive_unate;\n'
                 + tab("cell_rise", [[0.14 + d, 0.17 + d], [0.16 + d, 0.2 + d]])
                 + tab("cell_fall", [[0.15 + d, 0.18 + d], [0.17 + d, 0.21 + d]])
                 + tab("rise_transition", [[0.04, 0.07], [0.05, 0.09]])
                 + tab("fall_transition", [[0.045, 0.075], [0.055, 0.095]])
                 + f'      }}\n      internal_power () {{\n        related_pin : "{p}";\n'
                 + tab("rise_power", [[0.015, 0.02], [0.016, 0.022]])
                 + tab("fall_power", [[0.028, 0.024], [0.03, 0.026]]) + "      }\n")
    return text + "    }\n  }\n"


SMALL_C2 = _small_c2()


def small_lib(corner, rise=SMALL_RISE, fall=SMALL_FALL, extra_pin="", drop=""):
    def tab(kind, v):
        rows = ", ".join(f'"{", ".join(repr(x) for x in r)}"' for r in v)
        return (f'        {kind} ("t") {{\n          index_1 ("0.01, 0.1");\n'
                f'          index_2 ("0.001, 0.01");\n          values ({rows});\n        }}\n')
    scaled = lambda v, k: [[k * x + 0.0 for x in r] for r in v]      # + 0.0: no -0.0
    text = (f'library ("uvkeep__{corner}") {{\n{SMALL_HEADER}  cell ("INV_2") {{\n'
            f'    area : 1.38;\n    cell_leakage_power : 0.6;\n'
            f'    leakage_power () {{\n      value : 0.01;\n      when : "!A";\n    }}\n'
            f'    leakage_power () {{\n      value : 1.19;\n      when : "A";\n    }}\n'
            f'    pin ("A") {{\n      direction : input;\n'
            f'      capacitance : 0.002;\n      rise_capacitance : 0.0021;\n      fall_capacitance : 0.0019;\n'
            f'      max_transition : 1.5;\n    }}\n{extra_pin}'
            f'    pin ("Y") {{\n      direction : output;\n      function : "!A";\n'
            f'      max_capacitance : 0.01;\n      max_transition : 1.5;\n'
            f'      timing () {{\n        related_pin : "A";\n        timing_sense : negative_unate;\n'
            + tab("cell_rise", rise) + tab("cell_fall", fall)
            + tab("rise_transition", scaled(SMALL_RISE, 1.5)) + tab("fall_transition", scaled(SMALL_FALL, 1.2)) +
            '      }\n      internal_power () {\n        related_pin : "A";\n'
            + tab("rise_power", scaled(SMALL_RISE, 0.5)) + tab("fall_power", scaled(SMALL_FALL, -0.4)) +
            '      }\n    }\n  }\n' + SMALL_C2 + '}\n')
    return text.replace(drop, "") if drop else text


def small_ind(tmp_path, corner, rise=SMALL_RISE, fall=SMALL_FALL):
    """Figures of the bench equal to a small file's."""
    return figures_of(write_copy(tmp_path, f"ind_{corner}.lib", small_lib(corner, rise, fall)), corner)


def small_check(tmp_path, corner, committed, regenerated=None, ind=None):
    c = write_copy(tmp_path, f"com_{corner}.lib", committed)
    g = write_copy(tmp_path, f"reg_{corner}.lib", regenerated if regenerated is not None else committed)
    return liberty.check(c, corner, regenerated=g,
                         independent=ind if ind is not None else small_ind(tmp_path, corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_small_files_pass(tmp_path, corner):
    """The control of the cases below: equal files and exact independent figures pass: six
    tables at five points (four corners and the nominal point), three capacitances, two
    leakage states and their mean."""
    r = small_check(tmp_path, corner, small_lib(corner))
    assert r.ok, r.summary()
    assert r.compared > 0 and r.resimulated == (6 * 5 + 3 + 2 + 1) + (2 * 6 * 5 + 2 * 3 + 6 + 1)


@pytest.mark.parametrize("bad", [0, 1])
def test_resim_term_one_corner_fails_each_way(tmp_path, bad):
    """Both files of one corner agree with each other but sit 5.1% off the independent
    figure at one point (the relative term governs: 0.2 ns * 5% is 10 ps; the nominal point,
    a third of the way from that entry's row, moves 3.4%); the other corner is exact. Only
    the bad corner fails, and the whole fails."""
    paths, regs, inds = {}, {}, {}
    for k, c in enumerate(CORNERS):
        rise = [list(r) for r in SMALL_RISE]
        if k == bad:
            rise[1][1] *= 1.051
        paths[c] = write_copy(tmp_path, f"com_{c}.lib", small_lib(c, rise=rise))
        regs[c] = paths[c]
        inds[c] = small_ind(tmp_path, c)
    r = liberty.check_corners(paths, regenerated=regs, independent=inds)
    assert r.exit_code == 1, r.summary()
    assert [x.exit_code for x in r.results] == [int(k == bad) for k in range(len(CORNERS))], r.summary()
    assert_failed_with(r.results[bad], [f"INV_2 A->Y cell_rise[1][1]: {SMALL_RISE[1][1] * 1.051:.6g} ns vs "
                                        f"re-simulated {SMALL_RISE[1][1]:.6g} ns (+5.10%, +10.20 ps)"])


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_small_energy_floor(tmp_path, sign, frac, ok):
    """An energy figure at zero (no relative term to speak of): the 0.1 fJ floor alone
    judges it, just inside passing and just past failing, each way."""
    c = CORNERS[0]
    base = set_entry(small_lib(c), "INV_2", "fall_power", 0, 0, lambda x: 0.0)
    ind = figures_of(write_copy(tmp_path, "zero.lib", base), c)
    target = sign * frac * independent.ENERGY_ABS_PJ
    text = set_entry(base, "INV_2", "fall_power", 0, 0, lambda x: target)
    r = small_check(tmp_path, c, text, text, ind)
    if ok:
        assert r.exit_code == 0, r.summary()
    else:
        assert_failed_with(r, [f"INV_2 A->Y fall_power[0][0]: {target:.6g} pJ vs re-simulated 0 pJ ("])


def test_no_corner_fails():
    r = liberty.check_corners({})
    assert r.exit_code == 2 and r.cannot_run == "no corner checked", r.summary()
    assert r.summary() == "Liberty check: CANNOT RUN: no corner checked"


def test_unknown_corner_fails(tmp_path):
    corner = "xx_000C_0v00"
    r = small_check(tmp_path, corner, small_lib(corner), ind=independent.Measurements({"corner": corner}, {}))
    assert r.exit_code == 2 and f"unknown corner '{corner}'" in r.summary(), r.summary()


PIN_A = "'direction', 'capacitance'{x}, 'rise_capacitance', 'fall_capacitance', 'max_transition'"
PIN_Y = "'direction'{x}, 'max_capacitance', 'max_transition'"
STRUCTURE = {     # (edit of the small file, words of the failure, (edited file's, other's),
                  #  the bench's words when the committed file carries the edit)
    "attribute_removed": (lambda c, good: small_lib(c, drop='      function : "!A";\n'),
                          'library / cell/"INV_2" / pin/"Y": attributes differ: '
                          f"[{PIN_Y.format(x='{a}')}] vs regenerated [{PIN_Y.format(x='{b}')}]",
                          ("", ", 'function'"), None),
    # Added to a pin, so that the rest of the file is still compared (a group whose
    # attributes differ is not compared further).
    "attribute_added": (lambda c, good: good.replace("      capacitance : 0.002;\n",
                                                     "      capacitance : 0.002;\n      fanout_load : 1;\n"),
                        'library / cell/"INV_2" / pin/"A": attributes differ: '
                        f"[{PIN_A.format(x='{a}')}] vs regenerated [{PIN_A.format(x='{b}')}]",
                        (", 'fanout_load'", ""), None),
    # A column of cell_rise removed with its index_2 entry: a smaller table, still whole.
    "entry_removed": (lambda c, good: good.replace('index_2 ("0.001, 0.01")', 'index_2 ("0.001")', 1)
                      .replace('"0.02, 0.05", "0.03, 0.2"', '"0.02", "0.03"', 1),
                      'library / cell/"INV_2" / pin/"Y" / timing//related_pin="A" / cell_rise/"t" / '
                      "index_2: {a} entries vs regenerated {b}", ("1", "2"),
                      "INV_2 A->Y cell_rise: a 2 x 1 table, too small to interpolate at the nominal point"),
    "group_added": (lambda c, good: small_lib(c, extra_pin='    pin ("B") {\n      direction : input;\n    }\n'),
                    'library / cell/"INV_2" / pin/"B": {a} group(s) vs regenerated {b}', ("1", "0"),
                    "INV_2 pin B: not a pin of the cell manifest"),
    "word_changed": (lambda c, good: good.replace("direction : input", "direction : inout", 1),
                     'library / cell/"INV_2" / pin/"A" / direction: {a} vs regenerated {b}', ("inout", "input"),
                     None),
}


@pytest.mark.parametrize("edit", list(STRUCTURE) + ["row_cut_short"])
@pytest.mark.parametrize("side", ["committed", "regenerated"])
def test_structure_differences_fail(tmp_path, edit, side):
    """A file that lacks or adds an attribute, a table entry or a group, or changes a word,
    fails against the other whichever of the two carries the change, and the failure names
    the place and both sides; where the committed file carries it and the bench sees it
    too (a table too small to interpolate, a pin the cell does not have), the bench's
    failure names it as well. A table row cut short (the entries before it agree) is no
    table at all: that file cannot be read, and the cause names it."""
    c = CORNERS[0]
    good = small_lib(c)
    assert small_check(tmp_path, c, good, good).exit_code == 0
    if edit == "row_cut_short":
        bad = good.replace('"0.03, 0.2"', '"0.03"', 1)
        r = small_check(tmp_path, c, bad, good) if side == "committed" else small_check(tmp_path, c, good, bad)
        name = "com" if side == "committed" else "reg"
        assert_cannot_run(r, f"Liberty file {tmp_path / f'{name}_{c}.lib'}: cell INV_2 / pin Y / timing / "
                             "cell_rise t / values: row 2 has 1 entries, index_2 has 2")
        return
    make, words, sides, bench_words = STRUCTURE[edit]
    bad = make(c, good)
    r = small_check(tmp_path, c, bad, good) if side == "committed" else small_check(tmp_path, c, good, bad)
    a, b = sides if side == "committed" else sides[::-1]
    expected = [words.format(a=a, b=b)]
    if edit == "entry_removed":
        n = ("2", "4") if side == "committed" else ("4", "2")
        expected.append(f'library / cell/"INV_2" / pin/"Y" / timing//related_pin="A" / cell_rise/"t" / '
                        f"values: {n[0]} entries vs regenerated {n[1]}")
    if side == "committed" and bench_words:
        expected.append(bench_words)
    assert_failed_with(r, expected)
