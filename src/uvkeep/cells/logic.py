"""What a manifest row's `function` means (uvkeep library specification, section 3.1): the
one reading of it that the characteriser, the view writers and the post-extraction check
share.

A row's `timing` says how its function is read:
- "combinational": each output is a Liberty function of the inputs;
- "state": each output is a next-state rule, a Liberty function of the inputs and of the
  output itself, which stands for the value the cell holds (C2_1: Y = (A&B)|(Y&(A|B)):
  Y rises when A and B are high, falls when both are low, holds otherwise).

A state is an assignment of every input and output; a stable state is one whose outputs
the rule gives back unchanged. Inputs change one at a time (fundamental mode): after each
change the outputs settle to the rule's fixed point.
"""

import itertools
from dataclasses import dataclass
from functools import lru_cache

TIMINGS = ("combinational", "state")


@lru_cache(maxsize=None)
def parse(expr):
    """The sympy expression of a Liberty function string."""
    from liberty.boolean_functions import parse_boolean_function
    return parse_boolean_function(expr)


def value(expr, assignment):
    """0 or 1: the function `expr` under `assignment` ({pin: 0/1}); raises ValueError when
    a pin it names has no value."""
    import sympy
    f = parse(expr)
    v = f.subs({s: bool(assignment[str(s)]) for s in f.free_symbols if str(s) in assignment})
    if v not in (sympy.true, sympy.false):
        raise ValueError(f"function {expr!r} is not decided by {assignment}")
    return int(bool(v))


def names(expr):
    return {str(s) for s in parse(expr).free_symbols}


def check(c):
    """Reasons a row's function does not fit its timing (empty: it fits)."""
    out = []
    if c.timing not in TIMINGS:
        return [f"{c.name}: timing {c.timing!r} is not one of {', '.join(TIMINGS)}"]
    for pin, expr in c.function.items():
        if pin not in c.outputs:
            out.append(f"{c.name}: function given for {pin}, which is not an output")
            continue
        try:
            used = names(expr)
        except Exception:
            out.append(f"{c.name}: function of {pin} {expr!r} does not parse")
            continue
        allowed = set(c.inputs) | ({pin} if c.timing == "state" else set())
        if used - allowed:
            out.append(f"{c.name}: function of {pin} names {sorted(used - allowed)}, not "
                       + ("its inputs or its own held value" if c.timing == "state" else "inputs"))
        if c.timing == "state" and pin not in used:
            out.append(f"{c.name}: timing state, but the function of {pin} does not name {pin}")
    return out


def require(c):
    bad = check(c)
    if bad:
        raise ValueError("; ".join(bad))


def next_outputs(c, inputs, held):
    """The outputs the rule gives for `inputs` and the held outputs `held` ({pin: 0/1})."""
    a = {**inputs, **held}
    return {p: value(e, a) for p, e in c.function.items()}


def settle(c, inputs, held=None):
    """The outputs after `inputs` are applied to a cell holding `held` (ignored by a
    combinational cell): the rule applied until nothing changes. Raises ValueError if it
    never settles (an oscillating rule)."""
    require(c)
    held = dict(held or {p: 0 for p in c.function})
    for _ in range(2 ** len(c.function) + 1):
        nxt = next_outputs(c, inputs, held)
        if nxt == held:
            return nxt
        held = nxt
    raise ValueError(f"{c.name}: outputs never settle for inputs {inputs}")


def forced(c, inputs):
    """The outputs `inputs` decide whatever the cell held, or None when they depend on it
    (a hold state)."""
    require(c)
    if c.timing == "combinational":
        return settle(c, inputs)
    results = {tuple(sorted(settle(c, inputs, dict(zip(c.function, bits))).items()))
               for bits in itertools.product((0, 1), repeat=len(c.function))}
    return dict(results.pop()) if len(results) == 1 else None


def _inputs(c):
    return [dict(zip(c.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(c.inputs))]


def _key(state):
    return tuple(sorted(state.items()))


@dataclass(frozen=True)
class Step:
    """One input change of a walk: from a stable state to the next."""
    before: tuple        # state key
    pin: str             # the input that changes
    after: tuple


def graph(c):
    """(states, steps) of a cell: every stable state reached from the all-low inputs by
    changing one input at a time, in the order first reached (each a dict over inputs and
    outputs, inputs first), and every single-input change between them."""
    require(c)
    start = {p: 0 for p in c.inputs}
    first = {**start, **settle(c, start)}
    order, seen, steps = [first], {_key(first)}, []
    k = 0
    while k < len(order):
        s = order[k]
        k += 1
        for p in c.inputs:
            ins = {q: s[q] for q in c.inputs}
            ins[p] ^= 1
            t = {**ins, **settle(c, ins, {q: s[q] for q in c.function})}
            steps.append(Step(_key(s), p, _key(t)))
            if _key(t) not in seen:
                seen.add(_key(t))
                order.append(t)
    pins = list(c.inputs) + list(c.function)
    return [{p: s[p] for p in pins} for s in order], steps


def states(c):
    """Every stable state a cell reaches (graph): for a combinational cell one per input
    state, for a state-holding cell also each held value of its hold states (C2_1: six)."""
    return graph(c)[0]


def when(c, state):
    """The Liberty `when` of a state: its pins in declared order, e.g. "!A&B&Y"; only inputs
    for a combinational cell."""
    pins = [p for p in c.pins if p in state and (c.timing == "state" or p in c.inputs)]
    return "&".join(p if state[p] else "!" + p for p in pins)


def walk(c):
    """Input vectors ([{input: 0/1}]) from the all-low state that take every single-input
    change of the graph at least once, so every stable state (and for C2_1 both hold states
    after each output edge): an unused change from the present state when there is one,
    else the shortest way to a state that has one."""
    st, steps = graph(c)
    out_of = {}
    for s in steps:
        out_of.setdefault(s.before, []).append(s)
    here, chosen, unused = _key(st[0]), [], list(steps)
    while unused:
        mine = [s for s in out_of.get(here, []) if s in unused]
        if mine:
            path = [mine[0]]
        else:                              # breadth-first to the nearest state with one
            prev, queue, found = {here: None}, [here], None
            while queue and found is None:
                nxt = []
                for u in queue:
                    for s in out_of.get(u, []):
                        if s.after in prev:
                            continue
                        prev[s.after] = s
                        if any(x in unused for x in out_of.get(s.after, [])):
                            found = s.after
                            break
                        nxt.append(s.after)
                    if found is not None:
                        break
                queue = nxt
            if found is None:
                raise ValueError(f"{c.name}: some changes cannot be reached from the all-low state")
            path, u = [], found
            while prev[u] is not None:
                path.insert(0, prev[u])
                u = prev[u].before
        for s in path:
            if s in unused:
                unused.remove(s)
            here = s.after
        chosen += path
    return [{p: 0 for p in c.inputs}] + [{p: v for p, v in s.after if p in c.inputs} for s in chosen]


@dataclass(frozen=True)
class EdgeStart:
    """Where a bench of one arc and input edge starts: the side inputs, and the outputs the
    cell holds before the measured edge."""
    side: tuple          # ((input, 0/1), ...)
    held: tuple          # ((output, 0/1), ...)


def edge_starts(c, inp, out, edge):
    """Every start (EdgeStart) from which the input `inp` making `edge` ('rise'/'fall')
    switches the output `out`, in the order of the side assignments (then held values)."""
    require(c)
    others = [p for p in c.inputs if p != inp]
    v0, v1 = (0, 1) if edge == "rise" else (1, 0)
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        helds = ([{}] if c.timing == "combinational" else
                 [dict(zip(c.function, hb)) for hb in itertools.product((0, 1), repeat=len(c.function))])
        for held in helds:
            before = settle(c, {**side, inp: v0}, held)
            if c.timing == "state" and before != held:
                continue                      # not a stable state with this held value
            after = settle(c, {**side, inp: v1}, before)
            if after[out] != before[out]:
                found.append(EdgeStart(tuple(sorted(side.items())), tuple(sorted(before.items()))))
    return found


def approach(c, inputs, held):
    """Input vectors that drive the cell into the stable state (`inputs`, `held`): first a
    vector that forces `held` whatever the cell held, then one input change at a time, each
    keeping `held`, ending at `inputs`. Raises ValueError when there is none."""
    require(c)
    target = {**inputs, **held}
    if forced(c, inputs) == held:
        return [dict(inputs)]
    st, steps = graph(c)
    keyed = {_key(s): s for s in st}
    if _key(target) not in keyed:
        raise ValueError(f"{c.name}: {when(c, target)} is not a stable state it reaches")
    # breadth-first backwards from the target over changes that keep `held`
    prev, queue = {_key(target): None}, [_key(target)]
    while queue:
        nxt = []
        for u in queue:
            s = keyed[u]
            if forced(c, {p: s[p] for p in c.inputs}) == held:
                path, k = [], u
                while k is not None:
                    path.append({p: v for p, v in k if p in c.inputs})
                    k = prev[k]
                return path
            for st_ in steps:
                if st_.after == u and st_.before not in prev and \
                        all(keyed[st_.before][p] == v for p, v in held.items()):
                    prev[st_.before] = u
                    nxt.append(st_.before)
        queue = nxt
    raise ValueError(f"{c.name}: no input sequence forces {when(c, target)}")
