"""The `uvkeep` command line. Each sign-off gate runs on any GDS or netlist a user hands
it and exits 0 on a pass, 1 on a failed verdict and 2 when it cannot run (a missing tool
or file, a file that is not what it should be, a tool's complaint, a crash or a time-out),
printing the cause in one line."""

import argparse
import sys
from pathlib import Path


def _cmd_build(a):
    from uvkeep import build
    times = build.build_library(jobs=a.jobs, commit_views=a.commit_views)
    print("build: wall time " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items()))
    print("\n".join(build.views_written(build.regenerated_views_dir(), a.commit_views)))
    return 0


def _cmd_gds(a):
    from uvkeep import build
    for name in a.cells:
        print(build.write_cell_gds(name, Path(a.out)))
    return 0


def _report(results):
    """Print each result and return the exit code of them all: 2 when any could not run,
    else 1 when any failed, else 0."""
    for r in results:
        print(r.summary())
    codes = [r.exit_code for r in results]
    return 2 if 2 in codes else (1 if 1 in codes else 0)


def _cmd_drc(a):
    from uvkeep.signoff import drc_magic, run_dir, settled_run_folders
    if not a.between_taps:
        results = _drc_decks(a, Path(a.gds), a.top, None)
        from uvkeep.arrays import TAP
        for r in results:
            note = drc_magic.lone_cell_note(r, TAP) if r.deck == drc_magic.DECK else None
            if note:
                r.notes.append(note)
        return _report(results)
    # The context and every deck's run go in one folder, settled by the verdict of all.
    from uvkeep import arrays
    with settled_run_folders() as folders:
        workdir = run_dir("drc_between_taps", a.top)
        ctx = arrays.between_taps_of_gds(Path(a.gds), a.top, a.between_taps, workdir)
        print(f"uvkeep drc: {a.top} placed between two {a.between_taps}; {ctx.tap_source}")
        print(f"uvkeep drc: top cell checked: {ctx.top} (context GDS {ctx.path})")
        folders.exit_code = _report(_drc_decks(a, ctx.path, ctx.top, workdir))
    return folders.exit_code


def _drc_decks(a, gds, top, workdir):
    from uvkeep.signoff import drc_klayout, drc_magic, drc_template
    decks = (("magic", drc_magic), ("klayout", drc_klayout), ("template", drc_template))
    return [mod.run(gds, top, workdir) for deck, mod in decks if a.deck in (deck, "all")]


def _cmd_lvs(a):
    from uvkeep.signoff import lvs
    return _report([lvs.run(Path(a.gds), Path(a.schematic), a.cell,
                            pin_order=a.pins.split() if a.pins else None)])


def _cmd_kitcopy(a):
    from uvkeep.signoff import kitcopy
    return _report([kitcopy.run(Path(a.gds), a.top)])


def _cmd_postlayout(a):
    from uvkeep.signoff import postlayout
    return _report([postlayout.run(a.cell, Path(a.gds) if a.gds else None)])


def _cmd_check_lef(a):
    from uvkeep.views import lef
    return _report([lef.check(Path(a.lef), Path(a.gds) if a.gds else None)])


def _cmd_check_liberty(a):
    from uvkeep.views import liberty
    return _report([liberty.check(Path(a.lib), a.corner)])


def _cmd_sta_read(a):
    from uvkeep.signoff import sta
    return _report([sta.read_liberty(Path(a.lib))])


def _cmd_block(a):
    from uvkeep.block import flow
    plan = None
    if a.liberty:
        plan = flow.corner_plan()
        given = {}
        for item in a.liberty:
            corner, sep, path = item.partition("=")
            if not sep or corner not in {p["corner"] for p in plan}:
                print(f"uvkeep block: cannot run: --liberty {item!r} is not CORNER=FILE with "
                      f"a corner of {', '.join(p['corner'] for p in plan)}")
                return 2
            given[corner] = Path(path)
        plan = [dict(p, lib=given.get(p["corner"], p["lib"])) for p in plan]
    return _report([flow.run(stages=a.stages, muller=a.muller_stages, cell_lef=a.cell_lef, site_lef=a.site_lef,
                             cell_gds=a.cell_gds, plan=plan)])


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
    s.add_argument("--between-taps", metavar="TAP",
                   help="check CELL_between_taps: the tap cell TAP, CELL and TAP in one row, as "
                        "the sign-off gate does (TAP from the same GDS if it holds it, else "
                        "drawn from the uvkeep source)")
    s.set_defaults(fn=_cmd_drc)

    s = sub.add_parser("lvs", help="LVS: Magic extraction and netgen with the kit's set-up; "
                                   "M cards and the kit's short device names in the "
                                   "schematic are mapped, each said in a note")
    s.add_argument("gds", help="GDS holding the cell (a library GDS: only CELL is extracted)")
    s.add_argument("schematic", help="CDL or SPICE netlist with a .subckt CELL")
    s.add_argument("--cell", required=True)
    s.add_argument("--pins", help="the declared pin order, space-separated, e.g. "
                                  "--pins 'A Y VPWR VGND' (default: the manifest's for a "
                                  "uvkeep cell, else the schematic's .subckt line)")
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
    s.add_argument("--stages", type=int, default=16, help="INV_2 stages of the chain")
    s.add_argument("--muller-stages", type=int, default=4,
                   help="C2_1 stages of the Muller pipeline (at least 2)")
    s.add_argument("--cell-lef", help="cell LEF (default: the committed library/lef/uvkeep.lef)")
    s.add_argument("--site-lef", help="SITE fragment (default: library/lef/uvkeep_tech.lef)")
    s.add_argument("--cell-gds", action="append",
                   help="a GDS of the row cells, repeatable (default: built from source)")
    s.add_argument("--liberty", action="append", metavar="CORNER=FILE",
                   help="the Liberty file of a corner, repeatable (default: library/lib)")
    s.set_defaults(fn=_cmd_block)

    s = sub.add_parser("unmet", help="print the list of unmet figures")
    s.set_defaults(fn=_cmd_unmet)

    a = p.parse_args(argv)
    from uvkeep.signoff import CannotRun
    try:
        return a.fn(a)
    except CannotRun as e:
        print(f"uvkeep {a.cmd}: CANNOT RUN: {e}")
        return 2
    except Exception as e:  # a crash: the gate reached no verdict
        print(f"uvkeep {a.cmd}: CANNOT RUN: crashed: {type(e).__name__}: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
