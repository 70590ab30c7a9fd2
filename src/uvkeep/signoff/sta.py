"""OpenSTA reads a Liberty file (uvkeep library specification, section 4.6).

`sta` takes no script arguments, so the file's path reaches the script through the
environment. OpenSTA may only warn on a malformed Liberty file and still exit 0, or crash:
any Error or Warning line, a non-zero exit, a missing end marker or a library with no cell
is a failed read.
"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = """\
read_liberty $::env(UVKEEP_STA_LIB)
set n 0
foreach lib [get_libs *] { incr n [llength [get_lib_cells [get_name $lib]/*]] }
puts "UVKEEP_STA_CELLS $n"
puts "UVKEEP_STA_DONE"
exit
"""
_BAD = re.compile(r"\b(error|warning)\b", re.IGNORECASE)


@dataclass
class StaResult:
    lib: Path
    ok: bool = False
    cells: int = 0
    problems: list = field(default_factory=list)
    log: str = ""

    def summary(self):
        head = f"OpenSTA read_liberty {self.lib}: {'PASS' if self.ok else 'FAIL'}, {self.cells} cell(s)"
        return "\n".join([head] + [f"  {p}" for p in self.problems[:20]])


def read_liberty(lib, workdir=None):
    lib = Path(lib)
    res = StaResult(lib)
    exe = shutil.which("sta")
    if exe is None:
        res.problems.append("cannot run: sta (OpenSTA) not found on PATH")
        return res
    if not lib.is_file():
        res.problems.append(f"cannot run: {lib} not found")
        return res
    if workdir is None:
        from uvkeep.template import build_dir
        workdir = build_dir("signoff", "sta")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="read.", dir=workdir))
    (d / "read.tcl").write_text(SCRIPT)
    env = dict(os.environ, UVKEEP_STA_LIB=str(lib.resolve()))
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=d, env=env,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, errors="replace")
    res.log = p.stdout
    (d / "sta.log").write_text(p.stdout)
    if p.returncode != 0:
        res.problems.append(f"sta exited with code {p.returncode} (log {d / 'sta.log'})")
    lines = p.stdout.splitlines()
    res.problems += [f"sta: {ln.strip()}" for ln in lines if _BAD.search(ln)]
    counts = [ln.split()[1] for ln in lines if ln.startswith("UVKEEP_STA_CELLS ")]
    if len(counts) != 1 or not counts[0].isdigit():
        res.problems.append("no cell count from sta (crash or script error)")
    else:
        res.cells = int(counts[0])
        if res.cells == 0:
            res.problems.append("the library has no cell")
    if "UVKEEP_STA_DONE" not in lines:
        res.problems.append("sta did not reach the end of its script")
    res.ok = not res.problems
    return res
