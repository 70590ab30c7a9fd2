"""TAP_1: well tap (uvkeep library specification, sections 2.1 and 3.1). A substrate tie
to VGND near the bottom rail and an nwell tie to VPWR near the top rail; no devices."""

import laygo2.object.physical as lphy

from uvkeep.cells._common import new_design
from uvkeep.tech import uvkeep_tech as tech

NAME = "TAP_1"


def generate():
    F, R = tech.F, tech.R
    e = R["implant_diff_enclosure"]
    # The taps carry the opposite implant to the logic rows at their height.
    cut = tuple((F["tap"][k]["y0"] - e, F["tap"][k]["y1"] + e) for k in ("ptap", "ntap"))
    dsn, tlib, glib = new_design(NAME, 1, implant_cut=cut)
    for kind in ("ptap", "ntap"):
        dsn.place(inst=tlib[kind].generate(name=kind.upper()), grid=glib["placement"], mn=[0, 0])
    for net in ("VPWR", "VGND"):
        s = dsn.elements["frame"].pins[net]
        dsn.append(lphy.Pin(xy=s.xy, layer=s.layer, netname=net, name=net))
    return dsn
