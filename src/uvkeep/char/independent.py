"""The independent bench: a second measurement of every figure a Liberty file publishes, made
apart from the characteriser (uvkeep.char.arcs) so that a mistake in one is not repeated by
the other (uvkeep library specification, sections 4.7 and 5.2). The check-liberty gate
(uvkeep.views.liberty.check) runs it on every run.

It shares with the characteriser only what it must:
- the cell itself: its layout (the GDS), and the cell manifest's pins and function, which
  say what the cell is and so which arcs and input states it has;
- the kit's device models and the corner's process, voltage and temperature (values table):
  both must simulate the same devices at the same corner;
- the extraction style and parasitic corner the specification pairs with the corner
  (Magic's ngspice() for rc nom, ngspice(hrhc) for max, ngspice(lrlc) for min, with R and C):
  a figure is of the cell with those parasitics. The extraction itself is its own Magic run
  (its own script, independent_extract.tcl, and run folder), binding ports by name;
- the SPICE and Liberty formats: ngspice runs its decks, and the project's Liberty reader
  (uvkeep.views.liberty.read) reads the file under check. The thresholds, the slew derate
  and the units come from that file's header, never from the values table or the
  characteriser's code, so a file whose figures were measured otherwise than its header
  says disagrees here;
- the definitions of the figures, as the Liberty writer states them: internal energy is the
  energy drawn from VPWR on the output edge less the settled leakage and C_load*V^2/2; input
  capacitance is the input source's charge over its ramp, over VDD, at the nominal point;
  leakage is VPWR's power at a DC operating point per input state (section 5.2: nothing
  added between a node and ground, gmin at most the values table's leakage_gmin_max);
  cell_leakage_power is the mean over the states;
- the specification's values where it fixes them: the nominal point, leakage_gmin_max,
  default_max_transition_ns and the time tables' limits (consistency.arc_resimulated_*).

Its own: the arcs (from the manifest's function, matched to the file's timing groups); the
points (the nominal point, interpolated in the table as STA does, and the four corners of
each table, both pairs of opposite corners, read from the table's own index: see
table_corners); the stimulus (a piecewise-linear ramp that passes the header's slew
thresholds in the table's transition times the slew derate, as OpenSTA reads the derate,
and runs on linearly to the rails; each copy of the cell sees a rise and then a fall, in
one transient run holding a copy per point); the measurement (the waveforms are written
out and measured here with numpy: threshold crossings by linear interpolation, charges and
energies by the trapezoid rule); the output's direction and so the arc's sense (read from
the waveforms, not from the function); and the leakage bench (an `op` over a copy per input
state, once at leakage_gmin_max and once a thousand times lower).
"""

import hashlib
import itertools
import json
import math
import os
import pickle
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uvkeep.signoff import CannotRun

SCRIPT = Path(__file__).with_name("independent_extract.tcl")
# Magic extraction style of each parasitic corner of the values table (the kit's Magic
# technology file names them: nominal, high R high C, low R low C).
RC_STYLE = {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}
SUPPLY_PINS = ("VPWR", "VGND")

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
TABLE_KINDS = TIME_KINDS + POWER_KINDS

# Tolerances of the comparison, each relative to the bench's figure. tests/test_char.py
# asserts, on the bench's figures at both corners, that each lies under half of every
# compared figure (so a factor of 2 fails), under half the distance between the rise and
# the fall figure at some compared point (so a swapped edge fails), and under half the
# distance between a table's corners of the smallest and the largest transition and load
# (so a minimum written for a maximum fails).
# - Time tables (cell_rise, cell_fall, rise_transition, fall_transition): the values table's
#   consistency.arc_resimulated_rel and arc_resimulated_abs_ps, whichever is larger
#   (specification 4.7), read by time_tolerance(). The two benches cross the same thresholds
#   on the same devices with ramps of the same slope; what moves a figure is the time step
#   (1 ps at most here) and, at the nominal point, the table's bilinear interpolation, which
#   on a delay or transition nearly linear in load stays within a few tenths of a percent.
# - Energy tables: 2% or 0.1 fJ, whichever is larger. Both integrate VPWR's current over
#   windows that end at different times once the output has settled; the settling limit
#   bounds what a window leaves out to 0.4% of a figure (FINAL_TOL), the leakage over it is
#   under 1e-6 pJ, and energy is nearly linear in load between the table's points. The
#   floor is for figures near zero (fall_power crosses zero inside the table, near its
#   corner of the largest transition and smallest load), where a relative term holds
#   nothing; it is small enough that a factor of 2 on the smallest compared figure at
#   either corner still fails (asserted in tests/test_char.py).
ENERGY_REL = 0.02
ENERGY_ABS_PJ = 0.0001
# - Input capacitance: 1%. The same charge over the same ramp, integrated here with a
#   stimulus and an integration of the bench's own; rise and fall capacitance of INV_2
#   differ by more than 3%, more than both tolerances together.
CAP_REL = 0.01
# - Leakage per state: 1% of the bench's figure at a thousandth of leakage_gmin_max, plus the
#   change the bench sees when gmin rises to leakage_gmin_max (a characteriser may run at
#   any gmin up to it, section 5.2), plus leakage_gmin_max * VDD^2 (the power of one such
#   conductance across the supply: no bench within the values table resolves less). The
#   states of a cell differ by decades; a factor of 2 lies far outside on each of them.
LEAK_REL = 0.01
# - max_capacitance and max_transition against their definitions (the largest load of the
#   output's own index; the values table's default_max_transition_ns): equal to the
#   writer's printed precision.
DEFINITION_REL = 1e-6

# The run: one transient per cell holding a copy per point; each copy's input rises at
# T_START_S and falls half a run later.
T_START_S = 0.2e-9
TMAX_S = 1e-12                      # largest time step: 1 ps, a sixteenth of the fastest ramp
SETTLE_S = 3e-9                     # each half: the slowest ramp, this, and the load term
SETTLE_S_PER_F_X1 = 150e-9 / 1e-12  # 150 ns per pF of load per unit of drive
END_MARGIN_S = 10e-12               # energy windows end this far before the next edge
# A state-holding cell's copies: each side-input change into an edge's start state is a
# PRE_RAMP_S ramp, PRE_LEAD_S before the next change or the measured edge; the output is
# checked at its held rail (within FINAL_TOL) when the measured edge starts.
PRE_RAMP_S = 30e-12
PRE_LEAD_S = 200e-12
# Their runs' load term: 60 ns per pF per unit of drive. C2_1's output reached its rail
# within FINAL_TOL at most 2.3 ns after its input ramp, at the largest load of its index
# (0.06 pF) at ss_100C_1v60 (this bench, 2026-12-17); SETTLE_S and 3.6 ns hold that with a
# margin, where 150 ns per pF would add 5 ns to each half of both arcs' runs.
STATE_SETTLE_S_PER_F_X1 = 60e-9 / 1e-12
# An output must end within this fraction of VDD of its rail: one that ends d*VDD short
# leaves d*C*VDD^2 of supply energy out of the window, 2d of the C*VDD^2/2 an energy figure
# carries at large loads; 0.2% keeps that at 0.4%, under the 1% of the values table's
# consistency.liberty_regenerated_rel.
FINAL_TOL = 0.002
SWITCH_FRACTION = 0.5               # an output that moves less than this of VDD did not switch
GMIN_LOW_FACTOR = 1e-3              # the leakage bench's second gmin, below leakage_gmin_max
TIMEOUT_S = 1800                    # fixed and generous: a run takes seconds; a hang fails
SPICEINIT = "set num_threads=1\nset rndseed=1\n"
END_MARKER = "INDEPENDENT_BENCH_END"


def _values():
    from uvkeep.template import values
    return values()


def time_tolerance():
    """(relative, absolute in seconds) of the time tables: the values table's limits for an
    arc re-simulated independently (consistency.arc_resimulated_rel, _abs_ps)."""
    c = _values()["consistency"]
    return c["arc_resimulated_rel"], c["arc_resimulated_abs_ps"] * 1e-12


# ----------------------------------------------------------------------------- the header

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
_PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_UNIT = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*([kmunpf]?)(s|v|w)\s*$", re.IGNORECASE)


def _attr(group, name):
    for a in group.attributes:
        if a.name == name:
            return a.value
    return None


def _unit(lib, name, base, where):
    """The size in SI units of a header unit such as time_unit : "1ns"."""
    v = _attr(lib, name)
    if v is None:
        raise CannotRun(f"{where}: the header has no {name}: the independent bench reads its units there")
    m = _UNIT.match(str(v).strip('"'))
    if not m or m.group(3).lower() != base or m.group(2) not in _PREFIX:
        raise CannotRun(f"{where}: {name} {v} is not a number and a unit of {base}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def header(lib, where):
    """Thresholds (fractions of VDD), slew derate and units (SI) of a parsed Liberty file.
    A missing or unusable entry raises CannotRun naming it."""
    h = {}
    for name in THRESHOLDS:
        v = _attr(lib, name)
        if v is None:
            raise CannotRun(f"{where}: the header has no {name}: the independent bench reads its "
                            "thresholds there")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v < 100:
            raise CannotRun(f"{where}: {name} {v} is not a percentage between 0 and 100")
        h[name] = float(v) / 100
    for edge in ("rise", "fall"):
        if h[f"slew_lower_threshold_pct_{edge}"] >= h[f"slew_upper_threshold_pct_{edge}"]:
            raise CannotRun(f"{where}: slew_lower_threshold_pct_{edge} is not below "
                            f"slew_upper_threshold_pct_{edge}")
    d = _attr(lib, "slew_derate_from_library")
    if d is None:
        raise CannotRun(f"{where}: the header has no slew_derate_from_library: the independent "
                        "bench reads the slew derate there")
    if isinstance(d, bool) or not isinstance(d, (int, float)) or not d > 0:
        raise CannotRun(f"{where}: slew_derate_from_library {d} is not a positive number")
    h["slew_derate"] = float(d)
    h["time_s"] = _unit(lib, "time_unit", "s", where)
    h["voltage_v"] = _unit(lib, "voltage_unit", "v", where)
    h["leakage_w"] = _unit(lib, "leakage_power_unit", "w", where)
    cap = _attr(lib, "capacitive_load_unit")
    if cap is None:
        raise CannotRun(f"{where}: the header has no capacitive_load_unit: the independent bench "
                        "reads its units there")
    caps = {"ff": 1e-15, "pf": 1e-12}
    if (not isinstance(cap, list) or len(cap) != 2 or isinstance(cap[0], bool)
            or not isinstance(cap[0], (int, float)) or cap[0] <= 0
            or str(cap[1]).strip('"').lower() not in caps):
        raise CannotRun(f"{where}: capacitive_load_unit {cap} is not a number and ff or pf")
    h["cap_f"] = float(cap[0]) * caps[str(cap[1]).strip('"').lower()]
    # Liberty's internal power tables hold energy in the capacitance unit times the voltage
    # unit squared (pF * V^2 = pJ).
    h["energy_j"] = h["cap_f"] * h["voltage_v"] ** 2
    return h


def unit_word(h, quantity):
    """How a figure's unit is printed: ns, pF, pJ, nW (with a factor when not 1)."""
    si = {"time": (h["time_s"], "s"), "cap": (h["cap_f"], "F"),
          "energy": (h["energy_j"], "J"), "leakage": (h["leakage_w"], "W")}[quantity]
    for p, f in _PREFIX.items():
        if f and math.isclose(si[0], f, rel_tol=1e-9):
            return f"{p}{si[1]}"
    return f"x {si[0]:g} {si[1]}"


# ----------------------------------------------------------------------------- the plan

def _name(group):
    return str(group.args[0]).strip('"') if group.args else ""


def _function(expr):
    from liberty.boolean_functions import parse_boolean_function
    return parse_boolean_function(expr)


def _value(f, state):
    import sympy
    v = f.subs({s: bool(state[str(s)]) for s in f.free_symbols})
    if v not in (sympy.true, sympy.false):
        raise CannotRun(f"function {f} is not decided by the input state {state}")
    return int(bool(v))


def holds_state(c):
    """Whether the manifest says the cell holds state: its function is then a next-state
    rule that names the output itself for the held value."""
    return getattr(c, "timing", "combinational") == "state"


def stable_states(c):
    """Every assignment of a state-holding cell's inputs and outputs that its next-state
    rule gives back unchanged (the bench's own reading of the rule, inputs then outputs)."""
    pins = list(c.inputs) + list(c.function)
    rules = {o: _function(e) for o, e in c.function.items()}
    for o, f in rules.items():
        unknown = {str(x) for x in f.free_symbols} - set(pins)
        if unknown:
            raise CannotRun(f"{c.name}: the next-state rule of {o} names pins {sorted(unknown)} "
                            "that are neither inputs nor outputs of the cell manifest")
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        s = dict(zip(pins, bits))
        if all(_value(f, s) == s[o] for o, f in rules.items()):
            out.append(s)
    return out


def _next(c, state):
    """The stable state a state-holding cell reaches from `state` (its inputs just changed):
    the rule applied until the outputs stop moving; None if they never do."""
    rules = {o: _function(e) for o, e in c.function.items()}
    s = dict(state)
    for _ in range(4 * len(rules) + 2):
        nxt = {o: _value(f, s) for o, f in rules.items()}
        if all(s[o] == v for o, v in nxt.items()):
            return s
        s.update(nxt)
    return None


def state_arcs(c):
    """[(related_pin, pin, starts)] of a state-holding cell: each input its rule names, with,
    per input edge, the one stable state (side inputs and held outputs) from which that
    edge switches the output: starts = {"rise": {"side": {...}, "held": {...}}, "fall": ...}."""
    states = stable_states(c)
    out = []
    for pin, expr in c.function.items():
        names = {str(x) for x in _function(expr).free_symbols}
        for inp in [q for q in c.inputs if q in names]:
            starts = {}
            for edge, v0 in (("rise", 0), ("fall", 1)):
                found = []
                for s in states:
                    if s[inp] != v0:
                        continue
                    after = _next(c, {**s, inp: 1 - v0})
                    if after is not None and after[pin] != s[pin]:
                        found.append({"side": {q: s[q] for q in c.inputs if q != inp},
                                      "held": {o: s[o] for o in c.function}})
                if len(found) != 1:
                    raise CannotRun(f"{c.name} {inp}->{pin}: {len(found)} stable states switch {pin} "
                                    f"on {inp} {edge}; the bench measures an edge from exactly one")
                starts[edge] = found[0]
            out.append((inp, pin, starts))
    return out


def functional_arcs(c):
    """[(related_pin, pin, side assignment)] of a cell: each input on which an output
    depends, with the side inputs that make the output follow it. An arc sensitised by more
    than one side assignment cannot be re-simulated (a Liberty timing group without `when`
    does not say which one it describes). For a state-holding cell, state_arcs: the side
    assignment is then one start per input edge."""
    if holds_state(c):
        return state_arcs(c)
    out = []
    for pin, expr in c.function.items():
        f = _function(expr)
        names = {str(s) for s in f.free_symbols}
        unknown = names - set(c.inputs)
        if unknown:
            raise CannotRun(f"{c.name}: the function of {pin} names pins {sorted(unknown)} "
                            "that are not inputs of the cell manifest")
        for inp in c.inputs:
            if inp not in names:
                continue
            others = [p for p in c.inputs if p != inp]
            sides = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                s = dict(zip(others, bits))
                if _value(f, {**s, inp: 0}) != _value(f, {**s, inp: 1}):
                    sides.append(s)
            if len(sides) > 1:
                raise CannotRun(f"{c.name} {inp}->{pin}: {len(sides)} side-input states sensitise the "
                                "arc and its timing group has no `when`: the bench cannot tell which "
                                "one the tables describe")
            if sides:
                out.append((inp, pin, sides[0]))
    return out


def input_states(c):
    """Every input state of a cell, in the order of its inputs; of a state-holding cell,
    every stable state (stable_states), whose outputs its `when` strings name too."""
    if holds_state(c):
        return stable_states(c)
    return [dict(zip(c.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(c.inputs))]


def _array(group, key):
    v = _attr(group, key)
    if v is None:
        return None
    rows = v if isinstance(v, list) else [v]
    return np.array([[float(x) for x in str(getattr(r, "value", r)).strip().strip('"').split(",")]
                     for r in rows])


def file_table(cell_group, pin, related_pin, kind):
    """(index_1, index_2, values) of one table of a parsed Liberty cell, or None."""
    parent = "internal_power" if kind in POWER_KINDS else "timing"
    for pg in cell_group.get_groups("pin"):
        if _name(pg) != pin:
            continue
        for g in pg.get_groups(parent):
            if str(_attr(g, "related_pin")).strip('"') != related_pin:
                continue
            for t in g.get_groups(kind):
                i1, i2, v = _array(t, "index_1"), _array(t, "index_2"), _array(t, "values")
                if i1 is None or i2 is None or v is None:
                    return None
                return i1[0], i2[0], v
    return None


def file_arcs(cell_group):
    """[(related_pin, pin)] of the timing groups of a parsed Liberty cell, in file order."""
    out = []
    for pg in cell_group.get_groups("pin"):
        for g in pg.get_groups("timing"):
            out.append((str(_attr(g, "related_pin")).strip('"'), _name(pg)))
    return out


def table_corners(idx1, idx2):
    """The table's four corners as (row, column), by the index values: smallest transition
    and load, smallest transition and largest load, largest transition and smallest load,
    largest transition and load. Both pairs of opposite corners are compared: a cell sized
    for equal rise and fall delay (INV_2 at ss_100C_1v60) has rise and fall delays within a
    few percent of each other on the first diagonal, and a swapped edge shows on the second
    (a slow input ramp acts unequally on the two edges)."""
    i0, i1 = int(np.argmin(idx1)), int(np.argmax(idx1))
    j0, j1 = int(np.argmin(idx2)), int(np.argmax(idx2))
    return ((i0, j0), (i0, j1), (i1, j0), (i1, j1))


def nominal(h, c):
    """The nominal point (input transition, load) in the file's units."""
    n = _values()["liberty"]["nominal_point"]
    return (float(f'{n["input_transition_ns"] * 1e-9 / h["time_s"]:.12g}'),
            float(f'{n["output_load_pf_per_drive"] * c.drive * 1e-12 / h["cap_f"]:.12g}'))


def plan(lib, corner, where):
    """What the bench simulates to check a parsed Liberty file of `corner`: its header, and
    for each cell its arcs with their points and side inputs, and its input states. Plain
    data: the cache of the bench's results is keyed on it."""
    from uvkeep.cells import CELLS, cell as manifest_cell
    corners = _values()["corners"]
    if corner not in corners:
        raise CannotRun(f"unknown corner {corner!r} (the values table has {', '.join(corners)})")
    h = header(lib, where)
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _name(cg)
        if name not in CELLS:
            raise CannotRun(f"{where}: cell {name} is not in the cell manifest: its pins and "
                            "function are unknown")
        c = manifest_cell(name)
        in_file = file_arcs(cg)
        arcs = []
        for rel, pin, side in functional_arcs(c):
            points = {nominal(h, c)}
            if (rel, pin) in in_file:
                for kind in TABLE_KINDS:
                    t = file_table(cg, pin, rel, kind)
                    if t is not None:
                        for i, j in table_corners(t[0], t[1]):
                            points.add((float(t[0][i]), float(t[1][j])))
            arcs.append({"related_pin": rel, "pin": pin, "side": side,
                         "points": sorted(points)})
        cells[name] = {"drive": c.drive, "inputs": list(c.inputs), "outputs": list(c.outputs),
                       "pins": list(c.pins), "arcs": arcs, "states": input_states(c),
                       "state": holds_state(c)}
    return {"corner": corner, "header": h, "cells": cells}


# ----------------------------------------------------------------------------- extraction

def layout_digest(gds, top):
    """A digest of a cell's flattened shapes and labels (GDS files carry their write time)."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise CannotRun(f"GDS {gds}: no cell {top}")
    items = sorted((p.layer, p.datatype, tuple(np.round(p.points, 4).ravel().tolist()))
                   for p in cells[top].get_polygons())
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(np.round(lb.origin, 4)))
                    for lb in cells[top].get_labels())
    return hashlib.sha256(repr((items, labels)).encode()).hexdigest()[:16]


def _magic_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotRun("PDK_ROOT is not set: the kit's Magic set-up and models cannot be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise CannotRun(f"Magic rc file {rc} not found")
    return rc


def extract(gds, top, corner, workdir):
    """The bench's own extraction of `top` from `gds` with R and C of the corner's parasitic
    corner; returns the netlist's path. Made once per layout, corner and script: a second
    call with the same shapes reuses the netlist."""
    rc = _values()["corners"][corner]["rc"]
    if rc not in RC_STYLE:
        raise CannotRun(f"parasitic corner {rc!r} of {corner} has no Magic extraction style")
    gds = Path(gds)
    if not gds.is_file():
        raise CannotRun(f"GDS {gds} not found")
    key = hashlib.sha256((layout_digest(gds, top) + RC_STYLE[rc]).encode()
                         + SCRIPT.read_bytes()).hexdigest()[:16]
    d = Path(workdir) / f"{top}.{rc}.{key}"
    out = d / f"{top}.spice"
    if out.is_file():
        return out
    magic = shutil.which("magic")
    if magic is None:
        raise CannotRun("magic not found on PATH")
    tmp = d.with_name(d.name + ".tmp")
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    env = dict(os.environ, UVKEEP_IND_GDS=str(gds.resolve()), UVKEEP_IND_TOP=top,
               UVKEEP_IND_STYLE=RC_STYLE[rc], UVKEEP_IND_NORES=" ".join(SUPPLY_PINS),
               UVKEEP_IND_OUT=str((tmp / f"{top}.spice").resolve()))
    try:
        p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(_magic_rcfile()), str(SCRIPT)],
                           cwd=tmp, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CannotRun(f"Magic (independent extraction of {top}) ran past {TIMEOUT_S} s (folder {tmp})") from None
    (tmp / "magic.log").write_text(p.stdout)
    lines = p.stdout.splitlines()
    said = [ln.strip() for ln in lines if re.match(r"^\s*Error\b", ln) or "INDEPENDENT_EXTRACT_ERROR" in ln]
    if p.returncode != 0 or said or "INDEPENDENT_EXTRACT_DONE" not in lines:
        cause = said[0] if said else (f"exit {p.returncode}" if p.returncode else "the script did not finish")
        raise CannotRun(f"Magic (independent extraction of {top}): {cause} (log {tmp / 'magic.log'})")
    if not (tmp / f"{top}.spice").is_file():
        raise CannotRun(f"Magic (independent extraction of {top}) wrote no netlist (folder {tmp})")
    if d.exists():
        shutil.rmtree(d)
    tmp.rename(d)
    return out


def subckt_ports(netlist, name):
    """The port names of `.subckt name` in a SPICE netlist (continuation lines joined)."""
    text = Path(netlist).read_text()
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise CannotRun(f"{netlist}: no .subckt {name}")


# ----------------------------------------------------------------------------- decks

def _model_lines(corner):
    if not os.environ.get("PDK_ROOT"):
        raise CannotRun("PDK_ROOT is not set: the kit's models cannot be loaded")
    cn = _values()["corners"][corner]
    return [f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {cn['process']}",
            f".temp {cn['temperature_c']}"]


def _instance(tag, name, ports, pins, nodes):
    """A copy of the cell bound by port name: the supplies to this copy's VPWR and ground."""
    conn = []
    for p in ports:
        if p == "VPWR":
            conn.append(f"vpwr_{tag}")
        elif p == "VGND":
            conn.append("0")
        elif p in nodes:
            conn.append(nodes[p])
        else:
            raise CannotRun(f"{name}: port {p} of the extracted netlist is not a pin of the cell manifest")
    missing = [p for p in pins if p not in ports]
    if missing:
        raise CannotRun(f"{name}: the extracted netlist has no port {', '.join(missing)}")
    return f"x_{tag} {' '.join(conn)} {name}"


def ramp_time_s(h, tin, edge):
    """Full-swing time of the input ramp for a table transition `tin` (file units): the ramp
    passes the header's slew thresholds in tin * slew_derate (Liberty: a table transition
    times the derate is the time between the slew thresholds), and runs linearly on to
    the rails."""
    span = h[f"slew_upper_threshold_pct_{edge}"] - h[f"slew_lower_threshold_pct_{edge}"]
    return tin * h["time_s"] * h["slew_derate"] / span


def _side_path(c, fixed, src, dst, held):
    """Side-input assignments, one input changed at a time, from `src` to `dst` with the
    inputs `fixed` as they are, each a stable state holding the outputs `held`; None when no
    order of the changes keeps them held."""
    differ = [q for q in src if src[q] != dst[q]]
    for order in itertools.permutations(differ):
        cur, path = dict(src), []
        for q in order:
            cur = {**cur, q: dst[q]}
            st = {**fixed, **cur, **held}
            if _next(c, st) != st:
                break
            path.append(dict(cur))
        else:
            return path
    return None


def start_sequence(c, a):
    """How a copy of a state-holding cell reaches the starts of arc `a` (state_arcs), the
    bench's own way: (first side assignment, side changes before the rise, side changes
    before the fall). The run begins, measured input low, at side inputs that decide the
    held output whichever value the cell held (the fewest changes away from the rise's
    start), then changes one side input at a time into each start, keeping the output held;
    after the rise the output holds the fall's start value, or the bench cannot run."""
    inp, pin, st = a["related_pin"], a["pin"], a["side"]
    others = [q for q in c.inputs if q != inp]
    rise, fall = st["rise"], st["fall"]
    best = None
    for bits in itertools.product((0, 1), repeat=len(others)):
        f = dict(zip(others, bits))
        ends = [_next(c, {**f, inp: 0, **dict(zip(c.function, hb))})
                for hb in itertools.product((0, 1), repeat=len(c.function))]
        if any(e is None or any(e[o] != v for o, v in rise["held"].items()) for e in ends):
            continue
        path = _side_path(c, {inp: 0}, f, rise["side"], rise["held"])
        if path is not None and (best is None or len(path) < len(best[1])):
            best = (f, path)
    if best is None:
        raise CannotRun(f"{c.name} {inp}->{pin}: no side inputs decide {pin} and lead into the start "
                        f"of the {inp} rise")
    after = _next(c, {**rise["side"], inp: 1, **rise["held"]})
    if after is None or any(after[o] != v for o, v in fall["held"].items()):
        raise CannotRun(f"{c.name} {inp}->{pin}: after the {inp} rise the cell does not hold the "
                        f"start of the {inp} fall")
    down = _side_path(c, {inp: 1}, rise["side"], fall["side"], fall["held"])
    if down is None:
        raise CannotRun(f"{c.name} {inp}->{pin}: no side-input changes lead from the {inp} rise "
                        f"into the start of the {inp} fall")
    return best[0], best[1], down


def copies(p, name, arcs=None):
    """The copies of one transient run of a cell (of `arcs`, default all of its arcs):
    [{arc, point, load_f, ramps}] and the half period, long enough for the slowest ramp and
    the largest load of all copies. A copy of a state-holding cell also has its start
    sequence ("start": start_sequence), and each half of its run leaves PRE_LEAD_S per side
    change before the next measured edge, and its load term is STATE_SETTLE_S_PER_F_X1.
    Its energy window is its own ("window_s": its slower ramp, SETTLE_S and its own load
    term), not the run's slowest point: after a
    C-element's output has settled its supply current keeps a tail that decays about as
    1/t (C2_1's schematic netlist: about 20 nA at 2 ns, 2 nA at 10 ns), so that its
    smallest energies grow by about 1% per decade of window length."""
    h, cp = p["header"], p["cells"][name]
    out = []
    for a in (cp["arcs"] if arcs is None else arcs):
        seq = start_sequence(_cell(name), a) if cp.get("state") else None
        for tin, load in a["points"]:
            k = {"arc": a, "point": (tin, load), "load_f": load * h["cap_f"],
                 "ramp_rise_s": ramp_time_s(h, tin, "rise"),
                 "ramp_fall_s": ramp_time_s(h, tin, "fall"), "start": seq}
            if seq is not None:
                k["window_s"] = (max(k["ramp_rise_s"], k["ramp_fall_s"]) + SETTLE_S
                                 + STATE_SETTLE_S_PER_F_X1 * k["load_f"] / max(cp["drive"], 1))
            out.append(k)
    if not out:
        return out, 0.0
    ramp = max(max(k["ramp_rise_s"], k["ramp_fall_s"]) for k in out)
    load = max(k["load_f"] for k in out)
    per_f = STATE_SETTLE_S_PER_F_X1 if cp.get("state") else SETTLE_S_PER_F_X1
    half = ramp + SETTLE_S + per_f * load / max(cp["drive"], 1)
    if cp.get("state"):
        half += PRE_LEAD_S * max(len(k["start"][2]) for k in out)
    return out, half


def _pre_pwl(first, changes, times, q, vdd):
    """PWL points of side input q: `first` from the start, each change (a side assignment)
    a PRE_RAMP_S ramp from its time in `times`."""
    pts, cur = [(0.0, first[q])], first[q]
    for ch, t in zip(changes, times):
        if ch[q] != cur:
            pts += [(t, cur), (t + PRE_RAMP_S, ch[q])]
            cur = ch[q]
    return pts


def run_times(cs, half):
    """(t_rise, t_rise_stop, t_fall, t_end) of a run: the measured rise, the end of its half
    (before the side changes into the fall's start), the fall, the end."""
    if cs and cs[0]["start"] is not None:
        n_up = max(len(k["start"][1]) for k in cs)
        n_down = max(len(k["start"][2]) for k in cs)
        t_rise = T_START_S + PRE_LEAD_S * n_up
        t_fall = t_rise + half
        return t_rise, t_fall - PRE_LEAD_S * n_down, t_fall, t_fall + half
    return T_START_S, T_START_S + half, T_START_S + half, T_START_S + 2 * half


def transient_deck(p, name, netlist, ports, arcs=None):
    """The transient deck of one run of a cell (of `arcs`, default all of its arcs): a copy
    per (arc, point), each with its own supply source, input ramp (rise at T_START_S, fall
    half a run later), side inputs and load. A copy of a state-holding cell starts at the
    side inputs of its start sequence and changes them, PRE_LEAD_S apart, into the start of
    each measured edge (the rise later by PRE_LEAD_S per change before it)."""
    h, cp = p["header"], p["cells"][name]
    vdd = _values()["corners"][p["corner"]]["voltage_v"]
    gmin = _values()["liberty"]["leakage_gmin_max"]
    cs, half = copies(p, name, arcs)
    t_rise, t_rise_stop, t_fall, t_end = run_times(cs, half)
    lines = [f"* uvkeep independent bench: {name} transient, corner {p['corner']}",
             *_model_lines(p["corner"]),
             f'.include "{Path(netlist).resolve()}"',
             f".option gmin={gmin:g}"]
    vecs = []
    for k, c in enumerate(cs):
        tag = f"t{k}"
        a = c["arc"]
        nodes = {q: f"{q.lower()}_{tag}" for q in cp["inputs"] + cp["outputs"]}
        inp, out = nodes[a["related_pin"]], nodes[a["pin"]]
        lines += [f"* copy {k}: {a['related_pin']}->{a['pin']} at transition {c['point'][0]:g}, load {c['point'][1]:g}",
                  f"vdd_{tag} vpwr_{tag} 0 {vdd}",
                  f"vin_{tag} {inp} 0 pwl(0 0 {t_rise:.6e} 0 {t_rise + c['ramp_rise_s']:.6e} {vdd} "
                  f"{t_fall:.6e} {vdd} {t_fall + c['ramp_fall_s']:.6e} 0 {t_end:.6e} 0)"]
        if c["start"] is None:
            lines += [f"vside_{q.lower()}_{tag} {nodes[q]} 0 {vdd if b else 0}" for q, b in a["side"].items()]
        else:
            first, up, down = c["start"]
            times = ([t_rise - PRE_LEAD_S * (len(up) - n) for n in range(len(up))]
                     + [t_fall - PRE_LEAD_S * (len(down) - n) for n in range(len(down))])
            for q in first:
                pts = _pre_pwl(first, up + down, times, q, vdd)
                lines.append(f"vside_{q.lower()}_{tag} {nodes[q]} 0 pwl("
                             + " ".join(f"{t:.6e} {vdd * b:g}" for t, b in pts) + ")")
        lines += [f"cload_{tag} {out} 0 {c['load_f']:.6e}",
                  _instance(tag, name, ports, cp["pins"], nodes)]
        vecs += [f"v({inp})", f"v({out})", f"i(vdd_{tag})", f"i(vin_{tag})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TMAX_S:.6e} {t_end:.6e} 0 {TMAX_S:.6e}",
              f"wrdata wave.txt {' '.join(vecs)}",
              f"echo {END_MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n", cs, (t_rise, t_rise_stop, t_fall, t_end)


def leakage_deck(p, name, netlist, ports):
    """The leakage deck of one cell (section 5.2): a copy per input state with its own
    supply source and DC inputs, nothing else between a node and ground; an `op` at gmin =
    leakage_gmin_max and one at GMIN_LOW_FACTOR times it."""
    cp = p["cells"][name]
    vdd = _values()["corners"][p["corner"]]["voltage_v"]
    gmin = _values()["liberty"]["leakage_gmin_max"]
    lines = [f"* uvkeep independent bench: {name} leakage, corner {p['corner']}",
             *_model_lines(p["corner"]),
             f'.include "{Path(netlist).resolve()}"',
             f".option gmin={gmin:g}"]
    for s, state in enumerate(cp["states"]):
        tag = f"s{s}"
        nodes = {q: f"{q.lower()}_{tag}" for q in cp["inputs"] + cp["outputs"]}
        lines.append(f"vdd_{tag} vpwr_{tag} 0 {vdd}")
        lines += [f"vi_{q.lower()}_{tag} {nodes[q]} 0 {vdd if b else 0}" for q, b in state.items()
                  if q in cp["inputs"]]
        lines.append(_instance(tag, name, ports, cp["pins"], nodes))
        # a state-holding cell's held outputs: the operating point is sought from them
        lines += [f".nodeset v({nodes[q]})={vdd if b else 0}" for q, b in state.items()
                  if q in cp["outputs"]]
    vecs = " ".join(f"i(vdd_s{s})" for s in range(len(cp["states"])))
    if cp.get("state"):
        vecs += " " + " ".join(f"v({q.lower()}_s{s})" for s in range(len(cp["states"]))
                               for q in cp["outputs"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "op", f"wrdata leak_max.txt {vecs}",
              f"option gmin={gmin * GMIN_LOW_FACTOR:g}",
              "op", f"wrdata leak_low.txt {vecs}",
              f"echo {END_MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- running

def _run_ngspice(deck, folder):
    """Run one deck in its own folder; raises CannotRun unless it reached its end cleanly."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise CannotRun("ngspice not found on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(deck)
    try:
        p = subprocess.run([exe, "-b", "bench.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           errors="replace", timeout=TIMEOUT_S,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise CannotRun(f"independent bench ran past its time limit of {TIMEOUT_S} s (run folder {folder})") from None
    (folder / "ngspice.out").write_text(p.stdout)
    if p.returncode != 0 or END_MARKER not in p.stdout:
        raise CannotRun(f"independent bench failed (exit {p.returncode}), see {folder}/ngspice.out")
    errs = [ln.strip() for ln in p.stdout.splitlines()
            if re.match(r"^\s*error\b", ln, re.I) or re.search(r"timestep too small|singular matrix", ln, re.I)]
    if errs:
        raise CannotRun(f"independent bench printed errors: {errs[0]} (see {folder}/ngspice.out)")
    return p.stdout


def read_waves(path):
    """{vector name: column} of a wrdata file with its names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"independent bench wrote no {path.name} ({path})")
    with open(path) as f:
        head = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise CannotRun(f"{path}: unreadable waveform ({e})") from None
    if data.shape[1] != len(head):
        raise CannotRun(f"{path}: {len(head)} names but {data.shape[1]} columns")
    return {n.lower(): data[:, k] for k, n in enumerate(head)}


def _column(w, name, path):
    if name not in w:
        raise CannotRun(f"{path}: no vector {name}")
    return w[name]


def crossing(t, y, level, t_from, t_to, direction):
    """First time in [t_from, t_to] at which y crosses `level` going `direction` (+1 up, -1
    down), by linear interpolation between time points."""
    m = (t >= t_from) & (t <= t_to)
    tt, yy = t[m], y[m]
    s = np.sign(yy - level)
    for n in range(1, len(tt)):
        if direction > 0 and s[n - 1] < 0 <= s[n] or direction < 0 and s[n - 1] > 0 >= s[n]:
            return tt[n - 1] + (level - yy[n - 1]) * (tt[n] - tt[n - 1]) / (yy[n] - yy[n - 1])
    raise CannotRun(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V "
                    f"in [{t_from:.4g}, {t_to:.4g}] s")


def trapezoid(t, y, t_from, t_to):
    """Trapezoid integral over [t_from, t_to], the end values interpolated."""
    m = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[m], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[m], [np.interp(t_to, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def _state_key(state):
    return tuple(sorted(state.items()))


def measure_edges(p, name, cs, times, w, leak_w, path="wave.txt"):
    """Figures of every copy from its waveforms: per arc, the sense, and per point the six
    table figures (file units, filed under the output edge the waveform shows); per input,
    rise and fall capacitance at the nominal point. leak_w: {state key: VPWR power (W)}."""
    h, cp = p["header"], p["cells"][name]
    vdd = _values()["corners"][p["corner"]]["voltage_v"]
    t = _column(w, "time", path)
    if len(times) == 3:                      # (t_rise, t_fall, t_end): no side changes
        times = (times[0], times[1], times[1], times[2])
    t_rise, t_rise_stop, t_fall, t_end = times
    arcs, caps = {}, {}
    for k, c in enumerate(cs):
        a = c["arc"]
        tag = f"t{k}"
        nodes = {q: f"{q.lower()}_{tag}" for q in cp["inputs"] + cp["outputs"]}
        vin = _column(w, f"v({nodes[a['related_pin']]})", path)
        vout = _column(w, f"v({nodes[a['pin']]})", path)
        isup = _column(w, f"i(vdd_{tag})", path)
        iin = _column(w, f"i(vin_{tag})", path)
        key = f"{a['related_pin']}->{a['pin']}"
        rec = arcs.setdefault(key, {"senses": set(), "points": {}})
        figs = rec["points"].setdefault(tuple(c["point"]), {})
        for edge, t0, t1, ramp in (("rise", t_rise, t_rise_stop, c["ramp_rise_s"]),
                                   ("fall", t_fall, t_end, c["ramp_fall_s"])):
            t_stop = t1 - END_MARGIN_S
            if c.get("start") is not None:       # the copy's own window (see copies)
                t_stop = min(t_stop, t0 + c["window_s"])
            before, after = np.interp(t0, t, vout), np.interp(t_stop, t, vout)
            if c.get("start") is not None:       # the held output, as the edge starts
                held = a["side"][edge]["held"][a["pin"]]
                if abs(before - vdd * held) > FINAL_TOL * vdd:
                    st = {**a["side"][edge]["side"], a["related_pin"]: 0 if edge == "rise" else 1,
                          **a["side"][edge]["held"]}
                    raise CannotRun(f"{name} copy {k} ({key}): not in the start state "
                                    + "&".join(q if v else "!" + q for q, v in st.items())
                                    + f" of the {a['related_pin']} {edge}: {a['pin']} at "
                                    f"{before:.4g} V at {t0 * 1e9:.3f} ns")
            if abs(after - before) < SWITCH_FRACTION * vdd:
                raise CannotRun(f"{name} copy {k} ({key}): output did not switch on the input {edge}")
            odir = 1 if after > before else -1
            oedge = "rise" if odir > 0 else "fall"
            rail = vdd if odir > 0 else 0.0
            if abs(after - rail) > FINAL_TOL * vdd:
                raise CannotRun(f"{name} copy {k} ({key}): output not settled at "
                                f"{t_stop * 1e9:.3f} ns ({after:.4g} V, rail {rail:g} V)")
            rec["senses"].add("positive_unate" if oedge == edge else "negative_unate")
            idir = 1 if edge == "rise" else -1
            t_in = crossing(t, vin, h[f"input_threshold_pct_{edge}"] * vdd, t0, t1, idir)
            t_out = crossing(t, vout, h[f"output_threshold_pct_{oedge}"] * vdd, t0, t1, odir)
            lo = crossing(t, vout, h[f"slew_lower_threshold_pct_{oedge}"] * vdd, t0, t1, odir)
            hi = crossing(t, vout, h[f"slew_upper_threshold_pct_{oedge}"] * vdd, t0, t1, odir)
            if c.get("start") is None:
                state = {**a["side"], a["related_pin"]: 1 if edge == "rise" else 0}
            else:                                 # the state after the edge, output switched
                state = {**a["side"][edge]["side"], a["related_pin"]: 1 if edge == "rise" else 0,
                         **{o: 1 - v for o, v in a["side"][edge]["held"].items()}}
            if _state_key(state) not in leak_w:
                raise CannotRun(f"{name} copy {k} ({key}): the state after the {edge}, "
                                f"{state}, is not one of the leakage bench's")
            p_leak = leak_w[_state_key(state)]
            e_sup = -vdd * trapezoid(t, isup, t0, t_stop)
            e_int = e_sup - p_leak * (t_stop - t0) - 0.5 * c["load_f"] * vdd ** 2
            figs[f"cell_{oedge}"] = (t_out - t_in) / h["time_s"]
            figs[f"{oedge}_transition"] = abs(hi - lo) / h["slew_derate"] / h["time_s"]
            figs[f"{oedge}_power"] = e_int / h["energy_j"]
            if tuple(c["point"]) == nominal(h, _cell(name)):
                q = trapezoid(t, iin, t0, t0 + ramp)
                caps.setdefault(a["related_pin"], {})[edge] = abs(q) / vdd / h["cap_f"]
    for rec in arcs.values():
        s = rec.pop("senses")
        rec["sense"] = s.pop() if len(s) == 1 else "non_unate"
    return arcs, caps


def _cell(name):
    from uvkeep.cells import cell as manifest_cell
    return manifest_cell(name)


def _now(fn, *args):
    """A finished future of fn(*args): measure_cell's runs when no pool is given."""
    from concurrent.futures import Future
    f = Future()
    try:
        f.set_result(fn(*args))
    except Exception as e:  # held for .result(), as a pool's future holds it
        f.set_exception(e)
    return f


def transient_runs(p, name):
    """[(folder name, arcs)] of a cell's transient runs: one for all the arcs of a
    combinational cell, one per arc of a state-holding cell (its copies run longer, and the
    runs can share the workers)."""
    cp = p["cells"][name]
    if not cp["arcs"]:
        return []
    if not cp.get("state"):
        return [("transient", None)]
    return [(f"transient_{a['related_pin']}_{a['pin']}", [a]) for a in cp["arcs"]]


def measure_cell(p, name, gds, workdir, submit=None):
    """Every figure of one cell: {"arcs", "capacitance", "leakage"} (file units). submit:
    how to run each step (fn, *args) -> future (default: at once, in this thread)."""
    submit = submit or _now
    cp = p["cells"][name]
    workdir = Path(workdir)
    net = submit(extract, gds, name, p["corner"], workdir / "extract").result()
    ports = subckt_ports(net, name)
    vdd = _values()["corners"][p["corner"]]["voltage_v"]
    h = p["header"]
    run = workdir / name
    steps = [submit(_run_ngspice, leakage_deck(p, name, net, ports), run / "leakage")]
    decks = []
    for folder, arcs in transient_runs(p, name):
        deck, cs, times = transient_deck(p, name, net, ports, arcs)
        decks.append((folder, cs, times))
        steps.append(submit(_run_ngspice, deck, run / folder))
    for f in steps:
        f.result()
    hi, lo = (read_waves(run / "leakage" / f) for f in ("leak_max.txt", "leak_low.txt"))
    leakage, leak_w = [], {}
    for s, state in enumerate(cp["states"]):
        v = f"i(vdd_s{s})"
        w_hi = -float(_column(hi, v, run / "leakage" / "leak_max.txt")[0]) * vdd + 0.0    # + 0.0: no -0.0
        w_lo = -float(_column(lo, v, run / "leakage" / "leak_low.txt")[0]) * vdd + 0.0
        if cp.get("state"):                   # each copy in its own state at both gmin
            for q in cp["outputs"]:
                for waves, f in ((hi, "leak_max.txt"), (lo, "leak_low.txt")):
                    level = float(_column(waves, f"v({q.lower()}_s{s})", run / "leakage" / f)[0])
                    if abs(level - vdd * state[q]) > FINAL_TOL * vdd:
                        raise CannotRun(f"{name} leakage ({f}): the copy of state "
                                        + "&".join(x if b else "!" + x for x, b in state.items())
                                        + f" settled with {q} at {level:.4g} V")
        leak_w[_state_key(state)] = w_hi          # the transient runs at leakage_gmin_max
        leakage.append({"state": state, "value": w_lo / h["leakage_w"],
                        "at_gmin_max": w_hi / h["leakage_w"]})
    out = {"leakage": leakage, "arcs": {}, "capacitance": {}}
    for folder, cs, times in decks:
        w = read_waves(run / folder / "wave.txt")
        arcs, caps = measure_edges(p, name, cs, times, w, leak_w, run / folder / "wave.txt")
        out["arcs"].update(arcs)
        for pin, c in caps.items():
            out["capacitance"].setdefault(pin, {}).update(c)
    return out


def measure(p, layouts, workdir, jobs=2):
    """The bench's figures for a plan: {cell: measure_cell(...)}. layouts: {cell: GDS path}.
    Every extraction and ngspice run of every cell shares one pool of `jobs` workers, each
    run in its own folder."""
    missing = [n for n in p["cells"] if n not in layouts]
    if missing:
        raise CannotRun(f"no layout for {', '.join(missing)}")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool, \
            ThreadPoolExecutor(max_workers=max(1, len(p["cells"]))) as cells:
        futs = {n: cells.submit(measure_cell, p, n, layouts[n], workdir, pool.submit)
                for n in p["cells"]}
        return {n: f.result() for n, f in futs.items()}


def _code_digest():
    h = hashlib.sha256()
    for f in (Path(__file__), SCRIPT):
        h.update(f.read_bytes())
    return h.hexdigest()


def cache_key(p, layouts):
    """A key on every input of the bench's figures: the plan (header, points, states), the
    shapes of each cell, the bench's code and script, the values table, the kit's place."""
    from uvkeep.template import spec_dir
    h = hashlib.sha256(json.dumps(p, sort_keys=True).encode())
    for n in sorted(p["cells"]):
        h.update(n.encode())
        h.update(layout_digest(layouts[n], n).encode())
    h.update(_code_digest().encode())
    h.update((spec_dir() / "values.yaml").read_bytes())
    h.update(os.environ.get("PDK_ROOT", "").encode())
    return h.hexdigest()[:16]


@dataclass
class Measurements:
    """The bench's figures for one Liberty file's plan."""
    plan: dict
    cells: dict

    @property
    def corner(self):
        return self.plan["corner"]


def measured(lib, corner, where, layouts, workdir, jobs=2):
    """Measurements for the plan of a parsed Liberty file, made once per cache key: a second
    call with the same plan and shapes reuses the first call's figures."""
    p = plan(lib, corner, where)
    key = cache_key(p, layouts)
    d = Path(workdir) / f"{corner}__{key}"
    f = d / "measurements.pickle"
    if not f.is_file():
        cells = measure(p, layouts, d, jobs)
        tmp = f.with_suffix(".tmp")
        tmp.write_bytes(pickle.dumps(Measurements(p, cells)))
        tmp.replace(f)
    return pickle.loads(f.read_bytes())


# ----------------------------------------------------------------------------- comparison

@dataclass
class Compared:
    """One figure of the file against the bench's."""
    kind: str            # table type or figure name (for the worst deviation per kind)
    where: str
    committed: float
    reference: float
    tol: float           # in the figure's unit
    unit: str
    time_s: float = 0.0  # the time unit in seconds, for time figures (ps in the verdict)

    @property
    def ok(self):
        return abs(self.committed - self.reference) <= self.tol

    @property
    def rel(self):
        d = abs(self.committed - self.reference)
        return d / abs(self.reference) if self.reference else (0.0 if d == 0 else float("inf"))

    def line(self):
        d = self.committed - self.reference
        pct = d / abs(self.reference) * 100 if self.reference else float("inf") * (1 if d >= 0 else -1)
        extra = f", {d * self.time_s * 1e12:+.2f} ps" if self.time_s else ""
        return (f"{self.where}: {self.committed:.6g} {self.unit} vs re-simulated "
                f"{self.reference:.6g} {self.unit} ({pct:+.2f}%{extra})")


def energy_tolerance(h, ref):
    return max(ENERGY_REL * abs(ref), ENERGY_ABS_PJ * 1e-12 / h["energy_j"])


def leakage_tolerance(h, corner, rec):
    """Tolerance of one state's leakage (file units): see LEAK_REL."""
    v = _values()
    gmin, vdd = v["liberty"]["leakage_gmin_max"], v["corners"][corner]["voltage_v"]
    return (LEAK_REL * abs(rec["value"]) + abs(rec["at_gmin_max"] - rec["value"])
            + gmin * vdd ** 2 / h["leakage_w"])


def _when_states(expr, states, where):
    """The states in which a `when` expression holds."""
    try:
        f = _function(expr)
        return [s for s in states if _value(f, s)]
    except CannotRun:
        raise
    except Exception:
        raise CannotRun(f"{where}: when {expr!r} is not a function of the cell's inputs") from None


def uncovered(done, wanted):
    """What plan `wanted` needs that the figures of plan `done` lack (None if nothing): the
    same corner and header, and for each cell the same pins, states and side inputs, and
    every point of every arc."""
    if done["corner"] != wanted["corner"]:
        return f"they are of corner {done['corner']}, not {wanted['corner']}"
    if done["header"] != wanted["header"]:
        diff = sorted(k for k in wanted["header"] if done["header"].get(k) != wanted["header"][k])
        return f"they were measured under another header ({', '.join(diff)})"
    for name, cw in wanted["cells"].items():
        cd = done["cells"].get(name)
        if cd is None:
            return f"no figures of cell {name}"
        if any(cd[k] != cw[k] for k in ("drive", "inputs", "outputs", "pins", "states")):
            return f"cell {name} was measured with other pins or states"
        arcs = {(a["related_pin"], a["pin"]): a for a in cd["arcs"]}
        for a in cw["arcs"]:
            got = arcs.get((a["related_pin"], a["pin"]))
            if got is None or got["side"] != a["side"]:
                return f"no figures of {name} {a['related_pin']}->{a['pin']}"
            lack = [pt for pt in a["points"] if tuple(pt) not in {tuple(x) for x in got["points"]}]
            if lack:
                return (f"no figures of {name} {a['related_pin']}->{a['pin']} at transition "
                        f"{lack[0][0]:g}, load {lack[0][1]:g}")
    return None


def compare(lib, meas, where):
    """The file's figures against the bench's: (Compared items, failure lines). Each table of
    each arc at the nominal point (interpolated as STA does) and at its four corners; timing_sense; rise, fall and mean input capacitance; leakage per `when` state
    and cell_leakage_power; max_capacitance and max_transition against their definitions."""
    from uvkeep.views.liberty import interpolate
    p = plan(lib, meas.corner, where)
    gap = uncovered(meas.plan, p)
    if gap:
        raise CannotRun(f"{where}: the independent figures do not cover this file: {gap}")
    h = p["header"]
    rel_t, abs_t = time_tolerance()
    tu, cu, eu, lu = (unit_word(h, q) for q in ("time", "cap", "energy", "leakage"))
    items, fails = [], []
    max_tran = _values()["liberty"]["default_max_transition_ns"] * 1e-9 / h["time_s"]

    def definition(kind, w, got, want, text):
        if got is None:
            fails.append(f"{w}: no {kind}")
        elif abs(got - want) > DEFINITION_REL * abs(want):
            fails.append(f"{w}: {got:.6g} vs {text} {want:.6g}")

    definition("default_max_transition", "library default_max_transition",
               _attr(lib, "default_max_transition"), max_tran,
               f"values table default_max_transition_ns, in {tu},")
    for cg in lib.get_groups("cell"):
        name = _name(cg)
        cp, got = p["cells"][name], meas.cells[name]
        in_file = file_arcs(cg)
        bench_arcs = {(a["related_pin"], a["pin"]) for a in cp["arcs"]}
        for rel, pin in in_file:
            if (rel, pin) not in bench_arcs:
                fails.append(f"{name} {rel}->{pin}: a timing group the cell's function has no arc for")
        for a in cp["arcs"]:
            rel, pin = a["related_pin"], a["pin"]
            key = f"{rel}->{pin}"
            if (rel, pin) not in in_file:
                fails.append(f"{name} {key}: the cell's function has this arc; the file has no timing group for it")
                continue
            m = got["arcs"][key]
            for pg in cg.get_groups("pin"):
                if _name(pg) != pin:
                    continue
                for g in pg.get_groups("timing"):
                    if str(_attr(g, "related_pin")).strip('"') == rel:
                        sense = str(_attr(g, "timing_sense"))
                        if sense != m["sense"]:
                            fails.append(f"{name} {key} timing_sense: {sense} vs re-simulated {m['sense']}")
            nom = nominal(h, _cell(name))
            for kind in TABLE_KINDS:
                t = file_table(cg, pin, rel, kind)
                if t is None:
                    fails.append(f"{name} {key}: no {kind} table")
                    continue
                i1, i2, vals = t
                if len(i1) < 2 or len(i2) < 2:
                    fails.append(f"{name} {key} {kind}: a {len(i1)} x {len(i2)} table, too small to "
                                 "interpolate at the nominal point")
                    continue
                pts = [((i, j), (float(i1[i]), float(i2[j])), float(vals[i][j]))
                       for i, j in dict.fromkeys(table_corners(i1, i2))]
                pts.append(("nominal", nom, interpolate(i1, i2, vals, *nom)))
                for pos, point, value in pts:
                    figs = m["points"].get(tuple(point), {})
                    if kind not in figs:
                        fails.append(f"{name} {key} {kind}: the bench's output never made this edge "
                                     f"at transition {point[0]:g}, load {point[1]:g}")
                        continue
                    ref = figs[kind]
                    w = (f"{name} {key} {kind}[{pos[0]}][{pos[1]}]" if pos != "nominal" else
                         f"{name} {key} {kind} at the nominal point ({point[0]:g} {tu}, {point[1]:g} {cu})")
                    if kind in TIME_KINDS:
                        tol = max(rel_t * abs(ref), abs_t / h["time_s"])
                        items.append(Compared(kind, w, value, ref, tol, tu, h["time_s"]))
                    else:
                        items.append(Compared(kind, w, value, ref, energy_tolerance(h, ref), eu))
            for pg in cg.get_groups("pin"):
                if _name(pg) == pin:
                    idx2 = [x for kind in TIME_KINDS if (t := file_table(cg, pin, rel, kind)) is not None
                            for x in t[1]]
                    if idx2:
                        definition("max_capacitance", f"{name} pin {pin} max_capacitance",
                                   _attr(pg, "max_capacitance"), max(idx2),
                                   f"the largest load of its own index ({cu})")
        for pg in cg.get_groups("pin"):
            pin = _name(pg)
            if pin not in cp["pins"]:
                fails.append(f"{name} pin {pin}: not a pin of the cell manifest")
                continue
            definition("max_transition", f"{name} pin {pin} max_transition", _attr(pg, "max_transition"),
                       max_tran, f"values table default_max_transition_ns, in {tu},")
            if pin not in cp["inputs"]:
                continue
            caps = got["capacitance"].get(pin)
            if caps is None:
                fails.append(f"{name} pin {pin}: the bench measured no capacitance (no arc from it)")
                continue
            want = {"rise_capacitance": caps["rise"], "fall_capacitance": caps["fall"],
                    "capacitance": 0.5 * (caps["rise"] + caps["fall"])}
            for k, ref in want.items():
                v = _attr(pg, k)
                if v is None:
                    fails.append(f"{name} pin {pin}: no {k}")
                    continue
                items.append(Compared(k, f"{name} pin {pin} {k}", float(v), ref, CAP_REL * abs(ref), cu))
        recs = got["leakage"]
        for g in cg.get_groups("leakage_power"):
            when = _attr(g, "when")
            w = f'{name} leakage_power when "{str(when).strip(chr(34))}"'
            if when is None:
                fails.append(f"{name} leakage_power: no when")
                continue
            hit = _when_states(str(when).strip('"'), cp["states"], w)
            if len(hit) != 1:
                fails.append(f"{w}: holds in {len(hit)} input states, not one")
                continue
            rec = next(r for r in recs if r["state"] == hit[0])
            v = _attr(g, "value")
            if v is None:
                fails.append(f"{w}: no value")
                continue
            items.append(Compared("leakage_power", w, float(v), rec["value"],
                                  leakage_tolerance(h, p["corner"], rec), lu))
        whens = [str(_attr(g, "when")).strip('"') for g in cg.get_groups("leakage_power")]
        if cp["inputs"]:
            for s in cp["states"]:
                if not any(s in _when_states(x, cp["states"], name) for x in whens):
                    fails.append(f"{name}: no leakage_power for the input state "
                                 + "&".join(q if b else "!" + q for q, b in s.items()))
        v = _attr(cg, "cell_leakage_power")
        if v is None:
            fails.append(f"{name}: no cell_leakage_power")
        else:
            mean = sum(r["value"] for r in recs) / len(recs)
            tol = sum(leakage_tolerance(h, p["corner"], r) for r in recs) / len(recs)
            items.append(Compared("cell_leakage_power", f"{name} cell_leakage_power (mean over the "
                                  "input states)", float(v), mean, tol, lu))
    fails += [x.line() for x in items if not x.ok]
    return items, fails
