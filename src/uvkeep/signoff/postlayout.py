"""Check after extraction (uvkeep library specification, section 4.5): ngspice on the
Magic-extracted netlist with parasitics against the cell's Verilog model.

At each phase-1 corner of the values table (its voltage, temperature, process, and the
Magic extraction style of its rc corner) the bench drives a fixed input sequence, one step
every STEP_PS, and samples every output SAMPLE_PS into each step. Icarus runs the Verilog
model (library/verilog/uvkeep.v) on the same sequence and samples at the same times. Every
sample must give the same logic value (digitised at VDD/2) and lie within 10% of VDD of its
rail; every sample is a named measurement that must be present (ngspice exits 0 on a failed
.meas). Both corners must pass.

Cells of kind tap and fill have no logic. Their stated test is DC: VPWR at VDD, VGND at 0,
and the current of each supply below DC_CURRENT_BOUND_A in magnitude at every corner, which
shows that the extracted cell has no conduction path between the rails.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from uvkeep.signoff import CannotRun, Verdict, run_dir, run_tool, tidies_run_folders
from uvkeep.signoff.inputs import require_gds

STEP_PS = 2000            # one input vector per step
EDGE_PS = 50              # input ramps, 0-100%
SAMPLE_PS = 1800          # sample time within a step
LEVEL_FRACTION = 0.10     # a sampled level lies within this fraction of VDD of its rail
DC_CURRENT_BOUND_A = 1e-9
TIMEOUT_S = 600


def corners():
    """The phase-1 characterisation corners of the values table: {name: corner dict}."""
    from uvkeep.template import values
    cs = {n: c for n, c in values()["corners"].items() if c.get("phase") == 1}
    if not cs:
        raise CannotRun("no phase-1 corner in the values table")
    return cs


def patterns(c):
    """Input vectors, one per step: a Gray-code walk over every input combination, up and
    back down, starting from all inputs low. A cell with a CLK input is driven as domino
    logic: each data vector is set with CLK low (precharge), then CLK rises (evaluate). A
    cell that holds state (manifest timing "state") is driven by uvkeep.cells.logic.walk:
    every single-input change between its stable states, so every state is sampled, each
    hold state among them (C2_1: A and B unequal after Y rose, and after Y fell)."""
    if c.timing == "state":
        from uvkeep.cells import logic
        return logic.walk(c)
    data = [p for p in c.inputs if p != "CLK"]
    n = len(data)
    gray = [i ^ (i >> 1) for i in range(2 ** n)]
    walk = gray + gray[::-1]
    vecs = [{p: (g >> k) & 1 for k, p in enumerate(data)} for g in walk]
    if "CLK" in c.inputs:
        return [dict(v, CLK=clk) for v in vecs for clk in (0, 1)]
    return vecs


def meas_name(i, pin):
    return f"s{i}_{pin}".lower()


# ---------------------------------------------------------------- the Verilog model side

def verilog_bench(c, vecs):
    """An Icarus bench: the cell bound by declared pin order, VPWR and VGND tied to supplies;
    prints `UVKEEP_S i pin value` at every sample time."""
    nets = {p: f"n_{p}" for p in c.pins}
    lines = ["`timescale 1ps/1ps", "module uvkeep_tb;"]
    for p in c.pins:
        if p == "VPWR":
            lines.append(f"  supply1 {nets[p]};")
        elif p == "VGND":
            lines.append(f"  supply0 {nets[p]};")
        elif c.directions[p] == "input":
            lines.append(f"  reg {nets[p]};")
        else:
            lines.append(f"  wire {nets[p]};")
    lines.append(f"  {c.name} dut ({', '.join(nets[p] for p in c.pins)});")
    lines.append("  initial begin")
    for i, v in enumerate(vecs):
        if i:
            lines.append(f"    #{STEP_PS - SAMPLE_PS};")
        lines += [f"    {nets[p]} = 1'b{v[p]};" for p in c.inputs]
        lines.append(f"    #{SAMPLE_PS};")
        lines += [f'    $display("UVKEEP_S {i} {p} %b", {nets[p]});' for p in c.outputs]
    lines += ['    $display("UVKEEP_DONE");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_icarus(text, c, n):
    """Expected outputs [{pin: '0'|'1'|'x'|'z'}] for n samples; raises on a missing sample."""
    exp = [dict() for _ in range(n)]
    for line in text.splitlines():
        m = re.match(r"^UVKEEP_S (\d+) (\S+) (\S+)$", line.strip())
        if m and int(m.group(1)) < n:
            exp[int(m.group(1))][m.group(2)] = m.group(3).lower()
    if "UVKEEP_DONE" not in text.splitlines():
        raise CannotRun("Icarus bench did not finish")
    missing = [(i, p) for i in range(n) for p in c.outputs if p not in exp[i]]
    if missing:
        raise CannotRun(f"Icarus bench printed no value for {missing[:5]}")
    return exp


def model_file():
    from uvkeep.template import LIBRARY_DIR
    return LIBRARY_DIR / "verilog" / "uvkeep.v"


def expected_outputs(c, vecs, d, model=None):
    model = Path(model or model_file())
    if not model.is_file():
        raise CannotRun(f"Verilog model {model} not found")
    (d / "bench.v").write_text(verilog_bench(c, vecs))
    run_tool(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", "bench.vvp", "bench.v",
              str(model)], d, "iverilog.log", TIMEOUT_S)
    out = run_tool(["vvp", "-n", "bench.vvp"], d, "vvp.log", TIMEOUT_S)
    return parse_icarus(out, c, len(vecs))


# ---------------------------------------------------------------- the SPICE side

def _pwl(bits, vdd):
    pts = [(0, bits[0])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * STEP_PS
            pts += [(t, bits[i - 1]), (t + EDGE_PS, bits[i])]
    return " ".join(f"{t}p {vdd * b:g}" for t, b in pts)


def spice_bench(c, netlist, corner, vecs):
    """A transient bench at one corner; prints `RES <sample name> <volts>` for every output
    sample, then `RES done 1`."""
    from uvkeep.char.ngspice import model_lines
    vdd = corner["voltage_v"]
    load_f = _load_farads(c)
    lines = [f"* uvkeep post-layout check: {c.name} at {corner['name']}",
             *model_lines(corner["name"]), f".include {netlist}",
             f"VVPWR n_VPWR 0 {vdd}", "VVGND n_VGND 0 0"]
    for p in c.inputs:
        lines.append(f"V{p} n_{p} 0 pwl({_pwl([v[p] for v in vecs], vdd)})")
    lines.append(f"XDUT {' '.join('n_' + p for p in c.pins)} {c.name}")
    for p in c.outputs:
        lines.append(f"C{p} n_{p} 0 {load_f:g}")
    lines += [".control", f"tran 5p {len(vecs) * STEP_PS}p"]
    names = []
    for i in range(len(vecs)):
        for p in c.outputs:
            name = meas_name(i, p)
            names.append(name)
            lines.append(f"meas tran {name} find v(n_{p}) at={i * STEP_PS + SAMPLE_PS}p")
    lines += [f"echo RES {n} $&{n}" for n in names]
    lines += ["echo RES done 1", ".endc", ".end", ""]
    return "\n".join(lines), names


def dc_bench(c, netlist, corner):
    """The DC test of a cell with no logic: VPWR at VDD, VGND at 0; prints the supply currents."""
    from uvkeep.char.ngspice import model_lines
    vdd = corner["voltage_v"]
    lines = [f"* uvkeep post-layout DC test: {c.name} at {corner['name']}",
             *model_lines(corner["name"]), f".include {netlist}",
             f"VVPWR n_VPWR 0 {vdd}", "VVGND n_VGND 0 0",
             f"XDUT {' '.join('n_' + p for p in c.pins)} {c.name}",
             ".control", "op", "let i_vpwr = i(VVPWR)", "let i_vgnd = i(VVGND)",
             "echo RES i_vpwr $&i_vpwr", "echo RES i_vgnd $&i_vgnd", "echo RES done 1",
             ".endc", ".end", ""]
    return "\n".join(lines), ["i_vpwr", "i_vgnd"]


def _load_farads(c):
    from uvkeep.template import values
    return values()["liberty"]["nominal_point"]["output_load_pf_per_drive"] * c.drive * 1e-12


# ---------------------------------------------------------------- verdicts

def logic_verdict(expected, measured, vdd, outputs, vecs=None):
    """Reasons the samples disagree with the model (empty list: they agree).

    expected: [{pin: '0'|'1'|...}] per sample; measured: {corner: {meas name: volts}};
    vdd: {corner: volts} names every corner that must be there; vecs: the input vector of
    each sample, named in each reason when given (a state-holding cell's, whose output at a
    sample hangs on the way there as well as on the inputs)."""
    bad = []

    def at(i):
        if not vecs:
            return f"sample {i}"
        return f"sample {i} (" + " ".join(f"{p}={v}" for p, v in vecs[i].items()) + ")"
    for corner, v_dd in vdd.items():
        m = measured.get(corner)
        if m is None:
            bad.append(f"{corner}: no measurements")
            continue
        for i, exp in enumerate(expected):
            for p in outputs:
                name = meas_name(i, p)
                if name not in m:
                    bad.append(f"{corner}: measurement {name} missing")
                    continue
                want = exp.get(p)
                if want not in ("0", "1"):
                    bad.append(f"{corner}: model output {p} at {at(i)} is {want!r}, not 0 or 1")
                    continue
                v = m[name]
                got = digitise(v, v_dd)
                if got != want:
                    bad.append(f"{corner}: {p} at {at(i)} is {v:.3f} V ({got}), model says {want}")
                elif rail_deviation(v, got, v_dd) > LEVEL_FRACTION:
                    bad.append(f"{corner}: {p} at {at(i)} is {v:.3f} V, more than "
                               f"{LEVEL_FRACTION:.0%} of VDD from its rail")
    return bad


def digitise(v, vdd):
    """The logic value of a sampled level: '1' above VDD/2, else '0'."""
    return "1" if v > vdd / 2 else "0"


def rail_deviation(v, bit, vdd):
    """Distance of a level from the rail of its logic value, as a fraction of VDD."""
    return abs(v - (vdd if bit == "1" else 0.0)) / vdd


def worst_rail_deviation(measured, vdd):
    """{corner: the largest rail deviation over all samples} (digitised at VDD/2)."""
    out = {}
    for corner, m in measured.items():
        devs = [rail_deviation(v, digitise(v, vdd[corner]), vdd[corner])
                for k, v in m.items() if k.startswith("s")]
        out[corner] = max(devs) if devs else None
    return out


def dc_verdict(measured, corner_names, bound=DC_CURRENT_BOUND_A):
    bad = []
    for corner in corner_names:
        m = measured.get(corner)
        if m is None:
            bad.append(f"{corner}: no measurements")
            continue
        for name in ("i_vpwr", "i_vgnd"):
            if name not in m:
                bad.append(f"{corner}: measurement {name} missing")
            elif not abs(m[name]) < bound:
                bad.append(f"{corner}: |{name}| = {abs(m[name]):.3g} A, not below {bound:g} A")
    return bad


# ---------------------------------------------------------------- the gate

@dataclass
class PostlayoutResult(Verdict):
    cell: str
    kind: str
    test: str                                   # what was checked, stated
    measured: dict = field(default_factory=dict)   # corner -> {name: value}
    failures: list = field(default_factory=list)
    run_dir: Path | None = None
    cannot_run: str | None = None

    @property
    def ok(self):
        return self.cannot_run is None and not self.failures and bool(self.measured)

    def summary(self):
        head = f"post-layout {self.cell}: {self.verdict_word}"
        if self.cannot_run:
            return f"{head}: {self.cannot_run}" + (f"\n  run folder {self.run_dir}"
                                                    if self.run_dir else "")
        lines = [f"{head} ({self.test})"]
        if self.kind == "logic":
            vdd = {k: corners()[k]["voltage_v"] for k in self.measured}
            for k, w in worst_rail_deviation(self.measured, vdd).items():
                if w is not None:
                    lines.append(f"  {k}: {len(self.measured[k])} samples, worst level "
                                 f"{w:.1%} of VDD from its rail")
        else:
            for k, m in self.measured.items():
                lines.append(f"  {k}: I(VPWR) {m.get('i_vpwr', float('nan')):.3g} A, "
                             f"I(VGND) {m.get('i_vgnd', float('nan')):.3g} A")
        lines += [f"  {f}" for f in self.failures[:20]]
        if len(self.failures) > 20:
            lines.append(f"  ... {len(self.failures) - 20} more")
        if self.run_dir:
            lines.append(f"  run folder {self.run_dir}")
        return "\n".join(lines)


@tidies_run_folders
def run(cell: str, gds: Path | None = None, workdir=None, model=None) -> PostlayoutResult:
    from uvkeep.cells import cell as manifest_cell
    from uvkeep.char import ngspice
    from uvkeep.signoff.extract import extract

    try:
        c = manifest_cell(cell)
    except KeyError:
        return PostlayoutResult(cell, "", "", cannot_run=f"{cell} is not a cell of the uvkeep "
                                "manifest: its Verilog model and stimulus are unknown")
    try:
        cs = corners()
        if gds is not None:
            gds = require_gds(gds, cell)
    except CannotRun as e:
        return PostlayoutResult(cell, c.kind, "", cannot_run=str(e))
    if c.kind == "logic":
        test = (f"ngspice on the extracted netlist with R and C against the Verilog model, "
                f"corners {', '.join(cs)}")
        if c.timing == "state":
            from uvkeep.cells import logic
            test += (f"; {len(patterns(c))} input vectors through every change between the "
                     f"{len(logic.states(c))} stable states")
    else:
        test = (f"DC: VPWR at VDD, VGND at 0, |I| of each supply below {DC_CURRENT_BOUND_A:g} A "
                f"(no conduction path), corners {', '.join(cs)}")
    d = run_dir("postlayout", cell, workdir)
    res = PostlayoutResult(cell, c.kind, test, run_dir=d)
    try:
        if gds is None:
            from uvkeep.build import write_cell_gds
            gds = write_cell_gds(cell, d)
        if c.kind == "logic":
            vecs = patterns(c)
            expected = expected_outputs(c, vecs, d, model)
        for name, corner in cs.items():
            netlist = extract(gds, cell, d, "rc", rc=corner["rc"], pins=c.pins)
            corner = dict(corner, name=name)
            if c.kind == "logic":
                deck, names = spice_bench(c, netlist, corner, vecs)
            else:
                deck, names = dc_bench(c, netlist, corner)
            job = ngspice.Job(f"{cell}.{name}", deck, names)
            res.measured[name] = ngspice.run(job, d / job.name)
    except (CannotRun, ngspice.NgspiceError, OSError) as e:
        res.cannot_run = str(e)
        return res
    if c.kind == "logic":
        res.failures += logic_verdict(expected, res.measured,
                                      {k: v["voltage_v"] for k, v in cs.items()}, c.outputs,
                                      vecs if c.timing == "state" else None)
    else:
        res.failures += dc_verdict(res.measured, list(cs))
    return res
