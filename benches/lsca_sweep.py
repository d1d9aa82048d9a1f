#!/usr/bin/env python3
import argparse
import csv
import math
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/lsca_schematic.toml"
LIMITS = "signoff/relevo.limits.toml"
SCHEMATIC = "cells/LSCA_X1.spice"
OUT = Path("build/lsca_sweep")
BENCHES = ("lsca_convert", "lsca_startup", "lsca_idle", "lsca_vddl_off")
REQUIRED = {
    "lsca_convert": ("ok", "end_na", "energy_pj"),
    "lsca_startup": ("settled",),
    "lsca_idle": ("vdd_na",),
    "lsca_vddl_off": ("held", "vdd_na"),
}
FLAGS = (("lsca_convert", "ok"), ("lsca_startup", "settled"), ("lsca_vddl_off", "held"))
REST_ROWS = ("lsca_rest_current", "lsca_rest_current_hot")
CONDITIONS = (  # corner, and a temperature other than the corner's own
    ("typ_1p20V_3p30V_25C", None),
    ("slow_1p08V_3p00V_125C", None),
    ("slow_1p08V_3p00V_125C", -40.0),
)
STEP = 0.02
FLOOR = 0.20
LOW = 0.45  # VDDL of the specification's low-voltage rows
TOLERANCE = 1e-9


class SweepError(RuntimeError):
    pass


# LIMITS
def load_limits(path=LIMITS):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None


def rest_bound(limits, corner):
    """Tightest max of the rest-current rows that hold at the corner, in nA."""
    bounds = []
    for row in limits.get("spec", []):
        if row.get("name") in REST_ROWS and corner in row.get("corners", [corner]):
            if not isinstance(row.get("max"), (int, float)):
                raise SweepError(f"row {row['name']} has no max")
            bounds.append(float(row["max"]))
    if not bounds:
        raise SweepError(f"no row among {', '.join(REST_ROWS)} holds at {corner}")
    return min(bounds)


@dataclass
class Condition:
    corner: str
    temp: float
    vddl: float
    bound: float
    cold: bool

    @property
    def name(self):
        return f"{self.corner} temp={self.temp:g}" if self.cold else self.corner

    @property
    def folder(self):
        return f"{self.corner}_temp_{self.temp:g}" if self.cold else self.corner


def conditions(limits):
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    found = []
    for name, temp in CONDITIONS:
        corner = corners.get(name)
        try:
            vddl, own_temp = float(corner["params"]["vddl"]), float(corner["temp"])
        except (TypeError, KeyError, ValueError):
            raise SweepError(f"the limits give no corner {name} with a temp and a vddl parameter") from None
        found.append(Condition(name, own_temp if temp is None else temp, vddl, rest_bound(limits, name),
                               temp is not None))
    return found


# GRID
def grid(start):
    points, step = [], 0
    while round(start - step * STEP, 3) >= FLOOR - TOLERANCE:
        points.append(round(start - step * STEP, 3))
        step += 1
    return points


def points(start):
    """The grid from the corner's VDDL, with the low point of the specification added where the grid misses it."""
    vddls = grid(start)
    if not vddls:
        raise SweepError(f"VDDL {start:g} V lies below the floor of {FLOOR:g} V, so nothing can run")
    if FLOOR <= LOW <= start and not any(math.isclose(vddl, LOW, abs_tol=TOLERANCE) for vddl in vddls):
        vddls = sorted(vddls + [LOW], reverse=True)
    return vddls


# SIGNOFF OUTPUT
def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def matched(words, condition, vddls):
    """VDDL of the expected run named by the words after the bench, or None."""
    if len(words) != 3 or words[0] != condition.corner:
        return None
    named = dict(word.partition("=")[::2] for word in words[1:])
    if sorted(named) != ["temp", "vddl"]:
        return None
    temp, vddl = number(named["temp"]), number(named["vddl"])
    if temp is None or vddl is None or not math.isclose(temp, condition.temp, abs_tol=TOLERANCE):
        return None
    return next((point for point in vddls if math.isclose(point, vddl, abs_tol=TOLERANCE)), None)


def figures(body):
    """Named numbers of a figure line, and the items that are no finite number."""
    found, garbled = {}, []
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if equals and name.isidentifier() and name not in found and number(value) is not None:
            found[name] = number(value)
        else:
            garbled.append(item)
    return found, garbled


def parse(stdout, condition, vddls):
    """Figures of each (bench, VDDL) run that printed them, and every fault in the output."""
    runs, seen, errors = {}, set(), []
    for line in stdout.splitlines():
        text, colon, body = line.partition(": ")
        words = text.split()
        if not words or words[0] not in BENCHES:
            continue
        vddl = matched(words[1:], condition, vddls) if colon else None
        if vddl is None:
            errors.append(f"line of no expected run: {line}")
            continue
        key = (words[0], vddl)
        if key in seen:
            errors.append(f"second line for {words[0]} at VDDL {vddl:.2f} V: {line}")
            continue
        seen.add(key)
        if body.startswith("ngspice:"):
            errors.append(f"{words[0]} at VDDL {vddl:.2f} V failed: {body}")
            continue
        found, garbled = figures(body)
        if garbled:
            errors.append(f"{words[0]} at VDDL {vddl:.2f} V printed garbled figures: {', '.join(garbled)}")
            continue
        runs[key] = found

    for bench in BENCHES:
        if missing := [vddl for vddl in vddls if (bench, vddl) not in seen]:
            errors.append(f"no line for {bench} at VDDL " + ", ".join(f"{vddl:.2f}" for vddl in missing))
    return runs, errors


def command(condition, vddls, schematic, cores, out):
    return ["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--samples", "0", "--corner", condition.corner,
            "--at", "vddl=" + ",".join(f"{vddl:g}" for vddl in vddls), "--at", f"temp={condition.temp:g}",
            "-j", str(cores), "-D", f"lsca_schematic={schematic}", "--out", str(out)]


def simulate(condition, vddls, schematic, cores, out):
    """Figures of every run at one condition, and the faults found."""
    # The temperature is given even where it is the corner's own. Without it signoff adds the -40 C runs of the
    # cold rows to every corner, which doubles the conversion and startup runs and prints lines of no grid point.
    words = command(condition, vddls, schematic, cores, out)
    try:
        done = subprocess.run(words, capture_output=True, text=True)
    except OSError as error:
        raise SweepError(f"cannot run {words[0]}: {error}") from None

    # signoff exits 1 whenever a row misses, so the figures decide and the exit code only adds faults.
    runs, errors = parse(done.stdout, condition, vddls)
    output = (done.stdout + done.stderr).strip()[-2000:]
    printed = any(word in BENCHES for line in done.stdout.splitlines() for word in line.split()[:1])
    if done.returncode != 0 and not printed:
        return {}, [f"{shlex.join(words)} exited {done.returncode} and printed no figures:\n{output}"]
    if done.returncode not in (0, 1):
        errors.append(f"{shlex.join(words)} exited {done.returncode}:\n{output}")
    return runs, errors


# JUDGEMENT
@dataclass
class Point:
    vddl: float
    bound: float
    ok: int
    end_na: float
    rise_ns: float | None
    fall_ns: float | None
    energy_pj: float
    settled: int
    idle_na: float
    held: int
    off_na: float

    @property
    def converts(self):
        return self.ok == 1 and self.end_na <= self.bound

    @property
    def hung(self):
        return self.end_na > self.bound

    @property
    def flags(self):
        return ("c" if self.converts else "-") + ("s" if self.settled else "-") + ("h" if self.held else "-") + (
            "!" if self.hung else "")


def judge(condition, vddls, runs):
    """Points whose four runs printed their figures, and the faults of the others."""
    judged, errors = [], []
    for vddl in vddls:
        found = {bench: runs.get((bench, vddl)) for bench in BENCHES}
        if None in found.values():
            continue
        convert = found["lsca_convert"]
        missing = [f"{bench}.{name}" for bench, names in REQUIRED.items() for name in names
                   if name not in found[bench]]
        if convert.get("ok") == 1:
            missing += [f"lsca_convert.{name}" for name in ("rise_ns", "fall_ns") if name not in convert]
        if missing:
            errors.append(f"VDDL {vddl:.2f} V printed no {' '.join(missing)}")
            continue
        if wrong := [f"{bench}.{name}={found[bench][name]:g}" for bench, name in FLAGS
                     if found[bench][name] not in (0, 1)]:
            errors.append(f"VDDL {vddl:.2f} V printed {' '.join(wrong)}, neither 0 nor 1")
            continue
        judged.append(Point(
            vddl=vddl, bound=condition.bound, ok=int(convert["ok"]), end_na=convert["end_na"],
            rise_ns=convert.get("rise_ns"), fall_ns=convert.get("fall_ns"), energy_pj=convert["energy_pj"],
            settled=int(found["lsca_startup"]["settled"]), idle_na=found["lsca_idle"]["vdd_na"],
            held=int(found["lsca_vddl_off"]["held"]), off_na=found["lsca_vddl_off"]["vdd_na"]))
    return judged, errors


def lowest(judged):
    """Lowest VDDL down to which every point from the corner's VDDL converts, or None."""
    found = None
    for point in judged:
        if not point.converts:
            break
        found = point.vddl
    return found


def below_failure(judged):
    failed = next((index for index, point in enumerate(judged) if not point.converts), len(judged))
    return [point for point in judged[failed:] if point.converts]


def at(judged, vddl):
    return next((point for point in judged if math.isclose(point.vddl, vddl, abs_tol=TOLERANCE)), None)


# REPORT
COLUMNS = (("condition", 30), ("vddl_v", 6), ("lowest_v", 8),
           ("rise_ns", 10), ("fall_ns", 10), ("energy_pj", 9), ("idle_na", 10),
           ("rise_ns", 10), ("fall_ns", 10), ("energy_pj", 9), ("idle_na", 10),
           ("idle_na", 10), ("off_na", 10), ("started", 7), ("held", 5))
GROUPS = (  # title, and the number of columns under it
    ("", 3), ("at the corner's VDDL", 4), (f"at {LOW:.2f} V", 4), ("greatest over the sweep", 2))


def shown(value, form=".3f"):
    return "-" if value is None else format(value, form)


def figures_at(point):
    if point is None:
        return ["-"] * 4
    return [shown(point.rise_ns), shown(point.fall_ns), shown(point.energy_pj), shown(point.idle_na)]


def row(cells):
    return " ".join(cell.ljust(width) if index == 0 else cell.rjust(width)
                    for index, (cell, (_, width)) in enumerate(zip(cells, COLUMNS))).rstrip()


def text(results):
    """Run lines and the table, for (condition, points) pairs."""
    lines = ["flags: c converts, s starts right, h holds without VDDL, - does not, ! hangs (VDD current at the end "
             "of a half period above the rest bound)"]
    for condition, judged in results:
        lines.append(f"{condition.name}: " + " ".join(f"{point.vddl:.2f}:{point.flags}" for point in judged))
        if below := below_failure(judged):
            lines.append(f"{condition.name}: converts below a failure at "
                         + ", ".join(f"{point.vddl:.2f}" for point in below))
        if hung := [point for point in judged if point.hung]:
            lines.append(f"{condition.name}: hangs above {condition.bound:g} nA at "
                         + ", ".join(f"{point.vddl:.2f} ({point.end_na:.4g} nA)" for point in hung))

    # TABLE
    spans, first = [], 0
    for group, count in GROUPS:
        spans.append(group.ljust(sum(width + 1 for _, width in COLUMNS[first:first + count])))
        first += count
    lines += ["", "".join(spans).rstrip(), row([name for name, _ in COLUMNS])]
    for condition, judged in results:
        lines.append(row([condition.name, f"{condition.vddl:.2f}", shown(lowest(judged), ".2f"),
                          *figures_at(at(judged, condition.vddl)), *figures_at(at(judged, LOW)),
                          shown(max(point.idle_na for point in judged)),
                          shown(max(point.off_na for point in judged)),
                          "yes" if all(point.settled for point in judged) else "no",
                          "yes" if all(point.held for point in judged) else "no"]))
    return "\n".join(lines) + "\n"


def write_points(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["condition", "corner", "temp_c", "vddl_v", "converts", "hung", "ok", "end_na", "bound_na",
                         "rise_ns", "fall_ns", "energy_pj", "settled", "idle_vdd_na", "held", "off_vdd_na"])
        for condition, judged in results:
            for point in judged:
                writer.writerow([condition.name, condition.corner, f"{condition.temp:g}", f"{point.vddl:g}",
                                 int(point.converts), int(point.hung), point.ok, point.end_na, point.bound,
                                 shown(point.rise_ns, "g"), shown(point.fall_ns, "g"), point.energy_pj,
                                 point.settled, point.idle_na, point.held, point.off_na])


# MAIN
def inputs(schematic):
    """Contents of the files that the runs read, to catch one edited while the sweep runs."""
    paths = [schematic, "cells/HVINV_X1.spice", CONFIG, LIMITS, *(f"benches/{bench}.sp" for bench in BENCHES)]
    return {path: Path(path).read_bytes() if Path(path).is_file() else None for path in paths}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/lsca_sweep.py",
                                     description="VDDL sweep of LSCA_X1, run from the project's root")
    parser.add_argument("--schematic", default=SCHEMATIC, help="subcircuit LSCA_X1 to sweep")
    parser.add_argument("--label", help="name of the output folder under build/lsca_sweep")
    parser.add_argument("-j", dest="cores", type=int, default=4, help="cores for signoff sim")
    parser.add_argument("--report", type=Path, help="also write the table to this file")
    options = parser.parse_args(argv)
    options.label = options.label or Path(options.schematic).stem
    if options.cores < 1 or not options.label.replace("-", "_").replace(".", "_").isidentifier():
        parser.error("-j takes a positive count and --label a plain name")
    return options


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    folder = OUT / options.label
    (folder / "points.csv").unlink(missing_ok=True)
    try:
        if not Path(options.schematic).is_file():
            raise SweepError(f"no schematic {options.schematic}")
        found = conditions(load_limits())
    except SweepError as error:
        print(f"lsca_sweep: {error}", file=sys.stderr)
        return 1

    results, errors, before = [], [], inputs(options.schematic)
    for condition in found:
        print(f"lsca_sweep: {condition.name}", file=sys.stderr)
        try:
            vddls = points(condition.vddl)
            runs, faults = simulate(condition, vddls, options.schematic, options.cores,
                                    folder / condition.folder)
        except SweepError as error:
            errors.append(f"{condition.name}: {error}")
            continue
        judged, wrong = judge(condition, vddls, runs)
        errors += [f"{condition.name}: {fault}" for fault in faults + wrong]
        results.append((condition, judged))

    # Each signoff call reads the files afresh, so an edit in between would mix two circuits in one table.
    if changed := [path for path, content in inputs(options.schematic).items() if content != before[path]]:
        errors.append(f"{', '.join(changed)} changed while the sweep ran, so it must run again")
    if errors:
        print("\n".join(f"lsca_sweep: {error}" for error in errors), file=sys.stderr)
        return 1

    report = text(results)
    print(report, end="")
    write_points(folder / "points.csv", results)
    if options.report:
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(f"Generated by benches/lsca_sweep.py for {options.schematic}: "
                                  f"{shlex.join(['benches/lsca_sweep.py', *argv])}\n\n" + report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
