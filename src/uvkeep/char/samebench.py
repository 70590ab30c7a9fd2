"""The kit's nearest cell on uvkeep's own bench (uvkeep library specification, section 1.5).

For each uvkeep cell with a kit counterpart (the manifest's kit_equivalent), the kit cell's
layout, read from the kit's library GDS, is extracted with R and C by the project's own
extraction (uvkeep.signoff.extract, mode rc, the parasitic corner the values table pairs
with the corner, ports in the order of the kit's SPICE subcircuit line) and characterised
by the project's own characteriser (uvkeep.char.arcs) at the same corner and the nominal
point of the values table (liberty.nominal_point), its load per drive times the uvkeep
cell's drive, so that both cells drive one load. The characteriser is handed the kit cell
as a cell description: pins from the kit's SPICE subcircuit line, directions and function
from the kit's Liberty file; its bulk pins VPB and VNB are tied to VPWR and VGND.

Equal electrical effort: each cell loaded with EFFORT times its own input capacitance as
this bench measures it (the characteriser's input capacitance at the nominal point: the
uvkeep cell's from its Liberty file of the same run, the kit cell's from the nominal run
here), at the nominal input transition; for a cell of several inputs, each arc at the
capacitance of its own input.

Cost: the nominal point only (not whole tables): one ngspice session per arc and input
edge, one for leakage; then one session per arc and edge for each cell at equal effort (no
leakage session there).
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvkeep import kitlib
from uvkeep.cells import Cell, cell as manifest_cell
from uvkeep.char import arcs
from uvkeep.char.arcs import Request, characterise_many
from uvkeep.signoff import CannotRun
from uvkeep.template import values

EFFORT = 4          # electrical effort C_load / C_in of the equal-effort figures
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def kit_cell_description(c, corner):
    """The kit's nearest cell of manifest cell `c` as a cell description for the
    characteriser: pins in the order of its SPICE subcircuit line, directions and function
    from the kit's Liberty file at `corner` (supply and bulk pins inout), drive and, for a
    cell without logic, kind of `c`."""
    name = c.kit_equivalent
    ports, _ = kitlib.spice_subckt(name)
    read = kitlib.liberty_pins(corner, name)
    directions, function = {}, {}
    where = f"kit cell {name}"
    if read is None:
        signal = [p for p in ports if p not in arcs.SUPPLY_NODES]
        if signal:
            raise CannotRun(f"{where}: the kit's Liberty file at {corner} has no such cell to give "
                            f"the directions of its pins {', '.join(signal)}")
        directions = {p: "inout" for p in ports}
    else:
        pins, pg = read
        tie = [p for p in pg if p not in arcs.SUPPLY_NODES]
        if tie:
            raise CannotRun(f"{where}: supply pins {', '.join(tie)} the bench cannot tie "
                            f"(it ties {', '.join(arcs.SUPPLY_NODES)})")
        named = set(pins) | set(pg)
        if named != set(ports):
            raise CannotRun(f"{where}: the SPICE subcircuit's ports {' '.join(ports)} are not the "
                            f"Liberty file's pins {' '.join(sorted(named))}")
        for p in ports:
            if p in pins:
                directions[p] = pins[p][0]
                if pins[p][1]:
                    function[p] = pins[p][1]
            else:
                directions[p] = "inout"
    return Cell(name, "", tuple(ports), directions, function, drive=c.drive,
                kind="logic" if function else c.kind, title=f"the kit's {name}")


def _extract(gds, top, pins, corner, workdir):
    from uvkeep.signoff import extract
    return extract.extract(gds, top, Path(workdir), mode="rc", rc=values()["corners"][corner]["rc"],
                           pins=list(pins))


def figures_at(data, point):
    """A characterisation result at one point, in the shape of
    uvkeep.views.datasheet.figures: leakage, input capacitances and, per arc, the six
    figures of Liberty's tables."""
    out = {"leakage_nw": data.get("cell_leakage_nw"), "pins": {}, "arcs": {}}
    for p, d in data["pins"].items():
        if "capacitance" in d:
            out["pins"][p] = d["capacitance"]
    for a in data["arcs"]:
        at = a.get("at", {}).get(point)
        if at is None or set(at) != set(KINDS):
            raise CannotRun(f"{data['cell']} {data['corner']}: no figures at {point}")
        out["arcs"][(a["related_pin"], a["pin"])] = dict(at)
    return out


def measure(names, corners, uv_libs, jobs, workdir):
    """Same-bench figures of the kit's nearest cell of each manifest cell `names` that has
    one, and both cells' equal-effort figures, at each corner.

    uv_libs: {corner: uvkeep Liberty path of the same run} (the uvkeep cells' input
    capacitance). Returns {name: {corner: {"kit_cell", "kit_pins", "kit": figures at the
    nominal point, "effort": {"uvkeep"|"kit": {(input, output): {"cin", "load", figures}}}}}}."""
    from uvkeep.views import liberty
    workdir = Path(workdir)
    from uvkeep.views.datasheet import compared_kit_cell
    todo = [(n, k) for n in names for k in corners if compared_kit_cell(manifest_cell(n))]
    if not todo:
        return {}
    gds = kitlib.path("gds")
    kit = {(n, k): kit_cell_description(manifest_cell(n), k) for n, k in todo}
    # Extractions: the kit cell of every (cell, corner); the uvkeep cell of every logic one.
    tasks = [("kit", n, k) for n, k in todo] + \
            [("uvkeep", n, k) for n, k in todo if kit[(n, k)].function]

    def extract_one(t):
        who, n, k = t
        d = workdir / "extract" / k
        if who == "kit":
            return _extract(gds, kit[(n, k)].name, kit[(n, k)].pins, k, d)
        return liberty.cell_inputs(d, k, [n])[n]["netlist"]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        nets = dict(zip(tasks, ex.map(extract_one, tasks)))
    nom = {(n, k): arcs.nominal_point(manifest_cell(n).drive) for n, k in todo}
    # Pass 1: the kit cell at the nominal point.
    first = characterise_many([Request(kit[t], nets[("kit", *t)], t[1], at=()) for t in todo],
                              jobs, workdir / "nominal")
    out = {}
    for t, data in zip(todo, first):
        n, k = t
        out.setdefault(n, {})[k] = {"kit_cell": kit[t].name, "kit_pins": kit[t].pins,
                                    "kit": figures_at(data, nom[t]),
                                    "effort": {}}
    # Pass 2: both cells at equal effort.
    reqs, keys = [], []
    for n, k in todo:
        kc = kit[(n, k)]
        if not kc.function:
            continue
        c = manifest_cell(n)
        lib = liberty.read(uv_libs[k])
        cg = lib.get_group("cell", n)
        cin = {"uvkeep": {p: float(cg.get_group("pin", p)["capacitance"]) for p in c.inputs},
               "kit": dict(out[n][k]["kit"]["pins"])}
        for who, cell_ref, net in (("uvkeep", n, nets[("uvkeep", n, k)]),
                                   ("kit", kc, nets[("kit", n, k)])):
            loads = {p: round(EFFORT * v, 9) for p, v in cin[who].items()}
            if not loads or any(v <= 0 for v in loads.values()):
                raise CannotRun(f"{who} cell of {n} at {k}: no input capacitance to load it by")
            reqs.append(Request(cell_ref, net, k, at=tuple((nom[(n, k)][0], v) for v in loads.values()),
                                leakage=False))
            keys.append((n, k, who, cin[who], loads))
    for (n, k, who, cin, loads), data in zip(keys, characterise_many(reqs, jobs, workdir / "effort")):
        eff = out[n][k]["effort"].setdefault(who, {})
        for a in data["arcs"]:
            p = a["related_pin"]
            point = (nom[(n, k)][0], loads[p])
            f = figures_at({**data, "arcs": [a]}, point)["arcs"][(p, a["pin"])]
            eff[(p, a["pin"])] = {"cin": cin[p], "load": loads[p], **f}
    return out
