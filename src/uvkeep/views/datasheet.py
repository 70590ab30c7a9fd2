"""One-page datasheet of a cell (uvkeep library specification, sections 1.2, 1.5 and 7.3):
function, pins with their limits, size, layout picture, sign-off status, devices, and delay,
transition, energy, capacitance and leakage at the nominal point of the values table, beside
the kit's nearest cell (the manifest's kit_equivalent) in two ways, each labelled by its
source:
- "kit cell, uvkeep bench: extracted and characterised here": the kit cell's layout
  extracted and characterised by the project's own extraction and characteriser at the
  same corner and point, in the run that writes the sheet (uvkeep.char.samebench);
- "kit's Liberty file": the kit's own figure, read from its sky130_fd_sc_hd Liberty file
  of the same corner at the same point.
A second table sets both cells at equal electrical effort (each loaded with four times its
own input capacitance, measured on the same bench).

Every section names the run that made its figures (section 7.3) on a line of its own that
starts with RUN_PREFIX: the build that writes the sheet, which runs the characterisation,
the same-bench runs and the DRC and LVS gates itself. uvkeep's figures are read from the
Liberty files that run wrote. A missing or garbled kit file, or a gate or bench that cannot
run, stops the sheet (CannotRun): no figure is ever left empty.
"""

import datetime
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from uvkeep import kitlib
from uvkeep.cells import cell as manifest_cell
from uvkeep.signoff import CannotRun
from uvkeep.template import PACKAGE_DIR, REPO_DIR, layer, values
from uvkeep.views import liberty

KIT_SOURCE = "kit cell, uvkeep bench: extracted and characterised here"
KIT_LIBERTY = "kit's Liberty file"
RUN_PREFIX = "Run: "
# The picture's layers, drawn in this order, with their colours.
SVG_LAYERS = (("nwell", "#c8c8c8"), ("diff", "#2e9d5b"), ("tap", "#8dcf9f"), ("poly", "#d0314f"),
              ("licon1", "#f3c300"), ("li1", "#3b7dd8"), ("mcon", "#7a4a9e"), ("met1", "#f99379"))
PIN_LABEL_LAYERS = ("li1_label", "met1_label")
SVG_SCALE = 100           # px per um
SCALE_BAR_UM = 1.0
LATCHUP_RULES = ("LU.2", "LU.3")
TIME_KINDS = (("cell_rise", "delay rise, ps"), ("cell_fall", "delay fall, ps"),
              ("rise_transition", "transition rise, ps"), ("fall_transition", "transition fall, ps"),
              ("rise_power", "internal energy rise, fJ"), ("fall_power", "internal energy fall, fJ"))


def run_text(commit_views, date=None):
    """The run a sheet's figures come from: the build command and the date (UTC)."""
    date = date or datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    cmd = ("`uvkeep build --commit-views` (the command `make views` runs)" if commit_views
           else "`uvkeep build` (the command `make library` runs)")
    return f"{cmd} on {date}"


RUN_LINE = re.compile(r"^Run: `uvkeep build( --commit-views)?` \(the command `make (views|library)` runs\) "
                      r"on (\d{4}-\d{2}-\d{2})\.$")


def run_line_problems(line):
    """What is wrong with the form of a sheet's run line ([] when nothing)."""
    m = RUN_LINE.match(line)
    if not m:
        return [f"not a run line of the form {RUN_LINE.pattern!r}: {line!r}"]
    out = []
    if bool(m.group(1)) != (m.group(2) == "views"):
        out.append(f"the command and the make target disagree: {line!r}")
    try:
        datetime.date.fromisoformat(m.group(3))
    except ValueError:
        out.append(f"not a date: {m.group(3)!r}")
    return out


# ---------------------------------------------------------------- figures

def figures(lib, name, drive):
    """Figures of one cell of a parsed Liberty library at the nominal point: area, leakage,
    input capacitance, output limits and, per arc, the four timing and two energy tables."""
    nom = values()["liberty"]["nominal_point"]
    x1, x2 = nom["input_transition_ns"], nom["output_load_pf_per_drive"] * drive
    cg = lib.get_group("cell", name)
    out = {"area_um2": float(cg["area"]), "leakage_nw": float(cg["cell_leakage_power"]),
           "pins": {}, "limits": {}, "arcs": {}}
    for pg in cg.get_groups("pin"):
        pin = str(pg.args[0]).strip('"')
        if pg["capacitance"] is not None:
            out["pins"][pin] = float(pg["capacitance"])
        if pg["max_capacitance"] is not None:
            out["limits"][pin] = (float(pg["max_capacitance"]), float(pg["max_transition"]))
        for g in pg.get_groups("timing"):
            rel = str(g["related_pin"]).strip('"')
            out["arcs"][(rel, pin)] = {
                k: liberty.interpolate(*liberty.table(lib, name, pin, rel, k), x1, x2)
                for k in liberty.TABLE_TYPES_TIME + liberty.TABLE_TYPES_POWER}
    return out


def kit_liberty_figures(corner, kit_name, drive, kit_pins=None):
    """The kit's own figures from its Liberty file at the same point; None when the file
    has no such cell (the kit's tap and fill cells). With kit_pins (kit pin -> uvkeep pin,
    the manifest's composition of a stand-in), pins and arcs carry the uvkeep cell's names,
    and those of a kit input tied to an output (fed back, no longer an input) are left out."""
    g = kitlib.liberty_cell(corner, kit_name)
    if g is None:
        return None
    f = figures(g, kit_name, drive)
    if not kit_pins:
        return f
    outs = {kit_pins[p] for p in f["limits"] if p in kit_pins}
    f["pins"] = {kit_pins[p]: v for p, v in f["pins"].items()
                 if p in kit_pins and kit_pins[p] not in outs}
    f["limits"] = {kit_pins[p]: v for p, v in f["limits"].items() if p in kit_pins}
    f["arcs"] = {(kit_pins[a], kit_pins[b]): v for (a, b), v in f["arcs"].items()
                 if a in kit_pins and b in kit_pins and kit_pins[a] not in outs}
    return f


def cell_size_um(gds_cell):
    """(width, height) of a cell from its prBoundary."""
    ln, dt = layer("prbnd")
    polys = [p for p in gds_cell.get_polygons() if (p.layer, p.datatype) == (ln, dt)]
    if not polys:
        raise CannotRun(f"{gds_cell.name} has no prBoundary ({ln}/{dt})")
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return round(max(xs) - min(xs), 6), round(max(ys) - min(ys), 6)


def own_devices(name):
    """(ports, devices) of a uvkeep cell from its CDL, written as source."""
    p = PACKAGE_DIR / "cdl" / f"{name}.cdl"
    return kitlib.subckt(p.read_text(), name, f"CDL {p}")


# ---------------------------------------------------------------- sign-off in the sheet's run

@dataclass
class Gate:
    what: str          # the gate and its input, in words
    verdict: str       # its summary's first line


def _rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(REPO_DIR))
    except ValueError:
        return str(p)


def signoff(name, ctx_gds, cell_gds, workdir):
    """The DRC decks on CELL_between_taps and LVS on the cell, run now; a gate that cannot
    run raises CannotRun (a failed verdict is written as it is)."""
    from uvkeep.signoff import drc_klayout, drc_magic, drc_template, lvs
    top = f"{name}_between_taps"
    gates = []
    for mod in (drc_magic, drc_klayout, drc_template):
        r = mod.run(ctx_gds, top, workdir)
        gates.append((f"DRC {mod.DECK} ({mod.__name__}) on {top} ({_rel(ctx_gds)})", r))
    cdl = PACKAGE_DIR / "cdl" / f"{name}.cdl"
    r = lvs.run(cell_gds, cdl, name, workdir=workdir)
    gates.append((f"LVS, Magic extraction and netgen ({lvs.__name__}), {_rel(cell_gds)} against "
                  f"{_rel(cdl)}", r))
    out = []
    for what, r in gates:
        if r.cannot_run:
            raise CannotRun(f"{name}: {what}: {r.cannot_run}")
        verdict = r.verdict_word
        if getattr(r, "count", None) is not None:
            verdict += f", {r.count} error(s)"
        detail = [f"{rule}" for rule, _ in getattr(r, "violations", [])[:3]] + list(getattr(r, "details", [])[:3])
        out.append(Gate(what, verdict + (f" ({'; '.join(detail)})" if detail and not r.ok else "")))
    return out


# ---------------------------------------------------------------- the picture

def svg(gds_cell):
    """The layout picture: the drawn layers of the cell, flattened, with its pin names (the
    labels on li1 and met1), a layer legend and a scale bar."""
    s = SVG_SCALE
    polys = {n: [] for n, _ in SVG_LAYERS}
    by_num = {layer(n): n for n, _ in SVG_LAYERS}
    for p in gds_cell.get_polygons():
        n = by_num.get((p.layer, p.datatype))
        if n:
            polys[n].append([(float(x), float(y)) for x, y in p.points])
    pts = [pt for ps in polys.values() for poly in ps for pt in poly]
    if not pts:
        raise CannotRun(f"{gds_cell.name}: no drawn layer to picture")
    x0, x1 = min(x for x, _ in pts), max(x for x, _ in pts)
    y0, y1 = min(y for _, y in pts), max(y for _, y in pts)
    margin, legend_w, line = 20, 230, 22
    width_px = (x1 - x0) * s
    height_px = (y1 - y0) * s

    def X(x):
        return round(margin + (x - x0) * s, 2)

    def Y(y):
        return round(margin + (y1 - y) * s, 2)

    total_w = round(margin * 3 + width_px + legend_w, 2)
    bar_y = round(margin + height_px + 30, 2)
    total_h = round(max(bar_y + 30, margin + line * (len(SVG_LAYERS) + 2)), 2)
    colour = dict(SVG_LAYERS)

    def shape(n):
        return f'class="{n}" fill="{colour[n]}" fill-opacity="0.55" stroke="{colour[n]}" stroke-width="1"'

    font = 'font-family="sans-serif" fill="#000000"'
    out = ['<?xml version="1.0" encoding="UTF-8"?>',
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_w}" height="{total_h}" '
           f'viewBox="0 0 {total_w} {total_h}">',
           f'<title>{gds_cell.name}: layout, pin names, layer legend, scale bar</title>',
           f'<rect x="0" y="0" width="{total_w}" height="{total_h}" fill="#ffffff"/>',
           '<g id="layout">']
    for n, _ in SVG_LAYERS:
        for poly in sorted(polys[n]):
            out.append(f'<polygon {shape(n)} points="'
                       + " ".join(f"{X(x)},{Y(y)}" for x, y in poly) + '"/>')
    out.append("</g>")
    out.append('<g id="pins">')
    seen = set()
    for ln in PIN_LABEL_LAYERS:
        num = layer(ln)
        for lb in sorted(gds_cell.get_labels(), key=lambda l: (l.text, tuple(l.origin))):
            if (lb.layer, lb.texttype) != num or (lb.text, tuple(lb.origin)) in seen:
                continue
            seen.add((lb.text, tuple(lb.origin)))
            x, y = lb.origin
            out.append(f'<circle cx="{X(x)}" cy="{Y(y)}" r="3" fill="#000000"/>')
            out.append(f'<text class="pin" {font} font-size="16" font-weight="bold" '
                       f'x="{round(X(x) + 5, 2)}" y="{round(Y(y) - 5, 2)}">{lb.text}</text>')
    out.append("</g>")
    lx = round(margin * 2 + width_px, 2)
    out += ['<g id="legend">',
            f'<text class="legend" {font} font-size="14" x="{lx}" y="{margin + 14}">layers (GDS layer/datatype)</text>']
    for k, (n, _) in enumerate(SVG_LAYERS):
        y = margin + line * (k + 1)
        ln, dt = layer(n)
        out.append(f'<rect {shape(n)} x="{lx}" y="{y}" width="16" height="16"/>')
        out.append(f'<text class="legend" {font} font-size="14" x="{round(lx + 24, 2)}" y="{y + 13}">{n} {ln}/{dt}</text>')
    out.append("</g>")
    bar = round(SCALE_BAR_UM * s, 2)
    out += ['<g id="scale-bar">',
            f'<line class="scale-bar" x1="{margin}" y1="{bar_y}" x2="{round(margin + bar, 2)}" y2="{bar_y}" '
            f'stroke="#000000" stroke-width="3"/>',
            f'<line x1="{margin}" y1="{round(bar_y - 6, 2)}" x2="{margin}" y2="{round(bar_y + 6, 2)}" '
            f'stroke="#000000" stroke-width="2"/>',
            f'<line x1="{round(margin + bar, 2)}" y1="{round(bar_y - 6, 2)}" x2="{round(margin + bar, 2)}" '
            f'y2="{round(bar_y + 6, 2)}" stroke="#000000" stroke-width="2"/>',
            f'<text class="scale" {font} font-size="14" x="{round(margin + bar + 8, 2)}" '
            f'y="{round(bar_y + 5, 2)}">{SCALE_BAR_UM:g} um</text>',
            "</g>", "</svg>"]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the page

@dataclass
class Sheet:
    """What the sheet's run measured for one cell, besides uvkeep's Liberty files."""
    run: str                       # run_text(): the build command and date
    size_um: tuple                 # (width, height) of the cell's boundary
    gates: list                    # [Gate]
    bench: dict = field(default_factory=dict)   # {corner: samebench result}; {} with no kit cell


def _ps(ns):
    return f"{ns * 1e3:.1f}"


def _fj(pj):
    return f"{pj * 1e3:.2f}"


def _pf(x):
    return f"{x:.5f}"


def _nw(x):
    return f"{x:.4g}"


FORMAT = {"cell_rise": _ps, "cell_fall": _ps, "rise_transition": _ps, "fall_transition": _ps,
          "rise_power": _fj, "fall_power": _fj}


def _table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(r) + " |" for r in rows]


def _corner_words(k):
    cn = values()["corners"][k]
    return f"{k} ({cn['process']}, {cn['voltage_v']:g} V, {cn['temperature_c']:g} C; RC corner {cn['rc']})"


def latchup_lines(c):
    """What the kit's latch-up rules ask of a cell, with the distance read from Magic's rule
    text for the kit."""
    rules = [kitlib.drc_rule_distance(r) for r in LATCHUP_RULES]
    dist = rules[0][0]
    if any(r[0] != dist for r in rules):
        raise CannotRun(f"the latch-up rules {', '.join(LATCHUP_RULES)} state different distances")
    quoted = "; ".join(f'"{r[1]}"' for r in rules)
    src = f"Magic's rule text in the kit's {rules[0][2].name}: {quoted}"
    if c.kind == "logic":
        return [f"Taps: {c.name} holds no well or substrate tap; the library puts them in TAP_1. "
                f"The kit's latch-up rules ask every diffusion to lie less than {dist:.1f} um from a "
                f"tap ({src}), so a row needs a TAP_1 less than {dist:.1f} um from every diffusion "
                f"of {c.name}. The DRC above places it between two TAP_1 for that reason."]
    if c.kind == "tap":
        return [f"Taps: {c.name} is the tap cell: its N+ tap ties the nwell to VPWR and its P+ "
                f"tap the substrate to VGND. The kit's latch-up rules ask every diffusion of "
                f"the logic cells to lie less than {dist:.1f} um from such a tap ({src})."]
    return [f"Taps: {c.name} holds no diffusion, so the kit's latch-up rules ({src}) ask "
            f"nothing of it; it needs no tap."]


def text(name, lib_paths, sheet):
    """The datasheet of cell `name` as Markdown. lib_paths: {corner: uvkeep Liberty path of
    the sheet's run}; sheet: what the run measured (Sheet)."""
    c = manifest_cell(name)
    kname = compared_kit_cell(c)
    nom = values()["liberty"]["nominal_point"]
    ours = {k: figures(liberty.read(p), name, c.drive) for k, p in lib_paths.items()}
    kitlib_f = {k: kit_liberty_figures(k, kname, c.drive, c.kit_pins) for k in lib_paths} \
        if kname else {}
    if kname and set(sheet.bench) != set(lib_paths):
        raise CannotRun(f"{name}: same-bench figures of {kname} at {sorted(sheet.bench)}, "
                        f"not at every corner {sorted(lib_paths)}")
    run = RUN_PREFIX + sheet.run + "."
    corners = list(lib_paths)
    first = ours[corners[0]]
    w, h = sheet.size_um
    lines = [f"# {name}: {c.title}", "", run, "",
             "uvkeep library, 12-track SKY130 template. Each section names the run its figures "
             "come from on its Run line: the build that wrote this page, which characterised the "
             "cell, ran the kit's nearest cell on the same bench and ran the DRC and LVS gates. "
             "uvkeep's timing, energy, capacitance and leakage figures are read from the Liberty "
             "files that run wrote (ngspice on the Magic RC extraction of the cell, "
             "library/lib when the views are committed)." +
             (stand_in_words(c, kname) if kname and c.kit_pins else
              f" The kit's nearest cell, {kname}, stands beside it in two ways, each labelled by "
              f"its source: \"{KIT_SOURCE}\" (the kit cell's layout, from the kit's GDS under "
              f"PDK_ROOT, extracted with R and C by uvkeep's own extraction and characterised by "
              f"uvkeep's own characteriser at the same corner and point) and \"{KIT_LIBERTY}\" "
              f"(read from the kit's {kitlib.LIBRARY} Liberty file of the same corner at the same "
              f"point)." if kname else
              f" The kit has no C-element; its stand-in {c.kit_equivalent} (its output fed back "
              f"to one input) is not set beside it on this page yet (listed unmet: "
              f"view:datasheet:{name})." if c.kit_equivalent else
              " The kit has no counterpart of this cell."), "",
             f"Function: {', '.join(f'{o} = {f}' for o, f in c.function.items()) or c.title}"
             + (f" (the next-state rule: {', '.join(c.function)} on the right is the value the "
                f"cell holds)" if c.holds_state else ""), ""]

    # Size and pins
    lines += ["## Size and pins", "", run, "",
              f"Size: {w:g} x {h:g} um (width x height, the cell's boundary), area "
              f"{first['area_um2']:.4f} um2 (its Liberty file)."]
    stand_in = c.kit_equivalent           # its size and devices, also where no figure is set beside
    if stand_in:
        kw, kh = kitlib.size_um(stand_in)
        lines[-1] += f" The kit's {stand_in}: {kw:g} x {kh:g} um, {kw * kh:.4f} um2 (the kit's LEF)."
    head = ["pin", "direction"]
    for k in corners:
        head += [f"capacitance pF, {k}", f"max_capacitance pF, {k}", f"max_transition ns, {k}"]
    rows = []
    for p in c.pins:
        r = [p, c.directions[p]]
        for k in corners:
            f = ours[k]
            lim = f["limits"].get(p)
            r += [_pf(f["pins"][p]) if p in f["pins"] else "-",
                  f"{lim[0]:g}" if lim else "-", f"{lim[1]:g}" if lim else "-"]
        rows.append(r)
    lines += ["", "Pins, from uvkeep's Liberty files (max_capacitance and max_transition of the "
              "output pins are the limits STA holds them to):", ""] + _table(head, rows)
    lines += ["", f"![{name} layout]({name}.svg)", "",
              "The picture: the cell's drawn layers from source, its pin names, a layer legend "
              f"and a {SCALE_BAR_UM:g} um scale bar.", ""]

    # Sign-off
    lines += ["## Sign-off", "", run, "", "Gates run on the cell by that run:", ""]
    lines += [f"- {g.what}: {g.verdict}" for g in sheet.gates]
    lines += ["", f"To repeat them: `uvkeep drc build/gds/{name}.gds --top {name} --between-taps "
              f"TAP_1` and `uvkeep lvs build/gds/{name}.gds src/uvkeep/cdl/{name}.cdl --cell {name}`.",
              ""] + latchup_lines(c) + [""]

    # Devices
    _, own = own_devices(name)
    lines += ["## Devices", "", run, "",
              f"W and L of each device: uvkeep's from its CDL (src/uvkeep/cdl/{name}.cdl, written "
              f"as source)" + (f", the kit's from its SPICE netlist ({kitlib.LIBRARY}.spice)." if stand_in
                               else "."), ""]
    devs = [(name, d) for d in own]
    if stand_in:
        devs += [(stand_in, d) for d in kitlib.spice_subckt(stand_in)[1]]
    if devs:
        lines += _table(["cell", "device", "model", "W um", "L um", "m"],
                        [[cn, d.name, d.model.replace("sky130_fd_pr__", ""), _plain(d.w_um),
                          _plain(d.l_um), str(d.m)] for cn, d in devs])
    lines += [f"{cn}: no devices." for cn in ([name] if not own else []) +
              ([stand_in] if stand_in and not kitlib.spice_subckt(stand_in)[1] else [])]
    lines += [""]

    # At the nominal point
    load = nom["output_load_pf_per_drive"] * c.drive
    lines += ["## At the nominal point", "", run, "",
              f"Input transition {nom['input_transition_ns']} ns, load {load:g} pF at the output "
              f"({nom['output_load_pf_per_drive']} pF per drive, drive {c.drive}), the same for "
              f"both cells." if c.function else
              f"{name} has no logic: no delay, transition, energy or input capacitance; its "
              f"figures are its size and its leakage.", ""]
    for k in corners:
        cols = [(f"{name}, its Liberty file", ours[k])]
        if kname:
            cols += [(KIT_SOURCE, sheet.bench[k]["kit"]), (KIT_LIBERTY, kitlib_f[k])]
        lines += [f"{_corner_words(k)}:", ""]
        rows = []

        def row(label, get, rows=rows, cols=cols):
            vals = []
            for src, f in cols:
                if f is None:
                    vals.append(f"no {kname} in the kit's Liberty file")
                else:
                    vals.append(get(f))
            rows.append([label] + vals)

        row("leakage, nW", lambda f: _nw(f["leakage_nw"]))
        for p in c.inputs:
            row(f"{p} capacitance, pF", lambda f, p=p: _pf(f["pins"][p]))
        for arc in first["arcs"]:
            for kind, label in TIME_KINDS:
                row(f"{arc[0]}->{arc[1]} {label}", lambda f, arc=arc, kind=kind: FORMAT[kind](f["arcs"][arc][kind]))
        lines += _table(["figure"] + [src for src, _ in cols], rows) + [""]

    # At equal electrical effort
    from uvkeep.char.samebench import EFFORT
    lines += ["## At equal electrical effort", "", run, ""]
    if c.function and kname:
        lines += [f"Each cell loaded with {EFFORT} times its own input capacitance, both measured "
                  f"on uvkeep's bench (the characteriser's input capacitance at the nominal point: "
                  f"{name}'s from its Liberty file, the kit cell's from its run above), input "
                  f"transition {nom['input_transition_ns']} ns; both cells simulated at that load "
                  f"in this run.", ""]
        head, rows = ["figure"], []
        for k in corners:
            head += [f"{k} {name}", f"{k} {kname}, uvkeep bench"]
        for arc in first["arcs"]:
            a = f"{arc[0]}->{arc[1]}"
            for key, label, fmt in ((("cin"), f"{arc[0]} input capacitance, pF", _pf),
                                    (("load"), f"{a} load ({EFFORT} x input capacitance), pF", _pf)) + \
                    tuple((kind, f"{a} {lab}", FORMAT[kind]) for kind, lab in TIME_KINDS):
                r = [label]
                for k in corners:
                    for who in ("uvkeep", "kit"):
                        r.append(fmt(sheet.bench[k]["effort"][who][arc][key]))
                rows.append(r)
        lines += _table(head, rows) + [""]
    else:
        lines += [f"{name} has no logic: no equal-effort figure." if not c.function else
                  f"The kit's stand-in {c.kit_equivalent} is not set beside {name} yet: no "
                  f"equal-effort figure." if c.kit_equivalent else
                  f"The kit has no counterpart of {name}: no equal-effort figure.", ""]

    # Notes
    lines += ["## Notes", "", run, ""]
    if kname:
        lines += _leakage_notes(name, kname, corners, ours, sheet, kitlib_f)
    if c.function:
        lines += ["- Internal energy on the output's falling edge is negative: the Liberty files "
                  "split energy as the kit's own do. The rising-edge figure is the energy drawn "
                  "from VPWR less the C*V^2/2 left stored in the load; the falling-edge figure "
                  "loses that C*V^2/2, which was drawn on the rise and is dumped to VGND now. So a "
                  "rise and a fall sum to the cell's internal energy alone, and STA adds the "
                  "load's C*V^2/2 per transition itself."]
    lines += [""]
    return "\n".join(lines)


def _plain(d):
    return format(d.normalize(), "f")


def _leakage_notes(name, kname, corners, ours, sheet, kitlib_f):
    out = []
    kit_models = {d.model for d in kitlib.spice_subckt(kname)[1]}
    own_models = {d.model for d in own_devices(name)[1]}
    hvt = sorted(m.replace("sky130_fd_pr__", "") for m in kit_models - own_models if m.endswith("_hvt"))
    if hvt:
        out.append(f"- The kit's {kname} is drawn with {', '.join(hvt)} (high threshold); "
                   f"{name} uses the template's {', '.join(sorted(m.replace('sky130_fd_pr__', '') for m in own_models))} "
                   f"(values table, template.devices), whose off current is higher: most of the "
                   f"leakage difference below comes from that.")
    for k in corners:
        bench = sheet.bench[k]["kit"]["leakage_nw"]
        lib = kitlib_f[k]
        if lib is None:
            out.append(f"- Leakage at {k}: the kit's Liberty file has no {kname}; on uvkeep's bench "
                       f"it leaks {_nw(bench)} nW, {name} {_nw(ours[k]['leakage_nw'])} nW.")
        elif bench > 0:
            out.append(f"- Leakage at {k}: the kit's Liberty file gives {kname} {_nw(lib['leakage_nw'])} nW, "
                       f"{lib['leakage_nw'] / bench:.3g} times the {_nw(bench)} nW its own layout "
                       f"leaks on uvkeep's bench (extracted here, today's models). The same-bench figure is the "
                       f"one to compare with {name}'s {_nw(ours[k]['leakage_nw'])} nW "
                       f"({ours[k]['leakage_nw'] / bench:.3g} times the kit cell's).")
        else:
            out.append(f"- Leakage at {k}: {kname} leaks nothing on uvkeep's bench (no device "
                       f"between its supplies); the kit's Liberty file gives {_nw(lib['leakage_nw'])} nW.")
    return out


def stand_in_words(c, kname):
    """How a composed kit stand-in (the manifest's kit_pins) is set beside cell `c`."""
    m = c.kit_pins
    tied = [p for p in m if m[p] != p]
    joins = {}
    for p in tied:
        joins.setdefault(m[p], []).append(p)
    how = "; ".join(f"its pins {' and '.join(ps)} joined as {q}" for q, ps in joins.items())
    return (f" The kit has no cell like {c.name}; its stand-in is {kname} composed as the "
            f"manifest says ({how}), so that it holds state as {c.name} does. It stands beside "
            f"{c.name} in two ways, each labelled by its source: \"{KIT_SOURCE}\" (the kit "
            f"cell's layout, from the kit's GDS under PDK_ROOT, extracted with R and C by "
            f"uvkeep's own extraction, wrapped in a subcircuit that joins those pins, and "
            f"characterised by uvkeep's own characteriser as a cell that holds state, from its "
            f"start states as {c.name} is, at the same corner and point) and \"{KIT_LIBERTY}\" "
            f"(read from the kit's {kitlib.LIBRARY} Liberty file of the same corner at the same "
            f"point: the kit's tables of {kname} alone, nothing fed back, its pins named as "
            f"{c.name}'s; the kit file's own arc conditions, not {c.name}'s start states).")


def compared_kit_cell(c):
    """The kit cell a sheet sets beside manifest cell `c` on the same bench: its
    kit_equivalent; for a cell that holds state, only when the manifest says how the kit
    cell is composed into a stand-in (kit_pins), since no kit cell holds state alone."""
    return c.kit_equivalent if (not c.holds_state or c.kit_pins) else ""


def kit_files_read(name, corners):
    """Read what a sheet of cell `name` takes from the kit's files (its nearest cell's
    Liberty figures, size and devices; the latch-up rules); CannotRun when one is missing
    or garbled."""
    c = manifest_cell(name)
    latchup_lines(c)
    if c.kit_equivalent:
        kitlib.size_um(c.kit_equivalent)
        kitlib.spice_subckt(c.kit_equivalent)
    if compared_kit_cell(c):
        for k in corners:
            kit_liberty_figures(k, c.kit_equivalent, c.drive, c.kit_pins)


def write(name, lib_paths, gds_cell, outdir, sheet):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{name}.svg").write_text(svg(gds_cell))
    md = outdir / f"{name}.md"
    md.write_text(text(name, lib_paths, sheet))
    return md


def write_all(names, lib_paths, outdir, run, ctx_dir, gds_dir, jobs, workdir):
    """The datasheet stage of the build: the kit's nearest cells on the same bench, the
    gates on each cell, then each sheet. lib_paths: the Liberty files of the same run."""
    from uvkeep.build import cell_gds_cell
    from uvkeep.char import samebench
    workdir = Path(workdir)
    # The kit's files every sheet reads, first: a missing or garbled one stops the step
    # before anything is simulated.
    for n in names:
        kit_files_read(n, list(lib_paths))
    bench = samebench.measure(names, list(lib_paths), lib_paths, jobs, workdir / "samebench")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        gates = dict(zip(names, ex.map(
            lambda n: signoff(n, Path(ctx_dir) / f"{n}_between_taps.gds", Path(gds_dir) / f"{n}.gds",
                              workdir / "signoff"), names)))
    out = []
    for n in names:
        g = cell_gds_cell(n)
        sheet = Sheet(run, cell_size_um(g), gates[n], bench.get(n, {}))
        out.append(write(n, lib_paths, g, outdir, sheet))
    return out
