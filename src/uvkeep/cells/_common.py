"""What every cell generator shares: the technology, a new design, its frame."""

import laygo2.object.database as ldb

from uvkeep.tech import uvkeep_tech as tech


def new_design(name, sites, implant_cut=()):
    """A laygo2 design with the cell frame (rails, wells, implants, boundary) placed."""
    tlib, glib = tech.load()
    dsn = ldb.Design(name=name, libname="uvkeep")
    frame = tlib["frame"].generate(name="frame", params={"sites": sites,
                                                         "implant_cut": implant_cut})
    dsn.place(inst=frame, grid=glib["placement"], mn=[0, 0])
    return dsn, tlib, glib
