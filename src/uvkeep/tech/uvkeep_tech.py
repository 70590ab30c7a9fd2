"""uvkeep's laygo2 technology: primitive templates drawn as rectangles in the kit's layers,
and the placement and routing grids of the 12-track template.

Every number comes from the template file. The module is not named laygo2_tech because
laygo2 imports any module of that name it finds on the path.

Primitives (laygo2 UserDefinedTemplate, coordinates in nm, origin at the lower-left of the
site the primitive is placed on):
  nmos, pmos   a row of fingers sharing diffusion: diff, gates, licon columns with li1
  polycon      a poly strap joining gates, with one licon, npc and an li1 pad
  ptap, ntap   substrate and well ties for the tap cell
  frame        rails (met1 + li1 + mcon), nwell, implants, areaid.standardc, prBoundary
"""

import math

import numpy as np

import laygo2.object.database as ldb
import laygo2.object.grid as lgrid
import laygo2.object.physical as lphy
import laygo2.object.template as ltpl

from uvkeep.template import template

T = template()
F = T["frame"]
R = T["rules"]
GRID = T["manufacturing_grid_nm"]
SITE = F["site"]["width"]
HEIGHT = F["height"]


def snap(v):
    """Snap a length to the manufacturing grid (toward zero is never wanted: round)."""
    return int(round(v / GRID)) * GRID


def _rect(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    return lphy.Rect(xy=[[snap(x0), snap(y0)], [snap(x1), snap(y1)]],
                     layer=[layer, purpose], netname=netname)


def rect(layer, x0, y0, x1, y1):
    """A drawn rectangle on a kit layer of the template file (a cell's own wire or pad)."""
    return _rect(layer, x0, y0, x1, y1)


def _pin(name, layer, x0, y0, x1, y1):
    return lphy.Pin(xy=[[snap(x0), snap(y0)], [snap(x1), snap(y1)]],
                    layer=[layer, "drawing"], netname=name)


def _vinst(cellname, elements, pins, size, name=None, shape=None, pitch=None,
           transform="R0", params=None):
    return lphy.VirtualInstance(
        name=name, libname="uvkeep_prim", cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=shape, pitch=pitch, unit_size=size,
        pins=pins, transform=transform, params=params)


# --- transistor rows --------------------------------------------------------------------

def mos_geometry(nf, w, sites=None, flush=None):
    """x positions of a row of nf fingers: the diffusion centred in the least whole number
    of sites, or in `sites` sites when given; flush "right" puts it against the right edge
    margin instead (so that the left sites are free for a pin track)."""
    lic, enc, lg = R["licon"], R["licon_diff_enclosure"], R["licon_gate_space"]
    L = T["devices"]["min_l"]
    raw = 2 * enc + (nf + 1) * lic + nf * (L + 2 * lg)
    least = math.ceil((raw + 2 * F["diff_edge_margin"]) / SITE)
    if sites is None:
        sites = least
    elif sites < least:
        raise ValueError(f"{nf} fingers need {least} sites, not {sites}")
    width = sites * SITE
    if flush is None:
        x0 = snap((width - raw) / 2)
    elif flush == "right":
        x0 = width - F["diff_edge_margin"] - raw
    else:
        raise ValueError(f"flush {flush!r} is not None or 'right'")
    cols, gates = [], []
    x = x0 + enc
    for i in range(nf + 1):
        cols.append((x, x + lic))
        if i < nf:
            g0 = x + lic + lg
            gates.append((g0, g0 + L))
            x = g0 + L + lg
    return {"width": width, "sites": sites, "diff": (x0, x0 + raw), "cols": cols,
            "gates": gates}


def licon_stack(y0, y1):
    """Centred licons along a contact column of diffusion spanning y0..y1."""
    lic, sp = R["licon"], R["licon_space"]
    end = R["licon_diff_enclosure_one_side"]
    room = (y1 - y0) - 2 * end
    n = max(1, int((room - lic) // (lic + sp)) + 1)
    span = n * lic + (n - 1) * sp
    c0 = snap(y0 + (y1 - y0 - span) / 2)
    return [(c0 + k * (lic + sp), c0 + k * (lic + sp) + lic) for k in range(n)]


def _mos_params(params, kind):
    # sites, flush: placement of the diffusion (mos_geometry); contact_cols: the source/drain
    # columns that get licons and li1 (default all; a column shared inside a series stack
    # needs none).
    p = {"nf": 1, "w": T["devices"]["min_w"], "rail_cols": None, "gate_to": None,
         "sites": None, "flush": None, "contact_cols": None}
    p.update(params or {})
    if p["rail_cols"] is None:           # sources (even columns) strapped to the rail
        p["rail_cols"] = list(range(0, p["nf"] + 1, 2))
    if p["gate_to"] is None:             # gates end at the usual endcap
        p["gate_to"] = None
    p["kind"] = kind
    return p


def _mos_elements(p):
    kind, nf, w = p["kind"], p["nf"], p["w"]
    g = mos_geometry(nf, w, p["sites"], p["flush"])
    if kind == "nmos":
        dy0, dy1 = F["ndiff_bottom"], F["ndiff_bottom"] + w
        rail_y = 0
    else:
        dy0, dy1 = F["pdiff_top"] - w, F["pdiff_top"]
        rail_y = HEIGHT
    el, pins = {}, {}
    el["diff"] = _rect("diff", g["diff"][0], dy0, g["diff"][1], dy1)
    lic_ys = licon_stack(dy0, dy1)
    li_enc = R["li_licon_enclosure_one_side"]
    for j, (cx0, cx1) in enumerate(g["cols"]):
        if p["contact_cols"] is not None and j not in p["contact_cols"]:
            continue
        for k, (ly0, ly1) in enumerate(lic_ys):
            el[f"licon_{j}_{k}"] = _rect("licon1", cx0, ly0, cx1, ly1)
        ly0, ly1 = lic_ys[0][0] - li_enc, lic_ys[-1][1] + li_enc
        if j in p["rail_cols"]:
            if kind == "nmos":
                ly0 = rail_y
            else:
                ly1 = rail_y
        el[f"li_{j}"] = _rect("li1", cx0, ly0, cx1, ly1)
        pins[f"c{j}"] = _pin(f"c{j}", "li1", cx0, ly0, cx1, ly1)
    endcap = R["poly_endcap"]
    for i, (gx0, gx1) in enumerate(g["gates"]):
        if kind == "nmos":
            gy0, gy1 = dy0 - endcap, max(dy1 + endcap, p["gate_to"] or 0)
        else:
            gy0, gy1 = min(dy0 - endcap, p["gate_to"] or HEIGHT), dy1 + endcap
        el[f"gate_{i}"] = _rect("poly", gx0, gy0, gx1, gy1)
        pins[f"g{i}"] = _pin(f"g{i}", "poly", gx0, gy0, gx1, gy1)
    return g, el, pins


def _make_mos_template(kind):
    def bbox(params):
        p = _mos_params(params, kind)
        g = mos_geometry(p["nf"], p["w"], p["sites"], p["flush"])
        return np.array([[0, 0], [g["width"], HEIGHT]])

    def pins(params):
        return _mos_elements(_mos_params(params, kind))[2]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        p = _mos_params(params, kind)
        g, el, pn = _mos_elements(p)
        return _vinst(kind, el, pn, [g["width"], HEIGHT], name=name, shape=shape,
                      pitch=pitch, transform=transform, params=p)

    return ltpl.UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins,
                                    generate_func=generate)


# --- gate contact -----------------------------------------------------------------------

def _polycon_elements(p):
    """Poly strap from x0 to x1 with a licon centred at (cx, cy) and an li1 pad reaching
    pad_x0..pad_x1 and up to pad_y1 (so that the pad covers pin-grid points)."""
    lic = R["licon"]
    cx, cy = p["cx"], p["cy"]
    h = lic / 2
    enc1 = R["licon_poly_enclosure_one_side"]
    el, pins = {}, {}
    el["strap"] = _rect("poly", p["x0"], cy - h - enc1, p["x1"], cy + h + enc1)
    el["licon"] = _rect("licon1", cx - h, cy - h, cx + h, cy + h)
    n = R["licon_npc_enclosure"]
    if p.get("npc", True):          # False: the cell draws one npc over all its contacts
        el["npc"] = _rect("npc", cx - h - n, cy - h - n, cx + h + n, cy + h + n)
    li = R["li_licon_enclosure_one_side"]
    px0 = min(p.get("pad_x0", cx - h), cx - h)
    px1 = max(p.get("pad_x1", cx + h), cx + h)
    py0 = min(p.get("pad_y0", cy - h - li), cy - h)
    py1 = max(p.get("pad_y1", cy + h + li), cy + h)
    if not ((px1 - px0 >= lic + 2 * li) or (py1 - py0 >= lic + 2 * li)):
        raise ValueError("li1 pad encloses the licon by less than "
                         "li_licon_enclosure_one_side on both pairs of sides")
    el["pad"] = _rect("li1", px0, py0, px1, py1)
    pins["pad"] = _pin("pad", "li1", px0, py0, px1, py1)
    return el, pins


def _make_polycon_template():
    def bbox(params):
        return np.array([[0, 0], [0, 0]])

    def pins(params):
        return _polycon_elements(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        el, pn = _polycon_elements(params)
        return _vinst("polycon", el, pn, [0, 0], name=name, shape=shape, pitch=pitch,
                      transform=transform, params=params)

    return ltpl.UserDefinedTemplate(name="polycon", bbox_func=bbox, pins_func=pins,
                                    generate_func=generate)


# --- taps -------------------------------------------------------------------------------

def _tap_elements(kind):
    """A tap of one site: p+ tap to VGND near the bottom rail, or n+ tap to VPWR near the
    top rail, with licon and an li1 strap into the rail."""
    m = F["diff_edge_margin"]
    y0, y1 = F["tap"][kind]["y0"], F["tap"][kind]["y1"]
    lic = R["licon"]
    cx = SITE / 2
    cy = (y0 + y1) / 2
    el = {"tap": _rect("tap", m, y0, SITE - m, y1)}
    el["licon"] = _rect("licon1", cx - lic / 2, cy - lic / 2, cx + lic / 2, cy + lic / 2)
    li = R["li_licon_enclosure_one_side"]
    if kind == "ptap":
        el["li"] = _rect("li1", cx - lic / 2, 0, cx + lic / 2, cy + lic / 2 + li)
    else:
        el["li"] = _rect("li1", cx - lic / 2, cy - lic / 2 - li, cx + lic / 2, HEIGHT)
    e = R["implant_diff_enclosure"]
    imp = "psdm" if kind == "ptap" else "nsdm"
    el["imp"] = _rect(imp, 0, y0 - e, SITE, y1 + e)
    return el


def _make_tap_template(kind):
    def bbox(params):
        return np.array([[0, 0], [SITE, HEIGHT]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _vinst(kind, _tap_elements(kind), {}, [SITE, HEIGHT], name=name,
                      shape=shape, pitch=pitch, transform=transform, params=params)

    return ltpl.UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins,
                                    generate_func=generate)


# --- cell frame -------------------------------------------------------------------------

def frame_implants(width, cut=()):
    """nsdm below the implant edge and psdm above it, across the cell, minus the y ranges
    in cut (where a tap cell puts the opposite implant)."""
    edge = F["implant_edge"]
    spans = {"nsdm": [(0, edge)], "psdm": [(edge, HEIGHT)]}
    for (c0, c1) in cut:
        for layer in spans:
            new = []
            for (a, b) in spans[layer]:
                if c1 <= a or c0 >= b:
                    new.append((a, b))
                    continue
                if a < c0:
                    new.append((a, c0))
                if c1 < b:
                    new.append((c1, b))
            spans[layer] = new
    return {f"{layer}_{i}": _rect(layer, 0, a, width, b)
            for layer in spans for i, (a, b) in enumerate(spans[layer])}


def _frame_elements(p):
    width = p["sites"] * SITE
    rail = F["rails"]["width"]
    lw = R["li_width"]
    el, pins = {}, {}
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        el[f"m1_{net}"] = _rect("met1", 0, y - rail / 2, width, y + rail / 2)
        pins[net] = _pin(net, "met1", 0, y - rail / 2, width, y + rail / 2)
        el[f"li_{net}"] = _rect("li1", 0, y - lw / 2, width, y + lw / 2)
        mc = R["mcon"]
        for k in range(p["sites"]):
            cx = F["pins"]["offset_x"] + k * F["pins"]["pitch_x"]
            el[f"mcon_{net}_{k}"] = _rect("mcon", cx - mc / 2, y - mc / 2, cx + mc / 2, y + mc / 2)
    # The nwell reaches past both cell edges by what the pdiff (and n-tap) enclosure needs
    # beyond the diffusion's edge margin, so a cell at a row end still encloses its pdiff.
    side = R["nwell_pdiff_enclosure"] - F["diff_edge_margin"]
    el["nwell"] = _rect("nwell", -side, F["nwell_bottom"], width + side,
                        HEIGHT + F["nwell_overhang"])
    # Well labels: the nwell is VPWR and the substrate VGND, tied by the tap cells of a
    # row; the labels name those nets when a cell is extracted alone.
    cx = width / 2
    el["nwell_label"] = lphy.Text(xy=[snap(cx), snap((F["nwell_bottom"] + HEIGHT) / 2)],
                                  layer=["nwell", "label"], text="VPWR")
    el["pwell_label"] = lphy.Text(xy=[snap(cx), snap(F["implant_edge"] / 2)],
                                  layer=["pwell", "label"], text="VGND")
    el.update(frame_implants(width, p.get("implant_cut", ())))
    el["areaid"] = _rect("areaid_sc", 0, 0, width, HEIGHT)
    el["prbnd"] = _rect("prbnd", 0, 0, width, HEIGHT)
    return el, pins


def _make_frame_template():
    def bbox(params):
        return np.array([[0, 0], [params["sites"] * SITE, HEIGHT]])

    def pins(params):
        return _frame_elements(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        el, pn = _frame_elements(params)
        return _vinst("frame", el, pn, [params["sites"] * SITE, HEIGHT], name=name,
                      shape=shape, pitch=pitch, transform=transform, params=params)

    return ltpl.UserDefinedTemplate(name="frame", bbox_func=bbox, pins_func=pins,
                                    generate_func=generate)


# --- vias for the routing grids ---------------------------------------------------------

def _make_via_template(name, cut):
    """A via template: mcon between li1 and met1 (with met1 enclosure), or none (li1 to li1)."""
    def bbox(params):
        return np.array([[0, 0], [0, 0]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        el = {}
        if cut:
            h = R["mcon"] / 2
            el["cut"] = _rect("mcon", -h, -h, h, h)
            e, e1 = R["met1_mcon_enclosure"], R["met1_mcon_enclosure_one_side"]
            el["m1"] = _rect("met1", -h - e, -h - e1, h + e, h + e1)
        return _vinst(name or "via", el, {}, [0, 0], name=name, shape=shape, pitch=pitch,
                      transform=transform, params=params)

    return ltpl.UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins,
                                    generate_func=generate)


def templates():
    """The primitive template library."""
    tlib = ldb.TemplateLibrary(name="uvkeep_prim")
    for t in (_make_mos_template("nmos"), _make_mos_template("pmos"),
              _make_polycon_template(), _make_tap_template("ptap"),
              _make_tap_template("ntap"), _make_frame_template(),
              _make_via_template("via_li1_li1", cut=False),
              _make_via_template("via_li1_met1", cut=True)):
        tlib.append(t)
    return tlib


def grids(tlib):
    """The 0.46 um placement grid and the li1 and met1 routing grids on the pin grid."""
    pins = F["pins"]
    glib = ldb.GridLibrary(name="uvkeep_grids")
    gx = lgrid.OneDimGrid(name="site_x", scope=[0, SITE], elements=[0])
    gy = lgrid.OneDimGrid(name="row_y", scope=[0, HEIGHT], elements=[0])
    glib.append(lgrid.PlacementGrid(name="placement", vgrid=gx, hgrid=gy))
    vx = lgrid.OneDimGrid(name="pin_x", scope=[0, pins["pitch_x"]], elements=[pins["offset_x"]])
    hy = lgrid.OneDimGrid(name="pin_y", scope=[0, pins["pitch_y"]], elements=[pins["offset_y"]])
    CM, CMA = lgrid.CircularMapping, lgrid.CircularMappingArray
    for name, vlay, hlay, via in (("route_li1", "li1", "li1", "via_li1_li1"),
                                  ("route_met1", "met1", "met1", "via_li1_met1")):
        w = R["li_width"] if vlay == "li1" else R["met1_width"]
        g = lgrid.RoutingGrid(
            name=name, vgrid=vx, hgrid=hy,
            vwidth=CM([w]), hwidth=CM([w]),
            vextension=CM([w // 2]), hextension=CM([w // 2]),
            vlayer=CM([[vlay, "drawing"]], dtype=object),
            hlayer=CM([[hlay, "drawing"]], dtype=object),
            pin_vlayer=CM([[vlay, "pin"]], dtype=object),
            pin_hlayer=CM([[hlay, "pin"]], dtype=object),
            viamap=CMA(elements=[[tlib[via]]], dtype=object),
            primary_grid="vertical",
            xcolor=CM(["not MPT"], dtype=object), ycolor=CM(["not MPT"], dtype=object),
            vextension0=CM([w // 2]), hextension0=CM([w // 2]))
        glib.append(g)
    return glib


def load():
    """(template library, grid library) of the uvkeep technology."""
    tlib = templates()
    return tlib, grids(tlib)
