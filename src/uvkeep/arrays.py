"""DRC contexts of the cells (specification 4.3): each cell placed between tap cells, and
an abutment array: each cell beside itself and beside every other cell, in a row and in a
row flipped about x, and rows flipped about x sharing both rails with the rows beside them,
where across each shared edge each cell faces itself and every other cell at every site
offset at which their frames touch, along an edge or at a corner (signoff.abutment reads
the array back and checks that it holds all of this). `between_taps_of_gds` builds the
first context for a cell read from a user's GDS (`uvkeep drc --between-taps`)."""

from dataclasses import dataclass
from pathlib import Path

import gdstk

from uvkeep.cells import CELLS
from uvkeep.template import template
from uvkeep.views import gds

TAP = "TAP_1"
FILL = "FILL_1"      # one site: pads the rows of the facing segments


def _span(c):
    """Least and greatest x of the prBoundary (the frame), in um, subcells included."""
    ln, dt = gds.layer("prbnd")
    polys = c.get_polygons(layer=ln, datatype=dt)
    if not polys:
        raise ValueError(f"{c.name} has no prBoundary")
    xs = [x for p in polys for x, _ in p.points]
    return min(xs), max(xs)


def _cell_width(c):
    """Width from the prBoundary (the frame), in um."""
    x0, x1 = _span(c)
    return x1 - x0


def _row(top, names, cells, y=0.0, flip=False):
    """Place cells side by side, each one's boundary starting where the last one's ends."""
    x = 0.0
    for n in names:
        c = cells[n]
        x0, x1 = _span(c)
        top.add(gdstk.Reference(c, (x - x0, y), x_reflection=flip))
        x += x1 - x0
    return x


def _library(cells):
    lib = gdstk.Library("uvkeep_ctx", unit=gds.UNIT, precision=gds.PRECISION)
    for c in cells.values():
        lib.add(c)
    return lib


def between_taps(name, cells, tap=TAP):
    """The tap cell, CELL, the tap cell in one row; top cell CELL_between_taps."""
    top = gdstk.Cell(f"{name}_between_taps")
    _row(top, [tap, name, tap], cells)
    return top


def _site_um():
    return template()["frame"]["site"]["width"] * template()["dbu_nm"] * 1e-3


def _sites(c):
    return round(_cell_width(c) / _site_um())


def beside_sequence(names):
    """Every ordered pair of cells side by side (each beside itself and every other), with
    a tap cell after each pair; the row starts and ends with the first logic cell, as a
    placed row may."""
    seq = []
    for a in names:
        for b in names:
            seq += [a, b, TAP]
    return seq[:-1]


def facing_segments(cells):
    """Two rows as lists of cell names, each segment of both rows starting with a tap cell:
    in segment (a, b, k) the lower row holds a and the upper row b, k sites to the right of
    a, padded with fill cells to equal widths; k runs over every offset at which the frames
    of a and b touch (from b ending where a starts to b starting where a ends), for every
    ordered pair (a, b)."""
    low, up = [], []
    for a in cells:
        for b in cells:
            wa, wb = _sites(cells[a]), _sites(cells[b])
            for k in range(-wb, wa + 1):
                la, lb = max(0, -k), max(0, k)
                span = max(la + wa, lb + wb)
                low += [TAP] + [FILL] * la + [a] + [FILL] * (span - la - wa)
                up += [TAP] + [FILL] * lb + [b] + [FILL] * (span - lb - wb)
    return low, up


def abutment_rows(cells):
    """The abutment array, five rows, each odd row flipped about x so that it shares its
    top edge (VPWR) with the row below and its bottom edge (VGND) with the row above:
    rows 0 and 1 hold the beside sequence, row 1 reversed; rows 2, 3 and 4 hold the facing
    segments, row 4 as row 2, so that across the top edges (rows 2 and 3) each a faces each b
    at offset k, and across the bottom edges (rows 3 and 4) each b faces each a at -k."""
    seq = beside_sequence(list(cells))
    low, up = facing_segments(cells)
    top = gdstk.Cell("abutment_array")
    h = template()["frame"]["height"] * template()["dbu_nm"] * 1e-3
    for r, names in enumerate([seq, list(reversed(seq)), low, up, low]):
        flip = r % 2 == 1
        _row(top, names, cells, y=(r + 1) * h if flip else r * h, flip=flip)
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


@dataclass
class Context:
    """A cell between tap cells written for a DRC run."""
    path: Path          # the context GDS
    top: str            # its top cell, CELL_between_taps
    tap_source: str     # where the tap cell came from, in words


def between_taps_of_gds(gds_path, name, tap, outdir):
    """Write cell `name` of a user's GDS between two `tap` cells into outdir. The tap cell is
    taken from the same GDS when it holds one of that name, else drawn from the project's
    source when the manifest has it. CannotRun when the GDS is not a complete GDS holding
    the cell, the tap cell is in neither, a cell has no prBoundary to place it by, or a
    cell of the user's hierarchy is already named like the context's top."""
    from uvkeep.build import cell_gds_cell
    from uvkeep.signoff import CannotRun
    from uvkeep.signoff.inputs import require_gds
    gds_path = require_gds(gds_path, name)
    try:
        src = gdstk.read_gds(str(gds_path), unit=gds.UNIT)
    except Exception as e:
        raise CannotRun(f"GDS {gds_path}: unreadable by gdstk: {e}")
    have = {c.name: c for c in src.cells if isinstance(c, gdstk.Cell)}
    if name not in have:
        raise CannotRun(f"GDS {gds_path}: has no cell {name}")
    if tap in have:
        tap_cell, source = have[tap], f"tap cell {tap} taken from {gds_path}"
    elif tap in CELLS:
        tap_cell = cell_gds_cell(tap)
        source = (f"tap cell {tap} drawn from the uvkeep source (uvkeep.cells."
                  f"{CELLS[tap].generator}): {gds_path} holds no cell {tap}")
    else:
        raise CannotRun(f"tap cell {tap}: not in GDS {gds_path} and not in the uvkeep "
                        f"manifest (cells: {', '.join(CELLS)})")
    cells = {name: have[name], tap: tap_cell}
    for n, c in cells.items():
        try:
            _span(c)
        except ValueError:
            raise CannotRun(f"cell {n} has no prBoundary ({'/'.join(map(str, gds.layer('prbnd')))}): "
                            f"it cannot be placed between tap cells")
    top = between_taps(name, cells, tap)
    # Only the two cells and what they reference go into the context.
    keep = {}
    for c in cells.values():
        for d in [c, *c.dependencies(True)]:
            if isinstance(d, gdstk.Cell):
                keep.setdefault(d.name, d)
    if top.name in keep:
        raise CannotRun(f"GDS {gds_path}: cell {name} or {tap} holds a cell named {top.name}, "
                        f"the name of the context's top cell")
    lib = gdstk.Library("uvkeep_ctx", unit=gds.UNIT, precision=min(src.precision, gds.PRECISION))
    lib.add(*keep.values(), top)
    path = Path(outdir) / f"{top.name}.gds"
    lib.write_gds(str(path))
    return Context(path, top.name, source)
