"""The list of unmet figures (uvkeep library specification, sections 7.1 and 7.2) against the
specification's own cell tables (section 3), fault list (4.8) and corners (section 10)."""

import ast
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from uvkeep import cli, unmet
from uvkeep.cells import CELLS
from conftest import make_test_pytest_args
from uvkeep.template import REPO_DIR, spec_dir, values

SPEC = spec_dir() / "uvkeep-specification.md"
FAULT_TESTS = REPO_DIR / "tests" / "test_faults.py"
CELL_NAME = re.compile(r"^[A-Z][A-Z0-9]*_\d+$")


def spec_text():
    return SPEC.read_text()


def spec_part(text, start, end):
    """The text from the line starting with `start` up to the line starting with `end`."""
    m = re.search(rf"^{re.escape(start)}.*?(?=^{re.escape(end)})", text, re.M | re.S)
    assert m, f"section {start!r} not found in the specification"
    return m.group(0)


def spec_cells():
    """{cell name: 'phase1' | 'release2'} parsed from the tables and lists of section 3."""
    text = spec_text()
    out = {}
    p1 = spec_part(text, "3.1 ", "3.2 ")
    rows = [l for l in p1.splitlines() if l.startswith("|")][2:]    # past header and rule
    assert rows, "no table rows in section 3.1"
    for line in rows:
        first = line.strip("|").split("|")[0]
        for name in (n.strip() for n in first.split(",")):
            assert CELL_NAME.match(name), f"unparsed cell name {name!r} in section 3.1"
            out[name] = "phase1"
    p2 = spec_part(text, "3.2 ", "3.3 ")
    bullets = [b for b in re.split(r"^- ", p2, flags=re.M)[1:]]
    assert bullets, "no list in section 3.2"
    for b in bullets:
        drives = re.search(r"drives ([\d, ]+(?:and \d+)?)", b)
        if drives:
            ds = re.findall(r"\d+", drives.group(1))
            bases = re.findall(r"\b(C\d[A-Z0-9]*)\b", b)
            assert ds and bases, f"unparsed drives in section 3.2: {b!r}"
            for base in bases:
                for d in ds:
                    out[f"{base}_{d}"] = "release2"
        for name in re.findall(r"\b[A-Z][A-Z0-9]*_\d+\b", b):
            out[name] = "release2"
    return out


EXPECTED_PHASE1 = {"C2_1", "C2P1_1", "MUTEX2_1", "DOR4F_1", "DOR8CF_1", "INV_2", "INV_1",
                   "BUF_2", "TIEHI_1", "TIELO_1", "TAP_1", "FILL_1", "FILL_2", "NAND2_1", "NOR2_1",
                   "ANTENNA_1"}
EXPECTED_RELEASE2 = {f"{b}_{d}" for b in ("C3", "C2R", "C2I") for d in (1, 2, 4)} | {
    "DOR8FL_1", "DOR8HS_1", "DOR8CK_1", "DOR16CF_1", "LC4_1"}


def test_spec_cells_parsed():
    # Guards the parser: the names the specification's tables hold today.
    cells = spec_cells()
    assert {n for n, p in cells.items() if p == "phase1"} == EXPECTED_PHASE1
    assert {n for n, p in cells.items() if p == "release2"} == EXPECTED_RELEASE2


def cell_rows(rs):
    return {r.id.split(":", 1)[1]: r for r in rs if r.kind == "cell" and not r.miss}


def test_every_unbuilt_spec_cell_listed():
    rs = unmet.rows()
    text = unmet.render()
    listed = cell_rows(rs)
    unbuilt = {n: p for n, p in spec_cells().items() if n not in CELLS}
    assert unbuilt, "every cell of the specification is built: this test needs revisiting"
    for name, phase in unbuilt.items():
        assert re.search(rf"(?<![A-Za-z0-9_]){re.escape(name)}(?![A-Za-z0-9_])", text), \
            f"{name} is in the specification, not built, and not in the rendered list"
        assert name in listed, f"no row cell:{name}"
        assert listed[name].phase == phase, f"cell:{name} is listed in {listed[name].phase}, the spec says {phase}"


# The gates and views every unbuilt cell must have a row for (sections 1.2, 3.4, 4.3 to 4.5, 4.7).
PER_CELL = ("cell:{}", "view:cdl:{}", "view:lef:{}", "view:liberty:{}", "view:verilog:{}",
            "view:datasheet:{}", "check:drc-magic:{}", "check:drc-klayout:{}", "check:abutment:{}",
            "check:lvs:{}", "check:postlayout:{}", "check:kitcopy:{}", "check:lef-consistency:{}",
            "check:liberty-consistency:{}")


def test_every_gate_of_every_unbuilt_cell_listed():
    ids = {r.id for r in unmet.rows()}
    for name in spec_cells():
        if name in CELLS:
            continue
        missing = [f.format(name) for f in PER_CELL if f.format(name) not in ids]
        assert not missing, f"{name} is not built but these are not listed: {missing}"


def test_no_cell_both_built_and_listed():
    both = sorted(set(cell_rows(unmet.rows())) & set(CELLS))
    assert not both, f"cells both built (uvkeep.cells.CELLS) and listed unmet: {both}"


def test_built_cell_check_catches_a_listed_built_cell(tmp_path):
    # The check above, on a copy listing INV_2 (built) as a cell: it must see it.
    built = next(iter(CELLS))
    m = tmp_path / "unmet.yaml"
    m.write_text(yaml.safe_dump({"rows": [dict(
        id=f"cell:{built}", phase="phase1", kind="cell", what=f"{built}", section=
        "uvkeep library specification, section 3.1", reason="test")], "misses": []}))
    assert set(cell_rows(unmet.rows(m))) & set(CELLS) == {built}


# Every fault of section 4.8 is either listed unmet or caught by a named test (both for the
# W-or-L bullet: both are planted). Keys are the opening words of each bullet.
FAULTS = {
    "a spacing cut below its rule": {"tests": ["test_drc_spacing_cut[magic]", "test_drc_spacing_cut[klayout]",
                                               "test_drc_spacing_at_rule[magic]",
                                               "test_drc_spacing_at_rule[klayout]",
                                               "test_c2_drc_spacing_cut[magic]",
                                               "test_c2_drc_spacing_cut[klayout]"]},
    "the only contact of a node removed": {"tests": ["test_lvs_contact_removed",
                                                     "test_c2_lvs_contact_removed"]},
    "the two inputs of an asymmetric cell swapped": {"unmet": "fault:c2p1-inputs-swapped"},
    "an inner node cut": {"unmet": "fault:dor8cf-inner-node-cut"},
    "MUTEX2_1: the filter's only contact removed": {"unmet": "fault:mutex-filter-contact-removed"},
    "a LEF pin moved off its shape": {"tests": ["test_lef_pin_moved", "test_c2_lef_pin_moved"]},
    "a Liberty delay halved": {"tests": ["test_liberty_delay_halved", "test_liberty_delay_halved_c2"]},
    "one device's W or L just past the LVS tolerance": {
        "tests": ["test_lvs_alone_catches[lvs_width_past_tolerance]",
                  "test_lvs_alone_catches[lvs_width_below_tolerance]",
                  "test_lvs_alone_catches[lvs_pfet_width_past_tolerance]",
                  "test_lvs_alone_catches[lvs_length_past_tolerance]",
                  "test_lvs_alone_catches[lvs_length_one_device]",
                  "test_lvs_width_inside_tolerance[lvs_width_inside_tolerance]",
                  "test_lvs_width_inside_tolerance[lvs_width_inside_tolerance_narrow]",
                  "test_c2_lvs_alone_catches[c2_lvs_pfet_width_past_tolerance]",
                  "test_c2_lvs_width_inside_tolerance"]},
    "two ports swapped in a CDL subcircuit line": {"tests": ["test_lvs_alone_catches[lvs_ports_swapped]",
                                                             "test_c2_lvs_alone_catches[c2_lvs_ports_swapped]"]},
}


def spec_faults():
    part = spec_part(spec_text(), "4.8 ", "4.9 ")
    bullets = [re.sub(r"\s+", " ", b).strip() for b in re.split(r"^- ", part, flags=re.M)[1:]]
    assert bullets, "no fault list in section 4.8"
    return bullets


def fault_test_names(path=FAULT_TESTS):
    """The test ids (parameter ids included) that pytest collects in the fault tests."""
    assert path.exists(), f"{path} is missing: the built faults have no tests"
    ids = collected_ids(path.parent, [path.name])
    assert ids, f"pytest collects no test from {path}"
    return {i.split("::", 1)[1] for i in ids}


def stand_in_tests(names):
    """A test file holding exactly the tests `names` (parametrised where they carry ids)."""
    by = {}
    for t in sorted(names):
        base, _, param = t.partition("[")
        by.setdefault(base, []).append(param[:-1] if param else None)
    out = ["import pytest\n"]
    for base, params in by.items():
        ps = [p for p in params if p]
        out.append(f"@pytest.mark.parametrize('p', {ps!r})\ndef {base}(p):\n    pass\n" if ps
                   else f"def {base}():\n    pass\n")
    return "\n".join(out)


def fault_problems(rows, names):
    """What of section 4.8 is neither listed (as a fault row) nor caught by a named test."""
    rows = {r.id: r for r in rows}
    out = []
    for key, entry in FAULTS.items():
        if not (entry.get("tests") or entry.get("unmet")):
            out.append(f"{key}: neither listed nor tested")
        if "unmet" in entry:
            r = rows.get(entry["unmet"])
            if r is None or r.kind != "fault":
                out.append(f"{key}: {entry['unmet']} is not listed as a fault")
        for t in entry.get("tests", []):
            if t not in names:
                out.append(f"{key}: tests/test_faults.py::{t} does not exist")
    return out


def test_fault_table_matches_spec():
    bullets = spec_faults()
    assert len(bullets) == len(FAULTS)
    for b in bullets:
        keys = [k for k in FAULTS if b.startswith(k)]
        assert len(keys) == 1, f"fault {b!r} of section 4.8 matches {len(keys)} rows of the table"


def test_every_fault_listed_or_tested():
    assert fault_problems(unmet.rows(), fault_test_names()) == []


ALL_FAULT_TESTS = {t for e in FAULTS.values() for t in e.get("tests", [])}


def test_fault_check_sees_one_missing_test(tmp_path):
    # The check on a stand-in test file: complete, then with one named test absent.
    f = tmp_path / "test_faults.py"
    f.write_text(stand_in_tests(ALL_FAULT_TESTS))
    assert fault_problems(unmet.rows(), fault_test_names(f)) == []
    gone = "test_lvs_alone_catches[lvs_ports_swapped]"
    f.write_text(stand_in_tests(ALL_FAULT_TESTS - {gone}))
    probs = fault_problems(unmet.rows(), fault_test_names(f))
    assert len(probs) == 1 and gone in probs[0], probs


def test_fault_check_sees_one_unlisted_fault():
    rs = [r for r in unmet.rows() if r.id != "fault:mutex-filter-contact-removed"]
    probs = fault_problems(rs, ALL_FAULT_TESTS)
    assert len(probs) == 1 and "fault:mutex-filter-contact-removed" in probs[0]


def test_fault_check_fails_without_the_test_file(tmp_path):
    with pytest.raises(AssertionError):
        fault_test_names(tmp_path / "test_faults.py")


def test_fast_corner_listed():
    corners = [c for c, v in values()["corners"].items() if v["phase"] == 2]
    assert corners == ["ff_n40C_1v95"]
    text = unmet.render()
    for c in corners:
        rs = [r for r in unmet.rows() if c in r.id]
        assert rs and all(r.phase == "release2" for r in rs), f"fast corner {c} not listed in Release 2"
        assert c in text


# --- rows of the grown specification (sections 1.3, 1.5, 5.2, 5.7 and 10) ---
# Each stays listed while what it names is not built. The key is the row id, the value the
# section and the specification's own words the row stands for (whitespace folded), so that
# a change of the text shows here. Where the committed views or the benches tell whether it
# is built, built() says so, and a built one must leave the list; the others stay listed until
# what they name is built, and this table changes with them.
GROWN = {
    "view:lef-macro-classes": ("1.3", "LEF macro classes by kind (CORE, CORE WELLTAP, CORE SPACER, "
                                      "CORE TIEHIGH, CORE TIELOW, CORE ANTENNACELL)"),
    "view:lef-rail-shape-abutment": ("1.3", "rails with SHAPE ABUTMENT"),
    "view:lef-antenna-areas": ("1.3", "antenna gate and diffusion areas on signal pins measured from "
                                      "the layout"),
    "view:liberty-dont-use": ("1.3", "Liberty cells that must not be used by synthesis marked so"),
    "view:verilog-use-power-pins": ("1.3", "Verilog power pins only under `USE_POWER_PINS`, as the kit does"),
    "view:datasheet-kit-same-bench": ("1.5", "the kit's nearest cell on the same bench: the kit cell's layout "
                                             "extracted and characterised by the project's own characteriser at "
                                             "the same corner and point, with the kit's Liberty figure beside it, "
                                             "each labelled by its source"),
    "figure:leakage-bench": ("5.2", "Leakage is read at a DC operating point with no element added between a "
                                    "node and ground beyond the devices and their parasitics, and with "
                                    "ngspice's gmin no larger than the values table allows"),
    "check:liberty-tables-gate": ("5.2", "(cell_rise, cell_fall, rise_transition, fall_transition, rise_power, "
                                         "fall_power, pin capacitance, leakage, max_capacitance, max_transition) "
                                         "is compared in a test with an independent simulation"),
    "figure:mutex-metastable-offsets:MUTEX2_1": ("5.7", "the offsets of section 10 on each side of the "
                                                        "metastable separation"),
    "row:block-sdc-precharge-clock": ("10", "precharge_clock"),
}


def spec_section(num):
    """The text of section `num` ("1.3") up to the next numbered section, whitespace folded."""
    text = spec_text()
    m = re.search(rf"^{re.escape(num)} (.*?)(?=^\d+\.\d+ |^## )", text, re.M | re.S)
    assert m, f"section {num} not found in the specification"
    return re.sub(r"\s+", " ", m.group(1))


def lef_blocks(text, kind, name_re=r"\S+"):
    """{name: block text} of the MACRO or PIN blocks of a LEF text."""
    return {m.group(1): m.group(2) for m in re.finditer(
        rf"^\s*{kind} ({name_re})\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S)}


LEF_CLASSES = {"CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW", "CORE ANTENNACELL"}


def lef_conventions(text):
    """Which section-1.3 conventions a LEF text follows: every class of its list on some macro,
    SHAPE ABUTMENT on every supply pin, an antenna area on every signal pin."""
    macros = lef_blocks(text, "MACRO")
    assert macros, "no MACRO in the LEF"
    classes = {" ".join(m.group(1).split()) for b in macros.values()
               for m in re.finditer(r"^\s*CLASS ([^;]+);", b, re.M)}
    pins = [b for mb in macros.values() for b in lef_blocks(mb, "PIN").values()]
    supply = [b for b in pins if re.search(r"USE (POWER|GROUND) ;", b)]
    signal = [b for b in pins if re.search(r"USE SIGNAL ;", b)]
    assert supply and signal, "no supply or no signal pin in the LEF"
    return {"view:lef-macro-classes": LEF_CLASSES <= classes,
            "view:lef-rail-shape-abutment": all(re.search(r"SHAPE ABUTMENT ;", b) for b in supply),
            "view:lef-antenna-areas": all(re.search(r"ANTENNA(GATE|DIFF)AREA ", b) for b in signal)}


def verilog_power_pins_guarded(text):
    """True when no module header names VPWR or VGND outside `ifdef USE_POWER_PINS."""
    heads = re.findall(r"^module\s+\w+\s*\((.*?)\);", text, re.M | re.S)
    assert heads, "no module in the Verilog"
    bare = [re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", h, flags=re.S) for h in heads]
    return not any(re.search(r"\b(VPWR|VGND)\b", h) for h in bare)


def liberty_marks_dont_use(texts):
    assert texts, "no Liberty file"
    return all(re.search(r"^\s*dont_use\s*:\s*true\s*;", t, re.M) for t in texts)


def leakage_bench_problems(deck, gmin_max):
    """What keeps a leakage deck from section 5.2: an element the bench adds (a resistor,
    capacitor, inductor or conductance; sources and the cell are not added elements) or a
    gmin that is not set at most gmin_max. Elements are read outside the .control block."""
    netlist = re.sub(r"^\.control\b.*?^\.endc\b", "", deck, flags=re.M | re.S | re.I)
    out = [f"added element: {l.strip()}" for l in netlist.splitlines()
           if l.strip() and l.strip()[0].lower() in "rclg"]
    gmins = [float(g) for g in re.findall(r"\bgmin\s*=\s*([-+0-9.eE]+)", deck, re.I)]
    if not gmins:
        out.append("gmin is not set (ngspice's default is 1e-12)")
    out += [f"gmin {g:g} is larger than {gmin_max:g}" for g in gmins if g > gmin_max]
    return out


def leakage_decks():
    """The leakage decks of the characteriser and the independent bench, for INV_2 at tt."""
    from uvkeep.cells import cell as manifest_cell
    from uvkeep.char import arcs, independent
    from uvkeep.views import liberty
    c, corner = manifest_cell("INV_2"), "tt_025C_1v80"
    path = liberty.lib_path(corner)
    p = independent.plan(liberty.read(path), corner, str(path))
    return {"characteriser": arcs.leakage_deck(c, corner, Path("inv_2.spice"))[0],
            "independent": independent.leakage_deck(p, "INV_2", Path("inv_2.spice"), list(c.pins))}


# The table types section 5.2 names.
LIBERTY_TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                       "fall_power", "pin capacitance", "leakage", "max_capacitance", "max_transition")


def liberty_gate_catches():
    """{table type of section 5.2: whether the check-liberty gate fails the committed typical
    Liberty file when the figures it is compared with are those of the file itself, but for
    that type doubled}: the bench's figures (bench_figures.figures_of) for the tables, pin
    capacitance and leakage; for max_capacitance and max_transition, which the gate judges
    by their definitions, the file (and the regenerated file beside it) carrying them
    doubled. The control, nothing doubled, passes."""
    import tempfile
    from bench_figures import changed, figures_of
    from uvkeep.views import liberty
    corner = "tt_025C_1v80"
    path = liberty.lib_path(corner)
    base = figures_of(path, corner)
    control = liberty.check(path, corner, regenerated=path, independent=base)
    assert control.ok, control.summary()

    def tables(kind):
        def fn(cell):
            for a in cell["arcs"].values():
                for figs in a["points"].values():
                    if kind in figs:
                        figs[kind] *= 2
        return fn

    def caps(cell):
        for c in cell["capacitance"].values():
            c["rise"], c["fall"] = 2 * c["rise"], 2 * c["fall"]

    def leakage(cell):
        for r in cell["leakage"]:
            r["value"], r["at_gmin_max"] = 2 * r["value"], 2 * r["at_gmin_max"]

    edits = {k: tables(k) for k in LIBERTY_TABLE_TYPES[:6]}
    edits.update({"pin capacitance": caps, "leakage": leakage})
    words = {k: k for k in LIBERTY_TABLE_TYPES}
    words.update({"pin capacitance": "capacitance", "leakage": "leakage_power"})
    out = {}
    for kind, fn in edits.items():
        r = liberty.check(path, corner, regenerated=path, independent=changed(base, "INV_2", fn))
        out[kind] = r.exit_code == 1 and all(words[kind] in f for f in r.failures)
    with tempfile.TemporaryDirectory() as d:
        text = path.read_text()
        for kind in ("max_capacitance", "max_transition"):
            bad = re.sub(rf"\b({kind} : )([-0-9.eE+]+);", lambda m: f"{m.group(1)}{2 * float(m.group(2))!r};", text)
            assert bad != text
            p = Path(d) / f"{kind}.lib"
            p.write_text(bad)
            r = liberty.check(p, corner, regenerated=p, independent=base)
            out[kind] = r.exit_code == 1 and all(kind in f for f in r.failures)
    return out


KIT_BENCH_LABELS = ("kit cell, uvkeep bench: extracted and characterised here", "kit's Liberty file")


def datasheets_set_kit_on_same_bench(texts):
    """Whether every datasheet of a cell with a kit counterpart ({cell: Markdown}) has a
    table whose columns are labelled with both sources (the kit cell on uvkeep's bench and
    the kit's Liberty file) and whose every row holds a figure in the same-bench column."""
    assert texts, "no datasheet"
    for name, md in texts.items():
        if not CELLS[name].kit_equivalent:
            continue
        ok = False
        lines = md.splitlines()
        for k, line in enumerate(lines):
            cols = [c.strip() for c in line.strip().strip("|").split("|")]
            if line.startswith("|") and all(l in cols for l in KIT_BENCH_LABELS):
                at = cols.index(KIT_BENCH_LABELS[0])
                rows = []
                for r in lines[k + 2:]:
                    if not r.startswith("|"):
                        break
                    rows.append([c.strip() for c in r.strip().strip("|").split("|")])
                ok = bool(rows) and all(re.fullmatch(r"-?\d+(\.\d+)?(e-?\d+)?", r[at]) for r in rows)
                if not ok:
                    break
        if not ok:
            return False
    return True


def built(row_id):
    """Whether what a row of GROWN names is built, where the committed views or the benches
    tell; None where they do not."""
    from uvkeep.block import sdc
    from uvkeep.template import LIBRARY_DIR
    if row_id.startswith("view:lef-"):
        return lef_conventions((LIBRARY_DIR / "lef" / "uvkeep.lef").read_text())[row_id]
    if row_id == "view:liberty-dont-use":
        return liberty_marks_dont_use([p.read_text() for p in sorted((LIBRARY_DIR / "lib").glob("*.lib"))])
    if row_id == "view:verilog-use-power-pins":
        return verilog_power_pins_guarded((LIBRARY_DIR / "verilog" / "uvkeep.v").read_text())
    if row_id == "view:datasheet-kit-same-bench":
        return datasheets_set_kit_on_same_bench(
            {n: (LIBRARY_DIR / "datasheets" / f"{n}.md").read_text() for n in CELLS})
    if row_id == "figure:leakage-bench":
        gmin = values()["liberty"]["leakage_gmin_max"]
        return not any(leakage_bench_problems(d, gmin) for d in leakage_decks().values())
    if row_id == "check:liberty-tables-gate":
        # Built when the gate fails a doubled figure of every type section 5.2 names.
        return all(liberty_gate_catches().values())
    if row_id == "figure:mutex-metastable-offsets:MUTEX2_1":
        return "MUTEX2_1" in CELLS
    if row_id == "row:block-sdc-precharge-clock":
        pc = values()["block_sdc"]["precharge_clock"]
        return bool(re.search(rf"create_clock -name {pc['name']} ", sdc.text()))
    return None


def test_grown_spec_words_present():
    # Guards the table: the words each row stands for are the specification's today.
    for row_id, (num, words) in GROWN.items():
        if num == "10":
            continue
        assert re.sub(r"\s+", " ", words) in spec_section(num), f"{row_id}: section {num} no longer says {words!r}"
    pc = values()["block_sdc"]["precharge_clock"]
    assert set(pc) == {"name", "port", "period_ns"}


@pytest.mark.parametrize("row_id", list(GROWN))
def test_grown_spec_row_listed_while_not_built(row_id):
    rows = {r.id: r for r in unmet.rows()}
    num = GROWN[row_id][0]
    b = built(row_id)
    if b:
        assert row_id not in rows, f"{row_id} is built: remove its row from the list of unmet figures"
        return
    assert row_id in rows, f"section {num} asks for what {row_id} names, it is not built, and it is not listed"
    assert num in rows[row_id].sections, f"{row_id} does not cite section {num}"


def test_same_bench_probe_tells_a_sheet_with_the_kit_on_the_bench():
    head = "| figure | INV_2, its Liberty file | " + " | ".join(KIT_BENCH_LABELS) + " |\n|---|---|---|---|\n"
    good = head + "| leakage, nW | 0.59 | 0.011 | 0.0042 |\n| A->Y delay rise, ps | 46.1 | 72.6 | 61.4 |\n"
    other = {"TAP_1": "", "FILL_1": ""}
    assert datasheets_set_kit_on_same_bench({"INV_2": good, **{n: good for n in other}})
    # the kit's Liberty column alone, as the sheets had it before
    old = "| figure | tt_025C_1v80 uvkeep | tt_025C_1v80 kit |\n|---|---|---|\n| leakage, nW | 0.59 | 0.0042 |\n"
    assert not datasheets_set_kit_on_same_bench({"INV_2": old, **{n: good for n in other}})
    # one cell of three without it, in either place
    assert not datasheets_set_kit_on_same_bench({"INV_2": good, "TAP_1": old, "FILL_1": good})
    assert not datasheets_set_kit_on_same_bench({"INV_2": good, "TAP_1": good, "FILL_1": old})
    # a same-bench column with an empty figure
    assert not datasheets_set_kit_on_same_bench({n: good.replace("| 72.6 |", "|  |") for n in CELLS})


def test_characteriser_leakage_deck_meets_section_5_2():
    """The characteriser's leakage bench adds no element and sets gmin at the values
    table's limit (tests/test_leakage.py holds its figure to the devices' floor)."""
    gmin = values()["liberty"]["leakage_gmin_max"]
    assert leakage_bench_problems(leakage_decks()["characteriser"], gmin) == []


def test_independent_leakage_deck_follows_section_5_2():
    """The independent bench's leakage deck adds nothing between a node and ground and sets
    gmin at most the values table's; the detector sees a resistor or a larger gmin put in."""
    gmin = values()["liberty"]["leakage_gmin_max"]
    deck = leakage_decks()["independent"]
    assert leakage_bench_problems(deck, gmin) == []
    bad = deck.replace(".control", "rkeep y_s0 0 1e12\n.control", 1)
    assert leakage_bench_problems(bad, gmin) == ["added element: rkeep y_s0 0 1e12"]
    bad = deck.replace(f".option gmin={gmin:g}", ".option gmin=1e-12", 1)
    assert leakage_bench_problems(bad, gmin) == [f"gmin 1e-12 is larger than {gmin:g}"]


def test_liberty_gate_detector_sees_a_gate_that_skips_a_type(monkeypatch):
    """Today's gate fails a doubled figure of every type; a gate that compares the time
    tables alone (its table list cut to them) is seen to miss rise_power and fall_power."""
    from uvkeep.char import independent
    assert liberty_gate_catches() == {k: True for k in LIBERTY_TABLE_TYPES}
    monkeypatch.setattr(independent, "TABLE_KINDS", independent.TIME_KINDS)
    caught = liberty_gate_catches()
    assert {k for k, v in caught.items() if not v} == {"rise_power", "fall_power"}, caught


def test_rows_quote_the_values_table():
    v = values()
    rows = {r.id: r for r in unmet.rows()}

    def num(x):
        return f"{x:.10f}".rstrip("0").rstrip(".")

    offsets = v["mutex"]["metastable_offsets_ps"]
    what = rows["figure:mutex-metastable-offsets:MUTEX2_1"].what
    assert ", ".join(num(x) for x in offsets[:-1]) + f" and {num(offsets[-1])} ps" in what
    level = f"{v['mutex']['grants_both_high_level_fraction_of_vdd']:g} VDD"
    for r in ("figure:mutex-metastable-offsets:MUTEX2_1", "figure:mutex-exclusion:MUTEX2_1"):
        assert f"never above {level}" in rows[r].what, r
    pc = v["block_sdc"]["precharge_clock"]
    assert (f"{pc['name']} on port {pc['port']} with a period of {pc['period_ns']} ns"
            in rows["row:block-sdc-precharge-clock"].what)
    for name, cls in (("TIEHI_1", "CORE TIEHIGH"), ("TIELO_1", "CORE TIELOW"), ("ANTENNA_1", "CORE ANTENNACELL")):
        if name not in CELLS:
            assert f"CLASS {cls}" in rows[f"view:lef:{name}"].what, name


# The detectors above on made-up views, each convention met and just not met.
LEF_MET = """MACRO A_1
  CLASS {cls} ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126 ;
    PORT
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
    END
  END VGND
END A_1
"""


def made_up_lef(edits):
    text = "".join(LEF_MET.replace("A_1", f"A_{k}").format(cls=c) for k, c in enumerate(sorted(LEF_CLASSES)))
    for old, new in edits.items():
        text = text.replace(old, new, 1)
    return text


@pytest.mark.parametrize("edit,unmet_id", [
    ({}, None),
    ({"CLASS CORE TIELOW ;": "CLASS CORE ;"}, "view:lef-macro-classes"),
    ({"    SHAPE ABUTMENT ;\n": ""}, "view:lef-rail-shape-abutment"),
    ({"    ANTENNAGATEAREA 0.126 ;\n": ""}, "view:lef-antenna-areas"),
])
def test_lef_convention_detector(edit, unmet_id):
    got = lef_conventions(made_up_lef(edit))
    assert got == {k: k != unmet_id for k in got}


def test_verilog_power_pins_detector():
    kit_like = "module A_1 (Y, A\n`ifdef USE_POWER_PINS\n  , VPWR, VGND\n`endif\n);\nendmodule\n"
    assert verilog_power_pins_guarded(kit_like)
    assert not verilog_power_pins_guarded(kit_like + "module B_1 (Y, A, VPWR, VGND);\nendmodule\n")
    assert not verilog_power_pins_guarded("module A_1 (Y, A, VGND);\nendmodule\n")


def test_dont_use_detector():
    assert liberty_marks_dont_use(['cell (TAP_1) {\n    dont_use : true ;\n'] * 2)
    assert not liberty_marks_dont_use(['cell (TAP_1) {\n    dont_use : true ;\n', 'cell (TAP_1) {\n'])
    assert not liberty_marks_dont_use(['cell (TAP_1) {\n    dont_use : false ;\n'])


@pytest.mark.parametrize("extra,ok", [
    (".option gmin=1e-15", True), (".option gmin=1.1e-15", False), ("", False),
    (".option gmin=1e-15\nrkeep_y n_y 0 1e12", False), (".option gmin=1e-15\ncload n_y 0 1f", False),
    (".option gmin=1e-16", True)])
def test_leakage_bench_detector(extra, ok):
    deck = ("* bench\nvpwr vpwr 0 1.8\nxdut n_a n_y vpwr 0 INV_2\n" + extra
            + "\n.control\nop\nlet leak = -i(vpwr)\n.endc\n")
    assert (leakage_bench_problems(deck, 1.0e-15) == []) == ok


def test_rows_cite_existing_sections():
    text = spec_text()
    known = set(re.findall(r"^## (\d+)\.", text, re.M)) | set(re.findall(r"^(\d+\.\d+) ", text, re.M))
    assert {"3.1", "4.8", "10"} <= known
    for r in unmet.rows():
        assert r.sections, r.id
        bad = [s for s in r.sections if s not in known]
        assert not bad, f"{r.id} cites sections {bad} that the specification does not have"


def test_render_groups_and_counts():
    rs = unmet.rows()
    lines = unmet.render().splitlines()
    heads = [i for i, l in enumerate(lines) if l and not l.startswith(" ") and l.split(":")[0] in
             ("Phase 1 (section 3.1)", "Release 2 (section 3.2)", "Later (section 3.3)",
              "Misses")]
    assert len(heads) == 4
    bounds = dict(zip(("phase1", "release2", "later", "misses"), zip(heads, heads[1:] + [len(lines)])))
    for r in rs:
        lo, hi = bounds["misses" if r.miss else r.phase]
        assert any(l.startswith(f"  {r.id}  ") for l in lines[lo:hi]), f"{r.id} not under its group"
    for g, (lo, hi) in bounds.items():
        n = sum(1 for r in rs if ("misses" if r.miss else r.phase) == g)
        assert lines[lo].endswith(f": {n}")
    assert lines[-1] == unmet.count_line(rs)
    assert lines[-1].startswith(f"{len(rs)} unmet rows: ")
    assert len(rs) > 0


# --- the manifest loader on garbled copies: each must raise, never print an empty list ---

LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)
DUMPER = getattr(yaml, "CSafeDumper", yaml.SafeDumper)

def write(tmp_path, data=None, text=None):
    p = tmp_path / "unmet.yaml"
    p.write_text(text if text is not None else yaml.dump(data, Dumper=DUMPER, sort_keys=False))
    return p


def real():
    return yaml.load(unmet.MANIFEST.read_text(), Loader=LOADER)


ROW = dict(id="check:example", phase="phase1", kind="check", what="an example",
           section="uvkeep library specification, section 4.3", reason="a test row")
MISS = dict(id="miss:example", phase="phase1", kind="figure", what="an example",
            section="uvkeep library specification, section 7.2", reason="a test row",
            test="tests/test_x.py::test_y", fails_with="some words")


def test_real_manifest_loads():
    rs = unmet.rows()
    assert len(rs) == len(real()["rows"]) + len(real()["misses"])


@pytest.mark.parametrize("field", unmet.FIELDS)
def test_row_missing_a_field_raises(tmp_path, field):
    d = real()
    del d["rows"][3][field]
    p = write(tmp_path, d)
    with pytest.raises(unmet.ManifestError, match=field):
        unmet.rows(p)
    with pytest.raises(unmet.ManifestError):
        unmet.render(p)


@pytest.mark.parametrize("field", ["test", "fails_with"])
def test_miss_missing_a_miss_field_raises(tmp_path, field):
    m = dict(MISS)
    del m[field]
    with pytest.raises(unmet.ManifestError, match=field):
        unmet.rows(write(tmp_path, {"rows": [], "misses": [m]}))
    with pytest.raises(unmet.ManifestError, match=field):
        unmet.rows(write(tmp_path, {"rows": [], "misses": [dict(MISS, **{field: " "})]}))


@pytest.mark.parametrize("test", ["tests/test_x.py", "test_x.py::test_y", "tests/test_x::test_y",
                                  "tests/test_x.py::test y", "tests/test_x.py::test_y[]",
                                  "tests/test_x.py::"])
def test_miss_with_a_malformed_test_id_raises(tmp_path, test):
    with pytest.raises(unmet.ManifestError, match="not a pytest id"):
        unmet.rows(write(tmp_path, {"rows": [], "misses": [dict(MISS, test=test)]}))


@pytest.mark.parametrize("field", ["id", "what"])
def test_row_with_an_empty_field_raises(tmp_path, field):
    d = real()
    d["rows"][0][field] = ""
    with pytest.raises(unmet.ManifestError):
        unmet.rows(write(tmp_path, d))


def test_row_with_an_unknown_field_raises(tmp_path):
    d = real()
    d["rows"][0]["resaon"] = "typo"
    with pytest.raises(unmet.ManifestError, match="unknown field"):
        unmet.rows(write(tmp_path, d))


@pytest.mark.parametrize("where", ["rows", "misses"])
def test_duplicate_id_raises(tmp_path, where):
    d = real()
    if where == "rows":
        d["rows"].append(dict(d["rows"][-1]))
    else:
        d["misses"] = [dict(MISS), dict(MISS)]
    with pytest.raises(unmet.ManifestError, match="duplicate"):
        unmet.rows(write(tmp_path, d))


@pytest.mark.parametrize("field,value", [("phase", "phase3"), ("phase", "Phase1"), ("phase", "release3"),
                                         ("kind", "gate"), ("kind", "cells"),
                                         ("section", "section 4.3"), ("section", "uvkeep library specification")])
def test_unknown_value_raises(tmp_path, field, value):
    d = real()
    d["rows"][0][field] = value
    with pytest.raises(unmet.ManifestError):
        unmet.rows(write(tmp_path, d))


def test_id_not_starting_with_its_kind_raises(tmp_path):
    with pytest.raises(unmet.ManifestError, match="start with"):
        unmet.rows(write(tmp_path, {"rows": [dict(ROW, kind="figure")], "misses": []}))
    with pytest.raises(unmet.ManifestError, match="start with"):
        unmet.rows(write(tmp_path, {"rows": [], "misses": [dict(MISS, id="figure:example")]}))


@pytest.mark.parametrize("text", [
    "rows: [\n  - id: x\n",                              # unclosed flow sequence
    "rows:\n  - id: a\n   phase: phase1\n misses: []\n",  # bad indentation
    "",                                                  # empty file
    "just a string\n",
    "rows: []\n",                                        # no misses group
    "misses: []\n",                                      # no rows group
    "rows: []\nmisses: []\nextra: []\n",                 # unknown group
    "rows:\nmisses: []\n",                               # rows is null, not a list
    "rows: [a string]\nmisses: []\n",                    # a row that is not a mapping
])
def test_unreadable_manifest_raises(tmp_path, text):
    p = write(tmp_path, text=text)
    with pytest.raises(unmet.ManifestError):
        unmet.rows(p)
    with pytest.raises(unmet.ManifestError):
        unmet.render(p)


def test_missing_manifest_raises(tmp_path):
    with pytest.raises(unmet.ManifestError):
        unmet.render(tmp_path / "absent.yaml")


def test_garbled_manifest_fails_the_command(tmp_path, monkeypatch, capsys):
    d = real()
    del d["rows"][0]["reason"]
    monkeypatch.setattr(unmet, "MANIFEST", write(tmp_path, d))
    assert cli.main(["unmet"]) != 0
    assert "none" not in capsys.readouterr().out


def test_empty_manifest_renders_none_only_then(tmp_path):
    empty = write(tmp_path, {"rows": [], "misses": []})
    assert unmet.rows(empty) == []
    assert unmet.render(empty) == "Unmet figures: none (the manifest holds no rows)."
    one = write(tmp_path, {"rows": [ROW], "misses": []})
    text = unmet.render(one)
    assert "none (the manifest" not in text and "check:example" in text
    assert text.splitlines()[-1].startswith("1 unmet row: 1 Phase 1, 0 Release 2, 0 Later, 0 misses")
    miss_only = write(tmp_path, {"rows": [], "misses": [MISS]})
    text = unmet.render(miss_only)
    assert "none (the manifest" not in text and "miss:example" in text and "tests/test_x.py::test_y" in text
    assert [r.miss for r in unmet.rows(miss_only)] == [True]


@pytest.mark.parametrize("phase", list(unmet.PHASES))
def test_one_row_counts_in_its_own_phase(tmp_path, phase):
    text = unmet.render(write(tmp_path, {"rows": [dict(ROW, phase=phase)], "misses": []}))
    counts = dict((p, 1 if p == phase else 0) for p in unmet.PHASES)
    want = (f"1 unmet row: {counts['phase1']} Phase 1, {counts['release2']} Release 2, "
            f"{counts['later']} Later, 0 misses")
    assert text.splitlines()[-1].startswith(want)


def test_command_prints_the_list(capsys):
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert out.strip() == unmet.render().strip()


# --- listed misses (section 7.2): each names an existing case and the words it fails with ---

def defined_tests(path):
    """Names of the tests a file defines ('test_a', 'TestB::test_c'), from its syntax tree."""
    tree = ast.parse(path.read_text())
    out = set()
    for n in tree.body:
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out.add(n.name)
        elif isinstance(n, ast.ClassDef):
            out |= {f"{n.name}::{m.name}" for m in n.body
                    if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return out


def collected_ids(root, files):
    """The pytest ids that `pytest --collect-only` finds in files (paths relative to root)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *files], cwd=root, capture_output=True, text=True, timeout=600,
                       env=dict(os.environ, UVKEEP_SPEC_DIR=str(spec_dir())))
    return {l.strip() for l in r.stdout.splitlines() if "::" in l and not l.startswith(" ")}


def miss_test_problems(misses, root=REPO_DIR):
    """What is wrong with the cases the misses name: a file or test that does not exist (read
    with ast), or an id that pytest does not collect (a parameter id that is not one of the
    test's cases, or a parametrised test named without one)."""
    out, to_collect = [], []
    for m in misses:
        t = unmet.TEST_ID.match(m.test)
        if not t:
            out.append(f"{m.id}: {m.test!r} is not a pytest id")
            continue
        f = Path(root) / t["file"]
        if not f.is_file():
            out.append(f"{m.id}: {t['file']} does not exist")
        elif t["name"] not in defined_tests(f):
            out.append(f"{m.id}: {t['file']} defines no test {t['name']}")
        else:
            to_collect.append(m)
    if to_collect:
        ids = collected_ids(root, sorted({m.test.split("::")[0] for m in to_collect}))
        for m in to_collect:
            if m.test not in ids:
                cases = sorted(i for i in ids if i.startswith(m.test.split("[")[0] + "["))
                out.append(f"{m.id}: pytest collects no case {m.test}"
                           + (f" (its cases: {', '.join(cases[:5])})" if cases else ""))
    return out


def test_every_miss_names_an_existing_test():
    assert miss_test_problems(unmet.misses()) == []


MADE_UP_TESTS = '''import pytest

def test_plain():
    assert 1 == 2, "delay off by 7 ps"

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_param(corner):
    assert corner == "ff", f"{corner}: delay off"

class TestGroup:
    def test_method(self):
        assert False, "delay off"
'''


@pytest.fixture(scope="module")
def made_up_tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("misses")
    (root / "pytest.ini").write_text("[pytest]\n")
    (root / "tests").mkdir()
    (root / "tests" / "test_made_up.py").write_text(MADE_UP_TESTS)
    return root


@pytest.mark.parametrize("test", ["tests/test_made_up.py::test_plain",
                                  "tests/test_made_up.py::test_param[ss]",
                                  "tests/test_made_up.py::TestGroup::test_method"])
def test_existing_miss_has_no_problem(made_up_tree, test):
    assert miss_test_problems([unmet.Row(**dict(MISS, test=test))], made_up_tree) == []


@pytest.mark.parametrize("test,words", [
    ("tests/test_gone.py::test_plain", "test_gone.py does not exist"),
    ("tests/test_made_up.py::test_plane", "defines no test test_plane"),
    ("tests/test_made_up.py::TestGroup::test_plain", "defines no test TestGroup::test_plain"),
    ("tests/test_made_up.py::test_param[ff]", "collects no case tests/test_made_up.py::test_param[ff]"),
    ("tests/test_made_up.py::test_param", "its cases: tests/test_made_up.py::test_param[ss]"),
])
def test_miss_naming_no_test_is_a_problem(made_up_tree, test, words):
    # One listed case that does not exist among two that do: only it is named.
    good = [unmet.Row(**dict(MISS, id=f"miss:good{k}", test=t)) for k, t in enumerate(
        ["tests/test_made_up.py::test_plain", "tests/test_made_up.py::test_param[tt]"])]
    bad = unmet.Row(**dict(MISS, id="miss:bad", test=test))
    probs = miss_test_problems(good + [bad], made_up_tree)
    assert len(probs) == 1 and probs[0].startswith("miss:bad: ") and words in probs[0], probs


def test_miss_check_fails_on_a_test_file_that_does_not_parse(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_made_up.py").write_text(MADE_UP_TESTS[: len(MADE_UP_TESTS) // 2])
    with pytest.raises(SyntaxError):
        miss_test_problems([unmet.Row(**dict(MISS, test="tests/test_made_up.py::test_plain"))], tmp_path)


# The verdict on one run of a listed case (uvkeep.unmet.judge_miss), on made-up rows and
# the exceptions real failures raise.
LISTED = unmet.Row(**dict(MISS, id="miss:delay", reason="the delay is 7 ps off",
                          test="tests/test_x.py::test_delay", fails_with="delay off"))


def raised(fn):
    try:
        fn()
    except BaseException as e:      # noqa: B036 -- the exception is the verdict's input
        return e
    raise AssertionError("nothing raised")


def fail_assert(msg):
    def f():
        assert 1 == 2, msg
    return f


def test_miss_failing_with_its_words_is_a_miss():
    verdict, why = unmet.judge_miss(LISTED, raised(fail_assert("INV_2 tt: delay off by 7 ps")))
    assert verdict == "miss" and why == "listed miss miss:delay: the delay is 7 ps off"


@pytest.mark.parametrize("msg", ["INV_2 tt: delay of by 7 ps",      # one letter short
                                 "INV_2 tt: Delay off by 7 ps",     # another case
                                 "INV_2 tt: area too large", ""])
def test_miss_failing_with_other_words_fails(msg):
    verdict, why = unmet.judge_miss(LISTED, raised(fail_assert(msg)))
    assert verdict == "failed" and "other words" in why and "'delay off'" in why


class NotAPlainAssertion(AssertionError):
    pass


def cannot_run():
    from uvkeep.signoff import CannotRun
    raise CannotRun("delay off: magic is missing")


def not_plain():
    raise NotAPlainAssertion("delay off")


@pytest.mark.parametrize("fn,name", [
    (lambda: 1 / 0, "ZeroDivisionError"),                                         # a crash
    (lambda: subprocess.run(["uvkeep-nokit-no-such-tool"]), "FileNotFoundError"),  # a missing tool
    (lambda: subprocess.run([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.01),
     "TimeoutExpired"),                                                          # a time-out
    (cannot_run, "CannotRun"),                      # cannot run, in the listed words
    (not_plain, "NotAPlainAssertion"),              # an AssertionError subclass is not plain
    (lambda: pytest.fail("delay off"), "Failed"),   # pytest's own failure, not an assertion
])
def test_miss_raising_anything_but_an_assertion_fails(fn, name):
    verdict, why = unmet.judge_miss(LISTED, raised(fn))
    assert verdict == "failed" and f"raised {name}" in why and "not a listed miss" in why


def test_miss_that_passes_fails():
    verdict, why = unmet.judge_miss(LISTED, None)
    assert verdict == "failed" and "passes but is listed as miss miss:delay" in why
    assert "remove it from the list" in why


# The hook itself (tests/conftest.py, verbatim) on a copy of the package whose manifest lists
# made-up misses, run by pytest in a subprocess with the options of `make test` (read from
# the Makefile): its summary lists misses, failures and errors, never a pass.
HOOK_TESTS = '''import subprocess
import pytest
from uvkeep.signoff import CannotRun

def test_right_words():
    assert 1 == 2, "INV_2 tt: delay off by 7 ps"

def test_other_words():
    assert 1 == 2, "INV_2 tt: area too large"

def test_crash():
    raise RuntimeError("delay off: ngspice crashed")

def test_cannot_run():
    raise CannotRun("delay off: magic is missing")

def test_missing_tool():
    subprocess.run(["uvkeep-nokit-no-such-tool"])

def test_time_out():
    import sys
    subprocess.run([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.01)

def test_passes():
    pass

@pytest.fixture
def broken():
    raise RuntimeError("set-up crashed")

def test_setup_error(broken):
    assert 1 == 2, "delay off"

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_param(corner):
    assert corner == "ff", f"{corner}: delay off"

def test_unlisted_fails():
    assert 1 == 2, "delay off"

def test_unlisted_passes():
    pass
'''
HOOK_LISTED = ["test_right_words", "test_other_words", "test_crash", "test_cannot_run",
               "test_missing_tool", "test_time_out", "test_passes", "test_setup_error",
               "test_param[tt]"]
HOOK_WANT = {  # pytest's word for each case in the short summary (a pass is not listed)
    "test_right_words": "MISS", "test_other_words": "FAILED", "test_crash": "FAILED",
    "test_cannot_run": "FAILED", "test_missing_tool": "FAILED", "test_time_out": "FAILED",
    "test_passes": "FAILED", "test_setup_error": "ERROR", "test_param[tt]": "MISS",
    "test_param[ss]": "FAILED", "test_unlisted_fails": "FAILED"}
SUMMARY_LINE = re.compile(r"^(PASSED|FAILED|ERROR|MISS|XFAIL|XPASS|SKIPPED) (?:at \w+ of )?(\S+)(?: - (.*))?$")


@pytest.fixture(scope="module")
def hook_tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("hook")
    shutil.copytree(REPO_DIR / "src", root / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copy(REPO_DIR / "pyproject.toml", root)
    (root / "tests").mkdir()
    shutil.copy(REPO_DIR / "tests" / "conftest.py", root / "tests")
    (root / "tests" / "test_made_up.py").write_text(HOOK_TESTS)
    misses = [dict(MISS, id=f"miss:{t.replace('[', '-').rstrip(']')}", reason=f"made-up reason of {t}",
                   test=f"tests/test_made_up.py::{t}", fails_with="delay off") for t in HOOK_LISTED]
    (root / "src" / "uvkeep" / "unmet.yaml").write_text(
        yaml.dump({"rows": [], "misses": misses}, Dumper=DUMPER, sort_keys=False))
    return root


def run_hook_tree(root, *args):
    env = dict(os.environ, PYTHONPATH=str(root / "src"), UVKEEP_SPEC_DIR=str(spec_dir()))
    r = subprocess.run([sys.executable, "-m", "pytest", *make_test_pytest_args(), "-p",
                        "no:cacheprovider", *args],
                       cwd=root, env=env, capture_output=True, text=True, timeout=600)
    summary = {}
    for line in r.stdout.splitlines():
        m = SUMMARY_LINE.match(line)
        if m:
            summary[m.group(2).split("::", 1)[1]] = (m.group(1), m.group(3) or "")
    return r, summary


def test_hook_reports_each_verdict(hook_tree):
    r, summary = run_hook_tree(hook_tree, "tests")
    assert {k: v[0] for k, v in summary.items()} == HOOK_WANT, r.stdout + r.stderr
    assert r.returncode == 1
    for t in ("test_right_words", "test_param[tt]"):      # id and reason in the summary
        mid = f"miss:{t.replace('[', '-').rstrip(']')}"
        assert summary[t][1] == f"listed miss {mid}: made-up reason of {t}"
    out = r.stdout
    assert "passes but is listed as miss miss:test_passes" in out and "remove it from the list" in out
    assert "is listed as miss miss:test_other_words failing with 'delay off', but its assertion says other words" in out
    for t, exc in (("test_crash", "RuntimeError"), ("test_cannot_run", "CannotRun"),
                   ("test_missing_tool", "FileNotFoundError"), ("test_time_out", "TimeoutExpired")):
        assert f"listed as miss miss:{t} (an assertion failing with 'delay off') but raised {exc}" in out
    last = out.strip().splitlines()[-1]
    assert "2 xfailed" in last and "skipped" not in last and "8 failed" in last and "1 error" in last
    assert "1 passed" in last            # test_unlisted_passes: counted, not listed


def test_hook_lets_a_run_of_misses_alone_pass(hook_tree):
    # Listed misses that fail as listed do not fail CI, and are not counted as skipped.
    r, summary = run_hook_tree(hook_tree, "tests/test_made_up.py::test_right_words",
                               "tests/test_made_up.py::test_param[tt]")
    assert {k: v[0] for k, v in summary.items()} == {"test_right_words": "MISS", "test_param[tt]": "MISS"}
    assert r.returncode == 0, r.stdout + r.stderr
    last = r.stdout.strip().splitlines()[-1]
    assert "2 xfailed" in last and "skipped" not in last and "passed" not in last


def ci_passed_line():
    """The pattern .ci/run requires of the pytest log: a summary line with a passed test."""
    text = (REPO_DIR / ".ci" / "run").read_text()
    m = re.search(r'grep -q -E "(\^=\+ [^"]*passed[^"]*)" "\$TEST_LOG"', text)
    assert m, ".ci/run no longer checks the log for a passed test"
    return re.compile(m.group(1))        # ERE's \b and Python's agree here


def test_make_test_summary_lists_a_miss_and_a_failure_not_a_pass(hook_tree):
    """`make test`'s options on a pass, a listed miss and a failure: the summary names the
    miss and the failure, the pass only in the count line, which .ci/run still finds."""
    assert "-rA" not in make_test_pytest_args()
    r, summary = run_hook_tree(hook_tree, "tests/test_made_up.py::test_unlisted_passes",
                               "tests/test_made_up.py::test_right_words",
                               "tests/test_made_up.py::test_unlisted_fails")
    assert summary == {"test_right_words": ("MISS", "listed miss miss:test_right_words: made-up "
                                            "reason of test_right_words"),
                       "test_unlisted_fails": ("FAILED", summary["test_unlisted_fails"][1])}, r.stdout
    assert "PASSED test" not in r.stdout and "delay off" in summary["test_unlisted_fails"][1]
    last = r.stdout.strip().splitlines()[-1]
    assert "1 failed" in last and "1 passed" in last and "1 xfailed" in last, last
    assert ci_passed_line().search(last), last
    assert r.returncode == 1


def test_ci_pattern_needs_a_passed_test(hook_tree):
    """The same pattern on a run of misses alone (no test passed) finds no passed line."""
    r, _ = run_hook_tree(hook_tree, "tests/test_made_up.py::test_right_words")
    assert r.returncode == 0
    assert not any(ci_passed_line().search(l) for l in r.stdout.splitlines()), r.stdout


# --- the C-element ratio figure (section 5.6): listed exactly while an arc lies outside the band ---

def c_element_ratio_problems(rows, misses, built_c_elements):
    """What keeps the unmet list from following the rise/fall report: a C-element with an arc
    outside the band at some corner (misses: report.c_element_misses) but no row
    figure:c-element-ratio:<cell>, or a built C-element with such a row and every arc inside."""
    ids = {r.id for r in rows}
    out = []
    for cell in built_c_elements:
        outside = [m for m in misses if m[1] == cell]
        row = f"figure:c-element-ratio:{cell}"
        if outside and row not in ids:
            out.append(f"{cell}: arcs outside the band ({', '.join(f'{c} {a}->{p} {r:.3f}' for c, _, a, p, r in outside)}) "
                       f"but no row {row}")
        if not outside and row in ids:
            out.append(f"{cell}: every arc inside the band at every corner, yet {row} is listed")
    return out


def _c_elements():
    return [n for n, c in CELLS.items() if c.family == "c_element"]


def test_c_element_ratio_row_follows_the_report():
    from uvkeep.build import phase1_corners
    from uvkeep.template import LIBRARY_DIR
    from uvkeep.views import report
    assert _c_elements() == ["C2_1"]
    libs = {c: LIBRARY_DIR / "lib" / f"uvkeep__{c}.lib" for c in phase1_corners()}
    assert c_element_ratio_problems(unmet.rows(), report.c_element_misses(libs), _c_elements()) == []


def test_c_element_ratio_check_sees_either_mismatch():
    rs = unmet.rows()
    listed = rs + [unmet.Row("figure:c-element-ratio:C2_1", "phase1", "figure", "w",
                             "uvkeep library specification, section 5.6", "r")]
    outside = [("ss_100C_1v60", "C2_1", "B", "Y", 1.151)]
    assert c_element_ratio_problems(listed, outside, ["C2_1"]) == []
    assert c_element_ratio_problems(rs, [], ["C2_1"]) == []
    probs = c_element_ratio_problems(rs, outside, ["C2_1"])
    assert probs == ["C2_1: arcs outside the band (ss_100C_1v60 B->Y 1.151) but no row figure:c-element-ratio:C2_1"]
    probs = c_element_ratio_problems(listed, [], ["C2_1"])
    assert probs == ["C2_1: every arc inside the band at every corner, yet figure:c-element-ratio:C2_1 is listed"]
