"""The extremes that the GDS writer (uvkeep.views.gds) writes: each rectangle runs from the
least to the greatest corner of a laygo2 box, whichever corner the box names first, and
after a mirroring or rotating placement. Boxes written here, not the library's cells."""

from types import SimpleNamespace

import numpy as np
import pytest

from uvkeep.views import gds


@pytest.mark.parametrize("xy", [[[100, 200], [300, 500]], [[300, 500], [100, 200]],
                                [[100, 500], [300, 200]], [[300, 200], [100, 500]]],
                         ids=["ll_ur", "ur_ll", "ul_lr", "lr_ul"])
def test_drawn_box_from_either_corner(xy):
    r = SimpleNamespace(xy=np.array(xy), hextension=10, vextension=20)
    lo, hi = gds.drawn_xy(r)
    assert list(lo) == [90, 180] and list(hi) == [310, 520]


@pytest.mark.parametrize("orient", list(gds._MATRIX))
@pytest.mark.parametrize("xy", [[[100, 200], [300, 500]], [[300, 500], [100, 200]]],
                         ids=["ll_ur", "ur_ll"])
def test_placed_box_low_then_high(orient, xy):
    m = gds._MATRIX[orient]
    lo, hi = gds._box(np.array(xy), np.array([1000, 2000]), m)
    corners = np.array([np.array([1000, 2000]) + m @ np.asarray(p) for p in xy])
    assert list(lo) == list(corners.min(axis=0)) and list(hi) == list(corners.max(axis=0))
    assert lo[0] < hi[0] and lo[1] < hi[1]
