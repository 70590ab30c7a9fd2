"""Verilog view (uvkeep library specification, sections 1.2 and 4.7): one module per cell,
ports in declared order, specify delays read from the typical corner's Liberty file at the
nominal point, compiled and run in Icarus with -gspecify."""

import re
import shutil
import subprocess

import numpy as np
import pytest

from uvkeep.cells import CELLS
from uvkeep.template import values
from uvkeep.views import liberty, verilog

TT = "tt_025C_1v80"
PREC_NS = 0.5 * 10 ** -verilog.DECIMALS   # rounding of the written delays


@pytest.fixture(scope="module")
def files():
    lib, v = liberty.lib_path(TT), verilog.verilog_path()
    assert lib.is_file(), f"{lib} is missing"
    assert v.is_file(), f"{v} is missing"
    return lib, v


def test_committed_verilog_is_written_from_committed_liberty(files, tmp_path):
    lib, v = files
    fresh = verilog.write(lib, tmp_path / "uvkeep.v")
    assert fresh.read_text() == v.read_text()


def test_modules_and_port_order(files):
    lib, v = files
    text = v.read_text()
    mods = dict(re.findall(r"^module (\w+) \(([^)]*)\);", text, re.M))
    in_lib = [str(g.args[0]).strip('"') for g in liberty.read(lib).get_groups("cell")]
    assert sorted(mods) == sorted(in_lib)
    for name, ports in mods.items():
        assert [p.strip() for p in ports.split(",")] == list(CELLS[name].pins)


def test_specify_delays_are_liberty_at_nominal_point(files):
    lib_path, v = files
    lib = liberty.read(lib_path)
    got = verilog.specify_delays(v.read_text())
    nom = values()["liberty"]["nominal_point"]
    n = 0
    for name, c in CELLS.items():
        if not c.function:
            continue
        for (rel, pin), (r, f) in liberty.nominal_delays(lib, name).items():
            # the same figure by an independent route: 1-D interpolation along each axis
            x1, x2 = nom["input_transition_ns"], nom["output_load_pf_per_drive"] * c.drive
            for kind, wrote in (("cell_rise", got[(name, rel, pin)][0]), ("cell_fall", got[(name, rel, pin)][1])):
                i1, i2, vals = liberty.table(lib, name, pin, rel, kind)
                col = [np.interp(x2, i2, row) for row in vals]
                want = float(np.interp(x1, i1, col))
                assert abs(wrote - want) <= PREC_NS, f"{name} {kind}: {wrote} vs {want}"
                n += 1
    assert n >= 2


def test_delays_follow_an_edited_liberty(files, tmp_path):
    """Verilog delays come from the Liberty file: doubling a table doubles the delay."""
    lib, _ = files
    text = lib.read_text()
    a = text.index('cell ("INV_2")')
    k = text.index("cell_fall (", a)
    v0 = text.index("values (", k)
    e = text.index(");", v0)
    block = re.sub(r"[-0-9.]+(?:e[-+]?\d+)?", lambda m: repr(2 * float(m.group(0))), text[v0 + 8:e])
    edited = tmp_path / "edited.lib"
    edited.write_text(text[:v0 + 8] + block + text[e:])
    before = verilog.specify_delays(verilog.write(lib, tmp_path / "a.v").read_text())
    after = verilog.specify_delays(verilog.write(edited, tmp_path / "b.v").read_text())
    key = ("INV_2", "A", "Y")
    assert after[key][0] == before[key][0]
    assert after[key][1] == pytest.approx(2 * before[key][1], abs=4 * PREC_NS)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(Exception):
        verilog.write(tmp_path / "absent.lib", tmp_path / "x.v")
    bad = tmp_path / "bad.lib"
    bad.write_text('library ("x") { cell ("INV_2") { area : 1; ')
    with pytest.raises(Exception):
        verilog.write(bad, tmp_path / "y.v")


def test_interpolation_on_grid_and_plane():
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    vals = np.array([[a + 10 * b for b in i2] for a in i1])
    assert liberty.interpolate(i1, i2, vals, 1.0, 2.0) == pytest.approx(21.0)
    assert liberty.interpolate(i1, i2, vals, 2.0, 1.0) == pytest.approx(12.0)
    assert liberty.interpolate(i1, i2, vals, 0.5, 0.5) == pytest.approx(5.5)


def test_function_translation():
    assert verilog.to_verilog("!A") == "~A"
    assert verilog.to_verilog("(A&B)|!C") == "((A & B) | ~C)"


TB = r"""
`timescale 1ns / 10fs
module tb;
  reg a, vpwr, vgnd; wire y, y2;
  INV_2 dut (.A(a), .Y(y), .VPWR(vpwr), .VGND(vgnd));
  INV_2 nopwr (.A(a), .Y(y2));
  TAP_1 tap (.VPWR(vpwr), .VGND(vgnd));
  FILL_1 fill (.VPWR(vpwr), .VGND(vgnd));
  realtime t0;
  initial begin
    vpwr = 1; vgnd = 0; a = 0; #5;
    t0 = $realtime; a = 1; @(y); $display("UVK FALL %0.6f %b", $realtime - t0, y);
    #5 t0 = $realtime; a = 0; @(y); $display("UVK RISE %0.6f %b", $realtime - t0, y);
    #5 vpwr = 0; #1 $display("UVK UNPOWERED %b", y);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("power_pins", [False, True])
def test_icarus_applies_specify_delays(files, tmp_path, power_pins):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    _, v = files
    (tmp_path / "tb.v").write_text(TB)
    cmd = ["iverilog", "-gspecify", "-Wall", "-o", str(tmp_path / "sim"), str(v), str(tmp_path / "tb.v")]
    if power_pins:
        cmd.insert(1, "-DUSE_POWER_PINS")
    c = subprocess.run(cmd, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    assert "error" not in c.stderr.lower()
    r = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = dict((m[0], (float(m[1]), m[2])) for m in re.findall(r"UVK (FALL|RISE) ([\d.]+) (\w)", r.stdout))
    rise, fall = verilog.specify_delays(v.read_text())[("INV_2", "A", "Y")]
    assert out["FALL"] == (pytest.approx(fall, abs=1e-5), "0")
    assert out["RISE"] == (pytest.approx(rise, abs=1e-5), "1")
    unpowered = re.search(r"UVK UNPOWERED (\w)", r.stdout).group(1)
    assert unpowered == ("x" if power_pins else "1")
