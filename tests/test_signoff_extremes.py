"""The extremes that a DRC summary reports (uvkeep.signoff.DrcResult): the box that holds
every error box of a rule is the least lower-left and the greatest upper-right corner, on
boxes given in either order."""

import pytest

from uvkeep.signoff import DrcResult

SMALL = (0.2, 0.1, 0.3, 0.4)
LARGE = (1.0, 2.0, 3.5, 4.5)
BOTH = "(0.200 0.100 3.500 4.500) um"


@pytest.mark.parametrize("boxes", [[SMALL, LARGE], [LARGE, SMALL]], ids=["small_first", "large_first"])
def test_summary_box_holds_every_box(boxes):
    r = DrcResult("d", "T", 2, [("li.3", b) for b in boxes])
    line = [ln for ln in r.summary().splitlines() if ln.strip().startswith("li.3")][0]
    assert f"all within {BOTH}" in line, line


@pytest.mark.parametrize("order", [0, 1])
def test_summary_box_crossed_corners(order):
    # each box holds one least and one greatest coordinate: neither box alone is the answer
    a, b = (0.0, 3.0, 1.0, 9.0), (5.0, -1.0, 6.0, 2.0)
    boxes = [a, b] if order == 0 else [b, a]
    r = DrcResult("d", "T", 2, [("met1.2", x) for x in boxes])
    assert "all within (0.000 -1.000 6.000 9.000) um" in r.summary(), r.summary()
