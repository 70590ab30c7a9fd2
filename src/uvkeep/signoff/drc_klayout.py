"""DRC with the kit's KLayout sign-off deck, libs.tech/klayout/drc/sky130A_mr.drc.

The deck checks nothing unless its rule groups are switched on, and exits 0 with
violations: the verdict is the item count of its .lyrdb report. A missing or garbled
report, a report for another top cell or one with no rule categories fails.

The gate switches on the deck's three rule groups (run-time variables feol, beol and
offgrid). KLayout writes a category into the report for every rule that ran, also one
with no item, so the report must hold every rule that each group runs whenever it is on:
the `.output` calls at the level of the group's own `if FEOL` ... `end` blocks, read from
the deck (rules under a further condition inside a group may not run and are not
required). A report that lacks one of them cannot run, naming the group, its run-time
variable and the missing rules; so does a deck whose blocks do not balance, or in which a
group has no block or no such rule.
"""

import re
from pathlib import Path
from xml.etree import ElementTree

from uvkeep.signoff import CannotRun, DrcResult, run_dir, run_tool, tidies_run_folders
from uvkeep.signoff.inputs import require_gds
from uvkeep.template import pdk_dir

DECK = "klayout sky130A_mr.drc"
TIMEOUT_S = 1800       # fixed and generous: a cell takes seconds; a hang fails
# KLayout's own complaints: an ERROR line (a read error, a script error) stops the gate
# even when the exit code is 0.
COMPLAINTS = re.compile(r"^ERROR\b")
# The deck's rule groups and the run-time variable that switches each on; every one must
# run. Kept apart from the command line: a group dropped from it is still required of the
# report.
GROUPS = {"FEOL": "feol", "BEOL": "beol", "OFFGRID": "offgrid"}
SHOWN = 5              # missing rules named in a cause; the rest are counted

# Reading the deck (Ruby) line by line: string literals, comments, the keywords that open
# a block closed by `end`, and the rules' names.
_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|\'(?:\\.|[^\'\\])*\'|#')
_OPENS_LINE = re.compile(r"^\s*(?:if|unless|while|until|case|def|begin|for|class|module)\b")
_OPENS_VALUE = re.compile(r"=\s*(?:if|unless|case|begin)\b")
_DO = re.compile(r"\bdo\b")
_END = re.compile(r"\bend\b")
_BRANCH = re.compile(r"^\s*(?:else|elsif|when|rescue|ensure)\b")
_MODIFIER = re.compile(r"\b(?:if|unless|while|until|rescue)\b")
_RULE = re.compile(r"""\.output\(\s*(?:"([^"]+)"|'([^']+)')""")


def deck():
    f = pdk_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not f.is_file():
        raise CannotRun(f"KLayout deck {f} not found")
    return f


def _code(line):
    """The line without its comment (a # outside string literals)."""
    for m in _TOKEN.finditer(line):
        if m.group() == "#":
            return line[:m.start()]
    return line


def group_rules(path):
    """{group: [rule names]}: the rules the deck at `path` runs whenever the group is on,
    in the deck's order. Raises CannotRun when the deck's blocks do not balance or a group
    has no block or no such rule."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise CannotRun(f"KLayout deck {path} unreadable: {e}")
    rules = {g: [] for g in GROUPS}
    blocks = {g: 0 for g in GROUPS}
    depth, group, own_level = 0, None, False
    for n, line in enumerate(lines, 1):
        code = _code(line)
        bare = _TOKEN.sub('""', code).strip()       # no literal can open or close a block
        if depth == 0:
            m = re.fullmatch(r"if\s+(\w+)", bare)
            group = m.group(1) if m and m.group(1) in GROUPS else None
            own_level = group is not None
            if group:
                blocks[group] += 1
        elif depth == 1 and group and _BRANCH.match(bare):
            own_level = False                      # an else branch runs when the group is off
        opens = (bool(_OPENS_LINE.match(bare)) + len(_OPENS_VALUE.findall(bare))
                 + len(_DO.findall(bare)))
        if (depth == 1 and group and own_level and not opens
                and not _MODIFIER.search(bare)):
            for m in _RULE.finditer(code):
                name = m.group(1) or m.group(2)
                if name not in rules[group]:
                    rules[group].append(name)
        depth += opens - len(_END.findall(bare))
        if depth < 0:
            raise CannotRun(f"KLayout deck {path}: line {n} closes a block that is not open")
        if depth == 0:
            group = None
    if depth != 0:
        raise CannotRun(f"KLayout deck {path}: {depth} block(s) left open at its end")
    for g, var in GROUPS.items():
        if not blocks[g]:
            raise CannotRun(f"KLayout deck {path} has no `if {g}` block: its {g} group "
                            f"(run-time variable {var}) has no rule to run")
        if not rules[g]:
            raise CannotRun(f"KLayout deck {path}: its {g} group (run-time variable {var}) "
                            f"has no rule outside a further condition")
    return rules


def _missing(rules, categories, path):
    """CannotRun naming each group of `rules` with a rule not among `categories`."""
    causes = []
    for g, names in rules.items():
        lost = [r for r in names if r not in categories]
        if lost:
            shown = ", ".join(lost[:SHOWN]) + (f" and {len(lost) - SHOWN} more"
                                               if len(lost) > SHOWN else "")
            causes.append(f"{len(lost)} of the {len(names)} rules of the deck's {g} group "
                          f"(run-time variable {GROUPS[g]}): {shown}")
    if causes:
        raise CannotRun(f"KLayout report {path} lacks " + "; ".join(causes)
                        + ": the deck did not run every rule group")


def count_lyrdb(path, top, rules=None):
    """(count, [(rule, box)]) from a KLayout report database; raises CannotRun when the
    report is missing, unreadable, names another top cell, holds no rule category or lacks
    a rule of `rules` ({group: [rule names]}, from group_rules)."""
    import klayout.db  # noqa: F401  (binds the geometry types the report values return)
    import klayout.rdb as rdb
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"KLayout report {path} not found")
    # The items section must be there: a report cut before it would read as zero items.
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as e:
        raise CannotRun(f"KLayout report {path} unreadable: {e}")
    if root.tag != "report-database" or root.find("items") is None:
        raise CannotRun(f"KLayout report {path} has no items section")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except Exception as e:
        raise CannotRun(f"KLayout report {path} unreadable: {e}")
    if db.top_cell_name != top:
        raise CannotRun(f"KLayout report is for top cell {db.top_cell_name!r}, not {top!r}")
    if not list(db.each_category()):
        raise CannotRun(f"KLayout report {path} has no rule categories: the deck ran no rule")
    if rules is not None:
        _missing(rules, {c.name() for c in db.each_category()}, path)
    items = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        # The deck reports an error in the coordinates of the cell it lies in.
        cell = db.cell_by_id(item.cell_id())
        if cell is not None and cell.name() != top:
            rule += f" (in cell {cell.name()}, its own coordinates)"
        box = None
        for v in item.each_value():
            g = v.box() if v.is_box() else (v.edge_pair().bbox() if v.is_edge_pair() else
                                            v.polygon().bbox() if v.is_polygon() else
                                            v.edge().bbox() if v.is_edge() else None)
            if g is not None:
                box = (g.left, g.bottom, g.right, g.top)
                break
        items.append((rule, box))
    return len(items), items


@tidies_run_folders
def run(gds: Path, top: str, workdir: Path | None = None) -> DrcResult:
    try:
        gds = require_gds(gds, top).resolve()
    except CannotRun as e:
        return DrcResult(DECK, top, None, cannot_run=str(e))
    d = run_dir("drc_klayout", top, workdir)
    report = d / f"{top}.lyrdb"          # absolute: a relative one resolves against the GDS
    try:
        f = deck()
        rules = group_rules(f)
        cmd = ["klayout", "-b", "-r", str(f),
               "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
               "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=1"]
        run_tool(cmd, d, "klayout.log", TIMEOUT_S, complaints=COMPLAINTS)
        count, items = count_lyrdb(report, top, rules)
    except CannotRun as e:
        return DrcResult(DECK, top, None, cannot_run=str(e), run_dir=d)
    return DrcResult(DECK, top, count, items, run_dir=d)
