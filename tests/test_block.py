"""The demonstration block (uvkeep library specification, sections 4.6 and 6): a chain of
INV_2 stages and a Muller pipeline of C2_1 stages routed by OpenROAD with no detailed-route violation, its merged GDS clean in
both DRC decks and matching its routed netlist in LVS, and OpenSTA meeting timing at both
phase-1 corners. Fault cases: a removed or garbled input fails the flow; one corner failing
while the other passes fails the verdict, each way round and for each term."""

import re
import shutil

import pytest

from conftest import patched_tree, run_python
from uvkeep.block import flow
from uvkeep.views import lef

STAGES = 16


@pytest.fixture(scope="module")
def block():
    return flow.run_once(STAGES)


# ----------------------------------------------------------------------------- the block

def test_block_routes_without_violations(block):
    assert block.route_drc == 0, block.summary()
    log = (block.run_dir / "openroad.log").read_text()
    assert re.search(r"^UVK_ROUTE_DRC 0$", log, re.M)


def test_block_drc_magic(block):
    r = block.drc.get("magic")
    assert r is not None and r.ok and r.count == 0, block.summary()


def test_block_drc_template(block):
    r = block.drc.get("template")
    assert r is not None and r.ok and r.count == 0, block.summary()


def test_block_drc_klayout(block):
    r = block.drc.get("klayout")
    assert r is not None and r.ok and r.count == 0, block.summary()


def test_block_lvs(block):
    assert block.lvs is not None and block.lvs.ok, block.summary()


def test_block_lvs_reference_holds_every_instance(block):
    """The reference is the routed netlist: the chain, the Muller pipeline (a C-element
    and an acknowledge inverter per stage), the taps and the fillers."""
    ref = (block.run_dir / "block_ref.spice").read_text()
    inst = re.findall(r"^X\S* .* (\S+)$", ref.split(f".SUBCKT {block.top}")[1], re.M)
    assert block.muller >= 4
    assert inst.count("INV_2") == STAGES + block.muller
    assert inst.count("C2_1") == block.muller
    assert inst.count("TAP_1") >= 1 and inst.count("FILL_1") >= 1


@pytest.mark.parametrize("corner", [p["corner"] for p in flow.corner_plan()])
def test_block_sta_meets(block, corner):
    c = {c.corner: c for c in block.sta}.get(corner)
    assert c is not None, block.summary()
    assert c.ok, c.line() + "\n" + "\n".join(c.verdict_problems())
    assert c.setup >= 0 and c.hold >= 0 and c.unconstrained == 0 and c.violators == 0


def test_block_passes(block):
    assert block.ok, block.summary()


def test_stage_wall_times_reported(block):
    names = [n for n, _ in block.times]
    for want in ("openroad detailed_route", "openroad total", "merge gds (magic)", "drc magic",
                 "drc klayout", "drc template", "lvs", *[f"sta {p['corner']}" for p in flow.corner_plan()]):
        assert want in names, names
    assert all(s >= 0 for _, s in block.times)
    assert "wall time per stage" in block.summary()


# ----------------------------------------------------------------------------- bad inputs

def _lef_without(tmp_path, macro):
    t = lef.CELL_LEF.read_text()
    p = tmp_path / "cells.lef"
    p.write_text(re.sub(rf"^MACRO {macro}\n.*?^END {macro}\n", "", t, flags=re.M | re.S))
    return p


@pytest.mark.parametrize("macro", ["INV_2", "TAP_1", "FILL_1"])
def test_lef_missing_a_row_cell_cannot_run(tmp_path, macro):
    """A cell LEF without one of the row cells: the flow stops at its inputs, before any
    tool runs, naming the file and the missing MACRO."""
    lef_file = _lef_without(tmp_path, macro)
    r = flow.run(STAGES, workdir=tmp_path / "run", cell_lef=lef_file)
    assert r.exit_code == 2, r.summary()
    assert f"{lef_file}: has no MACRO {macro}" in r.cannot_run, r.summary()
    assert r.lvs is None and not r.drc and not r.times    # nothing ran


def test_garbled_lef_cannot_run(tmp_path):
    p = tmp_path / "cells.lef"
    t = lef.CELL_LEF.read_text()
    p.write_text(t[: len(t) // 3])
    r = flow.run(STAGES, workdir=tmp_path / "run", cell_lef=p)
    assert r.exit_code == 2 and r.cannot_run == f"cell LEF {p}: LEF ends early", r.summary()
    assert r.lvs is None and not r.drc and not r.times    # nothing ran


def test_removed_site_lef_cannot_run(tmp_path):
    r = flow.run(STAGES, workdir=tmp_path / "run", site_lef=tmp_path / "absent.lef")
    assert r.exit_code == 2 and r.cannot_run == f"SITE LEF {tmp_path / 'absent.lef'}: not found", r.summary()
    assert r.lvs is None and not r.drc and not r.times


def test_site_lef_without_the_site_cannot_run(tmp_path):
    p = tmp_path / "site.lef"
    p.write_text(lef.TECH_LEF.read_text().replace("uvkeep_site", "nokit_site"))
    r = flow.run(STAGES, workdir=tmp_path / "run", site_lef=p)
    assert r.exit_code == 2 and r.cannot_run == f"SITE LEF {p}: has no SITE uvkeep_site", r.summary()
    assert r.lvs is None and not r.drc and not r.times


def _sta_cannot_run(c, *causes):
    """The STA of one corner could not run (exit 2): its causes hold each of `causes`, and
    no verdict term is reported beside them."""
    assert c.exit_code == 2, (c.line(), c.cannot)
    for cause in causes:
        assert cause in c.cannot, (cause, c.cannot)
    assert c.problems == [], c.problems


def test_missing_liberty_fails(block, tmp_path):
    p0 = flow.corner_plan()[0]
    p = dict(p0, lib=tmp_path / "absent.lib")
    c = flow.run_sta(block.run_dir, p, block.top, block.run_dir / "block.sdc", log_dir=tmp_path)
    _sta_cannot_run(c, f"{p0['corner']}: Liberty {tmp_path / 'absent.lib'} not found",
                    f"{p0['corner']}: Error: cannot read file {tmp_path / 'absent.lib'}.")
    ok = flow.run_sta(block.run_dir, p0, block.top, block.run_dir / "block.sdc", log_dir=tmp_path)
    assert ok.exit_code == 0, ok.line()                   # the same run with its Liberty


def test_garbled_liberty_fails(block, tmp_path):
    p0 = flow.corner_plan()[0]
    bad = tmp_path / p0["lib"].name
    t = p0["lib"].read_text()
    bad.write_text(t[: len(t) // 2])
    c = flow.run_sta(block.run_dir, dict(p0, lib=bad), block.top, block.run_dir / "block.sdc",
                     log_dir=tmp_path)
    _sta_cannot_run(c)
    said = [x for x in c.cannot if x.startswith(f"{p0['corner']}: Error: ")]
    assert len(said) == 1 and re.search(rf"{re.escape(str(bad))} line \d+, ", said[0]), c.cannot


def test_missing_spef_fails(block, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(block.run_dir, run, ignore=shutil.ignore_patterns("lvs", "drc_*", "cells"))
    p0 = flow.corner_plan()[0]
    c = flow.run_sta(run, p0, block.top, run / "block.sdc", log_dir=tmp_path)
    assert c.exit_code == 0, c.line()                     # the copied run folder, whole
    spef = run / f"block_{p0['rc']}.spef"
    spef.unlink()
    c = flow.run_sta(run, p0, block.top, run / "block.sdc", log_dir=tmp_path)
    _sta_cannot_run(c, f"{p0['corner']}: Error: cannot read file {spef}.")


# ----------------------------------------------------------------------------- STA verdict

@pytest.fixture(scope="module")
def tight_sdc(tmp_path_factory):
    """The SDC that the patched copy of the SDC writer writes (tight clock period)."""
    d = tmp_path_factory.mktemp("tight")
    tree = patched_tree(d / "tree", "block_sdc_tight_clock")
    out = d / "tight.sdc"
    r = run_python(tree, "from uvkeep.block import flow, loops, sdc; "
                         f"sdc.write({str(out)!r}, cuts=loops.cut_arcs(flow.MULLER_STAGES))")
    assert r.returncode == 0, r.stderr
    return out


@pytest.mark.parametrize("strict", [0, 1])
def test_one_corner_failing_fails_the_verdict(block, tight_sdc, tmp_path, strict):
    """Corner `strict` is timed with the tight SDC, the other with the block's SDC."""
    plan = flow.corner_plan()
    assert len(plan) == 2
    results = []
    for i, p in enumerate(plan):
        sdc_path = tight_sdc if i == strict else block.run_dir / "block.sdc"
        results.append(flow.run_sta(block.run_dir, p, block.top, sdc_path, log_dir=tmp_path))
    bad, good = results[strict], results[1 - strict]
    assert bad.exit_code == 1 and bad.setup < 0, bad.line()
    assert bad.verdict_problems() == [f"{plan[strict]['corner']}: setup slack {bad.setup:.4f} ns < 0"], \
        bad.verdict_problems()
    assert good.exit_code == 0, good.line()
    ok, probs = flow.sta_verdict(results, plan)
    assert not ok and probs == bad.verdict_problems(), probs


def _corner(name, **kw):
    c = flow.CornerSTA(name, "nom", setup=1.0, hold=0.5, unconstrained=0, violators=0)
    for k, v in kw.items():
        setattr(c, k, v)
    return c


PLAN = [{"corner": "tt_025C_1v80"}, {"corner": "ss_100C_1v60"}]


def test_verdict_passes_when_every_corner_meets():
    ok, probs = flow.sta_verdict([_corner("tt_025C_1v80"), _corner("ss_100C_1v60")], PLAN)
    assert ok and probs == []


@pytest.mark.parametrize("term,words", [
    ({"setup": -1e-4}, "setup slack -0.0001 ns < 0"), ({"hold": -1e-4}, "hold slack -0.0001 ns < 0"),
    ({"setup": None}, "no worst setup slack"), ({"hold": None}, "no worst hold slack"),
    ({"unconstrained": 1}, "1 unconstrained path(s)"),
    ({"unconstrained": None}, "unconstrained paths not counted"),
    ({"violators": 1}, "1 max transition/capacitance/fanout violator(s)"),
    ({"violators": None}, "limit violators not counted"),
    ({"problems": ["{corner}: Error: something"]}, "Error: something")])
@pytest.mark.parametrize("bad", [0, 1])
def test_verdict_one_corner_one_term(term, words, bad):
    """One corner fails one term while the other passes: the verdict fails, each way round,
    naming that corner and that term alone."""
    def at(corner):
        return {k: ([x.format(corner=corner) for x in v] if k == "problems" else v)
                for k, v in term.items()}
    cs = [_corner(p["corner"], **(at(p["corner"]) if i == bad else {}))
          for i, p in enumerate(PLAN)]
    ok, probs = flow.sta_verdict(cs, PLAN)
    assert not ok and probs == [f"{PLAN[bad]['corner']}: {words}"], probs
    assert [c.exit_code for c in cs] == [int(i == bad) for i in range(len(PLAN))]


def test_verdict_slack_at_zero_passes():
    ok, _ = flow.sta_verdict([_corner("tt_025C_1v80", setup=0.0, hold=0.0),
                              _corner("ss_100C_1v60")], PLAN)
    assert ok


def test_verdict_missing_corner_fails():
    ok, probs = flow.sta_verdict([_corner("tt_025C_1v80")], PLAN)
    assert not ok and probs == ["ss_100C_1v60: STA did not run"]
    assert flow.sta_verdict([], []) == (False, ["no corner planned"])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_slack_is_the_least(order):
    a = _corner("tt_025C_1v80", setup=2.0, hold=0.7)
    b = _corner("ss_100C_1v60", setup=0.3, hold=1.5)
    cs = [a, b] if order == 0 else [b, a]
    assert flow.worst_slack(cs) == 0.3
    c = _corner("ss_100C_1v60", setup=3.0, hold=-0.2)
    assert flow.worst_slack([a, c] if order == 0 else [c, a]) == -0.2


def _log(**over):
    parts = {
        "corner": "UVK_CORNER tt_025C_1v80 rc=nom lib=/l/uvkeep__tt_025C_1v80.lib "
                  "spef=/r/block_nom.spef sdc=/r/block.sdc",
        "read": "UVK_READ", "dis": "UVK_DISABLED_BEGIN\nUVK_DISABLED_END",
        "setup": "UVK_WORST_SETUP 5.000000", "hold": "UVK_WORST_HOLD 4.000000",
        "unc": "UVK_UNCONSTRAINED 0",
        "cs": "UVK_CHECK_SETUP_BEGIN\nWarning: There are 2 unconstrained endpoints.\n  VGND\n  VPWR\n"
              "UVK_CHECK_SETUP_END",
        "viol": "UVK_VIOLATORS 0", "done": "UVK_DONE"}
    parts.update(over)
    return "\n".join(v for v in parts.values() if v is not None) + "\n"


def test_sta_log_parse_good():
    c = flow.parse_sta_log(_log(), "tt_025C_1v80", "nom", ["VPWR", "VGND"])
    assert c.ok and c.setup == 5.0 and c.hold == 4.0, c.verdict_problems()


@pytest.mark.parametrize("over,code,words", [
    ({"setup": "UVK_WORST_SETUP -0.000100"}, 1, "setup slack -0.0001 ns < 0"),
    ({"hold": "UVK_WORST_HOLD -0.000100"}, 1, "hold slack -0.0001 ns < 0"),
    ({"setup": "UVK_WORST_SETUP INF"}, 2, "UVK_WORST_SETUP is INF (no constrained path)"),
    ({"setup": "UVK_WORST_SETUP x1"}, 2, "UVK_WORST_SETUP 'x1' is not a number"),
    ({"setup": None}, 2, "STA log has 0 UVK_WORST_SETUP lines"),
    ({"setup": "UVK_WORST_SETUP 5.000000\nUVK_WORST_SETUP 5.000000"}, 2,
     "STA log has 2 UVK_WORST_SETUP lines"),                              # two: undecided
    ({"hold": None}, 2, "STA log has 0 UVK_WORST_HOLD lines"),
    ({"unc": None}, 2, "STA log has 0 UVK_UNCONSTRAINED lines"),
    ({"viol": None}, 2, "STA log has 0 UVK_VIOLATORS lines"),
    ({"hold": "UVK_WORST_HOLD -INF"}, 2, "UVK_WORST_HOLD is -INF (no constrained path)"),
    ({"unc": "UVK_UNCONSTRAINED 1"}, 1, "1 unconstrained path(s)"),
    ({"viol": "UVK_VIOLATORS 2"}, 1, "2 max transition/capacitance/fanout violator(s)"),
    ({"done": None}, 2, "STA log lacks UVK_DONE"),
    ({"read": None}, 2, "STA log lacks UVK_READ"),
    ({"cs": "UVK_CHECK_SETUP_BEGIN\nWarning: There are 3 unconstrained endpoints.\n  VGND\n"
            "  VPWR\n  y\nUVK_CHECK_SETUP_END"}, 1, "check_setup: y"),
    ({"cs": "UVK_CHECK_SETUP_BEGIN\nWarning: There is 1 combinational loop.\nUVK_CHECK_SETUP_END"},
     1, "check_setup: Warning: There is 1 combinational loop."),
    ({"cs": "UVK_CHECK_SETUP_BEGIN\nWarning: There is 1 combinational loop in the design.\n"
            "  u1/Y\n  u2/A\n  u2/Y\n  u1/A\n  | loop cut point\n  u1/Y\n  -----\n"
            "UVK_CHECK_SETUP_END"},
     1, "OpenSTA broke a loop the SDC did not name: u1/Y -> u2/A -> u2/Y -> u1/A -> u1/Y"),
    ({"dis": "UVK_DISABLED_BEGIN\nu1 A Y constraint\nUVK_DISABLED_END"}, 1,
     "OpenSTA has u1 A->Y disabled by constraint, which the loop cuts do not name"),
    ({"dis": "UVK_DISABLED_BEGIN\nu1 A\nUVK_DISABLED_END"}, 2,
     "report_disabled_edges line not read: u1 A"),
    ({"dis": None}, 2, "STA log lacks UVK_DISABLED_BEGIN"),
    ({"read": "Warning: INV_2.lib line 12, unknown attribute\nUVK_READ"},
     1, "Warning: INV_2.lib line 12, unknown attribute"),
    ({"read": "Error: cannot read file x.lib.\nUVK_READ"}, 2, "Error: cannot read file x.lib."),
    ({"corner": "UVK_CORNER tt_025C_1v80 rc=max lib=/l/x.lib spef=/r/block_max.spef sdc=/r/b.sdc"},
     1, "STA ran with rc max, planned nom"),
    ({"corner": None}, 2, "STA inputs not reported")])
def test_sta_log_parse_faults(over, code, words):
    """Each fault of the log alone: a failed term (exit 1) names the corner and the term and
    nothing else; an unreadable log (exit 2) names the cause."""
    c = flow.parse_sta_log(_log(**over), "tt_025C_1v80", "nom", ["VPWR", "VGND"])
    assert c.exit_code == code, (c.line(), c.cannot, c.problems)
    if code == 1:
        assert c.verdict_problems() == [f"tt_025C_1v80: {words}"], c.verdict_problems()
    else:
        assert f"tt_025C_1v80: {words}" in c.cannot and c.problems == [], (c.cannot, c.problems)


def test_sta_log_loop_cut_by_the_sdc_passes_and_a_miscount_fails():
    cs = ("UVK_CHECK_SETUP_BEGIN\nWarning: There is 1 combinational loop in the design.\n"
          "  u1/Y\n  u2/A\n  u2/Y\n  u1/A\n  | loop cut point\n  u1/Y\n  -----\n"
          "UVK_CHECK_SETUP_END")
    dis = "UVK_DISABLED_BEGIN\nu2 A Y constraint, loop\nUVK_DISABLED_END"
    cuts = [("u2", "A", "Y")]
    c = flow.parse_sta_log(_log(cs=cs, dis=dis), "tt_025C_1v80", "nom", ["VPWR", "VGND"], cuts)
    assert c.exit_code == 0 and len(c.loops) == 1, c.verdict_problems()
    c = flow.parse_sta_log(_log(cs=cs.replace("There is 1 combinational loop",
                                              "There are 2 combinational loops"), dis=dis),
                           "tt_025C_1v80", "nom", ["VPWR", "VGND"], cuts)
    assert c.verdict_problems() == ["tt_025C_1v80: OpenSTA states 2 loop(s) and lists 1"]


def test_block_verdict_terms(block):
    """Each term of the block verdict on its own fails it (exit 1), naming that term alone."""
    import copy
    assert block.exit_code == 0, block.summary()
    failed = type("Failed", (), {"ok": False, "cannot_run": None, "summary": lambda self: "FAIL"})()
    last = flow.corner_plan()[-1]["corner"]
    for mutate, words in ((lambda r: r.drc.__setitem__("magic", failed), "DRC magic: FAIL"),
                          (lambda r: r.drc.__setitem__("klayout", failed), "DRC klayout: FAIL"),
                          (lambda r: r.drc.__setitem__("template", failed), "DRC template: FAIL"),
                          (lambda r: setattr(r, "lvs", failed), "LVS: FAIL"),
                          (lambda r: setattr(r, "route_drc", 1), "detailed route left 1 DRC violation(s)"),
                          (lambda r: setattr(r, "route_drc", None), "detailed route DRC count missing"),
                          (lambda r: r.drc.pop("magic"), "DRC magic: did not run"),
                          (lambda r: r.drc.pop("klayout"), "DRC klayout: did not run"),
                          (lambda r: r.drc.pop("template"), "DRC template: did not run"),
                          (lambda r: setattr(r, "lvs", None), "LVS: did not run"),
                          (lambda r: r.sta.pop(), f"{last}: STA did not run"),
                          (lambda r: r.problems.append("x"), "x")):
        r = copy.copy(block)
        r.drc, r.sta, r.problems = dict(block.drc), list(block.sta), list(block.problems)
        mutate(r)
        assert r.exit_code == 1, r.summary()
        assert r.verdict_problems() == [words], (words, r.verdict_problems())
        assert f"  problem: {words}" in r.summary().splitlines(), r.summary()


# ----------------------------------------------------------------------------- OpenROAD log

def _or_log(*extra):
    return "\n".join(["UVK_STAGE read 0.010", "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS.",
                      "UVK_ROUTE_DRC 0", "UVK_STAGE detailed_route 0.500", *extra, "UVK_DONE"]) + "\n"


def test_openroad_log_good():
    times, drc, probs, causes = flow.parse_openroad_log(_or_log())
    assert drc == 0 and probs == [] and causes == [] and ("openroad detailed_route", 0.5) in times


@pytest.mark.parametrize("text,words", [
    (_or_log("[WARNING DRT-0073] No access point for u3/A."), "unexpected [WARNING DRT-0073]"),
    (_or_log("[WARNING ORD-2011] LEF master INV_2 has no liberty cell."), "unexpected [WARNING ORD-2011]")])
def test_openroad_log_unexpected_warning_fails(text, words):
    """An unexpected warning is a failed term (the run reached its end)."""
    _, drc, probs, causes = flow.parse_openroad_log(text)
    assert causes == [] and len(probs) == 1 and words in probs[0], (probs, causes)


@pytest.mark.parametrize("text,expected", [
    (_or_log("[ERROR GPL-0301] Utilization exceeds 100%."),
     ["openroad: [ERROR GPL-0301] Utilization exceeds 100%."]),
    (_or_log("Error: place_route.tcl, 12 invalid command name"),
     ["openroad: Error: place_route.tcl, 12 invalid command name"]),
    (_or_log("UVK_ROUTE_DRC 0"), ["openroad: no detailed-route violation count"]),   # two counts: undecided
    (_or_log().replace("UVK_ROUTE_DRC 0\n", ""), ["openroad: no detailed-route violation count"]),
    (_or_log().replace("UVK_DONE\n", ""), ["openroad did not finish the script"]),
    ("", ["openroad did not finish the script", "openroad: no detailed-route violation count"])])
def test_openroad_log_cannot_run(text, expected):
    """A log that reaches no verdict: exactly its causes, and no failed term beside them."""
    _, drc, probs, causes = flow.parse_openroad_log(text)
    assert causes == expected and probs == [], (causes, probs)


def test_route_violations_fail(tmp_path):
    _, drc, probs, causes = flow.parse_openroad_log(_or_log().replace("UVK_ROUTE_DRC 0", "UVK_ROUTE_DRC 1"))
    assert drc == 1 and probs == [] and causes == []
    r = flow.BlockResult(tmp_path, STAGES, "t", route_drc=drc)
    assert r.exit_code == 1, r.summary()
    assert "detailed route left 1 DRC violation(s)" in r.verdict_problems(), r.verdict_problems()
    assert "detailed route DRC count missing" not in r.verdict_problems()


@pytest.mark.parametrize("log,rpt", [(1, 3), (3, 1)], ids=["report_greater", "log_greater"])
def test_route_drc_count_takes_the_greater(tmp_path, log, rpt):
    """The log's and the report's violation counts disagree, either way round: the block
    reports and judges the greater, and the disagreement is a problem of its own."""
    count, probs = flow.route_drc_count(log, rpt)
    assert count == 3 and probs == [f"route DRC: log says {log}, report lists {rpt}"]
    r = flow.BlockResult(tmp_path, STAGES, "t", route_drc=count, problems=probs)
    assert "detailed route left 3 DRC violation(s)" in r.verdict_problems()


@pytest.mark.parametrize("n", [0, 1])
def test_route_drc_count_agreeing(n):
    assert flow.route_drc_count(n, n) == (n, [])


@pytest.mark.parametrize("at", [0, 1])
def test_verdict_both_slacks_at_zero_pass_at_either_corner(at):
    """Just inside the slack limit at either corner: 0 ns setup and hold slack passes."""
    cs = [_corner(p["corner"], **({"setup": 0.0, "hold": 0.0} if i == at else {}))
          for i, p in enumerate(PLAN)]
    assert flow.sta_verdict(cs, PLAN) == (True, [])


@pytest.mark.parametrize("n", [1, 3])
def test_route_drc_report_counts_each_violation(tmp_path, n):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("".join(f"  violation type: Short\n    srcs: net{k} net{k + 1}\n"
                           f"    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" for k in range(n)))
    assert flow.route_drc_report_count(rpt) == n
