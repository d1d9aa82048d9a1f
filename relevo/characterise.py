import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .cells.pins import CELLS

# METHOD
# Every figure of the Liberty comes from this table. A transition is the time between SLEW_LOW and SLEW_HIGH
# of the pin's own swing, and the input ramp is straight, so it runs from rail to rail in transition / 0.6.
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
TRANSITION_NS = {
    "VDDL": (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),   # the kit's own, for 1.2 V logic
    "VDD": (0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4.0),
}
LOAD_PF = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)
SETTLE_NS = {"HVINV_X1": 20.0, "HVINV_X4": 20.0, "HVBUF_X2": 20.0,   # after each input ramp
             "LSXC_X1": 20.0, "LSCA_X1": 25.0}
TAIL_NS = 1e7                                                      # 10 ms, the run that gives each edge's tail
EDGE_NS = 1.0                                                       # start of the input edge
POWER_UP_NS = 1e4                                                   # 10 us, the supplies' ramp before a tail run
TAIL_EDGE_NS = 1e5                                                  # start of a tail run's input edge
CAPACITANCE_POINT = (3, 3)                                          # transition and load index
SETTLED = 0.02                                                      # of the output swing, at a window's end
TIE_FLOOR_W = 1e-15                                                 # a tie cell's DC power within this reads as 0
STEP_PS = 20.0                                                      # largest time step, at most t / 2
TAIL_GUARD = 0.01                                                   # of the tail run, left out at its end
END_TOLERANCE = 1e-13                                               # s, a run's end against its last window

LIMITS = "signoff/relevo.limits.toml"
EXTRACTED = "build/extracted/{cell}.spice"
OUT = "build/char"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


class CharacterisationError(RuntimeError):
    pass


def check_indices(transitions=TRANSITION_NS, loads=LOAD_PF):
    """Every index is positive and strictly rising, as Liberty needs."""
    for name, values in [*((f"transition of {supply} inputs", row) for supply, row in transitions.items()),
                         ("load", loads)]:
        if len(values) < 2 or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise CharacterisationError(f"the {name} index {list(values)} is not positive and rising")


# CORNERS
def corners(path=LIMITS):
    """Corners of the locked specification, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the corners in {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = {
                "name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                "vddl": float(entry["params"]["vddl"]), "temp": float(entry["temp"]),
                "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"corner in {path} lacks {error}") from None
    if not found:
        raise CharacterisationError(f"no corner in {path}")
    return found


def model_lines(corner, models=MODELS):
    models = models.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    process = corner["process"]
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
    ]


# STIMULUS
def arc(cell):
    """(input, output, sense, input supply) of a cell's one arc."""
    pins = CELLS[cell]
    if len(pins.inputs) != 1 or len(pins.outputs) != 1:
        raise CharacterisationError(f"{cell}: only cells of one input and one output are characterised")
    (given,), (output,) = pins.inputs, pins.outputs
    function = pins.function.replace(" ", "")
    if function == given:
        sense = "positive_unate"
    elif function in (f"~{given}", f"!{given}"):
        sense = "negative_unate"
    else:
        raise CharacterisationError(f"{cell}: function {pins.function!r} is not a buffer or an inverter")
    return given, output, sense, pins.pins[given].power


def constant(cell):
    """(output, level) of a tie cell, whose one output is a constant, or None for any other cell."""
    pins = CELLS[cell]
    levels = {"1'b1": True, "1'b0": False}
    if pins.function.replace(" ", "") not in levels:
        return None
    if pins.inputs or len(pins.outputs) != 1:
        raise CharacterisationError(f"{cell}: a constant function needs one output and no input")
    return pins.outputs[0], levels[pins.function.replace(" ", "")]


def ramp_ns(transition):
    return transition / (SLEW_HIGH - SLEW_LOW)


def edge_window(transition, settle):
    """Start and end of the one input edge's window, in ns. A tail run's edge comes after its power-up."""
    edge = TAIL_EDGE_NS if settle >= TAIL_NS else EDGE_NS
    return edge, edge + ramp_ns(transition) + settle


def netlist_ports(netlist, cell):
    """Ports of cell's subcircuit in a SPICE file, in their order."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read {netlist}: {error}") from None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise CharacterisationError(f"{netlist} holds no subcircuit {cell}")


def deck(cell, corner, netlist, points, ports=None):
    """One ngspice deck that runs every point of a cell at a corner.

    points holds (file, input rising, transition ns, load pF, settle ns). Each point is a transient of its own
    after alterparam and reset, so the models load once. It starts from the DC state with the input at its
    first level and has one input edge. A tail run (settle of TAIL_NS) starts instead with every supply and the
    input at 0 V and ramps them up together in POWER_UP_NS, so that the state its edge leaves, whose power is the
    leakage (settled_rest), follows from a power-up. ports is the netlist's port order, by default that of the
    pin table."""
    given, output, _, supply = arc(cell)
    pins = CELLS[cell]
    expected = [given, output, *pins.supplies]
    ports = list(ports or expected)
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise CharacterisationError(f"{cell}: the netlist's ports {' '.join(ports)} are not {' '.join(expected)}")
    swing = corner[supply.lower()]
    saved = [f"v({given.lower()})", f"v({output.lower()})", "i(vvdd)", "i(vin)"]
    lines = [
        f"* characterisation of {cell} at {corner['name']}",
        *model_lines(corner),
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g} vddl={corner['vddl']:g}",
        f".param first=0 second=0 ramp=1n load=1f edge={EDGE_NS:g}n up={EDGE_NS / 2:g}n flat=1",
        f".include {netlist}",
        "Vvss VSS 0 0",
        "Vvdd VDD 0 PWL(0 {vdd*flat} {up} {vdd})",
    ]
    if "VDDL" in pins.supplies:
        lines.append("Vvddl VDDL 0 PWL(0 {vddl*flat} {up} {vddl})")
        saved.insert(3, "i(vvddl)")
    lines += [
        f"Vin {given} 0 PWL(0 {{first*flat}} {{up}} {{first}} {{edge}} {{first}} {{edge+ramp}} {{second}})",
        f"Xdut {' '.join(port.upper() for port in ports)} {cell}",
        f"Cload {output} 0 {{load}}",
        ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
    ]
    for name, rising, transition, load, settle in points:
        edge, stop = edge_window(transition, settle)
        long = settle >= TAIL_NS
        step = settle * 10 if long else min(STEP_PS, transition * 1e3 / 2)
        if step <= 0:
            raise CharacterisationError(f"time step {step} ps")
        first, second = (0, swing) if rising else (swing, 0)
        lines += [
            f"alterparam first = {first:g}",
            f"alterparam second = {second:g}",
            f"alterparam edge = {edge:.12g}n",
            f"alterparam up = {POWER_UP_NS if long else EDGE_NS / 2:.12g}n",
            f"alterparam flat = {0 if long else 1}",
            f"alterparam ramp = {ramp_ns(transition):.12g}n",
            f"alterparam load = {load:.9g}p",
            "reset",
            f"tran {step / 10:.6g}p {stop:.12g}n 0 {step:.6g}p",
            f"wrdata {name} {' '.join(saved)}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tie_deck(cell, corner, netlist, ports=None):
    """An ngspice deck of the DC state of a tie cell: its output and the power from every supply."""
    output, _ = constant(cell)
    pins = CELLS[cell]
    expected = [output, *pins.supplies]
    ports = list(ports or expected)
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise CharacterisationError(f"{cell}: the netlist's ports {' '.join(ports)} are not {' '.join(expected)}")
    power = f"-{corner['vdd']:g}*i(vvdd)"
    lines = [
        f"* characterisation of {cell} at {corner['name']}",
        *model_lines(corner),
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g} vddl={corner['vddl']:g}",
        f".include {netlist}",
        "Vvss VSS 0 0",
        "Vvdd VDD 0 {vdd}",
    ]
    if "VDDL" in pins.supplies:
        lines.append("Vvddl VDDL 0 {vddl}")
        power += f" - {corner['vddl']:g}*i(vvddl)"
    lines += [
        f"Xdut {' '.join(port.upper() for port in ports)} {cell}",
        ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        ".control",
        "option numdgt=15",
        "op",
        f"let output = v({output.lower()})",
        f"let power = {power}",
        "echo \"leakage tie $&output $&power\"",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS
def read_waveform(path, columns):
    """Columns of a wrdata file, by the names given, as lists of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"no waveform {path}: {error}") from None
    if not lines:
        raise CharacterisationError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", *columns]:
        raise CharacterisationError(f"{path} holds {' '.join(header)}, not time {' '.join(columns)}")
    data = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise CharacterisationError(f"{path}:{number}: {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}:{number}: a value is not finite")
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 2:
        raise CharacterisationError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(data[0], data[0][1:])):
        raise CharacterisationError(f"{path}: time does not increase")
    return data


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise CharacterisationError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    total = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        a = value_at(time, values, left, k)
        b = value_at(time, values, right, k)
        total += (a + b) / 2 * (right - left)
    return total


def value_at(time, values, moment, k=None):
    """values at moment, linearly interpolated."""
    if k is None:
        if not time[0] <= moment <= time[-1]:
            raise CharacterisationError(f"{moment:.4g} s lies outside the run")
        k = next(index for index in range(1, len(time)) if time[index] >= moment)
    span = time[k] - time[k - 1]
    share = (moment - time[k - 1]) / span
    return values[k - 1] + (values[k] - values[k - 1]) * share


# MEASUREMENT
def window(data, start, stop):
    """The rows of data from the last point at or before start to the first at or after stop."""
    time = data[0]
    first = max(0, next(k for k, t in enumerate(time) if t > start) - 1)
    last = next((k for k, t in enumerate(time) if t >= stop), len(time) - 1)
    return [None if column is None else column[first:last + 1] for column in data]


def measure_edge(data, start, stop, input_rising, output_rising, swing, vdd, vddl, load, rest=None):
    """Delay, output transition, energy and input charge of one input edge between start and stop (s).

    data holds time, input, output, the VDD current, the VDDL current or None, and the input source's current.
    load is in F; the load's C*VDD^2 is taken off the energy of a rising output. rest is the leakage power of
    the state after the edge, taken off over the window; by default the power at the window's end."""
    if data[0][-1] < stop - END_TOLERANCE:
        raise CharacterisationError(f"the run ends at {data[0][-1]:.4g} s, before the window's end {stop:.4g} s")
    stop = min(stop, data[0][-1])
    time, given, output, vdd_current, vddl_current, source_current = window(data, start, stop)

    initial = value_at(time, output, start)
    origin = 0.0 if output_rising else vdd
    if abs(initial - origin) > SETTLED * vdd:
        raise CharacterisationError(f"the output starts at {initial:.4g} V, not within {SETTLED:.0%} of {origin:g} V")
    inputs = crossings(time, given, DELAY_LEVEL * swing, input_rising)
    if len(inputs) != 1:
        raise CharacterisationError(f"the input crosses its middle {len(inputs)} times between {start:.4g} s and "
                                    f"{stop:.4g} s")
    final = value_at(time, output, stop)
    rail = vdd if output_rising else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise CharacterisationError(f"the output ends at {final:.4g} V, not within {SETTLED:.0%} of {rail:g} V, "
                                    f"{stop:.4g} s into the run")
    middle = crossings(time, output, DELAY_LEVEL * vdd, output_rising)
    if not middle:
        raise CharacterisationError(f"the output never crosses its middle between {start:.4g} s and {stop:.4g} s")
    delay = middle[-1] - inputs[0]

    high = crossings(time, output, SLEW_HIGH * vdd, output_rising)
    low = crossings(time, output, SLEW_LOW * vdd, output_rising)
    if output_rising:
        low = [t for t in low if high and t <= high[-1]]
        first, second = (low[-1], high[-1]) if low and high else (None, None)
    else:
        high = [t for t in high if low and t <= low[-1]]
        first, second = (high[-1], low[-1]) if low and high else (None, None)
    if first is None:
        raise CharacterisationError(f"the output does not cross {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} of VDD in turn")
    transition = second - first

    power = supply_power(vdd_current, vddl_current, vdd, vddl)
    rest = value_at(time, power, stop) if rest is None else rest
    energy = integral(time, power, start, stop) - rest * (stop - start)
    if output_rising:
        energy -= load * vdd**2

    charge = integral(time, source_current, start, stop)
    charge = -charge if input_rising else charge
    return {"delay": delay, "transition": transition, "energy": energy, "charge": charge, "rest": rest}


def supply_power(vdd_current, vddl_current, vdd, vddl):
    power = [-vdd * i for i in vdd_current]
    if vddl_current is not None:
        power = [p - vddl * i for p, i in zip(power, vddl_current)]
    return power


def settled_rest(data, edge, stop, vdd, vddl, high_output):
    """Leakage power of the state that the long run's one edge leads to: the power from every source, the
    input's too (gate leakage of thin oxide), shortly before the run's end, with the output at its rail.

    A DC operating point does not serve here. A cell with a latch or a current mirror may have more than one DC
    state for one input level, and the solver may settle in any of them, or between them."""
    time = data[0]
    if time[-1] < stop - END_TOLERANCE:
        raise CharacterisationError(f"the tail run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    end = stop - TAIL_GUARD * (stop - edge)
    power = supply_power(data[3], data[4], vdd, vddl)
    if data[5] is not None:
        power = [p - v * i for p, v, i in zip(power, data[1], data[5])]
    output, rest = value_at(time, data[2], end), value_at(time, power, end)
    if not (math.isfinite(output) and math.isfinite(rest)):
        raise CharacterisationError(f"the tail run holds a value that is not finite at {end:.4g} s")
    rail = vdd if high_output else 0.0
    if abs(output - rail) > SETTLED * vdd:
        raise CharacterisationError(f"at the end of the tail run the output sits at {output:.4g} V, not {rail:g} V")
    if rest < 0:
        raise CharacterisationError(f"negative leakage power {rest:.3g} W at the end of the tail run")
    return rest


def tail(data, edge, stop, vdd, vddl):
    """The energy of an edge beyond a point's window, as a function of the time after the edge at which the
    window ends, from the long run. The run's power shortly before its end counts as the rest."""
    time = data[0]
    if time[-1] < stop - END_TOLERANCE:
        raise CharacterisationError(f"the tail run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    end = stop - TAIL_GUARD * (stop - edge)
    power = supply_power(data[3], data[4], vdd, vddl)
    rest = value_at(time, power, end)
    excess = [p - rest for p in power]

    def beyond(after):
        return integral(time, excess, edge + after, end) if edge + after < end else 0.0

    return beyond


def leakage(log, states, vdd, high_output, floor=0.0):
    """Leakage power of each input state from the DC lines of the run's log.

    A line reads "leakage STATE OUTPUT POWER"; high_output[state] tells at which rail the output must sit. A power
    within floor of zero reads as zero, and a more negative one fails."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "leakage":
            continue
        if len(words) != 4 or words[1] not in states or words[1] in found:
            raise CharacterisationError(f"cannot read the log line {line.strip()!r}")
        try:
            output, power = float(words[2]), float(words[3])
        except ValueError:
            raise CharacterisationError(f"cannot read the log line {line.strip()!r}") from None
        if not (math.isfinite(output) and math.isfinite(power)):
            raise CharacterisationError(f"the log line {line.strip()!r} holds a value that is not finite")
        rail = vdd if high_output[words[1]] else 0.0
        if abs(output - rail) > SETTLED * vdd:
            raise CharacterisationError(f"with the input {words[1]}, the output sits at {output:.4g} V, not {rail:g} V")
        if power < -floor:
            raise CharacterisationError(f"negative leakage power {power:.3g} W with the input {words[1]}")
        found[words[1]] = 0.0 if abs(power) <= floor else power
    if missing := [state for state in states if state not in found]:
        raise CharacterisationError(f"the log gives no leakage with the input {' or '.join(missing)}")
    return found


def estimate(seconds, cores):
    """Time in s that runs of the given seconds take on a number of cores, longest first."""
    if cores < 1:
        raise CharacterisationError(f"{cores} cores")
    loads = [0.0] * cores
    for length in sorted(seconds, reverse=True):
        loads[loads.index(min(loads))] += length
    return max(loads)


# RUNS
def plan(cell):
    """(file, input rising, transition ns, load pF, settle ns) of every point of a cell, and the two tail runs."""
    if constant(cell):
        return []
    _, _, _, supply = arc(cell)
    settle = SETTLE_NS.get(cell)
    if settle is None:
        raise CharacterisationError(f"{cell} has no settling time")
    points = [(f"point_{i}_{j}_{'rise' if rising else 'fall'}.txt", rising, transition, load, settle)
              for i, transition in enumerate(TRANSITION_NS[supply]) for j, load in enumerate(LOAD_PF)
              for rising in (True, False)]
    tails = [(f"tail_{'rise' if rising else 'fall'}.txt", rising, TRANSITION_NS[supply][0], LOAD_PF[0], TAIL_NS)
             for rising in (True, False)]
    return points + tails


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in models)


def simulate(cell, corner, out=OUT):
    """Runs ngspice once for a cell at a corner in its own folder; returns the folder and the seconds taken."""
    netlist = Path(EXTRACTED.format(cell=cell))
    if not netlist.is_file():
        raise CharacterisationError(f"no extracted netlist {netlist}; run signoff extract first")
    folder = Path(out) / corner["name"] / cell
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    ports = netlist_ports(netlist, cell)
    if constant(cell):
        text = tie_deck(cell, corner, netlist.resolve(), ports)
    else:
        text = deck(cell, corner, netlist.resolve(), plan(cell), ports)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise CharacterisationError(f"{cell} at {corner['name']}: cannot run ngspice: {error}") from None
    seconds = time.monotonic() - began
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit {done.returncode}"
        raise CharacterisationError(f"{cell} at {corner['name']}: ngspice failed ({shown}), see {folder}/run.log")
    return folder, seconds


def characterise(cell, corner, folder, seconds=0.0):
    """The figures of a cell at a corner from the waveforms and log in folder, in Liberty's units (ns, pF, pJ, pW).

    The energy of an edge is taken over the point's window, less the leakage of the state it leads to, plus the
    tail of that edge beyond the window as the long run gives it. A tie cell has its DC leakage alone."""
    if constant(cell):
        return characterise_tie(cell, corner, folder, seconds)
    given, output, sense, supply = arc(cell)
    pins = CELLS[cell]
    columns = [f"v({given.lower()})", f"v({output.lower()})", "i(vvdd)", "i(vvddl)", "i(vin)"]
    if "VDDL" not in pins.supplies:
        columns.remove("i(vvddl)")
    swing = corner[supply.lower()]
    vdd, vddl = corner["vdd"], corner["vddl"]
    positive = sense == "positive_unate"
    where = f"{cell} at {corner['name']}"

    def load(name):
        data = read_waveform(folder / name, columns)
        if len(data) == 5:
            data.insert(4, None)
        return data

    # LEAKAGE AND TAILS
    # The leakage of an input state is that of the long run whose edge leads to it
    points = plan(cell)
    tails, rest = {}, {}
    for name, rising, transition, _, settle in points[-2:]:
        start, stop = edge_window(transition, settle)
        try:
            data = load(name)
            tails[rising] = tail(data, start * 1e-9, stop * 1e-9, vdd, vddl)
            rest["high" if rising else "low"] = settled_rest(data, start * 1e-9, stop * 1e-9, vdd, vddl,
                                                             rising == positive)
        except CharacterisationError as error:
            raise CharacterisationError(f"{where}, {name}: {error}") from None

    # TABLES
    transitions = TRANSITION_NS[supply]
    figures = {key: [[None] * len(LOAD_PF) for _ in transitions]
               for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    charge = {}
    for name, rising, transition, capacitance, settle in points[:-2]:
        i, j = transitions.index(transition), LOAD_PF.index(capacitance)
        start, stop = edge_window(transition, settle)
        output_rising = rising == positive
        try:
            found = measure_edge(load(name), start * 1e-9, stop * 1e-9, rising, output_rising, swing, vdd, vddl,
                                 capacitance * 1e-12, rest["high" if rising else "low"])
        except CharacterisationError as error:
            raise CharacterisationError(f"{where}, {name}: {error}") from None
        side = "rise" if output_rising else "fall"
        figures[f"cell_{side}"][i][j] = found["delay"] * 1e9
        figures[f"{side}_transition"][i][j] = found["transition"] * 1e9
        figures[f"{side}_power"][i][j] = (found["energy"] + tails[rising]((stop - start) * 1e-9)) * 1e12
        if (i, j) == CAPACITANCE_POINT:
            charge["rise" if rising else "fall"] = found["charge"] / swing * 1e12

    return {
        "cell": cell,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "vddl", "temp")},
        "arcs": [{"related_pin": given, "pin": output, "sense": sense, "transition": list(transitions),
                  "load": list(LOAD_PF), **figures}],
        "capacitance": {given: charge},
        "leakage": [{"when": given, "power_pw": rest["high"] * 1e12},
                    {"when": f"!{given}", "power_pw": rest["low"] * 1e12}],
        "runs": 1, "points": len(points), "seconds": round(seconds, 1),
    }


def characterise_tie(cell, corner, folder, seconds=0.0):
    _, high = constant(cell)
    where = f"{cell} at {corner['name']}"
    try:
        log = (folder / "run.log").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{where}: cannot read the run's log: {error}") from None
    try:
        # No device of a settled tie cell has a drain-source voltage, so its DC power is solver noise about zero
        rest = leakage(log, ("tie",), corner["vdd"], {"tie": high}, TIE_FLOOR_W)
    except CharacterisationError as error:
        raise CharacterisationError(f"{where}: {error}") from None
    return {
        "cell": cell,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "vddl", "temp")},
        "arcs": [], "capacitance": {}, "leakage": [{"power_pw": rest["tie"] * 1e12}],
        "runs": 1, "points": 0, "seconds": round(seconds, 1),
    }


def job(cell, corner, out):
    folder, seconds = simulate(cell, corner, out)
    figures = characterise(cell, corner, folder, seconds)
    (Path(out) / corner["name"] / f"{cell}.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.characterise")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        check_indices()
        known = corners(args.limits)
        chosen = [known[name] for name in args.corner or known]
        for cell in args.cells:
            if cell not in CELLS:
                raise CharacterisationError(f"unknown cell {cell}")
        logic = [cell for cell in args.cells if CELLS[cell].pins]
        for cell in logic:
            constant(cell) or arc(cell)
    except KeyError as error:
        print(f"unknown corner {error}", file=sys.stderr)
        return 2
    except CharacterisationError as error:
        print(error, file=sys.stderr)
        return 2

    began = time.monotonic()
    for cell in args.cells:
        if cell not in logic:
            print(f"{cell}: no signal pin, so nothing to characterise")
    jobs = [(cell, corner) for corner in chosen for cell in logic]
    failed = 0
    measured = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [(cell, corner, pool.submit(job, cell, corner, args.out)) for cell, corner in jobs]
        for cell, corner, future in futures:
            try:
                figures = future.result()
            except CharacterisationError as error:
                print(error, file=sys.stderr)
                failed += 1
                continue
            print(f"{cell} at {corner['name']}: {figures['runs']} ngspice run, {figures['points']} transients, "
                  f"{figures['seconds']:.1f} s")
            measured.append(figures["seconds"])
    print(f"characterisation: {len(jobs)} runs on {args.jobs} workers, {time.monotonic() - began:.1f} s")
    if measured and not failed:
        print("from the seconds of each run: " + ", ".join(
            f"{cores} cores {estimate(measured, cores):.0f} s" for cores in (2, 8)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
