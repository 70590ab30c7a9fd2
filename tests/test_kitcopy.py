"""The kit-copy XOR (uvkeep library specification, section 3.4) on shapes drawn here, with
a planted "kit" folder in tmp, and on copies of the kit's own cells re-framed or stretched at
run time:

- a copy is flagged wherever it lies (moved, mirrored, beside a stray shape that shifts its
  bounding box), on each term: the devices (diff, tap and poly, each layer on its own), the
  islands (each diff or tap island placed on its own, on diff, gates and tap) and the four
  layers summed (diff, poly, li1, met1);
- a kit cell moved into the 4.08 um frame with new met1 rails (and new li1) keeps its
  devices and is flagged on them, though its four-layer fraction lies past the threshold;
- a kit cell stretched into a taller frame (its pfet islands moved away from its nfet
  islands) is flagged on its islands, though no single placement lines up its devices;
- each term just inside the threshold is flagged and just outside is not, on each side (the
  checked cell the smaller and the larger), one layer past while the other is inside, the
  greatest layer fraction judged, never the least, and an island left unpaired counted
  whole, in either cell;
- a garbled or missing GDS, an empty kit folder or a cell with nothing to compare fails."""

import re

import gdstk
import pytest

from conftest import built
from uvkeep.signoff import kitcopy

F = 0.10   # values table, consistency.kit_copy_xor_fraction (checked below)
DIFF, TAP, POLY, LI1, MET1, NWELL = (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (64, 20)
ORIENTS = ["R0", "MX", "MY", "R180"]


def write(path, name, rects):
    """One cell of rectangles ((x0, y0, x1, y1) in nm, (layer, datatype)) at 1 nm."""
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    for (x0, y0, x1, y1), (ln, dt) in rects:
        c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ln, datatype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


# An asymmetric cell on all four layers, so that mirroring changes it.
SHAPE = [((0, 0, 3000, 480), MET1), ((0, 3600, 3000, 4080), MET1), ((400, 600, 900, 1300), DIFF),
         ((400, 2600, 2500, 3300), DIFF), ((600, 500, 750, 3400), POLY),
         ((1200, 800, 1370, 3000), LI1), ((2200, 700, 2370, 1500), LI1)]


def moved(rects, dx, dy):
    return [((x0 + dx, y0 + dy, x1 + dx, y1 + dy), l) for (x0, y0, x1, y1), l in rects]


def mirror_y(rects, width=3000):
    return [((width - x1, y0, width - x0, y1), l) for (x0, y0, x1, y1), l in rects]


def mirror_x(rects, height=4080):
    return [((x0, height - y1, x1, height - y0), l) for (x0, y0, x1, y1), l in rects]


def scan(tmp_path, mine, kit, name="MINE"):
    gds = write(tmp_path / "mine" / f"{name}.gds", name, mine)
    write(tmp_path / "kit" / "lib" / "kitlib.gds", "KITCELL", kit)
    return kitcopy.run(gds, name, kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")


COPY = re.compile(r"^  COPY \((devices|islands|four layers)\): (\S+) \((.*), (R0|MX|MY|R180), "
                  r"(moved by \((-?[\d.]+), (-?[\d.]+)\) um|\d+ of \d+ islands paired with \d+"
                  r"(?:, moved by .*)?)\) fraction ([\d.]+) \((.*)\)$")
TERMS = ("devices", "islands", "four layers")
HEADS = {"devices": "  closest devices (", "islands": "  closest islands (",
         "four layers": "  closest four layers ("}


def copies(r):
    """{(term, kit cell, orientation): (fraction, layer words)} from the COPY lines."""
    out = {}
    for ln in r.summary().splitlines():
        m = COPY.match(ln)
        if m:
            out[(m[1], m[2], m[4])] = (float(m[8]), m[9])
    assert len(out) == r.summary().count("  COPY ("), r.summary()     # every COPY line read
    return out


def closest(r, term):
    """The closest line of a term."""
    lines = [ln for ln in r.summary().splitlines() if ln.startswith(HEADS[term])]
    assert len(lines) == 1, r.summary()
    return lines[0]


def assert_copy(r, cell, fraction, orients, terms=TERMS):
    """A failed verdict (exit 1) flagging `cell`, and nothing else, in each of `orients` (or
    {term: orientations}) on each of `terms`, at `fraction` (or {term: fraction}); the
    closest line of each term names it."""
    assert r.exit_code == 1 and r.cannot_run is None, r.summary()
    fr = fraction if isinstance(fraction, dict) else dict.fromkeys(terms, fraction)
    where = orients if isinstance(orients, dict) else dict.fromkeys(terms, orients)
    want = {(t, cell, o) for t in terms for o in where[t]}
    got = copies(r)
    assert set(got) == want, r.summary()
    for k in want:
        assert got[k][0] == pytest.approx(fr[k[0]], abs=5e-5), r.summary()
    for t in terms:
        assert f": {cell} (" in closest(r, t) and f"fraction {fr[t]:.4f}" in closest(r, t), \
            r.summary()


def assert_passes(r, term, fraction):
    """A pass (exit 0) with no COPY line, the term's closest at `fraction`."""
    assert r.exit_code == 0 and r.ok and not r.flagged, r.summary()
    assert not copies(r) and "COPY" not in r.summary(), r.summary()
    assert f"fraction {fraction:.4f}" in closest(r, term), r.summary()


def assert_cannot_run(r, cause):
    """Could not run (exit 2) for `cause`, with no verdict reported."""
    assert r.exit_code == 2 and r.cannot_run == cause, r.summary()
    assert r.summary() == f"kit copy {r.top}: CANNOT RUN: {cause}"
    assert not r.flagged


def test_threshold_is_the_values_table():
    from uvkeep.template import values
    assert values()["consistency"]["kit_copy_xor_fraction"] == F


# SHAPE is asymmetric: R0 alone matches the whole cell. Its two diff islands, each with a
# gate across its full height, are alike about x on their own: the islands term matches in
# MX as well (each island placed on its own), and not in MY, where the gates move.
SHAPE_ORIENTS = {"devices": ["R0"], "islands": ["R0", "MX"], "four layers": ["R0"]}


def test_identical_cell_flagged(tmp_path):
    r = scan(tmp_path, SHAPE, SHAPE)
    assert_copy(r, "KITCELL", 0.0, SHAPE_ORIENTS)
    assert "(diff 0.0000, poly 0.0000)" in closest(r, "devices"), r.summary()
    assert "2 of 2 islands paired with 2" in closest(r, "islands"), r.summary()
    assert "(diff 0.0000, gates 0.0000)" in closest(r, "islands"), r.summary()
    assert "(diff 0.0000, poly 0.0000, li1 0.0000, met1 0.0000)" in closest(r, "four layers")


def test_moved_copy_flagged(tmp_path):
    r = scan(tmp_path, moved(SHAPE, 5000, -700), SHAPE)
    assert_copy(r, "KITCELL", 0.0, SHAPE_ORIENTS)
    assert "moved by (-5.000, 0.700) um" in closest(r, "devices"), r.summary()


@pytest.mark.parametrize("orient,shape", [("MY", mirror_y), ("MX", mirror_x),
                                          ("R180", lambda s: mirror_x(mirror_y(s)))])
def test_mirrored_and_rotated_copies_flagged(tmp_path, orient, shape):
    r = scan(tmp_path, shape(SHAPE), SHAPE)
    # each island alike about x: the islands term matches in the orientation mirrored so too
    islands = {"MY": ["MY", "R180"], "MX": ["MX", "R0"], "R180": ["R180", "MY"]}[orient]
    assert_copy(r, "KITCELL", 0.0, {"devices": [orient], "islands": islands,
                                    "four layers": [orient]})
    # in R0 the two differ by far more than the threshold: the orientations matter
    assert fraction_at(tmp_path, SHAPE, shape(SHAPE), (0, 0)) > 3 * F


def regions(tmp_path, rects):
    """kitcopy's layer regions of a cell of rectangles."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(write(tmp_path / "regions.gds", "R", rects)))
    return kitcopy._layer_regions(ly, ly.top_cell())


def fraction_at(tmp_path, a, b, offset):
    """The four-layer fraction of b moved by offset onto a, in R0."""
    import klayout.db as db
    regs = [regions(tmp_path, a), regions(tmp_path, b)]
    t = db.Trans(db.Vector(*offset))
    return kitcopy.summed_fraction(kitcopy.layer_fractions(
        {l: r.transformed(t) for l, r in regs[1].items()}, regs[0]))


# ---------------------------------------------------------------- re-framed: new rails, same devices

def reframed(rects, dy=680, width=3000):
    """A cell's diff, tap and poly moved up by dy into a 4.08 um frame with new met1 rails
    (0.48 um, centred on its edges) and new li1 strips: all it keeps are its devices."""
    keep = [(b, l) for b, l in moved(rects, 0, dy) if l in (DIFF, TAP, POLY)]
    return keep + [((0, -240, width, 240), MET1), ((0, 3840, width, 4320), MET1),
                   ((100, 200, 270, 3900), LI1)]


def test_reframed_copy_flagged_on_its_devices(tmp_path):
    r = scan(tmp_path, reframed(SHAPE), SHAPE)
    assert_copy(r, "KITCELL", 0.0, SHAPE_ORIENTS, terms=("devices", "islands"))
    assert "moved by (0.000, -0.680) um" in closest(r, "devices"), r.summary()
    # the four layers summed: met1 and li1 are new, so that term alone would pass it
    four = r.closest_summed.fraction
    assert four > F and f"fraction {four:.4f}" in closest(r, "four layers"), r.summary()


def test_copy_beside_a_stray_shape_flagged(tmp_path):
    """A 30 x 30 nm poly speck 3 um below and left of the copy moves the lower-left corner
    of every bounding box; the corners that coincide still find the copy's placement."""
    mine = moved(SHAPE, 2000, 1000) + [((-1000, -2000, -970, -1970), POLY)]
    r = scan(tmp_path, mine, SHAPE)
    poly = 900 / (150 * 2900 + 900)                 # the speck over the poly union
    union = sum(kitcopy.layer_fractions(*[regions(tmp_path, mine)] * 2)[l][1] for l in kitcopy.SUMMED)
    # the speck lies on no diff: the islands and their gates are the kit cell's
    assert_copy(r, "KITCELL", {"devices": poly, "islands": 0.0, "four layers": 900 / union},
                SHAPE_ORIENTS)
    assert "moved by (-2.000, -1.000) um" in closest(r, "devices"), r.summary()
    assert fraction_at(tmp_path, SHAPE, mine, (1000, 2000)) > 3 * F   # bounding boxes aligned


def test_tap_cell_copy_flagged_on_its_taps(tmp_path):
    taps = [((0, 0, 3000, 480), MET1), ((0, 3600, 3000, 4080), MET1),
            ((150, 300, 310, 900), TAP), ((150, 2900, 310, 3700), TAP), ((100, 0, 360, 1000), LI1)]
    r = scan(tmp_path, reframed(taps), taps)
    # the two taps are alike about their centre line: MY matches as well as R0; each tap on
    # its own is a rectangle, alike in every orientation
    assert_copy(r, "KITCELL", 0.0, {"devices": ["R0", "MY"], "islands": ORIENTS},
                terms=("devices", "islands"))
    assert "closest devices (tap, each layer)" in r.summary() and "(tap 0.0000)" in r.summary()
    assert "closest islands (tap, each island placed on its own)" in r.summary()


def test_cell_without_devices_judged_on_four_layers(tmp_path):
    rails = [((0, -240, 460, 240), MET1), ((0, 3840, 460, 4320), MET1)]
    r = scan(tmp_path, rails, rails)
    assert "  devices: none (no diff, tap or poly): judged on the four layers alone" in \
        r.summary().splitlines(), r.summary()
    assert "  islands: none (no diff or tap)" in r.summary().splitlines(), r.summary()
    assert_copy(r, "KITCELL", 0.0, ["R0", "MX", "MY", "R180"], terms=("four layers",))


# ---------------------------------------------------------------- stretched: each island on its own

# A cell with an nfet island and a pfet island (in nwell), each 1000 x 500 nm, and two poly
# gates 250 nm long across both (four gates, 500k nm2 in all); nothing crosses y = 1800.
# The gates sit 50 and 450 nm from each island's left edge: mirrored in x they are a
# translate of themselves only with the island moved 250 nm, so MY is no match.
CUT = 1800


def halves(n_right=1400, gate2_right=1100, extra=None):
    """The two-island cell; n_right: right edge of the nfet island; gate2_right: right edge
    of the second gate over the nfet island alone; extra: a further diff box."""
    rects = [((400, 700, n_right, 1200), DIFF), ((400, 2300, 1400, 2800), DIFF),
             ((0, 2000, 3000, 4080), NWELL),
             ((450, 600, 700, 2900), POLY),
             ((850, 600, gate2_right, 1300), POLY), ((850, 1300, 1100, 2900), POLY),
             ((1600, 500, 1770, 3000), LI1), ((0, -240, 3000, 240), MET1),
             ((0, 3840, 3000, 4320), MET1)]
    return rects + ([(extra, DIFF)] if extra else [])


def stretched(rects, dy=680, cut=CUT):
    """A cell ported to a taller frame: every box above the cut moved up by dy, every box
    across it lengthened by dy, its li1 and met1 replaced by new rails and a strap."""
    out = []
    for (x0, y0, x1, y1), l in rects:
        if l in (LI1, MET1):
            continue
        if y0 >= cut:
            out.append(((x0, y0 + dy, x1, y1 + dy), l))
        else:
            out.append(((x0, y0, x1, y1 + dy if y1 > cut else y1), l))
    h = 4080 + dy
    return out + [((0, -240, 3000, 240), MET1), ((0, h - 240, 3000, h + 240), MET1),
                  ((2000, 300, 2170, h - 300), LI1)]


def assert_islands_copy(r, fraction, words, paired="2 of 2 islands paired with 2"):
    """Flagged on the islands term alone, in R0 and MX (each island is alike about x), at
    `fraction`, with these layer words and pairing; the rigid terms lie past the threshold."""
    assert_copy(r, "KITCELL", fraction, ["R0", "MX"], terms=("islands",))
    line = closest(r, "islands")
    assert f"({words})" in line and paired in line, r.summary()
    assert r.closest_devices.fraction > F and r.closest_summed.fraction > F, r.summary()


def test_stretched_copy_flagged_on_its_islands(tmp_path):
    """The pfet half moved up by 0.68 um, the gates lengthened across the gap: no single
    placement lines up both islands, each island on its own does."""
    r = scan(tmp_path, stretched(halves()), halves())
    assert_islands_copy(r, 0.0, "diff 0.0000, gates 0.0000")
    r0 = [ln for ln in r.summary().splitlines()
          if ln.startswith("  COPY (islands)") and ", R0, " in ln]
    assert len(r0) == 1 and "moved by (0.000, -0.680) um x1, (0.000, 0.000) um x1" in r0[0], \
        r.summary()
    # at best one island lines up: the other two, 500k nm2 each, over a 1500k union
    assert r.closest_devices.fraction == pytest.approx(2 / 3), r.summary()


def test_stretched_copy_mirrored_flagged(tmp_path):
    r = scan(tmp_path, mirror_y(stretched(halves())), halves())
    assert_copy(r, "KITCELL", 0.0, ["MY", "R180"], terms=("islands",))


@pytest.mark.parametrize("side", ["smaller", "larger"])
@pytest.mark.parametrize("layer,inside,past", [("diff", dict(n_right=1202), dict(n_right=1198)),
                                               ("gates", dict(gate2_right=1001),
                                                dict(gate2_right=999))])
def test_islands_at_the_threshold(tmp_path, side, layer, inside, past):
    """The nfet island 198 nm short (diff XOR 99k over a union of 1000k) or one gate 99 nm
    short (gates XOR 49.5k over 500k) is a copy at 0.099; 202 nm or 101 nm short passes at
    0.101; in either cell, the checked one or the kit's; the other layer equal."""
    other = "gates" if layer == "diff" else "diff"
    for kw, fraction in ((inside, 0.099), (past, 0.101)):
        mine, kit = stretched(halves(**kw)), halves()
        if side == "larger":
            mine, kit = stretched(halves()), halves(**kw)
        r = scan(tmp_path / f"{fraction}", mine, kit)
        words = ", ".join(sorted([f"{layer} {fraction:.4f}", f"{other} 0.0000"]))
        if fraction < F:
            assert_islands_copy(r, fraction, words)
        else:
            assert_passes(r, "islands", fraction)
            assert f"({words})" in closest(r, "islands"), r.summary()


@pytest.mark.parametrize("worse", ["diff", "gates"])
def test_islands_greatest_layer_judged(tmp_path, worse):
    """diff 0.05 and gates 0.099, or the other way round: flagged at 0.099, never 0.05."""
    kw = {"diff": dict(n_right=1202, gate2_right=1050),
          "gates": dict(n_right=1300, gate2_right=1001)}[worse]
    r = scan(tmp_path, stretched(halves(**kw)), halves())
    words = {"diff": "diff 0.0990, gates 0.0500", "gates": "diff 0.0500, gates 0.0990"}[worse]
    assert_islands_copy(r, 0.099, words)


@pytest.mark.parametrize("owner", ["mine", "kit"])
@pytest.mark.parametrize("side,flagged", [(320, True), (340, False)])
def test_unpaired_island_counts_whole(tmp_path, owner, side, flagged):
    """A further diff square with no gate in one cell pairs with nothing and counts whole:
    320 nm (102.4k of a 1102.4k union, 0.0929) is still a copy, 340 nm (0.1036) is not,
    whichever cell holds it."""
    extra = (2000, 700, 2000 + side, 700 + side)
    mine, kit = stretched(halves(extra=extra)), halves()
    if owner == "kit":
        mine, kit = stretched(halves()), halves(extra=extra)
    r = scan(tmp_path, mine, kit)
    fraction = side * side / (1_000_000 + side * side)
    paired = "2 of 3 islands paired with 2" if owner == "mine" else "2 of 2 islands paired with 3"
    words = f"diff {fraction:.4f}, gates 0.0000"
    if flagged:
        assert_islands_copy(r, fraction, words, paired)
    else:
        assert_passes(r, "islands", fraction)
        assert paired in closest(r, "islands"), r.summary()


def test_islands_pair_only_in_the_same_well(tmp_path):
    """The kit cell's nfet island drawn inside nwell: the same island outside nwell is not
    paired with it (the islands term is 1), while the devices, which take no well, match."""
    island = [((400, 700, 1400, 1200), DIFF), ((450, 600, 700, 1300), POLY),
              ((850, 600, 1100, 1300), POLY)]
    r = scan(tmp_path, island, island + [((0, 0, 3000, 1500), NWELL)])
    assert_copy(r, "KITCELL", 0.0, {"devices": ["R0", "MX"], "four layers": ["R0", "MX"]},
                terms=("devices", "four layers"))
    assert "0 of 1 islands paired with 1) fraction 1.0000" in closest(r, "islands"), r.summary()


def test_stretched_tap_cell_flagged_on_its_islands(tmp_path):
    """A tap cell's two taps moved apart: each is paired and matched on its own."""
    taps = [((150, 300, 310, 900), TAP), ((150, 2900, 310, 3700), TAP),
            ((0, 2500, 460, 4080), NWELL), ((0, -240, 460, 240), MET1),
            ((0, 3840, 460, 4320), MET1)]
    r = scan(tmp_path, stretched(taps), taps)
    assert_copy(r, "KITCELL", 0.0, ORIENTS, terms=("islands",))
    assert "(tap 0.0000)" in closest(r, "islands") and r.closest_devices.fraction > F, r.summary()


def test_closest_islands_is_the_least_fraction(tmp_path):
    """Two kit cells, the nfet island 100 and 300 nm short (0.05 and 0.15 away): the report
    names the nearer one, whichever comes first in the kit file."""
    for order in (("NEAR", "FAR"), ("FAR", "NEAR")):
        cells = [(n, halves(n_right=1300 if n == "NEAR" else 1100)) for n in order]
        d = tmp_path / order[0]
        d.mkdir()
        kit = kit_file(d, cells)
        gds = write(d / "MINE.gds", "MINE", stretched(halves()))
        r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=d / "runs")
        assert_copy(r, "NEAR", 0.05, ["R0", "MX"], terms=("islands",))


def test_islands_of_two_kit_cells_placed_each_on_its_own(tmp_path):
    """Two kit cells with the same islands, the second drawn 5 um further right: each island
    placement is found once and reused, and each cell's report moves the islands onto that
    cell, 5 um apart."""
    kit = kit_file(tmp_path, [("KITA", halves()), ("KITB", moved(halves(), 5000, 0))])
    gds = write(tmp_path / "MINE.gds", "MINE", stretched(halves()))
    r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=tmp_path / "runs")
    lines = {c: [ln for ln in r.summary().splitlines()
                 if ln.startswith(f"  COPY (islands): {c} (") and ", R0, " in ln]
             for c in ("KITA", "KITB")}
    assert "moved by (0.000, -0.680) um x1, (0.000, 0.000) um x1" in lines["KITA"][0], r.summary()
    assert "moved by (5.000, -0.680) um x1, (5.000, 0.000) um x1" in lines["KITB"][0], r.summary()


@pytest.mark.parametrize("copy_at", ["first", "last"])
def test_stretched_copy_among_many_kit_cells_flagged(tmp_path, copy_at):
    """More kit cells of the same diff area than the scan measures exactly: their single
    1000 x 1000 island has no gate, so the exact areas rule them out, and the copy is found
    wherever it sits in the kit file."""
    n = kitcopy.EXACT_AREAS + 5
    cells = [(f"ALIKE{k:02d}", [((0, 0, 1000, 1000), DIFF), ((2000 + k, 0, 2100 + k, 900), POLY)])
             for k in range(n)]
    cells = [("COPY", halves())] + cells if copy_at == "first" else cells + [("COPY", halves())]
    kit = kit_file(tmp_path, cells)
    gds = write(tmp_path / "MINE.gds", "MINE", stretched(halves()))
    r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=tmp_path / "runs")
    assert r.n_cells == n + 1 and r.n_xor < r.n_cells, r.summary()
    assert_copy(r, "COPY", 0.0, ["R0", "MX"], terms=("islands",))


# ---------------------------------------------------------------- each term at its limit

def box(w, layer=MET1):
    """A 1000 nm tall bar w nm wide: against the 1000 nm one, XOR/union = (1000 - w)/1000."""
    return [((0, 0, w, 1000), layer)]


@pytest.mark.parametrize("mine,kit", [(901, 1000), (1000, 901)], ids=["smaller", "larger"])
@pytest.mark.parametrize("layer,term", [(MET1, "four layers"), (POLY, "devices")],
                         ids=["four_layers", "devices"])
def test_just_inside_threshold_flagged(tmp_path, mine, kit, layer, term):
    r = scan(tmp_path, box(mine, layer), box(kit, layer))
    # a bar is symmetric: every orientation is as close, and each is flagged
    terms = (term,) if term == "four layers" else ("devices", "four layers")
    assert_copy(r, "KITCELL", 0.099, ["R0", "MX", "MY", "R180"], terms=terms)


@pytest.mark.parametrize("mine,kit", [(899, 1000), (1000, 899)], ids=["smaller", "larger"])
@pytest.mark.parametrize("layer,term", [(MET1, "four layers"), (POLY, "devices")],
                         ids=["four_layers", "devices"])
def test_just_outside_threshold_passes(tmp_path, mine, kit, layer, term):
    r = scan(tmp_path, box(mine, layer), box(kit, layer))
    assert_passes(r, term, 0.101)


def devices_cell(wd, wp):
    """diff and poly bars w nm wide (1000 nm tall, 2 um apart) and a met1 rail: against the
    kit's 1000 nm bars with no met1, the four layers lie far past the threshold and the
    devices fraction is the greater of (1000 - wd)/1000 and (1000 - wp)/1000. The diff lies
    in nwell, the kit's does not: no island pairs with the kit's, the islands term is 1."""
    return [((0, 0, wd, 1000), DIFF), ((2000, 0, 2000 + wp, 1000), POLY),
            ((0, 2000, 3000, 3000), MET1), ((-200, -200, 1200, 1200), NWELL)]


KIT_DEVICES = [((0, 0, 1000, 1000), DIFF), ((2000, 0, 3000, 1000), POLY)]


@pytest.mark.parametrize("wd,wp,worse", [(901, 950, "diff"), (950, 901, "poly")])
def test_devices_greatest_layer_judged(tmp_path, wd, wp, worse):
    """Both layers inside: flagged at the greater fraction (0.099), never the lesser (0.05),
    whichever layer is the worse."""
    r = scan(tmp_path, devices_cell(wd, wp), KIT_DEVICES)
    # the bars are alike about their centre line: MX matches as well as R0
    assert_copy(r, "KITCELL", 0.099, ["R0", "MX"], terms=("devices",))
    words = {"diff": "diff 0.0990, poly 0.0500", "poly": "diff 0.0500, poly 0.0990"}[worse]
    assert f"({words})" in closest(r, "devices"), r.summary()


@pytest.mark.parametrize("wd,wp", [(899, 1000), (1000, 899)], ids=["diff_past", "poly_past"])
def test_devices_one_layer_past_passes(tmp_path, wd, wp):
    """One device layer just past the threshold while the other is equal: no copy."""
    r = scan(tmp_path, devices_cell(wd, wp), KIT_DEVICES)
    assert_passes(r, "devices", 0.101)


@pytest.mark.parametrize("order", ["mine_first", "kit_first"])
def test_four_layers_summed(tmp_path, order):
    # li1 and met1 1000 x 1000 each, met1 20% short: XOR 200k over union 2000k; no devices
    full = [((0, 0, 1000, 1000), LI1), ((0, 0, 1000, 1000), MET1)]
    short = full[:1] + [((0, 0, 800, 1000), MET1)]
    a, b = (full, short) if order == "mine_first" else (short, full)
    r = scan(tmp_path, a, b)
    assert r.closest_summed.fraction == pytest.approx(0.1), r.summary()
    assert_passes(r, "four layers", 0.1)      # 0.1 is not below 0.1


def test_closest_is_the_least_fraction(tmp_path):
    # two kit cells, 0.05 and 0.3 away: the report names the nearer one, whichever comes first
    for first, second in (((950, "NEAR"), (700, "FAR")), ((700, "FAR"), (950, "NEAR"))):
        d = tmp_path / first[1]
        lib = gdstk.Library("k", unit=1e-6, precision=1e-9)
        for w, name in (first, second):
            c = lib.new_cell(name)
            c.add(gdstk.rectangle((0, 0), (w / 1000, 1), layer=68, datatype=20))
        (d / "kit").mkdir(parents=True)
        lib.write_gds(str(d / "kit" / "k.gds"))
        gds = write(d / "MINE.gds", "MINE", box(1000))
        r = kitcopy.run(gds, "MINE", kit_dirs=[d / "kit"], workdir=d / "runs")
        assert_copy(r, "NEAR", 0.05, ["R0", "MX", "MY", "R180"], terms=("four layers",))


# ---------------------------------------------------------------- the bounds that rule cells out

def test_area_bound_never_rules_out_a_copy():
    # sum min / sum max from exact areas, and with looser bounds on either side
    a = [100.0, 0.0, 50.0, 10.0]
    assert kitcopy.area_bound(a, a, a) == 1.0
    assert kitcopy.area_bound(a, [200, 0, 50, 10], [100, 0, 50, 10]) == 1.0
    assert kitcopy.area_bound(a, [50, 0, 50, 10], [50, 0, 50, 10]) == pytest.approx(110 / 160)
    # unequal inputs in both orders give the same bound (min and max, not first and second)
    assert kitcopy.area_bound([1, 2, 3, 4], [4, 3, 2, 1], [4, 3, 2, 1]) == \
        kitcopy.area_bound([4, 3, 2, 1], [1, 2, 3, 4], [1, 2, 3, 4]) == pytest.approx(6 / 14)


def test_device_bound_is_the_greatest_layer():
    # per layer 1 - min/max: 0.5 and 0.2; the bound is the greater, in either layer order
    assert kitcopy.device_bound([100, 50], [50, 40], [50, 40]) == pytest.approx(0.5)
    assert kitcopy.device_bound([50, 100], [40, 50], [40, 50]) == pytest.approx(0.5)
    # the kit's area known only within [lo, hi]: the bound holds for every area in it
    assert kitcopy.device_bound([100], [120], [80]) == 0.0
    assert kitcopy.device_bound([100], [60], [60]) == pytest.approx(0.4)


def kit_file(tmp_path, cells):
    lib = gdstk.Library("k", unit=1e-6, precision=1e-9)
    for name, rects in cells:
        c = lib.new_cell(name)
        for (x0, y0, x1, y1), (ln, dt) in rects:
            c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ln,
                                  datatype=dt))
    (tmp_path / "kit").mkdir()
    lib.write_gds(str(tmp_path / "kit" / "k.gds"))
    return tmp_path / "kit"


@pytest.mark.parametrize("copy_at", ["first", "last"])
def test_copy_among_many_kit_cells_flagged(tmp_path, copy_at):
    """More kit cells than the scan measures exactly (EXACT_AREAS) or XORs (ALWAYS_COMPARE):
    the copy has the greatest area bound and must be taken first, wherever it sits in the
    kit file; the others, 0.2 to 0.7 away, are ruled out by their bounds."""
    n = kitcopy.EXACT_AREAS + 5
    cells = [(f"D{k:02d}", box(300 + 500 * k // n)) for k in range(n)]
    cells = [("COPY", box(1000))] + cells if copy_at == "first" else cells + [("COPY", box(1000))]
    kit = kit_file(tmp_path, cells)
    gds = write(tmp_path / "MINE.gds", "MINE", box(1000))
    r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=tmp_path / "runs")
    assert r.n_cells == n + 1 and r.n_xor < r.n_cells, r.summary()
    assert f"{n + 1} kit cells in 1 GDS files: {n + 1 - r.n_xor} ruled out by their layer " \
           f"areas, {r.n_xor} XORed" in r.summary(), r.summary()
    assert_copy(r, "COPY", 0.0, ["R0", "MX", "MY", "R180"], terms=("four layers",))


@pytest.mark.parametrize("own,child", [(300_000, 100_000), (100_000, 300_000)],
                         ids=["own_larger", "child_larger"])
@pytest.mark.parametrize("pitch", [2000, 500], ids=["apart", "overlapping"])
def test_area_bounds_of_a_hierarchy(own, child, pitch):
    """Per layer, the upper bound sums every shape over the instances; the lower bound is
    the greater of the largest single part and the parts summed less the area their boxes
    cover twice. Two 1000 nm tall children 2000 nm apart do not overlap (the bound is the
    exact area); 500 nm apart they overlap by 500 nm times their width."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    li = ly.layer(*MET1)
    c = ly.create_cell("CHILD")
    c.shapes(li).insert(db.Box(0, 0, child // 1000, 1000))
    p = ly.create_cell("PARENT")
    p.shapes(li).insert(db.Box(0, 0, own // 1000, 1000))
    p.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Vector(0, 5000)), db.Vector(0, pitch),
                              db.Vector(0, 0), 2, 1))          # two children
    hi, lo = kitcopy._area_bounds(ly)[p.cell_index()]
    k = list(kitcopy.LAYERS).index("met1")
    exact = kitcopy._layer_regions(ly, p)["met1"].area()
    assert hi[k] == pytest.approx(own + 2 * child)
    overlap = 0 if pitch >= 1000 else (1000 - pitch) * (child // 1000)
    assert lo[k] == pytest.approx(max(own, child, own + 2 * child - overlap))
    assert lo[k] <= exact <= hi[k]
    assert [hi[j] for j in range(len(hi)) if j != k] == [0] * (len(hi) - 1)


@pytest.mark.parametrize("w,flagged", [(901, True), (899, False)], ids=["inside", "past"])
def test_prefilter_limit_behind_many_area_alike_cells(tmp_path, w, flagged):
    """More area-alike kit cells (area bound 1, far in shape) than the scan measures exactly,
    ranked ahead of a bar whose bound is just above or just below 1 - threshold (for a bar
    against the 1000 nm square the bound is w/1000 and the XOR fraction 1 - w/1000). Just
    above, the bar is still measured and XORed, and flagged at 0.099; just below it may be
    ruled out by its bound alone, and its fraction 0.101 would not flag it anyway."""
    n = kitcopy.EXACT_AREAS + 5
    cells = [(f"ALIKE{k:02d}", [((0, 0, 500, 1000), MET1),      # two halves, apart: 1e6 nm2
                                ((2000 + 10 * k, 0, 2500 + 10 * k, 1000), MET1)])
             for k in range(n)] + [("NEAR", box(w))]
    kit = kit_file(tmp_path, cells)
    gds = write(tmp_path / "MINE.gds", "MINE", box(1000))
    r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=tmp_path / "runs")
    assert r.cannot_run is None and r.n_cells == n + 1, r.summary()
    assert r.n_xor == n + (1 if flagged else 0), r.summary()
    assert r.ok != flagged, r.summary()
    if flagged:
        assert r.closest_summed.cell == "NEAR" and r.closest_summed.fraction == pytest.approx(0.099)


# ---------------------------------------------------------------- bad inputs

def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "MINE.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"garbage" * 20)
    write(tmp_path / "kit" / "k.gds", "KITCELL", SHAPE)
    r = kitcopy.run(bad, "MINE", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")
    # the bytes "ga" after the header record, read as the next record's length
    assert_cannot_run(r, f"GDS {bad}: corrupt: the record at byte 6 has length {0x6761}")


def test_garbled_kit_gds_fails(tmp_path):
    gds = write(tmp_path / "MINE.gds", "MINE", SHAPE)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "k.gds").write_bytes(b"garbage" * 20)
    r = kitcopy.run(gds, "MINE", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")
    assert r.exit_code == 2, r.summary()
    assert r.cannot_run.startswith(f"GDS {tmp_path / 'kit' / 'k.gds'} unreadable by KLayout ("), r.summary()
    assert ") and gdstk (" in r.cannot_run, r.summary()


def test_kit_folder_without_gds_fails(tmp_path):
    gds = write(tmp_path / "MINE.gds", "MINE", SHAPE)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "README").write_text("no layout here\n")
    r = kitcopy.run(gds, "MINE", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")
    assert_cannot_run(r, f"kit folder {tmp_path / 'kit'} holds no GDS")


def test_missing_top_cell_fails(tmp_path):
    gds = write(tmp_path / "MINE.gds", "MINE", SHAPE)
    write(tmp_path / "kit" / "k.gds", "KITCELL", SHAPE)
    r = kitcopy.run(gds, "nokit_cell", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")
    assert_cannot_run(r, f"GDS {gds}: has no cell nokit_cell (its cells: MINE)")
    # the same files with the cell that is there: a verdict (a copy of the kit cell)
    assert kitcopy.run(gds, "MINE", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs").exit_code == 1


def test_missing_gds_fails(tmp_path):
    write(tmp_path / "kit" / "k.gds", "KITCELL", SHAPE)
    r = kitcopy.run(tmp_path / "absent.gds", "MINE", kit_dirs=[tmp_path / "kit"], workdir=tmp_path / "runs")
    assert_cannot_run(r, f"GDS {tmp_path / 'absent.gds'}: not found")


def test_cell_empty_on_the_four_layers_fails(tmp_path):
    # a cell with shapes on nwell only: nothing to compare is no pass
    r = scan(tmp_path, [((0, 0, 1000, 1000), (64, 20))], SHAPE)
    assert_cannot_run(r, "MINE has no shape on diff, poly, li1 or met1")


# ---------------------------------------------------------------- the kit's own cells, re-framed

def kit_cell_copy(kit_lib, kit_cell):
    """(layout, cell): the kit cell copied with its hierarchy into a layout of its own, at
    the kit file's database unit, as a cell named kit_tmp."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(kit_lib))
    ly = db.Layout()
    ly.dbu = src.dbu
    tmp = ly.create_cell("kit_tmp")
    tmp.copy_tree(src.cell(kit_cell))
    return ly, tmp


def reframe_kit_cell(path, kit_lib, kit_cell, name, dy, mirror=False, new_li1=False):
    """A kit cell flattened, moved up by dy nm (or mirrored about x into the frame), its met1
    replaced by two 0.48 um rails of a 4.08 um frame as wide as the cell rounded up to the
    0.46 um site, with a new boundary (and, new_li1, its li1 replaced by two strips)."""
    import klayout.db as db
    ly, tmp = kit_cell_copy(kit_lib, kit_cell)
    top = ly.create_cell(name)
    width = -(-tmp.bbox().width() // 460) * 460
    t = db.Trans(db.Trans.M0, db.Vector(0, 4080 - dy)) if mirror else db.Trans(db.Vector(0, dy))
    top.insert(db.CellInstArray(tmp.cell_index(), t))
    top.flatten(True)
    for layer, boxes in ((MET1, [(0, -240, width, 240), (0, 3840, width, 4320)]),
                         ((235, 4), [(0, 0, width, 4080)]),
                         (LI1, [(0, -85, width, 85), (0, 3995, width, 4165)] if new_li1 else None)):
        if boxes is None:
            continue
        s = top.shapes(ly.layer(*layer))
        s.clear()
        for b in boxes:
            s.insert(db.Box(*b))
    ly.write(str(path))
    return path


KIT_CELLS = [  # kit library (under PDK_ROOT), kit cell, dy, mirrored, new li1
    ("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__inv_2", 680, False, False),
    ("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__maj3_1", 680, False, False),
    ("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__dfxtp_1", 340, True, True),
    ("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__tapvpwrvgnd_1", 0, False, False),
    ("sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds", "sky130_fd_sc_hdll__nand2_1", 1000, False, True),
]


def test_reframed_kit_cells_flagged_own_cell_passes(tmp_path):
    """Each kit cell moved into the 4.08 um frame with new met1 rails (some mirrored, some
    with new li1 too) fails, naming the kit cell as copied on its devices; the built INV_2
    passes the same gate in the same test."""
    from uvkeep.template import pdk_root
    missed = []
    for lib, cell, dy, mirror, new_li1 in KIT_CELLS:
        gds = reframe_kit_cell(tmp_path / f"{cell}.gds", pdk_root() / lib, cell, "REFRAMED",
                               dy, mirror, new_li1)
        r = kitcopy.run(gds, "REFRAMED", workdir=tmp_path / "runs")
        orient = "MX" if mirror else "R0"
        if r.exit_code != 1 or ("devices", cell, orient) not in copies(r):
            missed.append(r.summary())
        elif copies(r)[("devices", cell, orient)][0] != 0.0:
            missed.append(r.summary())
    assert not missed, "\n".join(missed)
    r = kitcopy.run(built("gds", "INV_2.gds"), "INV_2", workdir=tmp_path / "runs")
    assert r.exit_code == 0 and not copies(r), r.summary()


# ---------------------------------------------------------------- the kit's own cells, stretched

def stretch_kit_cell(path, kit_lib, kit_cell, name, dy, orient):
    """A kit cell flattened and ported to a taller frame: cut at the horizontal line nearest
    its middle that no diff crosses, everything above moved up by dy nm and every shape
    across the cut (gates, straps, wells) lengthened across the gap; met1 replaced by two
    0.48 um rails, a new boundary, the whole turned to `orient`."""
    import klayout.db as db
    ly, tmp = kit_cell_copy(kit_lib, kit_cell)
    tmp.flatten(True)
    box = tmp.bbox()
    spans = sorted((p.bbox().bottom, p.bbox().top)
                   for p in db.Region(tmp.begin_shapes_rec(ly.layer(*DIFF))).merged().each())
    gaps, reach = [], spans[0][1]
    for lo, hi in spans[1:]:
        if lo > reach:
            gaps.append((lo + reach) // 2)
        reach = max(reach, hi)
    cut = min(gaps, key=lambda y: abs(2 * y - box.bottom - box.top)) // 5 * 5
    big = 10 ** 7
    top = ly.create_cell(name)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(tmp.begin_shapes_rec(li))
        if (info.layer, info.datatype) in (MET1, (235, 4)) or r.is_empty():
            continue
        out = (r & db.Region(db.Box(-big, -big, big, cut))) + \
            (r & db.Region(db.Box(-big, cut, big, big))).moved(0, dy)
        for p in (r & db.Region(db.Box(-big, cut - 1, big, cut + 1))).merged().each():
            out.insert(db.Box(p.bbox().left, cut, p.bbox().right, cut + dy))
        top.shapes(ly.layer(info)).insert(out.merged())
    rails = top.shapes(ly.layer(*MET1))
    for y in (box.bottom, box.top + dy):
        rails.insert(db.Box(box.left, y - 240, box.right, y + 240))
    top.shapes(ly.layer(235, 4)).insert(db.Box(box.left, box.bottom, box.right, box.top + dy))
    top.transform(db.Trans({"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90,
                            "R180": db.Trans.R180}[orient]))
    ly.delete_cell(tmp.cell_index())
    ly.write(str(path))
    return path


HD = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HDLL = "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"
STRETCHED_KIT_CELLS = [  # kit library (under PDK_ROOT), kit cell, stretch (nm), orientation
    (HD, "sky130_fd_sc_hd__inv_2", 680, "R0"),
    (HD, "sky130_fd_sc_hd__o21ai_1", 680, "MY"),
    (HD, "sky130_fd_sc_hd__maj3_1", 680, "MX"),
    (HD, "sky130_fd_sc_hd__dfxtp_1", 680, "R0"),
    (HDLL, "sky130_fd_sc_hdll__a21oi_1", 510, "R180"),
    (HDLL, "sky130_fd_sc_hdll__nor2_1", 340, "MX"),
]


def test_stretched_kit_cells_flagged_own_cells_pass(tmp_path):
    """Each kit cell ported to a taller frame by stretching fails, naming the kit cell as
    copied on its islands at 0 in the orientation it was turned to; the built INV_2 and
    C2_1 pass the same gate in the same test, their islands past the threshold."""
    from uvkeep.template import pdk_root
    missed = []
    for lib, cell, dy, orient in STRETCHED_KIT_CELLS:
        gds = stretch_kit_cell(tmp_path / f"{cell}.gds", pdk_root() / lib, cell, "STRETCHED",
                               dy, orient)
        r = kitcopy.run(gds, "STRETCHED", workdir=tmp_path / "runs")
        got = copies(r).get(("islands", cell, orient))
        # the devices, judged at one placement, lie past the threshold: the islands catch it
        if r.exit_code != 1 or got is None or got[0] != 0.0 or r.closest_devices.fraction <= F:
            missed.append(r.summary())
    assert not missed, "\n".join(missed)
    for own in ("INV_2", "C2_1"):
        r = kitcopy.run(built("gds", f"{own}.gds"), own, workdir=tmp_path / "runs")
        assert r.exit_code == 0 and not copies(r), r.summary()
        assert r.closest_islands.fraction > 2 * F, r.summary()


def test_every_copy_listed(tmp_path):
    """Twelve kit cells equal to the checked one: each is named in COPY lines, on each term,
    none left out of the report."""
    kit = kit_file(tmp_path, [(f"K{k:02d}", SHAPE) for k in range(12)])
    gds = write(tmp_path / "MINE.gds", "MINE", SHAPE)
    r = kitcopy.run(gds, "MINE", kit_dirs=[kit], workdir=tmp_path / "runs")
    got = copies(r)
    want = {(t, f"K{k:02d}", o) for k in range(12) for t, os in SHAPE_ORIENTS.items() for o in os}
    assert set(got) == want, r.summary()
