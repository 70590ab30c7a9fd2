"""Random fault draws: a review score, never a CI gate. Each draw mutates one rectangle of a
cell built from source and runs the sign-off gates on the mutated copy:

    .venv/bin/python tests/cases/faults/random_draws.py --seed N --count K [--cell INV_2]

A draw is caught when a gate reaches a failing verdict; a gate that cannot run is a tool
error, not a catch. When every gate passes, the post-layout check is run too: if it also
passes the survivor is "benign" (no gate and no simulation sees it), else it is a real
survivor. Survivors go on the unmet list at review. Exit 1 only when the unmutated cell
fails a gate or a gate cannot run."""

import argparse
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import numpy as np

from uvkeep import arrays
from uvkeep.build import cell_gds_cell
from uvkeep.cells import CELLS
from uvkeep.signoff import drc_klayout, drc_magic, drc_template, lvs, postlayout
from uvkeep.views import gds

REPO = Path(__file__).resolve().parents[3]
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44),
          "psdm": (94, 20), "nwell": (64, 20), "npc": (95, 20)}
GRID_NM = 5
KINDS = ["delete", "shift", "grow 5", "grow 50", "shrink 5", "shrink 50"]
EDGES = ["left", "bottom", "right", "top"]
# LVS details that are verdicts on the layout; any other detail means LVS could not decide.
LVS_VERDICTS = ("netgen: ", "netgen JSON: ", "labels ", "schematic has no device, layout has")


def nm_box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return [round(v * 1000) for v in (x0, y0, x1, y1)]


def draw(rng, cell):
    """(layer name, polygon index, mutation text, new box in nm or None for delete).
    The layer is drawn first (uniform over drawn layers present), then one of its shapes."""
    present = [n for n, ld in LAYERS.items()
               if any((p.layer, p.datatype) == ld for p in cell.polygons)]
    name = present[rng.integers(len(present))]
    idx = [i for i, p in enumerate(cell.polygons) if (p.layer, p.datatype) == LAYERS[name]]
    i = idx[rng.integers(len(idx))]
    box = nm_box(cell.polygons[i])
    kind = KINDS[rng.integers(len(KINDS))]
    if kind == "delete":
        return name, i, f"delete {box}", None
    if kind == "shift":
        axis, sign = int(rng.integers(2)), int(rng.choice([-1, 1]))
        new = [v + sign * GRID_NM if k % 2 == axis else v for k, v in enumerate(box)]
        return name, i, f"shift {'xy'[axis]}{sign * GRID_NM:+d} {box}", new
    op, amount = kind.split()
    e = int(rng.integers(4))
    outward = -1 if e < 2 else 1          # left and bottom edges grow towards smaller values
    new = list(box)
    new[e] += outward * int(amount) * (1 if op == "grow" else -1)
    gone = " (vanished)" if new[2] <= new[0] or new[3] <= new[1] else ""
    return name, i, f"{op} {EDGES[e]} {amount} {box}{gone}", new


def mutated(cell, i, new):
    c = gdstk.Cell(cell.name)
    for k, p in enumerate(cell.polygons):
        if k != i:
            c.add(p.copy())
        elif new is not None and new[2] > new[0] and new[3] > new[1]:
            c.add(gdstk.rectangle((new[0] / 1000, new[1] / 1000), (new[2] / 1000, new[3] / 1000),
                                  layer=p.layer, datatype=p.datatype))
    for lb in cell.labels:
        c.add(lb.copy())
    return c


def same_geometry(a, b, ld):
    """True when the merged shapes of layer ld are identical (the mutation was absorbed)."""
    pa = [p for p in a.polygons if (p.layer, p.datatype) == ld]
    pb = [p for p in b.polygons if (p.layer, p.datatype) == ld]
    return not gdstk.boolean(pa, pb, "xor", precision=1e-4)


def verdict(res, kind):
    """'pass', 'FAIL' (a verdict) or 'ERROR' (the gate could not decide)."""
    if kind == "drc":
        return "ERROR" if res.cannot_run else ("pass" if res.ok else f"FAIL({res.count})")
    if kind == "lvs":
        if res.ok:
            return "pass"
        return "FAIL" if all(d.startswith(LVS_VERDICTS) for d in res.details) else "ERROR"
    if res.ok:
        return "pass"
    return "ERROR" if any(f.startswith("cannot run") for f in res.failures) else "FAIL"


def run_draw(did, cell, others, out):
    """Run the gates on one cell in its own folder; returns {gate: verdict}, {gate: result}.
    DRC runs on the product's two contexts: the cell between TAP_1 cells, and the abutment
    array (arrays.abutment_rows), with the mutated cell in place."""
    d = out / did
    d.mkdir(parents=True)
    cell_gds = gds.write([cell], d / f"{cell.name}.gds")
    cells = {n: cell if n == cell.name else others[n] for n in CELLS}
    # TAP_1 between TAP_1 cells: the middle one is the mutated copy, under its own name.
    mid = cell if cell.name != arrays.TAP else cell.copy(f"{cell.name}_MUT")
    taps = arrays.between_taps(mid.name, {arrays.TAP: others[arrays.TAP], mid.name: mid})
    abut = arrays.abutment_rows(cells)
    ctx = [(gds.write([others[arrays.TAP], mid, taps], d / "taps.gds"), taps.name),
           (gds.write([*cells.values(), abut], d / "abut.gds"), abut.name)]
    res = {f"{deck}_{t}": mod.run(g, top, workdir=d)
           for deck, mod in (("magic", drc_magic), ("klayout", drc_klayout),
                             ("template", drc_template))
           for (g, top), t in zip(ctx, ("taps", "abut"))}
    res["lvs"] = lvs.run(cell_gds, REPO / "src" / "uvkeep" / "cdl" / f"{cell.name}.cdl",
                         cell.name, workdir=d)
    v = {g: verdict(r, "lvs" if g == "lvs" else "drc") for g, r in res.items()}
    if all(x == "pass" for x in v.values()):
        res["post"] = postlayout.run(cell.name, cell_gds, workdir=d)
        v["post"] = verdict(res["post"], "post")
    else:
        v["post"] = "-"
    return v, res


def classify(v):
    if "ERROR" in v.values():
        return "error"
    if any(x.startswith("FAIL") for g, x in v.items() if g != "post"):
        return "caught"
    return "survivor: benign (no gate and no simulation sees it)" if v["post"] == "pass" \
        else "SURVIVOR: post-layout check fails, no gate catches it"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--count", type=int, required=True)
    ap.add_argument("--cell", default="INV_2")
    ap.add_argument("--out", type=Path, help="run folder (default: a new folder in /tmp)")
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    a = ap.parse_args()
    out = (a.out or Path(tempfile.mkdtemp(prefix=f"uvkeep-draws.{a.cell}.{a.seed}.")))
    out = out.resolve() / f"{a.cell}.seed{a.seed}"
    out.mkdir(parents=True, exist_ok=False)
    print(f"random draws: cell {a.cell}, seed {a.seed}, count {a.count}, folder {out}", flush=True)

    base = cell_gds_cell(a.cell)
    others = {n: base if n == a.cell else cell_gds_cell(n) for n in CELLS}
    rng = np.random.default_rng(a.seed)
    draws = [(f"d{k:03d}", *draw(rng, base)) for k in range(1, a.count + 1)]

    v0, res0 = run_draw("d000", base, others, out)
    print("d000 unmutated: " + " ".join(f"{g}={x}" for g, x in v0.items()), flush=True)
    if any(x != "pass" for x in v0.values()):
        for r in res0.values():
            print(r.summary())
        raise SystemExit("the unmutated cell does not pass every gate: no score")

    def one(dr):
        did, lname, i, text, new = dr
        cell = mutated(base, i, new)
        v, res = run_draw(did, cell, others, out)
        same = same_geometry(base, cell, LAYERS[lname])
        line = (f"{did} {lname:6s} {text:38s} " + " ".join(f"{g}={x}" for g, x in v.items())
                + f" -> {classify(v)}" + (" [merged geometry unchanged]" if same else ""))
        print(line, flush=True)
        for g, r in res.items():
            if v[g] == "ERROR":
                print("  " + r.summary().replace("\n", "\n  "), flush=True)
        return did, lname, text, classify(v), same

    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        rows = list(pool.map(one, draws))
    caught = sum(r[3] == "caught" for r in rows)
    errors = [r for r in rows if r[3] == "error"]
    surv = [r for r in rows if r[3].lower().startswith("survivor")]
    print(f"score {a.cell} seed {a.seed}: caught {caught} / {len(rows)} drawn, "
          f"{len(surv)} survivor(s), {len(errors)} tool error(s)")
    for did, lname, text, cls, same in surv:
        print(f"  {did} {lname} {text}: {cls}"
              + (" [merged geometry unchanged]" if same else ""))
    for did, lname, text, _, _ in errors:
        print(f"  tool error {did} {lname} {text}")
    raise SystemExit(1 if errors else 0)


if __name__ == "__main__":
    main()
