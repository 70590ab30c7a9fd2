"""The demonstration block (uvkeep library specification, sections 4.6 and 6): a chain of
INV_2 stages and a Muller pipeline of C2_1 stages with INV_2 acknowledge inverters, placed
and routed by OpenROAD on the project's site, merged with the cells' GDS in Magic, checked
by both DRC decks and netgen LVS, and timed by OpenSTA at the typical and slow corners with
each corner's RC corner (OpenRCX, the kit's rule sets). The pipeline's handshake loops are
cut by the SDC (uvkeep.block.loops), checked on the netlist and on OpenSTA's own reports.

run(stages, muller) -> BlockResult (ok, summary()). One run folder under build/block/.
"""

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from uvkeep import cells as manifest
from uvkeep.block import loops, netlist, sdc
from uvkeep.signoff import CannotRun, Verdict, require_tool
from uvkeep.template import LIBRARY_DIR, build_dir, pdk_dir, template, values

HERE = Path(__file__).resolve().parent
PLACE_ROUTE_TCL = HERE / "place_route.tcl"
MERGE_TCL = HERE / "merge_gds.tcl"
STA_TCL = HERE / "sta.tcl"
EXTRACT_TCL = HERE / "extract.tcl"

CHAIN_CELL = "INV_2"
MULLER_STAGES = 4
TAP_CELL = "TAP_1"
FILL_CELL = "FILL_1"
# Tap columns: LU.2/LU.3 allow 15 um from any diffusion to a tap; OpenROAD's checkerboard
# puts taps 2 x distance apart in a row and alternates rows, so 6 um keeps every
# diffusion within about 12 um of a tap even in the block's short rows.
TAP_DISTANCE_UM = 6
TIMEOUT_S = 1800          # a hung tool fails the flow
DRC_DECKS = ("magic", "klayout", "template")   # the DRC of 4.3, as for the cells


def lib_path(corner):
    return LIBRARY_DIR / "lib" / f"uvkeep__{corner}.lib"


def rc_rules(rc):
    return pdk_dir() / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rc}.calibre"


def kit_tech_lef():
    return pdk_dir() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def magicrc():
    return pdk_dir() / "libs.tech" / "magic" / "sky130A.magicrc"


def corner_plan(phase=1):
    """The corners the block is timed at, each with its RC corner (values table): a list
    of dicts with corner, rc, lib (Liberty path) and rules (OpenRCX rule set)."""
    out = []
    for name, c in values()["corners"].items():
        if c["phase"] <= phase:
            out.append({"corner": name, "rc": c["rc"], "lib": lib_path(name),
                        "rules": rc_rules(c["rc"])})
    return out


def supply_ports():
    c = manifest.cell(CHAIN_CELL)
    return list(c.supplies)


# ----------------------------------------------------------------------------- results

@dataclass
class CornerSTA(Verdict):
    corner: str
    rc: str
    lib: str = ""
    spef: str = ""
    setup: float = None          # worst setup slack, ns
    hold: float = None           # worst hold slack, ns
    unconstrained: int = None
    violators: int = None
    problems: list = field(default_factory=list)    # failed terms read from the log
    cannot: list = field(default_factory=list)      # why no verdict could be read
    loops: list = field(default_factory=list)       # OpenSTA's loops, each its pins
    disabled: list = field(default_factory=list)    # OpenSTA's disabled edges

    def verdict_problems(self):
        p = list(self.cannot) + list(self.problems)
        if self.setup is None:
            p.append(f"{self.corner}: no worst setup slack")
        elif self.setup < 0:
            p.append(f"{self.corner}: setup slack {self.setup:.4f} ns < 0")
        if self.hold is None:
            p.append(f"{self.corner}: no worst hold slack")
        elif self.hold < 0:
            p.append(f"{self.corner}: hold slack {self.hold:.4f} ns < 0")
        if self.unconstrained is None:
            p.append(f"{self.corner}: unconstrained paths not counted")
        elif self.unconstrained:
            p.append(f"{self.corner}: {self.unconstrained} unconstrained path(s)")
        if self.violators is None:
            p.append(f"{self.corner}: limit violators not counted")
        elif self.violators:
            p.append(f"{self.corner}: {self.violators} max transition/capacitance/fanout "
                     f"violator(s)")
        return p

    @property
    def ok(self):
        return not self.verdict_problems()

    @property
    def cannot_run(self):
        return "; ".join(self.cannot) or None

    def line(self):
        def f(v):
            return "n/a" if v is None else f"{v:.4f} ns"
        return (f"{self.corner} (rc {self.rc}): worst setup slack {f(self.setup)}, "
                f"worst hold slack {f(self.hold)}, unconstrained {self.unconstrained}, "
                f"limit violators {self.violators}, loops found {len(self.loops)}: "
                f"{self.verdict_word}")


def worst_slack(corners):
    """The least slack over corners and checks (None if any is missing)."""
    vals = []
    for c in corners:
        for v in (c.setup, c.hold):
            if v is None:
                return None
            vals.append(v)
    return min(vals) if vals else None


def sta_verdict(corners, plan=None):
    """(ok, problems) over every planned corner: each must have run and met every term."""
    names = [p["corner"] for p in (plan if plan is not None else corner_plan())]
    by = {c.corner: c for c in corners}
    probs = []
    if not names:
        probs.append("no corner planned")
    for n in names:
        if n not in by:
            probs.append(f"{n}: STA did not run")
        else:
            probs += by[n].verdict_problems()
    return not probs, probs


@dataclass
class BlockResult(Verdict):
    run_dir: Path
    stages: int
    top: str
    muller: int = 0
    cuts: list = field(default_factory=list)         # the SDC's loop cuts
    times: list = field(default_factory=list)        # (stage, seconds)
    route_drc: int = None
    drc: dict = field(default_factory=dict)          # deck -> result
    lvs: object = None
    sta: list = field(default_factory=list)          # CornerSTA
    problems: list = field(default_factory=list)     # failed verdict terms
    cannot: list = field(default_factory=list)       # why a stage reached no verdict

    @property
    def cannot_run(self):
        causes = list(self.cannot)
        causes += [f"DRC {d}: {r.cannot_run}" for d, r in self.drc.items()
                   if getattr(r, "cannot_run", None)]
        if getattr(self.lvs, "cannot_run", None):
            causes.append(f"LVS: {self.lvs.cannot_run}")
        causes += [x for c in self.sta for x in c.cannot]
        return "; ".join(causes) or None

    @property
    def ok(self):
        return not self.cannot_run and not self.verdict_problems()

    def verdict_problems(self):
        p = list(self.problems)
        if self.route_drc is None:
            p.append("detailed route DRC count missing")
        elif self.route_drc:
            p.append(f"detailed route left {self.route_drc} DRC violation(s)")
        for deck in DRC_DECKS:
            r = self.drc.get(deck)
            if r is None:
                p.append(f"DRC {deck}: did not run")
            elif not r.ok and not getattr(r, "cannot_run", None):
                p.append(f"DRC {deck}: FAIL")
        if self.lvs is None:
            p.append("LVS: did not run")
        elif not self.lvs.ok and not getattr(self.lvs, "cannot_run", None):
            p.append("LVS: FAIL")
        p += [x for x in sta_verdict(self.sta)[1]
              if not any(x in c.cannot for c in self.sta)]
        return p

    def summary(self):
        lines = [f"block {self.top} ({self.stages} {CHAIN_CELL} stages, a {self.muller}-stage "
                 f"Muller pipeline of {netlist.MULLER_CELL}), run folder {self.run_dir}: "
                 f"{self.verdict_word}"]
        if self.cannot_run:
            lines.append(f"  CANNOT RUN: {self.cannot_run}")
            if not self.times:                 # stopped at its inputs: nothing else to say
                return "\n".join(lines)
        lines += [
                 f"  detailed route DRC violations: {self.route_drc}"]
        for deck in DRC_DECKS:
            r = self.drc.get(deck)
            lines.append(f"  DRC {deck}: " + (r.summary().strip().replace("\n", "\n    ")
                                              if r is not None else "did not run"))
        lines.append("  LVS: " + (self.lvs.summary().strip().replace("\n", "\n    ")
                                  if self.lvs is not None else "did not run"))
        lines.append(f"  loop cuts (SDC set_disable_timing): {loops.describe(self.cuts)}")
        for c in self.sta:
            lines.append("  STA " + c.line())
            for lp in c.loops:
                lines.append(f"    loop through {', '.join(f'{i} {a}->{b}' for i, a, b in loops.cut_in(lp, self.cuts)) or 'no SDC cut'}: "
                             + " -> ".join(lp))
        ws = worst_slack(self.sta)
        lines.append(f"  worst slack over corners: {'n/a' if ws is None else f'{ws:.4f} ns'}")
        lines.append("  wall time per stage: " + ", ".join(f"{n} {s:.2f} s" for n, s in self.times))
        for p in self.verdict_problems():
            lines.append(f"  problem: {p}")
        return "\n".join(lines)


# ----------------------------------------------------------------------------- tools

def _run(cmd, cwd, env_extra, log, timeout=TIMEOUT_S):
    env = {**os.environ, **{k: str(v) for k, v in env_extra.items()}}
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                           timeout=timeout)
        out, rc = r.stdout + r.stderr, r.returncode
    except subprocess.TimeoutExpired as e:
        out, rc = f"{e.stdout or ''}{e.stderr or ''}\nUVK: time-out after {timeout} s", None
    Path(log).write_text(out)
    return out, rc, time.monotonic() - t0


def openroad_env(run_dir, cell_lef, site_lef, verilog, top, lib=None):
    f = template()["frame"]
    return {
        "UVK_TECH_LEF": kit_tech_lef(), "UVK_SITE_LEF": site_lef, "UVK_CELL_LEF": cell_lef,
        "UVK_NETLIST": verilog, "UVK_TOP": top, "UVK_SITE": f["site"]["name"],
        "UVK_TAP": TAP_CELL, "UVK_FILL": FILL_CELL,
        "UVK_RAIL_WIDTH": f["rails"]["width"] * template()["dbu_nm"] / 1000,
        "UVK_TRACK_PITCH": f["track_pitch"] * template()["dbu_nm"] / 1000,
        "UVK_TAP_DIST": TAP_DISTANCE_UM,
        "UVK_PIN_PITCH_X": f["pins"]["pitch_x"] * template()["dbu_nm"] / 1000,
        "UVK_PIN_OFFSET_X": f["pins"]["offset_x"] * template()["dbu_nm"] / 1000,
        # Placement and routing are timed at the first planned corner (the typical one).
        "UVK_LIB": lib or corner_plan()[0]["lib"],
    }


# OpenROAD warnings that the flow expects, each with its reason; any other warning fails.
KNOWN_WARNINGS = {
    "DRT-0349": "the kit's technology LEF has LEF58_ENCLOSURE rules without cut class",
}


def parse_openroad_log(text):
    """(stage times, route DRC count, problems, causes) from the place-and-route log:
    problems are failed terms (an unexpected warning); causes say why the run reached no
    verdict (an error line, a time-out, a missing end marker or violation count)."""
    times = [(f"openroad {m.group(1)}", float(m.group(2)))
             for m in re.finditer(r"^UVK_STAGE (\S+) ([0-9.]+)$", text, re.M)]
    m = re.findall(r"^UVK_ROUTE_DRC (\d+)$", text, re.M)
    drc = int(m[-1]) if len(m) == 1 else None
    probs, causes = [], []
    for line in text.splitlines():
        if re.search(r"\[ERROR|^Error|time-out", line):
            causes.append(f"openroad: {line.strip()}")
        m = re.match(r"\[WARNING (\S+)\]", line)
        if m and m.group(1) not in KNOWN_WARNINGS:
            probs.append(f"openroad: unexpected {line.strip()}")
    if "UVK_DONE" not in text:
        causes.append("openroad did not finish the script")
    if drc is None:
        causes.append("openroad: no detailed-route violation count")
    return times, drc, probs, causes


def route_drc_report_count(path):
    """Violations listed in detailed_route's -output_drc report (absent file: none
    written, which the router does only when it ends clean)."""
    p = Path(path)
    if not p.exists():
        return 0
    return len(re.findall(r"^\s*violation type:", p.read_text(), re.M))


def route_drc_count(log_count, report_count):
    """(count, causes): the greater of the log's and the report's violation counts, and a
    cause (no verdict can be trusted) when the two disagree."""
    probs = [] if log_count == report_count else \
        [f"route DRC: log says {log_count}, report lists {report_count}"]
    return max(log_count, report_count), probs


def sta_env(run_dir, p, top, sdc_path):
    return {"UVK_CORNER": p["corner"], "UVK_RC": p["rc"], "UVK_LIB": p["lib"],
            "UVK_SPEF": Path(run_dir) / f"block_{p['rc']}.spef",
            "UVK_NETLIST": Path(run_dir) / "block.v", "UVK_TOP": top, "UVK_SDC": sdc_path,
            "UVK_SUPPLY_PORTS": " ".join(supply_ports())}


def _number(s):
    if s in ("INF", "-INF"):
        return None
    return float(s)


def parse_sta_log(text, corner, rc, supplies, cuts=()):
    """A CornerSTA from one OpenSTA log. Any Error or Warning fails, except check_setup's
    list of unconstrained supply ports and its list of loops, each of which must pass
    through an arc the SDC cut (`cuts`); a missing marker fails."""
    c = CornerSTA(corner, rc)
    m = re.search(r"^UVK_CORNER \S+ rc=(\S+) lib=(\S+) spef=(\S+) sdc=(\S+)$", text, re.M)
    if not m:
        c.cannot.append(f"{corner}: STA inputs not reported")
    else:
        if m.group(1) != rc:
            c.problems.append(f"{corner}: STA ran with rc {m.group(1)}, planned {rc}")
        c.lib, c.spef = m.group(2), m.group(3)
    for key in ("UVK_READ", "UVK_DISABLED_BEGIN", "UVK_DISABLED_END", "UVK_CHECK_SETUP_BEGIN",
                "UVK_CHECK_SETUP_END", "UVK_DONE"):
        if not re.search(rf"^{key}$", text, re.M):
            c.cannot.append(f"{corner}: STA log lacks {key}")

    def one(key, conv):
        vals = re.findall(rf"^{key} (\S+)$", text, re.M)
        if len(vals) != 1:
            c.cannot.append(f"{corner}: STA log has {len(vals)} {key} lines")
            return None
        try:
            v = conv(vals[0])
        except ValueError:
            c.cannot.append(f"{corner}: {key} {vals[0]!r} is not a number")
            return None
        if v is None:
            c.cannot.append(f"{corner}: {key} is {vals[0]} (no constrained path)")
        return v
    c.setup = one("UVK_WORST_SETUP", _number)
    c.hold = one("UVK_WORST_HOLD", _number)
    c.unconstrained = one("UVK_UNCONSTRAINED", int)
    c.violators = one("UVK_VIOLATORS", int)

    def section(begin, end):
        m = re.search(rf"^{begin}$\n(.*?)^{end}$", text, re.M | re.S)
        return m.group(1).splitlines() if m else []
    c.disabled, bad = loops.parse_disabled(section("UVK_DISABLED_BEGIN", "UVK_DISABLED_END"))
    c.cannot += [f"{corner}: report_disabled_edges line not read: {b}" for b in bad]
    stated, c.loops, bad = loops.parse_sta_loops(
        section("UVK_CHECK_SETUP_BEGIN", "UVK_CHECK_SETUP_END"))
    c.cannot += [f"{corner}: check_setup loop line not read: {b}" for b in bad]

    inside, heading = False, None
    for line in text.splitlines():
        s = line.strip()
        if s == "UVK_CHECK_SETUP_BEGIN":
            inside = True
            continue
        if s == "UVK_CHECK_SETUP_END":
            inside = False
            continue
        if inside:
            if re.match(r"Warning: There (are|is) \d+ unconstrained endpoints?\.$", s):
                heading = "unconstrained"
            elif line.startswith("  ") and heading == "unconstrained" and s in supplies:
                pass
            elif re.match(r"Warning: There (are|is) \d+ combinational loops? in the design\.$", s):
                heading = "loops"          # judged above, loop by loop
            elif line.startswith("  ") and heading == "loops":
                pass
            elif s:
                heading = None
                c.problems.append(f"{corner}: check_setup: {s}")
            continue
        if re.search(r"\bError\b", line):
            c.cannot.append(f"{corner}: {s}")
        elif re.search(r"\bWarning\b", line):
            c.problems.append(f"{corner}: {s}")
    if not c.cannot:                   # the loop check needs a run that read its inputs
        c.problems += [f"{corner}: {x}" for x in loops.sta_problems(c.loops, stated, c.disabled, cuts)]
    return c


def run_sta(run_dir, p, top, sdc_path, log_dir=None):
    """OpenSTA at one planned corner on a routed run folder (log in log_dir, by default
    the run folder)."""
    run_dir = Path(run_dir).resolve()
    log_dir = Path(log_dir).resolve() if log_dir else run_dir
    out, rc, _ = _run(["sta", "-no_init", "-exit", str(STA_TCL)], log_dir,
                      sta_env(run_dir, p, top, Path(sdc_path).resolve()),
                      log_dir / f"sta_{p['corner']}.log")
    try:
        cuts = sdc.read(sdc_path).get("set_disable_timing", [])
        read_err = None
    except Exception as e:          # the loop check reads the cuts from the SDC it timed with
        cuts, read_err = [], f"{p['corner']}: cannot read SDC {sdc_path}: {e}"
    c = parse_sta_log(out, p["corner"], p["rc"], supply_ports(), cuts)
    if read_err:
        c.cannot.append(read_err)
    if rc != 0:
        c.cannot.append(f"{p['corner']}: sta exit code {rc}")
    if not Path(p["lib"]).is_file():
        c.cannot.append(f"{p['corner']}: Liberty {p['lib']} not found")
    return c


def corner_usage(run_dir):
    """What the tools of a run report they used: {rc: (rules, spef)} from the OpenRCX logs
    and {corner: (rc, lib, spef)} from the STA logs."""
    run_dir = Path(run_dir)
    rcs, corners = {}, {}
    for log in sorted(run_dir.glob("extract_*.log")):
        for m in re.finditer(r"^UVK_SPEF (\S+) (\S+) (\S+)$", log.read_text(), re.M):
            rcs[m.group(1)] = (m.group(2), m.group(3))
    for log in sorted(run_dir.glob("sta_*.log")):
        for m in re.finditer(r"^UVK_CORNER (\S+) rc=(\S+) lib=(\S+) spef=(\S+) sdc=\S+$",
                             log.read_text(), re.M):
            corners[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    return rcs, corners


def corner_usage_problems(run_dir, phase=1):
    """Each corner of the values table up to `phase` was timed with its own Liberty and
    with parasitics extracted by the rule set of its own RC corner."""
    rcs, corners = corner_usage(run_dir)
    probs = []
    for name, c in values()["corners"].items():
        if c["phase"] > phase:
            continue
        if name not in corners:
            probs.append(f"{name}: no STA run found")
            continue
        rc, lib, spef = corners[name]
        if rc != c["rc"]:
            probs.append(f"{name}: timed with rc {rc}, values table pairs it with {c['rc']}")
        if Path(lib).name != lib_path(name).name:
            probs.append(f"{name}: timed with Liberty {Path(lib).name}")
        if c["rc"] not in rcs:
            probs.append(f"{name}: no parasitics extracted at rc {c['rc']}")
            continue
        rules, rc_spef = rcs[c["rc"]]
        if Path(rules).name != rc_rules(c["rc"]).name:
            probs.append(f"{name}: rc {c['rc']} extracted with rule set {Path(rules).name}")
        if Path(spef).resolve() != (Path(run_dir) / rc_spef).resolve():
            probs.append(f"{name}: timed with SPEF {spef}, rc {c['rc']} wrote {rc_spef}")
    return probs


# ----------------------------------------------------------------------------- flow

TOOLS = ("openroad", "magic", "klayout", "netgen", "sta")


def check_inputs(cell_lef, site_lef, cell_gds, plan, row_cells):
    """The block's inputs, read before any tool runs: every tool on PATH, the cell LEF with
    a MACRO of each row cell, the SITE fragment with the template's SITE, each cell GDS
    complete, and a Liberty file per planned corner that reads. CannotRun otherwise."""
    from uvkeep.signoff.inputs import require_gds, require_text
    from uvkeep.views import lef as lefview, liberty
    for t in TOOLS:
        require_tool(t)
    for path, what, need in ((cell_lef, "cell LEF", "macros"), (site_lef, "SITE LEF", "sites")):
        try:
            parsed = lefview.parse(require_text(path, what))
        except ValueError as e:
            raise CannotRun(f"{what} {path}: {e}")
        want = row_cells if need == "macros" else [template()["frame"]["site"]["name"]]
        missing = [n for n in want if n not in parsed[need]]
        if missing:
            raise CannotRun(f"{what} {path}: has no {need[:-1].upper()} {', '.join(missing)}")
    if cell_gds:
        from uvkeep.signoff.inputs import gds_structures
        names = set()
        for g in cell_gds:
            require_gds(g)
            names |= set(gds_structures(Path(g).read_bytes(), f"GDS {g}"))
        missing = [n for n in row_cells if n not in names]
        if missing:
            raise CannotRun(f"cell GDS {', '.join(map(str, cell_gds))}: has no cell "
                            f"{', '.join(missing)}")
    if not plan:
        raise CannotRun("no corner planned")
    for p in plan:
        liberty.read(p["lib"])


def row_cells():
    """The cells the block places: its logic cells, then the tap and the filler."""
    return list(dict.fromkeys([CHAIN_CELL, netlist.MULLER_CELL, netlist.ACK_CELL, TAP_CELL,
                               FILL_CELL]))


def run(stages=16, muller=MULLER_STAGES, workdir=None, cell_lef=None, site_lef=None,
        cell_gds=None, plan=None):
    """Place, route, merge, sign off and time the block. Inputs default to the committed
    LEF files, the cells' GDS built from source, and the phase-1 corners. The run folder
    (build/block/<top>) is kept after a pass too: it holds the routed block that later
    stages and tests read; the next run of the same block replaces it."""
    from uvkeep.views import lef as lefview
    top = netlist.top_name(stages, muller)
    run_dir = (Path(workdir) if workdir else build_dir("block") / top).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    res = BlockResult(run_dir, stages, top, muller, loops.cut_arcs(muller))
    plan = plan if plan is not None else corner_plan()
    row_cells = globals()["row_cells"]()

    def timed(name, fn):
        t0 = time.monotonic()
        try:
            return fn()
        except CannotRun as e:
            res.cannot.append(f"{name}: {e}")
            return None
        except Exception as e:  # a crash: no verdict
            res.cannot.append(f"{name}: {type(e).__name__}: {e}")
            return None
        finally:
            res.times.append((name, time.monotonic() - t0))

    # Inputs.
    cell_lef = Path(cell_lef).resolve() if cell_lef else lefview.CELL_LEF
    site_lef = Path(site_lef).resolve() if site_lef else lefview.TECH_LEF
    try:
        check_inputs(cell_lef, site_lef, cell_gds, plan, row_cells)
    except CannotRun as e:
        res.cannot.append(str(e))
        return _finish(res)
    verilog = run_dir / f"{top}.v"
    verilog.write_text(netlist.chain_verilog(stages, CHAIN_CELL, muller))
    sdc_path = sdc.write(run_dir / "block.sdc", cuts=res.cuts)
    for d in sdc.compare(sdc_path, cuts=res.cuts):
        res.problems.append(f"SDC: {d}")
    res.problems += netlist_loop_problems(verilog, sdc_path)
    gds_files = timed("cell gds", lambda: [Path(g).resolve() for g in cell_gds] if cell_gds else
                      lefview.build_gds(row_cells, run_dir / "cells"))
    (run_dir / "plan.json").write_text(json.dumps(
        [{k: str(v) for k, v in p.items()} for p in plan], indent=1))

    # Place and route.
    t0 = time.monotonic()
    out, rc, secs = _run(["openroad", "-exit", "-no_init", str(PLACE_ROUTE_TCL)], run_dir,
                         openroad_env(run_dir, cell_lef, site_lef, verilog, top, plan[0]["lib"]),
                         run_dir / "openroad.log")
    times, drc, probs, causes = parse_openroad_log(out)
    res.times += times
    res.times.append(("openroad total", time.monotonic() - t0))
    if rc != 0:
        causes.append(f"openroad exit code {rc}")
    res.problems += probs
    res.cannot += causes
    if drc is not None:
        res.route_drc, disagree = route_drc_count(drc, route_drc_report_count(run_dir / "route_drc.rpt"))
        res.cannot += disagree
    if probs or causes or not gds_files:
        return _finish(res)

    # Parasitics: one OpenRCX run per RC corner of the plan.
    for rc, rules in dict.fromkeys((p["rc"], p["rules"]) for p in plan):
        spef = run_dir / f"block_{rc}.spef"
        out, code, secs = _run(["openroad", "-exit", "-no_init", str(EXTRACT_TCL)], run_dir,
                               {"UVK_TECH_LEF": kit_tech_lef(), "UVK_SITE_LEF": site_lef,
                                "UVK_CELL_LEF": cell_lef, "UVK_DEF": run_dir / "block.def",
                                "UVK_RC": rc, "UVK_RC_RULE": rules, "UVK_SPEF": spef},
                               run_dir / f"extract_{rc}.log")
        res.times.append((f"extract rc {rc} (openrcx)", secs))
        bad = [ln for ln in out.splitlines() if re.search(r"\[ERROR|^Error|time-out", ln)
               or (re.match(r"\[WARNING (\S+)\]", ln)
                   and re.match(r"\[WARNING (\S+)\]", ln).group(1) not in KNOWN_WARNINGS)]
        if code != 0 or "UVK_DONE" not in out or bad or not spef.is_file():
            res.cannot.append(f"OpenRCX at rc {rc} failed (exit {code}): "
                                f"{'; '.join(bad) or 'see extract log'}")

    # Merge the routed DEF with the cells' GDS.
    merged = run_dir / f"{top}.gds"
    out, rc, secs = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                          str(MERGE_TCL)], run_dir,
                         {"UVK_TECH_LEF": kit_tech_lef(),
                          "UVK_CELL_GDS": " ".join(str(g) for g in gds_files),
                          "UVK_DEF": run_dir / "block.def", "UVK_TOP": top,
                          "UVK_OUT_GDS": merged}, run_dir / "merge.log")
    res.times.append(("merge gds (magic)", secs))
    if rc != 0 or "UVK_MERGED" not in out or re.search(r"^Error", out, re.M) \
            or not merged.is_file():
        res.cannot.append(f"GDS merge failed (exit {rc}); see {run_dir / 'merge.log'}")
        return _finish(res)

    # Sign-off: the DRC decks, LVS against the routed netlist.
    def drc(deck):
        from importlib import import_module
        mod = import_module(f"uvkeep.signoff.drc_{deck}")
        res.drc[deck] = mod.run(merged, top, workdir=run_dir / f"drc_{deck}")
    for deck in DRC_DECKS:
        timed(f"drc {deck}", lambda deck=deck: drc(deck))

    def lvs():
        from uvkeep.signoff import lvs as lvsmod
        body = netlist.verilog_to_spice(run_dir / "block_pg.v", run_dir / "block_pg.spice",
                                        run_dir, row_cells)
        ref = netlist.lvs_reference(body, run_dir / "block_ref.spice", row_cells)
        res.lvs = lvsmod.run(merged, ref, top, pin_order=netlist.subckt_ports(ref, top),
                             workdir=run_dir / "lvs")
    timed("lvs", lvs)

    # Static timing per corner.
    for p in plan:
        c = timed(f"sta {p['corner']}", lambda p=p: run_sta(run_dir, p, top, sdc_path))
        if c is not None:
            res.sta.append(c)
    res.problems += corner_usage_problems(run_dir)
    return _finish(res)


def netlist_loop_problems(verilog, sdc_path):
    """The block netlist's loops that the SDC's set_disable_timing arcs leave uncut."""
    try:
        cuts = sdc.read(sdc_path).get("set_disable_timing", [])
    except Exception as e:
        return [f"loops: cannot read SDC {sdc_path}: {e}"]
    return [f"loops: the netlist holds a loop the SDC does not cut, through nets {', '.join(lp)}"
            for lp in loops.loops_left(loops.netlist_arcs(Path(verilog).read_text()), cuts)]


_RUNS = {}


def run_once(stages=16, muller=MULLER_STAGES):
    """run(stages, muller) once per process (the tests share one routed block)."""
    if (stages, muller) not in _RUNS:
        _RUNS[(stages, muller)] = run(stages, muller)
    return _RUNS[(stages, muller)]


def _finish(res):
    (res.run_dir / "summary.txt").write_text(res.summary() + "\n")
    return res
