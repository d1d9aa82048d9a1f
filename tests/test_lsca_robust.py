import importlib.util
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EDGE = "first_high=3.3, first_low=5.3e-10, second_high=3.3, second_low=5.3e-10, crossings=4, clean=1"
HOLD = "high_low=3.3, low_high=5.4e-10, held_long=1"
# as signoff prints it for the extracted cell
POWERUP = "settled=1, vdd_na=0.016661"
TYPICAL, SLOW = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"


def loaded():
    # The script takes its line parser from lsca_sweep beside it, as it does when run from benches/.
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("lsca_robust", ROOT / "benches" / "lsca_robust.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def outputs():
    """Lines that signoff prints for each output folder when every run passes."""
    corners = (TYPICAL, SLOW)
    return {
        "slow_edge": [f"lsca_slow_edge {corner} tr={tr}: {EDGE}" for corner in corners for tr in ("1u", "10u")],
        "slow_edge_cold": [f"lsca_slow_edge {corner} temp=-40.0 tr={tr} vddl=0.6: {EDGE}"
                           for corner in corners for tr in ("1u", "10u")],
        "hold": [f"lsca_hold {corner}: {HOLD}" for corner in corners],
        "powerup": [f"lsca_powerup {corner}: {POWERUP}" for corner in corners],
        "powerup_cold_row": [f"lsca_powerup {corner} temp=-40.0 vddl=0.6: {POWERUP}" for corner in corners],
        "powerup_typical": [f"lsca_powerup {TYPICAL} vddl=0.32: {POWERUP}"],
        "powerup_slow": [f"lsca_powerup {SLOW} vddl=0.26: {POWERUP}"],
        "powerup_cold": [f"lsca_powerup {SLOW} temp=-40.0 vddl=0.5: {POWERUP}"],
        "upset": [f"lsca_upset {corner}: settled=1" for corner in corners],
        "upset_low": [f"lsca_upset {corner} vddl=0.45: settled=1" for corner in corners],
        "upset_cold": [f"lsca_upset {corner} temp=-40.0 vddl=0.6: settled=1" for corner in corners],
    }


def robust(monkeypatch, capsys, lines=None, returncode=0):
    """Exit code, printed lines and commands of the script over a signoff that prints the given lines."""
    module, lines, commands = loaded(), lines or outputs(), []

    def run(command, **options):
        commands.append(command)
        folder = command[command.index("--out") + 1].rsplit("/", 1)[1]
        stdout = "\n".join(lines[folder] + ["Not a sign-off. Schematic of LSCA_X1, HVINV_X1"]) + "\n"
        return types.SimpleNamespace(stdout=stdout, stderr="", returncode=returncode)

    monkeypatch.setattr(module, "subprocess", types.SimpleNamespace(run=run))
    code = module.main(["-j", "3"])
    return code, capsys.readouterr().out.splitlines(), commands


def changed(folder, index, old, new):
    lines = outputs()
    lines[folder][index] = lines[folder][index].replace(old, new)
    return lines


# PASSING
def test_all_pass(monkeypatch, capsys):
    code, printed, commands = robust(monkeypatch, capsys)
    assert code == 0
    assert printed[-1] == "lsca_robust: 23 of 23 runs pass"
    assert len(printed) == 24 and all(line.endswith(": pass") for line in printed[:-1])
    assert "lsca_slow_edge slow_1p08V_3p00V_125C temp=-40 tr=10u vddl=0.6: pass" in printed
    assert commands[1][3:] == ["lsca_slow_edge", "--samples", "0", "--corner", f"{TYPICAL},{SLOW}",
                               "--at", "temp=-40", "--at", "vddl=0.6", "--at", "tr=1u,10u",
                               "-j", "3", "--out", "build/lsca_robust/slow_edge_cold"]


def test_power_up_runs_at_one_corner_each(monkeypatch, capsys):
    _, _, commands = robust(monkeypatch, capsys)
    assert commands[7][3:] == ["lsca_powerup", "--samples", "0", "--corner", SLOW, "--at", "temp=-40", "--at",
                               "vddl=0.50", "-j", "3", "--out", "build/lsca_robust/powerup_cold"]
    assert [command[command.index("--corner") + 1] for command in commands[3:8]] == [
        f"{TYPICAL},{SLOW}", f"{TYPICAL},{SLOW}", TYPICAL, SLOW, SLOW]


def test_power_up_at_the_other_corner_is_no_expected_run(monkeypatch, capsys):
    lines = outputs()
    lines["powerup_slow"].append(f"lsca_powerup {TYPICAL} vddl=0.26: {POWERUP}")
    code, printed, _ = robust(monkeypatch, capsys, lines)
    assert code == 1
    assert f"lsca_powerup {SLOW} vddl=0.26: fail, line of no expected run: lsca_powerup {TYPICAL} vddl=0.26: " \
        f"{POWERUP}" in printed


def test_exit_one_with_good_figures_passes(monkeypatch, capsys):
    code, printed, _ = robust(monkeypatch, capsys, returncode=1)
    assert (code, printed[-1]) == (0, "lsca_robust: 23 of 23 runs pass")


def test_other_bench_ignored(monkeypatch, capsys):
    lines = outputs()
    lines["slow_edge"].append("lsca_convert typ_1p20V_3p30V_25C temp=-40.0 vddl=0.6: ok=0, end_na=5")
    lines["hold"].append("row lsca_converts, met on the schematic: 1 (at least 1)")
    assert robust(monkeypatch, capsys, lines)[0] == 0


# FAILING FIGURES
@pytest.mark.parametrize("folder, index, old, new, reason", [
    ("slow_edge", 3, "clean=1", "clean=0", "clean=0"),
    ("slow_edge_cold", 0, "crossings=4", "crossings=5", "crossings=5"),
    ("slow_edge_cold", 3, "crossings=4", "crossings=3", "crossings=3"),
    ("hold", 1, "held_long=1", "held_long=0", "held_long=0"),
    ("hold", 0, "held_long=1", "held_long=2", "held_long=2"),
    ("slow_edge", 0, "clean=1", "clean=1x", "garbled figures clean=1x"),
    ("slow_edge", 1, "clean=1", "clean=nan", "garbled figures clean=nan"),
    ("hold", 0, ", held_long=1", "", "no held_long"),
    ("powerup_cold", 0, "settled=1", "settled=0", "settled=0"),
    ("powerup_typical", 0, "settled=1", "settled=1.5", "settled=1.5"),
    ("powerup_slow", 0, "settled=1", "settled=0..1", "garbled figures settled=0..1"),
    ("upset_low", 1, "settled=1", "settled=0", "settled=0"),
])
def test_bad_figure_fails(monkeypatch, capsys, folder, index, old, new, reason):
    code, printed, _ = robust(monkeypatch, capsys, changed(folder, index, old, new))
    assert code == 1
    assert printed[-1] == "lsca_robust: 22 of 23 runs pass"
    assert sum(line.endswith(f": fail, {reason}") for line in printed) == 1


def test_ngspice_error_fails(monkeypatch, capsys):
    lines = outputs()
    lines["hold"][0] = "lsca_hold typ_1p20V_3p30V_25C: ngspice: timestep too small; see build/x/run.log"
    code, printed, _ = robust(monkeypatch, capsys, lines)
    assert code == 1
    assert "lsca_hold typ_1p20V_3p30V_25C: fail, ngspice: timestep too small; see build/x/run.log" in printed


# MISSING AND EXTRA LINES
def test_missing_run_fails(monkeypatch, capsys):
    lines = outputs()
    del lines["slow_edge_cold"][2]
    code, printed, _ = robust(monkeypatch, capsys, lines)
    assert code == 1
    assert "lsca_slow_edge slow_1p08V_3p00V_125C temp=-40 tr=1u vddl=0.6: fail, no line" in printed


def test_silent_signoff_fails(monkeypatch, capsys):
    code, printed, _ = robust(monkeypatch, capsys, {folder: [] for folder in outputs()}, 1)
    assert code == 1
    assert all(line.endswith("fail, no line") for line in printed[:-1])


def test_duplicate_head_fails(monkeypatch, capsys):
    lines = outputs()
    lines["slow_edge"].append(lines["slow_edge"][1])
    code, printed, _ = robust(monkeypatch, capsys, lines)
    assert code == 1
    assert "lsca_slow_edge typ_1p20V_3p30V_25C tr=10u: fail, second line" in printed


# A line of these benches that names a run not asked for fails every run of its call, since its figures might
# belong to a run that was asked for.
@pytest.mark.parametrize("extra", [
    "lsca_slow_edge typ_1p20V_3p30V_25C temp=-40.0 tr=1u: " + EDGE,
    "lsca_slow_edge typ_1p20V_3p30V_25C tr=1u vddl=0.45: " + EDGE,
    "lsca_slow_edge typ_1p20V_3p30V_25C tr=1u tr=1u: " + EDGE,
    "lsca_slow_edge typ_1p20V_3p30V_25C tr=1u " + EDGE,
])
def test_unexpected_head_fails(monkeypatch, capsys, extra):
    lines = outputs()
    lines["slow_edge"].append(extra)
    code, printed, _ = robust(monkeypatch, capsys, lines)
    assert code == 1
    assert printed[-1] == "lsca_robust: 19 of 23 runs pass"
    assert sum("line of no expected run" in line for line in printed) == 4


# SIGNOFF ITSELF
def test_crash_fails(monkeypatch, capsys):
    code, printed, _ = robust(monkeypatch, capsys, returncode=2)
    assert code == 1
    assert printed[-1] == "lsca_robust: 0 of 23 runs pass"
    assert all(line.endswith("fail, signoff exited 2") for line in printed[:-1])


def test_missing_signoff_fails(monkeypatch, capsys):
    module = loaded()

    def run(command, **options):
        raise FileNotFoundError(2, "No such file or directory", "signoff")

    monkeypatch.setattr(module, "subprocess", types.SimpleNamespace(run=run))
    assert module.main([]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "lsca_robust: 0 of 23 runs pass"


# USAGE
@pytest.mark.parametrize("argv", [["-j", "0"], ["-j", "x"], ["--bogus"]])
def test_usage_error(argv):
    with pytest.raises(SystemExit) as stopped:
        loaded().main(argv)
    assert stopped.value.code == 2
