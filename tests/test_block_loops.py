"""The Muller pipeline's handshake loops (issue 7, item 7): the block's SDC cuts each loop
at one named arc; the netlist check and OpenSTA's own loop report must agree that every
loop passes through a cut, and the cut arcs OpenSTA reports disabled by constraint must
be the SDC's. A fault (a patched copy of the cut list that drops one cut) fails both the
SDC gate and OpenSTA's loop check, and the block's own SDC passes the same gates."""

import re
from pathlib import Path

import pytest

from conftest import patched_tree, run_python
from uvkeep.block import flow, loops, netlist, sdc

CASES = Path(__file__).parent / "cases" / "block"
STAGES = 16


def _case(prefix):
    lines = (CASES / "sta_loops_cut.txt").read_text().splitlines()
    return [ln[2:] for ln in lines if ln.startswith(prefix + " ")]


CUTS4 = [("muller_c0", "B", "Y"), ("muller_c1", "B", "Y"), ("muller_c2", "B", "Y")]


# ----------------------------------------------------------------------------- netlist

def test_cut_arcs_are_every_b_arc_but_the_last():
    assert loops.cut_arcs(4) == CUTS4
    assert loops.cut_arcs(2) == [("muller_c0", "B", "Y")]


def test_pipeline_netlist_connects_each_stage():
    rows = netlist.muller_stage_nets(4)
    assert rows == [("req_in", "ackn0", "ack_out", "c1"), ("ack_out", "ackn1", "c1", "c2"),
                    ("c1", "ackn2", "c2", "req_out"), ("c2", "ackn3", "req_out", "ack_in")]
    with pytest.raises(ValueError):
        netlist.chain_verilog(4, muller=1)


def _arcs(m=4):
    return loops.netlist_arcs(netlist.chain_verilog(4, muller=m))


@pytest.mark.parametrize("m", [2, 4, 6])
def test_netlist_loops_all_cut(m):
    arcs = _arcs(m)
    assert len(loops.loops_left(arcs, [])) == 1          # the neighbouring loops share nets
    assert loops.loops_left(arcs, loops.cut_arcs(m)) == []


@pytest.mark.parametrize("drop", range(3))
def test_netlist_one_cut_missing_leaves_a_loop(drop):
    cuts = [c for k, c in enumerate(CUTS4) if k != drop]
    left = loops.loops_left(_arcs(), cuts)
    assert len(left) == 1
    names = {"ack_out": 0, "c1": 1, "c2": 2, "req_out": 3}
    # the loop of stages drop and drop+1: both outputs and the inverted acknowledge
    out = [n for n, k in names.items() if k == drop][0]
    nxt = [n for n, k in names.items() if k == drop + 1][0]
    assert left[0] == sorted([out, nxt, f"ackn{drop}"]), left


def test_netlist_wrong_arc_cut_leaves_the_loop():
    """A->Y of the same stage cuts the loop too, but cutting an arc outside it does not."""
    assert loops.loops_left(_arcs(), CUTS4[:2] + [("muller_c3", "B", "Y")]) != []


def test_netlist_unknown_cell_cannot_be_read():
    with pytest.raises(KeyError, match="no cell 'XYZ_1'"):
        loops.netlist_arcs("  XYZ_1 u0 (.A(a), .Y(y));\n")


# ----------------------------------------------------------------------------- SDC

def test_sdc_writes_and_reads_the_cuts(tmp_path):
    p = sdc.write(tmp_path / "b.sdc", cuts=CUTS4)
    assert sdc.read(p)["set_disable_timing"] == CUTS4
    assert sdc.compare(p, cuts=CUTS4) == []


@pytest.mark.parametrize("drop", range(3))
def test_sdc_gate_one_cut_missing(tmp_path, drop):
    p = sdc.write(tmp_path / "b.sdc", cuts=[c for k, c in enumerate(CUTS4) if k != drop])
    i, f, t = CUTS4[drop]
    assert sdc.compare(p, cuts=CUTS4) == [f"set_disable_timing: loop cut {i} {f}->{t} missing"]


def test_sdc_gate_extra_cut(tmp_path):
    p = sdc.write(tmp_path / "b.sdc", cuts=CUTS4 + [("muller_c3", "A", "Y")])
    assert sdc.compare(p, cuts=CUTS4) == ["set_disable_timing: muller_c3 A->Y is not a loop cut"]


@pytest.mark.parametrize("bad", ["set_disable_timing muller_c0",
                                 "set_disable_timing -from B -to Y [get_cells {muller_c0}] extra",
                                 "set_disable_timing -from B -to Y [get_cells {muller_c0}]"])
def test_sdc_garbled_or_repeated_cut_cannot_be_read(tmp_path, bad):
    p = sdc.write(tmp_path / "b.sdc", cuts=CUTS4[:1])
    p.write_text(p.read_text() + bad + "\n")
    with pytest.raises(ValueError, match="set_disable_timing"):
        sdc.read(p)
    assert sdc.compare(p, cuts=CUTS4[:1])[0].startswith("cannot read SDC")


# ----------------------------------------------------------------------------- OpenSTA

def test_sta_loops_parsed():
    stated, lps, bad = loops.parse_sta_loops(_case("L"))
    assert stated == 3 and len(lps) == 3 and bad == []
    assert lps[0] == ["muller_c0/Y", "muller_c1/A", "muller_c1/Y", "muller_ack0/A",
                      "muller_ack0/Y", "muller_c0/B", "muller_c0/Y"]
    assert [loops.cut_in(lp, CUTS4) for lp in lps] == [[c] for c in CUTS4]


def test_sta_disabled_parsed():
    dis, bad = loops.parse_disabled(_case("D"))
    assert bad == [] and len(dis) == 3
    assert {(i, f, t) for i, f, t, w in dis if "constraint" in w} == set(CUTS4)
    assert {(i, f, t) for i, f, t, w in dis if "loop" in w} == set(CUTS4)


def _sta(cuts, loop_lines=None, dis_lines=None):
    stated, lps, _ = loops.parse_sta_loops(loop_lines if loop_lines is not None else _case("L"))
    dis, _ = loops.parse_disabled(dis_lines if dis_lines is not None else _case("D"))
    return loops.sta_problems(lps, stated, dis, cuts)


def test_sta_loops_all_cut_pass():
    assert _sta(CUTS4) == []


@pytest.mark.parametrize("drop", range(3))
def test_sta_loop_the_sdc_did_not_name_fails(drop):
    """One loop's cut missing from the SDC (the rest named): OpenSTA breaks that loop at
    the same arc on its own; that loop alone is reported, with the arc."""
    cuts = [c for k, c in enumerate(CUTS4) if k != drop]
    dis = [ln.replace("constraint, loop", "loop") if ln.startswith(f"muller_c{drop} ") else ln
           for ln in _case("D")]
    p = _sta(cuts, dis_lines=dis)
    assert len(p) == 2, p
    assert p[0].startswith(f"OpenSTA broke a loop the SDC did not name: muller_c{drop}/Y"), p
    assert p[1] == f"OpenSTA broke a loop the SDC did not name at muller_c{drop} B->Y", p


def test_sta_loop_broken_at_a_forward_arc_fails():
    """Every loop passes through an SDC cut, but OpenSTA broke one at a forward A->Y arc,
    which would leave the request path untimed."""
    dis = _case("D") + ["muller_c2 A Y loop"]
    assert _sta(CUTS4, dis_lines=dis) == [
        "OpenSTA broke a loop the SDC did not name at muller_c2 A->Y"]


def test_sta_constraint_not_applied_fails():
    dis = [ln.replace("constraint, loop", "loop") if ln.startswith("muller_c1 ") else ln
           for ln in _case("D")]
    assert _sta(CUTS4, dis_lines=dis) == ["SDC cut muller_c1 B->Y is not disabled in OpenSTA"]


def test_sta_disabled_not_named_fails():
    p = _sta(CUTS4, dis_lines=_case("D") + ["muller_c3 B Y constraint"])
    assert p == ["OpenSTA has muller_c3 B->Y disabled by constraint, which the loop cuts "
                 "do not name"]


def test_sta_loop_count_disagreeing_fails():
    lines = _case("L")
    lines[0] = lines[0].replace("3 combinational", "4 combinational")
    assert _sta(CUTS4, loop_lines=lines) == ["OpenSTA states 4 loop(s) and lists 3"]


@pytest.mark.parametrize("garble", ["  muller_c0/B extra words", "  ??"])
def test_sta_garbled_loop_line_not_read(garble):
    lines = _case("L")
    lines.insert(3, garble)
    _, _, bad = loops.parse_sta_loops(lines)
    assert bad == [garble.strip()]


def test_sta_unterminated_loop_not_read():
    lines = _case("L")[:-1]
    _, _, bad = loops.parse_sta_loops(lines)
    assert bad and bad[0].startswith("unterminated loop")


@pytest.mark.parametrize("line", ["muller_c0 B", "muller_c0 B Y", "muller_c0 B Y looped"])
def test_sta_disabled_garbled_not_read(line):
    _, bad = loops.parse_disabled([line])
    assert bad == [line]


# ----------------------------------------------------------------------------- the block

@pytest.fixture(scope="module")
def block():
    return flow.run_once(STAGES)


def test_block_lists_every_cut(block):
    s = block.summary()
    assert f"loop cuts (SDC set_disable_timing): {loops.describe(loops.cut_arcs(block.muller))}" in s
    assert block.muller >= 4
    assert sdc.read(block.run_dir / "block.sdc")["set_disable_timing"] == loops.cut_arcs(block.muller)


@pytest.mark.parametrize("corner", [p["corner"] for p in flow.corner_plan()])
def test_block_sta_loops_each_through_an_sdc_cut(block, corner):
    c = {c.corner: c for c in block.sta}[corner]
    assert len(c.loops) == block.muller - 1, c.loops
    assert all(len(loops.cut_in(lp, block.cuts)) == 1 for lp in c.loops)
    assert {(i, f, t) for i, f, t, w in c.disabled if "constraint" in w} == set(block.cuts)
    assert {(i, f, t) for i, f, t, w in c.disabled if "loop" in w} == set(block.cuts)
    assert c.ok, c.line()


@pytest.mark.parametrize("corner", [p["corner"] for p in flow.corner_plan()])
def test_block_times_the_forward_request_path(block, corner, tmp_path):
    """OpenSTA, given the block's own inputs and its sta.tcl settings, times the request
    path req_in -> req_out through every stage's A->Y arc, each stage adding delay."""
    p = {x["corner"]: x for x in flow.corner_plan()}[corner]
    env = flow.sta_env(block.run_dir, p, block.top, block.run_dir / "block.sdc")
    tcl = tmp_path / "path.tcl"
    tcl.write_text(
        f"read_liberty {env['UVK_LIB']}\nread_verilog {env['UVK_NETLIST']}\n"
        f"link_design {block.top}\nread_spef {env['UVK_SPEF']}\nread_sdc {env['UVK_SDC']}\n"
        "report_checks -from [get_ports req_in] -to [get_ports req_out] -path_delay max -digits 4\n")
    import subprocess
    out = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True,
                         text=True, cwd=tmp_path, timeout=300).stdout
    got = re.findall(r"^\s+([0-9.]+)\s+[0-9.]+ [v^] (muller_c\d)/Y \(C2_1\)$", out, re.M)
    assert [n for _, n in got] == [f"muller_c{i}" for i in range(block.muller)], out
    assert all(float(d) > 0 for d, _ in got), out
    assert "slack (MET)" in out, out


@pytest.fixture(scope="module")
def short_cut_sdc(tmp_path_factory):
    """The SDC written by a copy of the product whose cut list drops the last cut."""
    d = tmp_path_factory.mktemp("cut")
    tree = patched_tree(d / "tree", "block_loop_cut_missing")
    out = d / "short.sdc"
    r = run_python(tree, "from uvkeep.block import loops, sdc; "
                         f"sdc.write({str(out)!r}, cuts=loops.cut_arcs(4))")
    assert r.returncode == 0, r.stderr
    return out


def test_fault_loop_cut_missing(block, short_cut_sdc, tmp_path):
    missing = loops.cut_arcs(block.muller)[-1]
    i, f, t = missing
    assert sdc.compare(short_cut_sdc, cuts=block.cuts) == \
        [f"set_disable_timing: loop cut {i} {f}->{t} missing"]
    assert flow.netlist_loop_problems(block.run_dir / f"{block.top}.v", short_cut_sdc)
    assert flow.netlist_loop_problems(block.run_dir / f"{block.top}.v",
                                      block.run_dir / "block.sdc") == []
    p0 = flow.corner_plan()[0]
    (tmp_path / "bad").mkdir()
    (tmp_path / "good").mkdir()
    bad = flow.run_sta(block.run_dir, p0, block.top, short_cut_sdc, log_dir=tmp_path / "bad")
    assert bad.exit_code == 1, bad.line()
    assert any(x.startswith(f"{p0['corner']}: OpenSTA broke a loop the SDC did not name: ")
               for x in bad.problems), bad.problems
    good = flow.run_sta(block.run_dir, p0, block.top, block.run_dir / "block.sdc",
                        log_dir=tmp_path / "good")
    assert good.exit_code == 0, good.line()
