#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/relevo.toml"
LIMITS = "signoff/relevo.limits.toml"
BENCH = "lsxc_convert"
STEP = 0.02
FLOOR = 0.20
FIGURES = ("rise_ns", "fall_ns", "energy_pj")


class SweepError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as file:
        return [(corner["name"], float(corner["params"]["vddl"])) for corner in tomllib.load(file)["corner"]]


def grid(start):
    points, step = [], 0
    while round(start - step * STEP, 3) >= FLOOR - 1e-9:
        points.append(round(start - step * STEP, 3))
        step += 1
    return points


class Figures(dict):
    """Figures of one run, and the names whose printed values were no finite number."""

    def __init__(self):
        super().__init__()
        self.garbled = []


def simulate(corner, vddl):
    """Figures that signoff prints for one corner at one VDDL."""
    folder = Path("build/lsxc_sweep") / f"{corner}_{vddl:.3f}"
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner, "--at", f"vddl={vddl:g}",
               "-j", "1", "--out", str(folder)]
    # signoff exits 1 whenever the row misses, so the printed ok decides and not the exit code.
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SweepError(f"cannot run {command[0]}: {error}") from None

    # The line starts with the bench, the corner and the VDDL run, each matched whole.
    line = ""
    for candidate in done.stdout.splitlines():
        head, colon, _ = candidate.partition(": ")
        words = head.split()
        if colon and words[:2] == [BENCH, corner] and at_vddl(words[2:], vddl):
            line = candidate
            break
    figures = Figures()
    for name, value in re.findall(r"(\w+)=([^,\s]*)", line.partition(": ")[2]):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isfinite(number):
            figures[name] = number
        else:
            figures.garbled.append(f"{name}={value}")
    if "ok" not in figures:
        raise SweepError(f"{' '.join(command)} printed no ok figure:\n{done.stdout}{done.stderr}")
    return figures


def at_vddl(words, vddl):
    if len(words) != 1 or not words[0].startswith("vddl="):
        return False
    try:
        return math.isclose(float(words[0][5:]), vddl, abs_tol=1e-9)
    except ValueError:
        return False


def sweep(corner, start):
    """Lowest converting VDDL, the figures at the corner's VDDL and the VDDL values run."""
    points = grid(start)
    if not points:
        raise SweepError(f"{corner}: VDDL {start:g} V lies below the floor of {FLOOR:g} V, so nothing can run")
    lowest, own, run = None, {}, []
    for vddl in points:
        figures = simulate(corner, vddl)
        if garbled := getattr(figures, "garbled", []):
            raise SweepError(f"{corner} at VDDL {vddl:g} V printed garbled figures: {' '.join(garbled)}")
        if figures["ok"] not in (0, 1):
            raise SweepError(f"{corner} at VDDL {vddl:g} V printed ok={figures['ok']:g}, neither 0 nor 1")
        run.append((vddl, int(figures["ok"])))
        if vddl == start:
            own = figures
        if figures["ok"] != 1:
            break
        lowest = vddl
    return lowest, own, run


def shown(value, form):
    return "-" if value is None else format(value, form)


def main():
    found = corners()
    with ThreadPoolExecutor(max_workers=len(found)) as pool:
        jobs = {name: pool.submit(sweep, name, start) for name, start in found}
        try:
            results = {name: job.result() for name, job in jobs.items()}
        except SweepError as error:
            print(f"lsxc_sweep: {error}", file=sys.stderr)
            return 1

    # A converting corner must print every figure, so none goes into the table as a blank.
    for name, (_, own, _) in results.items():
        if own.get("ok") == 1 and (missing := [figure for figure in FIGURES if figure not in own]):
            print(f"lsxc_sweep: {name} converts but printed no {' '.join(missing)}", file=sys.stderr)
            return 1

    # RUNS
    for name, start in found:
        print(f"{name}: " + " ".join(f"{vddl:.2f}:{ok}" for vddl, ok in results[name][2]))

    # TABLE
    print()
    print(f"{'corner':<24} {'vddl_v':>7} {'lowest_vddl_v':>14} {'rise_ns':>8} {'fall_ns':>8} {'energy_pj':>10}")
    for name, start in found:
        lowest, own, _ = results[name]
        print(f"{name:<24} {start:>7.2f} {shown(lowest, '.2f'):>14} " + " ".join(
            f"{shown(own.get(figure), '.3f'):>{width}}" for figure, width in zip(FIGURES, (8, 8, 10))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
