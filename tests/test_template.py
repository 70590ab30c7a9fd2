"""The template file (src/uvkeep/template.yaml, lengths in nm) against the values table's
template section (uvkeep library specification, sections 2 and 10), and its own consistency."""

import copy

import pytest

from uvkeep.template import template, values


def nm(um):
    v = um * 1000
    r = round(v)
    if abs(v - r) > 1e-6:
        raise ValueError(f"{um} um is not a whole number of nm")
    return r


def edge(s):
    return s.split()[0]          # "top edge" -> "top"


# (template key, values-table key under `template`, conversion of the values-table entry)
COMPARED = [
    ("manufacturing_grid_nm", "manufacturing_grid_um", nm),
    ("frame.height", "height_um", nm),
    ("frame.site.height", "height_um", nm),
    ("frame.tracks", "tracks", int),
    ("frame.track_pitch", "track_pitch_um", nm),
    ("frame.site.width", "site_width_um", nm),
    ("frame.rails.layer", "rails.layer", str),
    ("frame.rails.width", "rails.width_um", nm),
    ("frame.rails.vpwr", "rails.vpwr", edge),
    ("frame.rails.vgnd", "rails.vgnd", edge),
    ("frame.pins.layer", "pins.layer", str),
    ("frame.pins.pitch_x", "pins.grid_x_um", nm),
    ("frame.pins.pitch_y", "pins.grid_y_um", nm),
    ("devices.nmos", "devices.nmos", str),
    ("devices.pmos", "devices.pmos", str),
    ("devices.keeper", "devices.keeper", str),
    ("devices.min_l", "min_l_um", nm),
    ("devices.min_w", "min_w_um", nm),
    ("devices.min_w_nfet_under_areaid_standardc", "min_w_nfet_under_areaid_standardc_um", nm),
]

NOT_LENGTHS = {"tracks"}         # counts, not lengths, inside the length sections
LENGTH_SECTIONS = ("frame", "devices", "rules")

_MISSING = object()


def get(d, path):
    for k in path.split("."):
        if not isinstance(d, dict) or k not in d:
            return _MISSING
        d = d[k]
    return d


def lengths(d, path):
    """(key path, value) of every number under d, except counts."""
    if isinstance(d, dict):
        for k, v in d.items():
            if k not in NOT_LENGTHS:
                yield from lengths(v, f"{path}.{k}")
    elif isinstance(d, (int, float)) and not isinstance(d, bool):
        yield path, d


def is_int(x):
    return isinstance(x, int) and not isinstance(x, bool)


def problems(t, v):
    """Every difference between the template dict t and the values table v, and every
    inconsistency of t itself; [] when they agree."""
    out = []
    vt = get(v, "template")
    if not isinstance(vt, dict):
        return ["values: no template section"]
    if get(t, "dbu_nm") != 1:
        out.append(f"dbu_nm: {get(t, 'dbu_nm')!r} != 1 (the template's lengths are in nm)")
    for tk, vk, conv in COMPARED:
        got, raw = get(t, tk), get(vt, vk)
        if raw is _MISSING:
            out.append(f"{tk}: values table has no template.{vk}")
            continue
        if got is _MISSING:
            out.append(f"{tk}: missing from the template")
            continue
        want = conv(raw)
        if got != want or type(got) is not type(want):
            out.append(f"{tk}: {got!r} != {want!r} (values table template.{vk})")

    height, tracks, pitch = get(t, "frame.height"), get(t, "frame.tracks"), get(t, "frame.track_pitch")
    if not all(is_int(x) for x in (height, tracks, pitch)):
        out.append("frame.height: height, tracks or track_pitch missing or not whole numbers")
        return out
    if height != tracks * pitch:
        out.append(f"frame.height: {height} != tracks {tracks} * track_pitch {pitch}")

    grid = get(t, "manufacturing_grid_nm")
    if not is_int(grid) or grid <= 0:
        out.append(f"manufacturing_grid_nm: {grid!r} is not a positive whole number")
    else:
        for sec in LENGTH_SECTIONS:
            if not isinstance(get(t, sec), dict):
                out.append(f"{sec}: missing from the template")
                continue
            for path, x in lengths(t[sec], sec):
                if not is_int(x) or x % grid:
                    out.append(f"{path}: {x!r} is not a multiple of the manufacturing grid {grid}")

    for k in ("frame.nwell_bottom", "frame.implant_edge"):
        y = get(t, k)
        if not is_int(y) or not 0 < y < height:
            out.append(f"{k}: {y!r} is not inside the cell (0, {height})")
    for k in ("frame.tap.ptap", "frame.tap.ntap"):
        y0, y1 = get(t, k + ".y0"), get(t, k + ".y1")
        if not (is_int(y0) and is_int(y1) and 0 <= y0 < y1 <= height):
            out.append(f"{k}: {y0!r}..{y1!r} is not inside the cell [0, {height}]")
    for axis in ("x", "y"):
        off, p = get(t, f"frame.pins.offset_{axis}"), get(t, f"frame.pins.pitch_{axis}")
        if not (is_int(off) and is_int(p) and 0 <= off < p):
            out.append(f"frame.pins.offset_{axis}: {off!r} is not within one pitch [0, {p!r})")
    return out


def changed(path, value, base=None):
    t = copy.deepcopy(base if base is not None else template())
    d = t
    *head, last = path.split(".")
    for k in head:
        d = d[k]
    d[last] = value
    return t


def test_template_matches_values_table():
    assert problems(template(), values()) == []


def test_values_table_holds_the_spec_figures():
    # The values table's template section as section 2 of the specification states it.
    vt = values()["template"]
    assert (vt["height_um"], vt["tracks"], vt["track_pitch_um"], vt["site_width_um"]) == (4.08, 12, 0.34, 0.46)
    assert vt["rails"]["layer"] == "met1" and vt["rails"]["width_um"] == 0.48
    assert (vt["pins"]["layer"], vt["pins"]["grid_x_um"], vt["pins"]["grid_y_um"]) == ("li1", 0.46, 0.34)
    assert (vt["min_l_um"], vt["min_w_um"], vt["min_w_nfet_under_areaid_standardc_um"]) == (0.15, 0.42, 0.36)
    assert vt["manufacturing_grid_um"] == 0.005


# A changed copy per compared value, on each side of it where it is a number: must fail.
WRONG = [
    ("dbu_nm", 1000),
    ("manufacturing_grid_nm", 1), ("manufacturing_grid_nm", 10),
    ("frame.height", 4075), ("frame.height", 4085),
    ("frame.site.height", 4075), ("frame.site.height", 4085),
    ("frame.tracks", 11), ("frame.tracks", 13),
    ("frame.track_pitch", 335), ("frame.track_pitch", 345),
    ("frame.site.width", 455), ("frame.site.width", 465),
    ("frame.rails.layer", "met2"), ("frame.rails.layer", "li1"),
    ("frame.rails.width", 475), ("frame.rails.width", 485),
    ("frame.rails.vpwr", "bottom"), ("frame.rails.vgnd", "top"),
    ("frame.pins.layer", "met1"),
    ("frame.pins.pitch_x", 455), ("frame.pins.pitch_x", 465),
    ("frame.pins.pitch_y", 335), ("frame.pins.pitch_y", 345),
    ("devices.nmos", "sky130_fd_pr__nfet_01v8_lvt"), ("devices.nmos", "sky130_fd_pr__pfet_01v8"),
    ("devices.pmos", "sky130_fd_pr__pfet_01v8_hvt"), ("devices.pmos", "sky130_fd_pr__nfet_01v8"),
    ("devices.keeper", "sky130_fd_pr__pfet_01v8"), ("devices.keeper", "sky130_fd_pr__pfet_01v8_lvt"),
    ("devices.min_l", 145), ("devices.min_l", 155),
    ("devices.min_w", 415), ("devices.min_w", 425),
    ("devices.min_w_nfet_under_areaid_standardc", 355), ("devices.min_w_nfet_under_areaid_standardc", 365),
    # the template's own numbers
    ("frame.height", 4080.0),                        # a float is not a whole number of nm
    ("frame.poly_edge_margin", 107), ("rules.li_width", 171), ("devices.max_w", 1302),
    ("frame.tap.ptap.y0", 507),
    ("frame.nwell_bottom", 0), ("frame.nwell_bottom", -5),
    ("frame.nwell_bottom", 4080), ("frame.nwell_bottom", 4085),
    ("frame.implant_edge", 0), ("frame.implant_edge", -5),
    ("frame.implant_edge", 4080), ("frame.implant_edge", 4085),
    ("frame.tap.ptap.y0", -5), ("frame.tap.ntap.y1", 4085),
    ("frame.pins.offset_x", -5), ("frame.pins.offset_x", 460),
    ("frame.pins.offset_y", -5), ("frame.pins.offset_y", 340),
]


@pytest.mark.parametrize("path,value", WRONG, ids=[f"{p}={v!r}" for p, v in WRONG])
def test_changed_copy_fails(path, value):
    probs = problems(changed(path, value), values())
    assert any(p.startswith(path + ":") or p.startswith(path.rsplit(".", 1)[0] + ":") for p in probs), probs


# The other side of each consistency limit: just inside, must pass.
RIGHT = [
    ("frame.nwell_bottom", 5), ("frame.nwell_bottom", 4075),
    ("frame.implant_edge", 5), ("frame.implant_edge", 4075),
    ("frame.tap.ptap.y0", 0), ("frame.tap.ntap.y1", 4080),
    ("frame.pins.offset_x", 0), ("frame.pins.offset_x", 455),
    ("frame.pins.offset_y", 0), ("frame.pins.offset_y", 335),
    ("frame.poly_edge_margin", 110), ("devices.max_w", 1305),
]


@pytest.mark.parametrize("path,value", RIGHT, ids=[f"{p}={v!r}" for p, v in RIGHT])
def test_changed_copy_inside_limit_passes(path, value):
    assert problems(changed(path, value), values()) == []


def test_height_tracks_pitch_together():
    # Height, site height and pitch changed together to 11 tracks: only the tracks and height
    # comparisons with the values table fail; the template is consistent with itself.
    t = changed("frame.tracks", 11)
    t = changed("frame.height", 3740, t)
    t = changed("frame.site.height", 3740, t)
    probs = problems(t, values())
    assert {p.split(":")[0] for p in probs} == {"frame.tracks", "frame.height", "frame.site.height"}
    assert not any("!= tracks" in p for p in probs)


@pytest.mark.parametrize("path", ["frame", "frame.rails", "frame.pins", "devices", "rules",
                                  "frame.tap", "manufacturing_grid_nm", "devices.keeper", "frame.height"])
def test_template_with_a_key_removed_fails(path):
    assert problems(_without(template(), path), values()) != []


def _without(tree, path):
    """A deep copy of tree with the key at dotted path removed."""
    t = copy.deepcopy(tree)
    d = t
    *head, last = path.split(".")
    for k in head:
        d = d[k]
    del d[last]
    return t


@pytest.mark.parametrize("vpath", ["template", "template.devices", "template.min_l_um", "template.rails"])
def test_values_with_a_key_removed_fails(vpath):
    assert problems(template(), _without(values(), vpath)) != []


@pytest.mark.parametrize("garbled", [None, "a string", [], {"template": None}])
def test_garbled_values_fail(garbled):
    assert problems(template(), garbled) != []


def test_off_grid_values_entry_raises():
    v = copy.deepcopy(values())
    v["template"]["min_l_um"] = 0.1504
    with pytest.raises(ValueError):
        problems(template(), v)


@pytest.mark.parametrize("garbled", [None, "a string", [], {}])
def test_garbled_template_fails(garbled):
    assert problems(garbled, values()) != []


# ---------------------------------------------------------------- the kit, read from PDK_ROOT

def _gate(fn):
    """(verdict, text) of a gate; a gate that raises has not passed, and says why."""
    try:
        r = fn()
        return bool(r.ok), r.summary()
    except Exception as e:
        return False, f"{type(e).__name__}: {e}"


def test_wrong_kit_under_pdk_root_fails(tmp_path, monkeypatch):
    """PDK_ROOT holding another kit (named nokit here) and no sky130A: the kit folder is not
    found, and the gates that read the kit fail rather than pass."""
    import gdstk
    from uvkeep import template as tm
    from uvkeep.signoff import drc_klayout, drc_magic, kitcopy
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        tm.pdk_dir()
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.new_cell("T").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    gds = tmp_path / "t.gds"
    lib.write_gds(str(gds))
    for gate in (lambda: drc_klayout.run(gds, "T", workdir=tmp_path / "runs"),
                 lambda: drc_magic.run(gds, "T", workdir=tmp_path / "runs"),
                 lambda: kitcopy.run(gds, "T", workdir=tmp_path / "runs")):
        ok, text = _gate(gate)
        assert not ok and "sky130A" in text and "not found" in text, text


def test_kit_process_is_sky130a_and_pdk_root_is_required(monkeypatch):
    from uvkeep import template as tm
    assert template()["process"] == "sky130A"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        tm.pdk_root()
