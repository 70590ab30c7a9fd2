"""Characterisation (uvkeep library specification, sections 5.1 and 5.2).

Every table type written to Liberty is compared with the independent bench
(uvkeep.char.independent: its own Magic extraction, deck, stimulus and numpy measurement,
thresholds and units read from the file's header) at each characterisation corner, at the
nominal point and the two opposite corners of each table. The check-liberty gate makes the
same comparison with the bench's own tolerances (tests/test_liberty.py tests its limits);
here the figures are held tighter where the bench allows, and the gate's tolerances are
shown to catch a factor of 2, a swapped edge or sense, and a minimum written for a maximum
on the figures of both corners:

- cell_rise, cell_fall, rise_transition, fall_transition: 2% or 0.5 ps here (the gate: the
  values table's 5% or 2 ps). Same models, a separate extraction of the same style, a ramp
  of the same slope built from the header, and measurement from the waveform.
- rise_power, fall_power: 2% or 0.1 fJ (energies, pJ), as the gate. Rise and fall have
  opposite signs at the compared points (the kit's split), so a swap is far outside.
- rise_capacitance, fall_capacitance, capacitance: 1%, as the gate. Rise and fall are
  asserted to differ by more than twice that, so a swap is caught.
- leakage_power per state and cell_leakage_power: the gate's tolerance (1% of the bench's
  figure, plus the change the bench sees between gmin 1e-18 and the values table's
  leakage_gmin_max, under which a characteriser may run, plus gmin_max * VDD^2). The
  states differ by decades.
- timing_sense: equal to the sense the bench reads from the waveforms.
- max_capacitance: equal to the largest load of the output's own index (its definition),
  so the smallest load in its place fails. max_transition: equal to the values table's
  default_max_transition_ns on every input and output pin.
"""


import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uvkeep.cells import Cell, cell as manifest_cell
from uvkeep.char import arcs, independent, ngspice
from uvkeep.signoff import CannotRun
from uvkeep.template import values
from uvkeep.views import liberty

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
JOBS = 2
TOL = {  # (relative, absolute in the table's unit): held here, at or inside the gate's
    "cell_rise": (0.02, 0.0005), "cell_fall": (0.02, 0.0005),
    "rise_transition": (0.02, 0.0005), "fall_transition": (0.02, 0.0005),
    "rise_power": (0.02, 0.0001), "fall_power": (0.02, 0.0001),
}
TOL_CAP = 0.01


def _tol(kind, ref):
    rel, ab = TOL[kind]
    return max(rel * abs(ref), ab)


def gate_tol(h, kind, ref):
    """The gate's tolerance of a table figure (uvkeep.char.independent)."""
    if kind in independent.TIME_KINDS:
        rel, ab = independent.time_tolerance()
        return max(rel * abs(ref), ab / h["time_s"])
    return independent.energy_tolerance(h, ref)


@pytest.fixture(scope="module", params=CORNERS)
def corner_data(request):
    """(corner, the committed file parsed, the bench's figures for it)"""
    corner = request.param
    path = liberty.lib_path(corner)
    assert path.is_file(), f"{path} is missing"
    return corner, liberty.read(path), liberty.independent_figures(path, corner, jobs=JOBS)


def _logic_cells(lib):
    return [str(g.args[0]).strip('"') for g in lib.get_groups("cell")
            if manifest_cell(str(g.args[0]).strip('"')).function]


def compared_points(lib, meas, name, kind, arc=None):
    """{position: (file figure, bench figure)} of one table of a cell's arcs: its four
    corners ((row, column)) and the nominal point ("nominal", interpolated), each position
    keyed by its arc ("A->Y", position) when the cell has more than one; arc: that arc's
    alone, keyed by position."""
    h = meas.plan["header"]
    cg = lib.get_group("cell", name)
    arcs_ = meas.plan["cells"][name]["arcs"]
    out = {}
    for a in arcs_:
        key = f"{a['related_pin']}->{a['pin']}"
        if arc is not None and key != arc:
            continue
        tag = (lambda pos: pos) if arc is not None or len(arcs_) == 1 else (lambda pos, key=key: (key, pos))
        i1, i2, vals = independent.file_table(cg, a["pin"], a["related_pin"], kind)
        figs = meas.cells[name]["arcs"][key]["points"]
        for i, j in independent.table_corners(i1, i2):
            out[tag((i, j))] = (float(vals[i][j]), figs[(float(i1[i]), float(i2[j]))][kind])
        nom = independent.nominal(h, manifest_cell(name))
        out[tag("nominal")] = (liberty.interpolate(i1, i2, vals, *nom), figs[nom][kind])
    return out


def arc_keys(meas, name):
    return [f"{a['related_pin']}->{a['pin']}" for a in meas.plan["cells"][name]["arcs"]]


# ---------------------------------------------------------------- 5.2: every table type

def _table_misses(pts, kind):
    """Compared figures of a table outside the tolerance held here."""
    return [f"{kind}{pos}: {got:.6g} vs independent {ref:.6g}" for pos, (got, ref) in pts.items()
            if abs(got - ref) > _tol(kind, ref)]


@pytest.mark.parametrize("kind", list(TOL))
def test_table_against_independent_bench(corner_data, kind):
    corner, lib, meas = corner_data
    cells = _logic_cells(lib)
    assert cells, "no logic cell in the Liberty file"
    for name in cells:
        pts = compared_points(lib, meas, name, kind)
        assert len(pts) == 5 * len(arc_keys(meas, name)), f"{name}: {kind} compared at {sorted(map(str, pts))}"
        bad = _table_misses(pts, kind)
        assert not bad, f"{corner} {name}: " + "; ".join(bad)


@pytest.mark.parametrize("kind", list(TOL))
def test_tolerances_catch_a_factor_of_two(corner_data, kind):
    """Every compared figure: its tolerance here and the gate's lie under half of it."""
    corner, lib, meas = corner_data
    h = meas.plan["header"]
    for name in _logic_cells(lib):
        for pos, (_, ref) in compared_points(lib, meas, name, kind).items():
            assert _tol(kind, ref) < 0.5 * abs(ref), f"{kind}{pos}: {ref}"
            assert gate_tol(h, kind, ref) < 0.5 * abs(ref), f"{kind}{pos}: {ref}"


@pytest.mark.parametrize("kind", list(TOL))
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("outside", [False, True])
def test_table_tolerance_edges(corner_data, kind, sign, outside):
    """One figure moved just inside / just past the tolerance held here, on each side, at a
    point where the relative term governs and at one where the absolute floor governs (if
    any), the other figures exact."""
    corner, lib, meas = corner_data
    pts = compared_points(lib, meas, "INV_2", kind)
    rel, ab = TOL[kind]
    chosen = {max(pts, key=lambda p: abs(pts[p][1]))}                     # relative term
    small = [p for p in pts if rel * abs(pts[p][1]) < ab]
    if small:
        chosen.add(small[0])                                               # absolute floor
    for p in chosen:
        moved = {q: (ref, ref) for q, (_, ref) in pts.items()}            # the rest exact
        ref = pts[p][1]
        moved[p] = (ref + sign * _tol(kind, ref) * (1.02 if outside else 0.98), ref)
        assert bool(_table_misses(moved, kind)) == outside, (kind, p)


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_rise_and_fall_tell_apart(corner_data, pair):
    """A swapped edge must fall outside the tolerance (here and the gate's) at some compared
    point, on every arc of every cell."""
    corner, lib, meas = corner_data
    h = meas.plan["header"]
    close = []
    for name in _logic_cells(lib):
        for arc in arc_keys(meas, name):
            r, f = (compared_points(lib, meas, name, k, arc) for k in pair)
            for label, tol in (("here", _tol), ("the gate's", lambda k, v: gate_tol(h, k, v))):
                margins = [abs(r[p][1] - f[p][1]) - 2 * max(tol(pair[0], r[p][1]), tol(pair[1], f[p][1]))
                           for p in r]
                if max(margins) <= 0:
                    close.append(f"{name} {arc} (tolerance {label})")
    assert not close, f"{corner}: {pair[0]} and {pair[1]} too close everywhere to catch a swap: " + ", ".join(close)


@pytest.mark.parametrize("kind", list(TOL))
def test_table_corners_tell_apart(corner_data, kind):
    """A minimum written for a maximum: each table's corners of the smallest and of the
    largest transition and load lie apart by more than twice the gate's tolerance of either,
    so a table corner holding the other's figure fails."""
    corner, lib, meas = corner_data
    h = meas.plan["header"]
    for name in _logic_cells(lib):
        for arc in arc_keys(meas, name):
            pts = compared_points(lib, meas, name, kind, arc)
            corners = [p for p in pts if p != "nominal"]
            lo, hi = pts[corners[0]][1], pts[corners[-1]][1]
            assert abs(hi - lo) > 2 * max(gate_tol(h, kind, lo), gate_tol(h, kind, hi)), \
                (corner, name, arc, kind, lo, hi)


def test_timing_sense_matches_waveforms(corner_data):
    corner, lib, meas = corner_data
    for name in _logic_cells(lib):
        for a in meas.plan["cells"][name]["arcs"]:
            pin = lib.get_group("cell", name).get_group("pin", a["pin"])
            senses = [str(g["timing_sense"]) for g in pin.get_groups("timing")
                      if str(g["related_pin"]).strip('"') == a["related_pin"]]
            seen = meas.cells[name]["arcs"][f"{a['related_pin']}->{a['pin']}"]["sense"]
            assert senses == [seen], f"{corner} {name}: {senses} vs observed {seen}"


def test_pin_capacitance(corner_data):
    corner, lib, meas = corner_data
    for name in _logic_cells(lib):
        for inp, caps in meas.cells[name]["capacitance"].items():
            pin = lib.get_group("cell", name).get_group("pin", inp)
            r, f = caps["rise"], caps["fall"]
            assert TOL_CAP == independent.CAP_REL
            assert abs(r - f) > 2 * TOL_CAP * max(r, f), "rise and fall capacitance too close to catch a swap"
            for key, ref in (("rise_capacitance", r), ("fall_capacitance", f), ("capacitance", (r + f) / 2)):
                assert TOL_CAP < 0.5
                assert abs(float(pin[key]) - ref) <= TOL_CAP * ref, \
                    f"{corner} {name} {key}: {pin[key]} vs independent {ref:.6g}"


def test_leakage(corner_data):
    corner, lib, meas = corner_data
    h = meas.plan["header"]
    checked = 0
    for g in lib.get_groups("cell"):
        name = str(g.args[0]).strip('"')
        if not manifest_cell(name).inputs:
            continue
        recs = {"&".join(q if b else "!" + q for q, b in r["state"].items()): r
                for r in meas.cells[name]["leakage"]}
        lk = {str(x["when"]).strip('"'): float(x["value"]) for x in g.get_groups("leakage_power")}
        assert set(lk) == set(recs), f"{name}: states {sorted(lk)} vs {sorted(recs)}"
        tols = {w: independent.leakage_tolerance(h, corner, r) for w, r in recs.items()}
        for when, r in recs.items():
            assert tols[when] < 0.5 * abs(r["value"]), f"{when}: tolerance would not catch a factor of 2"
            assert abs(lk[when] - r["value"]) <= tols[when], \
                f"{corner} {name} leakage {when}: {lk[when]:.6g} vs independent {r['value']:.6g}"
            checked += 1
        vals = sorted(recs.values(), key=lambda r: r["value"])
        assert vals[-1]["value"] - vals[0]["value"] > 2 * max(tols.values()), "states too close to catch a swap"
        assert float(g["cell_leakage_power"]) == pytest.approx(np.mean(list(lk.values())), rel=1e-6)
    assert checked


def test_leakage_of_cells_without_logic(corner_data):
    """Tap and fill cells: area and leakage only; the bench's `op` reads no current through
    them (no devices are extracted), and the file holds 0."""
    corner, lib, meas = corner_data
    h = meas.plan["header"]
    n = 0
    for g in lib.get_groups("cell"):
        name = str(g.args[0]).strip('"')
        c = manifest_cell(name)
        if c.kind in ("tap", "fill"):
            assert float(g["area"]) > 0
            assert g.get_groups("pin") == []
            (rec,) = meas.cells[name]["leakage"]
            assert rec["state"] == {}
            assert abs(float(g["cell_leakage_power"]) - rec["value"]) <= independent.leakage_tolerance(h, corner, rec)
            n += 1
    assert n


def test_max_capacitance_is_largest_load(corner_data):
    corner, lib, _ = corner_data
    base = values()["liberty"]["output_load_base_pf"]
    for name in _logic_cells(lib):
        c = manifest_cell(name)
        for out in c.outputs:
            pin = lib.get_group("cell", name).get_group("pin", out)
            for g in pin.get_groups("timing"):
                idx2 = g.get_group("cell_rise").get_array("index_2")[0]
                assert float(pin["max_capacitance"]) == pytest.approx(max(idx2), rel=1e-9)
            assert float(pin["max_capacitance"]) == pytest.approx(max(base) * c.drive, rel=1e-9)
            assert float(pin["max_capacitance"]) != pytest.approx(min(base) * c.drive, rel=1e-3)


def test_max_transition(corner_data):
    corner, lib, _ = corner_data
    mt = values()["liberty"]["default_max_transition_ns"]
    assert float(lib["default_max_transition"]) == mt
    n = 0
    for name in _logic_cells(lib):
        for p in manifest_cell(name).inputs + manifest_cell(name).outputs:
            assert float(lib.get_group("cell", name).get_group("pin", p)["max_transition"]) == mt
            n += 1
    assert n


def test_table_index_from_values(corner_data):
    corner, lib, _ = corner_data
    v = values()["liberty"]
    for name in _logic_cells(lib):
        c = manifest_cell(name)
        for kind in TOL:
            i1, i2, vals = liberty.table(lib, name, c.outputs[0], c.inputs[0], kind)
            assert list(i1) == pytest.approx(v["input_transition_ns"])
            assert list(i2) == pytest.approx([b * c.drive for b in v["output_load_base_pf"]])
            assert vals.shape == (len(i1), len(i2))


# ---------------------------------------------------------------- worst values, both orders

def test_max_capacitance_takes_largest_in_either_order():
    assert arcs.max_capacitance([0.001, 0.12]) == 0.12
    assert arcs.max_capacitance([0.12, 0.001]) == 0.12
    with pytest.raises(ValueError):
        arcs.max_capacitance([])


# ---------------------------------------------------------------- arcs and states

def test_inv2_arc_is_negative_unate():
    a = arcs.timing_arcs(manifest_cell("INV_2"))
    assert [(x.related_pin, x.pin, x.sense) for x in a] == [("A", "Y", "negative_unate")]


def test_arcs_of_other_functions():
    sup = {"VPWR": "inout", "VGND": "inout"}
    and2 = Cell("T_AND", "x", ("A", "B", "Y", "VPWR", "VGND"),
                {"A": "input", "B": "input", "Y": "output", **sup}, {"Y": "A&B"})
    a = arcs.timing_arcs(and2)
    assert [(x.related_pin, x.sense, x.side) for x in a] == [
        ("A", "positive_unate", (("B", 1),)), ("B", "positive_unate", (("A", 1),))]
    xor2 = Cell("T_XOR", "x", ("A", "B", "Y", "VPWR", "VGND"),
                {"A": "input", "B": "input", "Y": "output", **sup}, {"Y": "A^B"})
    assert {x.sense for x in arcs.timing_arcs(xor2)} == {"non_unate"}


def test_leakage_states_cover_all_inputs():
    assert [w for _, w in arcs.leakage_states(manifest_cell("INV_2"))] == ["!A", "A"]
    assert [w for _, w in arcs.leakage_states(manifest_cell("TAP_1"))] == [""]


# ---------------------------------------------------------------- the runner

def test_parse_output_requires_every_name():
    ok = "RES a 1.5e-11\nRES b 2\nRES done 1\n"
    assert ngspice.parse_output(ok, ["a", "b"]) == {"a": 1.5e-11, "b": 2.0}
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.parse_output(ok, ["a", "b", "c"])
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.parse_output("RES a 1\n", ["a"])            # never reached its end
    with pytest.raises(ngspice.NgspiceError, match="unparsed"):
        ngspice.parse_output("RES a \nRES done 1\n", ["a"])  # echo of a failed meas
    with pytest.raises(ngspice.NgspiceError, match="error"):
        ngspice.parse_output("Error: measure  a  trig(TRIG) : out of interval\nRES a 1\nRES done 1\n", ["a"])


def _deck(meas_level):
    return ("* runner test\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 1k\n.control\ntran 10p 1n\n"
            f"meas tran tx when v(b)={meas_level} rise=1\necho \"RES tx $&tx\"\necho \"RES done 1\"\n"
            ".endc\n.end\n")


def test_runner_finds_a_measurement_and_fails_on_a_missing_one(tmp_path):
    r = ngspice.run(ngspice.Job("good", _deck(0.25), ["tx"]), tmp_path / "good")
    assert r["tx"] == pytest.approx(0.5e-9, rel=1e-3)
    assert (tmp_path / "good" / ".spiceinit").read_text().startswith("set num_threads=1")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(ngspice.Job("bad", _deck(0.75), ["tx"]), tmp_path / "bad")   # never crosses


def test_pool_gives_each_job_its_folder_and_reports_failures(tmp_path):
    jobs = [ngspice.Job(f"j{k}", _deck(0.1 * (k + 1)), ["tx"]) for k in range(3)]
    res = ngspice.run_pool(jobs, 2, tmp_path)
    assert sorted(res) == ["j0", "j1", "j2"]
    assert all((tmp_path / f"j{k}" / "bench.sp").is_file() for k in range(3))
    jobs.append(ngspice.Job("j3", _deck(0.9), ["tx"]))
    with pytest.raises(ngspice.NgspiceError, match="1 of 4"):
        ngspice.run_pool(jobs, 2, tmp_path / "again")


def test_pool_needs_one_worker_at_least(tmp_path):
    """0 workers is refused; 1 runs the jobs."""
    job = ngspice.Job("j", _deck(0.25), ["tx"])
    with pytest.raises(ValueError, match="at least 1"):
        ngspice.run_pool([job], 0, tmp_path / "none")
    assert ngspice.run_pool([job], 1, tmp_path / "one")["j"]["tx"] == pytest.approx(0.5e-9, rel=1e-3)


def _netlist(tmp_path, ports):
    p = tmp_path / "n.spice"
    p.write_text(f".subckt INV_2 {ports}\nXN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15\n.ends\n")
    return p


def test_port_order_is_checked(tmp_path):
    ngspice.check_ports(_netlist(tmp_path, "A Y VPWR VGND"), "INV_2", manifest_cell("INV_2").pins)
    with pytest.raises(ngspice.NgspiceError, match="differ from the declared order"):
        ngspice.check_ports(_netlist(tmp_path, "Y A VPWR VGND"), "INV_2", manifest_cell("INV_2").pins)


def _fake_results(jobs, vdd, rise_supply_j=None, settle=True):
    """Results of every expected measurement: output at its rail, no leakage, and a supply
    charge of C*V (output rise) or none (output fall)."""
    res = {}
    for j in jobs:
        r = {}
        for name in j.expected:
            r[name] = 1e-11
        if j.meta["kind"] == "arc":
            rail = vdd if j.meta["out_edge"] == "rise" else 0.0
            for i, jj, tin, load, tend in j.meta["points"]:
                k = f"{i}{jj}"
                r[f"y{k}"] = rail if settle else vdd / 2
                r[f"l{k}"] = 0.0
                r[f"q{k}"] = -(load * 1e-12 * vdd) if j.meta["out_edge"] == "rise" else 0.0
        res[j.name] = r
    return res


def test_energy_convention_and_settling(tmp_path):
    """A rise drawing exactly C*V^2 from VPWR writes +C*V^2/2, a fall drawing nothing writes
    -C*V^2/2 (the kit's split); an output that has not settled fails the run."""
    corner = "tt_025C_1v80"
    vdd = values()["corners"][corner]["voltage_v"]
    req = arcs.Request("INV_2", _netlist(tmp_path, "A Y VPWR VGND"), corner, 1.0)
    jobs = arcs._jobs(req)
    d = arcs._assemble(req, jobs, _fake_results(jobs, vdd))
    a = d["arcs"][0]
    loads = a["index_2"]
    for row_r, row_f in zip(a["rise_power"], a["fall_power"]):
        assert row_r == pytest.approx([0.5 * c * vdd ** 2 for c in loads], rel=1e-9)
        assert row_f == pytest.approx([-0.5 * c * vdd ** 2 for c in loads], rel=1e-9)
    with pytest.raises(ngspice.NgspiceError, match="not settled"):
        arcs._assemble(req, jobs, _fake_results(jobs, vdd, settle=False))


# ---------------------------------------------------------------- the settling limit, each side

# Just inside and just past a limit, as a fraction of it.
INSIDE, PAST = 0.99, 1.01


def _inv2_jobs(tmp_path, corner=CORNERS[0]):
    req = arcs.Request("INV_2", _netlist(tmp_path, "A Y VPWR VGND"), corner, 1.0)
    return req, arcs._jobs(req)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("out_edge,rail_frac,side", [
    ("rise", 1.0, -1), ("rise", 1.0, +1), ("fall", 0.0, +1), ("fall", 0.0, -1)],
    ids=["rise_short_of_vdd", "rise_above_vdd", "fall_above_0", "fall_below_0"])
@pytest.mark.parametrize("point", ["00", "55", "n"], ids=["first", "last", "nominal"])
@pytest.mark.parametrize("frac,ok", [(INSIDE, True), (PAST, False)], ids=["inside", "past"])
def test_characteriser_settling_limit(tmp_path, corner, out_edge, rail_frac, side, point, frac, ok):
    """One point of one session ends just inside or just past FINAL_TOL of its rail, on
    either side of it, while every other point of both sessions ends on its rail: inside
    passes, past fails on that point alone."""
    vdd = values()["corners"][corner]["voltage_v"]
    req, jobs = _inv2_jobs(tmp_path, corner)
    res = _fake_results(jobs, vdd)
    job = next(j for j in jobs if j.meta.get("out_edge") == out_edge)
    res[job.name][f"y{point}"] = vdd * (rail_frac + side * frac * arcs.FINAL_TOL)
    if ok:
        arcs._assemble(req, jobs, res)
    else:
        with pytest.raises(ngspice.NgspiceError, match="not settled") as e:
            arcs._assemble(req, jobs, res)
        assert f"{job.name}: point {point}:" in str(e.value)


def test_settling_tolerance_fits_the_table_tolerance(tmp_path):
    """Why each bench's settling limit is 0.2% of VDD, derived from the tables' own limits.
    An output that ends d*VDD short of its rail has drawn the charge C*VDD*(1 - d) from VPWR
    by the window's end instead of C*VDD: d*C*VDD^2 of supply energy is left out, 2d of the
    C*VDD^2/2 that an energy figure carries at large loads (rise_power about +C*VDD^2/2 and
    fall_power about -C*VDD^2/2 there). That part of a figure hangs on where the window
    happens to end, so it must stay under the tightest relative limit a table figure is
    held to: the values table's 1% between a committed and a regenerated figure (the
    energy tolerance of the comparison with the independent bench above is 2%). 0.2% gives
    0.4%. Delays and transitions are read at absolute thresholds (50%, 20% and 80% of VDD),
    not relative to the final level. The bound pins the limit from above only: a setting up
    to (not at) 0.5% of VDD passes here, 200 or 4.5 times the present one does not.

    The energy error is computed by the characteriser's own assembly: a rise whose supply
    charge stops d*C*VDD short, at the largest load."""
    rel = min(values()["consistency"]["liberty_regenerated_rel"],
              TOL["rise_power"][0], TOL["fall_power"][0])
    corner = CORNERS[0]
    vdd = values()["corners"][corner]["voltage_v"]
    req, jobs = _inv2_jobs(tmp_path, corner)
    full = arcs._assemble(req, jobs, _fake_results(jobs, vdd))["arcs"][0]["rise_power"][-1][-1]
    for name, tol in (("characteriser (arcs)", arcs.FINAL_TOL),
                      ("independent bench", independent.FINAL_TOL)):
        res = _fake_results(jobs, vdd)
        job = next(j for j in jobs if j.meta.get("out_edge") == "rise")
        load = job.meta["points"][-2][3]                    # (5, 5): the largest load
        res[job.name]["q55"] = -(load * 1e-12 * vdd * (1 - tol))
        short = arcs._assemble(req, jobs, res)["arcs"][0]["rise_power"][-1][-1]
        assert full == pytest.approx(0.5 * load * vdd ** 2, rel=1e-9)
        err = (full - short) / full
        assert err == pytest.approx(2 * tol, rel=1e-6)
        assert 0 < 2 * tol < rel, f"{name}: a settling limit of {tol} of VDD leaves {err:.2%} of an energy figure"


def test_decks_keep_the_kit_path_out(tmp_path):
    req = arcs.Request("INV_2", _netlist(tmp_path, "A Y VPWR VGND"), "ss_100C_1v60", 1.0)
    for j in arcs._jobs(req):
        assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in j.deck
        assert ".temp 100" in j.deck


# ---------------------------------------------------------------- a cell outside the manifest, at a few points

def _foreign(tmp_path):
    """A cell description of a kit-like inverter (bulk pins VPB VNB, the kit's pin order)."""
    pins = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    c = Cell("nokit_inv_2", "", pins, {"A": "input", "Y": "output", "VGND": "inout", "VNB": "inout",
                                       "VPB": "inout", "VPWR": "inout"}, {"Y": "(!A)"}, drive=2)
    p = tmp_path / "nokit.spice"
    p.write_text(f".subckt nokit_inv_2 {' '.join(pins)}\n"
                 "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    return c, p


def test_foreign_cell_ties_bulk_pins_and_runs_only_the_points(tmp_path):
    """A cell description outside the manifest: its bulk pins tied to the rails in every
    deck; with `at`, each arc session simulates those points and the nominal point only,
    and the figures come back per point, not as tables."""
    c, net = _foreign(tmp_path)
    corner = CORNERS[0]
    vdd = values()["corners"][corner]["voltage_v"]
    nom = arcs.nominal_point(c.drive)
    req = arcs.Request(c, net, corner, at=((0.04, 0.02),))
    jobs = arcs._jobs(req)
    assert [j.meta["kind"] for j in jobs] == ["leakage", "arc", "arc"]
    for j in jobs:
        assert "xdut n_a vgnd vgnd vpwr vpwr n_y nokit_inv_2" in j.deck
        if j.meta["kind"] == "arc":
            assert [(p[0], p[2], p[3]) for p in j.meta["points"]] == [("p", 0.04, 0.02), ("n", *nom)]
            assert j.deck.count("\ntran ") == 2
    d = arcs._assemble(req, jobs, _fake_results(jobs, vdd))
    a = d["arcs"][0]
    assert (a["related_pin"], a["pin"], a["timing_sense"]) == ("A", "Y", "negative_unate")
    assert set(a["at"]) == {(0.04, 0.02), nom} and "cell_rise" not in a
    for figs in a["at"].values():
        assert set(figs) == set(TOL)
    assert a["at"][(0.04, 0.02)]["rise_power"] == pytest.approx(0.5 * 0.02 * vdd ** 2, rel=1e-9)
    assert d["pins"]["A"]["capacitance"] > 0 and "cell_leakage_nw" in d
    # without the leakage session
    req = arcs.Request(c, net, corner, at=(), leakage=False)
    jobs = arcs._jobs(req)
    assert [j.meta["kind"] for j in jobs] == ["arc", "arc"]
    d = arcs._assemble(req, jobs, _fake_results(jobs, vdd))
    assert "cell_leakage_nw" not in d and set(d["arcs"][0]["at"]) == {nom}
    with pytest.raises(ValueError, match="whole tables has a leakage session"):
        arcs._jobs(arcs.Request(c, net, corner, leakage=False))


def test_foreign_cell_port_order_is_checked(tmp_path):
    c, net = _foreign(tmp_path)
    net.write_text(net.read_text().replace("A VGND VNB VPB VPWR Y", "A VGND VPB VNB VPWR Y"))
    with pytest.raises(ngspice.NgspiceError, match="differ from the declared order"):
        arcs._jobs(arcs.Request(c, net, CORNERS[0], at=()))


# ---------------------------------------------------------------- windows: the least step, the greatest load

def test_arc_window_step_is_the_smaller():
    """The time step is the smaller of 1 ps and a twentieth of the ramp: a fast ramp takes
    the ramp's share, a slow one the 1 ps cap."""
    fast, slow = 0.01, 0.3                          # ramps 0.0167 ns and 0.5 ns
    assert arcs._window(fast, 0.001, 1)[2] == pytest.approx(fast / 0.6 / 20, rel=1e-3)
    assert arcs._window(slow, 0.001, 1)[2] == pytest.approx(1e-3)


@pytest.mark.parametrize("drive,div", [(0, 1), (1, 1), (4, 4)])
def test_arc_window_settling_per_drive(drive, div):
    """The load term of the window divides by the drive, or by 1 for a cell of drive 0."""
    ramp, tstop, _ = arcs._window(0.1, 0.04, drive)
    want = arcs.T_DELAY_NS + ramp + arcs.SETTLE_NS + arcs.SETTLE_NS_PER_PF_X1 * 0.04 / div
    assert tstop == pytest.approx(want, abs=1e-3)


# ---------------------------------------------------------------- the independent bench: pieces

def test_crossing_in_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    up = np.array([0.0, 0.0, 1.0, 1.0])
    assert independent.crossing(t, up, 0.5, 0, 3, +1) == pytest.approx(1.5)
    assert independent.crossing(t, 1 - up, 0.5, 0, 3, -1) == pytest.approx(1.5)
    with pytest.raises(CannotRun):
        independent.crossing(t, up, 0.5, 0, 3, -1)


def test_crossing_outside_the_window_fails():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    up = np.array([0.0, 0.0, 1.0, 1.0])
    with pytest.raises(CannotRun):
        independent.crossing(t, up, 0.5, 2.0, 3.0, +1)        # the edge lies before the window
    with pytest.raises(CannotRun):
        independent.crossing(t, up, 0.5, 0.0, 1.0, +1)        # the edge lies after the window
    assert independent.crossing(t, up, 0.5, 1.0, 2.0, +1) == pytest.approx(1.5)   # ends on its points
    with pytest.raises(CannotRun):
        independent.crossing(t, 1 - up, 0.5, 0, 3, +1)        # a falling wave has no rise


def test_trapezoid_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([1.0, 1.0, 1.0])
    assert independent.trapezoid(t, y, 0.25, 1.5) == pytest.approx(1.25)


def test_independent_reader_rejects_a_garbled_file(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a) v(y)\n0 0 1.8\n1e-9 1.8\n")
    with pytest.raises(CannotRun, match="unreadable waveform"):
        independent.read_waves(p)
    p.write_text("time v(a) v(y)\n0 0\n1e-9 1.8\n")
    with pytest.raises(CannotRun, match="names but"):
        independent.read_waves(p)
    with pytest.raises(CannotRun, match="wrote no"):
        independent.read_waves(tmp_path / "absent.txt")


HEADER = """library ("t") {
  time_unit : "1ns";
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
}
"""


def _header(tmp_path, text):
    p = tmp_path / "h.lib"
    p.write_text(text)
    return independent.header(liberty.read(p), str(p))


def test_header_read_from_the_file(tmp_path):
    h = _header(tmp_path, HEADER)
    assert h["time_s"] == 1e-9 and h["cap_f"] == 1e-12 and h["leakage_w"] == 1e-9
    assert h["energy_j"] == pytest.approx(1e-12)                   # pF * V^2
    assert h["output_threshold_pct_fall"] == 0.5 and h["slew_upper_threshold_pct_rise"] == 0.8
    other = (HEADER.replace('"1ns"', '"1ps"').replace('(1, "pf")', '(1, "ff")')
             .replace('"1nW"', '"1pW"').replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
             .replace("slew_derate_from_library : 1", "slew_derate_from_library : 0.5"))
    h = _header(tmp_path, other)
    assert (h["time_s"], h["cap_f"], h["leakage_w"], h["slew_derate"]) == (1e-12, 1e-15, 1e-12, 0.5)
    assert h["energy_j"] == pytest.approx(1e-15)                   # fF * V^2
    assert h["output_threshold_pct_fall"] == pytest.approx(0.4)
    assert independent.unit_word(h, "time") == "ps" and independent.unit_word(h, "energy") == "fJ"


@pytest.mark.parametrize("name", list(independent.THRESHOLDS) + ["slew_derate_from_library", "time_unit",
                                                                  "voltage_unit", "leakage_power_unit",
                                                                  "capacitive_load_unit"])
def test_header_missing_entry_cannot_run(tmp_path, name):
    text = "\n".join(ln for ln in HEADER.splitlines() if not ln.strip().startswith(name + " "))
    assert text != HEADER.strip("\n")
    with pytest.raises(CannotRun, match=re.escape(f"the header has no {name}")):
        _header(tmp_path, text)


@pytest.mark.parametrize("old,new,words", [
    ('"1ns"', '"1nx"', "time_unit"), ('"1nW"', '"1nV"', "leakage_power_unit"),
    ('(1, "pf")', '(1, "qf")', "capacitive_load_unit"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 80",
     "slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise"),
    ("output_threshold_pct_rise : 50", "output_threshold_pct_rise : 100", "output_threshold_pct_rise 100"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0", "slew_derate_from_library 0")])
def test_header_garbled_entry_cannot_run(tmp_path, old, new, words):
    with pytest.raises(CannotRun, match=re.escape(words)):
        _header(tmp_path, HEADER.replace(old, new))


def test_rc_styles_pair_with_the_corners():
    """The extraction style of each corner is the one the values table's rc names (nom, max,
    min: Magic's ngspice(), ngspice(hrhc), ngspice(lrlc))."""
    rc = {c: v["rc"] for c, v in values()["corners"].items()}
    assert {independent.RC_STYLE[r] for r in rc.values()} == {"ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"}
    assert independent.RC_STYLE == {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}


def test_arcs_from_the_function():
    sup = {"VPWR": "inout", "VGND": "inout"}
    and2 = Cell("T_AND", "x", ("A", "B", "Y", "VPWR", "VGND"),
                {"A": "input", "B": "input", "Y": "output", **sup}, {"Y": "A&B"})
    assert independent.functional_arcs(and2) == [("A", "Y", {"B": 1}), ("B", "Y", {"A": 1})]
    assert independent.functional_arcs(manifest_cell("INV_2")) == [("A", "Y", {})]
    xor2 = Cell("T_XOR", "x", ("A", "B", "Y", "VPWR", "VGND"),
                {"A": "input", "B": "input", "Y": "output", **sup}, {"Y": "A^B"})
    with pytest.raises(CannotRun, match="2 side-input states sensitise"):
        independent.functional_arcs(xor2)


# ---------------------------------------------------------------- the independent bench, on made-up waveforms

TT = CORNERS[0]


def _plan(corner=TT):
    path = liberty.lib_path(corner)
    return independent.plan(liberty.read(path), corner, str(path))


def _pwl_points(text):
    tok = text.split()
    return [(float(tok[k]), float(tok[k + 1])) for k in range(0, len(tok), 2)]


def fake_ngspice(mode="good", delay_s=10e-12, levels=None):
    """A stand-in for ngspice that reads the bench's deck and writes what the bench expects:
    for the leakage deck, a supply current of -1 pA per state at each gmin; for the transient
    deck, the waveforms of an ideal inverter with a fixed delay (or a fault of kind `mode`).
    No simulator and no kit data. levels: {copy: (low, high)} output levels of those copies
    as fractions of VDD (the others swing from 0 to VDD)."""
    def run(cmd, cwd, **kw):
        deck = (Path(cwd) / "bench.sp").read_text()
        out = "Circuit: fake\n"
        if "wrdata leak_max.txt" in deck:
            states = len(re.findall(r"^vdd_s\d+ ", deck, re.M))
            for f in ("leak_max.txt", "leak_low.txt"):
                (Path(cwd) / f).write_text(" ".join(f"i(vdd_s{s})" for s in range(states)) + "\n"
                                           + " ".join("-1e-12" for _ in range(states)) + "\n")
        else:
            vdd = float(re.search(r"^vdd_t0 \S+ 0 (\S+)$", deck, re.M).group(1))
            vins = {int(k): (node, _pwl_points(p)) for k, node, p in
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
                vout = vdd - np.interp(t - delay_s, xs, ys)
                if levels and k in levels:
                    lo, hi = levels[k]
                    vout = vdd * lo + (hi - lo) * vout
                if mode == "stuck":
                    vout = np.zeros_like(t)
                elif mode == "unsettled":
                    vout = 0.01 * vdd + 0.98 * vout
                names += [f"v({node})", f"v({outs[k]})", f"i(vdd_t{k})", f"i(vin_t{k})"]
                cols += [vin, vout, np.zeros_like(t), np.zeros_like(t)]
            if mode == "missing_column":
                names, cols = names[:-1], cols[:-1]
            np.savetxt(Path(cwd) / "wave.txt", np.column_stack(cols), header=" ".join(names), comments="")
        if mode == "error_line":
            out += "Error: no such vector v(y_t0)\n"
        if mode != "no_end":
            out += independent.END_MARKER + "\n"
        return SimpleNamespace(returncode=1 if mode == "exit" else 0, stdout=out)
    return run


def _extracted(tmp_path, ports="Y A VPWR VGND"):
    p = tmp_path / "INV_2.spice"
    p.write_text(f".subckt INV_2 {ports}\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15\n.ends\n")
    return p


@pytest.fixture
def fake_bench(monkeypatch, tmp_path):
    def use(mode, levels=None, delay_s=10e-12, ports="Y A VPWR VGND"):
        net = _extracted(tmp_path, ports)
        monkeypatch.setenv("PDK_ROOT", "/nokit")           # only written into the deck
        monkeypatch.setattr(independent, "extract", lambda gds, top, corner, workdir: net)
        monkeypatch.setattr(independent.shutil, "which", lambda name: "/bin/false")
        monkeypatch.setattr(independent, "subprocess",
                            SimpleNamespace(run=fake_ngspice(mode, delay_s, levels), PIPE=-1, STDOUT=-2,
                                            DEVNULL=-3, TimeoutExpired=TimeoutError))
    return use


def _bench(tmp_path, p=None):
    return independent.measure_cell(p or _plan(), "INV_2", tmp_path / "INV_2.gds", tmp_path / "run")


def test_independent_bench_measures_made_up_waveforms(tmp_path, fake_bench):
    """The control of the faults below: a 10 ps ideal inverter, which copies its input ramp,
    is measured as such at every point: delay 10 ps, transition the table's own transition,
    energy -C*V^2/2 (no supply current), a negative sense; two leakage states."""
    fake_bench("good")
    p = _plan()
    r = _bench(tmp_path, p)
    vdd = values()["corners"][TT]["voltage_v"]
    a = r["arcs"]["A->Y"]
    assert a["sense"] == "negative_unate"
    assert set(a["points"]) == {tuple(x) for x in p["cells"]["INV_2"]["arcs"][0]["points"]}
    assert len(a["points"]) == 5
    for (tin, load), f in a["points"].items():
        for kind in ("cell_rise", "cell_fall"):
            assert f[kind] == pytest.approx(0.01, abs=2e-5), (tin, load, kind)
        for kind in ("rise_transition", "fall_transition"):
            assert f[kind] == pytest.approx(tin, rel=0.01, abs=1e-4), (tin, load, kind)
        for kind in ("rise_power", "fall_power"):
            assert f[kind] == pytest.approx(-0.5 * load * vdd ** 2, rel=1e-3), (tin, load, kind)
    assert r["capacitance"] == {"A": {"rise": 0.0, "fall": 0.0}}
    assert [x["state"] for x in r["leakage"]] == [{"A": 0}, {"A": 1}]
    assert all(x["value"] == pytest.approx(1e-12 * vdd * 1e9) for x in r["leakage"])


@pytest.mark.parametrize("entry,pct,kind,extra", [
    ("input_threshold_pct_rise", 40, "cell_fall", +0.1),        # the input's 40% comes earlier
    ("input_threshold_pct_fall", 40, "cell_rise", -0.1),        # a falling input passes 40% later
    ("output_threshold_pct_fall", 40, "cell_fall", +0.1),       # a falling output passes 40% later
    ("output_threshold_pct_rise", 40, "cell_rise", -0.1)])      # a rising output passes 40% sooner
def test_independent_bench_reads_delay_thresholds_from_the_header(tmp_path, fake_bench, entry, pct, kind, extra):
    """A threshold of the header moved from 50% to 40% moves that delay of the ideal inverter
    by a tenth of the ramp's full swing, and no other figure: the bench measures where the
    file's header says."""
    fake_bench("good")
    base = _bench(tmp_path / "base")["arcs"]["A->Y"]["points"]
    p = _plan()
    p["header"][entry] = pct / 100
    moved = _bench(tmp_path / "moved", p)["arcs"]["A->Y"]["points"]
    for (tin, load), f in moved.items():
        full = tin / 0.6                       # 20/80 slew thresholds, derate 1
        for k in independent.TABLE_KINDS:
            want = base[(tin, load)][k] + (extra * full if k == kind else 0.0)
            assert f[k] == pytest.approx(want, rel=1e-3, abs=2e-5), (entry, k, tin)


@pytest.mark.parametrize("lower,upper,derate", [(0.2, 0.8, 1.0), (0.1, 0.9, 0.5), (0.3, 0.7, 0.4)])
def test_independent_ramp_follows_the_slew_thresholds_and_derate(tmp_path, fake_bench, lower, upper, derate):
    """The input ramp passes the header's slew thresholds in the table transition times the
    derate, and runs on linearly to the rails; the ideal inverter copies it, so the bench
    reads back the table's own transition whatever the thresholds and derate."""
    fake_bench("good")
    p = _plan()
    for e in ("rise", "fall"):
        p["header"][f"slew_lower_threshold_pct_{e}"] = lower
        p["header"][f"slew_upper_threshold_pct_{e}"] = upper
    p["header"]["slew_derate"] = derate
    r = _bench(tmp_path, p)["arcs"]["A->Y"]["points"]
    for (tin, load), f in r.items():
        assert f["rise_transition"] == pytest.approx(tin, rel=0.01, abs=1e-4)
        assert f["fall_transition"] == pytest.approx(tin, rel=0.01, abs=1e-4)
    deck = (tmp_path / "run" / "INV_2" / "transient" / "bench.sp").read_text()
    ramps = []
    for pwl in re.findall(r"^vin_t\d+ \S+ 0 pwl\(([^)]*)\)$", deck, re.M):
        pts = _pwl_points(pwl)
        ramps.append(pts[2][0] - pts[1][0])
    want = sorted(tin * 1e-9 * derate / (upper - lower) for tin, _ in p["cells"]["INV_2"]["arcs"][0]["points"])
    assert sorted(ramps) == pytest.approx(want, rel=1e-5)


def test_independent_bench_binds_ports_by_name(tmp_path, fake_bench):
    """The bench's own extraction keeps Magic's port order; each copy is bound by name."""
    fake_bench("good", ports="VGND Y VPWR A")
    _bench(tmp_path)
    deck = (tmp_path / "run" / "INV_2" / "transient" / "bench.sp").read_text()
    assert re.search(r"^x_t0 0 y_t0 vpwr_t0 a_t0 INV_2$", deck, re.M), deck
    leak = (tmp_path / "run" / "INV_2" / "leakage" / "bench.sp").read_text()
    assert re.search(r"^x_s1 0 y_s1 vpwr_s1 a_s1 INV_2$", leak, re.M), leak


@pytest.mark.parametrize("ports,words", [("Y A VPWR VGND VPB", "port VPB of the extracted netlist"),
                                         ("Y A VPWR", "the extracted netlist has no port VGND")])
def test_independent_bench_refuses_ports_it_cannot_bind(tmp_path, fake_bench, ports, words):
    fake_bench("good", ports=ports)
    with pytest.raises(CannotRun, match=words):
        _bench(tmp_path)


def test_independent_leakage_deck_adds_nothing_and_bounds_gmin(tmp_path, fake_bench):
    """Section 5.2: between a node and ground only the sources and the cell; gmin set to the
    values table's leakage_gmin_max and then a thousandth of it, an `op` at each."""
    fake_bench("good")
    _bench(tmp_path)
    deck = (tmp_path / "run" / "INV_2" / "leakage" / "bench.sp").read_text()
    body = deck.split(".control")[0]
    elements = [ln.split()[0][0].lower() for ln in body.splitlines()
                if ln.strip() and not ln.startswith(("*", "."))]
    assert set(elements) == {"v", "x"}, body
    gmax = values()["liberty"]["leakage_gmin_max"]
    gmins = [float(g) for g in re.findall(r"gmin\s*=\s*(\S+)", deck)]
    assert gmins == pytest.approx([gmax, gmax * independent.GMIN_LOW_FACTOR])
    assert deck.count("\nop\n") == 2


@pytest.mark.parametrize("mode", ["stuck", "unsettled", "missing_column", "error_line", "no_end", "exit"])
def test_independent_bench_faults_fail(tmp_path, fake_bench, mode):
    """An output that does not switch or does not settle, a missing waveform, an error line,
    a run cut short or a failed exit: the bench cannot run, it never returns figures."""
    fake_bench(mode)
    with pytest.raises(CannotRun):
        _bench(tmp_path)


def test_independent_bench_needs_the_kit_root(tmp_path, monkeypatch, fake_bench):
    fake_bench("good")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CannotRun, match="PDK_ROOT"):
        _bench(tmp_path)


# The greatest ramp and the greatest load sit at different points, each before and after the
# other and before and after a third point, so that taking the least for the greatest on
# either term, or the first or the last point, moves the window.
WINDOW_ORDERS = [((1.5, 0.001), (0.01, 0.12), (0.1, 0.003)), ((0.01, 0.12), (1.5, 0.001), (0.1, 0.003)),
                 ((0.1, 0.003), (1.5, 0.001), (0.01, 0.12)), ((0.1, 0.003), (0.01, 0.12), (1.5, 0.001))]


@pytest.mark.parametrize("points", WINDOW_ORDERS,
                         ids=["ramp_load_mid", "load_ramp_mid", "mid_ramp_load", "mid_load_ramp"])
def test_independent_window_fits_the_slowest_point(points):
    """Each half of the bench's run lasts the greatest ramp plus the settling of the greatest
    load among the points, whatever their order."""
    p = _plan()
    p["cells"]["INV_2"]["arcs"][0]["points"] = [list(x) for x in points]
    h, drive = p["header"], manifest_cell("INV_2").drive
    _, half = independent.copies(p, "INV_2")

    def want(tin, load):
        return (independent.ramp_time_s(h, tin, "rise") + independent.SETTLE_S
                + independent.SETTLE_S_PER_F_X1 * load * 1e-12 / drive)

    assert half == pytest.approx(want(1.5, 0.12), rel=1e-9)
    wrong = [want(0.01, 0.12), want(1.5, 0.001), want(*points[0]), want(*points[-1])]
    assert all(abs(w - half) > 0.1e-9 for w in wrong), wrong


INSIDE_T, PAST_T = 0.99, 1.01


@pytest.mark.parametrize("copy", [0, 4], ids=["first", "last"])
@pytest.mark.parametrize("levels", [(0.0, 1.0, -1), (0.0, 1.0, +1), (0.0, 0.0, +1), (0.0, 0.0, -1)],
                         ids=["rise_short_of_vdd", "rise_above_vdd", "fall_above_0", "fall_below_0"])
@pytest.mark.parametrize("frac,ok", [(INSIDE_T, True), (PAST_T, False)], ids=["inside", "past"])
def test_independent_settling_limit(tmp_path, fake_bench, copy, levels, frac, ok):
    """One copy's output ends just inside or just past FINAL_TOL of its rail, on either side
    of it, while the other copies end on their rails: inside passes, past fails on that copy."""
    _, rail, side = levels
    off = side * frac * independent.FINAL_TOL
    lo, hi = (off, 1.0) if rail == 0.0 else (0.0, 1.0 + off)
    fake_bench("good", levels={copy: (lo, hi)})
    if ok:
        r = _bench(tmp_path)
        assert r["arcs"]["A->Y"]["sense"] == "negative_unate" and len(r["arcs"]["A->Y"]["points"]) == 5
    else:
        with pytest.raises(CannotRun, match=rf"^INV_2 copy {copy} \(A->Y\): output not settled"):
            _bench(tmp_path)


@pytest.mark.parametrize("levels", [(0.0, 0.5), (0.5, 1.0)], ids=["high_level_low", "low_level_high"])
@pytest.mark.parametrize("frac,switched", [(1.02, True), (0.98, False)], ids=["inside", "past"])
def test_independent_switch_limit(tmp_path, fake_bench, levels, frac, switched):
    """One copy's output swings by just less than half of VDD: it did not switch. By just
    more: it switched, and the bench fails it on another term (a level far from its rail, or
    a threshold it never crosses), never as an output that did not switch."""
    lo, hi = levels
    lo, hi = (lo, lo + 0.5 * frac) if lo == 0.0 else (hi - 0.5 * frac, hi)
    fake_bench("good", levels={1: (lo, hi)})
    with pytest.raises(CannotRun) as e:
        _bench(tmp_path)
    if switched:
        assert "did not switch" not in str(e.value), e.value
    else:
        assert str(e.value) == "INV_2 copy 1 (A->Y): output did not switch on the input rise", e.value


# ---------------------------------------------------------------- the independent bench's own extraction

def test_independent_extraction_is_its_own_and_reused(tmp_path):
    """Magic with the bench's own script and folder: the style of the corner's rc, R and C
    (the same circuit the sign-off extraction gives the characteriser, ports in Magic's own
    order), made once per layout and corner."""
    from uvkeep import build
    from uvkeep.signoff import extract as signoff_extract
    gds = build.write_cell_gds("INV_2", tmp_path / "gds")
    for corner in CORNERS:
        rc = values()["corners"][corner]["rc"]
        net = independent.extract(gds, "INV_2", corner, tmp_path / "ind")
        assert net.parent.parent == tmp_path / "ind" and net.parent.name.startswith(f"INV_2.{rc}.")
        assert sorted(independent.subckt_ports(net, "INV_2")) == sorted(manifest_cell("INV_2").pins)
        theirs = signoff_extract.extract(gds, "INV_2", tmp_path / "signoff", mode="rc", rc=rc)
        def body(f):                                        # every element, the port line aside
            return [ln for ln in liberty._canonical_netlist(f).splitlines() if not ln.startswith(".subckt")]
        assert body(net) == body(theirs)
        assert any(ln.startswith("R ") for ln in body(net)) and any(ln.startswith("C ") for ln in body(net))
        stamp = net.stat().st_mtime_ns
        gds2 = build.write_cell_gds("INV_2", tmp_path / "gds2")         # the same shapes again
        assert independent.extract(gds2, "INV_2", corner, tmp_path / "ind") == net
        assert net.stat().st_mtime_ns == stamp


def test_independent_extraction_needs_magic(tmp_path, monkeypatch):
    from uvkeep import build
    from conftest import path_without
    gds = build.write_cell_gds("INV_2", tmp_path / "gds")
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", "magic"))
    with pytest.raises(CannotRun, match="magic not found on PATH"):
        independent.extract(gds, "INV_2", TT, tmp_path / "ind")
