"""The demonstration block's constraints against the values table (uvkeep library
specification, section 10: block_sdc, timing_derate, corners). What is compared is what the
flow wrote and what its tools report they used: the SDC file of the run folder, parsed, and
the corner, Liberty, RC corner, rule set and SPEF named in the OpenRCX and OpenSTA logs."""

import re
import shutil
from pathlib import Path

import pytest

from uvkeep.block import flow, sdc
from uvkeep.template import values

STAGES = 16


@pytest.fixture(scope="module")
def block():
    return flow.run_once(STAGES)


@pytest.fixture(scope="module")
def written(block):
    return block.run_dir / "block.sdc"


# ----------------------------------------------------------------------------- SDC

def test_sdc_clock(written):
    s, b = sdc.read(written), values()["block_sdc"]
    assert s["create_clock"]["name"] == b["virtual_clock"]["name"] == "vclk"
    assert s["create_clock"]["period_ns"] == b["virtual_clock"]["period_ns"]


def test_sdc_io_delays(written):
    s, b = sdc.read(written), values()["block_sdc"]
    assert s["set_input_delay"] == {"delay_ns": b["input_delay_ns"], "clock": "vclk",
                                    "objects": "[all_inputs]"}
    assert s["set_output_delay"] == {"delay_ns": b["output_delay_ns"], "clock": "vclk",
                                     "objects": "[all_outputs]"}


def test_sdc_drive_and_load(written):
    s, b = sdc.read(written), values()["block_sdc"]
    d = s["set_driving_cell"]
    assert d["lib_cell"] == b["driving_cell"] and d["pin"] == "Y"
    assert d["transition_rise_ns"] == d["transition_fall_ns"] == b["input_transition_ns"]
    assert d["objects"] == "[all_inputs]"
    assert s["set_load"] == {"value": b["output_load_pf"], "objects": "[all_outputs]"}


def test_sdc_limits(written):
    s, b = sdc.read(written), values()["block_sdc"]
    assert s["set_max_transition"] == {"value": b["max_transition_ns"], "objects": "[current_design]"}
    assert s["set_max_fanout"] == {"value": b["max_fanout"], "objects": "[current_design]"}


def test_sdc_derates(written):
    s, d = sdc.read(written), values()["timing_derate"]
    assert s["set_timing_derate-early"]["value"] == d["early"]
    assert s["set_timing_derate-late"]["value"] == d["late"]


def test_sdc_has_nothing_else(written):
    assert set(sdc.read(written)) == {
        "create_clock", "set_input_delay", "set_output_delay", "set_driving_cell", "set_load",
        "set_max_transition", "set_max_fanout", "set_timing_derate-early",
        "set_timing_derate-late", "set_disable_timing"}


def test_sta_read_the_written_sdc(block, written):
    for p in flow.corner_plan():
        log = (block.run_dir / f"sta_{p['corner']}.log").read_text()
        m = re.search(r"^UVK_CORNER .* sdc=(\S+)$", log, re.M)
        assert m and Path(m.group(1)) == written.resolve()


# The SDC gate (sdc.compare, run by the flow on the SDC it wrote): every entry moved just
# past its value on each side fails, one at a time while the rest stay right.
ENTRIES = [
    (r"(-period )(\S+)", "period"), (r"(set_input_delay )(\S+)", "input delay"),
    (r"(set_output_delay )(\S+)", "output delay"), (r"(-input_transition_rise )(\S+)", "rise"),
    (r"(-input_transition_fall )(\S+)", "fall"), (r"(set_load )(\S+)", "load"),
    (r"(set_max_transition )(\S+)", "max transition"), (r"(set_max_fanout )(\S+)", "fanout"),
    (r"(-early )(\S+)", "early"), (r"(-late )(\S+)", "late")]


def test_sdc_gate_passes_written(block, written):
    assert sdc.compare(written, cuts=block.cuts) == []


@pytest.mark.parametrize("pattern,what", ENTRIES)
@pytest.mark.parametrize("side", [-1, +1])
def test_sdc_gate_one_entry_off(block, written, tmp_path, pattern, what, side):
    t = written.read_text()
    new, n = re.subn(pattern, lambda m: m.group(1) + repr(float(m.group(2)) * (1 + side * 1e-4)),
                     t, count=1)
    assert n == 1
    p = tmp_path / "off.sdc"
    p.write_text(new)
    diffs = sdc.compare(p, cuts=block.cuts)
    assert len(diffs) == 1, (what, diffs)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("-clock vclk [all_inputs]", "-clock vclk2 [all_inputs]"),
    lambda t: t.replace("-lib_cell INV_2", "-lib_cell TAP_1"),
    lambda t: t.replace("-pin Y", "-pin A"),
    lambda t: t.replace("set_load 0.005 [all_outputs]", "set_load 0.005 [all_inputs]"),
    lambda t: "\n".join(l for l in t.splitlines() if "set_max_fanout" not in l),
    lambda t: t + t.splitlines()[-1] + "\n",                  # a command given twice
    lambda t: t.replace("set_max_transition", "set_max_transiton"),
    lambda t: t.replace("-period 10.0", "-period ten"),
    lambda t: t[: len(t) // 2],
    lambda t: ""])
def test_sdc_gate_garbled(block, written, tmp_path, edit):
    p = tmp_path / "bad.sdc"
    p.write_text(edit(written.read_text()))
    assert sdc.compare(p, cuts=block.cuts) != []


def test_sdc_gate_removed(tmp_path):
    assert sdc.compare(tmp_path / "absent.sdc") != []


# ----------------------------------------------------------------------------- corners and RC

def phase1():
    return {n: c for n, c in values()["corners"].items() if c["phase"] == 1}


def test_corners_used_pair_with_their_rc(block):
    """Read from the logs: each phase-1 corner timed with its own Liberty and the SPEF that
    OpenRCX wrote with the rule set of the corner's RC corner from the values table."""
    rcs, corners = flow.corner_usage(block.run_dir)
    assert set(corners) == set(phase1())
    for name, c in phase1().items():
        rc, lib, spef = corners[name]
        assert rc == c["rc"]
        assert Path(lib).name == f"uvkeep__{name}.lib"
        rules, written_spef = rcs[c["rc"]]
        assert Path(rules).name == f"rules.openrcx.sky130A.{c['rc']}.calibre"
        assert Path(spef).resolve() == Path(written_spef).resolve()
    assert {c["rc"] for c in phase1().values()} == {"nom", "max"}


def test_spefs_differ_between_rc_corners(block):
    """Two rule sets give two different extractions (max above nom on every net)."""
    def total_caps(p):
        return dict(re.findall(r"^\*D_NET (\S+) (\S+)", p.read_text(), re.M))
    nom = total_caps(block.run_dir / "block_nom.spef")
    mx = total_caps(block.run_dir / "block_max.spef")
    assert nom and set(nom) == set(mx)
    assert all(float(mx[k]) > float(nom[k]) for k in nom)


def test_corner_usage_gate_passes(block):
    assert flow.corner_usage_problems(block.run_dir) == []


def _copy_logs(block, tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    for f in list(block.run_dir.glob("sta_*.log")) + list(block.run_dir.glob("extract_*.log")):
        shutil.copy(f, d / f.name)
    for f in block.run_dir.glob("block_*.spef"):
        (d / f.name).write_text("")
    return d


def _edit(path, a, b):
    t = path.read_text()
    assert a in t
    path.write_text(t.replace(a, b))


@pytest.mark.parametrize("corner", list(phase1()))
def test_corner_timed_with_wrong_rc_fails(block, tmp_path, corner):
    """One corner timed with the other corner's RC while the other is right."""
    d = _copy_logs(block, tmp_path)
    rc = phase1()[corner]["rc"]
    other = next(c["rc"] for n, c in phase1().items() if n != corner)
    _edit(d / f"sta_{corner}.log", f"rc={rc} ", f"rc={other} ")
    _edit(d / f"sta_{corner}.log", f"block_{rc}.spef", f"block_{other}.spef")
    probs = flow.corner_usage_problems(d)
    assert probs and all(p.startswith(corner) for p in probs), probs


@pytest.mark.parametrize("rc", sorted({c["rc"] for c in phase1().values()}))
def test_rc_extracted_with_wrong_rules_fails(block, tmp_path, rc):
    d = _copy_logs(block, tmp_path)
    other = "min"
    _edit(d / f"extract_{rc}.log", f"sky130A.{rc}.calibre", f"sky130A.{other}.calibre")
    probs = flow.corner_usage_problems(d)
    assert probs and all("rule set" in p for p in probs), probs


@pytest.mark.parametrize("corner", list(phase1()))
def test_corner_with_wrong_liberty_fails(block, tmp_path, corner):
    d = _copy_logs(block, tmp_path)
    other = next(n for n in phase1() if n != corner)
    _edit(d / f"sta_{corner}.log", f"uvkeep__{corner}.lib", f"uvkeep__{other}.lib")
    probs = flow.corner_usage_problems(d)
    assert probs and all(p.startswith(corner) for p in probs), probs


@pytest.mark.parametrize("corner", list(phase1()))
def test_corner_not_timed_fails(block, tmp_path, corner):
    d = _copy_logs(block, tmp_path)
    (d / f"sta_{corner}.log").unlink()
    assert flow.corner_usage_problems(d) == [f"{corner}: no STA run found"]


def test_extract_log_removed_fails(block, tmp_path):
    d = _copy_logs(block, tmp_path)
    for f in d.glob("extract_*.log"):
        f.unlink()
    assert flow.corner_usage_problems(d)


def test_planned_corners_follow_values():
    plan = flow.corner_plan()
    assert [p["corner"] for p in plan] == list(phase1())
    for p in plan:
        assert p["rc"] == phase1()[p["corner"]]["rc"]
        assert p["rules"].name == f"rules.openrcx.sky130A.{p['rc']}.calibre"
        assert p["rules"].is_file()


def test_sta_applies_the_derates(block, tmp_path):
    """OpenSTA uses the derates of the written SDC: without them both worst slacks rise
    (late derate lengthens setup paths, early derate shortens hold paths)."""
    p = flow.corner_plan()[0]
    plain = tmp_path / "plain.sdc"
    plain.write_text("".join(l for l in (block.run_dir / "block.sdc").read_text()
                             .splitlines(keepends=True) if "set_timing_derate" not in l))
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with_d = flow.run_sta(block.run_dir, p, block.top, block.run_dir / "block.sdc", tmp_path / "a")
    without = flow.run_sta(block.run_dir, p, block.top, plain, tmp_path / "b")
    assert with_d.ok and without.ok
    assert with_d.setup < without.setup and with_d.hold < without.hold
