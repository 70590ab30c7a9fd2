"""Abutment-array check (uvkeep library specification, section 4.3): the array that the DRC
gates run holds every arrangement the specification names for it, read back from its GDS
alone (the top cell's instances and each cell's frame, its prBoundary):

- beside: each cell beside itself and beside every other cell, in a row and in a row
  flipped about x (the left one's right frame edge on the right one's left edge);
- rows flipped about x: a row below a flipped row shares their top edges (VPWR), a flipped
  row below a row their bottom edges (VGND); across each, each cell faces itself and every
  other cell (the lower one named first) at every site offset at which their frames touch,
  along the edge or at a corner.

A placement is a row (R0) or a flipped row (MX); any other orientation, a frame off the
site grid, or a cell without a frame cannot be judged, and the check cannot run.
"""

from dataclasses import dataclass, field

from uvkeep.signoff import CannotRun, Verdict, read_layout

ORIENT = {0: "row", 4: "flipped row"}       # klayout.db Trans codes R0, M0 (mirror about x)
EDGES = {("row", "flipped row"): "top edges", ("flipped row", "row"): "bottom edges"}
SHOWN = 12              # missing arrangements listed in the summary; the count names all


@dataclass
class Placed:
    cell: str
    orient: str
    left: int
    bottom: int
    right: int
    top: int


@dataclass
class AbutmentResult(Verdict):
    top: str
    cells: tuple = ()
    counts: dict = field(default_factory=dict)     # {kind: (found, asked)}
    missing: list = field(default_factory=list)    # words, one per arrangement not found
    n_placed: int = 0
    cannot_run: str | None = None

    @property
    def ok(self):
        return self.cannot_run is None and not self.missing and bool(self.counts)

    def summary(self):
        head = f"abutment array {self.top}: {self.verdict_word}"
        if self.cannot_run:
            return f"{head}: {self.cannot_run}"
        lines = [f"{head}, {self.n_placed} cells placed, cells {', '.join(self.cells)}"]
        lines += [f"  {kind}: {found} of {asked}" for kind, (found, asked) in self.counts.items()]
        lines += [f"  MISSING: {m}" for m in self.missing[:SHOWN]]
        if len(self.missing) > SHOWN:
            lines.append(f"  MISSING: {len(self.missing) - SHOWN} more")
        return "\n".join(lines)


def _site_dbu(ly):
    from uvkeep.template import template
    t = template()
    return round(t["frame"]["site"]["width"] * t["dbu_nm"] * 1e-3 / ly.dbu)


def _placements(ly, top):
    """The top cell's instances as Placed frames (in database units)."""
    import klayout.db as db
    from uvkeep.views.gds import layer
    li = ly.find_layer(*layer("prbnd"))
    frames = {}
    out = []
    for inst in top.each_inst():
        c = ly.cell(inst.cell_index)
        if c.name not in frames:
            box = db.Box() if li is None else db.Region(c.begin_shapes_rec(li)).bbox()
            if box.empty():
                raise CannotRun(f"cell {c.name} has no prBoundary "
                                f"({'/'.join(map(str, layer('prbnd')))}): no frame to judge")
            frames[c.name] = box
        for t in inst.cell_inst.each_cplx_trans():
            if not t.is_ortho() or t.is_mag():
                raise CannotRun(f"{c.name} placed with a magnification or at an angle ({t}): "
                                f"not a row placement")
            orient = ORIENT.get(t.s_trans().rot)
            if orient is None:
                raise CannotRun(f"{c.name} placed as {t.s_trans()}: only R0 (a row) and MX "
                                f"(a row flipped about x) can be judged")
            b = frames[c.name].transformed(t.s_trans())
            out.append(Placed(c.name, orient, b.left, b.bottom, b.right, b.top))
    return frames, out


def run(gds, top, cells) -> AbutmentResult:
    """Check that top in gds holds every arrangement of `cells` (names)."""
    res = AbutmentResult(top, tuple(cells))
    try:
        _judge(gds, top, list(cells), res)
    except CannotRun as e:
        res.cannot_run = str(e)
    return res


def _judge(gds, top, cells, res):
    ly, top_cell = read_layout(gds, top)
    site = _site_dbu(ly)
    frames, placed = _placements(ly, top_cell)
    res.n_placed = len(placed)
    absent = [c for c in cells if c not in frames]
    res.missing += [f"{c} is not placed in the array" for c in absent]
    sites = {}
    for n, box in frames.items():
        if box.width() % site:
            raise CannotRun(f"cell {n} is {box.width()} database units wide, not a whole "
                            f"number of {site}-unit sites")
        sites[n] = box.width() // site

    beside, facing = set(), set()
    by_left = {}
    for p in placed:
        by_left.setdefault((p.left, p.bottom, p.top, p.orient), []).append(p)
    by_bottom = {}
    for p in placed:
        by_bottom.setdefault(p.bottom, []).append(p)
    for a in placed:
        for b in by_left.get((a.right, a.bottom, a.top, a.orient), []):
            beside.add((a.cell, b.cell, a.orient))
        for b in by_bottom.get(a.top, []):
            edge = EDGES.get((a.orient, b.orient))
            if edge and b.left <= a.right and a.left <= b.right and (b.left - a.left) % site == 0:
                facing.add((a.cell, b.cell, (b.left - a.left) // site, edge))

    present = [c for c in cells if c not in absent]
    for orient in ORIENT.values():
        asked = [(a, b, orient) for a in present for b in present]
        found = [k for k in asked if k in beside]
        res.counts[f"beside, in a {orient}"] = (len(found), len(asked))
        res.missing += [f"{a} beside {b} (on its right) in a {o}" for a, b, o in asked
                        if (a, b, o) not in beside]
    for edge in EDGES.values():
        asked = [(a, b, k, edge) for a in present for b in present
                 for k in range(-sites[b], sites[a] + 1)]
        found = [k for k in asked if k in facing]
        res.counts[f"facing across {edge}, every site offset where they touch"] = \
            (len(found), len(asked))
        res.missing += [f"{a} below {b} across {e}, {b}'s left edge {k:+d} sites from {a}'s"
                        for a, b, k, e in asked if (a, b, k, e) not in facing]
    if not any(p.orient == "flipped row" for p in placed):
        res.missing.insert(0, "no row flipped about x")
