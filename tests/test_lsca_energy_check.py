import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_3p30V_25C"
DECK = """* lsca_convert
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}
.control
tran 1n 101.2u 0 50n
print energy_pj
.endc
.end
"""


def loaded():
    spec = importlib.util.spec_from_file_location("lsca_energy_check", ROOT / "benches" / "lsca_energy_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def check():
    return loaded()


def measures(rise_pj, fall_pj, vdd=3.3, vddl=1.2):
    """Meter measures whose edges come to the given energies, with no VDDL charge and no rest current."""
    return {
        "charge_vdd_start": 1e-18,
        "charge_vdd_middle": 1e-18 + rise_pj * 1e-12 / vdd,
        "charge_vdd_end": 1e-18 + (rise_pj + fall_pj) * 1e-12 / vdd,
        "charge_vddl_start": 0.0, "charge_vddl_middle": 0.0, "charge_vddl_end": 0.0,
        "current_vdd_middle": 0.0, "current_vdd_end": 0.0, "current_vddl_middle": 0.0, "current_vddl_end": 0.0,
        "level_vdd": vdd, "level_vddl": vddl,
    }


def log(values, extra=""):
    lines = ["Note: No compatibility mode selected!", "No. of Data Rows : 2733", "energy_pj = 7.2e-01"]
    lines += [f"{name:<20}=  {value:e}" if isinstance(value, float) else f"{name:<20}=  {value}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra + "Note: Simulation executed from .control section\n"


def bench_line(energy, corner=CORNER, vddl="1.2"):
    return (f"lsca_convert {corner} vddl={vddl}: ok=1, end_na=0.0199, rise_ns=0.5, fall_ns=1.8, energy_pj={energy}\n"
            f"lsca_convert {corner} temp=-40 vddl={vddl}: ok=1, energy_pj=99.0\n"
            f"row lsca_energy, met on the schematic: {energy} pJ (at most 10) at {corner} vddl={vddl}\n")


class Runner:
    """Stands in for signoff and ngspice: signoff leaves a run folder and prints its line, ngspice prints a log."""

    def __init__(self, signoff, meter, meter_code=0, signoff_code=0, deck=DECK):
        self.signoff, self.meter, self.meter_code, self.signoff_code, self.deck = signoff, meter, meter_code, signoff_code, deck
        self.calls = []

    def __call__(self, command, folder, environment=None):
        self.calls.append((command, Path(folder), environment))
        if command[0] == "signoff":
            out = Path(command[command.index("--out") + 1])
            corner = command[command.index("--corner") + 1]
            vddl = command[command.index("--at") + 1].split("=")[1]
            run = out / "spec" / "lsca_convert" / f"{corner}_vddl_{vddl}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(self.deck)
            (run / "cells.spice").write_text(".subckt LSCA_X1 A X VDD VDDL VSS\n.ends LSCA_X1\n")
            (out / "spice").mkdir()
            (out / "spice" / ".spiceinit").write_text("set num_threads=1\n")
            self.point = corner, vddl
            signoff = self.signoff(corner, vddl) if callable(self.signoff) else self.signoff
            return self.signoff_code, signoff
        return self.meter_code, self.meter(*self.point) if callable(self.meter) else self.meter


def point(check, tmp_path, runner, corner=CORNER, vddl="1.2"):
    return check.check_point(corner, vddl, tmp_path, runner)


# TOLERANCE
@pytest.mark.parametrize("ratio, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_tolerance_both_directions(check, tmp_path, ratio, passed):
    result = point(check, tmp_path, Runner(bench_line(1.0), log(measures(ratio, ratio))))
    assert not result.error
    assert result.mean_pj == pytest.approx(ratio)
    assert result.passed is passed


def test_halved_figure_fails(check, tmp_path):
    result = point(check, tmp_path, Runner(bench_line(0.35), log(measures(0.6, 0.8))))
    assert not result.error and not result.passed
    assert result.difference == pytest.approx(1.0)


# EDGES
def test_rise_larger_than_fall(check, tmp_path):
    result = point(check, tmp_path, Runner(bench_line(0.7), log(measures(0.9, 0.5))))
    assert result.passed
    assert result.rise.energy * 1e12 == pytest.approx(0.9) and result.fall.energy * 1e12 == pytest.approx(0.5)
    assert "| 0.9000 | 0.5000 | 0.7000 |" in check.report([result], [])


def test_fall_larger_than_rise(check, tmp_path):
    result = point(check, tmp_path, Runner(bench_line(0.7), log(measures(0.5, 0.9))))
    assert result.passed
    assert result.rise.energy * 1e12 == pytest.approx(0.5) and result.fall.energy * 1e12 == pytest.approx(0.9)
    assert "| 0.5000 | 0.9000 | 0.7000 |" in check.report([result], [])


def test_edge_energy_from_both_supplies_less_rest_power(check):
    values = measures(0, 0) | {
        "charge_vdd_middle": 1e-18 + 200e-15, "charge_vddl_middle": 1e-15,
        "current_vdd_middle": -2e-11, "current_vddl_middle": -4e-11,
        "charge_vdd_end": 1e-18 + 200e-15, "charge_vddl_end": 1e-15,
    }
    rise, fall = check.edges(values, 3.3, 1.2)
    rest = 3.3 * 2e-11 + 1.2 * 4e-11

    # Compared in pW and fJ, since approx allows 1e-12 absolute.
    assert rise.rest_power * 1e12 == pytest.approx(rest * 1e12)
    assert rise.energy * 1e15 == pytest.approx((3.3 * 200e-15 + 1.2 * 1e-15 - 50e-6 * rest) * 1e15)
    assert fall.energy * 1e15 == pytest.approx(0, abs=1e-6)


def test_supply_level_not_as_expected_fails(check):
    with pytest.raises(check.CheckError, match="VDDL is 0.45"):
        check.edges(measures(0.7, 0.7) | {"level_vddl": 0.45}, 3.3, 1.2)


# SIGNOFF LINE
def test_missing_energy_fails(check, tmp_path):
    signoff = bench_line(0.7).replace(", energy_pj=0.7\n", "\n", 1)
    result = point(check, tmp_path, Runner(signoff, log(measures(0.7, 0.7))))
    assert "no energy_pj" in result.error and not result.passed


def test_garbled_energy_fails(check, tmp_path):
    result = point(check, tmp_path, Runner(bench_line("0.7x2"), log(measures(0.7, 0.7))))
    assert "not a number" in result.error and not result.passed


def test_cold_line_is_not_taken(check):
    assert check.bench_energy(bench_line(0.7), CORNER, "1.2") == 0.7


def test_signoff_run_failure_fails(check, tmp_path):
    signoff = f"lsca_convert {CORNER} vddl=1.2: ngspice: Timestep too small; see run.log\n"
    result = point(check, tmp_path, Runner(signoff, log(measures(0.7, 0.7)), signoff_code=1))
    assert "signoff run failed" in result.error


def test_signoff_error_exit_fails(check, tmp_path):
    result = point(check, tmp_path, Runner("SIGNOFF ERROR: nokit is no kit\n", "", signoff_code=2))
    assert "exited with 2" in result.error


def test_doubled_line_fails(check):
    with pytest.raises(check.CheckError, match="2 lines"):
        check.bench_energy(bench_line(0.7) + bench_line(0.7), CORNER, "1.2")


def test_unparsed_item_fails(check):
    with pytest.raises(check.CheckError, match="unparsed"):
        check.bench_energy(f"lsca_convert {CORNER} vddl=1.2: ok=1, energy 0.7\n", CORNER, "1.2")


# METER RUN
def test_failed_ngspice_run_fails(check, tmp_path):
    runner = Runner(bench_line(0.7), "Unknown model type psp103va - ignored\n", meter_code=1)
    result = point(check, tmp_path, runner)
    assert "ngspice exited with 1" in result.error and not result.passed


def test_ngspice_error_with_zero_exit_fails(check, tmp_path):
    runner = Runner(bench_line(0.7), log(measures(0.7, 0.7), "Error: no such vector charge_vdd\n"))
    assert "ngspice reported" in point(check, tmp_path, runner).error


def test_missing_charge_measure_fails(check, tmp_path):
    values = measures(0.7, 0.7)
    del values["charge_vdd_end"]
    failed = " meas tran charge_vdd_end find v(charge_vdd) at=100.99u failed!\n"
    result = point(check, tmp_path, Runner(bench_line(0.7), log(values, failed)))
    assert "no charge_vdd_end" in result.error and not result.passed


def test_garbled_charge_fails(check, tmp_path):
    values = measures(0.7, 0.7) | {"charge_vddl_middle": "1.3x-15"}
    assert "not a number" in point(check, tmp_path, Runner(bench_line(0.7), log(values))).error


def test_deck_without_control_fails(check, tmp_path):
    runner = Runner(bench_line(0.7), log(measures(0.7, 0.7)), deck=DECK.replace(".control\n", ""))
    assert "no single .control" in point(check, tmp_path, runner).error


def test_missing_tool_fails(check, tmp_path):
    with pytest.raises(check.CheckError, match="cannot run"):
        check.run([str(tmp_path / "nosuchtool")], tmp_path)


def test_meter_deck_keeps_circuit(check, tmp_path):
    runner = Runner(bench_line(0.7), log(measures(0.7, 0.7)))
    point(check, tmp_path, runner)
    deck = (tmp_path / f"{CORNER}_1.2_meter" / "run.sp").read_text()
    assert deck.replace(check.METER, "").replace(check.MEASURES, "") == DECK
    command, folder, environment = runner.calls[-1]
    assert command[-3:] == ["ngspice", "-b", "run.sp"] and folder == tmp_path / f"{CORNER}_1.2_meter"
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path / f"{CORNER}_1.2" / "spice")


# WHOLE RUN
def every_point(signoff):
    supply = {"typ_1p20V_3p30V_25C": 3.3, "slow_1p08V_3p00V_125C": 3.0}
    return Runner(signoff, lambda corner, vddl: log(measures(0.7, 0.7, supply[corner], float(vddl))))


def test_all_points_pass(check, tmp_path):
    path = tmp_path / "report.md"
    runner = every_point(lambda corner, vddl: bench_line(0.7, corner, vddl))
    assert check.main(["--report", str(path)], tmp_path / "scratch", runner) == 0
    text = path.read_text()
    assert text.startswith("Generated by benches/lsca_energy_check.py")
    assert text.count("| pass |") == 4


def test_one_failing_point_fails_the_run(check, tmp_path):
    path = tmp_path / "report.md"
    runner = every_point(lambda corner, vddl: bench_line("nan" if vddl == "1.08" else 0.7, corner, vddl))
    assert check.main(["--report", str(path)], tmp_path / "scratch", runner) == 1
    text = path.read_text()
    assert text.startswith("Generated by") and text.count("| pass |") == 3
    assert "| 1.08 | - | - | - | - | - | FAIL: the signoff line gives energy_pj as 'nan', not a number |" in text
