"""Faults of the Liberty figures that the independent bench must catch (uvkeep library
specification, sections 4.7 and 5.2): each a patch in tests/cases/faults/ (its first lines
say it is a deliberate test bug) applied to a copy of the tree. In the same test, the
check-liberty gate fails the damaged copy with a verdict (exit 1, never the could-not-run
exit 2) whose words name each damaged entry with its two figures, and passes the undamaged
copy (exit 0):

- a rise_power table halved, one pin's capacitance doubled, two leakage states swapped: the
  committed typical-corner file of a copy, checked by the gate as it runs in CI;
- the characteriser's output delay threshold moved from 50% to 40%: a copy of the source
  regenerates its typical-corner file and checks it; the regenerated-file term agrees with
  itself, and the bench, reading 50% from the header, disagrees on the delays alone.
"""

import re

from conftest import committed, copied_tree, patched_tree, run_cli, run_python
from uvkeep.cells import cell as manifest_cell
from uvkeep.template import values
from uvkeep.views import liberty

TT = "tt_025C_1v80"
REL = ("library", "lib", f"uvkeep__{TT}.lib")
CELL = "INV_2"
DRIVE = manifest_cell(CELL).drive
NCOL = len(values()["liberty"]["output_load_base_pf"])


def _check(path, tree=None):
    return run_cli(["check-liberty", path, "--corner", TT], tree=tree)


def _failures(r):
    """The failure lines of a failed verdict (exit 1)."""
    out = r.stdout + r.stderr
    assert r.returncode == 1, f"exit {r.returncode}, not the failed verdict 1:\n{out}"
    return [ln[len("  FAIL "):] for ln in r.stdout.splitlines() if ln.startswith("  FAIL ")]


def _passes(r):
    assert r.returncode == 0, f"exit {r.returncode}, not 0:\n{r.stdout}{r.stderr}"


def _bench():
    """The bench's figures for the committed typical file (the gate's own, from its cache)."""
    return liberty.independent_figures(committed(*REL[1:]), TT)


def _nominal():
    n = values()["liberty"]["nominal_point"]
    return n["input_transition_ns"], n["output_load_pf_per_drive"] * DRIVE


def _positions(lib, kind):
    """{words naming a compared figure: (transition, load)} of CELL's A->Y `kind` table: its
    four corners and the nominal point."""
    i1, i2, _ = liberty.table(lib, CELL, "Y", "A", kind)
    last1, last2 = len(i1) - 1, len(i2) - 1
    out = {f"{kind}[{i}][{j}]": (float(i1[i]), float(i2[j]))
           for i in (0, last1) for j in (0, last2)}
    x1, x2 = _nominal()
    out[f"{kind} at the nominal point ({x1:g} ns, {x2:g} pF)"] = (x1, x2)
    return out


def test_rise_power_halved(tmp_path):
    """Every entry of INV_2's A->Y rise_power table halved: each is named against the
    regenerated file, and each compared figure (the four corners and the nominal point)
    against the bench, with both figures; nothing else fails."""
    bad = patched_tree(tmp_path / "bad", "liberty_rise_power_halved").joinpath(*REL)
    fails = _failures(_check(bad))
    good_lib, bad_lib = liberty.read(committed(*REL[1:])), liberty.read(bad)
    _, _, vals = liberty.table(good_lib, CELL, "Y", "A", "rise_power")
    _, _, halved = liberty.table(bad_lib, CELL, "Y", "A", "rise_power")
    figs = _bench().cells[CELL]["arcs"]["A->Y"]["points"]
    expected = [f'cell/"{CELL}" / pin/"Y" / internal_power//related_pin="A" / rise_power/"uvk_power_x{DRIVE}" / '
                f"values[{i * NCOL + j}]: {float(halved[i][j]):.6g} vs regenerated {float(vals[i][j]):.6g} ("
                for i in range(len(vals)) for j in range(NCOL)]
    for where, point in _positions(bad_lib, "rise_power").items():
        got = liberty.interpolate(*liberty.table(bad_lib, CELL, "Y", "A", "rise_power"), *point)
        assert abs(got - 0.5 * liberty.interpolate(*liberty.table(good_lib, CELL, "Y", "A", "rise_power"),
                                                   *point)) < 1e-9
        expected.append(f"{CELL} A->Y {where}: {got:.6g} pJ vs re-simulated {figs[point]['rise_power']:.6g} pJ (")
    for words in expected:
        assert sum(words in f for f in fails) == 1, (words, fails)
    assert len(fails) == len(expected), fails
    _passes(_check(copied_tree(tmp_path / "good").joinpath(*REL)))


def test_pin_capacitance_doubled(tmp_path):
    """INV_2 pin A's capacitance doubled: named against the regenerated file and against the
    bench (the mean of its rise and fall capacitance), with both figures."""
    bad = patched_tree(tmp_path / "bad", "liberty_pin_capacitance_doubled").joinpath(*REL)
    fails = _failures(_check(bad))
    c = float(liberty.read(committed(*REL[1:])).get_group("cell", CELL).get_group("pin", "A")["capacitance"])
    caps = _bench().cells[CELL]["capacitance"]["A"]
    mean = 0.5 * (caps["rise"] + caps["fall"])
    expected = [f'cell/"{CELL}" / pin/"A" / capacitance: {2 * c:.6g} vs regenerated {c:.6g} (',
                f"{CELL} pin A capacitance: {2 * c:.6g} pF vs re-simulated {mean:.6g} pF ("]
    for words in expected:
        assert sum(words in f for f in fails) == 1, (words, fails)
    assert len(fails) == len(expected), fails
    _passes(_check(copied_tree(tmp_path / "good").joinpath(*REL)))


def test_leakage_states_swapped(tmp_path):
    """INV_2's two leakage states swapped: each state named against the regenerated file and
    against the bench, with both figures; cell_leakage_power, their mean, passes."""
    bad = patched_tree(tmp_path / "bad", "liberty_leakage_states_swapped").joinpath(*REL)
    fails = _failures(_check(bad))
    lk = {str(g["when"]).strip('"'): float(g["value"])
          for g in liberty.read(committed(*REL[1:])).get_group("cell", CELL).get_groups("leakage_power")}
    bench = {"&".join(q if b else "!" + q for q, b in r["state"].items()): r["value"]
             for r in _bench().cells[CELL]["leakage"]}
    assert set(lk) == set(bench) == {"!A", "A"}
    expected = []
    for when, other in (("!A", "A"), ("A", "!A")):
        expected += [f'cell/"{CELL}" / leakage_power//when="{when}" / value: {lk[other]:.6g} vs regenerated '
                     f"{lk[when]:.6g} (",
                     f'{CELL} leakage_power when "{when}": {lk[other]:.6g} nW vs re-simulated {bench[when]:.6g} nW (']
    for words in expected:
        assert sum(words in f for f in fails) == 1, (words, fails)
    assert len(fails) == len(expected), fails
    _passes(_check(copied_tree(tmp_path / "good").joinpath(*REL)))


def _regenerate_and_check(tree):
    """Regenerate the typical-corner Liberty file of a tree with its own characteriser, put it
    in the tree's library as `make views` would, and run the tree's check-liberty on it."""
    r = run_python(tree, "import shutil\nfrom uvkeep.views import liberty\n"
                         f"p = liberty.regenerated_file({TT!r}, jobs=2)\n"
                         f"shutil.copyfile(p, liberty.lib_path({TT!r}))\n", timeout=1800)
    assert r.returncode == 0, r.stderr
    return _check(tree.joinpath(*REL), tree=tree)


DELAY = re.compile(r"^(?:INV_2 A|C2_1 [AB])->Y cell_(rise|fall)(\[\d\]\[\d\]| at the nominal point \([^)]*\)): "
                   r"\S+ ns vs re-simulated \S+ ns \(([-+][\d.]+)%, ([-+][\d.]+) ps\)$")


def test_characteriser_output_threshold_moved(tmp_path):
    """The characteriser measures delays to the output's 40% point while the header says 50%:
    the file it regenerates agrees with itself (no failure against the regenerated file),
    and the bench, measuring at the header's 50%, fails the delays where a tenth of an
    output edge exceeds the time tables' limit: a rising output passes 40% before 50%
    (the file's cell_rise the shorter), a falling one after (cell_fall the longer), on
    INV_2's arc and C2_1's (the same deck line measures both). Transitions, energies,
    capacitances and leakage do not move. The undamaged source,
    regenerated and checked the same way, passes."""
    fails = _failures(_regenerate_and_check(patched_tree(tmp_path / "bad", "char_output_threshold_40")))
    assert not [f for f in fails if "vs regenerated" in f], fails
    assert fails and all(DELAY.match(f) for f in fails), fails
    for f in fails:
        m = DELAY.match(f)
        assert (float(m.group(3)) < 0) == (m.group(1) == "rise"), f
    assert any(f.startswith(f"{CELL} A->Y cell_rise[5][5]: ") for f in fails), fails
    assert any(f.startswith(f"{CELL} A->Y cell_fall[5][5]: ") for f in fails), fails
    _passes(_regenerate_and_check(copied_tree(tmp_path / "good")))


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
        "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power"}


def test_c2_arc_rise_and_fall_swapped(tmp_path):
    """C2_1's A->Y rise and fall tables exchanged in a copy of the typical file: against the
    regenerated file every entry that moved is named in the A->Y timing and internal_power
    groups; against the independent bench the energies fail at every compared point (the
    four corners and the nominal point, both edges), and every bench failure is of A->Y, each
    figure being the other edge's. B->Y and INV_2 pass. The undamaged copy passes."""
    bad = patched_tree(tmp_path / "bad", "liberty_c2_arc_swapped").joinpath(*REL)
    fails = _failures(_check(bad))
    good_lib = liberty.read(committed(*REL[1:]))
    bench = _bench().cells["C2_1"]["arcs"]["A->Y"]["points"]
    regen = [f for f in fails if "vs regenerated" in f]
    resim = [f for f in fails if "vs re-simulated" in f]
    assert len(regen) + len(resim) == len(fails), fails
    assert regen and all(f.startswith('library / cell/"C2_1" / pin/"Y" / timing//related_pin="A" / ') or
                         f.startswith('library / cell/"C2_1" / pin/"Y" / internal_power//related_pin="A" / ')
                         for f in regen), regen
    moved = 0
    for kind in KINDS:
        _, _, v = liberty.table(good_lib, "C2_1", "Y", "A", kind)
        _, _, w = liberty.table(good_lib, "C2_1", "Y", "A", SWAP[kind])
        moved += sum(1 for r, q in zip(v, w) for a, b in zip(r, q)
                     if abs(float(a) - float(b)) > max(0.01 * abs(float(a)), 0.0005 if "power" not in kind else 0))
    assert len(regen) == moved, (len(regen), moved)
    i1, i2, _ = liberty.table(good_lib, "C2_1", "Y", "A", "cell_rise")
    last1, last2 = len(i1) - 1, len(i2) - 1
    x1, x2 = values()["liberty"]["nominal_point"]["input_transition_ns"], \
        values()["liberty"]["nominal_point"]["output_load_pf_per_drive"] * manifest_cell("C2_1").drive
    places = [(f"[{i}][{j}]", (float(i1[i]), float(i2[j]))) for i in (0, last1) for j in (0, last2)]
    places.append((f" at the nominal point ({x1:g} ns, {x2:g} pF)", (x1, x2)))
    for kind in ("rise_power", "fall_power"):
        for where, point in places:
            got = liberty.interpolate(*liberty.table(good_lib, "C2_1", "Y", "A", SWAP[kind]), *point)
            words = f"C2_1 A->Y {kind}{where}: {got:.6g} pJ vs re-simulated {bench[point][kind]:.6g} pJ ("
            assert sum(f.startswith(words) for f in resim) == 1, (words, resim)
    assert all(f.startswith("C2_1 A->Y ") for f in resim), resim
    _passes(_check(copied_tree(tmp_path / "good").joinpath(*REL)))
