"""Shared pieces of uvkeep's tests: the built library, and copies of the tree with a fault
patch applied (a planted bug lives in a patch applied to a copy, never in the product)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uvkeep.template import BUILD_DIR, LIBRARY_DIR, REPO_DIR, spec_dir

FAULTS = REPO_DIR / "tests" / "cases" / "faults"


def built(*parts):
    """A file of the built library (`make library`); a missing one fails the test."""
    p = BUILD_DIR.joinpath(*parts)
    assert p.exists(), f"{p} is missing: run `make library` first"
    return p


def drc_boxes(out, rule):
    """The (x0, y0, x1, y1) um boxes a DRC summary reports for `rule`."""
    line = next((l for l in out.splitlines() if rule in l), "")
    return [tuple(map(float, b.split())) for b in re.findall(r"\(([-\d. ]+)\) um", line)]


def committed(*parts):
    p = LIBRARY_DIR.joinpath(*parts)
    assert p.exists(), f"{p} is missing from the committed library"
    return p


def copied_tree(dest):
    """Copy src/ and library/ into dest: an undamaged copy of the tree."""
    dest = Path(dest)
    for d in ("src", "library"):
        shutil.copytree(REPO_DIR / d, dest / d,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return dest


def patched_tree(dest, patch_name):
    """Copy src/ and library/ into dest and apply tests/cases/faults/<patch_name>.patch.
    A patch that does not apply cleanly fails the test."""
    dest = copied_tree(dest)
    patch = FAULTS / f"{patch_name}.patch"
    assert patch.exists(), f"fault patch {patch} is missing"
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                       cwd=dest, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch_name}.patch did not apply:\n{r.stdout}{r.stderr}"
    return dest


def run_python(tree, code, timeout=900):
    """Run Python code against the uvkeep package of a (patched) tree."""
    env = dict(os.environ, PYTHONPATH=str(Path(tree) / "src"), UVKEEP_SPEC_DIR=str(spec_dir()))
    r = subprocess.run([sys.executable, "-c", code], cwd=tree, env=env,
                       capture_output=True, text=True, timeout=timeout)
    return r


def run_cli(args, tree=None, timeout=1800, env=None):
    """Run the uvkeep command line (of a patched tree, if given) with extra environment
    `env`; returns the process."""
    full = dict(os.environ, UVKEEP_SPEC_DIR=str(spec_dir()))
    if tree is not None:
        full["PYTHONPATH"] = str(Path(tree) / "src")
    full.update(env or {})
    return subprocess.run([sys.executable, "-m", "uvkeep.cli", *map(str, args)],
                          cwd=tree or REPO_DIR, env=full, capture_output=True, text=True,
                          timeout=timeout)


def path_without(folder, tool):
    """A PATH on which `tool` is not found: each folder of PATH that holds it is replaced by
    a folder (under `folder`) of links to all its other entries."""
    out = []
    for n, d in enumerate(os.environ.get("PATH", "").split(os.pathsep)):
        if d and (Path(d) / tool).exists():
            shadow = Path(folder) / f"path{n}"
            shadow.mkdir(parents=True, exist_ok=True)
            for e in Path(d).iterdir():
                if e.name != tool and not (shadow / e.name).exists():
                    (shadow / e.name).symlink_to(e)
            d = str(shadow)
        out.append(d)
    path = os.pathsep.join(out)
    assert shutil.which(tool, path=path) is None, f"{tool} is still on the shadowed PATH"
    return path


def without_module(folder, module):
    """Environment in which importing the Python package `module` fails, as on a machine
    without it: a package of that name earlier on PYTHONPATH raises ImportError."""
    d = Path(folder) / f"no_{module}"
    (d / module).mkdir(parents=True, exist_ok=True)
    (d / module / "__init__.py").write_text(
        f"raise ImportError('{module} is hidden by a test (as if not installed)')\n")
    src = str(REPO_DIR / "src")
    return {"PYTHONPATH": os.pathsep.join([str(d), src])}


# A test case that fails stays in as a listed miss (specification 7.2). A row of the
# `misses` group names the case (`test`) and the words its failure shows (`fails_with`);
# uvkeep.unmet.judge_miss gives the verdict, and this hook only reports it:
# - failed with an AssertionError holding those words: a listed miss. It is reported the way
#   pytest reports an expected failure (outcome "skipped" with `wasxfail`): pytest counts it
#   as "xfailed", neither failed nor skipped, so it does not fail CI, and the short summary
#   of `make test` (its -ra lists expected failures, not passes) prints it as
#   "MISS <test id> - listed miss <row id>: <reason>" (pytest_report_teststatus below);
# - failed in other words, raised anything else (a crash, CannotRun, a time-out, a missing
#   tool) or passed: a failure, with the verdict's words beside the test's own report;
# - an error in its set-up or tear-down is never judged here and stays an error.
# That each listed case exists is a test of its own (tests/test_unmet.py).

def make_test_pytest_args(makefile=REPO_DIR / "Makefile"):
    """The options the Makefile's `test` recipe gives pytest (the words between `pytest`
    and the test folder)."""
    lines = Path(makefile).read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("test:")), None)
    assert start is not None, f"{makefile} has no test target"
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        words = line.split()
        if words and words[0].endswith("/pytest"):
            assert words[-1] == "tests", f"the test recipe runs pytest on {words[-1]}, not tests"
            return words[1:-1]
    raise AssertionError(f"{makefile}: the test recipe runs no pytest")


MISS_WORD = "MISS"
_MISSES = None


def _listed_misses():
    """Read once, from the project's own manifest (tests may point uvkeep.unmet at
    deliberately garbled copies)."""
    global _MISSES
    if _MISSES is None:
        from uvkeep import unmet
        from uvkeep.template import PACKAGE_DIR
        _MISSES = {m.test: m for m in unmet.misses(PACKAGE_DIR / "unmet.yaml")}
    return _MISSES


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    miss = _listed_misses().get(item.nodeid)
    if miss is None or rep.when != "call":
        return
    from uvkeep import unmet
    verdict, why = unmet.judge_miss(miss, call.excinfo.value if call.excinfo else None)
    if verdict == "miss":
        rep.outcome = "skipped"
        rep.wasxfail = why
        rep.uvkeep_miss = miss.id
    elif rep.failed:
        rep.sections.append(("listed miss", why))      # the test's own traceback stays
    else:
        rep.outcome = "failed"
        rep.longrepr = why


def pytest_report_teststatus(report, config):
    if getattr(report, "uvkeep_miss", None) and report.skipped:
        return "xfailed", "m", MISS_WORD
