"""The demonstration block's netlists: the gate-level chain that OpenROAD places, and the
LVS reference made from OpenROAD's routed Verilog (Yosys write_spice) with the cells' CDL."""

import os
import subprocess
from pathlib import Path

from uvkeep import cells as manifest
from uvkeep.spice import subckt_ports as _ports
from uvkeep.template import PACKAGE_DIR

CDL_DIR = PACKAGE_DIR / "cdl"


MULLER_CELL = "C2_1"      # each Muller stage: a C-element ...
ACK_CELL = "INV_2"        # ... and the inverter of its right-hand acknowledge
# The Muller pipeline's handshake ports: request in and acknowledge out on the left,
# request out and acknowledge in on the right. OpenSTA breaks each loop it finds at the
# first back edge of a depth-first walk that starts from the root port whose name sorts
# last (seen with OpenSTA 3.1.0): req_in after ack_in walks the request path first, so
# that its back edges are the B->Y arcs the SDC cuts (uvkeep.block.loops checks this).
MULLER_PORTS = {"req_in": "input", "ack_out": "output", "req_out": "output", "ack_in": "input"}


def top_name(stages, muller=0):
    if muller:
        return f"block_inv{stages}_muller{muller}"
    return f"inv_chain{stages}"


def muller_names(i):
    """Instance names of Muller stage i: its C-element and its acknowledge inverter."""
    return f"muller_c{i}", f"muller_ack{i}"


def muller_stage_nets(muller):
    """[(C-element A net, B net, Y net, inverter A net)] per stage, left to right.
    Stage i's C-element takes the request from the left (req_in or stage i-1's output) and
    the inverted acknowledge from the right (stage i+1's output or ack_in, through the
    stage's inverter, whose output is the net ackn<i>); stage 0's output is ack_out, the
    last stage's is req_out. muller >= 2."""
    outs = ["ack_out"] + [f"c{i}" for i in range(1, muller - 1)] + ["req_out"]
    rows = []
    for i in range(muller):
        a = "req_in" if i == 0 else outs[i - 1]
        right = "ack_in" if i == muller - 1 else outs[i + 1]
        rows.append((a, f"ackn{i}", outs[i], right))
    return rows


def chain_verilog(stages, cell="INV_2", muller=0):
    """A chain of `stages` inverters from input port a to output port y and, with
    muller > 0, beside it a Muller pipeline of `muller` C-element stages with inverted
    acknowledges and handshake ports at both ends (MULLER_PORTS)."""
    if stages < 1:
        raise ValueError("the chain needs at least one stage")
    if muller < 0 or muller == 1:
        raise ValueError("a Muller pipeline needs at least two stages")
    c = manifest.cell(cell)
    (a,), (y,) = c.inputs, c.outputs
    ports = ["a", "y"] + (list(MULLER_PORTS) if muller else [])
    head = f"// {stages} {cell} stages in a chain"
    if muller:
        head += f" and a {muller}-stage Muller pipeline of {MULLER_CELL}"
    lines = [head + ": uvkeep demonstration block",
             f"module {top_name(stages, muller)} ({', '.join(ports)});", "  input a;",
             "  output y;"]
    if muller:
        lines += [f"  {d} {p};" for p, d in MULLER_PORTS.items()]
    lines += [f"  wire n{i};" for i in range(1, stages)]
    for i in range(stages):
        src = "a" if i == 0 else f"n{i}"
        dst = "y" if i == stages - 1 else f"n{i + 1}"
        lines.append(f"  {cell} u{i} (.{a}({src}), .{y}({dst}));")
    if muller:
        mc, ac = manifest.cell(MULLER_CELL), manifest.cell(ACK_CELL)
        (ma, mb), (my,) = mc.inputs, mc.outputs
        (aa,), (ay,) = ac.inputs, ac.outputs
        rows = muller_stage_nets(muller)
        wires = sorted({n for r in rows for n in r} - set(MULLER_PORTS))
        lines += [f"  wire {w};" for w in wires]
        for i, (na, nb, ny, nr) in enumerate(rows):
            ci, ii = muller_names(i)
            lines.append(f"  {MULLER_CELL} {ci} (.{ma}({na}), .{mb}({nb}), .{my}({ny}));")
            lines.append(f"  {ACK_CELL} {ii} (.{aa}({nr}), .{ay}({nb}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_stubs(names):
    """Verilog black boxes of manifest cells, ports in the declared pin order."""
    out = []
    for n in names:
        c = manifest.cell(n)
        decl = " ".join(f"{c.directions[p]} {p};" for p in c.pins)
        out.append(f"(* blackbox *) module {n} ({', '.join(c.pins)}); {decl} endmodule")
    return "\n".join(out) + "\n"


def verilog_to_spice(verilog, out, workdir, cells=None):
    """SPICE of a routed structural Verilog netlist (with power pins) by Yosys, cell
    ports in the manifest's pin order. Returns the top subcircuit's port list."""
    workdir = Path(workdir)
    cells = cells or list(manifest.CELLS)
    stubs = workdir / "cell_stubs.v"
    stubs.write_text(cell_stubs(cells))
    tmp = workdir / "yosys_tmp"
    tmp.mkdir(exist_ok=True)
    log = workdir / "yosys_spice.log"
    cmd = ["yosys", "-q", "-l", str(log), "-p",
           f"read_verilog -lib {stubs}; read_verilog {verilog}; write_spice {out}"]
    r = subprocess.run(cmd, cwd=workdir, env={**os.environ, "TMPDIR": str(tmp)},
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"yosys write_spice failed: {r.stderr.strip()[-500:]}")
    return Path(out)


def lvs_reference(spice_body, out, cells=None):
    """The LVS reference: each cell's CDL subcircuit (written as source), then the block.
    The tap and fill cells keep their empty subcircuits, since the kit's netgen set-up
    only ignores the kit's own tap and fill names."""
    cells = cells or list(manifest.CELLS)
    parts = ["* uvkeep demonstration block: LVS reference (cells' CDL + routed netlist)"]
    for n in cells:
        cdl = CDL_DIR / f"{n}.cdl"
        if not cdl.is_file():
            raise FileNotFoundError(f"CDL of {n} not found: {cdl}")
        parts.append(cdl.read_text().strip())
    parts.append(Path(spice_body).read_text().strip())
    Path(out).write_text("\n\n".join(parts) + "\n.end\n")
    return Path(out)


def subckt_ports(spice, name):
    """Ports of subcircuit `name` in a SPICE file."""
    ports = _ports(Path(spice).read_text(), name)
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {spice}")
    return ports
