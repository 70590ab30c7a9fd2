"""Every example command of the README, run as written through the installed command.

The examples are the lines of the README's fenced code blocks that start with `uvkeep ` or
`make ` (commands quoted inline in the prose are not examples). A bracketed optional part,
such as `[--gds FILE.gds]`, is run both left out and given. The README's placeholders are
replaced by files of the built library (SUBSTITUTE, below); nothing else in a command is
changed, and each runs from the top of the checkout. A command must exit 0, unless its
comment in the README says it is "expected to fail": then it must exit with the code the
comment states ("exits N") and print the message the comment quotes.

Not run, and why: NOT_RUN below; the test asserts that these are the only ones. `uvkeep
block` is run here: tests/test_block.py routes the block through uvkeep.block.flow inside
pytest, not through this command line, so no other test covers it.
"""

import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import built
from uvkeep.build import phase1_corners
from uvkeep.cells import CELLS
from uvkeep.template import REPO_DIR, spec_dir

README = REPO_DIR / "README.md"
CORNER = phase1_corners()[0]

# The README's placeholders and what stands for each (paths from the top of the checkout).
SUBSTITUTE = {
    "FILE.gds": "build/gds/uvkeep.gds",          # every cell of the library: CELL and TAP_1
    "CELL": "INV_2",
    "SCHEMATIC": "src/uvkeep/cdl/INV_2.cdl",
    "LEF": "library/lef/uvkeep.lef",
    "LIB": f"library/lib/uvkeep__{CORNER}.lib",
    "CORNER": CORNER,
    "N": "4",                                    # INV_2 stages of the routed block
    "M": "2",                                    # its Muller pipeline stages
}

NOT_RUN = {
    "make test": "it runs every test, this one among them: it would recurse",
    "uvkeep build": "`make library`, which this test runs, runs it",
}

_PLACEHOLDER = re.compile(r"[A-Z][A-Z0-9_]*(\.[a-z]+)?")


def examples(text):
    """[(command, comment)] from the code blocks of a README: each line starting with
    `uvkeep ` or `make `, split at its `#`; the comment lines right below it belong to it."""
    out = []
    for block in re.findall(r"^```[^\n]*\n(.*?)^```", text, re.M | re.S):
        last = None
        for line in block.splitlines():
            if line.startswith(("uvkeep ", "make ")):
                cmd, _, comment = line.partition("#")
                last = [cmd.strip(), comment.strip()]
                out.append(last)
            elif line.strip().startswith("#") and last is not None:
                last[1] = f"{last[1]} {line.strip()[1:].strip()}".strip()
            else:
                last = None
    return [tuple(c) for c in out]


def forms(command):
    """The command with its bracketed optional parts left out, and with them given."""
    bare = re.sub(r"\s*\[[^\]]*\]", "", command)
    full = re.sub(r"\[([^\]]*)\]", r"\1", command)
    return [bare] if bare == full else [bare, full]


def substituted(command):
    """The command's words with each placeholder replaced; a word that looks like a
    placeholder (capitals) and is neither in SUBSTITUTE nor a cell of the manifest fails."""
    words = []
    for w in shlex.split(command):
        if w in SUBSTITUTE:
            w = SUBSTITUTE[w]
        elif _PLACEHOLDER.fullmatch(w) and w not in CELLS:
            raise AssertionError(f"{command!r}: placeholder {w} has no entry in SUBSTITUTE")
        words.append(w)
    return words


def expectation(comment):
    """(exit code, message) of a command; (0, None) unless it is expected to fail."""
    if "expected to fail" not in comment:
        return 0, None
    code = re.search(r"\bexits (\d)\b", comment)
    message = re.search(r'"([^"]+)"', comment)
    assert code and message, (f"comment {comment!r} says 'expected to fail' without "
                              "'exits N' and a quoted message")
    return int(code.group(1)), message.group(1)


COMMANDS = examples(README.read_text())
RUN = [(form, comment) for cmd, comment in COMMANDS if cmd not in NOT_RUN
       for form in forms(cmd)]


def installed(program):
    """The installed command: uvkeep from this environment's scripts, make from PATH."""
    if program == "uvkeep":
        exe = Path(sys.executable).parent / "uvkeep"
        assert exe.is_file(), f"{exe} is missing: run `make venv`"
        return str(exe)
    exe = shutil.which(program)
    assert exe, f"{program} not found on PATH"
    return exe


@pytest.mark.parametrize("command, comment", RUN, ids=[c for c, _ in RUN])
def test_readme_example(command, comment):
    code, message = expectation(comment)
    words = substituted(command)
    for w in words:
        if w.startswith("build/"):
            built(*Path(w).parts[1:])
    r = subprocess.run([installed(words[0]), *words[1:]], cwd=REPO_DIR,
                       env=dict(os.environ, UVKEEP_SPEC_DIR=str(spec_dir())),
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1800)
    out = r.stdout + r.stderr
    assert r.returncode == code, f"{' '.join(words)} exited {r.returncode}, not {code}:\n{out}"
    if message is not None:
        assert message in out, f"{' '.join(words)} did not print {message!r}:\n{out}"


def test_only_make_test_and_build_not_run():
    forms_run = {form for form, _ in RUN}
    not_run = [cmd for cmd, _ in COMMANDS if not set(forms(cmd)) <= forms_run]
    assert sorted(not_run) == sorted(NOT_RUN)


def test_readme_has_the_examples():
    """The parse found the set-up commands and one example of each gate."""
    found = {cmd for cmd, _ in COMMANDS}
    assert {"make library", "make test"} <= found
    said = {c.split()[1] for c in found if c.startswith("uvkeep ")}
    assert {"build", "drc", "lvs", "kitcopy", "check-lef", "check-liberty", "sta-read",
            "postlayout", "block", "unmet"} <= said


def test_drc_examples_between_taps_and_lone():
    """The DRC example checks the cell between tap cells; the lone one is expected to fail."""
    drc = {c: comment for c, comment in COMMANDS if c.startswith("uvkeep drc ")}
    assert "uvkeep drc FILE.gds --top CELL --between-taps TAP_1" in drc
    assert expectation(drc["uvkeep drc FILE.gds --top CELL --between-taps TAP_1"]) == (0, None)
    assert expectation(drc["uvkeep drc FILE.gds --top CELL"]) == (
        1, "Run again with --between-taps TAP_1")


# The parse itself, on text written here.

SAMPLE = """\
Prose with `make PYTHON=/usr/bin/python3 library` inline.

```
make library    # builds
uvkeep drc FILE.gds --top CELL
                # expected to fail: exits 1 with
                # the note "No taps here"
uvkeep check-lef LEF [--gds FILE.gds]   # LEF
not a command   # a comment of nothing
                # still nothing
```
"""


def test_examples_parse_blocks_and_comment_lines():
    assert examples(SAMPLE) == [
        ("make library", "builds"),
        ("uvkeep drc FILE.gds --top CELL", 'expected to fail: exits 1 with the note "No taps here"'),
        ("uvkeep check-lef LEF [--gds FILE.gds]", "LEF"),
    ]


def test_expectation_read_from_the_comment():
    assert expectation('expected to fail: exits 1 with the note "No taps here"') == (1, "No taps here")
    assert expectation("builds") == (0, None)
    with pytest.raises(AssertionError, match="without 'exits N'"):
        expectation("expected to fail, somehow")


def test_forms_of_an_optional_part():
    assert forms("uvkeep check-lef LEF [--gds FILE.gds]") == [
        "uvkeep check-lef LEF", "uvkeep check-lef LEF --gds FILE.gds"]
    assert forms("uvkeep unmet") == ["uvkeep unmet"]


def test_unknown_placeholder_fails():
    assert substituted("uvkeep drc FILE.gds --top CELL --between-taps TAP_1") == [
        "uvkeep", "drc", SUBSTITUTE["FILE.gds"], "--top", "INV_2", "--between-taps", "TAP_1"]
    with pytest.raises(AssertionError, match="placeholder NETLIST"):
        substituted("uvkeep lvs FILE.gds NETLIST --cell CELL")
