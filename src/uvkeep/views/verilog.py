"""Verilog view: library/verilog/uvkeep.v, one module per cell (uvkeep library
specification, sections 1.2 and 4.7).

Ports follow the declared pin order of the manifest, supply ports included and always
present: OpenROAD's `write_verilog -include_pwr_gnd` connects VPWR and VGND by name, and a
netlist written without them leaves them open, which the models ignore. With
USE_POWER_PINS defined (as the kit's models use it) an output goes to x unless VPWR is 1 and
VGND is 0. Tap and fill cells are empty modules with their supply ports, as in the kit's
power-pin models.

A cell that holds state (manifest timing "state", such as C2_1) gets a sequential UDP per
output, written from its next-state rule (uvkeep.cells.logic) over 0, 1 and x: a row for
each input and held value, the next value where every 0/1 reading of the x's agrees and x
where they do not. Its module drives the output from the UDP, as an inverter's drives it
from an assign.

Path delays in the specify blocks are read from the Liberty file passed in (the typical
corner's): cell_rise and cell_fall interpolated at the values table's nominal point. They
are never computed here. Icarus applies them only with -gspecify.
"""

from pathlib import Path

from uvkeep.cells import CELLS, cell as manifest_cell
from uvkeep.template import LIBRARY_DIR, values
from uvkeep.views import liberty

TIMESCALE = "`timescale 1ns / 10fs"
DECIMALS = 5            # 10 fs, the timescale's precision
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def verilog_path(library_dir=LIBRARY_DIR):
    return Path(library_dir) / "verilog" / "uvkeep.v"


def to_verilog(expr):
    """A Liberty function (e.g. "!A", "(A&B)|C") as a Verilog expression."""
    import sympy
    from liberty.boolean_functions import parse_boolean_function
    f = parse_boolean_function(expr)

    def p(e):
        if isinstance(e, sympy.Symbol):
            return str(e)
        if e is sympy.true:
            return "1'b1"
        if e is sympy.false:
            return "1'b0"
        if isinstance(e, sympy.Not):
            return f"~{p(e.args[0])}"
        ops = {sympy.And: " & ", sympy.Or: " | ", sympy.Xor: " ^ "}
        for t, op in ops.items():
            if isinstance(e, t):
                return "(" + op.join(p(a) for a in sorted(e.args, key=str)) + ")"
        raise ValueError(f"cannot write {e} in Verilog")

    return p(f)


def _timing_arcs(lib, cell_name):
    """[(related_pin, pin, sense, rise_ns, fall_ns)] at the nominal point, from the Liberty."""
    cg = lib.get_group("cell", cell_name)
    nom = liberty.nominal_delays(lib, cell_name)
    out = []
    for pg in cg.get_groups("pin"):
        pin = str(pg.args[0]).strip('"')
        for g in pg.get_groups("timing"):
            rel = str(g["related_pin"]).strip('"')
            sense = str(g["timing_sense"]).strip('"')
            r, f = nom[(rel, pin)]
            out.append((rel, pin, sense, r, f))
    return out


def udp_name(c, out):
    return f"uvkeep_{c.name}_{out}"


def udp(c, out):
    """The sequential UDP of one output of a state-holding cell, from its next-state rule:
    inputs in declared order, then the held value; x where the 0/1 readings disagree."""
    import itertools
    from uvkeep.cells import logic
    logic.require(c)
    expr = c.function[out]
    rows = []
    for vals in itertools.product("01x", repeat=len(c.inputs) + 1):
        pins = list(c.inputs) + [out]
        choices = [(0, 1) if v == "x" else (int(v),) for v in vals]
        got = {logic.value(expr, dict(zip(pins, bits))) for bits in itertools.product(*choices)}
        nxt = str(got.pop()) if len(got) == 1 else "x"
        rows.append(f"    {' '.join(vals[:-1])} : {vals[-1]} : {nxt};")
    return [f"// {c.name} {out}: next-state rule {expr} ({out} is the held value)",
            f"primitive {udp_name(c, out)} ({out}, {', '.join(c.inputs)});",
            f"  output {out};",
            f"  reg {out};",
            *[f"  input {p};" for p in c.inputs],
            "  table",
            f"  // {' '.join(c.inputs)} : {out} : {out}+",
            *rows,
            "  endtable",
            "endprimitive",
            ""]


def _module(c, lib, lib_name):
    lines = []
    if c.timing == "state":
        for out in c.function:
            lines += udp(c, out)
    lines += ["`celldefine", f"module {c.name} ({', '.join(c.pins)});"]
    for p in c.pins:
        d = c.directions[p]
        lines.append(f"  {'input' if d == 'inout' else d} {p};")
    if c.kind != "logic":
        lines += [f"  // {c.kind} cell: no logic", "endmodule", "`endcelldefine", ""]
        return lines
    for out, expr in c.function.items():
        if c.timing == "state":
            v = f"{out}_state"
            lines += [f"  wire {v};", f"  {udp_name(c, out)} state_{out} ({v}, {', '.join(c.inputs)});"]
        else:
            v = to_verilog(expr)
        lines += ["`ifdef USE_POWER_PINS",
                  f"  assign {out} = (VPWR === 1'b1 && VGND === 1'b0) ? {v} : 1'bx;",
                  "`else",
                  f"  assign {out} = {v};",
                  "`endif"]
    arcs = _timing_arcs(lib, c.name)
    if not arcs:
        raise ValueError(f"{c.name}: no timing arcs in the Liberty file")
    nom = values()["liberty"]["nominal_point"]
    lines.append(f"  // (rise, fall) from {lib_name} cell_rise / cell_fall at "
                 f"{nom['input_transition_ns']} ns, {nom['output_load_pf_per_drive'] * c.drive:g} pF")
    lines.append("  specify")
    for rel, pin, sense, r, f in arcs:
        lines.append(f"    ({rel} {POLARITY[sense]} {pin}) = ({r:.{DECIMALS}f}, {f:.{DECIMALS}f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return lines


def write(lib_path, path):
    """Write the Verilog models of every manifest cell in the Liberty file `lib_path`."""
    lib = liberty.read(lib_path)
    lib_name = str(lib.args[0]).strip('"')
    in_lib = [str(g.args[0]).strip('"') for g in lib.get_groups("cell")]
    missing = [n for n in in_lib if n not in CELLS]
    if missing:
        raise KeyError(f"cells {missing} of {lib_path} are not in the manifest")
    out = [f"// uvkeep standard cells: behavioural models with path delays from {lib_name}.",
           "// Ports in declared pin order; compile with -gspecify for the delays.",
           TIMESCALE, "`default_nettype none", ""]
    for name in [n for n in CELLS if n in in_lib]:
        out += _module(manifest_cell(name), lib, lib_name)
    out += ["`default_nettype wire"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def specify_delays(verilog_text):
    """{(module, related, pin): (rise, fall)} read back from the specify blocks."""
    import re
    out, module = {}, None
    for ln in verilog_text.splitlines():
        m = re.match(r"\s*module\s+(\w+)", ln)
        if m:
            module = m.group(1)
        m = re.match(r"\s*\((\w+)\s*[-+]?=>\s*(\w+)\)\s*=\s*\(([-\d.]+),\s*([-\d.]+)\);", ln)
        if m:
            out[(module, m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return out
