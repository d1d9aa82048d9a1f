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
    "VDD": (0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6),
}
LOAD_PF = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)
SETTLE_NS = {"HVINV_X1": 20.0, "LSXC_X1": 20.0, "LSCA_X1": 25.0}   # after each input ramp
LEAKAGE_SETTLE_NS = 1e6                                            # 1 ms, as a DC state
CAPACITANCE_POINT = (3, 3)                                          # transition and load index
SETTLED = 0.02                                                      # of the output swing, at a window's end
STEP_PS = 20.0                                                      # largest time step of a point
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


def ramp_ns(transition):
    return transition / (SLEW_HIGH - SLEW_LOW)


def windows(transition, settle):
    """Start of each input edge (up to set the state, down, then up) and the end of the run, in ns."""
    period = ramp_ns(transition) + settle
    starts = [1.0 + k * period for k in range(3)]
    return starts, starts[-1] + period


def deck(cell, corner, netlist, points):
    """One ngspice deck that runs every point of a cell at a corner.

    points holds (file, transition ns, load pF, settle ns). Each point is a transient of its own after alterparam
    and reset, so the models load once."""
    given, output, _, supply = arc(cell)
    pins = CELLS[cell]
    saved = [f"v({given.lower()})", f"v({output.lower()})", "i(vvdd)", "i(vin)"]
    lines = [
        f"* characterisation of {cell} at {corner['name']}",
        *model_lines(corner),
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g} vddl={corner['vddl']:g} swing={corner[supply.lower()]:g}",
        ".param ramp=1n settle=10n load=1f",
        ".param e0=1n e1={e0+ramp+settle} e2={e1+ramp+settle}",
        f".include {netlist}",
        "Vvss VSS 0 0",
        "Vvdd VDD 0 {vdd}",
    ]
    if "VDDL" in pins.supplies:
        lines.append("Vvddl VDDL 0 {vddl}")
        saved.insert(3, "i(vvddl)")
    lines += [
        f"Vin {given} 0 PWL(0 0 {{e0}} 0 {{e0+ramp}} {{swing}} {{e1}} {{swing}} {{e1+ramp}} 0 {{e2}} 0 "
        f"{{e2+ramp}} {{swing}})",
        f"Xdut {' '.join([given, output, *pins.supplies])} {cell}",
        f"Cload {output} 0 {{load}}",
        ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for name, transition, load, settle in points:
        ramp = ramp_ns(transition)
        _, stop = windows(transition, settle)
        step = STEP_PS if settle < LEAKAGE_SETTLE_NS else settle * 10
        if step <= 0:
            raise CharacterisationError(f"time step {step} ps")
        lines += [
            f"alterparam ramp = {ramp:.12g}n",
            f"alterparam settle = {settle:.12g}n",
            f"alterparam load = {load:.9g}p",
            "reset",
            f"tran {step / 10:.6g}p {stop:.12g}n 0 {step:.6g}p",
            f"wrdata {name} {' '.join(saved)}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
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


def measure_edge(data, start, stop, input_rising, output_rising, swing, vdd, vddl, load):
    """Delay, output transition, energy and input charge of one input edge between start and stop (s).

    data holds time, input, output, the VDD current, the VDDL current or None, and the input source's current.
    load is in F; the load's C*VDD^2 is taken off the energy of a rising output."""
    if data[0][-1] < stop - END_TOLERANCE:
        raise CharacterisationError(f"the run ends at {data[0][-1]:.4g} s, before the window's end {stop:.4g} s")
    stop = min(stop, data[0][-1])
    time, given, output, vdd_current, vddl_current, source_current = window(data, start, stop)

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

    power = [-vdd * i for i in vdd_current]
    if vddl_current is not None:
        power = [p - vddl * i for p, i in zip(power, vddl_current)]
    rest = value_at(time, power, stop)
    energy = integral(time, power, start, stop) - rest * (stop - start)
    if output_rising:
        energy -= load * vdd**2

    charge = integral(time, source_current, start, stop)
    charge = -charge if input_rising else charge
    return {"delay": delay, "transition": transition, "energy": energy, "charge": charge, "rest": rest}


# RUNS
def plan(cell):
    """(file, transition ns, load pF, settle ns) of every point of a cell, the leakage run last."""
    _, _, _, supply = arc(cell)
    settle = SETTLE_NS.get(cell)
    if settle is None:
        raise CharacterisationError(f"{cell} has no settling time")
    points = [(f"point_{i}_{j}.txt", transition, load, settle)
              for i, transition in enumerate(TRANSITION_NS[supply]) for j, load in enumerate(LOAD_PF)]
    return points + [("leakage.txt", TRANSITION_NS[supply][0], LOAD_PF[0], LEAKAGE_SETTLE_NS)]


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in models)


def simulate(cell, corner, out=OUT, netlist=None):
    """Runs ngspice once for a cell at a corner in its own folder; returns the folder and the seconds taken."""
    netlist = Path(netlist or EXTRACTED.format(cell=cell))
    if not netlist.is_file():
        raise CharacterisationError(f"no extracted netlist {netlist}; run signoff extract first")
    folder = Path(out) / corner["name"] / cell
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck(cell, corner, netlist.resolve(), plan(cell)))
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


def table(rows):
    return [[rows[i][j] for j in range(len(LOAD_PF))] for i in range(len(rows))]


def characterise(cell, corner, folder, seconds=0.0):
    """The figures of a cell at a corner from the waveforms in folder, in Liberty's units (ns, pF, pJ, pW)."""
    given, output, sense, supply = arc(cell)
    pins = CELLS[cell]
    columns = [f"v({given.lower()})", f"v({output.lower()})", "i(vvdd)", "i(vvddl)", "i(vin)"]
    if "VDDL" not in pins.supplies:
        columns.remove("i(vvddl)")
    swing = corner[supply.lower()]
    vdd, vddl = corner["vdd"], corner["vddl"]

    def load(name):
        data = read_waveform(folder / name, columns)
        if len(data) == 5:
            data.insert(4, None)
        return data

    transitions = TRANSITION_NS[supply]
    figures = {key: [[None] * len(LOAD_PF) for _ in transitions]
               for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    charge = {}
    for name, transition, capacitance, settle in plan(cell)[:-1]:
        i, j = transitions.index(transition), LOAD_PF.index(capacitance)
        starts, stop = windows(transition, settle)
        ends = starts[1:] + [stop]
        data = load(name)
        for edge, input_rising in ((1, False), (2, True)):
            output_rising = input_rising == (sense == "positive_unate")
            try:
                found = measure_edge(data, starts[edge] * 1e-9, ends[edge] * 1e-9, input_rising, output_rising,
                                     swing, vdd, vddl, capacitance * 1e-12)
            except CharacterisationError as error:
                raise CharacterisationError(f"{cell} at {corner['name']}, {name}: {error}") from None
            side = "rise" if output_rising else "fall"
            figures[f"cell_{side}"][i][j] = found["delay"] * 1e9
            figures[f"{side}_transition"][i][j] = found["transition"] * 1e9
            figures[f"{side}_power"][i][j] = found["energy"] * 1e12
            if (i, j) == CAPACITANCE_POINT:
                charge["rise" if input_rising else "fall"] = found["charge"] / swing * 1e12

    # Leakage after each state has held for the long run
    name, transition, _, settle = plan(cell)[-1]
    starts, stop = windows(transition, settle)
    data = load(name)
    power = [-vdd * i for i in data[3]]
    if data[4] is not None:
        power = [p - vddl * i for p, i in zip(power, data[4])]
    if data[0][-1] < stop * 1e-9 - END_TOLERANCE:
        raise CharacterisationError(f"{cell} at {corner['name']}: the leakage run ends at {data[0][-1]:.4g} s")
    low = value_at(data[0], power, starts[2] * 1e-9)
    high = power[-1]
    for state, value in (("low", low), ("high", high)):
        if value < 0:
            raise CharacterisationError(f"{cell} at {corner['name']}: negative leakage power {value:.3g} W with "
                                        f"{given} {state}")

    return {
        "cell": cell,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "vddl", "temp")},
        "arcs": [{"related_pin": given, "pin": output, "sense": sense, "transition": list(transitions),
                  "load": list(LOAD_PF), **figures}],
        "capacitance": {given: charge},
        "leakage": [{"when": given, "power_pw": high * 1e12}, {"when": f"!{given}", "power_pw": low * 1e12}],
        "runs": 1, "points": len(plan(cell)), "seconds": round(seconds, 1),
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
            arc(cell)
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
    print(f"characterisation: {len(jobs)} runs on {args.jobs} workers, {time.monotonic() - began:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
