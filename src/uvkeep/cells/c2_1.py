"""C2_1: 2-input Muller C-element, inputs A B, output Y (uvkeep library specification,
section 3.1). Y rises when A and B are both high, falls when both are low, and holds
otherwise.

Circuit: a complementary majority gate zn = !(A.B + Y.(A + B)) in mirror form, followed by
an output inverter Y = !zn. Pull-down: A in series with B (A beside zn, inner node sn), in
parallel with Y in series with A || B (inner node xn); the pull-up is its dual (sp, xp). No
path fights another in any state, so no device needs to be weak.

Layout: one row of six fingers each of nfet and pfet, the same gate order in both rows, so
each poly column is one gate net from the nfet row to the pfet row:

    column   d0  g0  d1    g1  d2  g2  d3  g3  d4  g4  d5    g5  d6
    net      Y   zn  rail  B   s   A   zn  Y   x   A   rail  B   x

d2 (the inner node of the A-B stack) carries no contact. The diffusion sits against the
right edge margin, so that the left site holds the output Y on the li1 pin track x =
offset_x. The poly contacts lie between the rows at three heights: A on a pin-grid row,
B one contacted-poly stagger (pad height plus poly spacing) above it, and the feedback Y
one li1 pitch above B, since adjacent columns never share a height. A, B and the feedback
Y run on li1; zn (its two drain columns and the inverter's gate) and each row's x node
(columns d4 and d6) run on met1. The pins A and B have pads on pin-grid points; Y is the
li1 track of the left site.
"""

import laygo2.object.physical as lphy

from uvkeep.cells._common import new_design
from uvkeep.tech import uvkeep_tech as tech

NAME = "C2_1"
NF = 6
SITES = 7
# Finger widths (nm), one per row: chosen for equal rise and fall on both arcs at both
# corners at the nominal point (specification 5.6); the ratios are reported by the
# characterisation.
W_N = 450
W_P = 1200
RAIL_COLS = [1, 5]
CONTACT_COLS = [0, 1, 3, 4, 5, 6]
# Gate columns by net (index into the finger gates).
G_ZN, G_B, G_A, G_Y = (0,), (1, 5), (2, 4), (3,)
COL_Y, COL_ZN, COL_X = 0, 3, (4, 6)


def levels():
    """Heights (nm) of the poly-contact rows between the device rows: A, B, feedback Y."""
    R, pins = tech.R, tech.F["pins"]
    stagger = R["licon"] + 2 * R["licon_poly_enclosure_one_side"] + R["poly_space"]
    li_pitch = R["li_width"] + R["li_space"]
    a = pins["offset_y"] + 3 * pins["pitch_y"]
    return {"A": a, "B": a + stagger, "Y": a + stagger + li_pitch}


def generate(w_n=W_N, w_p=W_P):
    F, R = tech.F, tech.R
    pins = F["pins"]
    lic, h = R["licon"], R["licon"] / 2
    li_enc = R["li_licon_enclosure_one_side"]
    lw = R["li_width"]
    m_enc, m_enc1 = R["met1_mcon_enclosure"], R["met1_mcon_enclosure_one_side"]
    lv = levels()
    ndiff_top = F["ndiff_bottom"] + w_n
    pdiff_bottom = F["pdiff_top"] - w_p
    # Poly contacts keep their spacing to both device rows (licon.14; licon.9 on pdiff).
    if lv["A"] - h - ndiff_top < R["poly_licon_diff_space"]:
        raise ValueError(f"nfet W {w_n} nm leaves the A contacts too close to the ndiff")
    if pdiff_bottom - (lv["Y"] + h) < R["poly_licon_pdiff_space"]:
        raise ValueError(f"pfet W {w_p} nm leaves the Y contact too close to the pdiff")

    dsn, tlib, glib = new_design(NAME, SITES)
    pg = glib["placement"]
    g = tech.mos_geometry(NF, max(w_n, w_p), SITES, "right")
    cols = [(a + b) / 2 for a, b in g["cols"]]
    gates = [(a + b) / 2 for a, b in g["gates"]]
    mid = (lv["A"] + lv["Y"]) / 2
    common = {"nf": NF, "sites": SITES, "flush": "right", "rail_cols": RAIL_COLS,
              "contact_cols": CONTACT_COLS, "gate_to": mid}
    n = tlib["nmos"].generate(name="MN", params=dict(common, w=w_n))
    p = tlib["pmos"].generate(name="MP", params=dict(common, w=w_p))
    dsn.place(inst=n, grid=pg, mn=[0, 0])
    dsn.place(inst=p, grid=pg, mn=[0, 0])

    def wire(name, layer, x0, y0, x1, y1):
        dsn.append(_named(tech.rect(layer, x0, y0, x1, y1), name))

    def mcon(name, x, y):
        """An mcon at (x, y) with its met1 enclosure (one_side along y)."""
        dsn.append(_named(tech.rect("mcon", x - h, y - h, x + h, y + h), f"{name}_cut"))
        wire(f"{name}_m1", "met1", x - h - m_enc, y - h - m_enc1, x + h + m_enc, y + h + m_enc1)

    # Poly contacts: a pad on the gate column at the net's height; the li1 pad is drawn by
    # the routes below (lines through the contacts enclose them along x).
    def polycon(name, k, y, **pad):
        half = lic / 2 + R["licon_poly_enclosure"]
        pc = tlib["polycon"].generate(name=name, params=dict(
            x0=gates[k] - half, x1=gates[k] + half, cx=gates[k], cy=y, npc=False, **pad))
        dsn.place(inst=pc, grid=pg, mn=[0, 0])
        return pc

    for k in G_A:
        polycon(f"PC_A{k}", k, lv["A"], pad_y0=lv["A"] - lw / 2, pad_y1=lv["A"] + lw / 2,
                pad_x0=gates[k] - h - li_enc, pad_x1=gates[k] + h + li_enc)
    for k in G_B:
        polycon(f"PC_B{k}", k, lv["B"], pad_y0=lv["B"] - lw / 2, pad_y1=lv["B"] + lw / 2,
                pad_x0=gates[k] - h - li_enc, pad_x1=gates[k] + h + li_enc)
    for k in G_Y:
        polycon(f"PC_Y{k}", k, lv["Y"], pad_y0=lv["Y"] - lw / 2, pad_y1=lv["Y"] + lw / 2,
                pad_x0=gates[k] - h - li_enc, pad_x1=gates[k] + h + li_enc)
    # The inverter's gate contact (zn): its li1 pad upright, clear of Y's track on the left.
    zk = G_ZN[0]
    polycon("PC_ZN", zk, lv["A"])
    # One npc over every poly contact.
    nenc = R["licon_npc_enclosure"]
    wire("npc", "npc", gates[0] - h - nenc, lv["A"] - h - nenc, gates[-1] + h + nenc,
         lv["Y"] + h + nenc)

    # Output Y: the li1 track of the left site, joined to both d0 drain columns, and the
    # feedback line to the Y gate contact.
    yx0, yx1 = pins["offset_x"] - lw / 2, pins["offset_x"] + lw / 2
    n_y, p_y = n.pins[f"c{COL_Y}"], p.pins[f"c{COL_Y}"]
    y_lo, y_hi = n_y.xy[0][1], p_y.xy[1][1]
    if gates[zk] - h < yx1 + R["li_space"]:
        raise ValueError("the zn gate contact's pad is closer to Y's track than li1 spacing")
    wire("Y_track", "li1", yx0, y_lo, yx1, y_hi)
    wire("Y_join_n", "li1", yx0, n_y.xy[0][1], n_y.xy[1][0], n_y.xy[1][1])
    wire("Y_join_p", "li1", yx0, p_y.xy[0][1], p_y.xy[1][0], p_y.xy[1][1])
    wire("Y_feedback", "li1", yx0, lv["Y"] - lw / 2, gates[G_Y[0]] + h + li_enc, lv["Y"] + lw / 2)

    # A: one line through both A contacts, reaching the pin-grid points to its right.
    grid_x = [pins["offset_x"] + k * pins["pitch_x"] for k in range(SITES)]
    a_x1 = max(gates[G_A[-1]] + h + li_enc,
               min(x for x in grid_x if x > gates[G_A[-1]]) + lw / 2)
    wire("A_line", "li1", gates[G_A[0]] - h - li_enc, lv["A"] - lw / 2, a_x1, lv["A"] + lw / 2)
    # B: one line through both B contacts, and pads down to the pin-grid row below it (left)
    # and up to the row above it (right, past the feedback line's end).
    b_x0 = gates[G_B[0]] - h - li_enc
    wire("B_line", "li1", b_x0, lv["B"] - lw / 2, gates[G_B[-1]] + h + li_enc, lv["B"] + lw / 2)
    row_below = max(y for y in _grid_y() if y < lv["B"] - lw / 2)
    row_above = min(y for y in _grid_y() if y > lv["B"] + lw / 2)
    bx_left = min(x for x in grid_x if x > gates[G_B[0]] - pins["pitch_x"] / 2)
    bx_right = min(x for x in grid_x if x - lw / 2 >= gates[G_Y[0]] + h + li_enc + R["li_space"])
    wire("B_pad_low", "li1", bx_left - lw / 2, row_below - lw / 2, bx_left + lw / 2, lv["B"])
    wire("B_pad_high", "li1", bx_right - lw / 2, lv["B"], bx_right + lw / 2, row_above + lw / 2)

    # zn on met1: both d3 drain columns and the inverter's gate contact.
    zx = cols[COL_ZN]
    n_zy = _mid_licon_y(n, COL_ZN)
    p_zy = _mid_licon_y(p, COL_ZN)
    mcon("zn_n", zx, n_zy)
    mcon("zn_p", zx, p_zy)
    mcon("zn_g", gates[zk], lv["A"])
    wire("zn_vertical", "met1", zx - h - m_enc, n_zy - h - m_enc1, zx + h + m_enc, p_zy + h + m_enc1)
    wire("zn_branch", "met1", gates[zk] - h - m_enc1, lv["A"] - h - m_enc, zx + h + m_enc,
         lv["A"] + h + m_enc)
    # x in each row on met1: columns d4 and d6 (the series node of the feedback branch).
    for row, inst in (("n", n), ("p", p)):
        y = _mid_licon_y(inst, COL_X[0])
        for c in COL_X:
            mcon(f"x{row}{c}", cols[c], y)
        wire(f"x{row}_strip", "met1", cols[COL_X[0]] - h - m_enc1, y - h - m_enc,
             cols[COL_X[-1]] + h + m_enc1, y + h + m_enc)

    # Pins: A on its line, B on its pads' line, Y on its track; supplies on the rails.
    dsn.append(_pin_on("A", dsn.elements["A_line"]))
    dsn.append(_pin_on("B", dsn.elements["B_line"]))
    dsn.append(_pin_on("Y", dsn.elements["Y_track"]))
    for net in ("VPWR", "VGND"):
        dsn.append(_pin_on(net, dsn.elements["frame"].pins[net]))
    return dsn


def _grid_y():
    pins = tech.F["pins"]
    return [pins["offset_y"] + k * pins["pitch_y"] for k in range(tech.F["tracks"])]


def _mid_licon_y(inst, col):
    """Centre y of the middle licon of a contacted column of a placed row."""
    ys = sorted((e.xy[0][1] + e.xy[1][1]) / 2 for k, e in inst.native_elements.items()
                if k.startswith(f"licon_{col}_"))
    return ys[len(ys) // 2]


def _named(rect, name):
    rect.name = name
    return rect


def _pin_on(name, shape):
    return lphy.Pin(xy=shape.xy, layer=shape.layer, netname=name, name=name)
