import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

# Antenna and density decks are not run: both need a full chip and are out of scope for cell trials.
DECKS = {
    "main": ("ihp-sg13g2.drc", "main", r"KLayout DRC run for tables 'main' completed in [0-9.]+ seconds"),
    "maximal": ("rule_decks/sg13g2_maximal.drc", "sg13g2_maximal",
                r"KLayout DRC run for maximum ruleSet completed in [0-9.]+ seconds"),
}


class DrcError(RuntimeError):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    if not folder.is_dir():
        raise DrcError(f"no KLayout DRC folder at {folder}")
    return folder


def switches(folder, gds, top, report, log, table):
    """The -rd switches that the kit's run_drc.py passes by default, at one thread and without density."""
    tech = (folder / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json").resolve()
    default = (folder / "rule_decks/sg13g2_tech_default.json").resolve()
    return {
        "threads": 1,
        "drc_json_default": default,
        "drc_json": tech if tech.is_file() else default,
        "run_mode": "deep",
        "precheck_drc": "false",
        "disable_extra_rules": "false",
        "no_feol": "false",
        "no_beol": "false",
        "no_offgrid": "false",
        "no_angle": "false",
        "density_sanity": "false",
        "density": "false",
        "no_forbidden": "false",
        "no_pin": "false",
        "no_recommended": "false",
        "topcell": top,
        "input": Path(gds).resolve(),
        "report": report,
        "log": log,
        "tables": table,
    }


# REPORT AND LOG
def unquote(name):
    name = (name or "").strip()
    return name[1:-1] if len(name) > 1 and name[0] == name[-1] == "'" else name


def parse(report):
    report = Path(report)
    if not report.is_file():
        raise DrcError(f"no report at {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise DrcError(f"cannot parse {report}: {error}") from error
    categories, cells, items = root.find("categories"), root.find("cells"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DrcError(f"{report} is not a KLayout report database")
    return categories, cells if cells is not None else ET.Element("cells"), items


def read_report(report):
    """{rule: markers} for every rule in the report, so a rule that ran clean is 0 and one that never ran is absent."""
    categories, _, _ = parse(report)
    counts = {}
    for category in categories.findall("category"):
        name = unquote(category.findtext("name"))
        if not name or name in counts:
            raise DrcError(f"{report}: empty or repeated rule name {name!r}")
        counts[name] = 0
    for rule, *_ in markers(report):
        counts[rule] += 1
    return counts


def placements(cells):
    """{cell: [transformation into the top cell]} from the cell table of a report."""
    parents = {}
    for cell in cells.findall("cell"):
        name, variant = (cell.findtext("name") or "").strip(), (cell.findtext("variant") or "").strip()
        key = f"{name}:{variant}" if variant else name
        parents[key] = [((ref.findtext("parent") or "").strip(), db.DCplxTrans.from_s(ref.findtext("trans") or ""))
                        for ref in cell.iter("ref")]

    def resolve(key, depth=0):
        if depth > 50 or key not in parents:
            return []
        if not parents[key]:
            return [db.DCplxTrans()]
        return [trans * inner for parent, inner in parents[key] for trans in resolve(parent, depth + 1)]

    return {key: resolve(key) for key in parents}


def markers(report):
    """(rule, cell, shape, places) of every marker. The shape is in the coordinates of its cell, and places holds
    the bounding box of the shape in the top cell for every placement of that cell."""
    categories, cells, items = parse(report)
    known = {unquote(category.findtext("name")) for category in categories.findall("category")}
    cells = placements(cells)
    found = []
    for item in items.findall("item"):
        rule = unquote(item.findtext("category"))
        if rule not in known:
            raise DrcError(f"{report}: marker of unknown rule {rule!r}")
        shape = "; ".join(value.text or "" for value in item.iter("value"))
        points = [db.DPoint(float(x), float(y)) for x, y in re.findall(r"(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)", shape)]
        box = db.DBox()
        for point in points:
            box += point
        cell = (item.findtext("cell") or "").strip()
        places = [trans * box for trans in cells.get(cell, [])] if points else []
        found.append((rule, cell, shape, places))
    return found


def check_log(log, end):
    log = Path(log)
    if not log.is_file():
        raise DrcError(f"no log at {log}")
    if not re.search(end, log.read_text(errors="replace")):
        raise DrcError(f"{log}: the deck did not finish (no line matching {end!r})")


def merge(total, counts):
    for rule, count in counts.items():
        total[rule] = total.get(rule, 0) + count
    return total


# RUN
def run_deck(deck, gds, top, run_dir):
    """One deck in a fresh run folder. Returns {rule: markers} and the report path."""
    path, table, end = DECKS[deck]
    folder = deck_folder()
    klayout = shutil.which("klayout")
    if not klayout:
        raise DrcError("klayout is not on PATH")
    run_dir = Path(run_dir).resolve()
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    report, log = run_dir / f"{top}.lyrdb", run_dir / f"{top}.log"
    command = [klayout, "-b", "-r", str(folder / path)]
    for key, value in switches(folder, gds, top, report, log, table).items():
        command += ["-rd", f"{key}={value}"]
    (run_dir / "command").write_text(" ".join(command) + "\n")
    with open(run_dir / "klayout.out", "w") as out:
        status = subprocess.run(command, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (run_dir / "klayout.out").read_text(errors="replace").splitlines()[-15:]
        raise DrcError(f"{deck} deck: klayout exited with {status}\n" + "\n".join(tail))
    check_log(log, end)
    counts = read_report(report)
    if not counts:
        raise DrcError(f"{report}: the {deck} deck reported no rule at all")
    return counts, report


def run(gds, top, folder="build/trials", decks=tuple(DECKS)):
    """Every rule of the given decks on top in gds, as {rule: markers}, each deck run in folder/DECK."""
    total = {}
    for deck in decks:
        counts, _ = run_deck(deck, gds, top, Path(folder) / deck)
        merge(total, counts)
    return total


def violations(counts):
    return {rule: count for rule, count in counts.items() if count}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.kitdrc")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--folder", default="build/trials")
    parser.add_argument("--deck", action="append", choices=list(DECKS))
    args = parser.parse_args(argv)
    decks = args.deck or list(DECKS)
    counts = run(args.gds, args.top, args.folder, decks)
    for deck in decks:
        for rule, cell, shape, places in markers(Path(args.folder) / deck / f"{args.top}.lyrdb"):
            print(f"{rule}  {cell}  {shape}  at {' '.join(str(place) for place in places)}")
    found = violations(counts)
    print(f"{len(counts)} rules run, {sum(found.values())} markers in {len(found)} rules")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
