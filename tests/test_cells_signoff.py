"""Sign-off of every built cell (uvkeep library specification, sections 4.3 to 4.5 and 3.4):
DRC in both decks on each cell between tap cells and on the abutment array, LVS against the
CDL written as source, the kit-copy XOR, and the check after extraction."""

import pytest

from conftest import built, run_cli
from uvkeep.cells import CELLS
from uvkeep.signoff import drc_klayout, drc_magic, drc_template, kitcopy, lvs, postlayout
from uvkeep.template import PACKAGE_DIR

CONTEXTS = [f"{n}_between_taps" for n in CELLS] + ["abutment_array"]


@pytest.mark.parametrize("top", CONTEXTS)
@pytest.mark.parametrize("deck", [drc_magic, drc_klayout, drc_template],
                         ids=["magic", "klayout", "template"])
def test_drc_clean(deck, top, tmp_path):
    r = deck.run(built("ctx", f"{top}.gds"), top, workdir=tmp_path)
    assert r.ok and r.count == 0, r.summary()


@pytest.mark.parametrize("name", list(CELLS))
def test_lvs_matches(name, tmp_path):
    r = lvs.run(built("gds", f"{name}.gds"), PACKAGE_DIR / "cdl" / f"{name}.cdl", name,
                workdir=tmp_path)
    assert r.ok, r.summary()


@pytest.mark.parametrize("name", list(CELLS))
def test_no_kit_copy(name):
    r = kitcopy.run(built("gds", f"{name}.gds"), name)
    assert r.ok, r.summary()


@pytest.mark.parametrize("name", list(CELLS))
def test_after_extraction(name):
    r = postlayout.run(name, built("gds", f"{name}.gds"))
    assert r.ok, r.summary()


# A gate handed a missing or garbled input fails (exit code 2: cannot run), never passes.

def test_drc_missing_input(tmp_path):
    for deck in ("magic", "klayout", "template"):
        r = run_cli(["drc", tmp_path / "none.gds", "--top", "INV_2", "--deck", deck])
        assert r.returncode != 0, r.stdout


def test_drc_garbled_input(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    for deck in ("magic", "klayout", "template"):
        r = run_cli(["drc", bad, "--top", "INV_2", "--deck", deck])
        assert r.returncode != 0, r.stdout


def test_drc_wrong_top_cell():
    for deck in ("magic", "klayout", "template"):
        r = run_cli(["drc", built("gds", "INV_2.gds"), "--top", "nokit_cell", "--deck", deck])
        assert r.returncode != 0, r.stdout


def test_lvs_missing_schematic(tmp_path):
    r = run_cli(["lvs", built("gds", "INV_2.gds"), tmp_path / "none.cdl", "--cell", "INV_2"])
    assert r.returncode != 0, r.stdout


def test_lvs_garbled_schematic(tmp_path):
    bad = tmp_path / "INV_2.cdl"
    bad.write_text(".SUBCKT INV_2 A Y VPWR VGND\nXMN0 Y A VGND\n+ + garbage ((\n")
    r = run_cli(["lvs", built("gds", "INV_2.gds"), bad, "--cell", "INV_2"])
    assert r.returncode != 0, r.stdout


def test_lvs_garbled_layout(tmp_path):
    bad = tmp_path / "INV_2.gds"
    bad.write_bytes(b"not a gds file")
    r = run_cli(["lvs", bad, PACKAGE_DIR / "cdl" / "INV_2.cdl", "--cell", "INV_2"])
    assert r.returncode != 0, r.stdout
