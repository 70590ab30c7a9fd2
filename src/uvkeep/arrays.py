"""DRC contexts of the cells (specification 4.3): each cell placed between tap cells, and
an abutment array: each cell beside itself and beside every other cell, in two rows, the
second flipped about x so that the rows share a rail."""

from pathlib import Path

import gdstk

from uvkeep.cells import CELLS
from uvkeep.template import template
from uvkeep.views import gds

TAP = "TAP_1"


def _cell_width(c):
    """Width from the prBoundary (the frame), in um."""
    ln, dt = gds.layer("prbnd")
    polys = [p for p in c.polygons if p.layer == ln and p.datatype == dt]
    if not polys:
        raise ValueError(f"{c.name} has no prBoundary")
    xs = [x for p in polys for x, _ in p.points]
    return max(xs) - min(xs)


def _row(top, names, cells, y=0.0, flip=False):
    x = 0.0
    for n in names:
        c = cells[n]
        top.add(gdstk.Reference(c, (x, y), x_reflection=flip))
        x += _cell_width(c)
    return x


def _library(cells):
    lib = gdstk.Library("uvkeep_ctx", unit=gds.UNIT, precision=gds.PRECISION)
    for c in cells.values():
        lib.add(c)
    return lib


def between_taps(name, cells):
    """TAP_1, CELL, TAP_1 in one row."""
    top = gdstk.Cell(f"{name}_between_taps")
    _row(top, [TAP, name, TAP], cells)
    return top


def abutment_rows(cells):
    """Every ordered pair of cells side by side (each beside itself and every other),
    with a tap cell after each pair, in a row and in a second row flipped about x; the
    rows start and end with the first logic cell, as a placed row may."""
    names = list(cells)
    seq = []
    for a in names:
        for b in names:
            seq += [a, b, TAP]
    seq = seq[:-1]  # the row ends with a logic cell (and row two, reversed, starts with one)
    top = gdstk.Cell("abutment_array")
    h = template()["frame"]["height"] * template()["dbu_nm"] * 1e-3
    _row(top, seq, cells, y=0.0)
    _row(top, list(reversed(seq)), cells, y=2 * h, flip=True)
    return top


def write_contexts(outdir, cell_gds=None):
    """Write one GDS per DRC context; returns {top name: path}."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    from uvkeep.build import cell_gds_cell
    cells = cell_gds or {n: cell_gds_cell(n) for n in CELLS}
    out = {}
    for n in CELLS:
        top = between_taps(n, cells)
        lib = _library(cells)
        lib.add(top)
        out[top.name] = outdir / f"{top.name}.gds"
        lib.write_gds(str(out[top.name]))
    top = abutment_rows(cells)
    lib = _library(cells)
    lib.add(top)
    out[top.name] = outdir / f"{top.name}.gds"
    lib.write_gds(str(out[top.name]))
    return out
