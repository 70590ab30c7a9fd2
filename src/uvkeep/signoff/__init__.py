"""Sign-off gates, one module per tool (uvkeep library specification, section 4).

Each gate returns a result with `ok` and `summary()`. A gate that cannot run (missing
tool, file or report section, unparsed output, crash or time-out) fails: it raises
CannotRun or returns ok=False, never a pass.
"""

import os
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path


class CannotRun(RuntimeError):
    """A gate could not reach a verdict."""


def run_dir(tool, top, workdir=None):
    """A fresh folder for one run (Magic and netgen write files into their cwd)."""
    from uvkeep.template import build_dir
    base = Path(workdir).resolve() if workdir else build_dir("signoff", tool)
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{top}.", dir=base))


def run_tool(cmd, cwd, log_name, timeout, env=None):
    """Run one tool with stdin closed; return its stdout+stderr text, also kept in cwd/log_name.

    A missing tool, a time-out or a non-zero exit raises CannotRun.
    """
    if shutil.which(cmd[0]) is None:
        raise CannotRun(f"{cmd[0]} not found on PATH")
    full_env = dict(os.environ, **(env or {}))
    t0 = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, errors="replace",
                           timeout=timeout, env=full_env)
    except subprocess.TimeoutExpired as e:
        out = e.stdout if isinstance(e.stdout, str) else (e.stdout or b"").decode(errors="replace")
        (Path(cwd) / log_name).write_text(out)
        raise CannotRun(f"{cmd[0]} timed out after {timeout} s (log {Path(cwd) / log_name})")
    (Path(cwd) / log_name).write_text(p.stdout)
    if p.returncode != 0:
        tail = "\n  ".join(p.stdout.strip().splitlines()[-3:])
        raise CannotRun(f"{cmd[0]} exited {p.returncode} after {time.monotonic() - t0:.1f} s "
                        f"(log {Path(cwd) / log_name}):\n  {tail}")
    return p.stdout


def read_layout(gds, top):
    """(klayout.db Layout, top Cell) of a GDS file; a missing or unreadable file, or one
    without the top cell, raises CannotRun."""
    try:
        import klayout.db as kdb
    except ImportError as e:
        raise CannotRun(f"klayout.db not importable: {e}")
    gds = Path(gds)
    if not gds.is_file():
        raise CannotRun(f"GDS {gds} not found")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CannotRun(f"GDS {gds} unreadable: {str(e).splitlines()[0]}")
    if not ly.has_cell(top):
        raise CannotRun(f"no cell {top} in {gds}")
    return ly, ly.cell(top)


@dataclass
class DrcResult:
    """One DRC run: the deck, the top cell, the error count and the (rule, box) list."""
    deck: str
    top: str
    count: int | None                    # None: the run gave no count
    violations: list = field(default_factory=list)   # (rule text, (x0, y0, x1, y1) um)
    error: str | None = None             # why no verdict could be reached
    run_dir: Path | None = None

    @property
    def ok(self):
        return self.error is None and self.count == 0

    def summary(self, max_rules=20):
        if self.error is not None:
            return f"DRC {self.deck} {self.top}: FAIL (cannot run: {self.error})"
        head = f"DRC {self.deck} {self.top}: {'PASS' if self.ok else 'FAIL'}, {self.count} error(s)"
        by_rule = {}
        for rule, box in self.violations:
            by_rule.setdefault(rule, []).append(box)
        lines = [head]
        for rule, boxes in list(by_rule.items())[:max_rules]:
            known = [b for b in boxes if b]
            line = f"  {rule}: {len(boxes)} box(es)"
            if known:
                line += f", first {_fmt(known[0])}"
            if len(known) > 1:
                line += f", all within {_fmt((min(b[0] for b in known), min(b[1] for b in known), max(b[2] for b in known), max(b[3] for b in known)))}"
            lines.append(line)
        if len(by_rule) > max_rules:
            lines.append(f"  ... {len(by_rule) - max_rules} more rules")
        if self.violations and self.run_dir:
            lines.append(f"  run folder {self.run_dir}")
        return "\n".join(lines)


def _fmt(box):
    return "(" + " ".join(f"{v:.3f}" for v in box) + ") um"
