import argparse
import sys
from pathlib import Path

from . import liberty, schematic

RELATED = ("related_power_pin", "related_ground_pin")
HIGH_SUPPLY = "VDD"      # 3.3 V, never on a thin-oxide gate
PG_TYPES = {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}
TIE_DRIVERS = {"1": (True,), "0": (False,)}   # pMOS alone on a constant 1, nMOS alone on a 0


def kind(device):
    return "pMOS" if device.p_type else "nMOS"


def check_pg_pin(cell_name, supply, attributes, voltages):
    label = f"{cell_name}.{supply}"
    faults = []

    # VOLTAGE
    # We name every voltage_map entry after the pg_pin that takes it.
    voltage = attributes.get("voltage_name")
    if voltage is None:
        faults.append(f"{label}: no voltage_name")
    else:
        if voltage not in voltages:
            faults.append(f"{label}: voltage_name {voltage} is no voltage_map of the library "
                          f"(voltage_map {' '.join(voltages) or 'none'})")
        if voltage != supply:
            faults.append(f"{label}: voltage_name {voltage}, but the pg_pin is {supply}")

    # TYPE
    wanted, found = PG_TYPES.get(supply), attributes.get("pg_type")
    if wanted is None:
        faults.append(f"{label}: pg_pin is none of the supplies {' '.join(PG_TYPES)}")
    elif found is None:
        faults.append(f"{label}: no pg_type")
    elif found != wanted:
        faults.append(f"{label}: pg_type {found}, but {supply} is {wanted}")
    return faults


def check_pin(cell_name, pin, attributes, pg_pins, ports, devices):
    label = f"{cell_name}.{pin}"
    if pin not in ports:
        return [f"{label}: pin of the Liberty cell, but no port of the schematic (ports {' '.join(ports)})"]

    # RELATED SUPPLIES
    faults = []
    supplies = [attributes.get(key) for key in RELATED]
    for key, supply in zip(RELATED, supplies):
        if supply is None:
            faults.append(f"{label}: no {key}")
        elif supply not in pg_pins:
            faults.append(f"{label}: {key} {supply} names no pg_pin of the cell (pg_pins {' '.join(pg_pins)})")

    # A pg_pin that is no port is reported once for the cell, so its pins stop here without more lines.
    if faults or not all(supply in ports for supply in supplies):
        return faults
    power, ground = supplies
    if attributes.get("input_signal_level", power) != power:
        faults.append(f"{label}: input_signal_level {attributes['input_signal_level']}, but {RELATED[0]} is {power}")

    # DEVICES ON THE PIN
    direction = attributes.get("direction")
    if direction == "input":
        seen = [device for device in devices if device.gate == pin]
        role, missing = f"gated by {pin}", "gates no"
    elif direction == "output":
        seen = [device for device in devices if pin in (device.drain, device.source)]
        role, missing = f"with drain or source on {pin}", "is drain or source of no"
    else:
        return faults + [f"{label}: direction {direction}, neither input nor output"]

    # WELLS
    for device in seen:
        key, wanted = (RELATED[0], power) if device.p_type else (RELATED[1], ground)
        if device.bulk != wanted:
            faults.append(f"{label}: {kind(device)} {device.name} {role} has its bulk on {device.bulk}, "
                          f"but {key} is {wanted}")
    # A tie output is driven from one rail alone, by the type that its constant names
    wanted = (True, False)
    if direction == "output" and attributes.get("function") in TIE_DRIVERS:
        wanted = TIE_DRIVERS[attributes["function"]]
    for p_type, name in ((True, "pMOS"), (False, "nMOS")):
        if p_type in wanted and not any(device.p_type == p_type for device in seen):
            others = " ".join(f"{kind(device)} {device.name}" for device in seen) or "nothing"
            faults.append(f"{label}: {pin} {missing} {name}, so its supply is undecided (seen: {others})")
        if p_type not in wanted:
            faults += [f"{label}: tie output of constant {attributes['function']}, but {kind(device)} {device.name} "
                       f"has drain or source on it" for device in seen if device.p_type == p_type]

    # THIN OXIDE
    if direction == "input" and power == HIGH_SUPPLY:
        for device in seen:
            if not device.thick:
                faults.append(f"{label}: related to {HIGH_SUPPLY}, but gates the thin-oxide {kind(device)} "
                              f"{device.name} ({device.model})")
    return faults


def check_cell(name, cell, voltages, ports, devices):
    pg_pins = cell["pg_pins"]
    faults = [f"{name}.{supply}: pg_pin of the Liberty cell, but no port of the schematic (ports {' '.join(ports)})"
              for supply in pg_pins if supply not in ports]
    for supply, attributes in pg_pins.items():
        faults += check_pg_pin(name, supply, attributes, voltages)
    faults += [f"{name}.{port}: port of the schematic, but neither pin nor pg_pin of the Liberty cell"
               for port in ports if port not in pg_pins and port not in cell["pins"]]
    for pin, entry in cell["pins"].items():
        faults += check_pin(name, pin, entry["attributes"], pg_pins, ports, devices)
    return faults


def count(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.supplies")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--schematics", default="cells", help="folder of the cell schematics, CELL.spice")
    args = parser.parse_args(argv)

    faults, pins, cells, circuits = [], 0, 0, {}
    try:
        for path in args.libraries:
            library = liberty.read(path)
            if not library["cells"]:
                raise liberty.LibertyError(f"{path}: holds no cell")
            for name, cell in library["cells"].items():
                if name not in circuits:
                    circuits[name] = schematic.read(Path(args.schematics) / f"{name}.spice", name)
                faults += [f"{line} in {path}" for line in check_cell(name, cell, library["voltages"],
                                                                       *circuits[name])]
                pins += len(cell["pins"])
                cells += 1
    except (liberty.LibertyError, schematic.SchematicError) as error:
        print(error)
        print("SUPPLIES FAIL (input unreadable)")
        return 2

    for line in faults:
        print(line)
    if faults:
        print(f"SUPPLIES FAIL ({count(len(faults), 'fault')})")
        return 1
    print(f"SUPPLIES PASS ({count(pins, 'pin')} in {count(cells, 'cell')})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
