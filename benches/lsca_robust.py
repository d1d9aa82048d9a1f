#!/usr/bin/env python3
import argparse
import itertools
import shlex
import subprocess
import sys

from lsca_sweep import figures, number

CONFIG = "signoff/lsca_schematic.toml"
OUT = "build/lsca_robust"
TYPICAL, SLOW = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"
CORNERS = (TYPICAL, SLOW)
# Power-up runs at the corner's VDDL, at the cold rows' 0.6 V and -40 C, and at the lowest VDDL at which the
# extracted cell converts at each condition (doc/lsca.rst, section Extracted against schematic): the cell must
# start right wherever it converts. The upset runs start with both sides of the latch high.
CALLS = (  # output folder, bench, the values of each --at, and the corners
    ("slow_edge", "lsca_slow_edge", {"tr": ("1u", "10u")}, CORNERS),
    ("slow_edge_cold", "lsca_slow_edge", {"temp": ("-40",), "vddl": ("0.6",), "tr": ("1u", "10u")}, CORNERS),
    ("hold", "lsca_hold", {}, CORNERS),
    ("powerup", "lsca_powerup", {}, CORNERS),
    ("powerup_cold_row", "lsca_powerup", {"temp": ("-40",), "vddl": ("0.6",)}, CORNERS),
    ("powerup_typical", "lsca_powerup", {"vddl": ("0.32",)}, (TYPICAL,)),
    ("powerup_slow", "lsca_powerup", {"vddl": ("0.26",)}, (SLOW,)),
    ("powerup_cold", "lsca_powerup", {"temp": ("-40",), "vddl": ("0.50",)}, (SLOW,)),
    ("upset", "lsca_upset", {}, CORNERS),
    ("upset_low", "lsca_upset", {"vddl": ("0.45",)}, CORNERS),
    ("upset_cold", "lsca_upset", {"temp": ("-40",), "vddl": ("0.6",)}, CORNERS),
)
BENCHES = {bench for _, bench, _, _ in CALLS}
WANTED = {  # figures that a passing run prints
    "lsca_slow_edge": {"clean": 1, "crossings": 4},
    "lsca_hold": {"held_long": 1},
    "lsca_powerup": {"settled": 1},
    "lsca_upset": {"settled": 1},
}


# RUNS
def key(bench, corner, parameters):
    """Parameters compared by value where they are numbers, so that temp=-40.0 matches temp=-40."""
    values = [(name, text if number(text) is None else number(text)) for name, text in parameters]
    return bench, corner, tuple(sorted(values, key=lambda pair: pair[0]))


def heads(bench, ats, corners):
    """Head of each run that one call asks for, by its key."""
    found = {}
    for corner in corners:
        for values in itertools.product(*ats.values()):
            parameters = sorted(zip(ats, values))
            head = " ".join([bench, corner, *(f"{name}={value}" for name, value in parameters)])
            found[key(bench, corner, parameters)] = head
    return found


def command(folder, bench, ats, corners, cores):
    words = ["signoff", "sim", CONFIG, bench, "--samples", "0", "--corner", ",".join(corners)]
    for name, values in ats.items():
        words += ["--at", f"{name}={','.join(values)}"]
    return words + ["-j", str(cores), "--out", f"{OUT}/{folder}"]


# SIGNOFF OUTPUT
def judge(bench, body):
    """Faults of one run's figure line."""
    if body.startswith("ngspice:"):
        return [body]
    found, garbled = figures(body)
    if garbled:
        return [f"garbled figures {', '.join(garbled)}"]
    faults = []
    for name, wanted in WANTED[bench].items():
        if name not in found:
            faults.append(f"no {name}")
        elif found[name] != wanted:
            faults.append(f"{name}={found[name]:g}")
    return faults


def parse(stdout, expected):
    """Faults of each expected run, and those of lines that belong to no expected run."""
    faults, seen, stray = {head: [] for head in expected.values()}, set(), []
    for line in stdout.splitlines():
        text, colon, body = line.partition(": ")
        words = text.split()
        if not words or words[0] not in BENCHES:
            continue
        parameters = [word.partition("=")[::2] for word in words[2:]]
        found = key(words[0], words[1], parameters) if colon and len(words) > 1 else None
        if found not in expected:
            stray.append(f"line of no expected run: {line}")
            continue
        head = expected[found]
        if found in seen:
            faults[head].append("second line")
            continue
        seen.add(found)
        faults[head] += judge(words[0], body)
    for found, head in expected.items():
        if found not in seen:
            faults[head].append("no line")
    return faults, stray


def simulate(folder, bench, ats, corners, cores):
    """Faults of each run of one call. A fault of the whole call fails every run in it."""
    expected = heads(bench, ats, corners)
    words = command(folder, bench, ats, corners, cores)
    try:
        done = subprocess.run(words, capture_output=True, text=True)
    except OSError as error:
        return {head: [f"cannot run signoff: {error}"] for head in expected.values()}

    # signoff exits 1 whenever a row of the specification misses, so the figures decide.
    faults, stray = parse(done.stdout, expected)
    if done.returncode not in (0, 1):
        stray.append(f"signoff exited {done.returncode}")
    if stray:
        output = (done.stdout + done.stderr).strip()[-2000:]
        print(f"lsca_robust: {shlex.join(words)}\n{output}", file=sys.stderr)
        for head in faults:
            faults[head] += stray
    return faults


# MAIN
def arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/lsca_robust.py",
                                     description="slow edges, long hold, power-up and upset of LSCA_X1, run from the project's root")
    parser.add_argument("-j", dest="cores", type=int, default=4, help="cores for signoff sim")
    options = parser.parse_args(argv)
    if options.cores < 1:
        parser.error("-j takes a positive count")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    faults = {}
    for folder, bench, ats, corners in CALLS:
        faults |= simulate(folder, bench, ats, corners, options.cores)
    for head, reasons in faults.items():
        print(f"{head}: " + (f"fail, {'; '.join(reasons)}" if reasons else "pass"))
    passed = sum(not reasons for reasons in faults.values())
    print(f"lsca_robust: {passed} of {len(faults)} runs pass")
    return 0 if passed == len(faults) else 1


if __name__ == "__main__":
    sys.exit(main())
