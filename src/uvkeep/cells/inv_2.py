"""INV_2: inverter, drive 2 (uvkeep library specification, section 3.1).

Two fingers each of nfet and pfet share a middle drain column, which is the output Y on
the pin grid; the outer source columns strap to the rails. A poly strap between the rows
joins the gates and carries the one poly contact, the input A.
"""

import laygo2.object.physical as lphy

from uvkeep.cells._common import new_design
from uvkeep.views.gds import drawn_xy
from uvkeep.tech import uvkeep_tech as tech

NAME = "INV_2"
NF = 2
# Finger widths (nm): pfet/nfet chosen for equal rise and fall at the nominal point;
# the ratio is reported by characterisation (values.yaml static_cells).
W_N = 650
W_P = 1500


def generate(w_n=W_N, w_p=W_P):
    F = tech.F
    g = tech.mos_geometry(NF, max(w_n, w_p))
    dsn, tlib, glib = new_design(NAME, g["sites"])
    pg, rli = glib["placement"], glib["route_li1"]
    pins = F["pins"]
    # Input contact on the pin-grid row between the device rows.
    cy = pins["offset_y"] + 4 * pins["pitch_y"]
    strap_half = tech.R["licon"] / 2 + tech.R["licon_poly_enclosure_one_side"]
    n = tlib["nmos"].generate(name="MN", params={"nf": NF, "w": w_n, "gate_to": cy})
    p = tlib["pmos"].generate(name="MP", params={"nf": NF, "w": w_p, "gate_to": cy})
    dsn.place(inst=n, grid=pg, mn=[0, 0])
    dsn.place(inst=p, grid=pg, mn=[0, 0])
    # Poly contact: licon clear of the cell edge by the npc margin; the pad covers two
    # pin-grid points (x = offset_x, two rows), so the router has two ways in.
    edge = F["diff_edge_margin"] + tech.R["licon_npc_enclosure"] + tech.R["licon"] / 2
    g0 = g["gates"][0][0]
    pc = tlib["polycon"].generate(name="PC", params={
        "x0": min(g0, edge - tech.R["licon"] / 2 - tech.R["licon_poly_enclosure"]),
        "x1": g["gates"][-1][1], "cx": edge, "cy": cy,
        "pad_x0": pins["offset_x"] - tech.R["li_width"] / 2,
        "pad_y1": cy + pins["pitch_y"] + tech.R["li_width"] / 2})
    dsn.place(inst=pc, grid=pg, mn=[0, 0])
    # Output: the drain columns joined on the li1 track through x = Y's column.
    mx, my0 = rli.mn.bbox(n.pins["c1"].xy)[0]
    _, my1 = rli.mn.bbox(p.pins["c1"].xy)[1]
    y = dsn.route(grid=rli, mn=[[mx, my0], [mx, my1]], direction="vertical")
    dsn.append(_pin_on("Y", y, xy=drawn_xy(y)))
    # Input pin on the pad; supplies on the rails.
    pad = pc.pins["pad"]
    dsn.append(_pin_on("A", pad))
    for net in ("VPWR", "VGND"):
        dsn.append(_pin_on(net, dsn.elements["frame"].pins[net]))
    return dsn


def _pin_on(name, shape, xy=None):
    return lphy.Pin(xy=shape.xy if xy is None else xy, layer=shape.layer, netname=name,
                    name=name)
