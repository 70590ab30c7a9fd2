"""The faults of the uvkeep library specification, section 4.8, that the cells built so far
can carry: each is a patch in tests/cases/faults/ (its first lines say it is a deliberate
test bug) applied to a copy of the tree. Each test asserts, in the same test:

- the named gate fails the damaged copy with a verdict (exit 1, never the could-not-run
  exit 2, so a missing tool can never pass for a caught fault), and the verdict's words
  name the damage: the rule broken and where, the unmatched pin or net, the property and
  its two values, the ports out of order, the LEF pin and its offset, the Liberty entry and
  its two values;
- an undamaged copy passes the same gate (exit 0);
- for the faults that LVS alone must catch, every DRC deck (Magic, the kit's KLayout deck
  and the template-rules DRC) stays clean on the damaged copy.

Control patches just inside a limit must pass. The list is fixed: every fault runs on every
CI run."""

import re

import pytest

from conftest import committed, copied_tree, drc_boxes, path_without, patched_tree, run_cli, run_python
from uvkeep.cells import cell as manifest_cell
from uvkeep.template import values
from uvkeep.views import liberty

DECKS = ("magic", "klayout", "template")
CONTEXT = "INV_2_between_taps"


def _contexts(tree):
    r = run_python(tree, "from uvkeep import arrays; arrays.write_contexts('ctx')")
    assert r.returncode == 0, r.stderr
    return tree / "ctx"


def _drc(tree, deck, top=CONTEXT):
    return run_cli(["drc", _contexts(tree) / f"{top}.gds", "--top", top, "--deck", deck],
                   tree=tree)


def _lvs(tree, cell="INV_2"):
    r = run_cli(["gds", cell, "-o", tree / "gds"], tree=tree)
    assert r.returncode == 0, r.stderr
    return run_cli(["lvs", tree / "gds" / f"{cell}.gds",
                    tree / "src" / "uvkeep" / "cdl" / f"{cell}.cdl", "--cell", cell], tree=tree)


def _fails(r, *words):
    """A failed verdict (exit 1) whose output holds every one of `words`."""
    out = r.stdout + r.stderr
    assert r.returncode == 1, f"exit {r.returncode}, not the failed verdict 1:\n{out}"
    for w in words:
        assert w in out, f"{w!r} not in the verdict:\n{out}"


def _passes(r):
    assert r.returncode == 0, f"exit {r.returncode}, not 0:\n{r.stdout}{r.stderr}"


# ---------------------------------------------------------------- DRC

@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_spacing_cut(tmp_path, deck):
    """li1 spacing 5 nm below li.3 between INV_2's input pad (stretched to x = 0.44 um) and
    its output strip (x = 0.605 um): each deck on its own reports li.3 there. INV_2 sits
    after one TAP_1 (0.46 um) in its context, so the gap lies at x 0.90 to 1.065 um."""
    r = _drc(patched_tree(tmp_path / "bad", "drc_spacing_cut"), deck)
    _fails(r, "li.3")
    boxes = drc_boxes(r.stdout, "li.3")
    if deck == "klayout":       # the deck reports in the coordinates of the cell INV_2
        assert "(in cell INV_2, its own coordinates)" in r.stdout, r.stdout
        lo, hi = 0.40, 0.65
    else:
        lo, hi = 0.85, 1.10
    assert boxes and all(lo <= b[0] and b[2] <= hi for b in boxes), r.stdout
    _passes(_drc(copied_tree(tmp_path / "good"), deck))


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_spacing_at_rule(tmp_path, deck):
    """The control: the same pad at exactly the li1 spacing passes each deck."""
    _passes(_drc(patched_tree(tmp_path, "drc_spacing_at_rule"), deck))


# ---------------------------------------------------------------- template-rules DRC

RULES = {  # patch: (rule words, context)
    "rules_pin_off_drawing": ("pin.drawn: li1 pin shape off drawn li1", CONTEXT),
    "rules_npc_enclosure": ("npc.enc: npc encloses poly contact by < 100 nm", CONTEXT),
    "rules_implant_enclosure": ("implant.enc: nsdm encloses diffusion or tap by < 125 nm",
                                "TAP_1_between_taps"),
}


@pytest.mark.parametrize("patch", list(RULES))
def test_template_rule_fault(tmp_path, patch):
    words, top = RULES[patch]
    bad = patched_tree(tmp_path / "bad", patch)
    _fails(_drc(bad, "template", top), words)
    _passes(_drc(copied_tree(tmp_path / "good"), "template", top))
    if patch == "rules_pin_off_drawing":
        # Magic reads the pin purpose as conductor: LVS passes the open, this rule alone
        # catches it.
        _passes(_lvs(bad))


# ---------------------------------------------------------------- LVS

def test_lvs_contact_removed(tmp_path):
    """The only contact of INV_2's gate node removed: input A reaches no gate, and netgen
    finds no layout pin for it."""
    _fails(_lvs(patched_tree(tmp_path / "bad", "lvs_contact_removed")),
           "netgen: Final result: Top level cell failed pin matching.",
           "unmatched pins: layout ['Y', 'VGND', 'VPWR', '(no matching pin)'] "
           "schematic ['Y', 'VGND', 'VPWR', 'A']")
    _passes(_lvs(copied_tree(tmp_path / "good")))


def test_lvs_tap_contact_removed(tmp_path):
    """TAP_1's only VPWR mcon removed: the tie the tap cell exists to make is cut, on the
    VPWR side (the VGND side is whole)."""
    r = _lvs(patched_tree(tmp_path / "bad", "lvs_tap_contact_removed"), "TAP_1")
    _fails(r, "labels 'VPWR' sit on 2 shapes that do not connect (Magic layers m1, nw)")
    assert "labels 'VGND'" not in r.stdout, r.stdout
    _passes(_lvs(copied_tree(tmp_path / "good"), "TAP_1"))


LVS_ALONE = {  # patch: words of the verdict
    "lvs_width_past_tolerance": ["netgen property mismatch: sky130_fd_pr__nfet_01v8",
                                 "w layout 0.66 vs schematic 0.65"],
    "lvs_width_below_tolerance": ["netgen property mismatch: sky130_fd_pr__nfet_01v8",
                                  "w layout 0.64 vs schematic 0.65"],
    "lvs_pfet_width_past_tolerance": ["netgen property mismatch: sky130_fd_pr__pfet_01v8",
                                      "w layout 1.52 vs schematic 1.5"],
    "lvs_length_past_tolerance": ["netgen property mismatch: sky130_fd_pr__nfet_01v8",
                                  "netgen property mismatch: sky130_fd_pr__pfet_01v8",
                                  "l layout 0.155 vs schematic 0.15"],
    # One finger longer: it no longer merges with its twin, so netgen reports the unmerged
    # finger's W (0.65) against the schematic's merged 1.3 on the nfet alone.
    "lvs_length_one_device": ["netgen property mismatch: sky130_fd_pr__nfet_01v8",
                              "w layout 0.65 vs schematic 1.3"],
    "lvs_ports_swapped": [".subckt INV_2 ports Y A VPWR VGND differ from the declared order "
                          "A Y VPWR VGND"],
}


@pytest.mark.parametrize("patch", list(LVS_ALONE))
def test_lvs_alone_catches(tmp_path, patch):
    """LVS fails the damaged copy naming the damage, every DRC deck stays clean on it, and
    the undamaged copy passes LVS."""
    bad = patched_tree(tmp_path / "bad", patch)
    r = _lvs(bad)
    _fails(r, *LVS_ALONE[patch])
    if patch == "lvs_length_one_device":
        assert "pfet" not in r.stdout.split("netgen: Property errors were found.")[1], r.stdout
    for deck in DECKS:
        _passes(_drc(bad, deck))
    _passes(_lvs(copied_tree(tmp_path / "good")))


@pytest.mark.parametrize("patch", ["lvs_width_inside_tolerance",
                                   "lvs_width_inside_tolerance_narrow"])
def test_lvs_width_inside_tolerance(tmp_path, patch):
    """The controls: nfet W 0.77% off, wider and narrower, inside netgen's 1%: LVS passes."""
    _passes(_lvs(patched_tree(tmp_path, patch)))


# ---------------------------------------------------------------- views

def test_liberty_delay_halved(tmp_path):
    """One INV_2 delay of the committed typical Liberty file halved in a copy: the Liberty
    check names that entry with both values; the undamaged file passes."""
    rel = ("library", "lib", "uvkeep__tt_025C_1v80.lib")
    bad = patched_tree(tmp_path / "bad", "liberty_delay_halved").joinpath(*rel)
    r = run_cli(["check-liberty", bad, "--corner", "tt_025C_1v80"])
    _fails(r)
    fails = [l for l in r.stdout.splitlines() if l.startswith("  FAIL ")]
    # Both terms name the damage with its two values: the entry (row 1, column 2 of INV_2's
    # A->Y cell_rise) against the regenerated file, and the nominal point (0.04 ns, 0.01 pF),
    # interpolated from that entry and its neighbour, against the independent bench.
    _, _, vals = liberty.table(liberty.read(committed(*rel[1:])), "INV_2", "Y", "A", "cell_rise")
    v = float(vals[1][2])
    n = values()["liberty"]["nominal_point"]
    x1, x2 = n["input_transition_ns"], n["output_load_pf_per_drive"] * manifest_cell("INV_2").drive
    nominal = liberty.interpolate(*liberty.table(liberty.read(bad), "INV_2", "Y", "A", "cell_rise"), x1, x2)
    assert len(fails) == 2, r.stdout
    assert ('cell/"INV_2" / pin/"Y" / timing//related_pin="A" / cell_rise' in fails[0]
            and f"values[8]: {v / 2:.6g} vs regenerated " in fails[0]), fails
    assert (f"INV_2 A->Y cell_rise at the nominal point ({x1:g} ns, {x2:g} pF): {nominal:.6g} ns vs "
            "re-simulated " in fails[1]), fails
    good = copied_tree(tmp_path / "good").joinpath(*rel)
    _passes(run_cli(["check-liberty", good, "--corner", "tt_025C_1v80"]))


def test_liberty_delay_halved_c2(tmp_path):
    """One C2_1 delay of the committed typical Liberty file halved in a copy (A->Y cell_rise
    at 0.04 ns and 0.004 pF, beside the nominal point): the Liberty check names that entry
    with both values against the regenerated file, and the nominal point it moves against
    the independent bench; nothing else fails; the undamaged file passes."""
    rel = ("library", "lib", "uvkeep__tt_025C_1v80.lib")
    bad = patched_tree(tmp_path / "bad", "liberty_c2_delay_halved").joinpath(*rel)
    r = run_cli(["check-liberty", bad, "--corner", "tt_025C_1v80"])
    _fails(r)
    fails = [l for l in r.stdout.splitlines() if l.startswith("  FAIL ")]
    _, _, vals = liberty.table(liberty.read(committed(*rel[1:])), "C2_1", "Y", "A", "cell_rise")
    v = float(vals[1][2])
    n = values()["liberty"]["nominal_point"]
    x1, x2 = n["input_transition_ns"], n["output_load_pf_per_drive"] * manifest_cell("C2_1").drive
    nominal = liberty.interpolate(*liberty.table(liberty.read(bad), "C2_1", "Y", "A", "cell_rise"), x1, x2)
    assert len(fails) == 2, r.stdout
    assert ('cell/"C2_1" / pin/"Y" / timing//related_pin="A" / cell_rise' in fails[0]
            and f"values[8]: {v / 2:.6g} vs regenerated {v:.6g} (" in fails[0]), fails
    assert (f"C2_1 A->Y cell_rise at the nominal point ({x1:g} ns, {x2:g} pF): {nominal:.6g} ns vs "
            "re-simulated " in fails[1]), fails
    good = copied_tree(tmp_path / "good").joinpath(*rel)
    _passes(run_cli(["check-liberty", good, "--corner", "tt_025C_1v80"]))


def test_verilog_c2_combinational(tmp_path):
    """C2_1's Verilog model made combinational (Y = A & B, no state): the post-extraction
    check fails at both corners on exactly the samples where the cell holds Y high with A
    and B unequal, naming each with its inputs; the undamaged model passes."""
    from uvkeep.cells import logic
    from uvkeep.signoff import postlayout
    r = run_cli(["postlayout", "C2_1"], tree=patched_tree(tmp_path / "bad", "verilog_c2_combinational"))
    _fails(r, "post-layout C2_1: FAIL")
    c = manifest_cell("C2_1")
    vecs = postlayout.patterns(c)
    held, y = [], 0
    for i, v in enumerate(vecs):
        y = logic.settle(c, v, {"Y": y})["Y"]
        if y == 1 and v["A"] != v["B"]:
            held.append(i)
    assert len(held) >= 2 and {(vecs[i]["A"], vecs[i]["B"]) for i in held} == {(0, 1), (1, 0)}
    want = [f"{corner}: Y at sample {i} (A={vecs[i]['A']} B={vecs[i]['B']}) is " for corner in
            ("tt_025C_1v80", "ss_100C_1v60") for i in held]
    got = [l.strip() for l in r.stdout.splitlines() if " at sample " in l]
    assert len(got) == len(want), r.stdout
    for w, g in zip(want, got):
        assert g.startswith(w) and g.endswith("(1), model says 0"), (w, g)
    _passes(run_cli(["postlayout", "C2_1"], tree=copied_tree(tmp_path / "good")))


def test_lef_pin_moved(tmp_path):
    """INV_2's pin A written one pin pitch (0.46 um) to the right, off its li1 shape (onto
    Y's): check-lef names the pin, its rectangle and the area off the layout's shape, for
    that pin alone; the committed LEF passes."""
    tree = patched_tree(tmp_path / "bad", "lef_pin_moved")
    out = tree / "faulty.lef"
    r = run_python(tree, "from uvkeep.views import lef\n"
                         f"lef.write(['INV_2', 'C2_1', 'TAP_1', 'FILL_1'], {str(out)!r})\n")
    assert r.returncode == 0, r.stderr
    r = run_cli(["check-lef", out])
    _fails(r, "INV_2: pin A li1 RECT 0.605 ", "lies off the layout's A shape")
    pins = set(re.findall(r"^  (\S+): pin (\S+) ", r.stdout, re.M))
    assert pins == {("INV_2", "A")}, r.stdout
    _passes(run_cli(["check-lef", copied_tree(tmp_path / "good") / "library/lef/uvkeep.lef"]))


# ---------------------------------------------------------------- C2_1

C2_CONTEXT = "C2_1_between_taps"


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_c2_drc_spacing_cut(tmp_path, deck):
    """C2_1's feedback line (li1, net Y) 5 nm lower, 0.165 um above the B line (x 0.86 to
    2.05 um, y 1.815 to 1.98 um in C2_1): each deck on its own reports li.3 there. C2_1 sits
    after one TAP_1 (0.46 um) in its context. The undamaged copy, whose two lines lie at
    exactly the li1 spacing, passes the same deck."""
    r = _drc(patched_tree(tmp_path / "bad", "c2_drc_spacing_cut"), deck, C2_CONTEXT)
    _fails(r, "li.3")
    boxes = drc_boxes(r.stdout, "li.3")
    if deck == "klayout":       # the deck reports in the coordinates of the cell C2_1
        assert "(in cell C2_1, its own coordinates)" in r.stdout, r.stdout
        lo, hi = 0.70, 2.20
    else:
        lo, hi = 1.10, 2.75
    assert boxes and all(lo <= b[0] and b[2] <= hi and 1.75 <= b[1] and b[3] <= 2.05
                         for b in boxes), r.stdout
    _passes(_drc(copied_tree(tmp_path / "good"), deck, C2_CONTEXT))


def test_c2_lvs_contact_removed(tmp_path):
    """The one licon of C2_1's nfet column d6 removed: the feedback stack's inner node xn
    loses the B finger's drain, and netgen names xn among the nets that do not match."""
    _fails(_lvs(patched_tree(tmp_path / "bad", "c2_lvs_contact_removed"), "C2_1"),
           "netgen: Final result: Netlists do not match.",
           "net group(s) do not match: layout nets ", " vs schematic nets xn")
    _passes(_lvs(copied_tree(tmp_path / "good"), "C2_1"))


C2_LVS_ALONE = {  # patch: words of the verdict
    "c2_lvs_pfet_width_past_tolerance": ["netgen: Property errors were found.",
                                         "netgen property mismatch: sky130_fd_pr__pfet_01v8",
                                         "MP0: w layout 1.2 vs schematic 1.215"],
    "c2_lvs_ports_swapped": [".subckt C2_1 ports B A Y VPWR VGND differ from the declared "
                             "order A B Y VPWR VGND"],
}


@pytest.mark.parametrize("patch", list(C2_LVS_ALONE))
def test_c2_lvs_alone_catches(tmp_path, patch):
    """LVS fails the damaged C2_1 naming the damage (for the width: that one device, no
    other), every DRC deck stays clean on it, and the undamaged copy passes LVS."""
    bad = patched_tree(tmp_path / "bad", patch)
    r = _lvs(bad, "C2_1")
    _fails(r, *C2_LVS_ALONE[patch])
    if patch == "c2_lvs_pfet_width_past_tolerance":
        assert r.stdout.count("netgen property mismatch:") == 1, r.stdout
    for deck in DECKS:
        _passes(_drc(bad, deck, C2_CONTEXT))
    _passes(_lvs(copied_tree(tmp_path / "good"), "C2_1"))


def test_c2_lvs_width_inside_tolerance(tmp_path):
    """The control: the same pfet's W written 10 nm wider, 0.83% off, inside netgen's 1%:
    LVS passes."""
    _passes(_lvs(patched_tree(tmp_path, "c2_lvs_pfet_width_inside_tolerance"), "C2_1"))


def test_c2_lef_pin_moved(tmp_path):
    """C2_1's pin A written one pin pitch (0.34 um) up, off its li1 shape: check-lef names
    the pin, its rectangle and the area off the layout's shape, for that pin alone; the
    committed LEF passes."""
    tree = patched_tree(tmp_path / "bad", "c2_lef_pin_moved")
    out = tree / "faulty.lef"
    r = run_python(tree, "from uvkeep.cells import CELLS\nfrom uvkeep.views import lef\n"
                         f"lef.write(list(CELLS), {str(out)!r})\n")
    assert r.returncode == 0, r.stderr
    r = run_cli(["check-lef", out])
    _fails(r, "C2_1: pin A li1 RECT 1.29 1.445 2.615 1.615 lies off the layout's A shape")
    pins = set(re.findall(r"^  (\S+): pin (\S+) ", r.stdout, re.M))
    assert pins == {("C2_1", "A")}, r.stdout
    _passes(run_cli(["check-lef", copied_tree(tmp_path / "good") / "library/lef/uvkeep.lef"]))


# ---------------------------------------------------------------- a missing tool is no catch

@pytest.mark.parametrize("patch,gate,tool", [
    ("lvs_width_past_tolerance", "lvs", "netgen"),
    ("lvs_contact_removed", "lvs", "magic"),
    ("drc_spacing_cut", "magic", "magic"),
    ("drc_spacing_cut", "klayout", "klayout")])
def test_missing_tool_is_never_a_caught_fault(tmp_path, patch, gate, tool):
    """With the gate's tool removed from PATH the damaged copy cannot run (exit 2), so the
    fault tests above, which require the failed verdict 1 and its words, fail on it."""
    bad = patched_tree(tmp_path / "bad", patch)
    env = {"PATH": path_without(tmp_path / "bin", tool)}
    if gate == "lvs":
        r = run_cli(["gds", "INV_2", "-o", bad / "gds"], tree=bad)
        assert r.returncode == 0, r.stderr
        r = run_cli(["lvs", bad / "gds" / "INV_2.gds", bad / "src/uvkeep/cdl/INV_2.cdl",
                     "--cell", "INV_2"], tree=bad, env=env)
    else:
        top = CONTEXT
        r = run_cli(["drc", _contexts(bad) / f"{top}.gds", "--top", top, "--deck", gate],
                    tree=bad, env=env)
    assert r.returncode == 2 and f"{tool} not found on PATH" in r.stdout, r.stdout
    with pytest.raises(AssertionError, match="not the failed verdict 1"):
        _fails(r)
