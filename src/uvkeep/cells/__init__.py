"""The cell manifest: one row per cell built so far.

Each row names the cell's generator module, its declared pin order (the order of the CDL
subcircuit line, of the Verilog module and of the LEF pins), pin directions, the logic
function and how it is read (`timing`), and its drive (scales the Liberty output-load
index).

`timing` is "combinational" (each output a function of the inputs) or "state": each output's
function is then its next-state rule, which names the output itself for the value the cell
holds (C2_1: "(A&B)|(Y&(A|B))"). uvkeep.cells.logic is the one reading of both, shared by
the characteriser, the view writers and the post-extraction check. `family` names the
values table's section whose figures the cell is held to ("c_element": c_element).
"""

import importlib
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    generator: str                 # module under uvkeep.cells
    pins: tuple                    # declared pin order: signal pins, then VPWR VGND (and VPB VNB)
    directions: dict               # pin -> input / output / inout
    function: dict = field(default_factory=dict)   # output pin -> Liberty function (see timing)
    drive: int = 1
    kind: str = "logic"            # logic, tap, fill
    title: str = ""                # one line for the datasheet
    kit_equivalent: str = ""       # the kit's nearest cell, compared in the datasheet
    # How the kit cell stands in, where its pins differ: kit pin -> this cell's pin. Two kit
    # pins on one pin are tied (C2_1: the kit's maj3_1 with its output X fed back to C).
    kit_pins: dict = field(default_factory=dict)
    timing: str = "combinational"  # combinational, or state: the function is a next-state rule
    family: str = ""               # c_element: held to the values table's c_element figures

    @property
    def holds_state(self):
        return self.timing == "state"

    @property
    def inputs(self):
        return [p for p in self.pins if self.directions[p] == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if self.directions[p] == "output"]

    @property
    def supplies(self):
        return [p for p in self.pins if self.directions[p] == "inout"]

    def module(self):
        return importlib.import_module(f"uvkeep.cells.{self.generator}")


_SUPPLY = {"VPWR": "inout", "VGND": "inout"}

CELLS = {
    c.name: c
    for c in [
        Cell("INV_2", "inv_2", ("A", "Y", "VPWR", "VGND"),
             {"A": "input", "Y": "output", **_SUPPLY}, {"Y": "!A"}, drive=2,
             title="inverter, drive 2", kit_equivalent="sky130_fd_sc_hd__inv_2"),
        Cell("C2_1", "c2_1", ("A", "B", "Y", "VPWR", "VGND"),
             {"A": "input", "B": "input", "Y": "output", **_SUPPLY}, {"Y": "(A&B)|(Y&(A|B))"},
             drive=1, timing="state", family="c_element",
             title="2-input Muller C-element: Y rises when A and B are high, falls when both are "
                   "low, holds otherwise",
             kit_equivalent="sky130_fd_sc_hd__maj3_1",
             kit_pins={"A": "A", "B": "B", "C": "Y", "X": "Y"}),
        Cell("TAP_1", "tap_1", ("VPWR", "VGND"), dict(_SUPPLY), kind="tap",
             title="well tap: nwell tied to VPWR, substrate tied to VGND; no devices",
             kit_equivalent="sky130_fd_sc_hd__tapvpwrvgnd_1"),
        Cell("FILL_1", "fill_1", ("VPWR", "VGND"), dict(_SUPPLY), kind="fill",
             title="filler of one site: rails, wells and implants only",
             kit_equivalent="sky130_fd_sc_hd__fill_1"),
    ]
}

LOGIC_CELLS = [c for c in CELLS.values() if c.kind == "logic"]


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no cell {name!r} in the uvkeep manifest (cells: {', '.join(CELLS)})")
