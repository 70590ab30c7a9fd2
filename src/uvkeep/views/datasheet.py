"""One-page datasheet of a cell (uvkeep library specification, section 1.2): function, pin
list, layout picture, area, delay and energy at the nominal point of the values table, each
beside the kit's nearest equivalent at the same corner and point.

uvkeep's figures come from its Liberty files (characterised on the Magic RC extraction);
the kit's from the sky130_fd_sc_hd Liberty file of the same corner under PDK_ROOT, read at
the same input transition and load. The picture is an SVG of the layout drawn from source.
"""

import re
from pathlib import Path

from uvkeep.cells import cell as manifest_cell
from uvkeep.template import pdk_dir, values
from uvkeep.views import liberty

KIT_LIBRARY = "sky130_fd_sc_hd"
SVG_LAYERS = {(64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
              (66, 44): "licon1", (67, 20): "li1", (67, 44): "mcon", (68, 20): "met1"}


def kit_lib_path(corner):
    p = pdk_dir() / "libs.ref" / KIT_LIBRARY / "lib" / f"{KIT_LIBRARY}__{corner}.lib"
    if not p.is_file():
        raise FileNotFoundError(f"the kit's Liberty file {p} is missing")
    return p


def kit_size_um(name):
    """(width, height) of a kit cell from the kit's LEF."""
    lef = pdk_dir() / "libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef"
    text = lef.read_text()
    m = re.search(r"^MACRO %s\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;" % re.escape(name),
                  text, re.M | re.S)
    if not m:
        raise KeyError(f"no MACRO {name} with a SIZE in {lef}")
    return float(m.group(1)), float(m.group(2))


def kit_devices(name):
    """Device models of a kit cell, from the kit's SPICE netlist: {model: count}."""
    sp = pdk_dir() / "libs.ref" / KIT_LIBRARY / "spice" / f"{KIT_LIBRARY}.spice"
    return _devices(sp.read_text(), name)


def _devices(text, name):
    out, inside = {}, False
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == name
        elif key == ".ends":
            if inside:
                return out
        elif inside and key.startswith("x"):
            model = next(t for t in tok[1:] if t.startswith("sky130_fd_pr__"))
            out[model] = out.get(model, 0) + 1
    raise KeyError(f"no complete .subckt {name}")


def kit_cell(corner, name):
    """The kit's Liberty group of one cell, parsed alone (the kit's file is 13 MB); None
    when the kit's Liberty file has no such cell (its tap and fill cells)."""
    text = kit_lib_path(corner).read_text()
    m = re.search(r'^\s*cell \("?%s"?\) \{' % re.escape(name), text, re.M)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                break
        i += 1
    from liberty.parser import parse_liberty
    return parse_liberty("library (kit) {\n" + text[m.start():i + 1] + "\n}\n")


def figures(lib, name, drive):
    """Figures of one cell of a parsed Liberty library at the nominal point: area, leakage,
    input capacitance and, per arc, the four timing and two energy tables."""
    nom = values()["liberty"]["nominal_point"]
    x1, x2 = nom["input_transition_ns"], nom["output_load_pf_per_drive"] * drive
    cg = lib.get_group("cell", name)
    out = {"area_um2": float(cg["area"]), "leakage_nw": float(cg["cell_leakage_power"]),
           "pins": {}, "arcs": {}}
    for pg in cg.get_groups("pin"):
        pin = str(pg.args[0]).strip('"')
        if pg["capacitance"] is not None:
            out["pins"][pin] = float(pg["capacitance"])
        for g in pg.get_groups("timing"):
            rel = str(g["related_pin"]).strip('"')
            out["arcs"][(rel, pin)] = {
                k: liberty.interpolate(*liberty.table(lib, name, pin, rel, k), x1, x2)
                for k in liberty.TABLE_TYPES_TIME + liberty.TABLE_TYPES_POWER}
    return out


def svg(gds_cell):
    """The layout picture: the drawn layers of the cell, flattened."""
    import gdstk
    c = gdstk.Cell(gds_cell.name)
    for p in gds_cell.get_polygons():
        if (p.layer, p.datatype) in SVG_LAYERS:
            c.add(p.copy())
    import tempfile
    with tempfile.NamedTemporaryFile(suffix=".svg") as f:
        c.write_svg(f.name, scaling=100, background="#ffffff")
        # gdstk names each polygon by its memory address: drop those ids so the picture is
        # the same from run to run.
        return re.sub(r' id="0x[0-9a-f]+"', "", Path(f.name).read_text())


def _ps(ns):
    return f"{ns * 1e3:.1f}"


def _fj(pj):
    return f"{pj * 1e3:.2f}"


def _device_text(devs):
    return ", ".join(f"{m.replace('sky130_fd_pr__', '')} x{n}" for m, n in sorted(devs.items())) \
        or "none"


def text(name, lib_paths, picture="{name}.svg"):
    """The datasheet of cell `name` as Markdown; lib_paths: {corner: uvkeep Liberty path}."""
    from uvkeep.template import PACKAGE_DIR
    c = manifest_cell(name)
    nom = values()["liberty"]["nominal_point"]
    ours = {k: figures(liberty.read(p), name, c.drive) for k, p in lib_paths.items()}
    kit = {}
    for k in lib_paths:
        g = kit_cell(k, c.kit_equivalent)
        kit[k] = figures(g, c.kit_equivalent, c.drive) if g is not None else None
    first = next(iter(ours.values()))
    kw, kh = kit_size_um(c.kit_equivalent)
    own_devs = _devices((PACKAGE_DIR / "cdl" / f"{name}.cdl").read_text(), name)
    lines = [f"# {name}: {c.title}", "",
             "uvkeep library, 12-track SKY130 template. Written by `uvkeep build` from the "
             "cell's generator and the Liberty files in library/lib (ngspice on the Magic RC "
             f"extraction). The kit's figures are the kit's own: read from the {KIT_LIBRARY} "
             "Liberty file of the same corner under PDK_ROOT at the same point, its area "
             "from the kit's LEF, its devices from the kit's SPICE netlist.", "",
             f"Function: {', '.join(f'{o} = {f}' for o, f in c.function.items()) or c.title}",
             "", "| pin | direction | " + " | ".join(f"capacitance pF, {k}" for k in ours) + " |",
             "|---|---|" + "---|" * len(ours)]
    for p in c.pins:
        caps = [f"{f['pins'][p]:.5f}" if p in f["pins"] else "-" for f in ours.values()]
        lines.append(f"| {p} | {c.directions[p]} | " + " | ".join(caps) + " |")
    lines += ["", f"![{name} layout]({picture.format(name=name)})", "",
              f"Area: {first['area_um2']:.4f} um2; the kit's nearest equivalent "
              f"{c.kit_equivalent}: {kw * kh:.4f} um2 ({kw:g} x {kh:g} um).", "",
              f"Devices: uvkeep {_device_text(own_devs)}; kit "
              f"{_device_text(kit_devices(c.kit_equivalent))}.", ""]
    cols = [(k, who) for k in ours for who in ("uvkeep", "kit")]
    head = "| figure | " + " | ".join(f"{k} {who}" for k, who in cols) + " |"
    rows = [head, "|---|" + "---|" * len(cols)]

    def row(label, get):
        vals = []
        for k, who in cols:
            f = (ours if who == "uvkeep" else kit)[k]
            vals.append(get(f) if f is not None else "not in the kit's Liberty")
        rows.append(f"| {label} | " + " | ".join(vals) + " |")

    row("leakage, nW", lambda f: f"{f['leakage_nw']:.4g}")
    for arc in first["arcs"]:
        a = f"{arc[0]}->{arc[1]}"
        for kind, label, fmt in (("cell_rise", "delay rise, ps", _ps), ("cell_fall", "delay fall, ps", _ps),
                                 ("rise_transition", "transition rise, ps", _ps),
                                 ("fall_transition", "transition fall, ps", _ps),
                                 ("rise_power", "internal energy rise, fJ", _fj),
                                 ("fall_power", "internal energy fall, fJ", _fj)):
            row(f"{a} {label}", lambda f, kind=kind, fmt=fmt: fmt(f["arcs"][arc][kind]))
    point = (f"At the nominal point: input transition {nom['input_transition_ns']} ns, load "
             f"{nom['output_load_pf_per_drive'] * c.drive:g} pF "
             f"({nom['output_load_pf_per_drive']} pF per drive, drive {c.drive}).")
    lines += ([point, ""] if first["arcs"] else []) + rows + [""]
    return "\n".join(lines)


def write(name, lib_paths, gds_cell, outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{name}.svg").write_text(svg(gds_cell))
    md = outdir / f"{name}.md"
    md.write_text(text(name, lib_paths))
    return md
