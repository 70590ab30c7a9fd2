"""Kit-copy check (uvkeep library specification, section 3.4): a KLayout XOR of a cell
against every kit cell under PDK_ROOT finds no kit cell equal to it.

Three terms, each a copy when its fraction lies below the values table's
consistency.kit_copy_xor_fraction:
- devices: XOR area over union area on each of diff, tap and poly that the cell draws, the
  greatest of them judged, so that every one must match. A cell whose transistors (or, for a
  tap cell, taps) are a kit cell's is a copy whatever its li1, met1, rails or frame: a kit
  cell moved into the 4.08 um frame with new met1 rails keeps them. A cell that draws none
  of the three (a filler) has no devices and is judged on the four layers alone;
- islands: the devices again, each island of diff or tap placed on its own. An island (a
  merged polygon of diff or of tap) holds transistors whose places relative to each other
  its shared diffusion fixes; a port of a kit cell into a taller frame moves the pfet
  islands away from the nfet islands, which no single placement of the whole cell lines up.
  Each island of the cell is paired with at most one island of the kit cell of the same
  layer and well (inside nwell or not), each pair placed where it matches best; XOR and
  union are summed over the pairs, an island left unpaired counting whole, on diff, on its
  gates (poly AND diff) and on tap, and the greatest of those the cell draws is judged;
- four layers: XOR area over union area, each summed over diff, poly, li1 and met1 (the
  measure section 3.4 names).
Placement: the checked cell in orientations R0, MX, MY and R180, each moved onto the kit
cell by the offsets at which most corners of their polygons coincide (each pair of corners
of one kind on one layer votes for the offset between them) and by the offset that aligns
the lower-left corners of their bounding boxes; each term takes its least fraction over
those placements (the islands term: each pair at the offsets where most of its corners
coincide and the one aligning its boxes). Every kit cell is compared: one whose layer areas
alone keep every term at or above the threshold at any placement (area_bound, device_bound)
is ruled out without an XOR, the others are XORed. A GDS that cannot be read, or a kit
folder with no GDS, fails the check.
"""

import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from uvkeep.signoff import CannotRun, Verdict, read_layout, run_dir, tidies_run_folders

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
NWELL = (64, 20)                             # tells a pfet island (and an n-tap) from the others
SUMMED = ("diff", "poly", "li1", "met1")     # section 3.4: the fraction summed over these
DEVICES = ("diff", "tap", "poly")            # the devices: transistors, and a tap cell's taps
ISLAND_LAYERS = ("diff", "gates", "tap")     # the islands term: gates are poly AND diff
BOUND_LAYERS = tuple(LAYERS) + ("gates",)    # the order of the area lists of the bounds
TERMS = ("devices", "islands", "four layers")
DBU_UM = 0.001          # every region is brought to 1 nm before comparing
# Beyond those the area bounds keep, the most area-alike kit cells of each term are measured
# too, so that the report names a closest cell for each.
EXACT_AREAS = 50        # flattened areas of this many cells per term, ranked by the cheap bound
ALWAYS_COMPARE = 5      # XOR of this many cells per term, ranked by the exact bound
VOTED_PLACEMENTS = 3    # offsets with the most coinciding corners, per term and orientation
ORIENTATIONS = ("R0", "MX", "MY", "R180")
ROUNDING = 1e-6         # relative widening of the area bounds (see _term_bounds)


def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise CannotRun(f"klayout.db not importable: {e}")
    return db


def _show(path):
    """A kit path as $PDK_ROOT/..., other paths as they are."""
    root = os.environ.get("PDK_ROOT")
    try:
        return "$PDK_ROOT/" + str(Path(path).relative_to(root)) if root else str(path)
    except ValueError:
        return str(path)


def kit_folders():
    """The kit's folders that hold cells: each library of sky130A/libs.ref, sky130A's
    libs.tech, and every other SKY130 kit folder beside it under PDK_ROOT."""
    from uvkeep.template import pdk_dir, pdk_root
    kit = pdk_dir()
    dirs = sorted(p for p in (kit / "libs.ref").iterdir() if p.is_dir())
    dirs.append(kit / "libs.tech")
    dirs += sorted(p for p in pdk_root().iterdir()
                   if p.is_dir() and p != kit and p.name.startswith(("sky130", "skywater")))
    return dirs


def gds_files(folder):
    files = sorted(Path(dp) / f for dp, _, fs in os.walk(folder, followlinks=True)
                   for f in fs if f.endswith((".gds", ".gds.gz")))
    if not files:
        raise CannotRun(f"kit folder {folder} holds no GDS")
    return files


def _read(path, scratch):
    """(klayout Layout of path, note or None). A kit file KLayout rejects (one kit GDS
    repeats a structure without ending the first) is read with gdstk, cleared of empty
    duplicate structures and rewritten into the folder scratch() returns; a file neither
    reads fails."""
    db = _db()
    ly = db.Layout()
    try:
        ly.read(str(path))
        return ly, None
    except RuntimeError as e:
        first = str(e).splitlines()[0].split(", in file:")[0]
    try:
        import gdstk
        lib = gdstk.read_gds(str(path))
    except Exception as e:
        raise CannotRun(f"GDS {path} unreadable by KLayout ({first}) and gdstk ({e})")
    kept = {}
    for c in lib.cells:
        size = len(c.polygons) + len(c.paths) + len(c.references) + len(c.labels)
        if c.name not in kept or size > kept[c.name][0]:
            kept[c.name] = (size, c)
    out = gdstk.Library(lib.name, unit=lib.unit, precision=lib.precision)
    for _, c in kept.values():
        out.add(c)
    fixed = scratch() / (path.name + ".reread.gds")
    out.write_gds(str(fixed))
    ly = db.Layout()
    try:
        ly.read(str(fixed))
    except RuntimeError as e:
        raise CannotRun(f"GDS {path} unreadable ({first}; rewritten copy: {e})")
    return ly, f"{_show(path)}: read with gdstk ({first})"


def _layer_regions(ly, cell):
    """{layer name: flattened, merged region at 1 nm} for every layer of LAYERS, nwell, and
    gates (poly AND diff)."""
    db = _db()
    mag = db.ICplxTrans(ly.dbu / DBU_UM)
    regs = {}
    for name, (ln, dt) in list(LAYERS.items()) + [("nwell", NWELL)]:
        li = ly.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regs[name] = (r.transformed(mag) if mag != db.ICplxTrans() else r).merged()
    regs["gates"] = regs["poly"] & regs["diff"]
    return regs


def _flat_area(ly, cell, layer):
    """The flattened, merged area of one layer of a cell in nm2."""
    db = _db()
    li = ly.find_layer(*layer)
    if li is None:
        return 0.0
    return db.Region(cell.begin_shapes_rec(li)).area() * (ly.dbu / DBU_UM) ** 2


def _bbox_origin(regs, layers):
    """The lower-left corner of the joint bounding box of `layers` (None when all are empty)."""
    db = _db()
    box = db.Box()
    for l in layers:
        box += regs[l].bbox()
    return None if box.empty() else (box.left, box.bottom)


def layer_fractions(mine, kit):
    """{layer: (XOR area, union area)} of two aligned region maps, for every layer."""
    return {l: ((mine[l] ^ kit[l]).area(), (mine[l] + kit[l]).merged().area()) for l in LAYERS}


def summed_fraction(parts, layers=SUMMED):
    """XOR over union, each summed over `layers`."""
    u = sum(parts[l][1] for l in layers)
    if u == 0:
        raise CannotRun(f"both cells are empty on {', '.join(layers)}")
    return sum(parts[l][0] for l in layers) / u


def device_fraction(parts, layers):
    """The greatest per-layer XOR over union among `layers`: a copy of the devices must
    match on each of them."""
    return max(parts[l][0] / parts[l][1] if parts[l][1] else 0.0 for l in layers)


def device_layers(areas):
    """The layers the devices term judges for a cell with these areas: those of DEVICES
    that it draws (none: no device to copy)."""
    return tuple(l for l in DEVICES if areas[l] > 0)


def area_bound(a, k_hi, k_lo):
    """Upper bound of sum_l min(A_l, K_l) / sum_l max(A_l, K_l) from bounds k_lo <= K <= k_hi.

    XOR/union = 1 - sum(I)/sum(U), with I_l <= min(A_l, K_l) and U_l >= max(A_l, K_l)
    at any placement, so XOR/union >= 1 - bound: a pair whose bound is at most 1 - f cannot
    fall below f and needs no XOR (the prefilter that makes the scan fast; it skips no copy).
    """
    hi = sum(min(x, y) for x, y in zip(a, k_hi))
    lo = sum(max(x, y) for x, y in zip(a, k_lo))
    return hi / lo if lo else 0.0


def device_bound(a, k_hi, k_lo):
    """Lower bound of the devices term (the greatest per-layer fraction) over the layers
    given: each layer's fraction is at least 1 - area_bound of that layer alone."""
    return max(1 - area_bound([x], [h], [l]) for x, h, l in zip(a, k_hi, k_lo))


def _corners(reg):
    """{corner kind: N x 2 int array} of the corners of a merged region's polygons; the
    kind is the pair of directions of the edges meeting there (the inside lies on the same
    side of every contour, so a corner and its copy are of one kind)."""
    import numpy as np
    out = {}
    for poly in reg.each():
        contours = [list(poly.each_point_hull())]
        contours += [list(poly.each_point_hole(h)) for h in range(poly.holes())]
        for pts in contours:
            n = len(pts)
            for i, p in enumerate(pts):
                a, b = pts[i - 1], pts[(i + 1) % n]
                kind = ((p.x > a.x) - (p.x < a.x), (p.y > a.y) - (p.y < a.y),
                        (b.x > p.x) - (b.x < p.x), (b.y > p.y) - (b.y < p.y))
                out.setdefault(kind, []).append((p.x, p.y))
    return {k: np.array(v, dtype=np.int64) for k, v in out.items()}


def voted_offsets(mine, kit, layers, most=VOTED_PLACEMENTS):
    """The offsets (dx, dy) that move the most corners of `mine` onto corners of the same
    kind and layer of `kit`, most votes first (ties in offset order)."""
    import numpy as np
    diffs = []
    for l in layers:
        cm, ck = mine[l], kit[l]
        for kind, pm in cm.items():
            pk = ck.get(kind)
            if pk is not None:
                diffs.append((pk[:, None, :] - pm[None, :, :]).reshape(-1, 2))
    if not diffs:
        return []
    offsets, votes = np.unique(np.concatenate(diffs), axis=0, return_counts=True)
    order = np.lexsort((offsets[:, 1], offsets[:, 0], -votes))[:most]
    return [(int(offsets[i, 0]), int(offsets[i, 1])) for i in order]


@dataclass
class Island:
    """One merged polygon of diff or tap, with its gates (poly over it; none for a tap)."""
    kind: tuple          # (layer, inside nwell)
    region: object
    gates: object
    corners: dict        # {"island": ..., "gates": ...} as _corners gives them

    @property
    def layer(self):
        return self.kind[0]


def islands(regs):
    """The islands of a cell's region map (_layer_regions), diff first, in polygon order."""
    db = _db()
    out = []
    for layer in ("diff", "tap"):
        for p in regs[layer].each():
            r = db.Region(p)
            gates = (r & regs["poly"]) if layer == "diff" else db.Region()
            out.append(Island((layer, not r.interacting(regs["nwell"]).is_empty()), r, gates,
                              {"island": _corners(r), "gates": _corners(gates)}))
    return out


def island_layers(areas):
    """The layers the islands term judges for a cell with these areas."""
    return tuple(l for l in ISLAND_LAYERS if areas[l] > 0)


def _pair_parts(a, b, off):
    """{layer: (XOR area, union area)} of island a moved by off onto island b."""
    db = _db()
    t = db.Trans(db.Vector(*off))
    r, g = a.region.transformed(t), a.gates.transformed(t)
    parts = {a.layer: ((r ^ b.region).area(), (r + b.region).merged().area())}
    if a.layer == "diff":
        parts["gates"] = ((g ^ b.gates).area(), (g + b.gates).merged().area())
    return parts


def island_pair(a, b):
    """Island a placed on island b of the same kind where it matches best: (score, parts,
    offset), the score the greater of the island's and its gates' XOR over union, among the
    offsets at which most of their corners coincide and the one aligning their boxes."""
    ba, bb = a.region.bbox(), b.region.bbox()
    offs = voted_offsets(a.corners, b.corners, ("island", "gates"))
    offs.append((bb.left - ba.left, bb.bottom - ba.bottom))
    best = None
    for off in dict.fromkeys(offs):
        parts = _pair_parts(a, b, off)
        score = max(x / u if u else 0.0 for x, u in parts.values())
        if best is None or score < best[0]:
            best = (score, parts, off)
    return best


def islands_fraction(mine, kit, layers, pair=island_pair):
    """The islands term of two island lists: (fraction, {layer: (XOR, union)}, offsets of
    the paired islands, islands paired). Pairs are taken best score first, each island at
    most once; an island left unpaired counts whole. The fraction is the greatest summed
    XOR over union among `layers`."""
    cands = sorted((pair(i, j) + (i, j) for i, a in enumerate(mine) for j, b in enumerate(kit)
                    if a.kind == b.kind), key=lambda c: (c[0], c[3], c[4]))
    sums = {l: [0, 0] for l in ISLAND_LAYERS}
    used_i, used_j, offsets = set(), set(), []
    for score, parts, off, i, j in cands:
        if i in used_i or j in used_j:
            continue
        used_i.add(i)
        used_j.add(j)
        offsets.append(off)
        for l, (x, u) in parts.items():
            sums[l][0] += x
            sums[l][1] += u
    for isl, used in ((mine, used_i), (kit, used_j)):
        for k, a in enumerate(isl):
            if k not in used:
                for l, r in ((a.layer, a.region), ("gates", a.gates)):
                    sums[l][0] += r.area()
                    sums[l][1] += r.area()
    parts = {l: tuple(v) for l, v in sums.items()}
    fraction = max(x / u if u else 0.0 for l, (x, u) in parts.items() if l in layers)
    return fraction, parts, offsets, len(used_i)


@dataclass
class Match:
    """A kit cell at one placement: the checked cell in `orient`, moved by `offset` nm (for
    the islands term, a list of offsets, one per paired island, and `paired` of `islands`)."""
    fraction: float
    path: str
    cell: str
    orient: str
    offset: tuple | list
    parts: dict          # {layer: (XOR area, union area)}
    paired: int = 0
    islands: tuple = (0, 0)     # islands of the checked cell, of the kit cell

    def where(self):
        um = lambda o: f"({o[0] / 1000:.3f}, {o[1] / 1000:.3f}) um"    # noqa: E731
        if isinstance(self.offset, tuple):
            return f"{self.cell} ({_show(self.path)}, {self.orient}, moved by {um(self.offset)})"
        counts = {}
        for o in self.offset:
            counts[o] = counts.get(o, 0) + 1
        moves = ", ".join(f"{um(o)} x{n}" for o, n in
                          sorted(counts.items(), key=lambda c: (-c[1], c[0])))
        return (f"{self.cell} ({_show(self.path)}, {self.orient}, {self.paired} of "
                f"{self.islands[0]} islands paired with {self.islands[1]}"
                + (f", moved by {moves})" if moves else ")"))

    def layers(self, names):
        return ", ".join(f"{l} {self.parts[l][0] / self.parts[l][1]:.4f}" if self.parts[l][1]
                         else f"{l} empty" for l in names)


@dataclass
class KitCopyResult(Verdict):
    top: str
    threshold: float
    devices: tuple = ()                    # the layers the devices term judges
    island_layers: tuple = ()              # the layers the islands term judges
    closest_devices: Match | None = None   # least devices fraction
    closest_islands: Match | None = None   # least islands fraction
    closest_summed: Match | None = None    # least four-layer fraction
    flagged: list = field(default_factory=list)   # (term, Match) below threshold
    n_files: int = 0
    n_cells: int = 0
    n_xor: int = 0                         # kit cells XORed (the others ruled out by area)
    notes: list = field(default_factory=list)
    wall_s: float = 0.0
    cannot_run: str | None = None

    @property
    def ok(self):
        return self.cannot_run is None and not self.flagged and self.closest_summed is not None

    def summary(self):
        head = f"kit copy {self.top}: {self.verdict_word}"
        if self.cannot_run:
            return f"{head}: {self.cannot_run}"
        lines = [head + f", threshold {self.threshold}, {self.n_cells} kit cells in "
                 f"{self.n_files} GDS files: {self.n_cells - self.n_xor} ruled out by their "
                 f"layer areas, {self.n_xor} XORed, {self.wall_s:.1f} s"]
        dev = ", ".join(self.devices)
        if not self.devices:
            lines.append("  devices: none (no diff, tap or poly): judged on the four layers alone")
        elif self.closest_devices:
            m = self.closest_devices
            lines.append(f"  closest devices ({dev}, each layer): {m.where()} "
                         f"fraction {m.fraction:.4f} ({m.layers(self.devices)})")
        if not self.island_layers:
            lines.append("  islands: none (no diff or tap)")
        elif self.closest_islands:
            m = self.closest_islands
            lines.append(f"  closest islands ({', '.join(self.island_layers)}, each island "
                         f"placed on its own): {m.where()} fraction {m.fraction:.4f} "
                         f"({m.layers(self.island_layers)})")
        if self.closest_summed:
            m = self.closest_summed
            lines.append(f"  closest four layers ({', '.join(SUMMED)}, summed): {m.where()} "
                         f"fraction {m.fraction:.4f} ({m.layers(SUMMED)})")
        for term, m in self.flagged:          # every one: none is left unnamed
            names = {"devices": self.devices, "islands": self.island_layers}.get(term, SUMMED)
            lines.append(f"  COPY ({term}): {m.where()} fraction {m.fraction:.4f} "
                         f"({m.layers(names)})")
        lines += [f"  note: {n}" for n in self.notes]
        return "\n".join(lines)


def _threshold():
    from uvkeep.template import values
    return float(values()["consistency"]["kit_copy_xor_fraction"])


@tidies_run_folders
def run(gds: Path, top: str, kit_dirs=None, threshold=None, workdir=None) -> KitCopyResult:
    t0 = time.monotonic()
    f = _threshold() if threshold is None else float(threshold)
    res = KitCopyResult(top, f)
    try:
        _scan(Path(gds), top, kit_dirs, f, res, workdir)
    except CannotRun as e:
        res.cannot_run = str(e)
    res.wall_s = time.monotonic() - t0
    return res


def _area_bounds(kly):
    """Per cell of a layout: (upper, lower) bounds of its flattened layer areas (LAYERS'
    order) in nm2, from one bottom-up pass. Upper: the unmerged shape area summed over
    instances. Lower: the greater of the largest merged part (own shapes, or one child) and
    the parts' lower bounds summed less the area their boxes cover more than once (each
    part lies inside its box, so the parts overlap by no more than the boxes do)."""
    db = _db()
    s2 = (kly.dbu / DBU_UM) ** 2
    idx = [kly.find_layer(ln, dt) for ln, dt in LAYERS.values()]
    bounds = {}
    for ci in kly.each_cell_bottom_up():
        c = kly.cell(ci)
        own = [db.Region() if li is None else db.Region(c.shapes(li)) for li in idx]
        hi, lo = [], []
        for r in own:
            r.merged_semantics = False
            hi.append(r.area() * s2)
            r.merged_semantics = True
            lo.append(r.area() * s2)
        biggest, summed = list(lo), list(lo)
        boxes = [r.merged() for r in own] if c.child_instances() else []
        for inst in c.each_inst():
            m2 = inst.cplx_trans.mag ** 2
            n = inst.na * inst.nb if inst.is_regular_array() else 1
            ch, cl = bounds[inst.cell_index]
            child = kly.cell(inst.cell_index)
            trans = None
            for k, li in enumerate(idx):
                hi[k] += n * m2 * ch[k]
                if cl[k] > 0:
                    biggest[k] = max(biggest[k], m2 * cl[k])
                    summed[k] += n * m2 * cl[k]
                    trans = trans or list(inst.cell_inst.each_cplx_trans())
                    box = child.bbox_per_layer(li)
                    for t in trans:
                        boxes[k].insert(box.transformed(t))
        for k, b in enumerate(boxes):
            lo[k] = biggest[k]
            if summed[k] > biggest[k]:
                b.merged_semantics = False
                total = b.area()
                b.merged_semantics = True
                lo[k] = max(lo[k], summed[k] - (total - b.area()) * s2)
        bounds[ci] = (hi, lo)
    return bounds


def _term_bounds(areas, judged, hi, lo):
    """Lower bounds of a kit cell's fractions at any placement, one per term of TERMS, from
    its area bounds (lists in BOUND_LAYERS' order); a term that judges no layer gets 1.
    `judged`: {term: its layers}. The area bounds are widened by ROUNDING first: flattening
    moves off-grid and angled vertices by up to a nanometre, which changes a kit cell's
    area by a few nm2. The islands term pairs islands but keeps every island's area, so the
    devices' per-layer bound holds for it as well."""
    hi = [h * (1 + ROUNDING) + 1 for h in hi]
    lo = [max(0.0, l * (1 - ROUNDING) - 1) for l in lo]
    pick = lambda names, v: [v[BOUND_LAYERS.index(l)] for l in names]   # noqa: E731
    a = [areas[l] for l in BOUND_LAYERS]
    out = []
    for term in TERMS:
        names = judged.get(term, ())
        if not names:
            out.append(1.0)
        elif term == "four layers":
            out.append(1 - area_bound(pick(names, a), pick(names, hi), pick(names, lo)))
        else:
            out.append(device_bound(pick(names, a), pick(names, hi), pick(names, lo)))
    return tuple(out)


def _kept(cands, f, per_term, judged):
    """The candidates (bounds, ...) any of whose bounds is below f, and the `per_term`
    lowest of each bound of a term that judges a layer."""
    keep = {id(c): c for c in cands if min(c[0]) < f}
    for k, term in enumerate(TERMS):
        if judged.get(term):
            for c in sorted(cands, key=lambda c: c[0][k])[:per_term]:
                keep.setdefault(id(c), c)
    return list(keep.values())


def _placements(mine, kit, devices):
    """Offsets to try for one orientation of the checked cell against a kit cell."""
    offs = []
    for layers in ((devices,) if devices else ()) + (SUMMED,):
        offs += voted_offsets(mine["corners"], kit["corners"], layers)
        a, b = _bbox_origin(mine["regs"], layers), _bbox_origin(kit["regs"], layers)
        if a and b:
            offs.append((b[0] - a[0], b[1] - a[1]))
    return list(dict.fromkeys(offs))


def _keep_least(best, term, match):
    key = (term, match.path, match.cell, match.orient)
    if key not in best or match.fraction < best[key].fraction:
        best[key] = match


def _compare(mine_o, kit_regs, path, name, judged, best, pairs):
    """XOR one kit cell against each orientation of the checked cell at its placements;
    best[(term, file, cell, orientation)] keeps the least fraction found. `pairs` caches
    island placements by the kit island's shape (kit cells share many islands)."""
    db = _db()
    devices = judged.get("devices", ())
    kit = {"regs": kit_regs, "corners": {l: _corners(kit_regs[l]) for l in LAYERS}}
    for o, mine in mine_o.items():
        for off in _placements(mine, kit, devices):
            t = db.Trans(db.Vector(*off))
            parts = layer_fractions({l: mine["regs"][l].transformed(t) for l in LAYERS},
                                    kit_regs)
            _keep_least(best, "four layers",
                        Match(summed_fraction(parts), str(path), name, o, off, parts))
            if devices:
                _keep_least(best, "devices", Match(device_fraction(parts, devices), str(path),
                                                   name, o, off, parts))
    if not judged.get("islands"):
        return
    kit_isl = islands(kit_regs)
    shapes = []
    for b in kit_isl:        # each kit island moved to the origin, as the cache's key
        box = b.region.bbox()
        key = tuple(tuple(str(p) for p in r.moved(-box.left, -box.bottom).each())
                    for r in (b.region, b.gates))
        shapes.append((box.left, box.bottom, (b.kind, key)))
    for o, mine in mine_o.items():
        def pair(i, j):
            x, y, key = shapes[j]
            if (o, i, key) not in pairs:
                score, parts, (dx, dy) = island_pair(mine["islands"][i], kit_isl[j])
                pairs[(o, i, key)] = (score, parts, (dx - x, dy - y))
            score, parts, (dx, dy) = pairs[(o, i, key)]
            return score, parts, (dx + x, dy + y)
        fr, parts, offs, paired = islands_fraction(mine["islands"], kit_isl, judged["islands"],
                                                   pair)
        _keep_least(best, "islands", Match(fr, str(path), name, o, offs, parts, paired,
                                           (len(mine["islands"]), len(kit_isl))))


def _scan(gds, top, kit_dirs, f, res, workdir):
    db = _db()
    ly, top_cell = read_layout(gds, top)
    mine = _layer_regions(ly, top_cell)
    areas = {l: r.area() for l, r in mine.items()}
    if sum(areas[l] for l in SUMMED) == 0:
        raise CannotRun(f"{top} has no shape on diff, poly, li1 or met1")
    res.devices = device_layers(areas)
    res.island_layers = island_layers(areas)
    judged = {"devices": res.devices, "islands": res.island_layers, "four layers": SUMMED}
    # the islands bound before the gates are known: diff and tap alone
    cheap = dict(judged, islands=tuple(l for l in res.island_layers if l != "gates"))
    trans = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
    mine_o = {}
    for o in ORIENTATIONS:
        regs = {l: r.transformed(trans[o]) for l, r in mine.items()}
        mine_o[o] = {"regs": regs, "corners": {l: _corners(regs[l]) for l in LAYERS},
                     "islands": islands(regs) if res.island_layers else []}

    dirs = kit_folders() if kit_dirs is None else [Path(d) for d in kit_dirs]
    files = [p for d in dirs for p in gds_files(d)]
    folder = None

    def scratch():
        nonlocal folder
        folder = folder or run_dir("kitcopy", top, workdir)
        return folder

    cands = []          # (bounds per term, file, layout, cell index)
    for path in files:
        kly, note = _read(path, scratch)
        if note:
            res.notes.append(note)
        res.n_files += 1
        for ci, (h, l) in _area_bounds(kly).items():
            res.n_cells += 1
            # the gates are unknown until flattened: bounds that allow any area
            h, l = h + [float("inf")], l + [0.0]
            cands.append((_term_bounds(areas, cheap, h, l), path, kly, ci, h, l))
    if not files:
        raise CannotRun("no kit GDS found")

    # The exact areas of diff and tap first: the islands bound rests on them alone, and
    # flattening those two layers is quick even for the kit's memory arrays, whose boxes
    # overlap too much for a useful lower bound.
    sharper = []
    for _, path, kly, ci, h, l in _kept(cands, f, EXACT_AREAS, cheap):
        h, l = list(h), list(l)
        for name in ("diff", "tap"):
            k = BOUND_LAYERS.index(name)
            h[k] = l[k] = _flat_area(kly, kly.cell(ci), LAYERS[name])
        sharper.append((_term_bounds(areas, cheap, h, l), path, kly, ci))
    # Exact (flattened) areas for the cells the bounds keep, and for the most area-alike
    # others of each term, so that the report can name a closest cell for each.
    exact = []
    for _, path, kly, ci in _kept(sharper, f, EXACT_AREAS, cheap):
        regs = _layer_regions(kly, kly.cell(ci))
        k = [regs[l].area() for l in BOUND_LAYERS]
        exact.append((_term_bounds(areas, judged, k, k), path, kly, ci, regs))
    best, pairs = {}, {}
    for _, path, kly, ci, regs in _kept(exact, f, ALWAYS_COMPARE, judged):
        _compare(mine_o, regs, path, kly.cell(ci).name, judged, best, pairs)
        res.n_xor += 1
    for term in TERMS:
        if not judged[term]:
            continue
        found = sorted((m.fraction, m.cell, m.orient, m.path, m) for (t, *_), m in best.items()
                       if t == term)
        if not found:
            raise CannotRun(f"no kit cell was compared on the {term} term")
        setattr(res, {"devices": "closest_devices", "islands": "closest_islands"}.get(
            term, "closest_summed"), found[0][-1])
        res.flagged += [(term, m) for fr, *_, m in found if fr < f]
