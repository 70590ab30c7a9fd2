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

A cell whose kit counterpart stands in only with some of its pins tied (the manifest's
kit_pins: C2_1's stand-in is the kit's maj3_1 with its output X fed back to its input C) is
compared with the kit cell so composed: a subcircuit of the extracted kit cell with those
pins joined and named as the uvkeep cell's, described by the kit's Liberty function with
each kit pin renamed (maj3_1's X = (A&B)|(A&C)|(B&C) becomes Y = (A&B)|(A&Y)|(B&Y)), and
characterised as a cell that holds state when that function names its own output.

Cost: the nominal point only (not whole tables): one ngspice session per arc and input
edge, one for leakage; then one session per arc and edge for each cell at equal effort (no
leakage session there).
"""

import re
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


def _renamed(expr, names):
    """A Liberty function with each pin name renamed by `names` (others unchanged)."""
    return re.sub(r"[A-Za-z_]\w*", lambda m: names.get(m.group(0), m.group(0)), expr)


def composed(raw, c):
    """The kit cell description `raw` composed as manifest cell `c` says (c.kit_pins: kit
    pin -> uvkeep pin; kit pins on one uvkeep pin are tied): signal pins renamed and
    joined, supplies as the kit's; the output's function renamed, read as a next-state rule
    (timing "state") when it names the output itself. `raw` itself when c has no kit_pins."""
    m = c.kit_pins
    if not m:
        return raw
    where = f"kit cell {raw.name} composed as {c.name}"
    signal = [p for p in raw.pins if raw.directions[p] != "inout"]
    unmapped = [p for p in signal if p not in m]
    if unmapped or set(m) - set(signal):
        raise CannotRun(f"{where}: kit_pins {m} do not name its signal pins {' '.join(signal)}")
    pins = list(dict.fromkeys(m[p] for p in signal))
    directions = {q: ("output" if any(raw.directions[p] == "output" for p in signal if m[p] == q)
                      else "input") for q in pins}
    function = {m[o]: _renamed(f, m) for o, f in raw.function.items()}
    from uvkeep.cells import logic
    state = any(o in logic.names(f) for o, f in function.items())
    tied = [f"{p} on {m[p]}" for p in signal if m[p] != p]
    name = raw.name + "__" + "_".join(f"{p}{m[p]}" for p in signal if m[p] != p)
    supplies = [p for p in raw.pins if raw.directions[p] == "inout"]
    return Cell(name, "", tuple(pins + supplies), {**directions, **{p: "inout" for p in supplies}},
                function, drive=c.drive, kind=raw.kind, timing="state" if state else "combinational",
                title=f"the kit's {raw.name}, {', '.join(tied)}")


def wrapper_netlist(raw, comp, kit_pins, extracted, out):
    """The netlist of the composed cell `comp`: the extracted kit cell `raw` (file
    `extracted`) and a subcircuit around it with each kit pin on its uvkeep pin (kit_pins;
    supplies on themselves). The extracted file itself when nothing is composed."""
    if comp is raw:
        return Path(extracted)
    conn = [kit_pins.get(p, p) if raw.directions[p] != "inout" else p for p in raw.pins]
    text = (Path(extracted).read_text().rstrip() + "\n\n"
            f"* {comp.title}\n.subckt {comp.name} {' '.join(comp.pins)}\n"
            f"Xkit {' '.join(conn)} {raw.name}\n.ends {comp.name}\n")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return Path(out)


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
    raw = {(n, k): kit_cell_description(manifest_cell(n), k) for n, k in todo}
    kit = {t: composed(raw[t], manifest_cell(t[0])) for t in todo}
    # Extractions: the kit cell of every (cell, corner); the uvkeep cell of every logic one.
    tasks = [("kit", n, k) for n, k in todo] + \
            [("uvkeep", n, k) for n, k in todo if kit[(n, k)].function]

    def extract_one(t):
        who, n, k = t
        d = workdir / "extract" / k
        if who == "kit":
            r = raw[(n, k)]
            ext = _extract(gds, r.name, r.pins, k, d)
            return wrapper_netlist(r, kit[(n, k)], manifest_cell(n).kit_pins, ext,
                                   d / f"{kit[(n, k)].name}.spice")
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
        out.setdefault(n, {})[k] = {"kit_cell": raw[t].name, "kit_pins": kit[t].pins,
                                    "kit_title": kit[t].title,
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
