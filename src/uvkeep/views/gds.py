"""GDS writer: flattens a laygo2 Design into a gdstk cell in the kit's layers.

laygo2's own GDS writers put labels on layer 0/0, write nm as um and drop the mirroring of
placed instances, so uvkeep writes its GDS itself. Each laygo2 layer [name, purpose] maps
to the template file's layer table: purpose 'drawing' -> name, 'pin' -> name_pin; a Pin
becomes a pin-purpose rectangle plus a label on name_label at its centre.
"""

from pathlib import Path

import gdstk
import numpy as np

import laygo2.object.physical as lphy

from uvkeep.template import layer, template

UNIT = 1e-6                      # user unit: 1 um
PRECISION = template()["dbu_nm"] * 1e-9


def _um(v):
    return float(v) * template()["dbu_nm"] * 1e-3


_MATRIX = {"R0": np.array([[1, 0], [0, 1]]), "MX": np.array([[1, 0], [0, -1]]),
           "MY": np.array([[-1, 0], [0, 1]]), "R180": np.array([[-1, 0], [0, -1]])}


def _placements(inst):
    """Origins and transform matrix of each element of an instance array."""
    m = _MATRIX[inst.transform]
    shape = np.asarray(inst.shape if inst.shape is not None else [1, 1])
    pitch = np.asarray(inst.pitch if inst.pitch is not None else [0, 0])
    for i in range(int(shape[0])):
        for j in range(int(shape[1])):
            yield np.asarray(inst.xy) + m @ (pitch * np.array([i, j])), m


def drawn_xy(rect):
    """The drawn box of a laygo2 Rect: its xy grown by its h/v extensions."""
    xy = np.asarray(rect.xy)
    ext = np.array([getattr(rect, "hextension", 0) or 0, getattr(rect, "vextension", 0) or 0])
    return np.array([xy.min(axis=0) - ext, xy.max(axis=0) + ext])


def _box(xy, origin, m):
    p = np.array([origin + m @ np.asarray(xy[0]), origin + m @ np.asarray(xy[1])])
    return p.min(axis=0), p.max(axis=0)


def _gds_layer(lay):
    name, purpose = lay[0], lay[1]
    return layer(name if purpose == "drawing" else f"{name}_{purpose}")


def _add_rect(cell, lay, lo, hi):
    ln, dt = _gds_layer(lay)
    if hi[0] <= lo[0] or hi[1] <= lo[1]:
        raise ValueError(f"empty or inverted rectangle on {lay}: {lo} {hi}")
    cell.add(gdstk.rectangle((_um(lo[0]), _um(lo[1])), (_um(hi[0]), _um(hi[1])),
                             layer=ln, datatype=dt))


def _add_pin(cell, pin, origin, m):
    lo, hi = _box(pin.xy, origin, m)
    name = pin.layer[0]
    _add_rect(cell, [name, "pin"], lo, hi)
    ln, dt = layer(f"{name}_label")
    cell.add(gdstk.Label(pin.netname, (_um((lo[0] + hi[0]) / 2), _um((lo[1] + hi[1]) / 2)),
                         layer=ln, texttype=dt))


def _flatten(cell, obj, origin, m):
    if isinstance(obj, lphy.VirtualInstance):
        for o, mm in _placements(obj):
            org = origin + m @ o
            mt = m @ mm
            for el in obj.native_elements.values():
                _flatten(cell, el, org, mt)
    elif isinstance(obj, lphy.Pin):
        _add_pin(cell, obj, origin, m)
    elif isinstance(obj, lphy.Rect):
        lo, hi = _box(drawn_xy(obj), origin, m)
        _add_rect(cell, obj.layer, lo, hi)
    elif isinstance(obj, lphy.Text):
        ln, dt = _gds_layer(obj.layer)
        xy = origin + m @ np.asarray(obj.xy)
        cell.add(gdstk.Label(obj.text, (_um(xy[0]), _um(xy[1])), layer=ln, texttype=dt))
    elif isinstance(obj, lphy.Instance):
        raise TypeError(f"native instance {obj.cellname} cannot be flattened by uvkeep")
    else:
        raise TypeError(f"unknown laygo2 object {type(obj).__name__}")


def design_to_cell(dsn, name=None):
    """A gdstk cell holding the flattened shapes and pins of a laygo2 Design."""
    cell = gdstk.Cell(name or dsn.cellname)
    origin, m = np.array([0, 0]), _MATRIX["R0"]
    for el in dsn.elements.values():
        if isinstance(el, lphy.Pin):
            continue
        _flatten(cell, el, origin, m)
    for pin in dsn.pins.values():
        _add_pin(cell, pin, origin, m)
    return cell


def write(cells, path):
    """Write gdstk cells to one GDS file."""
    lib = gdstk.Library("uvkeep", unit=UNIT, precision=PRECISION)
    for c in cells:
        lib.add(c)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
