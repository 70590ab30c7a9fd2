"""The characteriser: ngspice benches on a cell's extracted netlist that fill the Liberty
tables (uvkeep library specification, sections 4.7, 5.1 and 5.2).

Sessions: one ngspice session per (cell, corner, arc, input edge), loading the model
library once and stepping through every table point in its .control block (alterparam,
reset, tran, meas); one session per (cell, corner) for leakage (one `op` per input state).

Definitions (the Liberty header states the same thresholds):
- input ramp: linear, full swing in input_transition / 0.6, so that its 20-80% time equals
  the index value (slew thresholds 20/80, slew_derate_from_library 1.0);
- delay: input 50% to output 50%; transition: output 20-80%;
- internal energy (rise_power / fall_power, pJ): energy drawn from VPWR over the window,
  less the leakage of the settled state over the window, less C_load*V^2/2. This is the
  split the kit's own libraries use: the output-rise figure keeps the half of C*V^2 that is
  dissipated in the pull-up, the output-fall figure loses the half that was stored, so each
  rise+fall pair sums to the cell's internal energy alone and OpenSTA adds the load's
  switching power (C*V^2/2 per transition) itself;
- input capacitance: charge the input source delivers during its ramp, over VDD, at the
  nominal point (values table liberty.nominal_point), for the rising and the falling edge;
- leakage: power drawn from VPWR at the DC operating point of each input state.

A cell that holds state (manifest timing "state", such as C2_1) has its arcs from its
next-state rule (uvkeep.cells.logic): for each input and edge, the side inputs and the held
output from which that edge switches the output (C2_1: Y rises from A rising while B is high
and Y low, falls from A falling while B is low and Y high). Each of its benches first drives
the cell into that state: the inputs start at a vector that forces the held output, then
change one at a time (each a STATE_PRE_RAMP_NS ramp, STATE_PRE_STEP_NS apart) to the start
state, and a measurement at the measured edge checks that every output is at its held rail
within FINAL_TOL of VDD; a bench that is not there cannot run (CannotRun names the bench,
the point and the state). Its leakage is read for every stable state (six for C2_1, `when`
naming the output too), one copy of the cell per state in one `op`, each output started at
its held value by a .nodeset and checked at the operating point.

A request names a manifest cell, or gives a cell description (uvkeep.cells.Cell) of a
cell outside the manifest, such as the kit's nearest cell that a datasheet sets beside a
uvkeep cell on this bench (specification 1.5): its pins in its netlist's order, their
directions and its function. Bulk pins VPB and VNB, which the kit's cells declare, are tied
to VPWR and VGND. A request may ask for a few points (input transition, load) instead of
the whole tables: one session per arc and input edge still, each simulating those points
and the nominal point only, and the leakage session may be left out.
"""

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from uvkeep.cells import cell as manifest_cell, logic
from uvkeep.char import ngspice
from uvkeep.signoff import CannotRun
from uvkeep.template import values

T_DELAY_NS = 0.1           # input edge starts here
SETTLE_NS = 1.0            # settling time after the input ramp ends, plus a load term
SETTLE_NS_PER_PF_X1 = 120.0   # per pF of load per unit of drive
END_MARGIN_NS = 0.01       # windows end this far before the last time point
# An output must end within this fraction of VDD of its rail. One that ends d*VDD short
# leaves the charge C*d*VDD, drawn at VDD, out of the energy window: d*C*VDD^2, or 2d of
# the C*VDD^2/2 an energy figure carries at large loads. 0.2% keeps that part, which
# hangs on where the window ends, at 0.4%: under the 1% between a committed figure and
# a regenerated one (values table, consistency.liberty_regenerated_rel).
FINAL_TOL = 0.002
# The benches of a state-holding cell: each input change that drives the cell into the
# arc's start state is a ramp of STATE_PRE_RAMP_NS, the first at STATE_PRE_NS and the next
# STATE_PRE_STEP_NS later; the measured edge comes STATE_PRE_STEP_NS after the last, once
# the cell's inner nodes have settled (the energy window starts there).
STATE_PRE_NS = 0.05
STATE_PRE_RAMP_NS = 0.02
STATE_PRE_STEP_NS = 0.15
# Their windows: STATE_SETTLE_NS after the input ramp, and a load term. After a C-element's
# output has settled its supply current keeps a tail that decays about as 1/t (C2_1's
# schematic netlist: about 20 nA at 2 ns, 2 nA at 10 ns), so its smallest energies grow by
# about 1% per decade of window: 3 ns takes them to within 1% of a 10 ns window (C2_1
# extracted, tt_025C_1v80, rise_power at 0.01 ns and 0.0005 pF, 2026-12-17). With 40 ns
# per pF of load every point settles within FINAL_TOL with a margin (C2_1 extracted settled
# at most 2.3 ns after the ramp, at 0.06 pF at ss_100C_1v60), where the combinational
# benches' 120 keeps INV_2's figures where they were made. Their step: a twentieth of the
# input ramp or 0.2 ns per pF of load (a fortieth of C2_1's output 20-80% time at that
# load, about 8 ns per pF), whichever is smaller, and 2 ps at least; against 1 ps steps it
# moved no delay by more than 0.05%, no transition by more than 0.09% and no supply charge
# by more than 0.06% (C2_1 extracted, tt_025C_1v80, every point of the A->Y rise and fall
# tables, 2026-12-17).
STATE_SETTLE_NS = 3.0
STATE_SETTLE_NS_PER_PF_X1 = 40.0
STATE_STEP_NS_PER_PF_X1 = 0.2
STATE_STEP_MIN_NS = 0.002


@dataclass(frozen=True)
class Arc:
    related_pin: str       # input
    pin: str               # output
    sense: str             # positive_unate / negative_unate / non_unate
    side: tuple            # ((pin, 0/1), ...) side inputs that sensitise the arc
    starts: tuple = ()     # a state-holding cell's: (("rise", logic.EdgeStart), ("fall", ...))

    def start(self, edge):
        """The start (side inputs, held outputs) of the bench of one input edge, or None for
        a combinational cell's arc (its side inputs hold for both edges)."""
        return dict(self.starts).get(edge)


def _func(expr):
    from liberty.boolean_functions import parse_boolean_function
    return parse_boolean_function(expr)


def _evaluate(f, assignment):
    import sympy
    sym = {s: bool(assignment[str(s)]) for s in f.free_symbols}
    v = f.subs(sym)
    if v not in (sympy.true, sympy.false):
        raise ValueError(f"function {f} not decided by {assignment}")
    return int(bool(v))


def timing_arcs(c):
    """Arcs of a cell from its manifest function: of a combinational cell, each with the
    first side assignment that sensitises it and its unateness over all side assignments;
    of a state-holding cell, state_arcs."""
    if c.timing == "state":
        return state_arcs(c)
    arcs = []
    for out, expr in c.function.items():
        f = _func(expr)
        used = {str(s) for s in f.free_symbols}
        unknown = used - set(c.inputs)
        if unknown:
            raise ValueError(f"{c.name}: function of {out} names unknown pins {sorted(unknown)}")
        for inp in [p for p in c.inputs if p in used]:
            others = [p for p in c.inputs if p != inp]
            senses, first = set(), None
            for bits in itertools.product((0, 1), repeat=len(others)):
                a = dict(zip(others, bits))
                lo, hi = _evaluate(f, {**a, inp: 0}), _evaluate(f, {**a, inp: 1})
                if lo == hi:
                    continue
                senses.add("positive_unate" if hi > lo else "negative_unate")
                if first is None:
                    first = tuple(sorted(a.items()))
            if not senses:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(Arc(inp, out, sense, first))
    return arcs


def state_arcs(c):
    """Arcs of a state-holding cell: each input on which an output's next-state rule
    depends, with the one start per input edge (logic.edge_starts) from which the edge
    switches the output; positive_unate when the output follows the input on both edges,
    negative_unate when it opposes it on both. An edge with no start, or with more than one
    (a timing group without `when` could not say which it describes), is an error."""
    logic.require(c)
    arcs = []
    for out, expr in c.function.items():
        for inp in [p for p in c.inputs if p in logic.names(expr)]:
            starts, follows = [], set()
            for edge in ("rise", "fall"):
                found = logic.edge_starts(c, inp, out, edge)
                if len(found) != 1:
                    raise ValueError(f"{c.name} {inp}->{out}: {len(found)} start states switch {out} "
                                     f"on {inp} {edge}; a bench needs exactly one")
                starts.append((edge, found[0]))
                held = dict(found[0].held)[out]
                follows.add((held == 0) == (edge == "rise"))
            sense = ("positive_unate" if follows == {True} else
                     "negative_unate" if follows == {False} else "non_unate")
            arcs.append(Arc(inp, out, sense, starts[0][1].side, tuple(starts)))
    return arcs


def leakage_states(c):
    """Every input state, with its Liberty `when` string (no `when` for a cell without
    inputs); of a state-holding cell, every stable state (logic.states) with its `when`,
    which names the outputs too."""
    if c.timing == "state":
        return [(s, logic.when(c, s)) for s in logic.states(c)]
    states = []
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        a = dict(zip(c.inputs, bits))
        when = "&".join(p if v else "!" + p for p, v in a.items())
        states.append((a, when))
    return states


def table_index(drive):
    lib = values()["liberty"]
    return (list(lib["input_transition_ns"]),
            [round(b * drive, 9) for b in lib["output_load_base_pf"]])


def nominal_point(drive):
    n = values()["liberty"]["nominal_point"]
    return n["input_transition_ns"], round(n["output_load_pf_per_drive"] * drive, 9)


def max_capacitance(load_index):
    """max_capacitance of an output: the largest load of its own index (values table)."""
    if not load_index:
        raise ValueError("empty load index")
    return max(load_index)


def _node(pin):
    return "n_" + pin.lower()


# Supply and bulk pins and the bench's node each is tied to.
SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpwr", "VNB": "vgnd"}


def _instance(c):
    nodes = []
    for p in c.pins:
        nodes.append(SUPPLY_NODES.get(p) or _node(p))
    return f"xdut {' '.join(nodes)} {c.name}"


def _header(c, corner_name, netlist, title):
    cn = ngspice.corner(corner_name)
    return [f"* uvkeep characterisation: {c.name} {title}, corner {corner_name}",
            *ngspice.model_lines(corner_name),
            f'.include "{Path(netlist).resolve()}"',
            f"vpwr vpwr 0 {cn['voltage_v']}",
            "vgnd vgnd 0 0",
            _instance(c)]


def _window(tin_ns, load_pf, drive, t_edge=T_DELAY_NS, state=False):
    """(ramp, stop time, time step) of one point, in ns. A state-holding cell's benches run
    several times the devices of an inverter's and start later (t_edge); their windows
    last STATE_SETTLE_NS and STATE_SETTLE_NS_PER_PF_X1 after the ramp, and their step is
    the smaller of a twentieth of the ramp and STATE_STEP_NS_PER_PF_X1 times the load, at
    least STATE_STEP_MIN_NS; the settling limit (FINAL_TOL) still fails a point whose output
    has not reached its rail."""
    ramp = tin_ns / 0.6
    if not state:
        tstop = t_edge + ramp + SETTLE_NS + SETTLE_NS_PER_PF_X1 * load_pf / max(drive, 1)
        step = min(1e-3, ramp / 20)
    else:
        tstop = t_edge + ramp + STATE_SETTLE_NS + STATE_SETTLE_NS_PER_PF_X1 * load_pf / max(drive, 1)
        step = max(STATE_STEP_MIN_NS, min(ramp / 20, STATE_STEP_NS_PER_PF_X1 * load_pf / max(drive, 1)))
    return round(ramp, 6), round(tstop, 3), round(step, 6)


def start_vectors(c, arc, edge):
    """The input vectors that drive a state-holding cell into the start of one arc and edge
    (logic.approach): the first holds from the operating point on, each next one follows
    STATE_PRE_STEP_NS after the last. The measured input keeps its starting value."""
    st = arc.start(edge)
    v0 = 0 if edge == "rise" else 1
    vecs = logic.approach(c, {**dict(st.side), arc.related_pin: v0}, dict(st.held))
    if any(v[arc.related_pin] != v0 for v in vecs):
        raise ValueError(f"{c.name} {arc.related_pin}->{arc.pin} {edge}: the way into the start "
                         f"state moves {arc.related_pin} itself")
    return vecs


def start_edge_time(vecs):
    """The time (ns) of a state bench's measured edge after the start vectors `vecs`."""
    return round(STATE_PRE_NS + (len(vecs) - 1) * STATE_PRE_STEP_NS, 6)


def _start_pwl(vecs, pin, vdd):
    """The PWL of one side input over the start vectors."""
    pts = [(0.0, vecs[0][pin])]
    for k in range(1, len(vecs)):
        if vecs[k][pin] != vecs[k - 1][pin]:
            t = STATE_PRE_NS + (k - 1) * STATE_PRE_STEP_NS
            pts += [(t, vecs[k - 1][pin]), (t + STATE_PRE_RAMP_NS, vecs[k][pin])]
    return " ".join(f"{round(t, 6)}n {vdd * b:g}" for t, b in pts)


def arc_deck(c, arc, edge, corner_name, netlist, at=None):
    """Deck of one session: `edge` is the input edge ('rise' or 'fall'); returns
    (deck text, expected names, point list, output edge, time of the measured input edge
    in ns). at: the (input transition ns, load pF) points to simulate instead of the table
    grid (None: the grid); the nominal point is always simulated last. A state-holding
    cell's bench first drives it into the arc's start state (start_vectors) and measures
    its held outputs just before the measured edge (b<point>_<output>)."""
    vdd = ngspice.corner(corner_name)["voltage_v"]
    out_edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    if arc.sense == "non_unate":
        raise NotImplementedError("non_unate arcs need a side-input choice per edge")
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    idx1, idx2 = table_index(c.drive)
    nom = nominal_point(c.drive)
    start = arc.start(edge)
    if start is not None:
        vecs = start_vectors(c, arc, edge)
        t_edge = start_edge_time(vecs)
    else:
        t_edge = T_DELAY_NS
    lines = _header(c, corner_name, netlist, f"arc {arc.related_pin}->{arc.pin} input {edge}")
    lines += [f".param tin={nom[0]}n cl={nom[1]}p",
              f"vin {_node(arc.related_pin)} 0 pulse({v0} {v1} {t_edge}n {{tin/0.6}} {{tin/0.6}} 1 2)",
              f"cload {_node(arc.pin)} 0 {{cl}}"]
    if start is None:
        for p, v in arc.side:
            lines.append(f"vside_{p.lower()} {_node(p)} 0 {vdd if v else 0.0}")
    else:
        lines.append("* into the start state " + logic.when(c, {**vecs[-1], **dict(start.held)})
                     + " from " + " then ".join(logic.when(c, v) for v in vecs))
        for p in [q for q in c.inputs if q != arc.related_pin]:
            lines.append(f"vside_{p.lower()} {_node(p)} 0 pwl({_start_pwl(vecs, p, vdd)})")
    y, a = _node(arc.pin), _node(arc.related_pin)
    lo, hi = 0.2 * vdd, 0.8 * vdd
    tr_from, tr_to = (lo, hi) if out_edge == "rise" else (hi, lo)
    ctl, expected, points = [".control"], [], []
    if at is None:
        grid = [(i, j, t, l) for i, t in enumerate(idx1) for j, l in enumerate(idx2)]
    else:
        grid = [("p", k, t, l) for k, (t, l) in enumerate(at)]
    for i, j, tin, load in grid + [("n", "", nom[0], nom[1])]:
        k = f"{i}{j}"
        ramp, tstop, step = _window(tin, load, c.drive, t_edge, state=start is not None)
        tend = round(tstop - END_MARGIN_NS, 6)
        ctl += ["destroy all",
                f"alterparam tin={tin}n", f"alterparam cl={load}p", "reset",
                f"tran {step}n {tstop}n 0 {step}n",
                f"meas tran d{k} trig v({a}) val={vdd / 2} {edge}=1 targ v({y}) val={vdd / 2} {out_edge}=1",
                f"meas tran s{k} trig v({y}) val={tr_from} {out_edge}=1 targ v({y}) val={tr_to} {out_edge}=1",
                f"meas tran q{k} integ i(vpwr) from={t_edge}n to={tend}n",
                f"meas tran l{k} find i(vpwr) at={tend}n",
                f"meas tran y{k} find v({y}) at={tend}n",
                f"meas tran c{k} integ i(vin) from={t_edge}n to={round(t_edge + ramp, 6)}n"]
        names = [f"{m}{k}" for m in "dsqlyc"]
        if start is not None:     # the held outputs, just before the measured edge
            for o, _ in start.held:
                ctl.append(f"meas tran b{k}_{o.lower()} find v({_node(o)}) at={t_edge}n")
                names.append(f"b{k}_{o.lower()}")
        ctl += [f'echo "RES {n} $&{n}"' for n in names]
        expected += names
        points.append((i, j, tin, load, tend))
    ctl += ['echo "RES done 1"', ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", expected, points, out_edge, t_edge


def leakage_gmin():
    """ngspice's gmin in the leakage bench: the values table's largest allowed (section 5.2),
    so that the conductance ngspice puts across every junction stays far below an off
    stack's (ngspice's default, 1e-12 S, would add a picoampere per volt per junction)."""
    g = float(values()["liberty"]["leakage_gmin_max"])
    if not 0 < g <= 1e-12:
        raise ValueError(f"liberty.leakage_gmin_max {g} is not a conductance below ngspice's default")
    return g


def leakage_deck(c, corner_name, netlist):
    """One DC operating point per input state, with nothing added between a node and ground
    beyond the devices and their parasitics (section 5.2): each output is held by the cell
    itself, and gmin is the values table's."""
    vdd = ngspice.corner(corner_name)["voltage_v"]
    lines = _header(c, corner_name, netlist, "leakage")
    lines.append(f".options gmin={leakage_gmin():g}")
    for p in c.inputs:
        lines.append(f"vin_{p.lower()} {_node(p)} 0 0")
    ctl, expected = [".control"], []
    for s, (a, _) in enumerate(leakage_states(c)):
        ctl += ["destroy all"]
        ctl += [f"alter vin_{p.lower()} dc = {vdd if v else 0.0}" for p, v in a.items()]
        ctl += ["op", f"let k{s} = -i(vpwr)", f'echo "RES k{s} $&k{s}"']
        expected.append(f"k{s}")
    ctl += ['echo "RES done 1"', ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", expected


def state_leakage_deck(c, corner_name, netlist):
    """The leakage deck of a state-holding cell (section 5.2, as leakage_deck): one copy of
    the cell per stable state, each with its own supply source and DC inputs, every output
    started at its held value by a .nodeset (the bistable hold states have two operating
    points), and one `op`; nothing else between a node and ground, gmin the values table's.
    Each output's level at the operating point is measured (o<state>_<output>) so that a
    copy that settled in the other state cannot pass for it."""
    vdd = ngspice.corner(corner_name)["voltage_v"]
    lines = [f"* uvkeep characterisation: {c.name} leakage of its stable states, corner {corner_name}",
             *ngspice.model_lines(corner_name),
             f'.include "{Path(netlist).resolve()}"',
             "vgnd vgnd 0 0",
             f".options gmin={leakage_gmin():g}"]
    ctl, expected = [".control", "op"], []
    for s, (st, when) in enumerate(leakage_states(c)):
        supply = {"VPWR": f"vpwr_s{s}", "VPB": f"vpwr_s{s}", "VGND": "vgnd", "VNB": "vgnd"}
        node = {p: f"{_node(p)}_s{s}" for p in c.inputs + c.outputs}
        lines += [f"* state {s}: {when}", f"vpwr_s{s} vpwr_s{s} 0 {vdd}"]
        lines += [f"vin_{p.lower()}_s{s} {node[p]} 0 {vdd if st[p] else 0.0}" for p in c.inputs]
        lines.append(f"xdut_s{s} {' '.join(supply.get(p) or node[p] for p in c.pins)} {c.name}")
        lines += [f".nodeset v({node[p]})={vdd if st[p] else 0.0}" for p in c.outputs]
        ctl += [f"let k{s} = -i(vpwr_s{s})", f'echo "RES k{s} $&k{s}"']
        expected.append(f"k{s}")
        for p in c.outputs:
            ctl += [f"let o{s}_{p.lower()} = v({node[p]})", f'echo "RES o{s}_{p.lower()} $&o{s}_{p.lower()}"']
            expected.append(f"o{s}_{p.lower()}")
    ctl += ['echo "RES done 1"', ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", expected


def check_start(what, c, state, measured, vdd):
    """Raise CannotRun unless every output of `state` lies within FINAL_TOL of VDD of its
    rail in `measured` ({output: volts}): the bench `what` did not start where it says."""
    bad = [f"{o} at {measured[o]:.4g} V" for o in c.outputs if o in state
           and abs(measured[o] - (vdd if state[o] else 0.0)) > FINAL_TOL * vdd]
    if bad:
        raise CannotRun(f"{what}: not in the state {logic.when(c, state)}: {', '.join(bad)} "
                        f"(each output must lie within {FINAL_TOL:.1%} of VDD {vdd:g} V of its rail)")


@dataclass
class Request:
    cell: object            # a manifest cell's name, or a uvkeep.cells.Cell describing another
    netlist: Path
    corner: str
    area_um2: float = None
    at: tuple = None        # (input transition ns, load pF) points instead of whole tables
    leakage: bool = True    # False: no leakage session (a request for a few points only)


def request_cell(req):
    """The cell description of a request: the manifest's row for a name, else as given."""
    return manifest_cell(req.cell) if isinstance(req.cell, str) else req.cell


def _jobs(req):
    c = request_cell(req)
    ngspice.check_ports(req.netlist, c.name, c.pins)
    base = f"{c.name}__{req.corner}"
    jobs = []
    if req.leakage:
        deck, exp = (state_leakage_deck if c.timing == "state" else leakage_deck)(
            c, req.corner, req.netlist)
        jobs.append(ngspice.Job(f"{base}__leakage", deck, exp, {"req": req, "kind": "leakage"}))
    elif req.at is None:
        raise ValueError(f"{c.name}: a request for whole tables has a leakage session")
    for n, arc in enumerate(timing_arcs(c)):
        for edge in ("rise", "fall"):
            deck, exp, points, out_edge, t_edge = arc_deck(c, arc, edge, req.corner, req.netlist,
                                                           req.at)
            jobs.append(ngspice.Job(f"{base}__arc{n}_{arc.related_pin}_{arc.pin}_{edge}", deck, exp,
                                    {"req": req, "kind": "arc", "arc": arc, "edge": edge,
                                     "out_edge": out_edge, "points": points, "t_edge": t_edge}))
    return jobs


def _table(rows, cols, fn):
    return [[fn(i, j) for j in range(cols)] for i in range(rows)]


def _assemble(req, jobs, results):
    c = request_cell(req)
    cn = ngspice.corner(req.corner)
    vdd = cn["voltage_v"]
    idx1, idx2 = table_index(c.drive)
    data = {"cell": c.name, "corner": req.corner, "kind": c.kind, "drive": c.drive,
            "voltage_v": vdd, "temperature_c": cn["temperature_c"], "process": cn["process"],
            "area_um2": req.area_um2, "pins": {}, "arcs": [], "leakage": []}
    for p in c.pins:
        d = {"direction": c.directions[p]}
        if p in c.function:
            d["next_state" if c.timing == "state" else "function"] = c.function[p]
        data["pins"][p] = d
    for job in jobs:
        r, m = results[job.name], job.meta
        if m["kind"] == "leakage":
            for s, (st, when) in enumerate(leakage_states(c)):
                if c.timing == "state":
                    check_start(f"{job.name} (state {s})", c, st,
                                {o: r[f"o{s}_{o.lower()}"] for o in c.outputs}, vdd)
                data["leakage"].append({"when": when, "value_nw": r[f"k{s}"] * vdd * 1e9})
            continue
        arc, out_edge = m["arc"], m["out_edge"]
        rail = vdd if out_edge == "rise" else 0.0
        t_edge = m.get("t_edge", T_DELAY_NS)
        start = arc.start(m["edge"])
        tab = {"delay": {}, "transition": {}, "energy": {}}
        for i, j, tin, load, tend in m["points"]:
            k = f"{i}{j}"
            if start is not None:
                st = {**dict(start.side), arc.related_pin: 0 if m["edge"] == "rise" else 1,
                      **dict(start.held)}
                check_start(f"{job.name} point {k}, before the measured {arc.related_pin} {m['edge']}",
                            c, st, {o: r[f"b{k}_{o.lower()}"] for o, _ in start.held}, vdd)
            if abs(r[f"y{k}"] - rail) > FINAL_TOL * vdd:
                raise ngspice.NgspiceError(
                    f"{job.name}: point {k}: output {r[f'y{k}']:.4g} V has not settled to {rail} V "
                    f"by {tend:.3g} ns")
            if i == "n":
                pin = data["pins"][arc.related_pin]
                pin[f"{m['edge']}_capacitance"] = abs(r[f"c{k}"]) / vdd * 1e12
                if req.at is None:
                    continue
            e_supply = -vdd * r[f"q{k}"]
            e_leak = -vdd * r[f"l{k}"] * (tend - t_edge) * 1e-9
            e_int = e_supply - e_leak - 0.5 * load * 1e-12 * vdd ** 2
            tab["delay"][(i, j)] = r[f"d{k}"] * 1e9
            tab["transition"][(i, j)] = r[f"s{k}"] * 1e9
            tab["energy"][(i, j)] = e_int * 1e12
        a = next((x for x in data["arcs"] if x["related_pin"] == arc.related_pin and x["pin"] == arc.pin),
                 None)
        if a is None:
            a = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.sense,
                 "index_1": idx1, "index_2": idx2}
            data["arcs"].append(a)
        if req.at is not None:
            # figures at the requested points and the nominal point: {(tin, load): {kind: value}}
            for i, j, tin, load, _ in m["points"]:
                a.setdefault("at", {}).setdefault((tin, load), {}).update({
                    f"cell_{out_edge}": tab["delay"][(i, j)],
                    f"{out_edge}_transition": tab["transition"][(i, j)],
                    f"{out_edge}_power": tab["energy"][(i, j)]})
            continue
        n1, n2 = len(idx1), len(idx2)
        a[f"cell_{out_edge}"] = _table(n1, n2, lambda i, j: tab["delay"][(i, j)])
        a[f"{out_edge}_transition"] = _table(n1, n2, lambda i, j: tab["transition"][(i, j)])
        a[f"{out_edge}_power"] = _table(n1, n2, lambda i, j: tab["energy"][(i, j)])
    for p in c.inputs:
        pin = data["pins"][p]
        if "rise_capacitance" in pin and "fall_capacitance" in pin:
            pin["capacitance"] = 0.5 * (pin["rise_capacitance"] + pin["fall_capacitance"])
        elif c.kind == "logic":
            raise ngspice.NgspiceError(f"{c.name}: input {p} has no measured capacitance (no arc from it)")
    for p in c.outputs:
        data["pins"][p]["max_capacitance"] = max_capacitance(idx2)
    if req.leakage:
        data["cell_leakage_nw"] = sum(x["value_nw"] for x in data["leakage"]) / len(data["leakage"])
    return data


def session_name(job):
    """What one ngspice session of the characteriser measures, in words."""
    m = job.meta
    name = getattr(m["req"].cell, "name", m["req"].cell)    # a manifest name or a cell description
    if m["kind"] == "arc":
        a = m["arc"]
        return (f"{name} arc {a.related_pin}->{a.pin}: "
                f"{a.related_pin} {m['edge']}, {a.pin} {m['out_edge']}")
    return f"{name} {m['kind']}"


def progress_printer(requests, per_req, out=None):
    """A run_pool progress callback printing, as each session ends, the sessions and cells
    (requests whose sessions have all ended) done by count, flushed."""
    corners = ", ".join(dict.fromkeys(r.corner for r in requests))
    left = {id(r): len(js) for r, js in zip(requests, per_req)}
    cells_done = 0

    def progress(done, total, job, error):
        nonlocal cells_done
        req = job.meta["req"]
        left[id(req)] -= 1
        if left[id(req)] == 0:
            cells_done += 1
        what = session_name(job) + (": FAILED" if error else "")
        print(f"char {corners}: {done}/{total} sessions, {cells_done}/{len(requests)} cells "
              f"done ({what})", file=out or sys.stdout, flush=True)
    return progress


def _longest_first(job):
    """Sessions in the pool's order: a state-holding cell's arcs (the longest), other arcs,
    then leakage, so that the last to start are the shortest."""
    m = job.meta
    if m["kind"] != "arc":
        return 2
    return 0 if m["arc"].starts else 1


def characterise_many(requests, jobs, workdir):
    """Characterise several (cell, corner) requests on one pool of `jobs` ngspice workers,
    printing each session's end (progress_printer). Returns a list of data dicts in the
    order of the requests."""
    workdir = Path(workdir)
    per_req = [_jobs(r) for r in requests]
    results = ngspice.run_pool(sorted([j for js in per_req for j in js], key=_longest_first), jobs,
                               workdir, progress_printer(requests, per_req))
    return [_assemble(r, js, results) for r, js in zip(requests, per_req)]
