"""The demonstration block's SDC, written from the values table (uvkeep library
specification, sections 4.6, 6 and 10: block_sdc and timing_derate), and its reader.

The driving cell takes the table's input transition at its own input, so that the port
slew comes from the cell's Liberty table (set_input_transition and set_driving_cell on the
same port would replace one another)."""

import re
import shlex
from pathlib import Path

from uvkeep import cells as manifest
from uvkeep.template import values


def _num(v):
    return repr(float(v))


def text(block_sdc=None, derate=None, cuts=()):
    """SDC text from the values table (or the given block_sdc / timing_derate dicts), and
    a set_disable_timing line for each loop cut (instance, from pin, to pin)."""
    b = block_sdc or values()["block_sdc"]
    d = derate or values()["timing_derate"]
    drv = manifest.cell(b["driving_cell"])
    if len(drv.outputs) != 1:
        raise ValueError(f"driving cell {drv.name} must have one output")
    clk = b["virtual_clock"]
    t = _num(b["input_transition_ns"])
    lines = [
        "# uvkeep demonstration block constraints, written by uvkeep.block.sdc from the",
        "# values table (uvkeep library specification, section 10). Units: ns, pF.",
        f"create_clock -name {clk['name']} -period {_num(clk['period_ns'])}",
        f"set_input_delay {_num(b['input_delay_ns'])} -clock {clk['name']} [all_inputs]",
        f"set_output_delay {_num(b['output_delay_ns'])} -clock {clk['name']} [all_outputs]",
        f"set_driving_cell -lib_cell {drv.name} -pin {drv.outputs[0]} "
        f"-input_transition_rise {t} -input_transition_fall {t} [all_inputs]",
        f"set_load {_num(b['output_load_pf'])} [all_outputs]",
        f"set_max_transition {_num(b['max_transition_ns'])} [current_design]",
        f"set_max_fanout {_num(b['max_fanout'])} [current_design]",
        f"set_timing_derate -early {_num(d['early'])}",
        f"set_timing_derate -late {_num(d['late'])}",
    ]
    if cuts:
        lines.append("# The handshake loops of the Muller pipeline, each cut at one arc "
                     "(uvkeep.block.loops).")
    lines += [f"set_disable_timing -from {f} -to {t} [get_cells {{{i}}}]" for i, f, t in cuts]
    return "\n".join(lines) + "\n"


def write(path, **kw):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(**kw))
    return path


# The commands this project writes, and the options each takes with a value.
_OPTS = {
    "create_clock": {"-name", "-period"},
    "set_input_delay": {"-clock"},
    "set_output_delay": {"-clock"},
    "set_driving_cell": {"-lib_cell", "-pin", "-input_transition_rise", "-input_transition_fall"},
    "set_load": set(),
    "set_max_transition": set(),
    "set_max_fanout": set(),
    "set_timing_derate": {"-early", "-late"},
    "set_disable_timing": {"-from", "-to"},
}
_FLAGS = {"set_timing_derate": {"-early", "-late"}}


def read(path):
    """The SDC's settings as a dict. Raises on a command or option it does not know, so
    that a garbled file cannot pass."""
    out = {}
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = shlex.split(line.replace("[", " '[").replace("]", "]' "))
        if words[0] == "set_disable_timing":
            m = re.fullmatch(r"set_disable_timing -from (\w+) -to (\w+) \[get_cells \{(\w+)\}\]",
                             " ".join(line.split()))
            if not m:
                raise ValueError(f"{path}:{n}: set_disable_timing not of the form "
                                 "-from PIN -to PIN [get_cells {INSTANCE}]")
            cut = (m.group(3), m.group(1), m.group(2))
            if cut in out.setdefault("set_disable_timing", []):
                raise ValueError(f"{path}:{n}: set_disable_timing of {cut} given twice")
            out["set_disable_timing"].append(cut)
            continue
        cmd, args = words[0], words[1:]
        if cmd not in _OPTS:
            raise ValueError(f"{path}:{n}: unknown SDC command {cmd!r}")
        opts, pos, i = {}, [], 0
        while i < len(args):
            a = args[i]
            if cmd == "set_timing_derate" and a in _FLAGS[cmd]:
                opts[a] = True
                i += 1
            elif a.startswith("-") and a in _OPTS[cmd]:
                if i + 1 >= len(args):
                    raise ValueError(f"{path}:{n}: option {a} has no value")
                opts[a] = args[i + 1]
                i += 2
            elif a.startswith("-") and not _is_number(a):
                raise ValueError(f"{path}:{n}: unknown option {a} of {cmd}")
            else:
                pos.append(a)
                i += 1

        def number(s):
            try:
                return float(s)
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{n}: {s!r} is not a number")

        def one_pos(k):
            if len(pos) != k:
                raise ValueError(f"{path}:{n}: {cmd} wants {k} positional words, has {pos}")
            return pos

        key = cmd
        if cmd == "create_clock":
            one_pos(0)
            val = {"name": opts.get("-name"), "period_ns": number(opts.get("-period"))}
        elif cmd in ("set_input_delay", "set_output_delay"):
            v, obj = one_pos(2)
            val = {"delay_ns": number(v), "clock": opts.get("-clock"), "objects": obj}
        elif cmd == "set_driving_cell":
            (obj,) = one_pos(1)
            val = {"lib_cell": opts.get("-lib_cell"), "pin": opts.get("-pin"),
                   "transition_rise_ns": number(opts.get("-input_transition_rise")),
                   "transition_fall_ns": number(opts.get("-input_transition_fall")),
                   "objects": obj}
        elif cmd in ("set_load", "set_max_transition", "set_max_fanout"):
            v, obj = one_pos(2)
            val = {"value": number(v), "objects": obj}
        elif cmd == "set_timing_derate":
            (v,) = one_pos(1)
            kinds = [k for k in ("-early", "-late") if opts.get(k)]
            if len(kinds) != 1:
                raise ValueError(f"{path}:{n}: set_timing_derate needs one of -early, -late")
            key = f"set_timing_derate{kinds[0]}"
            val = {"value": number(v)}
        if key in out:
            raise ValueError(f"{path}:{n}: {key} given twice")
        out[key] = val
    return out


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def compare(path, block_sdc=None, derate=None, cuts=()):
    """Differences between the SDC at path and the values table, and between its
    set_disable_timing arcs and `cuts`: a list of lines, empty when every setting is there
    and equal. A file that cannot be read gives a difference."""
    b = block_sdc or values()["block_sdc"]
    d = derate or values()["timing_derate"]
    try:
        s = read(path)
    except Exception as e:
        return [f"cannot read SDC {path}: {type(e).__name__}: {e}"]
    want = {
        ("create_clock", "name"): b["virtual_clock"]["name"],
        ("create_clock", "period_ns"): float(b["virtual_clock"]["period_ns"]),
        ("set_input_delay", "delay_ns"): float(b["input_delay_ns"]),
        ("set_input_delay", "clock"): b["virtual_clock"]["name"],
        ("set_input_delay", "objects"): "[all_inputs]",
        ("set_output_delay", "delay_ns"): float(b["output_delay_ns"]),
        ("set_output_delay", "clock"): b["virtual_clock"]["name"],
        ("set_output_delay", "objects"): "[all_outputs]",
        ("set_driving_cell", "lib_cell"): b["driving_cell"],
        ("set_driving_cell", "transition_rise_ns"): float(b["input_transition_ns"]),
        ("set_driving_cell", "transition_fall_ns"): float(b["input_transition_ns"]),
        ("set_driving_cell", "objects"): "[all_inputs]",
        ("set_load", "value"): float(b["output_load_pf"]),
        ("set_load", "objects"): "[all_outputs]",
        ("set_max_transition", "value"): float(b["max_transition_ns"]),
        ("set_max_transition", "objects"): "[current_design]",
        ("set_max_fanout", "value"): float(b["max_fanout"]),
        ("set_max_fanout", "objects"): "[current_design]",
        ("set_timing_derate-early", "value"): float(d["early"]),
        ("set_timing_derate-late", "value"): float(d["late"]),
    }
    diffs = []
    for (cmd, k), v in want.items():
        if cmd not in s:
            diffs.append(f"{cmd}: missing")
            continue
        got = s[cmd].get(k)
        if got != v:
            diffs.append(f"{cmd} {k}: SDC {got!r}, values table {v!r}")
    drv = s.get("set_driving_cell")
    if drv:
        try:
            pins = manifest.cell(drv["lib_cell"]).outputs
        except KeyError as e:
            pins = []
            diffs.append(str(e))
        if drv["pin"] not in pins:
            diffs.append(f"set_driving_cell pin {drv['pin']!r} is not an output of {drv['lib_cell']}")
    got = s.get("set_disable_timing", [])
    for i, f, t in sorted(set(cuts) - set(got)):
        diffs.append(f"set_disable_timing: loop cut {i} {f}->{t} missing")
    for i, f, t in sorted(set(got) - set(cuts)):
        diffs.append(f"set_disable_timing: {i} {f}->{t} is not a loop cut")
    return sorted(set(diffs))
