#!/usr/bin/env python3
import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "energy"
CONFIG = "signoff/lsca_schematic.toml"
BENCH = "lsca_convert"
TOLERANCE = 0.05
HALF_PERIOD = 50e-6
SUPPLY = {"typ_1p20V_3p30V_25C": 3.3, "slow_1p08V_3p00V_125C": 3.0}
POINTS = [
    ("typ_1p20V_3p30V_25C", "1.2"),
    ("typ_1p20V_3p30V_25C", "0.45"),
    ("slow_1p08V_3p00V_125C", "1.08"),
    ("slow_1p08V_3p00V_125C", "0.45"),
]

# HAND ESTIMATE
# Operating-point capacitances of the kit's PSP model at tt, 3.3 V and 25 C, printed by ngspice for each device
# with its gate at 0 V and at 3.3 V, and averaged over the two levels. The input of HVINV_X1 is cgg of XN0 plus
# XP0. The output node X is cjd plus cgdol of XMNX and XMPX, the overlap counted once.
ESTIMATE_POINT = ("typ_1p20V_3p30V_25C", "1.2")
CAPACITANCES = [
    ("load Cload of the testbench", 5.0e-15),
    ("HVINV_X1 input, cgg of XN0 and XP0", 2.93e-15),
    ("LSCA_X1 output X, cjd and cgdol of XMNX and XMPX", 1.27e-15),
]

# METER
# The bench's own supply sources serve as the ammeters, so no line of the circuit changes. The meter capacitors
# have no DC path, so .ic holds them at zero through the operating point.
METER = """* CHARGE METERS
Fcharge_vdd 0 charge_vdd Vvdd -1
Ccharge_vdd charge_vdd 0 1
Fcharge_vddl 0 charge_vddl Vvddl -1
Ccharge_vddl charge_vddl 0 1
.ic v(charge_vdd)=0 v(charge_vddl)=0
"""
INSTANTS = {"start": "0.99u", "middle": "50.99u", "end": "100.99u"}
MEASURES = "".join(
    f"meas tran charge_{supply}_{instant} find v(charge_{supply}) at={time}\n"
    for supply in ("vdd", "vddl") for instant, time in INSTANTS.items()
) + "".join(
    f"meas tran current_{supply}_{instant} find i(V{supply}) at={INSTANTS[instant]}\n"
    for supply in ("vdd", "vddl") for instant in ("middle", "end")
) + "meas tran level_vdd find v(vdd) at=50.99u\nmeas tran level_vddl find v(vddl) at=50.99u\n"
MEASURE_NAMES = re.findall(r"(?m)^meas tran (\w+)", MEASURES)
LEVEL_TOLERANCE = 1e-3
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                       r"unable to open|could not find|unknown (model|subckt)|singular matrix|non-existent node", re.I)


class CheckError(RuntimeError):
    pass


@dataclass
class Edge:
    charge_vdd: float
    charge_vddl: float
    rest_power: float
    energy: float


@dataclass
class Result:
    corner: str
    vddl: str
    energy_pj: float = math.nan
    rise: Edge = None
    fall: Edge = None
    error: str = ""

    @property
    def mean_pj(self):
        return (self.rise.energy + self.fall.energy) / 2 * 1e12

    @property
    def difference(self):
        return self.mean_pj / self.energy_pj - 1

    @property
    def passed(self):
        return not self.error and within(self.energy_pj, self.mean_pj)


def within(reference, value):
    return abs(value / reference - 1) <= TOLERANCE


def run(command, folder, environment=None):
    """Exit code and output (stderr merged) of a command run in folder."""
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except OSError as error:
        raise CheckError(f"cannot run {command[0]}: {error}") from None
    return done.returncode, done.stdout


def number(figures, name, where):
    if name not in figures:
        raise CheckError(f"{where} has no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise CheckError(f"{where} gives {name} as {figures[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where} gives {name} as {figures[name]!r}, not a number")
    return value


# SIGNOFF FIGURE
def bench_figures(text, corner, vddl):
    """Figures of the one line that signoff sim prints for the point at its own temperature."""
    lines = []
    for line in text.splitlines():
        match = re.match(rf"{BENCH} {re.escape(corner)} vddl=(\S+?): (.*)$", line)
        if match and float(match[1]) == float(vddl):
            lines.append(match[2])
    if len(lines) != 1:
        raise CheckError(f"signoff printed {len(lines)} lines for {BENCH} {corner} vddl={vddl}, not one")
    if lines[0].startswith("ngspice:"):
        raise CheckError(f"signoff run failed: {lines[0]}")
    figures = {}
    for item in lines[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise CheckError(f"unparsed figure {item!r} in the signoff line")
        figures[name] = value
    return figures


def bench_energy(text, corner, vddl):
    return number(bench_figures(text, corner, vddl), "energy_pj", "the signoff line")


# METER DECK
def metered(deck):
    """The deck with the charge meters before .control and their measures before .endc."""
    if deck.count("\n.control\n") != 1 or deck.count("\n.endc\n") != 1:
        raise CheckError("the run deck has no single .control block to extend")
    deck = deck.replace("\n.control\n", "\n" + METER + ".control\n")
    return deck.replace("\n.endc\n", "\n" + MEASURES + ".endc\n")


def meter_values(log):
    """The meter's measures from an ngspice log. A failed or doubled measure fails."""
    if errors := [line.strip() for line in log.splitlines() if LOG_ERROR.search(line)]:
        raise CheckError(f"ngspice reported: {errors[0]}")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        if name.lower() in MEASURE_NAMES:
            found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in MEASURE_NAMES:
        if len(found.get(name, [])) > 1:
            raise CheckError(f"the meter log gives {name} {len(found[name])} times")
        values[name] = number({name: found[name][0]} if name in found else {}, name, "the meter log")
    return values


def edges(values, vdd, vddl):
    """Rising and falling edge from the meter's measures, each less its rest power over the half period."""
    for supply, nominal in (("vdd", vdd), ("vddl", vddl)):
        if abs(values[f"level_{supply}"] - nominal) > LEVEL_TOLERANCE * nominal:
            raise CheckError(f"{supply.upper()} is {values[f'level_{supply}']} V in the meter run, not {nominal} V")

    def edge(begin, finish):
        charge_vdd = values[f"charge_vdd_{finish}"] - values[f"charge_vdd_{begin}"]
        charge_vddl = values[f"charge_vddl_{finish}"] - values[f"charge_vddl_{begin}"]
        rest_power = -(vdd * values[f"current_vdd_{finish}"] + vddl * values[f"current_vddl_{finish}"])
        energy = vdd * charge_vdd + vddl * charge_vddl - rest_power * HALF_PERIOD
        return Edge(charge_vdd, charge_vddl, rest_power, energy)

    return edge("start", "middle"), edge("middle", "end")


# ONE POINT
def check_point(corner, vddl, scratch=SCRATCH, runner=run, commands=None):
    commands = [] if commands is None else commands
    result = Result(corner, vddl)
    try:
        measure_point(result, scratch, runner, commands)
    except CheckError as error:
        result.error = str(error)
    return result


def measure_point(result, scratch, runner, commands):
    corner, vddl = result.corner, result.vddl
    out = scratch / f"{corner}_{vddl}"
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--samples", "0", "--corner", corner,
               "--at", f"vddl={vddl}", "-j", "4", "--out", shown(out)]
    commands.append(shlex.join(command))
    # signoff sim also exits 1 when a row of the specification misses, so the printed line of the point decides.
    code, text = runner(command, ROOT)
    if code not in (0, 1):
        raise CheckError(f"signoff sim exited with {code}: {last_lines(text)}")
    result.energy_pj = bench_energy(text, corner, vddl)
    if result.energy_pj <= 0:
        raise CheckError(f"energy_pj is {result.energy_pj}, nothing to compare with")

    # Copy of the signoff run
    source = out / "spec" / BENCH / f"{corner}_vddl_{vddl}"
    init = out / "spice"
    for needed in (source / "run.sp", source / "cells.spice", init / ".spiceinit"):
        if not needed.is_file():
            raise CheckError(f"signoff left no {shown(needed)}")
    folder = scratch / f"{corner}_{vddl}_meter"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    (folder / "run.sp").write_text(metered((source / "run.sp").read_text()))

    # Meter run
    # ngspice reads the kit's OSDI models from the .spiceinit that signoff wrote, found as signoff finds it.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
    commands.append(f"cd {shown(folder)} && SPICE_USERINIT_DIR=../{out.name}/spice PDK=ihp-sg13g2 {shlex.join(command)}")
    code, log = runner(command, folder, environment)
    (folder / "run.log").write_text(log)
    if code != 0:
        raise CheckError(f"ngspice exited with {code}: {last_lines(log)}")
    result.rise, result.fall = edges(meter_values(log), SUPPLY[corner], float(vddl))


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def last_lines(text, count=3):
    return " / ".join(text.strip().splitlines()[-count:]) or "no output"


# REPORT
def hand_estimate(vdd):
    return sum(value for _, value in CAPACITANCES) * vdd**2 / 2


def report(results, commands):
    lines = [
        "Generated by benches/lsca_energy_check.py. Rerun it rather than edit.",
        "",
        "## Energy per transition",
        "",
        f"energy_pj is the figure printed by signoff sim. Rise and fall come from the charge meters, each less its "
        f"rest power over {HALF_PERIOD * 1e6:g} us, and their mean is held to energy_pj within {TOLERANCE:.0%}.",
        "",
        "| corner | VDDL (V) | energy_pj (pJ) | rise (pJ) | fall (pJ) | mean (pJ) | difference | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if result.error:
            energy = f"{result.energy_pj:.5g}" if math.isfinite(result.energy_pj) else "-"
            reason = result.error.replace("|", "/")
            lines.append(f"| {result.corner} | {result.vddl} | {energy} | - | - | - | - | FAIL: {reason} |")
            continue
        lines.append(f"| {result.corner} | {result.vddl} | {result.energy_pj:.5g} | {result.rise.energy * 1e12:.4f} | "
                     f"{result.fall.energy * 1e12:.4f} | {result.mean_pj:.4f} | {result.difference:+.2%} | "
                     f"{'pass' if result.passed else 'FAIL'} |")
    lines += [
        "",
        "## Charge per edge",
        "",
        "| corner | VDDL (V) | edge | VDD charge (fC) | VDDL charge (fC) | rest power (nW) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        for name, edge in (("rise", result.rise), ("fall", result.fall)):
            if edge:
                lines.append(f"| {result.corner} | {result.vddl} | {name} | {edge.charge_vdd * 1e15:.3f} | "
                             f"{edge.charge_vddl * 1e15:.4f} | {edge.rest_power * 1e9:.4g} |")
    corner, vddl = ESTIMATE_POINT
    vdd = SUPPLY[corner]
    total = sum(value for _, value in CAPACITANCES)
    simulated = [result for result in results if (result.corner, result.vddl) == ESTIMATE_POINT and not result.error]
    lines += [
        "",
        "## Hand estimate",
        "",
        f"The switched capacitance at X, charged to VDD once per cycle, gives a lower bound of C VDD^2/2 per "
        f"transition at {corner} with VDDL {vddl} V.",
        "",
        "| capacitance | fF |",
        "|---|---|",
        *(f"| {name} | {value * 1e15:.2f} |" for name, value in CAPACITANCES),
        f"| total | {total * 1e15:.2f} |",
        "",
        f"Estimate {hand_estimate(vdd) * 1e12:.4f} pJ at VDD {vdd} V, against energy_pj "
        + (f"{simulated[0].energy_pj:.5g} pJ." if simulated else "not available."),
        "",
        "## Commands",
        "",
        "Run from the repository root.",
        "",
        "```",
        *commands,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None, scratch=SCRATCH, runner=run):
    parser = argparse.ArgumentParser(description="Compare energy_pj of lsca_convert with charge meters.")
    parser.add_argument("--report", type=Path, help="write the report here as well")
    args = parser.parse_args(argv)
    commands = []
    results = [check_point(corner, vddl, scratch, runner, commands) for corner, vddl in POINTS]
    text = report(results, commands)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
