"""What a user sees while `make venv`, `make library` and `make test` run: pip's own lines,
characterisation progress by count, and where the build wrote the views. The summary of
`make test` (misses and failures, not passes) is tested beside the miss hook in
tests/test_unmet.py; the run folders of the gates in tests/test_run_folders.py."""

import re
import time

import pytest

from uvkeep import build, cli
from uvkeep.cells import CELLS
from uvkeep.char import arcs, ngspice
from uvkeep.template import REPO_DIR


# ---------------------------------------------------------------- make venv

def recipe(target):
    """The recipe lines of a Makefile target."""
    lines = (REPO_DIR / "Makefile").read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith(f"{target}:"))
    out = []
    for l in lines[start + 1:]:
        if not l.startswith("\t"):
            break
        out.append(l.strip())
    return out


def test_pip_says_what_it_installs():
    pips = [l for l in recipe("$(VENV)/.installed") if " install " in l and "/pip " in l]
    assert len(pips) == 2, pips
    for l in pips:
        words = l.split()
        assert not {"-q", "--quiet", "-qq"} & set(words) and not any(
            re.fullmatch(r"-q+", w) for w in words), l
        assert "--progress-bar off" in l, l           # pip's lines, no bars, in a log


# ---------------------------------------------------------------- characterisation progress

def fake_run(fail=()):
    """An ngspice.run stand-in: a short wait that differs by job, then a value for every
    expected name; raises for the jobs named in `fail`."""
    def run(job, folder):
        time.sleep(0.002 * (sum(map(ord, job.name)) % 5))
        if job.name in fail:
            raise ngspice.NgspiceError(f"{job.name}: made-up failure")
        return {n.lower(): 0.0 for n in job.expected}
    return run


def test_pool_reports_each_job_once_in_order_one_at_a_time(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run(fail={"j07"}))
    jobs = [ngspice.Job(f"j{k:02d}", "", []) for k in range(40)]
    calls, active, most = [], [0], [0]

    def progress(done, total, job, error):
        active[0] += 1
        most[0] = max(most[0], active[0])
        time.sleep(0.001)
        calls.append((done, total, job.name, error))
        active[0] -= 1
    with pytest.raises(ngspice.NgspiceError, match="1 of 40"):
        ngspice.run_pool(jobs, 4, tmp_path, progress)
    assert [c[0] for c in calls] == list(range(1, 41)) and {c[1] for c in calls} == {40}
    assert sorted(c[2] for c in calls) == [j.name for j in jobs]
    assert [c[2] for c in calls if c[3]] == ["j07"] and "made-up failure" in \
        next(c[3] for c in calls if c[3])
    assert most[0] == 1


def fake_netlists(tmp_path):
    """A netlist per manifest cell with only its .subckt line: enough for the decks."""
    out = {}
    for name, c in CELLS.items():
        p = tmp_path / f"{name}.spice"
        p.write_text(f".subckt {name} {' '.join(c.pins)}\n.ends\n")
        out[name] = p
    return out


LINE = re.compile(r"^char tt_025C_1v80: (\d+)/(\d+) sessions, (\d+)/(\d+) cells done \((.*)\)$")


def characterise_with_fakes(monkeypatch, tmp_path, capsys, fail=()):
    """characterise_many on every manifest cell at tt_025C_1v80 with 3 workers, the simulator
    and the table assembly faked: (requests, printed lines, the error raised or None)."""
    monkeypatch.setattr(ngspice, "run", fake_run(fail))
    monkeypatch.setattr(arcs, "_assemble", lambda req, jobs, results: req.cell)
    reqs = [arcs.Request(n, p, "tt_025C_1v80") for n, p in fake_netlists(tmp_path).items()]
    error = None
    try:
        arcs.characterise_many(reqs, 3, tmp_path / "runs")
    except ngspice.NgspiceError as e:
        error = e
    return reqs, capsys.readouterr().out.splitlines(), error


PER_CELL = {"INV_2": ["INV_2 leakage", "INV_2 arc A->Y: A rise, Y fall",
                      "INV_2 arc A->Y: A fall, Y rise"],
            "C2_1": ["C2_1 leakage", "C2_1 arc A->Y: A rise, Y rise", "C2_1 arc A->Y: A fall, Y fall",
                     "C2_1 arc B->Y: B rise, Y rise", "C2_1 arc B->Y: B fall, Y fall"],
            "TAP_1": ["TAP_1 leakage"], "FILL_1": ["FILL_1 leakage"]}
SESSIONS = sum(len(v) for v in PER_CELL.values())


def test_characterisation_prints_sessions_and_cells_done(monkeypatch, tmp_path, capsys):
    reqs, lines, error = characterise_with_fakes(monkeypatch, tmp_path, capsys)
    assert error is None and set(PER_CELL) == {r.cell for r in reqs}
    total = sum(len(v) for v in PER_CELL.values())
    parsed = [LINE.match(l) for l in lines]
    assert all(parsed) and len(parsed) == total, lines         # one whole line per session
    seen = []
    for k, m in enumerate(parsed, 1):
        done, tot, cells, ncells, what = m.groups()
        assert (int(done), int(tot), int(ncells)) == (k, total, len(PER_CELL)), m.group(0)
        seen.append(what)
        whole = sum(all(s in seen for s in v) for v in PER_CELL.values())
        assert int(cells) == whole, m.group(0)                  # a cell counts when all its sessions did
    assert sorted(seen) == sorted(s for v in PER_CELL.values() for s in v)


def test_characterisation_names_a_failed_session(monkeypatch, tmp_path, capsys):
    name = "INV_2__tt_025C_1v80__leakage"
    _, lines, error = characterise_with_fakes(monkeypatch, tmp_path, capsys, fail={name})
    assert error is not None and f"1 of {SESSIONS} ngspice runs failed" in str(error) and name in str(error)
    assert len(lines) == SESSIONS and all(LINE.match(l) for l in lines), lines
    assert [l for l in lines if "FAILED" in l] == [l for l in lines
                                                   if l.endswith("(INV_2 leakage: FAILED)")]
    assert len([l for l in lines if "FAILED" in l]) == 1


# ---------------------------------------------------------------- the end of make library

def test_build_ends_saying_where_the_views_are(monkeypatch, tmp_path, capsys):
    out = tmp_path / "build" / "library"
    for v in build.VIEWS:
        (out / v).mkdir(parents=True)
    (out / "lef" / "uvkeep.lef").write_text("")
    for k in range(6):
        (out / "datasheets" / f"C{k}.md").write_text("")
    monkeypatch.setattr(build, "build_library", lambda jobs, commit_views: {"gds": 0.1})
    monkeypatch.setattr(build, "regenerated_views_dir", lambda: out)
    assert cli.main(["build"]) == 0
    lines = capsys.readouterr().out.splitlines()
    want = build.views_written(out, False)
    assert lines[-len(want):] == want
    assert want[0] == f"build: views written under {out}/:"
    assert "  lef/: uvkeep.lef" in want and "  lib/: nothing" in want
    assert "  datasheets/: 6 files (C0.md, C1.md, ... C5.md)" in want
    assert want[-1].startswith("build: the committed views in ") and "`make views` rewrites them" in want[-1]
    committed = build.views_written(out, True)[-1]
    assert "were rewritten" in committed and "make views" in committed


def test_build_names_paths_relative_to_the_working_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "library").mkdir(parents=True)
    assert build.views_written(tmp_path / "build" / "library", False)[0] == \
        "build: views written under build/library/:"
