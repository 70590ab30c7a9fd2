"""Rewrite the fault patches whose context moves with the product: the DRC spacing patches
(their line of inv_2.py), C2_1's layout faults (a line of c2_1.py, its CDL or the LEF
writer), the Liberty patches (a halved delay, a halved rise_power table, a doubled pin
capacitance, swapped leakage states; C2_1's halved delay and its A->Y arc with rise and
fall swapped: figures of the committed Liberty file, which change whenever the layout is
re-characterised) and C2_1's Verilog model made combinational (the committed Verilog file
carries the Liberty delays). Run it after such a change:

    .venv/bin/python tests/cases/faults/remake.py

Each patch keeps its header, whose first lines say it is a deliberate test bug. The other
patches in this folder change code lines that do not move with the data; edit them as
ordinary patches."""

import difflib
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent

PAD_LINE = re.compile(r'^(\s+"pad_x0": pins\["offset_x"\] - tech\.R\["li_width"\] / 2,)$', re.M)


def _write(name, rel, old, new):
    patch = HERE / f"{name}.patch"
    if not patch.is_file():
        sys.exit(f"{name}: write {patch.name} with its header first (its first lines say it is a "
                 "deliberate test bug)")
    header = patch.read_text().split("\n--- a/")[0].rstrip("\n")
    diff = "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                        f"a/{rel}", f"b/{rel}"))
    if not diff:
        sys.exit(f"{name}: the edit changed nothing")
    patch.write_text(header + "\n\n" + diff)
    print(f"wrote {patch}")


def drc_pad(name, x1_nm):
    rel = "src/uvkeep/cells/inv_2.py"
    old = (REPO / rel).read_text()
    new, n = PAD_LINE.subn(lambda m: f'{m.group(1)} "pad_x1": {x1_nm},', old)
    if n != 1:
        sys.exit(f"{name}: the pad line of {rel} was not found once")
    _write(name, rel, old, new)


def liberty_halved():
    rel = "library/lib/uvkeep__tt_025C_1v80.lib"
    old = (REPO / rel).read_text()
    # INV_2 A->Y cell_rise, row 1 (input transition 0.04 ns), column 2 (load 0.008 pF).
    m = re.search(r'cell_rise \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(', old)
    if not m:
        sys.exit("liberty_delay_halved: no cell_rise table")
    rows_start = m.end()
    rows_end = old.index(");", rows_start)
    rows = old[rows_start:rows_end]
    quoted = list(re.finditer(r'"([^"]*)"', rows))
    vals = [v.strip() for v in quoted[1].group(1).split(",")]
    half = float(vals[2]) / 2
    vals[2] = f"{half:.6g}"
    new_row = '"' + ", ".join(vals) + '"'
    a, b = rows_start + quoted[1].start(), rows_start + quoted[1].end()
    new = old[:a] + new_row + old[b:]
    _write("liberty_delay_halved", rel, old, new)
    print(f"  halved {float(vals[2]) * 2:g} ns to {vals[2]} ns")


TYPICAL = "library/lib/uvkeep__tt_025C_1v80.lib"


def _cell_span(text, cell):
    """(start, end) of a cell group of a Liberty text written by uvkeep.views.liberty."""
    a = text.index(f'  cell ("{cell}") {{')
    b = text.find("\n  cell (", a + 1)
    return a, (b if b > 0 else len(text))


def liberty_rise_power_halved():
    """Every entry of INV_2's A->Y rise_power table halved."""
    old = (REPO / TYPICAL).read_text()
    a, b = _cell_span(old, "INV_2")
    m = re.compile(r'rise_power \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(').search(old, a, b)
    if not m:
        sys.exit("liberty_rise_power_halved: no rise_power table in INV_2")
    end = old.index(");", m.end())
    rows = re.sub(r'"([^"]*)"', lambda r: '"' + ", ".join(f"{float(x) / 2:.10g}" for x in r.group(1).split(","))
                  + '"', old[m.end():end])
    _write("liberty_rise_power_halved", TYPICAL, old, old[:m.end()] + rows + old[end:])


def liberty_pin_capacitance_doubled():
    """INV_2 pin A's capacitance attribute doubled (rise and fall capacitance as they are)."""
    old = (REPO / TYPICAL).read_text()
    a, b = _cell_span(old, "INV_2")
    pin = old.index('    pin ("A") {', a, b)
    m = re.compile(r"^      capacitance : ([-0-9.eE+]+);$", re.M).search(old, pin, b)
    if not m:
        sys.exit("liberty_pin_capacitance_doubled: no capacitance on INV_2 pin A")
    new = old[:m.start(1)] + f"{float(m.group(1)) * 2:.10g}" + old[m.end(1):]
    _write("liberty_pin_capacitance_doubled", TYPICAL, old, new)


def liberty_leakage_states_swapped():
    """The leakage values of INV_2's two input states swapped."""
    old = (REPO / TYPICAL).read_text()
    a, b = _cell_span(old, "INV_2")
    found = list(re.compile(r'leakage_power \(\) \{\n      value : ([-0-9.eE+]+);\n      when : "([^"]*)";')
                 .finditer(old, a, b))
    if [m.group(2) for m in found] != ["!A", "A"]:
        sys.exit(f"liberty_leakage_states_swapped: INV_2's states are {[m.group(2) for m in found]}")
    (m0, m1) = found
    new = (old[:m0.start(1)] + m1.group(1) + old[m0.end(1):m1.start(1)] + m0.group(1) + old[m1.end(1):])
    _write("liberty_leakage_states_swapped", TYPICAL, old, new)


def _group_span(text, start, cell, pin, parent, related):
    """(start, end) of the `parent` group (timing or internal_power) of related pin `related`
    on pin `pin` of a cell."""
    a, b = _cell_span(text, cell)
    pos = text.index(f'    pin ("{pin}") {{', a, b)
    while True:
        g = text.index(f"      {parent} () {{", pos, b)
        end = text.index("\n      }\n", g) + len("\n      }\n")
        if f'related_pin : "{related}";' in text[g:end]:
            return g, end
        pos = end


def _values_span(text, a, b, kind):
    m = re.compile(kind + r' \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(').search(text, a, b)
    if not m:
        sys.exit(f"no {kind} table in {a}..{b}")
    return m.end(), text.index(");", m.end())


def c2_delay_halved():
    """C2_1 A->Y cell_rise, row 1 (input transition 0.04 ns), column 2 (load 0.004 pF), halved:
    the entry beside the nominal point (0.04 ns, 0.005 pF), which it moves."""
    old = (REPO / TYPICAL).read_text()
    a, b = _group_span(old, 0, "C2_1", "Y", "timing", "A")
    v0, v1 = _values_span(old, a, b, "cell_rise")
    quoted = list(re.finditer(r'"([^"]*)"', old[v0:v1]))
    vals = [x.strip() for x in quoted[1].group(1).split(",")]
    vals[2] = f"{float(vals[2]) / 2:.10g}"
    s, e = v0 + quoted[1].start(), v0 + quoted[1].end()
    _write("liberty_c2_delay_halved", TYPICAL, old, old[:s] + '"' + ", ".join(vals) + '"' + old[e:])


def c2_arc_swapped():
    """C2_1 A->Y: the values of cell_rise and cell_fall, rise_transition and fall_transition,
    rise_power and fall_power exchanged (each table keeps its name and index)."""
    new = (REPO / TYPICAL).read_text()
    for parent, pair in (("timing", ("cell_rise", "cell_fall")), ("timing", ("rise_transition", "fall_transition")),
                         ("internal_power", ("rise_power", "fall_power"))):
        a, b = _group_span(new, 0, "C2_1", "Y", parent, "A")
        (r0, r1), (f0, f1) = (_values_span(new, a, b, k) for k in pair)
        rv, fv = new[r0:r1], new[f0:f1]
        if r0 < f0:
            new = new[:r0] + fv + new[r1:f0] + rv + new[f1:]
        else:
            new = new[:f0] + rv + new[f1:r0] + fv + new[r1:]
    _write("liberty_c2_arc_swapped", TYPICAL, (REPO / TYPICAL).read_text(), new)


VERILOG = "library/verilog/uvkeep.v"


def verilog_c2_combinational():
    """C2_1's model made combinational: Y = A & B, no UDP, no state."""
    old = (REPO / VERILOG).read_text()
    a = old.index("module C2_1 (")
    b = old.index("endmodule", a)
    body = old[a:b]
    cuts = ["  wire Y_state;\n", "  uvkeep_C2_1_Y state_Y (Y_state, A, B);\n"]
    for c in cuts:
        if body.count(c) != 1:
            sys.exit(f"verilog_c2_combinational: {c.strip()!r} is not in C2_1's module once")
        body = body.replace(c, "")
    for was, now in (("? Y_state : 1'bx;", "? (A & B) : 1'bx;"), ("assign Y = Y_state;", "assign Y = A & B;")):
        if body.count(was) != 1:
            sys.exit(f"verilog_c2_combinational: {was!r} is not in C2_1's module once")
        body = body.replace(was, now)
    _write("verilog_c2_combinational", VERILOG, old, old[:a] + body + old[b:])


C2_1 = "src/uvkeep/cells/c2_1.py"


def _edit(name, rel, pattern, repl):
    """Rewrite patch `name` from one regex edit of file `rel` (found exactly once)."""
    old = (REPO / rel).read_text()
    new, n = re.subn(pattern, repl, old, count=0, flags=re.M)
    if n != 1:
        sys.exit(f"{name}: the line to edit in {rel} was found {n} times, not once")
    _write(name, rel, old, new)


def c2_faults():
    """C2_1's layout faults: each edits one line of the generator, the CDL or the LEF
    writer."""
    _edit("c2_drc_spacing_cut", C2_1,
          r'^(\s+wire\("Y_feedback", "li1", yx0, lv\["Y"\] - lw / 2)(,)',
          r"\1 - 5\2")
    _edit("c2_lvs_contact_removed", C2_1,
          r'^(    dsn\.place\(inst=n, grid=pg, mn=\[0, 0\]\)\n)',
          r'\1    del n.native_elements[f"licon_{COL_X[-1]}_0"]\n')
    for name, w in (("c2_lvs_pfet_width_past_tolerance", "1.215"),
                    ("c2_lvs_pfet_width_inside_tolerance", "1.21")):
        _edit(name, "src/uvkeep/cdl/C2_1.cdl",
              r"^(XMP0 Y zn VPWR VPWR sky130_fd_pr__pfet_01v8 W=)1\.2( L=0\.15)$", rf"\g<1>{w}\2")
    _edit("c2_lvs_ports_swapped", "src/uvkeep/cdl/C2_1.cdl",
          r"^\.SUBCKT C2_1 A B Y VPWR VGND$", ".SUBCKT C2_1 B A Y VPWR VGND")
    _edit("c2_lef_pin_moved", "src/uvkeep/views/lef.py",
          r"^(\s+)out \+= \[_rect_line\(r\) for r in _rects_of\(lay\.pins\[p\]\[lname\]\)\]$",
          r"\1rects = _rects_of(lay.pins[p][lname])\n"
          r'\1if lay.name == "C2_1" and p == "A":\n'
          r"\1    rects = [(x0, y0 + 340, x1, y1 + 340) for x0, y0, x1, y1 in rects]\n"
          r"\1out += [_rect_line(r) for r in rects]")


if __name__ == "__main__":
    drc_pad("drc_spacing_cut", 440)
    drc_pad("drc_spacing_at_rule", 435)
    liberty_halved()
    liberty_rise_power_halved()
    liberty_pin_capacitance_doubled()
    liberty_leakage_states_swapped()
    c2_faults()
    c2_delay_halved()
    c2_arc_swapped()
    verilog_c2_combinational()
