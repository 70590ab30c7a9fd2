"""Parsers and verdict functions of the sign-off gates, on small inputs written here:
netgen's report and JSON, the .subckt port order, Magic's DRC count, KLayout's report
database, the post-layout sample and DC verdicts, and every worst or least value judged.
The gates themselves (the tool runner, Magic's script runner, the DRC and LVS gates and the
OpenSTA read) run here on tool output the tests write, in place of the tools."""

import json
import re
from pathlib import Path

import pytest

from uvkeep.signoff import (CannotRun, DrcResult, drc_klayout, drc_magic, lvs, magic, postlayout,
                            run_tool, sta)
from uvkeep.spice import check_port_order, subckt_ports

# ---------------------------------------------------------------- netgen

MATCH_REPORT = """\
Subcircuit summary:
Circuit 1: INV_2                            |Circuit 2: INV_2
Number of devices: 2                        |Number of devices: 2
Netlists match uniquely.
Cell pin lists are equivalent.
Final result: Circuits match uniquely.
.
"""

PINS = ["A", "Y", "VPWR", "VGND"]


def netgen_json(**last):
    elem = {"name": ["INV_2", "INV_2"], "devices": [[], []], "nets": [4, 4],
            "badnets": [], "badelements": [], "pins": [PINS, PINS]}
    elem.update(last)
    return json.dumps([{"pins": [["1", "2"], ["1", "2"]]}, elem])


def test_netgen_match():
    assert lvs.netgen_verdict(MATCH_REPORT, netgen_json()) == []


def test_netgen_last_final_result_mismatch():
    # a match for a subcell first, then the top cell fails: the last line decides
    report = MATCH_REPORT + "\nFinal result: Netlists do not match.\n"
    bad = lvs.netgen_verdict(report, netgen_json())
    assert bad and "do not match" in bad[0]


def test_netgen_earlier_mismatch_last_match_passes():
    report = "Final result: Top level cell failed pin matching.\n" + MATCH_REPORT
    assert lvs.netgen_verdict(report, netgen_json()) == []


def test_netgen_no_final_result():
    with pytest.raises(CannotRun, match="no 'Final result:' line"):
        lvs.netgen_verdict("Netlists match uniquely.\n", netgen_json())


def test_netgen_property_errors_in_report():
    report = MATCH_REPORT + "Property errors were found.\n"
    assert any("Property errors" in b for b in lvs.netgen_verdict(report, netgen_json()))


def test_netgen_property_errors_in_json():
    props = [[["sky130_fd_pr__nfet_01v8:1", [["w", "0.65"]]],
              ["sky130_fd_pr__nfet_01v8:N1", [["w", "0.657"]]]]]
    bad = lvs.netgen_verdict(MATCH_REPORT, netgen_json(properties=props))
    assert any("property mismatch" in b and "w layout 0.65 vs schematic 0.657" in b
               for b in bad), bad


def test_netgen_empty_properties_pass():
    assert lvs.netgen_verdict(MATCH_REPORT, netgen_json(properties=[])) == []


@pytest.mark.parametrize("side", [0, 1])
def test_netgen_unmatched_pin(side):
    pins = [list(PINS), list(PINS)]
    pins[side][1] = "(no matching pin)"
    assert lvs.netgen_verdict(MATCH_REPORT, netgen_json(pins=pins))


@pytest.mark.parametrize("side", [0, 1])
def test_netgen_extra_pin(side):
    pins = [list(PINS), list(PINS)]
    pins[side] = pins[side] + ["(no pin)"]
    pins[1 - side] = pins[1 - side] + ["EXTRA"]
    assert lvs.netgen_verdict(MATCH_REPORT, netgen_json(pins=pins))


def test_netgen_bad_nets_and_elements():
    bad = lvs.netgen_verdict(MATCH_REPORT, netgen_json(badnets=[[[["Y", []]], [["Y", []]]]]))
    assert len(bad) == 1 and "net group(s) do not match" in bad[0] and "Y" in bad[0], bad
    bad = lvs.netgen_verdict(MATCH_REPORT, netgen_json(badelements=[[[["X0", []]], [["XMN0", []]]]]))
    assert len(bad) == 1 and "device group(s) do not match" in bad[0] and "XMN0" in bad[0], bad


def test_netgen_missing_json():
    with pytest.raises(CannotRun, match="no JSON report"):
        lvs.netgen_verdict(MATCH_REPORT, None)


def test_netgen_missing_report():
    with pytest.raises(CannotRun, match="wrote no report"):
        lvs.netgen_verdict(None, netgen_json())


@pytest.mark.parametrize("text", ["[{", "", "{}", "[]", "[1, 2]",
                                  json.dumps([{"name": ["INV_2", "INV_2"], "pins": [PINS, PINS]}]),
                                  json.dumps([{"badnets": [], "badelements": [], "pins": [PINS]}])])
def test_netgen_garbled_json(text):
    with pytest.raises(CannotRun, match="JSON report unreadable"):
        lvs.netgen_verdict(MATCH_REPORT, text)


# ---------------------------------------------------------------- .subckt port order

CDL = """* INV_2
.SUBCKT INV_2 A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS INV_2
"""


def test_port_order_equal_passes():
    assert check_port_order(CDL, "INV_2", PINS) == []


def test_port_order_two_swapped_fails():
    assert check_port_order(CDL.replace("A Y VPWR", "Y A VPWR", 1), "INV_2", PINS)
    assert check_port_order(CDL, "INV_2", ["A", "Y", "VGND", "VPWR"])


def test_port_order_missing_subckt_fails():
    assert check_port_order(CDL, "INV_4", PINS)
    assert check_port_order("", "INV_2", PINS)


def test_port_order_extra_or_missing_port_fails():
    assert check_port_order(CDL.replace("VGND\n", "VGND VSUBS\n", 1), "INV_2", PINS)
    assert check_port_order(CDL, "INV_2", PINS + ["VSUBS"])


def test_port_order_continuation_and_case():
    text = ".subckt inv_2 A Y\n+ VPWR VGND m=1\n.ends\n"
    assert subckt_ports(text, "INV_2") == PINS
    assert check_port_order(text, "INV_2", PINS) == []


def test_subckt_elements():
    assert lvs.subckt_elements(CDL, "INV_2") == [CDL.splitlines()[2]]
    assert lvs.subckt_elements(".SUBCKT TAP_1 VPWR VGND\n* none\n.ENDS TAP_1\n", "TAP_1") == []
    assert lvs.subckt_elements(".SUBCKT TAP_1 VPWR VGND\n", "TAP_1") is None
    assert lvs.subckt_elements(CDL, "TAP_1") is None


# ---------------------------------------------------------------- split labels (.ext)

def test_split_labels():
    ext = ('port "Y" 2 121 85 155 731 li\n'
           'node "Y" 1580 76.3 121 85 li 0 0\n'
           'node "A" 2158 285.7 29 273 li 0 0\n'
           'node "Y" 321 9.06 121 153 li 0 0\n'
           'substrate "VGND" 0 0 0 -48 space 0 0\n'
           'node "VGND" 1162 294.2 0 -48 m1 0 0\n')
    assert lvs.split_labels(ext) == {"VGND": ["space", "m1"], "Y": ["li", "li"]}
    assert lvs.split_labels('node "Y" 1 1 0 0 li\nsubstrate "VGND" 0 0 0 0 m1\n') == {}


def test_lvs_result_verdict():
    assert lvs.LvsResult("INV_2").ok
    assert not lvs.LvsResult("INV_2", ["netgen JSON missing"]).ok


# ---------------------------------------------------------------- Magic DRC count

def magic_out(count="0", boxes=(), done=True):
    lines = ["Loading DRC CIF style.", f"UVKEEP_DRC_COUNT {count}"]
    lines += [f"UVKEEP_DRC_BOX {{{r}}} {b}" for r, b in boxes]
    lines += ["UVKEEP_DONE"] if done else []
    return "\n".join(lines) + "\n"


BOX = ("Metal1 spacing < 0.14um (met1.2)", "0.200 0.000 0.240 1.000")


def test_magic_count_zero_passes():
    assert drc_magic.parse(magic_out("0")) == (0, [])


def test_magic_count_one_fails():
    count, boxes = drc_magic.parse(magic_out("1", [BOX]))
    assert count == 1 and boxes == [(BOX[0], (0.2, 0.0, 0.24, 1.0))]
    assert not DrcResult(drc_magic.DECK, "T", count, boxes).ok


@pytest.mark.parametrize("text", [
    magic_out("0").replace("UVKEEP_DRC_COUNT 0\n", ""),        # no count
    magic_out(""),                                              # empty count
    magic_out("abc"),                                           # garbled
    magic_out("-1"),
    magic_out("1.5"),
    magic_out("0") + "UVKEEP_DRC_COUNT 0\n",                    # two counts
    magic_out("0", done=False),                                 # crash before the end
    magic_out("0", [BOX]),                                      # 0 with boxes
    magic_out("2"),                                             # errors but no box
    magic_out("1", [("met1.2", "0.2 0.0 zero 1.0")]),           # garbled box
    "",
])
def test_magic_missing_or_garbled_fails(text):
    with pytest.raises(CannotRun):
        drc_magic.parse(text)


# ---------------------------------------------------------------- KLayout report

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <original-file/>
 <generator>drc: test</generator>
 <top-cell>{top}</top-cell>
 <tags>
 </tags>
 <categories>
{categories} </categories>
 <cells>
  <cell>
   <name>{top}</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
{items}</report-database>
"""
CATEGORY = """  <category>
   <name>{name}</name>
   <description>{name} : test rule</description>
   <categories>
   </categories>
  </category>
"""
ITEM = """  <item>
   <tags/>
   <category>'{name}'</category>
   <cell>{top}</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0,0;0,1)|(0.1,1;0.1,0)</value>
   </values>
  </item>
"""


def lyrdb(tmp_path, n_items=0, top="TOP", report_top=None, categories=("m1.1", "m1.2"),
          items_section=True):
    cats = "".join(CATEGORY.format(name=c) for c in categories)
    items = "".join(ITEM.format(name=categories[i % len(categories)], top=top)
                    for i in range(n_items))
    items = f" <items>\n{items} </items>\n" if items_section else ""
    p = tmp_path / "r.lyrdb"
    p.write_text(LYRDB.format(top=report_top or top, categories=cats, items=items))
    return p


def test_lyrdb_zero_items_passes(tmp_path):
    count, items = drc_klayout.count_lyrdb(lyrdb(tmp_path, 0), "TOP")
    assert count == 0 and items == []
    assert DrcResult(drc_klayout.DECK, "TOP", count, items).ok


def test_lyrdb_one_item_fails(tmp_path):
    count, items = drc_klayout.count_lyrdb(lyrdb(tmp_path, 1), "TOP")
    assert count == 1 and items[0][0] == "m1.1" and items[0][1] == (0.0, 0.0, 0.1, 1.0)
    assert not DrcResult(drc_klayout.DECK, "TOP", count, items).ok


def test_lyrdb_counts_every_item(tmp_path):
    assert drc_klayout.count_lyrdb(lyrdb(tmp_path, 3), "TOP")[0] == 3


def test_lyrdb_missing_fails(tmp_path):
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(tmp_path / "none.lyrdb", "TOP")


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.9])
def test_lyrdb_truncated_fails(tmp_path, cut):
    p = lyrdb(tmp_path, 1)
    text = p.read_text()
    p.write_text(text[:int(len(text) * cut)])
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(p, "TOP")


def test_lyrdb_garbled_fails(tmp_path):
    p = tmp_path / "r.lyrdb"
    p.write_text("not a report\n")
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(p, "TOP")


def test_lyrdb_without_items_section_fails(tmp_path):
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, items_section=False), "TOP")


def test_lyrdb_without_categories_fails(tmp_path):
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, categories=()), "TOP")


def test_lyrdb_other_top_cell_fails(tmp_path):
    with pytest.raises(CannotRun):
        drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, report_top="OTHER"), "TOP")


# ---------------------------------------------------------------- KLayout deck's rule groups

def kit_deck_text():
    return drc_klayout.deck().read_text()


def deck_copy(tmp_path, text):
    p = tmp_path / "deck.drc"
    p.write_text(text)
    return p


def test_kit_deck_group_rules():
    """The kit's deck: each group's own rules, in the deck's order; a rule under a further
    condition inside a group (nsdm.1, under SRAM_EXCLUDE) is not required."""
    rules = drc_klayout.group_rules(drc_klayout.deck())
    assert list(rules) == ["FEOL", "BEOL", "OFFGRID"]
    assert {"poly.1a", "poly.2", "difftap.3", "nwell.1", "licon.1"} <= set(rules["FEOL"])
    assert {"li.3", "m1.1", "ct.1"} <= set(rules["BEOL"])
    assert {"poly_OFFGRID", "diff_OFFGRID", "poly_angle"} <= set(rules["OFFGRID"])
    assert "nsdm.1" not in rules["FEOL"] and "m1.5" not in rules["BEOL"]
    assert all(len(set(v)) == len(v) for v in rules.values())


SMALL_DECK = """\
# a deck of the kit's form: groups switched on by run-time variables
FEOL = false
logger.formatter = proc do |severity, msg|
  "#{msg} end"
end
if FEOL
a.output("f.1", "f.1 : an end, # not a comment, if not a condition")
b.output('f.2', 'f.2 : single quotes')
# c.output("f.commented", "commented out")
d.output("f.modifier", "under a modifier") if SEAL
if SEAL
  e.output("f.nested", "under a further condition")
else
  e.output("f.nested_else", "in its else branch")
end
x.each do |y|
  y.output("f.in_block", "in a block")
end
f.output("f.1", "f.1 again")
g.output("f.3", "f.3")  # a trailing comment
end #FEOL
if BEOL
h.output("b.1", "b.1")
else
h.output("b.off", "runs when the group is off")
end
if OFFGRID
i.output("o.1", "o.1")
end
"""


def test_small_deck_group_rules(tmp_path):
    """Only the rules at a group's own level: not commented, not under a modifier, a
    further condition, a block or the group's else branch; each name once."""
    assert drc_klayout.group_rules(deck_copy(tmp_path, SMALL_DECK)) == {
        "FEOL": ["f.1", "f.2", "f.3"], "BEOL": ["b.1"], "OFFGRID": ["o.1"]}


@pytest.mark.parametrize("group", list(drc_klayout.GROUPS))
def test_deck_without_group_block_cannot_run(tmp_path, group):
    """Every `if GROUP` block of the kit's deck turned into `if false`."""
    text = kit_deck_text()
    bad = re.sub(rf"(?m)^if {group}\b", "if false", text)
    assert bad != text
    var = drc_klayout.GROUPS[group]
    with pytest.raises(CannotRun, match=rf"has no `if {group}` block: its {group} group "
                                        rf"\(run-time variable {var}\) has no rule to run"):
        drc_klayout.group_rules(deck_copy(tmp_path, bad))


@pytest.mark.parametrize("group", list(drc_klayout.GROUPS))
def test_deck_group_without_own_rule_cannot_run(tmp_path, group):
    """Every block of one group of the kit's deck wrapped in a further condition: its rules
    are all there, none runs whenever the group is on."""
    text = kit_deck_text()
    bad = re.sub(rf"(?m)^if {group}\s*$", f"if {group}\nif SEAL", text)
    bad = re.sub(rf"(?m)^end #{group}\s*$", f"end\nend #{group}", bad)
    assert bad.count("if SEAL") > text.count("if SEAL")
    var = drc_klayout.GROUPS[group]
    with pytest.raises(CannotRun, match=rf"its {group} group \(run-time variable {var}\) has "
                                        rf"no rule outside a further condition"):
        drc_klayout.group_rules(deck_copy(tmp_path, bad))


@pytest.mark.parametrize("change,words", [
    (lambda t: t + "end\n", "closes a block that is not open"),
    (lambda t: t.replace("end #OFFGRID", "#OFFGRID"), "1 block(s) left open at its end"),
], ids=["extra_end", "missing_end"])
def test_deck_unbalanced_cannot_run(tmp_path, change, words):
    with pytest.raises(CannotRun, match=re.escape(words)):
        drc_klayout.group_rules(deck_copy(tmp_path, change(kit_deck_text())))


def test_deck_missing_cannot_run(tmp_path):
    with pytest.raises(CannotRun, match="unreadable"):
        drc_klayout.group_rules(tmp_path / "none.drc")


def kit_rules():
    return drc_klayout.group_rules(drc_klayout.deck())


def test_lyrdb_every_group_rule_passes(tmp_path):
    rules = kit_rules()
    cats = [r for names in rules.values() for r in names] + ["nsdm.1"]
    assert drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, categories=cats), "TOP", rules) == (0, [])


@pytest.mark.parametrize("group,rule", [("FEOL", "poly.2"), ("BEOL", "li.3"),
                                        ("OFFGRID", "poly_OFFGRID")])
def test_lyrdb_one_group_rule_missing_cannot_run(tmp_path, group, rule):
    """One rule of one group missing, every other rule there: the cause names that group,
    its run-time variable and that rule, and no other group."""
    rules = kit_rules()
    cats = [r for names in rules.values() for r in names if r != rule]
    n = len(rules[group])
    with pytest.raises(CannotRun) as e:
        drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, categories=cats), "TOP", rules)
    msg = str(e.value)
    assert (f"lacks 1 of the {n} rules of the deck's {group} group (run-time variable "
            f"{drc_klayout.GROUPS[group]}): {rule}: the deck did not run every rule group") in msg, msg
    for other in set(drc_klayout.GROUPS) - {group}:
        assert f"{other} group" not in msg, msg


def test_lyrdb_group_missing_names_a_few_and_counts(tmp_path):
    """A whole group missing: its first rules named, the rest counted."""
    rules = kit_rules()
    cats = rules["FEOL"] + rules["BEOL"]
    names = rules["OFFGRID"]
    k = drc_klayout.SHOWN
    with pytest.raises(CannotRun, match=re.escape(
            f"{len(names)} of the {len(names)} rules of the deck's OFFGRID group (run-time "
            f"variable offgrid): {', '.join(names[:k])} and {len(names) - k} more")):
        drc_klayout.count_lyrdb(lyrdb(tmp_path, 0, categories=cats), "TOP", rules)


def test_drc_result_without_count_fails():
    assert not DrcResult("d", "T", None).ok
    assert not DrcResult("d", "T", 0, cannot_run="crash").ok


# ---------------------------------------------------------------- post-layout verdicts

VDD = {"tt": 1.8, "ss": 1.6}
EXPECTED = [{"Y": "1"}, {"Y": "0"}, {"Y": "0"}, {"Y": "1"}]


def measured(overrides=None):
    m = {c: {postlayout.meas_name(i, "Y"): (v if e["Y"] == "1" else 0.0)
             for i, e in enumerate(EXPECTED)} for c, v in VDD.items()}
    for (c, i), v in (overrides or {}).items():
        m[c][postlayout.meas_name(i, "Y")] = v
    return m


def test_postlayout_all_samples_match():
    assert postlayout.logic_verdict(EXPECTED, measured(), VDD, ["Y"]) == []


@pytest.mark.parametrize("corner", list(VDD))
@pytest.mark.parametrize("sample", [0, 1])
def test_postlayout_one_wrong_sample_fails(corner, sample):
    wrong = 0.0 if EXPECTED[sample]["Y"] == "1" else VDD[corner]
    bad = postlayout.logic_verdict(EXPECTED, measured({(corner, sample): wrong}), VDD, ["Y"])
    assert len(bad) == 1 and bad[0].startswith(corner), bad


@pytest.mark.parametrize("corner", list(VDD))
@pytest.mark.parametrize("sample,inside,past", [(0, 0.91, 0.89), (1, 0.09, 0.11)],
                         ids=["high side", "low side"])
def test_postlayout_level_limit(corner, sample, inside, past):
    v = VDD[corner]
    assert postlayout.logic_verdict(EXPECTED, measured({(corner, sample): inside * v}), VDD, ["Y"]) == []
    bad = postlayout.logic_verdict(EXPECTED, measured({(corner, sample): past * v}), VDD, ["Y"])
    assert len(bad) == 1 and "from its rail" in bad[0]


HALF_EPS = 1e-3     # a sample this fraction of VDD either side of VDD/2


@pytest.mark.parametrize("corner", list(VDD))
@pytest.mark.parametrize("side,bit", [(+1, "1"), (-1, "0")], ids=["above", "below"])
def test_postlayout_digitised_at_half_vdd(corner, side, bit):
    """A sample just above VDD/2 reads 1 and one just below reads 0, in the digitiser and in
    the verdict: the verdict names the wrong value only where the model says the other one,
    and names the level (far from its rail) where the value agrees. The worst rail
    deviation digitises the same way. A threshold at 0.3 or 0.7 VDD fails one side."""
    vdd = VDD[corner]
    v = vdd * (0.5 + side * HALF_EPS)
    assert postlayout.digitise(v, vdd) == bit
    for i, e in enumerate(EXPECTED[:2]):
        bad = postlayout.logic_verdict(EXPECTED, measured({(corner, i): v}), VDD, ["Y"])
        assert len(bad) == 1 and bad[0].startswith(f"{corner}: Y at sample {i} "), bad
        if e["Y"] == bit:
            assert "from its rail" in bad[0] and "model says" not in bad[0], bad
        else:
            assert bad[0].endswith(f"({bit}), model says {e['Y']}"), bad
    worst = postlayout.worst_rail_deviation({corner: {"s0_y": v, "s1_y": 0.0}}, VDD)
    assert worst[corner] == pytest.approx(0.5 - HALF_EPS)


def test_postlayout_digitised_at_half_vdd_exactly():
    """VDD/2 itself is not above VDD/2: it reads 0."""
    assert postlayout.digitise(0.9, 1.8) == "0"


def test_postlayout_level_fraction_is_the_stated_one():
    """The level limit is the one the gate states (the module's description of its test)."""
    import re
    doc = " ".join(postlayout.__doc__.split())
    stated = re.findall(r"lie within ([0-9.]+)% of VDD of its rail", doc)
    assert len(stated) == 1, doc
    assert postlayout.LEVEL_FRACTION == pytest.approx(float(stated[0]) / 100, abs=1e-12)
    assert 0 < postlayout.LEVEL_FRACTION < 0.5       # a level inside the limit digitises right


# Levels as fractions of VDD, just inside and just past LEVEL_FRACTION on each side of each
# rail: (expected bit, level as a function of the limit fraction f).
LEVEL_SIDES = {
    "below_vdd": ("1", lambda f: 1 - f), "above_vdd": ("1", lambda f: 1 + f),
    "above_0": ("0", lambda f: f), "below_0": ("0", lambda f: -f)}
LEVEL_INSIDE, LEVEL_PAST = 0.999, 1.001


@pytest.mark.parametrize("corner", list(VDD))
@pytest.mark.parametrize("where", list(LEVEL_SIDES))
@pytest.mark.parametrize("frac,ok", [(LEVEL_INSIDE, True), (LEVEL_PAST, False)], ids=["inside", "past"])
def test_postlayout_level_limit_just_either_side(corner, where, frac, ok):
    bit, level = LEVEL_SIDES[where]
    i = next(k for k, e in enumerate(EXPECTED) if e["Y"] == bit)
    v = VDD[corner] * level(frac * postlayout.LEVEL_FRACTION)
    bad = postlayout.logic_verdict(EXPECTED, measured({(corner, i): v}), VDD, ["Y"])
    if ok:
        assert bad == []
    else:
        assert len(bad) == 1 and bad[0].startswith(f"{corner}: Y at sample {i} ") \
            and "from its rail" in bad[0], bad


MANY = [{"Y": "1" if k % 3 else "0"} for k in range(12)]


@pytest.mark.parametrize("bad_corner", list(VDD))
@pytest.mark.parametrize("where", list(LEVEL_SIDES))
@pytest.mark.parametrize("position", ["first", "last"])
def test_postlayout_one_level_of_many_past_at_one_corner(bad_corner, where, position):
    """Every sample at both corners sits just inside the level limit on the same side of its
    rail (the worst that passes), and one of them, at one corner, just past it: that sample
    alone fails. Each corner, each side of each rail, at the first and the last sample of
    its value."""
    bit, level = LEVEL_SIDES[where]
    f = postlayout.LEVEL_FRACTION

    def at(frac, c, e):
        if e["Y"] == bit:
            return VDD[c] * level(frac * f)
        return VDD[c] * (1.0 if e["Y"] == "1" else 0.0)
    m = {c: {postlayout.meas_name(k, "Y"): at(LEVEL_INSIDE, c, e) for k, e in enumerate(MANY)}
         for c in VDD}
    assert postlayout.logic_verdict(MANY, m, VDD, ["Y"]) == []
    ks = [k for k, e in enumerate(MANY) if e["Y"] == bit]
    i = ks[0] if position == "first" else ks[-1]
    m[bad_corner][postlayout.meas_name(i, "Y")] = at(LEVEL_PAST, bad_corner, MANY[i])
    bad = postlayout.logic_verdict(MANY, m, VDD, ["Y"])
    assert len(bad) == 1 and bad[0].startswith(f"{bad_corner}: Y at sample {i} ") \
        and "from its rail" in bad[0], bad


@pytest.mark.parametrize("corner", list(VDD))
def test_postlayout_missing_measurement_fails(corner):
    m = measured()
    del m[corner][postlayout.meas_name(2, "Y")]
    bad = postlayout.logic_verdict(EXPECTED, m, VDD, ["Y"])
    assert len(bad) == 1 and "missing" in bad[0]


@pytest.mark.parametrize("corner", list(VDD))
def test_postlayout_missing_corner_fails(corner):
    m = measured()
    del m[corner]
    assert postlayout.logic_verdict(EXPECTED, m, VDD, ["Y"])


def test_postlayout_unknown_model_value_fails():
    exp = [dict(e) for e in EXPECTED]
    exp[2]["Y"] = "x"
    assert postlayout.logic_verdict(exp, measured(), VDD, ["Y"])


def test_postlayout_result_without_measurements_fails():
    assert not postlayout.PostlayoutResult("INV_2", "logic", "t").ok


@pytest.mark.parametrize("corner", list(VDD))
def test_dc_one_corner_above_bound_fails(corner):
    m = {c: {"i_vpwr": -1e-12, "i_vgnd": 1e-12} for c in VDD}
    assert postlayout.dc_verdict(m, list(VDD)) == []
    for name in ("i_vpwr", "i_vgnd"):
        for sign in (1, -1):
            mm = {c: dict(v) for c, v in m.items()}
            mm[corner][name] = sign * 1.01e-9
            bad = postlayout.dc_verdict(mm, list(VDD))
            assert len(bad) == 1 and bad[0].startswith(corner), bad
            mm[corner][name] = sign * 0.99e-9
            assert postlayout.dc_verdict(mm, list(VDD)) == []


def test_dc_missing_fails():
    assert postlayout.dc_verdict({"tt": {"i_vpwr": 0.0}}, ["tt"])
    assert postlayout.dc_verdict({"tt": {"i_vpwr": 0.0, "i_vgnd": 0.0}}, ["tt", "ss"])
    assert postlayout.dc_verdict({"tt": {"i_vpwr": float("nan"), "i_vgnd": 0.0}}, ["tt"])


# ---------------------------------------------------------------- worst / largest values

def test_worst_rail_deviation_both_orders():
    vdd = {"tt": 2.0}
    a = {"tt": {"s0_y": 1.9, "s1_y": 0.02}}     # deviations 0.05 and 0.01
    b = {"tt": {"s0_y": 0.02, "s1_y": 1.9}}
    assert postlayout.worst_rail_deviation(a, vdd)["tt"] == pytest.approx(0.05)
    assert postlayout.worst_rail_deviation(b, vdd)["tt"] == pytest.approx(0.05)


# ---------------------------------------------------------------- benches

def test_patterns_cover_every_input_combination():
    from uvkeep.cells import Cell
    c = Cell("X2", "x", ("A", "B", "Y", "VPWR", "VGND"),
             {"A": "input", "B": "input", "Y": "output", "VPWR": "inout", "VGND": "inout"})
    vecs = postlayout.patterns(c)
    assert vecs[0] == {"A": 0, "B": 0}
    assert {(v["A"], v["B"]) for v in vecs} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    # one input changes per step (a Gray walk), or none at the turn
    assert all(sum(v[p] != w[p] for p in "AB") <= 1 for v, w in zip(vecs, vecs[1:]))


def test_patterns_domino_precharge_then_evaluate():
    from uvkeep.cells import Cell
    c = Cell("D", "d", ("CLK", "A", "Z", "VPWR", "VGND"),
             {"CLK": "input", "A": "input", "Z": "output", "VPWR": "inout", "VGND": "inout"})
    vecs = postlayout.patterns(c)
    assert [v["CLK"] for v in vecs] == [0, 1] * (len(vecs) // 2)
    assert all(v["A"] == w["A"] for v, w in zip(vecs[::2], vecs[1::2]))


def test_icarus_output_missing_sample_fails():
    from uvkeep.cells import cell
    c = cell("INV_2")
    good = "UVKEEP_S 0 Y 1\nUVKEEP_S 1 Y 0\nUVKEEP_DONE\n"
    assert postlayout.parse_icarus(good, c, 2) == [{"Y": "1"}, {"Y": "0"}]
    with pytest.raises(CannotRun):
        postlayout.parse_icarus("UVKEEP_S 0 Y 1\nUVKEEP_DONE\n", c, 2)
    with pytest.raises(CannotRun):
        postlayout.parse_icarus("UVKEEP_S 0 Y 1\nUVKEEP_S 1 Y 0\n", c, 2)


def test_well_tie_only_rail_plus_own_well():
    assert lvs.well_tie("VPWR", ["m1", "nw"])
    assert lvs.well_tie("VGND", ["space", "m1"])
    assert lvs.well_tie("VGND", ["m1", "pw"])
    assert not lvs.well_tie("VPWR", ["m1", "pw"])          # the wrong well
    assert not lvs.well_tie("VGND", ["m1", "nw"])
    assert not lvs.well_tie("VPWR", ["m1", "li"])          # a cut in a signal layer
    assert not lvs.well_tie("VPWR", ["m1", "nw", "m1"])    # a cut rail besides the well
    assert not lvs.well_tie("Y", ["li", "li"])
    assert not lvs.well_tie("A", ["m1", "nw"])


# ---------------------------------------------------------------- running a tool


def test_run_tool_keeps_the_log(tmp_path):
    out = run_tool(["sh", "-c", "echo UVKEEP_DONE"], tmp_path, "t.log", 60)
    assert out == "UVKEEP_DONE\n" and (tmp_path / "t.log").read_text() == out


@pytest.mark.parametrize("cmd,timeout", [(["uvkeep_absent_tool"], 60),
                                         (["sh", "-c", "echo half; exit 3"], 60),
                                         (["sleep", "5"], 0.5)],
                         ids=["missing_tool", "non_zero_exit", "time_out"])
def test_run_tool_cannot_run(tmp_path, cmd, timeout):
    with pytest.raises(CannotRun):
        run_tool(cmd, tmp_path, "t.log", timeout)


@pytest.fixture
def fake_magic(monkeypatch, tmp_path):
    """Magic's output replaced by a text the test gives (Magic exits 0 after a script error)."""
    def use(text):
        monkeypatch.setattr(magic, "rcfile", lambda: tmp_path / "rc")
        monkeypatch.setattr(magic, "run_tool", lambda *a, **k: text)
    return use


def test_magic_script_finished(fake_magic, tmp_path):
    fake_magic(magic_out("0"))
    assert "UVKEEP_DONE" in magic.run_script("drc.tcl", tmp_path, {})


@pytest.mark.parametrize("text", [magic_out("0").replace("UVKEEP_DONE\n", ""),
                                  "UVKEEP_ERROR no cell INV_2 in x.gds\n" + magic_out("0"),
                                  ""], ids=["no_end", "script_error", "empty"])
def test_magic_script_error_or_no_end_fails(fake_magic, tmp_path, text):
    fake_magic(text)
    with pytest.raises(CannotRun):
        magic.run_script("drc.tcl", tmp_path, {})


@pytest.mark.parametrize("text,ok,cannot", [
    (magic_out("0"), True, False), (magic_out("1", [BOX]), False, False),
    (magic_out("0", done=False), False, True),
    ("UVKEEP_ERROR DRC style is drc(fast)\n" + magic_out("0"), False, True)],
    ids=["clean", "one_error", "no_end", "wrong_style"])
def test_magic_drc_gate(fake_magic, tmp_path, text, ok, cannot):
    """The gate on Magic's output: a count of 0 passes (exit 0), 1 fails (exit 1), no
    verdict cannot run (exit 2)."""
    gds = tiny_gds(tmp_path / "x.gds", "T")
    fake_magic(text)
    r = drc_magic.run(gds, "T", workdir=tmp_path)
    assert r.ok == ok and ("CANNOT RUN" in r.summary()) == cannot, r.summary()
    assert r.exit_code == (0 if ok else 2 if cannot else 1)


def tiny_gds(path, cell):
    """A complete GDS holding one small cell named `cell`."""
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.new_cell(cell).add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("line", ['Error while reading cell "INV_2" (byte position 3806): Unexpected EOF.',
                                  "Error in extracting node VPWR"])
def test_magic_complaint_stops_the_run(fake_magic, tmp_path, monkeypatch, line):
    """Magic prints an error and goes on: the line alone makes the run unable to run,
    quoted, also when the script ends with its marker."""
    monkeypatch.setattr(magic, "rcfile", lambda: tmp_path / "rc")
    b = tmp_path / "bin"
    b.mkdir()
    (b / "magic").write_text(f"#!/bin/sh\necho '{line}'\necho UVKEEP_DONE\n")
    (b / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}:/usr/bin:/bin")
    with pytest.raises(CannotRun, match=line.split("(")[0].strip()[:30]):
        magic.run_script("drc.tcl", tmp_path, {})


def test_klayout_error_line_is_the_cause(tmp_path, monkeypatch):
    """KLayout's cause is its ERROR line, not the Ruby stack frames after it."""
    b = tmp_path / "bin"
    b.mkdir()
    (b / "klayout").write_text(
        "#!/bin/sh\necho \"ERROR: In /k/deck.drc: 'source': Unexpected end-of-file (position=3806)\"\n"
        "echo \"  /k/deck.drc:30:in \\`execute'\"\nexit 1\n")
    (b / "klayout").chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}:/usr/bin:/bin")
    with pytest.raises(CannotRun) as e:
        run_tool(["klayout", "-b"], tmp_path, "k.log", 60)
    assert "'source': Unexpected end-of-file (position=3806)" in str(e.value)
    assert "execute" not in str(e.value)


# ---------------------------------------------------------------- LVS gate, extraction and netgen made up

TAP_CDL = ".SUBCKT TAP_1 VPWR VGND\n.ENDS TAP_1\n"
EXT_OK = ('node "A" 1 1 0 0 li 0 0\nnode "Y" 1 1 0 0 li 0 0\n'
          'node "VPWR" 1 1 0 0 m1 0 0\nsubstrate "VGND" 0 0 0 0 pw 0 0\n')


@pytest.fixture
def fake_lvs(monkeypatch, tmp_path):
    """lvs.run with Magic's extraction and netgen replaced by files the test writes."""
    def use(netlist, ext=EXT_OK, report=MATCH_REPORT, js=None, extract_error=None):
        def extract(gds, cell, d, mode, pins=None):
            if extract_error:
                raise CannotRun(extract_error)
            x = Path(d) / "x"
            x.mkdir()
            (x / f"{cell}.spice").write_text(netlist)
            if ext is not None:
                (x / f"{cell}.ext").write_text(ext)
            return x / f"{cell}.spice"

        def netgen(cmd, cwd, log, timeout, **kw):
            if report is not None:
                (Path(cwd) / "comp.out").write_text(report)
            if js is not None:
                (Path(cwd) / "comp.json").write_text(js)
            return ""
        monkeypatch.setattr(lvs, "extract", extract)
        monkeypatch.setattr(lvs, "run_tool", netgen)
    return use


def lvs_run(tmp_path, cell, schematic, pins):
    sch = tmp_path / f"{cell}.cdl"
    sch.write_text(schematic)
    return lvs.run(tiny_gds(tmp_path / "x.gds", cell), sch, cell, pin_order=pins,
                   workdir=tmp_path / "runs")


def test_lvs_gate_match_passes(tmp_path, fake_lvs):
    fake_lvs(CDL, js=netgen_json())
    r = lvs_run(tmp_path, "INV_2", CDL, PINS)
    assert r.ok, r.summary()


@pytest.mark.parametrize("what,code,words", [
    ("mismatch", 1, "netgen: Final result: Netlists do not match."),
    ("no_json", 2, "netgen wrote no JSON report"),
    ("no_report", 2, "netgen wrote no report"),
    ("bad_net", 1, "net group(s) do not match")])
def test_lvs_gate_netgen_terms(tmp_path, fake_lvs, what, code, words):
    kw = {"mismatch": dict(report=MATCH_REPORT + "Final result: Netlists do not match.\n", js=netgen_json()),
          "no_json": dict(js=None),
          "no_report": dict(report=None, js=netgen_json()),
          "bad_net": dict(js=netgen_json(badnets=[[[["Y", []]], [["Y", []]]]]))}[what]
    fake_lvs(CDL, **kw)
    r = lvs_run(tmp_path, "INV_2", CDL, PINS)
    assert r.exit_code == code and words in r.summary(), r.summary()


def test_lvs_gate_schematic_port_order(tmp_path, fake_lvs):
    """netgen matches pins by name: a swapped schematic port order fails the gate while
    netgen reports a match."""
    fake_lvs(CDL, js=netgen_json())
    r = lvs_run(tmp_path, "INV_2", CDL.replace("A Y VPWR", "Y A VPWR", 1), PINS)
    assert r.exit_code == 1, r.summary()
    assert any("ports Y A VPWR VGND differ from the declared order A Y VPWR VGND" in d
               for d in r.details), r.summary()


@pytest.mark.parametrize("ext,ok,tie", [
    (EXT_OK + 'node "VPWR" 1 1 0 0 nw 0 0\n', True, True),        # the rail and its own well
    (EXT_OK + 'node "VGND" 1 1 0 0 m1 0 0\n', True, True),        # the substrate and its rail
    (EXT_OK + 'node "Y" 1 1 0 0 li 0 0\n', False, False),         # an output cut in two
    (EXT_OK + 'node "VPWR" 1 1 0 0 pw 0 0\n', False, False),      # the wrong well
], ids=["vpwr_well", "vgnd_substrate", "signal_split", "wrong_well"])
def test_lvs_gate_split_labels(tmp_path, fake_lvs, ext, ok, tie):
    fake_lvs(CDL, ext=ext, js=netgen_json())
    r = lvs_run(tmp_path, "INV_2", CDL, PINS)
    assert r.ok == ok and bool(r.well_ties) == tie, r.summary()
    assert r.exit_code == (0 if ok else 1)


@pytest.mark.parametrize("cell,ok", [("INV_2", True), ("OTHER_INV", False)],
                         ids=["uvkeep_cell", "outside_the_manifest"])
def test_lvs_gate_well_tie_only_for_uvkeep_cells(tmp_path, fake_lvs, cell, ok):
    """A VPWR label on the rail and on the nwell, apart: uvkeep's logic cell leaves that tie
    to the tap cells; a cell outside the manifest gets no exception."""
    cdl = CDL.replace("INV_2", cell)
    fake_lvs(cdl, ext=EXT_OK + 'node "VPWR" 1 1 0 0 nw 0 0\n', js=netgen_json())
    r = lvs_run(tmp_path, cell, cdl, PINS)
    assert r.exit_code == (0 if ok else 1) and bool(r.well_ties) == ok, r.summary()
    if not ok:
        assert any("labels 'VPWR' sit on 2 shapes" in d and "outside the manifest" in d
                   for d in r.details), r.summary()


@pytest.mark.parametrize("what,words", [
    ("extraction_fails", "Magic exited 1"), ("no_ext", "wrote no INV_2.ext"),
    ("no_schematic", "absent.cdl: not found"), ("no_ends", ".subckt INV_2 has no .ends"),
    ("no_subckt", "has no .subckt INV_2 line")])
def test_lvs_gate_removed_inputs(tmp_path, fake_lvs, what, words):
    fake_lvs(CDL, js=netgen_json(), ext=None if what == "no_ext" else EXT_OK,
             extract_error="Magic exited 1" if what == "extraction_fails" else None)
    if what == "no_schematic":
        r = lvs.run(tiny_gds(tmp_path / "x.gds", "INV_2"), tmp_path / "absent.cdl", "INV_2",
                    PINS, tmp_path / "runs")
    else:
        sch = {"no_ends": CDL.replace(".ENDS INV_2\n", ""),
               "no_subckt": CDL.replace(".SUBCKT INV_2", "* SUBCKT INV_2")}.get(what, CDL)
        r = lvs_run(tmp_path, "INV_2", sch, PINS)
    assert r.exit_code == 2 and words in r.summary(), r.summary()


@pytest.mark.parametrize("layout,code", [
    (".subckt TAP_1 VPWR VGND\n.ends\n", 0),
    (".subckt TAP_1 VPWR VGND\nX0 VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n", 1),
    (".subckt TAP_1 VPWR VGND\n", 2),
    ("", 2)], ids=["no_device", "one_device", "no_ends", "empty"])
def test_lvs_gate_cell_without_devices(tmp_path, fake_lvs, layout, code):
    """netgen compares no empty cell: the gate's own terms decide (no device extracted);
    an extracted netlist it cannot read is no verdict."""
    fake_lvs(layout, ext='node "VPWR" 1 1 0 0 m1 0 0\nsubstrate "VGND" 0 0 0 0 space 0 0\n',
             report=None)
    r = lvs_run(tmp_path, "TAP_1", TAP_CDL, ["VPWR", "VGND"])
    assert r.exit_code == code, r.summary()
    if code == 1:
        assert "schematic has no device, layout has 1" in r.summary()
    if code != 2:
        assert r.note, r.summary()
    else:
        assert "no complete .subckt TAP_1" in r.cannot_run, r.summary()


# ---------------------------------------------------------------- post-layout: each output, removed inputs

TWO = [{"Y": "1", "Z": "0"}, {"Y": "0", "Z": "1"}]


def two_outputs(overrides=None):
    m = {c: {postlayout.meas_name(i, p): (v if e[p] == "1" else 0.0) for i, e in enumerate(TWO)
             for p in ("Y", "Z")} for c, v in VDD.items()}
    for (c, i, p), v in (overrides or {}).items():
        m[c][postlayout.meas_name(i, p)] = v
    return m


@pytest.mark.parametrize("pin", ["Y", "Z"])
@pytest.mark.parametrize("corner", list(VDD))
def test_postlayout_one_output_wrong_while_the_other_right(pin, corner):
    assert postlayout.logic_verdict(TWO, two_outputs(), VDD, ["Y", "Z"]) == []
    wrong = 0.0 if TWO[0][pin] == "1" else VDD[corner]
    bad = postlayout.logic_verdict(TWO, two_outputs({(corner, 0, pin): wrong}), VDD, ["Y", "Z"])
    assert len(bad) == 1 and bad[0].startswith(f"{corner}: {pin} "), bad


def test_postlayout_removed_layout_fails(tmp_path):
    r = postlayout.run("TAP_1", tmp_path / "absent.gds", workdir=tmp_path)
    assert r.exit_code == 2 and "absent.gds: not found" in r.summary(), r.summary()


def test_postlayout_removed_model_fails(tmp_path):
    r = postlayout.run("INV_2", None, workdir=tmp_path, model=tmp_path / "absent.v")
    assert r.exit_code == 2 and "Verilog model" in r.summary() and "absent.v" in r.summary(), r.summary()


# ---------------------------------------------------------------- OpenSTA read, its output made up

GOOD_STA = "OpenSTA 3\nUVKEEP_STA_CELLS 3\nUVKEEP_STA_DONE\n"


@pytest.mark.parametrize("out,rc,code", [
    (GOOD_STA, 0, 0),
    ("Warning: x.lib line 12, unknown attribute.\n" + GOOD_STA, 0, 1),
    ("Error: x.lib line 12, syntax error\n" + GOOD_STA, 0, 2),
    (GOOD_STA, 1, 2),
    (GOOD_STA.replace("CELLS 3", "CELLS 0"), 0, 1),
    (GOOD_STA.replace("CELLS 3", "CELLS 1"), 0, 0),
    (GOOD_STA.replace("CELLS 3", "CELLS x"), 0, 2),
    (GOOD_STA.replace("UVKEEP_STA_CELLS 3\n", ""), 0, 2),
    (GOOD_STA.replace("UVKEEP_STA_CELLS 3\n", "UVKEEP_STA_CELLS 3\nUVKEEP_STA_CELLS 3\n"), 0, 2),
    (GOOD_STA.replace("UVKEEP_STA_DONE\n", ""), 0, 2),
    ("", 0, 2),
], ids=["clean", "warning", "error", "exit_1", "no_cell", "one_cell", "garbled_count", "no_count",
        "two_counts", "no_end", "empty"])
def test_sta_read_terms(tmp_path, monkeypatch, out, rc, code):
    """Each term of the OpenSTA read on its own, with an `sta` that prints a given text."""
    b = tmp_path / "bin"
    b.mkdir()
    (tmp_path / "out.txt").write_text(out)
    exe = b / "sta"
    exe.write_text(f"#!/bin/sh\ncat '{tmp_path / 'out.txt'}'\nexit {rc}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}:/usr/bin:/bin")
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) { }\n")
    r = sta.read_liberty(lib, workdir=tmp_path / "runs")
    assert r.exit_code == code, r.summary()
    if out.startswith(("Warning", "Error")):
        assert "x.lib line 12" in r.summary(), r.summary()   # the tool's line is quoted


# The note on a lone cell: every error box of Magic's tap and latch-up rules, as Magic
# names them, and no other rule.

TAP_BOXES = (("All nwells must contain metal-connected N+ taps (nwell.4)", "0 1.9 1.4 4.3"),
             ("P-diff distance to N-tap must be < 15.0um (LU.3)", "0.1 2.2 0.4 3.7"),
             ("N-diff distance to P-tap must be < 15.0um (LU.2)", "0.1 0.4 0.4 1.1"))


def magic_result(boxes):
    count, parsed = drc_magic.parse(magic_out(str(len(boxes)), boxes))
    return DrcResult(drc_magic.DECK, "INV_2", count, parsed)


@pytest.mark.parametrize("boxes", [TAP_BOXES, TAP_BOXES[:1], TAP_BOXES[1:]],
                         ids=["all_three", "nwell4_only", "latchup_only"])
def test_lone_cell_note_on_tap_rules_only(boxes):
    note = drc_magic.lone_cell_note(magic_result(boxes), "TAP_1")
    assert note and "--between-taps TAP_1" in note and "No rule is waived" in note
    for why, _ in boxes:
        assert drc_magic.rule_name(why) in note


@pytest.mark.parametrize("where", ["first", "last"])
def test_lone_cell_note_not_with_another_rule(where):
    boxes = (BOX, *TAP_BOXES) if where == "first" else (*TAP_BOXES, BOX)
    assert drc_magic.lone_cell_note(magic_result(boxes), "TAP_1") is None


def test_lone_cell_note_not_without_a_rule_name():
    boxes = (*TAP_BOXES, ("All nwells must contain metal-connected N+ taps", "0 0 1 1"))
    assert drc_magic.rule_name(boxes[-1][0]) is None
    assert drc_magic.lone_cell_note(magic_result(boxes), "TAP_1") is None


def test_lone_cell_note_not_on_a_pass_or_cannot_run():
    assert drc_magic.lone_cell_note(magic_result(()), "TAP_1") is None
    assert drc_magic.lone_cell_note(DrcResult(drc_magic.DECK, "INV_2", None,
                                              cannot_run="magic not found on PATH"),
                                    "TAP_1") is None
