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
    """A size in um. A suffix or "um" gives the unit, and a bare number is in metres below 1e-3, else in um."""
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(um|[fpnum])?", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the size {text!r}")
    value = float(match[1])
    if match[2] == "um":
        return round(value, 4)
    if match[2]:
        return round(value * UNITS[match[2]] * 1e6, 4)
    return round(value * 1e6 if value < 1e-3 else value, 4)


def read(path, name=None):
    """(ports, devices) of the subcircuit name in path."""
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"no schematic {path}")
    if not path.is_file():
        raise SchematicError(f"schematic {path} is not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    name = name or path.stem

    # Ports are taken from the .subckt line alone, so a bare name does not take the next line as ports.
    found = re.search(rf"^\.subckt[ \t]+{re.escape(name)}(?=\s)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SchematicError(f"{path} has no subcircuit {name}")
    ports, devices, names = found[1].split(), [], set()
    if len(set(ports)) != len(ports):
        raise SchematicError(f"{path}: {name} names a port twice")
    for line in found[2].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
            raise SchematicError(f"{path}: cannot read the line {line!r}")
        if words[0].upper() in names:
            raise SchematicError(f"{path}: device {words[0]} appears twice")
        names.add(words[0].upper())

        # SIZES
        values = {}
        for key, _, value in (word.partition("=") for word in words[6:] if "=" in word):
            if key.lower() in values:
                raise SchematicError(f"{path}: {words[0]} gives {key} twice")
            values[key.lower()] = value
        try:
            w, l = microns(values["w"]), microns(values["l"])
        except KeyError as missing:
            raise SchematicError(f"{path}: {words[0]} has no {missing.args[0]}") from None
        except SchematicError as error:
            raise SchematicError(f"{path}: {words[0]}: {error}") from None
        if w <= 0 or l <= 0:
            raise SchematicError(f"{path}: {words[0]} has w={values['w']} l={values['l']}, and neither may be zero")
        ng = values.get("ng", "1")
        if not re.fullmatch(r"[-+]?\d+", ng) or int(ng) < 1:
            raise SchematicError(f"{path}: {words[0]} has ng={ng}, not a whole number of at least 1")

        # The layout draws no multipliers, so a cell must give its whole width in w and its fingers in ng.
        multiplier = values.get("m", "1")
        if not re.fullmatch(r"1(\.0*)?", multiplier):
            raise SchematicError(f"{path}: {words[0]} has m={multiplier}; the layout draws no multipliers, "
                                 "so give the whole width in w and the fingers in ng")
        devices.append(Device(words[0], *words[1:5], words[5], w, l, int(ng)))
    return ports, devices
