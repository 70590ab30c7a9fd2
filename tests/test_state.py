"""A cell that holds state: C2_1, the 2-input Muller C-element (uvkeep library specification,
sections 3.1, 4.5, 4.7, 5.1, 5.2 and 5.6).

- the manifest's reading of a next-state rule (uvkeep.cells.logic): stable states, `when`
  strings, the one start of each arc and edge, the way into a start, the walk through every
  change; garbled rows refused;
- the characteriser's benches: each drives the cell into its start state and measures it
  there before the measured edge; a bench whose start is wrong cannot run (CannotRun naming
  the bench, the point and the state), on made-up figures and on ngspice with a netlist
  that is not a C-element; the leakage of every stable state, each checked at its
  operating point; windows and steps of their own, each bound on unequal inputs;
- the independent bench's own reading of the rule, its own way into each start and its
  check there, on made-up waveforms;
- Liberty: explicit arcs that OpenSTA times with the table's own delay for each arc and
  edge, a statetable OpenSTA reads without a word (and warns on when garbled), `when`
  strings naming each stable state once;
- Verilog: a UDP written from the rule, which Icarus runs with the specify delays read from
  the Liberty file, holding in both hold states;
- the post-extraction check's walk;
- the rise/fall report's C-element rows and the unmet list's figure row.
"""

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import committed
from uvkeep.build import phase1_corners
from uvkeep.cells import CELLS, Cell, cell as manifest_cell, logic
from uvkeep.char import arcs, independent, ngspice
from uvkeep.signoff import CannotRun, postlayout, sta
from uvkeep.template import REPO_DIR, values
from uvkeep.views import liberty, report, verilog

C2 = manifest_cell("C2_1")
INV = manifest_cell("INV_2")
CORNERS = tuple(phase1_corners())
TT = CORNERS[0]
SCHEMATIC = REPO_DIR / "tests" / "cases" / "c2_1" / "C2_1_schematic.spice"
_SUPPLY = {"VPWR": "inout", "VGND": "inout"}


def state_cell(name, rule, inputs=("A",), out="Y"):
    """A made-up state-holding cell description of one output."""
    pins = tuple(inputs) + (out, "VPWR", "VGND")
    return Cell(name, "", pins, {**{p: "input" for p in inputs}, out: "output", **_SUPPLY},
                {out: rule}, timing="state")


def key(s):
    return tuple(sorted(s.items()))


# ---------------------------------------------------------------- the manifest's reading

C2_STATES = [{"A": 0, "B": 0, "Y": 0}, {"A": 1, "B": 0, "Y": 0}, {"A": 0, "B": 1, "Y": 0},
             {"A": 1, "B": 1, "Y": 1}, {"A": 0, "B": 1, "Y": 1}, {"A": 1, "B": 0, "Y": 1}]


def test_c2_is_a_state_cell_of_six_stable_states():
    assert C2.timing == "state" and C2.holds_state and C2.family == "c_element"
    assert logic.check(C2) == []
    assert logic.states(C2) == C2_STATES
    assert [logic.when(C2, s) for s in C2_STATES] == [
        "!A&!B&!Y", "A&!B&!Y", "!A&B&!Y", "A&B&Y", "!A&B&Y", "A&!B&Y"]
    # Y rises when A and B are high, falls when both are low, holds otherwise
    for a, b, y in itertools.product((0, 1), repeat=3):
        want = 1 if a and b else 0 if not a and not b else y
        assert logic.settle(C2, {"A": a, "B": b}, {"Y": y}) == {"Y": want}
        assert logic.forced(C2, {"A": a, "B": b}) == (None if a != b else {"Y": a})


def test_combinational_rows_read_as_before():
    assert INV.timing == "combinational" and not INV.holds_state
    assert logic.states(INV) == [{"A": 0, "Y": 1}, {"A": 1, "Y": 0}]
    assert [logic.when(INV, s) for s in logic.states(INV)] == ["!A", "A"]
    assert [w for _, w in arcs.leakage_states(INV)] == ["!A", "A"]
    assert [w for _, w in arcs.leakage_states(C2)] == [logic.when(C2, s) for s in C2_STATES]


@pytest.mark.parametrize("inp,other", [("A", "B"), ("B", "A")])
def test_one_start_per_arc_and_edge(inp, other):
    """Y rises from the input rising while the other is high and Y low; falls from it falling
    while the other is low and Y high. Any other side state leaves Y where it is."""
    assert logic.edge_starts(C2, inp, "Y", "rise") == [logic.EdgeStart(((other, 1),), (("Y", 0),))]
    assert logic.edge_starts(C2, inp, "Y", "fall") == [logic.EdgeStart(((other, 0),), (("Y", 1),))]
    for side, y in itertools.product((0, 1), repeat=2):
        for v0 in (0, 1):
            s = {inp: v0, other: side, "Y": y}
            if s not in C2_STATES:
                continue
            moved = logic.settle(C2, {inp: 1 - v0, other: side}, {"Y": y})["Y"] != y
            assert moved == ((v0 == 0 and side == 1 and y == 0) or (v0 == 1 and side == 0 and y == 1))


def test_arcs_are_positive_unate_with_their_starts():
    a = arcs.timing_arcs(C2)
    assert [(x.related_pin, x.pin, x.sense) for x in a] == [("A", "Y", "positive_unate"),
                                                           ("B", "Y", "positive_unate")]
    assert a[0].start("rise").side == (("B", 1),) and a[0].start("fall").side == (("B", 0),)
    assert a[0].start("rise").held == (("Y", 0),) and a[0].start("fall").held == (("Y", 1),)
    assert all(x.start("rise") is None for x in arcs.timing_arcs(INV))


def test_approach_forces_then_changes_one_input_at_a_time():
    assert logic.approach(C2, {"A": 0, "B": 1}, {"Y": 0}) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}]
    assert logic.approach(C2, {"A": 1, "B": 0}, {"Y": 1}) == [{"A": 1, "B": 1}, {"A": 1, "B": 0}]
    assert logic.approach(C2, {"A": 1, "B": 1}, {"Y": 1}) == [{"A": 1, "B": 1}]
    with pytest.raises(ValueError, match="not a stable state"):
        logic.approach(C2, {"A": 1, "B": 1}, {"Y": 0})


def _walk_states(c, vecs):
    out = [{**vecs[0], **logic.settle(c, vecs[0])}]
    for v in vecs[1:]:
        assert sum(v[p] != out[-1][p] for p in c.inputs) == 1, "one input at a time"
        out.append({**v, **logic.settle(c, v, {o: out[-1][o] for o in c.function})})
    return out


def test_walk_takes_every_change_and_both_hold_states_after_each_edge():
    """The post-extraction walk takes each of the twelve single-input changes between the six
    stable states; the hold states of each output value (A and B unequal) are sampled after
    the output edges to that value."""
    vecs = logic.walk(C2)
    seen = _walk_states(C2, vecs)
    _, steps = logic.graph(C2)
    taken = {(key(a), key(b)) for a, b in zip(seen, seen[1:])}
    assert {(s.before, s.after) for s in steps} <= taken and len(steps) == 12
    assert {key(s) for s in seen} == {key(s) for s in C2_STATES}
    # after each output edge, both hold states with the new value are sampled before Y moves again
    edges = [k for k in range(1, len(seen)) if seen[k]["Y"] != seen[k - 1]["Y"]]
    for y in (0, 1):
        holds = {key({"A": 1, "B": 0, "Y": y}), key({"A": 0, "B": 1, "Y": y})}
        after = set()
        for k, nxt in zip(edges, edges[1:] + [len(seen)]):
            if seen[k]["Y"] == y:
                after |= {key(s) for s in seen[k:nxt]} & holds
        assert after == holds, y
    assert postlayout.patterns(C2) == vecs
    assert postlayout.patterns(INV) == [{"A": 0}, {"A": 1}, {"A": 1}, {"A": 0}]   # Gray code, as before


@pytest.mark.parametrize("cell,words", [
    (Cell("X", "", ("A", "Y"), {"A": "input", "Y": "output"}, {"Y": "A"}, timing="stateful"),
     "timing 'stateful' is not one of combinational, state"),
    (state_cell("X", "A|Q"), "names ['Q'], not its inputs or its own held value"),
    (state_cell("X", "A"), "timing state, but the function of Y does not name Y"),
    (Cell("X", "", ("A", "Y"), {"A": "input", "Y": "output"}, {"Y": "A&Y"}),
     "names ['Y'], not inputs"),
    (state_cell("X", "A&&Y|"), "does not parse"),
])
def test_garbled_rows_are_refused(cell, words):
    assert any(words in r for r in logic.check(cell)), logic.check(cell)
    with pytest.raises(ValueError, match=re.escape(words)):
        logic.states(cell)


def test_an_oscillating_rule_never_settles():
    with pytest.raises(ValueError, match="never settle"):
        logic.settle(state_cell("X", "!Y"), {"A": 0})


def test_an_edge_with_no_start_has_no_bench():
    """Y = A|Y sets on A and never resets: the A fall switches Y from no state."""
    with pytest.raises(ValueError, match="0 start states switch Y on A fall"):
        arcs.timing_arcs(state_cell("SET_1", "A|Y"))
    with pytest.raises(CannotRun, match="0 stable states switch Y on A fall"):
        independent.functional_arcs(state_cell("SET_1", "A|Y"))


# ---------------------------------------------------------------- the characteriser's benches

def _netlist(tmp_path, text=None):
    p = tmp_path / "C2_1.spice"
    p.write_text(text or SCHEMATIC.read_text())
    return p


def test_state_bench_drives_into_its_start_before_the_measured_edge(tmp_path):
    vdd = values()["corners"][TT]["voltage_v"]
    a = arcs.timing_arcs(C2)[0]
    for edge, b0, b1 in (("rise", 0, 1), ("fall", 1, 0)):
        deck, names, points, out_edge, t_edge = arcs.arc_deck(C2, a, edge, TT, _netlist(tmp_path))
        assert out_edge == edge
        assert t_edge == pytest.approx(arcs.STATE_PRE_NS + arcs.STATE_PRE_STEP_NS)
        t0, t1 = arcs.STATE_PRE_NS, round(arcs.STATE_PRE_NS + arcs.STATE_PRE_RAMP_NS, 6)
        assert f"vside_b n_b 0 pwl(0.0n {vdd * b0:g} {t0}n {vdd * b0:g} {t1}n {vdd * b1:g})" in deck
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        assert f"vin n_a 0 pulse({v0} {v1} {t_edge}n " in deck
        assert "* into the start state " + ("!A&B&!Y from !A&!B then !A&B" if edge == "rise" else
                                            "A&!B&Y from A&B then A&!B") in deck
        for i, j, *_ in points:
            assert f"meas tran b{i}{j}_y find v(n_y) at={t_edge}n" in deck
            assert f"b{i}{j}_y" in names
            assert f"meas tran q{i}{j} integ i(vpwr) from={t_edge}n" in deck


def test_combinational_decks_are_as_they_were(tmp_path):
    """INV_2's benches keep their edge at T_DELAY_NS, constant side inputs, no start check."""
    req = arcs.Request("INV_2", _netlist(tmp_path, ".subckt INV_2 A Y VPWR VGND\n.ends\n"), TT, 1.0)
    for j in arcs._jobs(req):
        if j.meta["kind"] == "arc":
            assert j.meta["t_edge"] == arcs.T_DELAY_NS
            assert "meas tran b" not in j.deck and "pwl" not in j.deck
            assert f"from={arcs.T_DELAY_NS}n" in j.deck


# The state window's step: the smaller of a twentieth of the ramp and the load term, at least
# STATE_STEP_MIN_NS. Each case has the other terms on the far side, in both orders.
@pytest.mark.parametrize("tin,load,governs", [
    (0.04, 0.06, "ramp"),       # ramp/20 = 3.3 ps < load term 12 ps
    (1.5, 0.025, "load"),       # load term 5 ps < ramp/20 125 ps
    (0.3, 0.0005, "floor"),     # load term 0.1 ps < 2 ps < ramp/20 25 ps
    (0.01, 0.06, "floor"),      # ramp/20 0.83 ps < 2 ps < load term 12 ps
])
def test_state_window_step_smaller_of_ramp_and_load_at_least_the_floor(tin, load, governs):
    ramp, tstop, step = arcs._window(tin, load, 1, 0.2, state=True)
    want = {"ramp": tin / 0.6 / 20, "load": arcs.STATE_STEP_NS_PER_PF_X1 * load,
            "floor": arcs.STATE_STEP_MIN_NS}[governs]
    assert step == pytest.approx(want, rel=1e-3)
    assert tstop == pytest.approx(0.2 + tin / 0.6 + arcs.STATE_SETTLE_NS + arcs.STATE_SETTLE_NS_PER_PF_X1 * load,
                                  abs=1e-3)
    others = [tin / 0.6 / 20, arcs.STATE_STEP_NS_PER_PF_X1 * load, arcs.STATE_STEP_MIN_NS]
    assert all(abs(step - o) > 1e-6 for o in others if abs(o - want) > 1e-9)


def _fake(jobs, vdd, held_ok=True):
    """Made-up results of every session: each output ends on its rail and starts on its
    held one; leakage copies sit in their states."""
    out = {}
    for j in jobs:
        m, r = j.meta, {}
        if m["kind"] == "leakage":
            for s, (st, _) in enumerate(arcs.leakage_states(C2)):
                r[f"k{s}"] = 1e-12
                r[f"o{s}_y"] = vdd * st["Y"]
        else:
            rail = vdd if m["out_edge"] == "rise" else 0.0
            for i, jj, tin, load, tend in m["points"]:
                k = f"{i}{jj}"
                r.update({f"d{k}": 1e-10, f"s{k}": 5e-11, f"q{k}": -1e-15, f"l{k}": 0.0,
                          f"y{k}": rail, f"c{k}": 1e-17, f"b{k}_y": vdd - rail})
        out[j.name] = r
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_start_check_each_side(tmp_path, edge, side, frac, ok):
    """The held output just inside / just past FINAL_TOL of its rail, on either side, at one
    point of one bench while every other bench and point starts on its rail."""
    vdd = values()["corners"][TT]["voltage_v"]
    req = arcs.Request("C2_1", _netlist(tmp_path), TT, 13.0)
    jobs = arcs._jobs(req)
    res = _fake(jobs, vdd)
    job = next(j for j in jobs if j.meta.get("edge") == edge and j.meta["arc"].related_pin == "B")
    held = vdd if edge == "fall" else 0.0
    res[job.name]["b23_y"] = held + side * frac * arcs.FINAL_TOL * vdd
    if ok:
        arcs._assemble(req, jobs, res)
    else:
        with pytest.raises(CannotRun) as e:
            arcs._assemble(req, jobs, res)
        state = {"rise": "A&!B&!Y", "fall": "!A&B&Y"}[edge]       # the B arc's starts
        assert f"{job.name} point 23, before the measured B {edge}: not in the state {state}" in str(e.value)


def test_a_bench_in_the_wrong_state_cannot_run(tmp_path):
    vdd = values()["corners"][TT]["voltage_v"]
    req = arcs.Request("C2_1", _netlist(tmp_path), TT, 13.0)
    jobs = arcs._jobs(req)
    res = _fake(jobs, vdd)
    job = next(j for j in jobs if j.meta.get("edge") == "rise" and j.meta["arc"].related_pin == "A")
    res[job.name]["bn_y"] = vdd                   # Y high before A rises: the wrong state
    with pytest.raises(CannotRun, match=re.escape(
            f"{job.name} point n, before the measured A rise: not in the state !A&B&!Y: Y at 1.8 V")):
        arcs._assemble(req, jobs, res)


@pytest.mark.parametrize("state", [1, 4, 5])
def test_leakage_copy_in_the_wrong_state_cannot_run(tmp_path, state):
    vdd = values()["corners"][TT]["voltage_v"]
    req = arcs.Request("C2_1", _netlist(tmp_path), TT, 13.0)
    jobs = arcs._jobs(req)
    res = _fake(jobs, vdd)
    job = next(j for j in jobs if j.meta["kind"] == "leakage")
    res[job.name][f"o{state}_y"] = vdd - res[job.name][f"o{state}_y"]
    with pytest.raises(CannotRun, match=re.escape(f"(state {state}): not in the state "
                                                  f"{logic.when(C2, C2_STATES[state])}")):
        arcs._assemble(req, jobs, res)


def test_state_leakage_deck_holds_each_state_and_adds_nothing(tmp_path):
    from test_unmet import leakage_bench_problems
    deck, names = arcs.state_leakage_deck(C2, TT, _netlist(tmp_path))
    vdd = values()["corners"][TT]["voltage_v"]
    assert leakage_bench_problems(deck, values()["liberty"]["leakage_gmin_max"]) == []
    for s, st in enumerate(C2_STATES):
        assert f".nodeset v(n_y_s{s})={vdd if st['Y'] else 0.0}" in deck
        assert f"vin_a_s{s} n_a_s{s} 0 {vdd if st['A'] else 0.0}" in deck
        assert {f"k{s}", f"o{s}_y"} <= set(names)
    assert deck.count("\nop\n") == 1


def test_sessions_longest_first(tmp_path):
    req = arcs.Request("C2_1", _netlist(tmp_path), TT, 13.0)
    inv_net = tmp_path / "INV_2.spice"
    inv_net.write_text(".subckt INV_2 A Y VPWR VGND\n.ends\n")
    inv = arcs.Request("INV_2", inv_net, TT, 1.0)
    jobs = arcs._jobs(inv) + arcs._jobs(req)
    order = [j.name for j in sorted(jobs, key=arcs._longest_first)]
    assert [n.split("__")[-1] for n in order[:4]] == ["arc0_A_Y_rise", "arc0_A_Y_fall", "arc1_B_Y_rise",
                                                      "arc1_B_Y_fall"]
    assert all("C2_1" in n for n in order[:4]) and order[-2:] == [jobs[0].name, jobs[3].name]


OR2 = """* not a C-element: an OR gate under C2_1's name, for a bench whose start is wrong
.SUBCKT C2_1 A B Y VPWR VGND
XN1 zn A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 zn B VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XP1 p1 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2 zn B p1 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN3 Y zn VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XP3 Y zn VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS C2_1
"""


def test_ngspice_bench_of_a_cell_not_in_its_start_cannot_run(tmp_path):
    """ngspice on an OR gate under C2_1's name: driven into the start of the A rise (A low,
    B high), its output is already high; the bench cannot run, naming itself and the state.
    The same request on the schematic C-element of tests/cases/c2_1 runs."""
    req = arcs.Request("C2_1", _netlist(tmp_path, OR2), TT, 13.0, at=(), leakage=False)
    with pytest.raises(CannotRun) as e:
        arcs.characterise_many([req], 3, tmp_path / "or2")
    m = re.search(r"C2_1__tt_025C_1v80__arc\d_[AB]_Y_rise point n, before the measured [AB] rise: "
                  r"not in the state (!A&B|A&!B)&!Y: Y at ([\d.]+) V", str(e.value))
    assert m and float(m.group(2)) > 0.5 * values()["corners"][TT]["voltage_v"], str(e.value)
    good = arcs.Request("C2_1", SCHEMATIC, TT, 13.0, at=(), leakage=True)
    d = arcs.characterise_many([good], 3, tmp_path / "good")[0]
    assert [(a["related_pin"], a["timing_sense"]) for a in d["arcs"]] == [("A", "positive_unate"),
                                                                         ("B", "positive_unate")]
    assert [x["when"] for x in d["leakage"]] == [logic.when(C2, s) for s in C2_STATES]


# ---------------------------------------------------------------- the independent bench's own reading

def test_independent_reads_the_rule_its_own_way():
    assert independent.holds_state(C2) and not independent.holds_state(INV)
    assert sorted(map(key, independent.stable_states(C2))) == sorted(map(key, logic.states(C2)))
    assert independent.input_states(C2) == independent.stable_states(C2)
    got = independent.functional_arcs(C2)
    assert [(i, p) for i, p, _ in got] == [("A", "Y"), ("B", "Y")]
    for (inp, pin, starts), a in zip(got, arcs.timing_arcs(C2)):
        for edge in ("rise", "fall"):
            st = a.start(edge)
            assert starts[edge] == {"side": dict(st.side), "held": dict(st.held)}


def test_independent_start_sequence():
    p = _plan()
    a = p["cells"]["C2_1"]["arcs"][0]
    assert independent.start_sequence(C2, a) == ({"B": 0}, [{"B": 1}], [{"B": 0}])
    b = p["cells"]["C2_1"]["arcs"][1]
    assert independent.start_sequence(C2, b) == ({"A": 0}, [{"A": 1}], [{"A": 0}])


def _plan():
    path = liberty.lib_path(TT)
    return independent.plan(liberty.read(path), TT, str(path))


# Copies of unequal slowest ramp, largest load and number of side changes, in both orders:
# the half takes the greatest of each, each copy's energy window its own.
@pytest.mark.parametrize("order", [0, 1])
def test_independent_state_run_takes_the_greatest_of_each(order):
    p = _plan()
    a = p["cells"]["C2_1"]["arcs"][0]
    pts = [[1.5, 0.0005], [0.01, 0.06]]
    a["points"] = pts if order == 0 else pts[::-1]
    h = p["header"]
    cs, half = independent.copies(p, "C2_1", [a])
    want = (independent.ramp_time_s(h, 1.5, "rise") + independent.SETTLE_S
            + independent.STATE_SETTLE_S_PER_F_X1 * 0.06e-12 + independent.PRE_LEAD_S)
    assert half == pytest.approx(want, rel=1e-9)
    for c in cs:
        tin, load = c["point"]
        assert c["window_s"] == pytest.approx(
            max(c["ramp_rise_s"], c["ramp_fall_s"]) + independent.SETTLE_S
            + independent.STATE_SETTLE_S_PER_F_X1 * load * 1e-12, rel=1e-9)
    t_rise, t_stop, t_fall, t_end = independent.run_times(cs, half)
    assert t_rise == pytest.approx(independent.T_START_S + independent.PRE_LEAD_S)
    assert t_stop == pytest.approx(t_fall - independent.PRE_LEAD_S) and t_end == pytest.approx(t_fall + half)


def _pwl(text):
    tok = [float(x) for x in text.split()]
    return list(zip(tok[::2], tok[1::2]))


def fake_c_element(mode="good", delay_s=10e-12):
    """A stand-in for ngspice on C2_1 (no simulator, no kit): the leakage copies sit at their
    .nodeset levels, 1 pA each; in the transient runs each copy's output follows its
    measured input 10 ps late (the C-element's output in the bench's sequence). mode
    "high_before_rise": the output already high during the rise half's start; "low_before_fall":
    low as the fall starts; "leak_flipped": the leakage copy of state 4 (A&!B&Y, in the
    bench's own order) at the other rail."""
    def run(cmd, cwd, **kw):
        deck = (Path(cwd) / "bench.sp").read_text()
        if "wrdata leak_max.txt" in deck:
            names = re.search(r"^wrdata leak_max.txt (.*)$", deck, re.M).group(1).split()
            vdd = float(re.search(r"^vdd_s0 \S+ 0 (\S+)$", deck, re.M).group(1))
            nodeset = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", deck, re.M))
            vals = []
            for n in names:
                if n.startswith("i("):
                    vals.append(-1e-12)
                else:
                    v = float(nodeset[n[2:-1]])
                    vals.append(vdd - v if mode == "leak_flipped" and n == "v(y_s4)" else v)
            for f in ("leak_max.txt", "leak_low.txt"):
                (Path(cwd) / f).write_text(" ".join(names) + "\n" + " ".join(map(str, vals)) + "\n")
        else:
            vdd = float(re.search(r"^vdd_t0 \S+ 0 (\S+)$", deck, re.M).group(1))
            vins = {int(k): (node, _pwl(p)) for k, node, p in
                    re.findall(r"^vin_t(\d+) (\S+) 0 pwl\(([^)]*)\)$", deck, re.M)}
            outs = {int(k): node for k, node in re.findall(r"^cload_t(\d+) (\S+) 0 ", deck, re.M)}
            t_end = max(p[-1][0] for _, p in vins.values())
            t = np.unique(np.concatenate([np.arange(0.0, t_end, 2e-12), [t_end],
                                          *[[x for x, _ in p] for _, p in vins.values()],
                                          *[[x + delay_s for x, _ in p] for _, p in vins.values()]]))
            t = t[t <= t_end]
            names, cols = ["time"], [t]
            for k in sorted(vins):
                node, pts = vins[k]
                xs, ys = zip(*pts)
                vin = np.interp(t, xs, ys)
                vout = np.interp(t - delay_s, xs, ys)
                t_rise, t_fall = xs[1], xs[3]
                if mode == "high_before_rise":
                    vout = np.where(t <= t_rise + 1e-12, vdd, vout)
                elif mode == "low_before_fall":
                    vout = np.where((t > t_fall - 50e-12) & (t <= t_fall + 1e-12), 0.0, vout)
                names += [f"v({node})", f"v({outs[k]})", f"i(vdd_t{k})", f"i(vin_t{k})"]
                cols += [vin, vout, np.zeros_like(t), np.zeros_like(t)]
            np.savetxt(Path(cwd) / "wave.txt", np.column_stack(cols), header=" ".join(names), comments="")
        return SimpleNamespace(returncode=0, stdout="Circuit: fake\n" + independent.END_MARKER + "\n")
    return run


@pytest.fixture
def fake_c2(monkeypatch, tmp_path):
    def use(mode):
        net = tmp_path / "C2_1.spice"
        net.write_text(".subckt C2_1 Y A VPWR B VGND\n.ends\n")      # Magic's order: bound by name
        monkeypatch.setenv("PDK_ROOT", "/nokit")
        monkeypatch.setattr(independent, "extract", lambda gds, top, corner, workdir: net)
        monkeypatch.setattr(independent.shutil, "which", lambda name: "/bin/false")
        monkeypatch.setattr(independent, "subprocess",
                            SimpleNamespace(run=fake_c_element(mode), PIPE=-1, STDOUT=-2, DEVNULL=-3,
                                            TimeoutExpired=TimeoutError))
    return use


def test_independent_bench_measures_a_made_up_c_element(tmp_path, fake_c2):
    """The control: an output that follows the measured input 10 ps late is measured as a
    positive-unate arc of delay 10 ps on both edges of both arcs, from the start states its
    side inputs drive it into; six leakage states."""
    fake_c2("good")
    p = _plan()
    r = independent.measure_cell(p, "C2_1", tmp_path / "C2_1.gds", tmp_path / "run")
    for key_ in ("A->Y", "B->Y"):
        a = r["arcs"][key_]
        assert a["sense"] == "positive_unate" and len(a["points"]) == 5
        for f in a["points"].values():
            assert f["cell_rise"] == pytest.approx(0.01, abs=2e-5)
            assert f["cell_fall"] == pytest.approx(0.01, abs=2e-5)
    assert sorted(map(key, [x["state"] for x in r["leakage"]])) == sorted(map(key, C2_STATES))
    deck = (tmp_path / "run" / "C2_1" / "transient_A_Y" / "bench.sp").read_text()
    assert re.search(r"^x_t0 y_t0 a_t0 vpwr_t0 b_t0 0 C2_1$", deck, re.M), deck
    t_rise = independent.T_START_S + independent.PRE_LEAD_S
    pts = _pwl(re.search(r"^vside_b_t0 \S+ 0 pwl\(([^)]*)\)$", deck, re.M).group(1))
    vdd = values()["corners"][TT]["voltage_v"]
    assert pts[0] == (0.0, 0.0) and pts[1] == pytest.approx((t_rise - independent.PRE_LEAD_S, 0.0))
    assert pts[2] == pytest.approx((t_rise - independent.PRE_LEAD_S + independent.PRE_RAMP_S, vdd))
    assert pts[-1][1] == 0.0                       # B low again before the A fall


@pytest.mark.parametrize("mode,words", [
    ("high_before_rise", "not in the start state B&!A&!Y of the A rise: Y at 1.8 V"),
    ("low_before_fall", "not in the start state !B&A&Y of the A fall: Y at 0 V"),
    ("leak_flipped", "the copy of state A&!B&Y settled with Y at 0 V")])
def test_independent_bench_in_the_wrong_state_cannot_run(tmp_path, fake_c2, mode, words):
    fake_c2(mode)
    with pytest.raises(CannotRun, match=re.escape(words)):
        independent.measure_cell(_plan(), "C2_1", tmp_path / "C2_1.gds", tmp_path / "run")


# ---------------------------------------------------------------- Liberty

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_statetable_whens_and_explicit_arcs(corner):
    text = liberty.lib_path(corner).read_text()
    cell = text[text.index('cell ("C2_1")'):]
    cell = cell[:cell.index('\n  cell (') if '\n  cell (' in cell else len(cell)]
    assert 'statetable ("A B", "Y")' in cell
    rows = re.search(r'table : "([^;]*)";', cell).group(1).replace("\\\n", "").split(",")
    assert [r.strip() for r in rows] == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    assert 'internal_node : "Y";' in cell and "function :" not in cell
    lib = liberty.read(liberty.lib_path(corner))
    cg = lib.get_group("cell", "C2_1")
    whens = [str(g["when"]).strip('"') for g in cg.get_groups("leakage_power")]
    assert whens == [logic.when(C2, s) for s in C2_STATES]
    states = independent.stable_states(C2)
    for w in whens:
        assert len(independent._when_states(w, states, w)) == 1, w
    timing = [(str(g["related_pin"]).strip('"'), str(g["timing_sense"]), str(g["timing_type"]))
              for g in cg.get_group("pin", "Y").get_groups("timing")]
    assert timing == [("A", "positive_unate", "combinational"), ("B", "positive_unate", "combinational")]


STA_TIMING = """\
read_liberty $::env(UVKEEP_STA_LIB)
read_verilog top.v
link_design top
set_input_transition $::env(UVKEEP_TIN) [all_inputs]
set_load $::env(UVKEEP_LOAD) [get_ports y]
foreach p {a b} {
  foreach rf {rise fall} {
    report_checks -unconstrained -from [get_ports $p] -${rf}_to [get_ports y] -digits 6
  }
}
exit
"""
TOP = "module top (a, b, y);\n  input a, b;\n  output y;\n  C2_1 u (.A(a), .B(b), .Y(y));\nendmodule\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_each_arc_and_edge_with_the_tables_delay(tmp_path, corner):
    """OpenSTA, reading the committed Liberty file, times a path from each input port through
    C2_1 to its output port on each edge with the table's own delay at the nominal point
    (input transition and load set to it): the explicit arcs carry the state cell."""
    assert shutil.which("sta"), "OpenSTA (sta) is missing"
    path = liberty.lib_path(corner)
    (tmp_path / "top.v").write_text(TOP)
    (tmp_path / "t.tcl").write_text(STA_TIMING)
    n = values()["liberty"]["nominal_point"]
    env = dict(os.environ, UVKEEP_STA_LIB=str(path), UVKEEP_TIN=str(n["input_transition_ns"]),
               UVKEEP_LOAD=str(n["output_load_pf_per_drive"] * C2.drive))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"\b(error|warning)\b", out, re.I), out
    paths = re.findall(r"Startpoint: (\w+) \(input port\).*?([\^v]) u/Y \(C2_1\)\n.*?"
                       r"\s+([\d.]+)\s+data arrival time", out, re.S)
    want = liberty.nominal_delays(liberty.read(path), "C2_1")
    got = {(p.upper(), "rise" if e == "^" else "fall"): float(t) for p, e, t in paths}
    assert set(got) == {(p, e) for p in "AB" for e in ("rise", "fall")}, out
    for (p, e), t in got.items():
        assert t == pytest.approx(want[(p, "Y")][0 if e == "rise" else 1], abs=1e-6), (p, e)
    assert got[("A", "rise")] != got[("A", "fall")]


def test_opensta_reads_the_statetable_and_warns_on_a_garbled_one(tmp_path):
    path = liberty.lib_path(TT)
    assert sta.read_liberty(path).ok
    bad = tmp_path / "bad.lib"
    bad.write_text(path.read_text().replace("L L : - : L", "L Q : - : L"))
    r = sta.read_liberty(bad, tmp_path / "sta")
    assert r.exit_code == 1 and any("table input value 'Q' not recognized" in x for x in r.problems), r.summary()


# ---------------------------------------------------------------- Verilog

def test_udp_rows_follow_the_rule():
    text = verilog.verilog_path().read_text()
    body = re.search(r"primitive uvkeep_C2_1_Y \(Y, A, B\);(.*?)endprimitive", text, re.S).group(1)
    rows = re.findall(r"^\s+([01x]) ([01x]) : ([01x]) : ([01x]);$", body, re.M)
    assert len(rows) == 27
    for a, b, y, nxt in rows:
        outs = {logic.value(C2.function["Y"], {"A": int(aa), "B": int(bb), "Y": int(yy)})
                for aa in ((0, 1) if a == "x" else (a,)) for bb in ((0, 1) if b == "x" else (b,))
                for yy in ((0, 1) if y == "x" else (y,))}
        assert nxt == (str(outs.pop()) if len(outs) == 1 else "x"), (a, b, y, nxt)


TB = r"""
`timescale 1ns / 10fs
module tb;
  reg a, b, vpwr; wire y;
  C2_1 dut (.A(a), .B(b), .Y(y), .VPWR(vpwr), .VGND(1'b0));
  realtime t0;
  task edge_of(input integer which, input v);
    begin
      t0 = $realtime;
      if (which == 0) a = v; else b = v;
      @(y) $display("UVK %s %s %0.6f %b", which == 0 ? "A" : "B", v ? "RISE" : "FALL", $realtime - t0, y);
      #5;
    end
  endtask
  initial begin
    vpwr = 1; a = 0; b = 0; #5 $display("UVK START %b", y);
    b = 1; #5 $display("UVK HOLD !A&B %b", y);
    edge_of(0, 1);
    b = 0; #5 $display("UVK HOLD A&!B %b", y);
    edge_of(0, 0);
    a = 1; #5 $display("UVK HOLD A&!B %b", y);
    edge_of(1, 1);
    a = 0; #5 $display("UVK HOLD !A&B %b", y);
    edge_of(1, 0);
    vpwr = 0; #1 $display("UVK UNPOWERED %b", y);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("power_pins", [False, True])
def test_icarus_holds_state_and_applies_each_arcs_delays(tmp_path, power_pins):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    v = verilog.verilog_path()
    (tmp_path / "tb.v").write_text(TB)
    cmd = ["iverilog", "-gspecify", "-Wall", "-o", str(tmp_path / "sim"), str(v), str(tmp_path / "tb.v")]
    if power_pins:
        cmd.insert(1, "-DUSE_POWER_PINS")
    c = subprocess.run(cmd, capture_output=True, text=True)
    assert c.returncode == 0 and "error" not in c.stderr.lower(), c.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = re.findall(r"^UVK (.*)$", r.stdout, re.M)
    assert lines[:2] == ["START 0", "HOLD !A&B 0"]
    holds = [l for l in lines if l.startswith("HOLD")]
    assert holds == ["HOLD !A&B 0", "HOLD A&!B 1", "HOLD A&!B 0", "HOLD !A&B 1"]
    spec = verilog.specify_delays(v.read_text())
    for pin in "AB":
        rise, fall = spec[("C2_1", pin, "Y")]
        got = {m[0]: (float(m[1]), m[2]) for m in re.findall(rf"^{pin} (RISE|FALL) ([\d.]+) (\w)$", "\n".join(lines), re.M)}
        assert got["RISE"] == (pytest.approx(rise, abs=1e-5), "1")
        assert got["FALL"] == (pytest.approx(fall, abs=1e-5), "0")
    assert lines[-1] == ("UNPOWERED x" if power_pins else "UNPOWERED 0")


# ---------------------------------------------------------------- the rise/fall report

def test_report_lists_every_c_element_arc_at_both_corners():
    text = committed("reports", "rise_fall.txt").read_text()
    band = values()["c_element"]["rise_fall_ratio"]
    assert f"# C-elements: rise/fall ratio band {band[0]} to {band[1]} on every arc" in text
    for corner in CORNERS:
        rows = report.ratios(liberty.lib_path(corner), report.C_ELEMENT)
        assert [(c, a, p) for c, a, p, *_ in rows] == [("C2_1", "A", "Y"), ("C2_1", "B", "Y")]
        for c, a, p, rise, fall, r in rows:
            assert re.search(rf"^{corner} C2_1 {a}->Y rise {rise * 1e3:.2f} ps fall {fall * 1e3:.2f} ps "
                             rf"ratio {r:.3f}$", text, re.M)
        bad = report.outside(rows, band)
        assert f"{corner} C-element arcs outside the band: " + (
            ", ".join(f"{c} {a}->{p} {r:.3f}" for c, a, p, _, _, r in bad) or "none") in text
        assert not [r for r in report.ratios(liberty.lib_path(corner)) if r[0] == "C2_1"]   # not a static row


def test_c_element_band_names_each_side(monkeypatch):
    rows = {"tt": [("C2_1", "A", "Y", 1, 1, 0.849), ("C2_1", "B", "Y", 1, 1, 1.0)],
            "ss": [("C2_1", "A", "Y", 1, 1, 1.0), ("C2_1", "B", "Y", 1, 1, 1.151)]}
    monkeypatch.setattr(report, "ratios", lambda path, family="": rows[path] if family else [])
    assert report.c_element_misses({"tt": "tt", "ss": "ss"}) == [("tt", "C2_1", "A", "Y", 0.849),
                                                                ("ss", "C2_1", "B", "Y", 1.151)]
    rows["tt"][0] = ("C2_1", "A", "Y", 1, 1, 0.85)
    rows["ss"][1] = ("C2_1", "B", "Y", 1, 1, 1.15)
    assert report.c_element_misses({"tt": "tt", "ss": "ss"}) == []


def test_a_when_naming_no_pin_of_the_cell_cannot_run(tmp_path):
    """A `when` of C2_1 naming a pin it does not have: the gate cannot run, naming the
    `when`; the same file with the `when` as written passes against the same figures."""
    from bench_figures import figures_of
    path = liberty.lib_path(TT)
    ind = figures_of(path, TT)
    ok = liberty.check(path, TT, regenerated=path, independent=ind)
    assert ok.ok, ok.summary()
    bad = tmp_path / "bad.lib"
    bad.write_text(path.read_text().replace('when : "A&!B&Y";', 'when : "A&!B&Z";'))
    r = liberty.check(bad, TT, regenerated=bad, independent=ind)
    assert r.exit_code == 2 and "when 'A&!B&Z' is not a function of the cell's inputs" in r.cannot_run, r.summary()


def test_a_bench_from_a_wrong_side_state_cannot_run(tmp_path):
    """C2_1's A rise measured while B is low (a wrong side state: the A rise switches Y only
    while B is high): the bench starts where it says (A and B low force Y low), Y never rises,
    and the session cannot run for want of its delay; the right side state runs. A table
    from a wrong side state of a C-element is never written."""
    vdd = values()["corners"][TT]["voltage_v"]
    right = arcs.timing_arcs(C2)[0]
    wrong_start = logic.EdgeStart((("B", 0),), (("Y", 0),))
    wrong = arcs.Arc("A", "Y", "positive_unate", (("B", 0),),
                     (("rise", wrong_start), ("fall", right.start("fall"))))
    for arc, ok in ((right, True), (wrong, False)):
        deck, names, *_ = arcs.arc_deck(C2, arc, "rise", TT, SCHEMATIC, at=())
        job = ngspice.Job("a_rise", deck, names)
        if ok:
            r = ngspice.run(job, tmp_path / "right")
            assert abs(r["bn_y"]) <= arcs.FINAL_TOL * vdd and r["dn"] > 0
        else:
            with pytest.raises(ngspice.NgspiceError, match="missing measurements: dn"):
                ngspice.run(job, tmp_path / "wrong")
