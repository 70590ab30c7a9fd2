"""Characterisation: ngspice benches on extracted netlists (uvkeep library specification,
section 5). `characterise` is the entry point of the library build; `independent` is a
separate re-simulation bench used only to check the tables."""

from pathlib import Path

from uvkeep.char.arcs import Request, characterise_many

__all__ = ["characterise", "characterise_many", "Request"]


def characterise(cell_name, netlist_path, corner, jobs, workdir, area_um2=None):
    """Tables, capacitances and leakage of one cell at one corner, from ngspice on
    `netlist_path` (a .subckt named cell_name whose ports follow the declared pin order).
    Runs `jobs` ngspice sessions at once, each in its own folder under `workdir`."""
    req = Request(cell_name, Path(netlist_path), corner, area_um2)
    return characterise_many([req], jobs, workdir)[0]
