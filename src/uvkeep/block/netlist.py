"""The demonstration block's netlists: the gate-level chain that OpenROAD places, and the
LVS reference made from OpenROAD's routed Verilog (Yosys write_spice) with the cells' CDL."""

import os
import subprocess
from pathlib import Path

from uvkeep import cells as manifest
from uvkeep.spice import subckt_ports as _ports
from uvkeep.template import PACKAGE_DIR

CDL_DIR = PACKAGE_DIR / "cdl"


def top_name(stages):
    return f"inv_chain{stages}"


def chain_verilog(stages, cell="INV_2"):
    """A chain of `stages` inverters from input port a to output port y."""
    if stages < 1:
        raise ValueError("the chain needs at least one stage")
    c = manifest.cell(cell)
    (a,), (y,) = c.inputs, c.outputs
    lines = [f"// {stages} {cell} stages in a chain: uvkeep demonstration block",
             f"module {top_name(stages)} (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire n{i};" for i in range(1, stages)]
    for i in range(stages):
        src = "a" if i == 0 else f"n{i}"
        dst = "y" if i == stages - 1 else f"n{i + 1}"
        lines.append(f"  {cell} u{i} (.{a}({src}), .{y}({dst}));")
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
