import importlib.util
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = {
    "lsca_convert": "ok=1, end_na=0.02, rise_ns=0.5, fall_ns=1.8, energy_pj=0.73",
    "lsca_startup": "high_start=0, high_end=3.3, settled=1",
    "lsca_idle": "after_rise=-2.6e-11, after_fall=-2.6e-11, vdd_na=0.026",
    "lsca_vddl_off": "held=1, vdd_na=0.024",
}
VDDLS = [0.24, 0.22, 0.2]


def loaded():
    spec = importlib.util.spec_from_file_location("lsca_sweep", ROOT / "benches" / "lsca_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def sweep(monkeypatch):
    monkeypatch.chdir(ROOT)
    return loaded()


def typical(module, vddl=0.24):
    return module.Condition("typ_1p20V_3p30V_25C", 25.0, vddl, 1.0, False)


def printed(temp="25.0"):
    """signoff output with every bench at every VDDL of the small grid."""
    lines = [f"{bench} typ_1p20V_3p30V_25C temp={temp} vddl={vddl:g}: {body}"
             for bench, body in FIGURES.items() for vddl in VDDLS]
    return "\n".join(lines + ["row lsca_converts, met on the schematic: 1 (at least 1)", "Not a sign-off."]) + "\n"


def mocked(module, monkeypatch, stdout, returncode=1):
    """Commands given to a signoff that prints the given output."""
    commands = []

    def run(command, **options):
        commands.append(command)
        return types.SimpleNamespace(stdout=stdout, stderr="", returncode=returncode)

    monkeypatch.setattr(module, "subprocess", types.SimpleNamespace(run=run))
    return commands


def simulated(module, monkeypatch, stdout, returncode=1):
    """Points and faults that the sweep makes of the given output."""
    commands = mocked(module, monkeypatch, stdout, returncode)
    condition = typical(module)
    runs, faults = module.simulate(condition, VDDLS, "cells/LSCA_X1.spice", 4, Path("build/x"))
    judged, wrong = module.judge(condition, VDDLS, runs)
    return judged, faults + wrong, commands


def point(module, vddl, bound=1.0, **changed):
    fields = dict(vddl=vddl, bound=bound, ok=1, end_na=0.02, rise_ns=0.5, fall_ns=1.8, energy_pj=0.73, settled=1,
                  idle_na=0.026, held=1, off_na=0.024)
    return module.Point(**(fields | changed))


# GRID
@pytest.mark.parametrize("start, count", [(1.2, 51), (1.08, 45)])
def test_grid_from_corner(start, count):
    points = loaded().grid(start)
    assert (len(points), points[0], points[-1]) == (count, start, 0.2)
    assert all(round(high - low, 3) == 0.02 for high, low in zip(points, points[1:]))


def test_grid_off_step():
    points = loaded().grid(1.081)
    assert (len(points), points[0], points[-1]) == (45, 1.081, 0.201)


def test_grid_below_floor(sweep):
    assert sweep.grid(0.199) == [] and sweep.grid(0.2) == [0.2]
    with pytest.raises(sweep.SweepError, match="below the floor"):
        sweep.points(0.199)


@pytest.mark.parametrize("start, count", [(1.2, 52), (1.08, 46), (0.24, 3)])
def test_low_point_added(sweep, start, count):
    points = sweep.points(start)
    assert len(points) == count and points == sorted(points, reverse=True)
    assert (0.45 in points) == (start > 0.45)


def test_conditions_from_limits(sweep):
    found = [(item.name, item.temp, item.vddl, item.bound) for item in sweep.conditions(sweep.load_limits())]
    assert found == [("typ_1p20V_3p30V_25C", 25.0, 1.2, 1.0), ("slow_1p08V_3p00V_125C", 125.0, 1.08, 10.0),
                     ("slow_1p08V_3p00V_125C temp=-40", -40.0, 1.08, 10.0)]


# REST BOUND
def test_bound_without_row(sweep):
    limits = sweep.load_limits()
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "lsca_rest_current_hot"]
    assert sweep.rest_bound(limits, "typ_1p20V_3p30V_25C") == 1.0
    with pytest.raises(sweep.SweepError, match="holds at slow_1p08V_3p00V_125C"):
        sweep.rest_bound(limits, "slow_1p08V_3p00V_125C")


def test_limits_file_missing(sweep, tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.load_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_bound_tightest_of_two_rows(sweep, first, second):
    limits = {"spec": [{"name": "lsca_rest_current", "max": first},
                       {"name": "lsca_rest_current_hot", "max": second, "corners": ["typ"]}]}
    assert sweep.rest_bound(limits, "typ") == 2.0


# HEAD
@pytest.mark.parametrize("words, vddl", [
    ("typ_1p20V_3p30V_25C temp=25.0 vddl=0.22", 0.22),
    ("typ_1p20V_3p30V_25C vddl=0.22 temp=25", 0.22),
    ("typ_1p20V_3p30V_25C temp=25.0 vddl=0.2200000001", 0.22),
    ("typ_1p20V_3p30V_25C temp=25.0 vddl=0.220001", None),
    ("typ_1p20V_3p30V_25C vddl=0.22", None),
    ("typ_1p20V_3p30V_25C temp=-40.0 vddl=0.22", None),
    ("typ_1p20V_3p30V_25C temp=25.0 vddl=0.22 seed=1", None),
    ("typ_1p20V_3p30V_25C_hot temp=25.0 vddl=0.22", None),
])
def test_head(sweep, words, vddl):
    assert sweep.matched(words.split(), typical(sweep), VDDLS) == vddl


def test_cold_head(sweep):
    cold = sweep.Condition("slow_1p08V_3p00V_125C", -40.0, 1.08, 10.0, True)
    assert sweep.matched("slow_1p08V_3p00V_125C temp=-40.0 vddl=0.2".split(), cold, VDDLS) == 0.2
    assert sweep.matched("slow_1p08V_3p00V_125C temp=125 vddl=0.2".split(), cold, VDDLS) is None
    assert cold.folder == "slow_1p08V_3p00V_125C_temp_-40"


# SIGNOFF OUTPUT
def test_output_read(sweep, monkeypatch):
    judged, faults, (command,) = simulated(sweep, monkeypatch, printed())
    assert faults == [] and [item.vddl for item in judged] == VDDLS
    assert judged[0] == point(sweep, 0.24)
    assert command[:7] == ["signoff", "sim", "signoff/lsca_schematic.toml", "lsca_convert", "lsca_startup", "lsca_idle",
                           "lsca_vddl_off"]
    assert "vddl=0.24,0.22,0.2" in command and "temp=25" in command and "lsca_schematic=cells/LSCA_X1.spice" in command


@pytest.mark.parametrize("old, new, fault", [
    ("ok=1", "ok=2", "lsca_convert.ok=2, neither 0 nor 1"),
    ("held=1", "held=0.5", "lsca_vddl_off.held=0.5, neither 0 nor 1"),
    ("rise_ns=0.5", "rise_ns=0.5.1", "garbled figures: rise_ns=0.5.1"),
    ("vdd_na=0.026", "vdd_na=nan", "garbled figures: vdd_na=nan"),
    ("settled=1", "settled=", "garbled figures: settled="),
    ("end_na=0.02, ", "", "printed no lsca_convert.end_na"),
    ("rise_ns=0.5, ", "", "printed no lsca_convert.rise_ns"),
    ("lsca_idle typ_1p20V_3p30V_25C temp=25.0 vddl=0.2: after_rise=-2.6e-11, after_fall=-2.6e-11, vdd_na=0.026\n",
     "", "no line for lsca_idle at VDDL 0.20"),
    ("vddl=0.22: high_start=0, high_end=3.3, settled=1", "vddl=0.22: ngspice: Error: unknown subckt; see run.log",
     "lsca_startup at VDDL 0.22 V failed: ngspice: Error"),
])
def test_bad_output(sweep, monkeypatch, old, new, fault):
    stdout = printed()
    assert old in stdout
    _, faults, _ = simulated(sweep, monkeypatch, stdout.replace(old, new, 1))
    assert len(faults) == 1 and fault in faults[0]


@pytest.mark.parametrize("extra", [
    "lsca_idle typ_1p20V_3p30V_25C temp=25.0 vddl=0.18: vdd_na=0.026",
    "lsca_idle typ_1p20V_3p30V_25C temp=-40 vddl=0.2: vdd_na=0.026",
    "lsca_idle typ_1p20V_3p30V_25C vddl=0.2: vdd_na=0.026",
    "lsca_idle typ_1p20V_3p30V_25C temp=25.0 vddl=0.2 vdd_na=0.026",
])
def test_unexpected_line(sweep, monkeypatch, extra):
    _, faults, _ = simulated(sweep, monkeypatch, printed() + extra + "\n")
    assert faults == [f"line of no expected run: {extra}"]


def test_line_twice(sweep, monkeypatch):
    line = printed().splitlines()[0]
    _, faults, _ = simulated(sweep, monkeypatch, printed() + line + "\n")
    assert faults == [f"second line for lsca_convert at VDDL 0.24 V: {line}"]


def test_exit_without_figures(sweep, monkeypatch):
    judged, faults, _ = simulated(sweep, monkeypatch, "SIGNOFF ERROR: there is no corner nokit\n", returncode=2)
    assert judged == [] and len(faults) == 1 and "exited 2 and printed no figures" in faults[0]


def test_exit_one_with_figures(sweep, monkeypatch):
    _, faults, _ = simulated(sweep, monkeypatch, printed(), returncode=1)
    assert faults == []


def test_no_signoff(sweep, monkeypatch):
    def run(command, **options):
        raise FileNotFoundError(2, "No such file or directory", command[0])

    monkeypatch.setattr(sweep, "subprocess", types.SimpleNamespace(run=run))
    with pytest.raises(sweep.SweepError, match="cannot run signoff"):
        sweep.simulate(typical(sweep), VDDLS, "cells/LSCA_X1.spice", 4, Path("build/x"))


# JUDGEMENT
@pytest.mark.parametrize("bound", [1.0, 10.0])
@pytest.mark.parametrize("step, converts", [(-1e-6, True), (0.0, True), (1e-6, False)])
def test_end_current_at_bound(sweep, bound, step, converts):
    item = point(sweep, 0.5, bound=bound, end_na=bound + step)
    assert (item.converts, item.hung) == (converts, not converts)


def test_hung_without_ok(sweep):
    item = point(sweep, 0.5, ok=0, end_na=4477.2)
    assert (item.converts, item.hung, item.flags) == (False, True, "-sh!")


def test_lowest_with_gap(sweep):
    judged = [point(sweep, 0.3), point(sweep, 0.28), point(sweep, 0.26, ok=0), point(sweep, 0.24),
              point(sweep, 0.22, end_na=2.0)]
    assert sweep.lowest(judged) == 0.28
    assert [item.vddl for item in sweep.below_failure(judged)] == [0.24]


def test_lowest_when_first_fails(sweep):
    assert sweep.lowest([point(sweep, 0.3, ok=0), point(sweep, 0.28)]) is None


# TABLE
@pytest.mark.parametrize("field, values", [
    ("idle_na", (0.5, 7.5)), ("idle_na", (7.5, 0.5)), ("off_na", (0.5, 7.5)), ("off_na", (7.5, 0.5))])
def test_greatest_current(sweep, field, values):
    judged = [point(sweep, 1.2), *(point(sweep, 0.5 - index / 10, **{field: value})
                                   for index, value in enumerate(values))]
    row = sweep.text([(typical(sweep, 1.2), judged)]).splitlines()[-1].split()
    assert row[-4:-2] == (["7.500", "0.024"] if field == "idle_na" else ["0.026", "7.500"])


def test_table(sweep, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    monkeypatch.setattr(sweep, "conditions", lambda limits: [typical(sweep)])
    stdout = printed().replace("vddl=0.22: ok=1", "vddl=0.22: ok=0").replace("settled=1", "settled=0", 1)
    mocked(sweep, monkeypatch, stdout)
    assert sweep.main(["--label", "unit", "--report", str(tmp_path / "unit.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "typ_1p20V_3p30V_25C: 0.24:c-h 0.22:-sh 0.20:csh"
    assert lines[2] == "typ_1p20V_3p30V_25C: converts below a failure at 0.20"
    assert lines[-1].split() == ["typ_1p20V_3p30V_25C", "0.24", "0.24", "0.500", "1.800", "0.730", "0.026",
                                 "-", "-", "-", "-", "0.026", "0.024", "no", "yes"]
    report = (tmp_path / "unit.txt").read_text().splitlines()
    assert report[0].startswith("Generated by benches/lsca_sweep.py for cells/LSCA_X1.spice: benches/lsca_sweep.py")
    assert report[2:] == lines
    assert len((tmp_path / "unit" / "points.csv").read_text().splitlines()) == 4


def test_table_withheld_on_fault(sweep, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    monkeypatch.setattr(sweep, "conditions", lambda limits: [typical(sweep)])
    mocked(sweep, monkeypatch, printed().replace("ok=1", "ok=2", 1))
    assert sweep.main(["--label", "unit", "--report", str(tmp_path / "unit.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "neither 0 nor 1" in captured.err
    assert not (tmp_path / "unit.txt").exists() and not (tmp_path / "unit" / "points.csv").exists()


def test_schematic_edited_while_running(sweep, monkeypatch, tmp_path, capsys):
    schematic = tmp_path / "LSCA_X1.spice"
    schematic.write_text(".subckt LSCA_X1 A X VDD VDDL VSS\n.ends LSCA_X1\n")
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    monkeypatch.setattr(sweep, "conditions", lambda limits: [typical(sweep)])

    def run(command, **options):
        schematic.write_text(schematic.read_text() + "* edited\n")
        return types.SimpleNamespace(stdout=printed(), stderr="", returncode=0)

    monkeypatch.setattr(sweep, "subprocess", types.SimpleNamespace(run=run))
    assert sweep.main(["--schematic", str(schematic), "--label", "unit"]) == 1
    assert f"{schematic} changed while the sweep ran" in capsys.readouterr().err


def test_no_schematic(sweep, capsys):
    assert sweep.main(["--schematic", "cells/NONE.spice"]) == 1
    assert "no schematic cells/NONE.spice" in capsys.readouterr().err
