"""The rise/fall report (values table static_cells and c_element: reported, not gated): the
committed report is the one the committed Liberty files give, its figures (static cells'
and C-elements') agree with the independent bench at the nominal point, and arcs outside
the target are named on either side (tests/test_state.py: the C-element rows and band)."""

import pytest

from conftest import committed
from uvkeep.build import phase1_corners
from uvkeep.cells import cell as manifest_cell
from uvkeep.template import values
from uvkeep.views import liberty, report


def _libs():
    return {c: committed("lib", f"uvkeep__{c}.lib") for c in phase1_corners()}


def test_committed_report_is_the_liberty_files_report():
    """Line for line the report the committed Liberty files give, but for the line that
    names the run (its date is the run's); that line is there and has its form."""
    from uvkeep.views import datasheet
    lines = committed("reports", "rise_fall.txt").read_text().splitlines()
    runs = [l for l in lines if l.startswith(report.RUN_PREFIX)]
    assert len(runs) == 1, lines
    assert datasheet.run_line_problems(runs[0][len("# "):]) == [], runs
    assert [l for l in lines if l not in runs] == report.text(_libs()).splitlines()


@pytest.mark.parametrize("corner", phase1_corners())
def test_report_against_independent_bench(corner):
    """Rise and fall at the nominal point within the re-simulation limit (5% or 2 ps)."""
    path = committed("lib", f"uvkeep__{corner}.lib")
    meas = liberty.independent_figures(path, corner)
    cons = values()["consistency"]
    n = values()["liberty"]["nominal_point"]
    rows = report.ratios(path) + report.ratios(path, report.C_ELEMENT)
    assert {r[0] for r in rows} >= {"INV_2", "C2_1"}
    for cell, rel, pin, rise, fall, ratio in rows:
        point = (n["input_transition_ns"], n["output_load_pf_per_drive"] * manifest_cell(cell).drive)
        nom = next(v for p, v in meas.cells[cell]["arcs"][f"{rel}->{pin}"]["points"].items()
                   if p == pytest.approx(point, rel=1e-9))
        for got, ref in ((rise, nom["cell_rise"]), (fall, nom["cell_fall"])):
            lim = max(cons["arc_resimulated_rel"] * ref, cons["arc_resimulated_abs_ps"] * 1e-3)
            assert abs(got - ref) <= lim, (cell, corner, got, ref)
        assert ratio == pytest.approx(nom["cell_rise"] / nom["cell_fall"], rel=0.1)


def test_outside_names_each_side():
    target = (0.85, 1.15)
    rows = [("A", "a", "y", 1.0, 1.0, 1.0), ("B", "a", "y", 1.0, 1.0, 0.84),
            ("C", "a", "y", 1.0, 1.0, 1.16), ("D", "a", "y", 1.0, 1.0, 0.85),
            ("E", "a", "y", 1.0, 1.0, 1.15)]
    assert [r[0] for r in report.outside(rows, target)] == ["B", "C"]
    assert [r[0] for r in report.outside(list(reversed(rows)), target)] == ["C", "B"]
