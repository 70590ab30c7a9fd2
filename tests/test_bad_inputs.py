"""Every gate handed a bad input, or run without a tool it needs, cannot run: it exits 2
(never 0, never the failed verdict 1) and prints a one-line cause that names the file or the
tool (uvkeep library specification, sections 4.9 and 7; the rule 0 pass, 1 failed verdict,
2 could not run).

Inputs, each written here from the built library: a missing file, an empty file, a text
file renamed to the expected extension, a directory, a GDS cut short (to half its length,
and by its last 32 bytes), a GDS without the cell asked for, a Liberty file with a number
that does not read, and each tool the gate runs missing from PATH (or, for the gates that
need no program on PATH, the Python package they read layouts with made unimportable). The
undamaged input passes through the same command line in the tests of the gates themselves
(test_cells_signoff, test_lef, test_liberty, test_block); here the control is that the
good file of each kind is accepted by the input checks (test_good_inputs_are_accepted).
"""

import re
import shutil

import gdstk
import pytest

from conftest import built, committed, path_without, run_cli, without_module
from uvkeep.signoff import CannotRun
from uvkeep.signoff.inputs import require_gds, require_text
from uvkeep.template import PACKAGE_DIR

CDL = PACKAGE_DIR / "cdl" / "INV_2.cdl"
CORNER = "tt_025C_1v80"

# What each kind of bad input must be called in the cause.
WORDS = {"missing": "not found", "empty": "is empty", "text": "not a GDS file",
         "directory": "is a directory", "half": "cut short", "last32": "cut short",
         "wrong_top": "has no cell"}


def bad_gds(folder, kind):
    """A bad GDS of `kind` under `folder` (the good one is the built INV_2)."""
    good = built("gds", "INV_2.gds").read_bytes()
    p = folder / f"{kind}.gds"
    if kind == "missing":
        return p
    if kind == "directory":
        p.mkdir()
    elif kind == "empty":
        p.write_bytes(b"")
    elif kind == "text":
        p.write_text("This is a text file, renamed to .gds.\n")
    elif kind == "half":
        p.write_bytes(good[: len(good) // 2])
    elif kind == "last32":
        p.write_bytes(good[:-32])
    elif kind == "wrong_top":
        shutil.copyfile(built("gds", "TAP_1.gds"), p)       # holds TAP_1 alone
    elif kind == "foreign":                                  # holds no uvkeep cell
        lib = gdstk.Library("nokit", unit=1e-6, precision=1e-9)
        lib.new_cell("nokit_cell").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
        lib.write_gds(str(p))
    return p


def bad_text(folder, kind, suffix, good=None):
    p = folder / f"{kind}{suffix}"
    if kind == "missing":
        return p
    if kind == "directory":
        p.mkdir()
    elif kind == "empty":
        p.write_text("")
    elif kind == "text":
        p.write_text("This is a text file, renamed to the expected extension.\n")
    elif kind == "number":                      # a Liberty number that does not read
        p.write_text(re.sub(r"(area : [0-9.]+)", r"\1.04", good.read_text(), count=1))
    return p


TEXT_WORDS = {"missing": "not found", "empty": "is empty", "directory": "is a directory"}


def assert_cannot_run(r, *words):
    out = r.stdout + r.stderr
    assert r.returncode == 2, f"exit {r.returncode}, not 2:\n{out}"
    assert "CANNOT RUN" in out, out
    for w in words:
        assert str(w) in out, f"{w!r} not in:\n{out}"
    assert "Traceback" not in out, out


# ---------------------------------------------------------------- GDS inputs

GDS_GATES = {
    "drc-magic": lambda g: ["drc", g, "--top", "INV_2", "--deck", "magic"],
    "drc-klayout": lambda g: ["drc", g, "--top", "INV_2", "--deck", "klayout"],
    "drc-template": lambda g: ["drc", g, "--top", "INV_2", "--deck", "template"],
    "lvs": lambda g: ["lvs", g, CDL, "--cell", "INV_2"],
    "postlayout": lambda g: ["postlayout", "INV_2", "--gds", g],
    "kitcopy": lambda g: ["kitcopy", g, "--top", "INV_2"],
    "check-lef": lambda g: ["check-lef", committed("lef", "uvkeep.lef"), "--gds", g],
    "block": lambda g: ["block", "--cell-gds", g],
}


@pytest.mark.parametrize("kind", list(WORDS))
@pytest.mark.parametrize("gate", list(GDS_GATES))
def test_bad_gds(tmp_path, gate, kind):
    words = [WORDS[kind]]
    if gate == "check-lef" and kind == "wrong_top":
        kind, words = "foreign", ["no uvkeep cell"]   # the LEF's cells are looked for in it
    elif gate == "check-lef" and kind == "directory":
        words = ["holds no .gds file"]               # a folder of GDS files is an input
    elif gate == "block" and kind == "wrong_top":
        words = ["has no cell INV_2, C2_1, FILL_1"]
    g = bad_gds(tmp_path, kind)
    assert_cannot_run(run_cli(GDS_GATES[gate](g)), g, *words)


def test_wrong_top_cell_named(tmp_path):
    """The cell asked for, not only the file, is named when a GDS lacks it."""
    for deck in ("magic", "klayout", "template"):
        r = run_cli(["drc", built("gds", "INV_2.gds"), "--top", "nokit_cell", "--deck", deck])
        assert_cannot_run(r, "has no cell nokit_cell")
    r = run_cli(["lvs", built("gds", "INV_2.gds"), CDL, "--cell", "nokit_cell"])
    assert_cannot_run(r, "has no cell nokit_cell")
    r = run_cli(["postlayout", "nokit_cell"])
    assert_cannot_run(r, "nokit_cell is not a cell of the uvkeep manifest")


# ---------------------------------------------------------------- text inputs

TEXT_GATES = {
    "lvs-schematic": (".cdl", lambda f: ["lvs", built("gds", "INV_2.gds"), f, "--cell", "INV_2"],
                      "has no .subckt INV_2 line"),
    "check-lef": (".lef", lambda f: ["check-lef", f], "unknown statement"),
    "check-liberty": (".lib", lambda f: ["check-liberty", f, "--corner", CORNER],
                      "does not parse as Liberty"),
    "sta-read": (".lib", lambda f: ["sta-read", f], "does not parse as Liberty"),
    "block-cell-lef": (".lef", lambda f: ["block", "--cell-lef", f], "unknown statement"),
    "block-site-lef": (".lef", lambda f: ["block", "--site-lef", f], "unknown statement"),
    "block-liberty": (".lib", lambda f: ["block", "--liberty", f"{CORNER}={f}"],
                      "does not parse as Liberty"),
}


@pytest.mark.parametrize("kind", ["missing", "empty", "text", "directory"])
@pytest.mark.parametrize("gate", list(TEXT_GATES))
def test_bad_text_input(tmp_path, gate, kind):
    suffix, cmd, text_words = TEXT_GATES[gate]
    f = bad_text(tmp_path, kind, suffix)
    r = run_cli(cmd(f))
    assert_cannot_run(r, f, text_words if kind == "text" else TEXT_WORDS[kind])


@pytest.mark.parametrize("gate", ["check-liberty", "sta-read", "block-liberty"])
def test_liberty_number_that_does_not_read(tmp_path, gate):
    """An area of '5.63.04': OpenSTA alone would store 0 and warn nothing."""
    f = bad_text(tmp_path, "number", ".lib", committed("lib", f"uvkeep__{CORNER}.lib"))
    r = run_cli(TEXT_GATES[gate][1](f))
    assert_cannot_run(r, f, "area", ".04' is not a number")


def test_unknown_corner_cannot_run():
    r = run_cli(["check-liberty", committed("lib", f"uvkeep__{CORNER}.lib"), "--corner", "nokit"])
    assert_cannot_run(r, "unknown corner 'nokit'")


# ---------------------------------------------------------------- tools

# Each gate with every program it runs; the gates that run no program on PATH read layouts
# with the klayout Python package, hidden in its place. check-lef runs neither (gdstk and
# the project's own LEF reader).
GOOD_GDS = lambda: built("gds", "INV_2.gds")                          # noqa: E731
TOOL_CASES = [
    ("drc-magic", lambda: GDS_GATES["drc-magic"](GOOD_GDS()), "magic"),
    ("drc-klayout", lambda: GDS_GATES["drc-klayout"](GOOD_GDS()), "klayout"),
    ("drc-template", lambda: GDS_GATES["drc-template"](GOOD_GDS()), "module:klayout"),
    ("lvs", lambda: GDS_GATES["lvs"](GOOD_GDS()), "magic"),
    ("lvs", lambda: GDS_GATES["lvs"](GOOD_GDS()), "netgen"),
    ("postlayout", lambda: GDS_GATES["postlayout"](GOOD_GDS()), "magic"),
    ("postlayout", lambda: GDS_GATES["postlayout"](GOOD_GDS()), "iverilog"),
    ("postlayout", lambda: GDS_GATES["postlayout"](GOOD_GDS()), "ngspice"),
    ("kitcopy", lambda: GDS_GATES["kitcopy"](GOOD_GDS()), "module:klayout"),
    ("check-liberty", lambda: ["check-liberty", committed("lib", f"uvkeep__{CORNER}.lib"),
                               "--corner", CORNER], "magic"),
    ("sta-read", lambda: ["sta-read", committed("lib", f"uvkeep__{CORNER}.lib")], "sta"),
    ("block", lambda: ["block"], "openroad"),
    ("block", lambda: ["block"], "netgen"),
]


@pytest.mark.parametrize("gate,cmd,tool", TOOL_CASES,
                         ids=[f"{g}-{t.split(':')[-1]}" for g, _, t in TOOL_CASES])
def test_missing_tool(tmp_path, gate, cmd, tool):
    if tool.startswith("module:"):
        name = tool.split(":", 1)[1]
        r = run_cli(cmd(), env=without_module(tmp_path, name))
        assert_cannot_run(r, f"{name}.db not importable")
    else:
        r = run_cli(cmd(), env={"PATH": path_without(tmp_path, tool)})
        assert_cannot_run(r, f"{tool} not found on PATH")


GATES = {"drc-magic", "drc-klayout", "drc-template", "lvs", "postlayout", "kitcopy",
         "check-lef", "check-liberty", "sta-read", "block"}


def test_every_gate_has_its_cases():
    """Each gate with a command has bad-input cases and (but check-lef, which runs no
    tool) missing-tool cases."""
    with_input = set(GDS_GATES) | {"lvs", "check-lef", "check-liberty", "sta-read", "block"}
    assert GATES <= with_input and {g.split("-")[0] for g in TEXT_GATES} >= {"lvs", "block"}
    assert GATES - {g for g, _, _ in TOOL_CASES} == {"check-lef"}


# ---------------------------------------------------------------- the input checks

def test_good_inputs_are_accepted():
    """The control of the cases above: the built files pass the input checks."""
    assert require_gds(built("gds", "INV_2.gds"), "INV_2")
    for name in ("uvkeep.gds", "TAP_1.gds", "FILL_1.gds"):
        require_gds(built("gds", name))
    assert ".SUBCKT INV_2" in require_text(CDL, "schematic")


@pytest.mark.parametrize("cut", [2, 4, 6, 100, 1000])
def test_any_cut_is_caught(tmp_path, cut):
    """Cut anywhere, not only at the two lengths above, a GDS is refused."""
    good = built("gds", "INV_2.gds").read_bytes()
    p = tmp_path / "cut.gds"
    p.write_bytes(good[:-cut] if cut < len(good) else good[:1])
    with pytest.raises(CannotRun, match="cut short|not a GDS"):
        require_gds(p)


def test_zero_padding_after_endlib_is_accepted(tmp_path):
    """GDS writers may pad a file with zeros to a block size: that is not damage."""
    p = tmp_path / "padded.gds"
    p.write_bytes(built("gds", "INV_2.gds").read_bytes() + b"\0" * 100)
    require_gds(p, "INV_2")
    p.write_bytes(built("gds", "INV_2.gds").read_bytes() + b"\0\x04junk")
    with pytest.raises(CannotRun, match="data after the ENDLIB"):
        require_gds(p)
