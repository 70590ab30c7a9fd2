"""The `uvkeep` command line. Each sign-off gate runs on any GDS or netlist a user hands
it and exits non-zero on a failed verdict (or when it cannot run)."""

import argparse
import sys
from pathlib import Path


def _cmd_build(a):
    from uvkeep import build
    times = build.build_library(jobs=a.jobs, commit_views=a.commit_views)
    print("build: wall time " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items()))
    return 0


def _cmd_gds(a):
    from uvkeep import build
    for name in a.cells:
        print(build.write_cell_gds(name, Path(a.out)))
    return 0


def _cmd_drc(a):
    from uvkeep.signoff import drc_klayout, drc_magic, drc_template
    ok = True
    for deck, mod in (("magic", drc_magic), ("klayout", drc_klayout), ("template", drc_template)):
        if a.deck in (deck, "all"):
            r = mod.run(Path(a.gds), a.top)
            print(r.summary())
            ok &= r.ok
    return 0 if ok else 1


def _cmd_lvs(a):
    from uvkeep.signoff import lvs
    r = lvs.run(Path(a.gds), Path(a.schematic), a.cell, pin_order=a.pins.split() if a.pins else None)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_kitcopy(a):
    from uvkeep.signoff import kitcopy
    r = kitcopy.run(Path(a.gds), a.top)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_postlayout(a):
    from uvkeep.signoff import postlayout
    r = postlayout.run(a.cell, Path(a.gds) if a.gds else None)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_check_lef(a):
    from uvkeep.views import lef
    r = lef.check(Path(a.lef), Path(a.gds) if a.gds else None)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_check_liberty(a):
    from uvkeep.views import liberty
    r = liberty.check(Path(a.lib), a.corner)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_sta_read(a):
    from uvkeep.signoff import sta
    r = sta.read_liberty(Path(a.lib))
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_block(a):
    from uvkeep.block import flow
    r = flow.run(stages=a.stages)
    print(r.summary())
    return 0 if r.ok else 1


def _cmd_unmet(a):
    from uvkeep import unmet
    print(unmet.render())
    return 0


def main(argv=None):
    p = argparse.ArgumentParser(prog="uvkeep", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("build", help="build every cell and write every view")
    s.add_argument("--jobs", type=int, default=2)
    s.add_argument("--commit-views", action="store_true",
                   help="also rewrite the committed views in library/")
    s.set_defaults(fn=_cmd_build)

    s = sub.add_parser("gds", help="write the GDS of cells")
    s.add_argument("cells", nargs="+")
    s.add_argument("-o", "--out", default=".")
    s.set_defaults(fn=_cmd_gds)

    s = sub.add_parser("drc", help="DRC: Magic full style, the kit's KLayout deck, and the "
                                   "template's rules that neither deck checks")
    s.add_argument("gds")
    s.add_argument("--top", required=True)
    s.add_argument("--deck", choices=["magic", "klayout", "template", "all"], default="all")
    s.set_defaults(fn=_cmd_drc)

    s = sub.add_parser("lvs", help="LVS: Magic extraction and netgen with the kit's set-up")
    s.add_argument("gds")
    s.add_argument("schematic")
    s.add_argument("--cell", required=True)
    s.add_argument("--pins", help="declared pin order (default: the manifest's)")
    s.set_defaults(fn=_cmd_lvs)

    s = sub.add_parser("kitcopy", help="XOR against every kit cell under PDK_ROOT")
    s.add_argument("gds")
    s.add_argument("--top", required=True)
    s.set_defaults(fn=_cmd_kitcopy)

    s = sub.add_parser("postlayout", help="extracted netlist against the Verilog model")
    s.add_argument("cell")
    s.add_argument("--gds")
    s.set_defaults(fn=_cmd_postlayout)

    s = sub.add_parser("check-lef", help="LEF against the layout and the regenerated LEF")
    s.add_argument("lef")
    s.add_argument("--gds")
    s.set_defaults(fn=_cmd_check_lef)

    s = sub.add_parser("check-liberty", help="Liberty against regenerated and re-simulated figures")
    s.add_argument("lib")
    s.add_argument("--corner", required=True)
    s.set_defaults(fn=_cmd_check_liberty)

    s = sub.add_parser("sta-read", help="OpenSTA reads a Liberty file with no Error or Warning")
    s.add_argument("lib")
    s.set_defaults(fn=_cmd_sta_read)

    s = sub.add_parser("block", help="place, route and sign off the demonstration block")
    s.add_argument("--stages", type=int, default=16)
    s.set_defaults(fn=_cmd_block)

    s = sub.add_parser("unmet", help="print the list of unmet figures")
    s.set_defaults(fn=_cmd_unmet)

    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except Exception as e:  # a gate that cannot run fails
        print(f"uvkeep {a.cmd}: cannot run: {type(e).__name__}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
