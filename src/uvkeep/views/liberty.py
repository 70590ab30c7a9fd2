"""Liberty view: one file per corner, library/lib/uvkeep__<corner>.lib (uvkeep library
specification, sections 1.3, 4.7 and 5), and its consistency check.

Units, thresholds and indices come from the values table. Internal power follows the
split the kit's own libraries use (see uvkeep.char.arcs): rise_power and fall_power are the
energy drawn from VPWR on that output edge less C_load*V^2/2, so OpenSTA, which adds the
load's switching power itself, counts each joule once.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from uvkeep.cells import CELLS, cell as manifest_cell
from uvkeep.signoff import CannotRun, Verdict
from uvkeep.template import LIBRARY_DIR, values

TABLE_TYPES_TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_TYPES_POWER = ("rise_power", "fall_power")
# Attributes whose figures are times (ns): the 0.5 ps floor applies to them.
TIME_ATTRIBUTES = ("max_transition", "default_max_transition")


def lib_path(corner, library_dir=LIBRARY_DIR):
    return Path(library_dir) / "lib" / f"uvkeep__{corner}.lib"


def library_name(corner):
    return f"uvkeep__{corner}"


# ----------------------------------------------------------------------------- writer

def _n(x):
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"not a finite number: {x!r}")
    return f"{x:.10f}".rstrip("0").rstrip(".") if x != 0 else "0"


def _row(xs):
    return ", ".join(_n(x) for x in xs)


def _table(kind, template, idx1, idx2, rows, ind):
    out = [f'{ind}{kind} ("{template}") {{',
           f'{ind}  index_1 ("{_row(idx1)}");',
           f'{ind}  index_2 ("{_row(idx2)}");']
    sep = ", \\\n" + ind + " " * 10
    vals = sep.join(f'"{_row(r)}"' for r in rows)
    out.append(f"{ind}  values ({vals});")
    out.append(f"{ind}}}")
    return out


def _unit(text):
    """("1", "pF") from "1pF"."""
    import re
    m = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text)
    if not m:
        raise ValueError(f"unit {text!r} is not a number and a unit")
    return m.group(1), m.group(2)


def _templates(drives, idx1, base):
    out = []
    for d in sorted(drives):
        idx2 = [round(b * d, 9) for b in base]
        out += [f'  lu_table_template ("uvk_delay_x{d}") {{',
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row(idx1)}");',
                f'    index_2 ("{_row(idx2)}");',
                "  }",
                f'  power_lut_template ("uvk_power_x{d}") {{',
                "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row(idx1)}");',
                f'    index_2 ("{_row(idx2)}");',
                "  }"]
    return out


def _cell(d, max_tran):
    name = d["cell"]
    c = manifest_cell(name)
    if d.get("area_um2") is None:
        raise ValueError(f"{name}: no area_um2 (pass the area from the cell's layout boundary)")
    out = [f'  cell ("{name}") {{',
           f"    area : {_n(d['area_um2'])};",
           f"    cell_leakage_power : {_n(d['cell_leakage_nw'])};"]
    for lk in [lk for lk in d["leakage"] if lk["when"]]:   # per input state
        out.append("    leakage_power () {")
        out.append(f"      value : {_n(lk['value_nw'])};")
        out.append(f'      when : "{lk["when"]}";')
        out.append("    }")
    out += ['    pg_pin ("VPWR") {', '      pg_type : primary_power;', '      voltage_name : "VPWR";', "    }",
            '    pg_pin ("VGND") {', '      pg_type : primary_ground;', '      voltage_name : "VGND";', "    }"]
    if c.timing == "state":
        out += statetable(c)
    for p in c.pins:
        if p in ("VPWR", "VGND"):
            continue
        pd = d["pins"][p]
        out.append(f'    pin ("{p}") {{')
        out.append(f"      direction : {pd['direction']};")
        out += ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if pd["direction"] == "input":
            out += [f"      capacitance : {_n(pd['capacitance'])};",
                    f"      rise_capacitance : {_n(pd['rise_capacitance'])};",
                    f"      fall_capacitance : {_n(pd['fall_capacitance'])};",
                    f"      max_transition : {_n(max_tran)};"]
        else:
            if "function" in pd:
                out.append(f'      function : "{pd["function"]}";')
            if c.timing == "state":
                out.append(f'      internal_node : "{p}";')
            out += [f"      max_capacitance : {_n(pd['max_capacitance'])};",
                    f"      max_transition : {_n(max_tran)};"]
            for a in [a for a in d["arcs"] if a["pin"] == p]:
                tmpl = f"x{d['drive']}"
                out += ["      timing () {",
                        f'        related_pin : "{a["related_pin"]}";',
                        f"        timing_sense : {a['timing_sense']};",
                        "        timing_type : combinational;"]
                for kind in TABLE_TYPES_TIME:
                    out += _table(kind, f"uvk_delay_{tmpl}", a["index_1"], a["index_2"], a[kind], " " * 8)
                out += ["      }",
                        "      internal_power () {",
                        f'        related_pin : "{a["related_pin"]}";']
                for kind in TABLE_TYPES_POWER:
                    out += _table(kind, f"uvk_power_{tmpl}", a["index_1"], a["index_2"], a[kind], " " * 8)
                out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def statetable(c):
    """The statetable group of a state-holding cell (Liberty: input values : held value :
    next value, N for no change) from its next-state rule: a row per input state, the
    value the inputs force or N where the cell holds. For readers that model state from it;
    OpenSTA times the cell by its explicit timing arcs alone."""
    from uvkeep.cells import logic
    import itertools
    if len(c.function) != 1:
        raise ValueError(f"{c.name}: a statetable of more than one output is not written here")
    (out,) = c.function
    rows = []
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        f = logic.forced(c, dict(zip(c.inputs, bits)))
        nxt = "N" if f is None else "LH"[f[out]]
        rows.append(" ".join("LH"[b] for b in bits) + f" : - : {nxt}")
    sep = ", \\\n" + " " * 14
    ins = " ".join(c.inputs)
    return [f'    statetable ("{ins}", "{out}") {{',
            f'      table : "{sep.join(rows)}";',
            "    }"]


def write(cells_data, corner, path):
    """Write the Liberty file of one corner from characterisation data (a list of dicts
    from uvkeep.char.characterise, one per cell, all at `corner`)."""
    v = values()
    lib, cn = v["liberty"], v["corners"][corner]
    cells_data = list(cells_data.values()) if isinstance(cells_data, dict) else list(cells_data)
    for d in cells_data:
        if d["corner"] != corner:
            raise ValueError(f"{d['cell']} was characterised at {d['corner']}, not {corner}")
    order = {n: k for k, n in enumerate(CELLS)}
    cells_data.sort(key=lambda d: (order.get(d["cell"], len(order)), d["cell"]))
    u, dt, st = lib["units"], lib["delay_threshold_pct"], lib["slew_threshold_pct"]
    max_tran = lib["default_max_transition_ns"]
    out = ["/* uvkeep standard cells, corner " + corner + ": tables from ngspice runs on each cell's",
           "   extracted netlist (uvkeep.char). Internal power: energy drawn from VPWR on the",
           "   output edge less C_load*V^2/2 (the kit's split), so that a rise and a fall sum to",
           "   the internal energy and the load's switching power is left to the tool. */",
           f'library ("{library_name(corner)}") {{',
           '  technology ("cmos");',
           "  delay_model : table_lookup;",
           f'  time_unit : "{u["time"]}";',
           f'  voltage_unit : "{u["voltage"]}";',
           f'  current_unit : "{u["current"]}";',
           f'  leakage_power_unit : "{u["leakage_power"]}";',
           f'  pulling_resistance_unit : "{u["resistance"]}";',
           f'  capacitive_load_unit ({_unit(u["capacitance"])[0]}, "{_unit(u["capacitance"])[1].lower()}");',
           f"  input_threshold_pct_rise : {_n(dt['input_rise'])};",
           f"  input_threshold_pct_fall : {_n(dt['input_fall'])};",
           f"  output_threshold_pct_rise : {_n(dt['output_rise'])};",
           f"  output_threshold_pct_fall : {_n(dt['output_fall'])};",
           f"  slew_lower_threshold_pct_rise : {_n(st['lower_rise'])};",
           f"  slew_upper_threshold_pct_rise : {_n(st['upper_rise'])};",
           f"  slew_lower_threshold_pct_fall : {_n(st['lower_fall'])};",
           f"  slew_upper_threshold_pct_fall : {_n(st['upper_fall'])};",
           f"  slew_derate_from_library : {_n(lib['slew_derate_from_library'])};",
           "  nom_process : 1;",
           f"  nom_voltage : {_n(cn['voltage_v'])};",
           f"  nom_temperature : {_n(cn['temperature_c'])};",
           f'  default_operating_conditions : "{corner}";',
           f'  operating_conditions ("{corner}") {{',
           "    process : 1;",
           f"    voltage : {_n(cn['voltage_v'])};",
           f"    temperature : {_n(cn['temperature_c'])};",
           "    tree_type : balanced_tree;",
           "  }",
           f"  default_max_transition : {_n(max_tran)};",
           "  default_input_pin_cap : 0;",
           "  default_output_pin_cap : 0;",
           "  default_inout_pin_cap : 0;",
           "  default_cell_leakage_power : 0;",
           "  default_fanout_load : 1;",
           f'  voltage_map ("VPWR", {_n(cn["voltage_v"])});',
           '  voltage_map ("VGND", 0);']
    drives = {d["drive"] for d in cells_data if d["arcs"]}
    out += _templates(drives, lib["input_transition_ns"], lib["output_load_base_pf"])
    for d in cells_data:
        out += _cell(d, max_tran)
    out.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


# ----------------------------------------------------------------------------- reading

# Attributes the Liberty format defines as numbers (simple attributes, and the complex
# attributes whose strings hold comma-separated numbers).
NUMERIC_SIMPLE = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
    "min_capacitance", "max_transition", "min_transition", "max_fanout", "fanout_load",
    "cell_leakage_power", "value", "nom_process", "nom_voltage", "nom_temperature",
    "process", "voltage", "temperature", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall", "default_max_transition", "default_input_pin_cap",
    "default_output_pin_cap", "default_inout_pin_cap", "default_cell_leakage_power",
    "default_fanout_load", "default_max_capacitance", "default_max_fanout"}
NUMERIC_COMPLEX = {"index_1", "index_2", "index_3", "values"}


def read(path):
    """Parsed Liberty (liberty-parser Group). A missing, empty or unparsable file, one
    with a value the Liberty format defines as a number that does not read as one, or one
    with a table whose values do not fill its indices, raises CannotRun naming the file and
    the place."""
    import re
    from liberty.parser import parse_liberty
    from uvkeep.signoff import CannotRun
    from uvkeep.signoff.inputs import require_text
    text = require_text(path, "Liberty file")
    try:
        lib = parse_liberty(text)
    except Exception as e:
        m = re.search(r"line (\d+), position (\d+)", str(e))
        where = f"line {m.group(1)}, column {m.group(2)}" if m else "an unknown place"
        raise CannotRun(f"Liberty file {path}: does not parse as Liberty (at {where})") from None
    if lib.group_name != "library":
        raise CannotRun(f"Liberty file {path}: its top group is {lib.group_name!r}, not library")
    bad = unreadable_values(lib) or misshapen_tables(lib)
    if bad:
        raise CannotRun(f"Liberty file {path}: {bad[0]}"
                        + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return lib


def unreadable_values(group, path=()):
    """Where a value that the Liberty format defines as a number does not read as one:
    ['cell INV_2 / area: '5.63.04' is not a number', ...]."""
    out = []
    here = path + (f"{group.group_name} {','.join(str(a).strip(chr(34)) for a in group.args)}".strip(),)
    for a in group.attributes:
        where = " / ".join(here[1:] + (a.name,)) or a.name
        if a.name in NUMERIC_SIMPLE:
            if isinstance(a.value, bool) or not isinstance(a.value, (int, float)):
                out.append(f"{where}: {str(a.value)!r} is not a number")
        elif a.name in NUMERIC_COMPLEX:
            for item in (a.value if isinstance(a.value, list) else [a.value]):
                for tok in str(getattr(item, "value", item)).strip().strip('"').split(","):
                    try:
                        float(tok)
                    except ValueError:
                        out.append(f"{where}: {tok.strip()!r} is not a number")
    for g in group.groups:
        out += unreadable_values(g, here)
    return out


def misshapen_tables(group, path=()):
    """Where a table's values do not fill its own indices (a row per index_1 entry, each
    of as many entries as index_2 has): ['cell INV_2 / ... / cell_rise t / values: row 2
    has 1 entries, index_2 has 2', ...]. Tables without their own indices are not judged."""
    out = []
    here = path + (f"{group.group_name} {','.join(str(a).strip(chr(34)) for a in group.args)}".strip(),)
    attrs = {a.name: a.value for a in group.attributes}
    if "values" in attrs and "index_1" in attrs:
        def rows(v):
            return [str(getattr(x, "value", x)).strip().strip('"').split(",")
                    for x in (v if isinstance(v, list) else [v])]
        where = " / ".join(here[1:] + ("values",))
        vals, n1 = rows(attrs["values"]), len(rows(attrs["index_1"])[0])
        if "index_2" in attrs:
            n2 = len(rows(attrs["index_2"])[0])
            if len(vals) != n1:
                out.append(f"{where}: {len(vals)} rows, index_1 has {n1}")
            out += [f"{where}: row {k + 1} has {len(r)} entries, index_2 has {n2}"
                    for k, r in enumerate(vals) if len(r) != n2]
        elif len(vals) != 1 or len(vals[0]) != n1:
            out.append(f"{where}: {sum(len(r) for r in vals)} entries, index_1 has {n1}")
    for g in group.groups:
        out += misshapen_tables(g, here)
    return out


def _arr(group, key):
    return group.get_array(key)


def table(lib, cell_name, pin, related_pin, kind):
    """(index_1, index_2, values) of one table: kind is a timing or internal_power table."""
    cg = lib.get_group("cell", cell_name)
    pg = cg.get_group("pin", pin)
    parent = "internal_power" if kind in TABLE_TYPES_POWER else "timing"
    for g in pg.get_groups(parent):
        if str(g["related_pin"]).strip('"') == related_pin:
            t = g.get_group(kind)
            return _arr(t, "index_1")[0], _arr(t, "index_2")[0], _arr(t, "values")
    raise KeyError(f"no {kind} table {related_pin}->{pin} in cell {cell_name}")


def interpolate(idx1, idx2, vals, x1, x2):
    """Bilinear interpolation in a table (extrapolating linearly outside it, as STA does)."""
    import numpy as np
    idx1, idx2, vals = np.asarray(idx1, float), np.asarray(idx2, float), np.asarray(vals, float)

    def seg(idx, x):
        k = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    i, fi = seg(idx1, x1)
    j, fj = seg(idx2, x2)
    v00, v01, v10, v11 = vals[i, j], vals[i, j + 1], vals[i + 1, j], vals[i + 1, j + 1]
    return float((1 - fi) * ((1 - fj) * v00 + fj * v01) + fi * ((1 - fj) * v10 + fj * v11))


def nominal_delays(lib, cell_name):
    """{(related_pin, pin): (cell_rise, cell_fall)} at the values table's nominal point."""
    c = manifest_cell(cell_name)
    nom = values()["liberty"]["nominal_point"]
    x1, x2 = nom["input_transition_ns"], nom["output_load_pf_per_drive"] * c.drive
    cg = lib.get_group("cell", cell_name)
    out = {}
    for pg in cg.get_groups("pin"):
        pin = str(pg.args[0]).strip('"')
        for g in pg.get_groups("timing"):
            rel = str(g["related_pin"]).strip('"')
            out[(rel, pin)] = tuple(interpolate(*table(lib, cell_name, pin, rel, k), x1, x2)
                                    for k in ("cell_rise", "cell_fall"))
    return out


# ----------------------------------------------------------------------------- check

@dataclass
class Deviation:
    where: str
    committed: float
    regenerated: float
    time: bool

    @property
    def rel(self):
        """Relative to the regenerated figure, as the verdict (within) judges it."""
        d = abs(self.committed - self.regenerated)
        if self.regenerated == 0:
            return 0.0 if d == 0 else float("inf")
        return d / abs(self.regenerated)


@dataclass
class CheckResult(Verdict):
    corner: str
    ok: bool = False
    failures: list = field(default_factory=list)
    cannot_run: str | None = None
    compared: int = 0
    resimulated: int = 0
    worst: tuple = None               # (where, relative deviation) over the regeneration
    worst_resim: tuple = None         # (where, relative deviation) over the independent bench
    worst_by_kind: dict = field(default_factory=dict)   # {figure kind: (where, relative deviation)}
    notes: list = field(default_factory=list)

    def summary(self):
        if self.cannot_run:
            return f"Liberty check {self.corner}: CANNOT RUN: {self.cannot_run}"
        head = (f"Liberty check {self.corner}: {'PASS' if self.ok else 'FAIL'}; "
                f"{self.compared} figures against the regenerated file"
                f" (limit {limit_text()}), {self.resimulated} against the independent bench "
                f"(limits {resim_limit_text()})")
        lines = [head]
        if self.worst and self.worst[1] > 0:
            lines.append(f"  worst regenerated deviation: {self.worst[1] * 100:.3f}% at {self.worst[0]}")
        elif self.worst:
            lines.append("  every figure equals the regenerated one")
        if self.worst_resim:
            lines.append(f"  worst re-simulated deviation: {self.worst_resim[1] * 100:.3f}% at {self.worst_resim[0]}")
        for kind, (where, rel) in self.worst_by_kind.items():
            lines.append(f"  worst re-simulated {kind}: {rel * 100:.3f}% at {where}")
        lines += [f"  {n}" for n in self.notes]
        lines += [f"  FAIL {f}" for f in self.failures]        # each failing entry, both figures
        return "\n".join(lines)


def limit_text():
    c = values()["consistency"]
    return (f"{c['liberty_regenerated_rel'] * 100:g}% or {c['liberty_regenerated_abs_ps']:g} ps for times, "
            f"{c['liberty_regenerated_rel'] * 100:g}% for other figures")


def resim_limit_text():
    from uvkeep.char import independent as ind
    c = values()["consistency"]
    return (f"time tables {c['arc_resimulated_rel'] * 100:g}% or {c['arc_resimulated_abs_ps']:g} ps, "
            f"whichever is larger; energy {ind.ENERGY_REL * 100:g}% or {ind.ENERGY_ABS_PJ * 1e3:g} fJ; "
            f"capacitance {ind.CAP_REL * 100:g}%; leakage {ind.LEAK_REL * 100:g}% plus the bench's gmin "
            "spread and floor")


def within(committed, reference, rel, abs_ns=0.0):
    """True when committed lies within rel (relative to the reference) or abs_ns of it."""
    d = abs(committed - reference)
    return d <= rel * abs(reference) or d <= abs_ns


def worst_of(items):
    """The (where, deviation) pair with the largest deviation; None for no items."""
    best = None
    for where, dev in items:
        if best is None or dev > best[1]:
            best = (where, dev)
    return best


def _num_list(v):
    """Numbers of a simple or complex attribute value, or None when it is not numeric."""
    if isinstance(v, bool):
        return None
    if isinstance(v, (int, float)):
        return [float(v)]
    if isinstance(v, list):
        out = []
        for x in v:
            if isinstance(x, (int, float)) and not isinstance(x, bool):
                out.append(float(x))
                continue
            s = str(getattr(x, "value", x)).strip().strip('"')
            for tok in s.split(","):
                try:
                    out.append(float(tok))
                except ValueError:
                    return None
        return out
    return None


def _key(g):
    k = [g.group_name, ",".join(str(a) for a in g.args)]
    for attr in ("related_pin", "when"):
        if attr in g:
            k.append(f"{attr}={g[attr]}")
    return "/".join(k)


def _is_time(path, attr_name):
    """Whether a figure is a time: table values of timing tables, input-transition
    indices, and transition limits."""
    last = path[-1].split("/")[0] if path else ""
    if attr_name in TIME_ATTRIBUTES:
        return True
    if attr_name == "values" and last in TABLE_TYPES_TIME:
        return True
    if attr_name == "index_1" and (last in TABLE_TYPES_TIME + TABLE_TYPES_POWER
                                   or last in ("lu_table_template", "power_lut_template")):
        return True
    return False


def compare(committed, regenerated, rel, abs_ps):
    """Compare two parsed libraries figure by figure. Returns (failures, deviations)."""
    failures, devs = [], []
    abs_ns = abs_ps * 1e-3

    def walk(a, b, path):
        where = " / ".join(path)
        an = [x.name for x in a.attributes]
        bn = [x.name for x in b.attributes]
        if an != bn:
            failures.append(f"{where}: attributes differ: {an} vs regenerated {bn}")
            return
        for x, y in zip(a.attributes, b.attributes):
            xa, ya = _num_list(x.value), _num_list(y.value)
            w = f"{where} / {x.name}"
            if xa is None or ya is None:
                if str(x.value) != str(y.value):
                    failures.append(f"{w}: {x.value} vs regenerated {y.value}")
                continue
            if len(xa) != len(ya):
                failures.append(f"{w}: {len(xa)} entries vs regenerated {len(ya)}")
                continue
            is_t = _is_time(path, x.name)
            for n, (p, q) in enumerate(zip(xa, ya)):
                d = Deviation(f"{w}[{n}]" if len(xa) > 1 else w, p, q, is_t)
                devs.append(d)
                if not within(p, q, rel, abs_ns if is_t else 0.0):
                    failures.append(f"{d.where}: {p:.6g} vs regenerated {q:.6g} "
                                    f"({(p - q) / q * 100 if q else float('inf'):+.3f}%)")
        ak = {}
        for g in a.groups:
            ak.setdefault(_key(g), []).append(g)
        bk = {}
        for g in b.groups:
            bk.setdefault(_key(g), []).append(g)
        for k in list(ak) + [k for k in bk if k not in ak]:
            ga, gb = ak.get(k, []), bk.get(k, [])
            if len(ga) != len(gb):
                failures.append(f"{where} / {k}: {len(ga)} group(s) vs regenerated {len(gb)}")
                continue
            for n, (x, y) in enumerate(zip(ga, gb)):
                walk(x, y, path + [k + (f"#{n}" if len(ga) > 1 else "")])

    walk(committed, regenerated, [committed.group_name])
    return failures, devs


def gds_area_um2(gds_path, top):
    """Area of a cell from its layout boundary (prBoundary), in um^2."""
    import gdstk
    from uvkeep.template import layer
    lay, dt = layer("prbnd")
    lib = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise KeyError(f"{gds_path}: no cell {top}")
    polys = [p for p in cells[top].get_polygons(depth=0) if p.layer == lay and p.datatype == dt]
    if not polys:
        raise ValueError(f"{gds_path}: cell {top} has no prBoundary ({lay}/{dt})")
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    for p in polys[1:]:
        (a0, b0), (a1, b1) = p.bounding_box()
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    return round((x1 - x0) * (y1 - y0), 6)


def cell_layouts(workdir, cells=None):
    """{cell: GDS path} of every manifest cell, drawn from source into workdir."""
    from uvkeep import build
    return {n: Path(build.write_cell_gds(n, Path(workdir))) for n in cells or list(CELLS)}


def cell_inputs(workdir, corner, cells=None):
    """{cell: {"netlist": path, "area_um2": float, "gds": path}} for every manifest cell at
    `corner`: the GDS from the build, the netlist extracted by uvkeep.signoff.extract with R
    and C of the corner's interconnect corner (values table), the area from the GDS boundary."""
    from uvkeep.signoff import extract
    rc = values()["corners"][corner]["rc"]
    workdir = Path(workdir)
    out = {}
    for name, gds in cell_layouts(workdir / "gds", cells).items():
        print(f"char {corner}: extracting {name} (Magic, RC corner {rc})", flush=True)
        net = extract.extract(gds, name, workdir / "extract", mode="rc", rc=rc)
        out[name] = {"netlist": Path(net), "area_um2": gds_area_um2(gds, name), "gds": gds}
    return out


def regenerate(corner, path, jobs=2, workdir=None, inputs=None):
    """Characterise every cell of `inputs` (default: cell_inputs) at `corner` and write the
    Liberty file to `path`. Returns the path."""
    from uvkeep.char import Request, characterise_many
    from uvkeep.template import build_dir
    workdir = Path(workdir) if workdir else build_dir("char", "regen")
    inputs = inputs or cell_inputs(workdir / "inputs", corner)
    reqs = [Request(n, Path(i["netlist"]), corner, i["area_um2"]) for n, i in inputs.items()]
    data = characterise_many(reqs, jobs, workdir / corner)
    return write(data, corner, path)


def _canonical_netlist(path):
    """A netlist's elements, sorted, names reduced to their type letter: Magic writes the
    same circuit with its coupling capacitors in varying order and numbering."""
    lines = []
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln.strip())
    out = []
    for ln in lines:
        tok = ln.split()
        if tok[0][0].upper() in "RC" and not tok[0].startswith("."):
            tok[0] = tok[0][0].upper()
        out.append(" ".join(tok))
    return "\n".join(sorted(out))


# The characteriser's code: a change to it makes a new regenerated file. (The independent
# bench keys its own figures, uvkeep.char.independent.cache_key.)
CHARACTERISER_CODE = ("char/__init__.py", "char/arcs.py", "char/ngspice.py", "views/liberty.py",
                      "cells/__init__.py")


def _inputs_digest(corner, inputs):
    import hashlib
    import uvkeep
    h = hashlib.sha256(corner.encode())
    pkg = Path(uvkeep.__file__).parent
    for src in CHARACTERISER_CODE:
        h.update((pkg / src).read_bytes())
    from uvkeep.template import spec_dir
    h.update((spec_dir() / "values.yaml").read_bytes())
    for n in sorted(inputs):
        h.update(n.encode())
        h.update(_canonical_netlist(inputs[n]["netlist"]).encode())
        h.update(repr(inputs[n]["area_um2"]).encode())
    return h.hexdigest()[:16]


def regenerated_file(corner, jobs=2, workdir=None, inputs=None):
    """The regenerated Liberty file of a corner, characterised once per content of the
    netlists, areas, values table and characteriser code: a second call with the same
    inputs reuses the first call's file."""
    from uvkeep.template import build_dir
    workdir = Path(workdir) if workdir else build_dir("char", "reference")
    inputs = inputs or cell_inputs(workdir / "inputs" / corner, corner)
    d = workdir / f"{corner}__{_inputs_digest(corner, inputs)}"
    lib_file = d / f"uvkeep__{corner}.lib"
    if not lib_file.is_file():
        tmp = d / f"uvkeep__{corner}.lib.tmp"
        regenerate(corner, tmp, jobs, d / "regen", inputs)
        tmp.replace(lib_file)
    else:
        print(f"char {corner}: reusing {d} (characterised before from the same netlists, "
              "areas, values table and code)", flush=True)
    return lib_file


def independent_figures(lib_path, corner, jobs=2, workdir=None, layouts=None):
    """The independent bench's figures (uvkeep.char.independent) for the Liberty file at
    lib_path: its header's thresholds, slew derate and units, its tables' points and cells.
    Measured once per plan, layout and bench code (the bench's own cache)."""
    from uvkeep.char import independent
    from uvkeep.template import build_dir
    workdir = Path(workdir) if workdir else build_dir("char", "reference")
    layouts = layouts or cell_layouts(workdir / "layouts")
    return independent.measured(read(lib_path), corner, str(lib_path), layouts,
                                workdir / "independent", jobs)


def reference(corner, jobs=2, workdir=None, inputs=None):
    """(regenerated Liberty path, the independent bench's figures for that file's plan) of a
    corner. Each is made once per content of its inputs (regenerated_file, and the bench's
    own cache): a second call with the same inputs reuses the first call's files."""
    import time
    from uvkeep.template import build_dir
    workdir = Path(workdir) if workdir else build_dir("char", "reference")
    t0 = time.monotonic()
    inputs = inputs or cell_inputs(workdir / "inputs" / corner, corner)
    t1 = time.monotonic()
    lib_file = regenerated_file(corner, jobs, workdir, inputs)
    t2 = time.monotonic()
    layouts = {n: Path(i["gds"]) for n, i in inputs.items()}
    print(f"char {corner}: independent bench of the cells", flush=True)
    figs = independent_figures(lib_file, corner, jobs, workdir, layouts)
    print(f"char {corner}: wall time: extraction {t1 - t0:.1f} s, characterisation {t2 - t1:.1f} s, "
          f"independent bench {time.monotonic() - t2:.1f} s", flush=True)
    return lib_file, figs


def check(lib_path, corner, regenerated=None, independent=None, jobs=2, workdir=None, inputs=None):
    """The committed Liberty file of a corner against a freshly regenerated one (every
    figure within 1% or 0.5 ps for times, 1% for other figures), and every table type of
    every arc and edge of every cell, every pin capacitance and every leakage state against
    the independent bench (uvkeep.char.independent, with its tolerances), max_capacitance
    and max_transition against their definitions.

    regenerated: path of an already regenerated file; independent: the bench's figures
    (uvkeep.char.independent.Measurements) for this file's plan. Either missing is made
    (regenerated_file, independent_figures), each reusing its cached results."""
    cons = values()["consistency"]
    res = CheckResult(corner)
    try:
        _check(res, Path(lib_path), corner, regenerated, independent, jobs, workdir, inputs, cons)
    except CannotRun as e:
        res.cannot_run = str(e)
    except Exception as e:  # a crash of the check, or of a bench it ran: no verdict
        res.cannot_run = f"{type(e).__name__}: {e}"
    res.ok = res.cannot_run is None and not res.failures
    return res


def _check(res, lib_path, corner, regenerated, independent, jobs, workdir, inputs, cons):
    from uvkeep.char import independent as bench
    from uvkeep.template import build_dir
    corners = values()["corners"]
    if corner not in corners:
        raise CannotRun(f"unknown corner {corner!r} (the values table has {', '.join(corners)})")
    committed = read(lib_path)
    name = str(committed.args[0]).strip('"') if committed.args else None
    if name != library_name(corner):
        res.failures.append(f"{lib_path}: library {name!r} is not {library_name(corner)!r}")
    bench.plan(committed, corner, str(lib_path))        # a header the bench cannot read: exit 2
    if regenerated is None or independent is None:
        workdir = Path(workdir) if workdir else build_dir("char", "reference")
        inputs = inputs or cell_inputs(workdir / "inputs" / corner, corner)
        if regenerated is None:
            regenerated = regenerated_file(corner, jobs, workdir, inputs)
            res.notes.append(f"regenerated file {regenerated}")
        if independent is None:
            independent = independent_figures(lib_path, corner, jobs, workdir,
                                              {n: Path(i["gds"]) for n, i in inputs.items()})
    fresh = read(regenerated)
    fails, devs = compare(committed, fresh, cons["liberty_regenerated_rel"],
                          cons["liberty_regenerated_abs_ps"])
    res.failures += fails
    res.compared = len(devs)
    res.worst = worst_of((d.where, d.rel) for d in devs)
    if independent.corner != corner:
        raise CannotRun(f"the independent figures are of corner {independent.corner}, not {corner}")
    cells_in_lib = {str(g.args[0]).strip('"') for g in committed.get_groups("cell")}
    for n in [c.name for c in CELLS.values() if c.function]:
        if n not in cells_in_lib:
            res.failures.append(f"logic cell {n} is missing from {lib_path}")
    items, fails = bench.compare(committed, independent, str(lib_path))
    res.failures += fails
    res.resimulated = len(items)
    res.worst_resim = worst_of((x.where, x.rel) for x in items)
    for x in items:
        best = res.worst_by_kind.get(x.kind)
        if best is None or x.rel > best[1]:
            res.worst_by_kind[x.kind] = (x.where, x.rel)
    if res.compared == 0:
        raise CannotRun("no figure was compared")
    if res.resimulated == 0:
        raise CannotRun("no figure was compared with the independent bench")


def check_corners(lib_paths, regenerated=None, independent=None, jobs=2, workdir=None, inputs=None):
    """check() over several corners ({corner: committed path}); ok only when every corner is.
    regenerated, independent and inputs are keyed by corner."""
    regenerated, independent, inputs = regenerated or {}, independent or {}, inputs or {}
    results = [check(p, c, regenerated.get(c), independent.get(c), jobs, workdir, inputs.get(c))
               for c, p in lib_paths.items()]
    return MultiResult(results)


@dataclass
class MultiResult(Verdict):
    results: list

    @property
    def ok(self):
        return bool(self.results) and all(r.ok for r in self.results)

    @property
    def cannot_run(self):
        if not self.results:
            return "no corner checked"
        return "; ".join(f"{r.corner}: {r.cannot_run}" for r in self.results if r.cannot_run) or None

    def summary(self):
        return ("\n".join(r.summary() for r in self.results)
                or "Liberty check: CANNOT RUN: no corner checked")
