"""The timing loops of the demonstration block's Muller pipeline, and the arcs its SDC cuts.

Each Muller stage's C-element takes, on B, the inverted output of the stage to its right:
stage i's output reaches stage i-1's B through an inverter and comes back to stage i on A,
one loop for each pair of neighbouring stages. The SDC cuts each loop at the B->Y arc of
the left stage's C-element (every stage but the last, whose B comes from the port ack_in).
The forward request path (A->Y of every stage) and the last stage's acknowledge path stay
timed.

OpenSTA finds loops on its own, before and regardless of the SDC, and disables one arc of
each (a "loop" edge, left out of delay calculation and search). The block is drawn so that
the arcs OpenSTA picks are the SDC's own cuts (see uvkeep.block.netlist.MULLER_PORTS); the
check below fails if OpenSTA broke a loop at any arc the SDC did not name, since a forward
arc broken there would leave the request path untimed.

Two checks read the cuts, each on its own: the block's gate-level netlist, whose cell arcs
(every input to every output of each manifest cell) must form no loop once the SDC's arcs
are cut; and OpenSTA, whose own report lists every loop it found (OpenSTA finds loops
before it reads constraints and breaks each at a point of its own): each must pass through
an arc the SDC cut, OpenSTA's own break of each must be at such an arc, and the arcs
OpenSTA reports disabled by constraint must be the SDC's.
"""

import re

from uvkeep import cells as manifest
from uvkeep.block.netlist import muller_names


def cut_arcs(muller):
    """The arcs the SDC disables: (instance, from pin, to pin), left to right."""
    return [(muller_names(i)[0], "B", "Y") for i in range(muller - 1)]


_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
_CONN = re.compile(r"\.(\w+)\(\s*(\w+)\s*\)")


def netlist_arcs(verilog_text):
    """Every cell arc of a structural Verilog netlist of manifest cells: (instance, input
    pin, output pin, input net, output net). A cell not in the manifest raises."""
    arcs = []
    for line in verilog_text.splitlines():
        m = _INSTANCE.match(line)
        if not m or m.group(1) in ("module", "input", "output", "wire", "inout"):
            continue
        c = manifest.cell(m.group(1))
        conn = dict(_CONN.findall(m.group(3)))
        for i in c.inputs:
            for o in c.outputs:
                if i in conn and o in conn:
                    arcs.append((m.group(2), i, o, conn[i], conn[o]))
    return arcs


def loops_left(arcs, cuts):
    """The loops the netlist still holds once `cuts` are removed: a list of loops, each the
    sorted nets of one strongly connected part (Tarjan). Empty when every loop is cut."""
    cut = set(cuts)
    succ = {}
    for inst, i, o, ni, no in arcs:
        if (inst, i, o) in cut:
            continue
        succ.setdefault(ni, set()).add(no)
        succ.setdefault(no, set())
    index, low, stack, on, out = {}, {}, [], set(), []
    counter = [0]

    def visit(v):
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on.add(v)
        for w in sorted(succ[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            part = []
            while True:
                w = stack.pop()
                on.discard(w)
                part.append(w)
                if w == v:
                    break
            if len(part) > 1 or v in succ[v]:
                out.append(sorted(part))

    for v in sorted(succ):
        if v not in index:
            visit(v)
    return sorted(out)


def parse_sta_loops(lines):
    """The loops of OpenSTA's check_setup -verbose listing: after "There are N combinational
    loops in the design.", each loop is its pins (instance/pin or port), one per line,
    closed by a dashed line; "| loop cut point" marks where OpenSTA broke it. Returns
    (count stated, [loop pins], unparsed lines)."""
    stated, loops, cur, bad, inside = None, [], [], [], False
    for raw in lines:
        s = raw.strip()
        m = re.match(r"Warning: There (?:are|is) (\d+) combinational loops? in the design\.$", s)
        if m:
            stated, inside = int(m.group(1)), True
            continue
        if not inside:
            continue
        if not raw.startswith("  "):
            inside = False
            continue
        if s == "| loop cut point":
            continue
        if re.fullmatch(r"-+", s):
            loops.append(cur)
            cur = []
        elif re.fullmatch(r"[\w\[\]/.]+", s):
            cur.append(s)
        else:
            bad.append(s)
    if cur:
        bad.append("unterminated loop: " + " ".join(cur))
    return stated, loops, bad


def cut_in(loop, cuts):
    """The SDC cuts (instance, from, to) that `loop` (OpenSTA's pin list) passes through."""
    return [c for c in cuts for k in range(len(loop) - 1)
            if loop[k] == f"{c[0]}/{c[1]}" and loop[k + 1] == f"{c[0]}/{c[2]}"]


REASONS = {"constraint", "loop", "constant", "cond_default", "bidirect_inst_path",
           "bidirect_net_path"}


def parse_disabled(lines):
    """OpenSTA's report_disabled_edges: (instance, from, to, reasons) per line, reasons a
    tuple of the words after the pins ("constraint", "loop", ...; comma-separated)."""
    out, bad = [], []
    for raw in lines:
        s = raw.strip()
        if not s:
            continue
        w = s.split(None, 3)
        reasons = tuple(r.strip() for r in w[3].split(",")) if len(w) == 4 else ()
        if reasons and all(r in REASONS for r in reasons):
            out.append((w[0], w[1], w[2], reasons))
        else:
            bad.append(s)
    return out, bad


def sta_problems(loops, stated, disabled, cuts):
    """Failed terms of the loop check on OpenSTA's reports."""
    p = []
    if stated is not None and stated != len(loops):
        p.append(f"OpenSTA states {stated} loop(s) and lists {len(loops)}")
    for lp in loops:
        if not cut_in(lp, cuts):
            p.append("OpenSTA broke a loop the SDC did not name: " + " -> ".join(lp))
    for i, f, t, why in disabled:
        if "loop" in why and (i, f, t) not in set(cuts):
            p.append(f"OpenSTA broke a loop the SDC did not name at {i} {f}->{t}")
    by_sdc = {(i, f, t) for i, f, t, why in disabled if "constraint" in why}
    for c in sorted(set(cuts) - by_sdc):
        p.append(f"SDC cut {c[0]} {c[1]}->{c[2]} is not disabled in OpenSTA")
    for c in sorted(by_sdc - set(cuts)):
        p.append(f"OpenSTA has {c[0]} {c[1]}->{c[2]} disabled by constraint, which the "
                 f"loop cuts do not name")
    return p


def describe(cuts):
    return ", ".join(f"{i} {f}->{t}" for i, f, t in cuts) or "none"
