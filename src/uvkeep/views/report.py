"""The rise/fall report (library/reports/rise_fall.txt): for each corner, cell and arc, the
rise and fall delay at the nominal point, read from the Liberty file, and their ratio.

- Static cells (values table static_cells rise_fall_ratio_target, reported, not gated):
  arcs outside the target are named.
- C-elements (manifest family "c_element"; values table c_element rise_fall_ratio,
  specification section 5.6): every arc at every corner is listed, and every arc outside
  the band is printed. An arc outside is a figure not met: its cell keeps its row
  figure:c-element-ratio:<cell> on the unmet list (tests/test_unmet.py ties the two). It
  never fails the build or CI, and the sizing is never chosen to hide it.
"""

from pathlib import Path

from uvkeep.cells import CELLS
from uvkeep.template import values
from uvkeep.views import liberty

C_ELEMENT = "c_element"


def ratios(lib_path, family=""):
    """[(cell, related pin, pin, rise ns, fall ns, rise/fall)] of a Liberty file, for the
    logic cells of a manifest family ("" : the static cells, with no family)."""
    lib = liberty.read(lib_path)
    out = []
    for c in CELLS.values():
        if c.kind != "logic" or c.family != family:
            continue
        for (rel, pin), (rise, fall) in sorted(liberty.nominal_delays(lib, c.name).items()):
            out.append((c.name, rel, pin, rise, fall, rise / fall))
    return out


def outside(rows, target):
    lo, hi = target
    return [r for r in rows if not lo <= r[5] <= hi]


def c_element_band():
    return tuple(values()[C_ELEMENT]["rise_fall_ratio"])


def c_element_misses(lib_paths):
    """[(corner, cell, related pin, pin, ratio)] of every C-element arc outside the band,
    over {corner: Liberty path}."""
    band = c_element_band()
    return [(corner, c, a, p, r) for corner, path in lib_paths.items()
            for c, a, p, _, _, r in outside(ratios(path, C_ELEMENT), band)]


RUN_PREFIX = "# Run: "


def _row(corner, cell, rel, pin, rise, fall, r):
    return (f"{corner} {cell} {rel}->{pin} rise {rise * 1e3:.2f} ps "
            f"fall {fall * 1e3:.2f} ps ratio {r:.3f}")


def text(lib_paths, run=None):
    """The report for {corner: Liberty path}; `run` (datasheet.run_text) names the run that
    made it in a line of its own."""
    target = values()["static_cells"]["rise_fall_ratio_target"]
    nom = values()["liberty"]["nominal_point"]
    lines = ["# uvkeep rise/fall report: delays at the nominal point (input transition "
             f"{nom['input_transition_ns']} ns, load {nom['output_load_pf_per_drive']} pF "
             "per drive), read from the Liberty files"]
    if run:
        lines.append(f"{RUN_PREFIX}{run}.")
    lines += [
             f"# target rise/fall ratio {target[0]} to {target[1]} (values table, "
             "static_cells; reported, not gated)"]
    for corner, path in lib_paths.items():
        rows = ratios(path)
        for row in rows:
            lines.append(_row(corner, *row))
        bad = outside(rows, target)
        lines.append(f"{corner} outside the target: "
                     + (", ".join(f"{c} {a}->{p} {r:.3f}" for c, a, p, _, _, r in bad) or "none"))
    if any(c.family == C_ELEMENT for c in CELLS.values()):
        band = c_element_band()
        lines.append(f"# C-elements: rise/fall ratio band {band[0]} to {band[1]} on every arc "
                     "(values table, c_element; specification section 5.6); an arc outside it "
                     "is printed and its cell stays on the unmet list (figure:c-element-ratio)")
        for corner, path in lib_paths.items():
            rows = ratios(path, C_ELEMENT)
            for row in rows:
                lines.append(_row(corner, *row))
            bad = outside(rows, band)
            lines.append(f"{corner} C-element arcs outside the band: "
                         + (", ".join(f"{c} {a}->{p} {r:.3f}" for c, a, p, _, _, r in bad) or "none"))
    return "\n".join(lines) + "\n"


def write(lib_paths, path, run=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(lib_paths, run))
    return path
