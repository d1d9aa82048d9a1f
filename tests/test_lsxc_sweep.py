import importlib.util
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LINE = ("lsxc_convert typ_1p20V_3p30V_25C vddl=0.7: x_before_rise=5.2762e-10, x_after_rise=3.33, "
        "x_after_fall=-0.00064327, ok=1, rise_ns=0.389, fall_ns=0.533, energy_pj=0.15887")


def loaded():
    spec = importlib.util.spec_from_file_location("lsxc_sweep", ROOT / "benches" / "lsxc_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def sweep():
    return loaded()


def results(module, monkeypatch, oks, start=1.08):
    """Runs sweep with simulate giving the ok values in turn, and the calls made."""
    calls = []

    def simulate(corner, vddl):
        calls.append(vddl)
        return {"ok": oks[len(calls) - 1], "rise_ns": vddl}

    monkeypatch.setattr(module, "simulate", simulate)
    return module.sweep("typ", start), calls


def printed(module, monkeypatch, stdout, stderr=""):
    """Figures that simulate reads from the given signoff output."""
    done = types.SimpleNamespace(stdout=stdout, stderr=stderr, returncode=1)
    commands = []

    def run(command, **options):
        commands.append(command)
        return done

    monkeypatch.setattr(module, "subprocess", types.SimpleNamespace(run=run))
    return module.simulate("typ_1p20V_3p30V_25C", 0.7), commands


# GRID
def test_grid_from_corner():
    from_corner = [round(1.08 - 0.02 * step, 3) for step in range(45)]
    assert loaded().grid(1.08) == from_corner
    assert from_corner[-1] == 0.2


def test_grid_from_typical():
    points = loaded().grid(1.2)
    assert len(points) == 51 and points[0] == 1.2 and points[-1] == 0.2


@pytest.mark.parametrize("start, first, last, count", [
    (1.081, 1.081, 0.201, 45),
    (0.221, 0.221, 0.201, 2),
    (0.219, 0.219, 0.219, 1),
    (0.2, 0.2, 0.2, 1),
])
def test_grid_off_step(start, first, last, count):
    points = loaded().grid(start)
    assert (points[0], points[-1], len(points)) == (first, last, count)
    assert all(round(high - low, 3) == 0.02 for high, low in zip(points, points[1:]))


def test_grid_below_floor():
    assert loaded().grid(0.199) == []


# LOWEST CONVERTING VDDL
def test_stops_at_first_failure(sweep, monkeypatch):
    (lowest, own, run), calls = results(sweep, monkeypatch, [1, 1, 1, 0, 1, 1])
    assert lowest == 1.04
    assert run == [(1.08, 1), (1.06, 1), (1.04, 1), (1.02, 0)]
    assert calls == [1.08, 1.06, 1.04, 1.02]
    assert own == {"ok": 1, "rise_ns": 1.08}


def test_first_point_fails(sweep, monkeypatch):
    (lowest, own, run), calls = results(sweep, monkeypatch, [0, 1, 1])
    assert lowest is None and run == [(1.08, 0)] and calls == [1.08]
    assert own == {"ok": 0, "rise_ns": 1.08}


def test_converts_down_to_floor(sweep, monkeypatch):
    (lowest, _, run), _ = results(sweep, monkeypatch, [1] * 45)
    assert lowest == 0.2 and len(run) == 45


def test_start_below_floor(sweep, monkeypatch):
    with pytest.raises(sweep.SweepError):
        results(sweep, monkeypatch, [1], start=0.19)


@pytest.mark.parametrize("value", [0.5, 2.0, -1.0])
def test_ok_neither_zero_nor_one(sweep, monkeypatch, value):
    with pytest.raises(sweep.SweepError):
        results(sweep, monkeypatch, [1, value, 1])


def test_garbled_figure_fails_the_sweep(sweep, monkeypatch):
    stdout = LINE.replace("typ_1p20V_3p30V_25C vddl=0.7", "typ vddl=1.08").replace("rise_ns=0.389", "rise_ns=0.3.9")
    done = types.SimpleNamespace(stdout=stdout, stderr="", returncode=1)
    monkeypatch.setattr(sweep, "subprocess", types.SimpleNamespace(run=lambda command, **options: done))
    with pytest.raises(sweep.SweepError, match="garbled figures: rise_ns=0.3.9"):
        sweep.sweep("typ", 1.08)


# SIGNOFF OUTPUT
def test_figures_of_line(sweep, monkeypatch):
    figures, (command,) = printed(sweep, monkeypatch, "some banner\n" + LINE + "\nrow lsxc_converts, met\n")
    assert figures == {"x_before_rise": 5.2762e-10, "x_after_rise": 3.33, "x_after_fall": -0.00064327, "ok": 1.0,
                       "rise_ns": 0.389, "fall_ns": 0.533, "energy_pj": 0.15887}
    assert command[:4] == ["signoff", "sim", "signoff/relevo.toml", "lsxc_convert"]
    assert "vddl=0.7" in command and "typ_1p20V_3p30V_25C" in command


@pytest.mark.parametrize("stdout", [
    "",
    LINE.replace("ok=1, ", ""),
    LINE.replace("ok=1", "ok=nan"),
    LINE.replace("ok=1", "ok=inf"),
    LINE.replace("ok=1", "ok=1x"),
    LINE.replace("ok=1", "ok="),
    LINE.replace("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"),
    LINE.replace(": ", " "),
], ids=["empty", "no_ok", "nan", "inf", "garbled", "blank", "other_corner", "no_colon"])
def test_no_ok(sweep, monkeypatch, stdout):
    with pytest.raises(sweep.SweepError, match="printed no ok figure"):
        printed(sweep, monkeypatch, stdout, "ngspice error\n")


@pytest.mark.parametrize("value", ["0.3.9", "1e", "nan", "-inf", "0.389ns", "failed"])
def test_garbled_value_is_no_figure(sweep, monkeypatch, value):
    figures, _ = printed(sweep, monkeypatch, LINE.replace("rise_ns=0.389", f"rise_ns={value}"))
    assert "rise_ns" not in figures and figures["fall_ns"] == 0.533


@pytest.mark.parametrize("head", [
    "lsxc_convert typ_1p20V_3p30V_25C_hot vddl=0.7",
    "lsxc_convert typ vddl=0.7",
    "lsxc_convert typ_1p20V_3p30V_25C vddl=0.72",
    "lsxc_converts typ_1p20V_3p30V_25C vddl=0.7",
], ids=["longer_corner", "shorter_corner", "other_vddl", "other_bench"])
def test_line_matched_whole(sweep, monkeypatch, head):
    with pytest.raises(sweep.SweepError, match="printed no ok figure"):
        printed(sweep, monkeypatch, LINE.replace("lsxc_convert typ_1p20V_3p30V_25C vddl=0.7", head))


def test_no_signoff(sweep, monkeypatch):
    def run(command, **options):
        raise FileNotFoundError(2, "No such file or directory", command[0])

    monkeypatch.setattr(sweep, "subprocess", types.SimpleNamespace(run=run))
    with pytest.raises(sweep.SweepError, match="cannot run signoff"):
        sweep.simulate("typ_1p20V_3p30V_25C", 0.7)


# TABLE
def test_table(sweep, monkeypatch, capsys):
    lowest = {"typ": 0.8, "slow": 1.08}
    monkeypatch.setattr(sweep, "corners", lambda: [("typ", 1.2), ("slow", 1.08)])
    monkeypatch.setattr(sweep, "simulate", lambda corner, vddl: {
        "ok": float(vddl >= lowest[corner] - 1e-9), "rise_ns": 0.389, "fall_ns": 0.533, "energy_pj": 0.222})
    assert sweep.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("typ: 1.20:1 1.18:1") and lines[0].endswith("0.80:1 0.78:0")
    assert lines[1] == "slow: 1.08:1 1.06:0"
    assert lines[-2].split() == ["typ", "1.20", "0.80", "0.389", "0.533", "0.222"]
    assert lines[-1].split() == ["slow", "1.08", "1.08", "0.389", "0.533", "0.222"]


def test_table_when_a_run_fails(sweep, monkeypatch, capsys):
    def simulate(corner, vddl):
        raise sweep.SweepError("signoff printed no ok figure")

    monkeypatch.setattr(sweep, "corners", lambda: [("typ", 1.2)])
    monkeypatch.setattr(sweep, "simulate", simulate)
    assert sweep.main() == 1
    assert "no ok figure" in capsys.readouterr().err


def test_table_when_a_figure_is_missing(sweep, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "corners", lambda: [("typ", 0.22)])
    monkeypatch.setattr(sweep, "simulate", lambda corner, vddl: {"ok": 1.0, "rise_ns": 0.389, "energy_pj": 0.222})
    assert sweep.main() == 1
    assert "typ converts but printed no fall_ns" in capsys.readouterr().err
