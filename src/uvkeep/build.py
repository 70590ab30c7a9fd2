"""Build the library: every cell from source, then every view (specification 4.2)."""

from pathlib import Path

from uvkeep.cells import CELLS, cell
from uvkeep.template import build_dir
from uvkeep.views import gds


def cell_gds_cell(name):
    """The gdstk cell of a manifest cell, drawn by its laygo2 generator."""
    return gds.design_to_cell(cell(name).module().generate(), name)


def write_cell_gds(name, outdir):
    """Write CELL.gds (top cell CELL) into outdir."""
    return gds.write([cell_gds_cell(name)], Path(outdir) / f"{name}.gds")


def write_all_gds(outdir=None):
    outdir = Path(outdir) if outdir else build_dir("gds")
    paths = {n: write_cell_gds(n, outdir) for n in CELLS}
    gds.write([cell_gds_cell(n) for n in CELLS], outdir / "uvkeep.gds")
    return paths


def build_library(cells=None, jobs=2):
    paths = write_all_gds()
    print("GDS:", ", ".join(str(p) for p in paths.values()))
    return paths
