"""FILL_1: filler of one site (uvkeep library specification, section 3.1): rails, wells
and implants only, so that rows stay continuous."""

import laygo2.object.physical as lphy

from uvkeep.cells._common import new_design

NAME = "FILL_1"


def generate():
    dsn, tlib, glib = new_design(NAME, 1)
    for net in ("VPWR", "VGND"):
        s = dsn.elements["frame"].pins[net]
        dsn.append(lphy.Pin(xy=s.xy, layer=s.layer, netname=net, name=net))
    return dsn
