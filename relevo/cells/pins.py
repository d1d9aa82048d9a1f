"""Signal pins of every cell with their direction and related supplies.

The Verilog writer, the block's domain check and the Liberty writer all read this table.
"""
from dataclasses import dataclass

SUPPLIES = ("VDD", "VDDL", "VSS")


@dataclass(frozen=True)
class Pin:
    direction: str         # input or output
    power: str             # related_power_pin
    ground: str = "VSS"    # related_ground_pin


@dataclass(frozen=True)
class CellPins:
    pins: dict
    function: str = ""     # Verilog expression of the one output, a constant for a tie cell
    supplies: tuple = ("VDD", "VSS")

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "output"]


HV = Pin("input", "VDD")
HV_OUT = Pin("output", "VDD")
LOW = Pin("input", "VDDL")

CELLS = {
    "HVINV_X1": CellPins({"A": HV, "Y": HV_OUT}, "~A"),
    "HVINV_X4": CellPins({"A": HV, "Y": HV_OUT}, "~A"),
    "HVBUF_X2": CellPins({"A": HV, "X": HV_OUT}, "A"),
    "HVTIEHI": CellPins({"L_HI": HV_OUT}, "1'b1"),
    "HVTIELO": CellPins({"L_LO": HV_OUT}, "1'b0"),
    "HVTAP": CellPins({}),
    "HVFILL1": CellPins({}),
    "HVFILL2": CellPins({}),
    "HVFILL4": CellPins({}),
    "LSXC_X1": CellPins({"A": LOW, "X": HV_OUT}, "A", SUPPLIES),
    "LSCA_X1": CellPins({"A": LOW, "X": HV_OUT}, "A", SUPPLIES),
}
