import dataclasses
import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class SchematicError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float      # um, all fingers
    l: float      # um
    ng: int

    @property
    def finger(self):
        return round(self.w / self.ng, 4)

    @property
    def p_type(self):
        return self.model.endswith("pmos")

    @property
    def thick(self):
        return "_hv_" in self.model


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the size {text!r}")
    value = float(match[1]) * UNITS.get(match[2], 1.0)
    return round(value * 1e6 if value < 1e-3 else value, 4)


def read(path, name=None):
    """(ports, devices) of the subcircuit name in path."""
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"no schematic {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    name = name or path.stem
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SchematicError(f"{path} has no subcircuit {name}")
    ports, devices = found[1].split(), []
    for line in found[2].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
            raise SchematicError(f"{path}: cannot read the line {line!r}")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = microns(values["w"]), microns(values["l"])
        except KeyError as missing:
            raise SchematicError(f"{path}: {words[0]} has no {missing.args[0]}") from None
        ng = int(values.get("ng", "1"))
        if ng < 1:
            raise SchematicError(f"{path}: {words[0]} has ng={ng}")
        devices.append(Device(words[0], *words[1:5], words[5], w, l, ng))
    return ports, devices
