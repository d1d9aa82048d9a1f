import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lsxc_convert.sp"

# The values signoff would supply at the typical corner.
CORNER = ".param vdd=3.3 vddl=1.2\n.temp 25\n"

INVERTER = """\
.subckt HVINV_X1 A Y VDD VSS
Ey Y VSS VDD A 1
.ends HVINV_X1
"""

# A is delayed by an ideal line and scaled to 0..1 on node S, so that X is a linear copy of the edge of A.
# The line sets no breakpoints at the delayed edges, so a source that copies the stimulus of the deck puts
# time points on them. Without it a late edge is smeared over a 50 ns step.
DELAYED = """\
T{n} A VSS AD{n} VSS Z0=1k TD={delay}
R{n} AD{n} VSS 1k
B{n} S{n} VSS V = min(max(v(AD{n})/v(VDDL), 0), 1)
V{n} MARK{n} VSS PULSE(0 1 {{{start}+{delay}}} {timing})
"""


def stimulus():
    """Delay and the rest of the PULSE on A in the deck."""
    found = re.search(r"^Va A 0 PULSE\((\S+) (\S+) (\S+) ([^)]*)\)", DECK.read_text(), re.M)
    assert found, "the deck has no PULSE on A"
    return found[3], found[4]


def shifter(output, delays=("2n",)):
    start, timing = stimulus()
    lines = [".subckt LSXC_X1 A X VDD VDDL VSS"]
    lines += [DELAYED.format(n=n, delay=delay, start=start, timing=timing) for n, delay in enumerate(delays, 1)]
    lines += [f"Bx X VSS V = v(VDD)*({output})", ".ends LSXC_X1", ""]
    return "\n".join(lines)


def follower(high=1.0, before=0.0, after=0.0, delay="2n"):
    """X follows A after delay, from before * VDD up to high * VDD and down to after * VDD."""
    low = f"({before} + ({after} - {before})*(time > 10u))"
    return shifter(f"{low}*(1 - v(S1)) + {high}*v(S1)", (delay,))


def simulated(tmp_path, parameters, cells):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "lsxc_convert.sp"
    deck.write_text(DECK.read_text() + "\n" + parameters + cells + INVERTER + ".end\n")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def figures(tmp_path, cells):
    """Every "name = number" that the deck prints with the given stand-in cells."""
    done = simulated(tmp_path, CORNER, cells)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"error|failed", output, re.I), output
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        found[name] = float(value)
    assert "ok" in found, output
    return found


def test_without_low_supply(tmp_path):
    done = simulated(tmp_path, ".param vdd=3.3\n", follower())
    assert done.returncode != 0
    assert not re.search(r"^ok\s*=", done.stdout, re.M)


# CONVERSION LEVELS
@pytest.mark.parametrize("high, ok", [(0.91, 1), (0.89, 0)])
def test_high_level(tmp_path, high, ok):
    found = figures(tmp_path, follower(high=high))
    assert found["ok"] == ok
    assert ("rise_ns" in found) == bool(ok)


@pytest.mark.parametrize("after, ok", [(0.09, 1), (0.11, 0)])
def test_low_level_after_fall(tmp_path, after, ok):
    assert figures(tmp_path, follower(after=after))["ok"] == ok


@pytest.mark.parametrize("before, ok", [(0.09, 1), (0.11, 0)])
def test_low_level_before_rise(tmp_path, before, ok):
    assert figures(tmp_path, follower(before=before, after=before))["ok"] == ok


# HALF PERIOD
@pytest.mark.parametrize("delay, ok", [("49.999u", 1), ("50.001u", 0)])
def test_edge_within_half_period(tmp_path, delay, ok):
    assert figures(tmp_path, follower(delay=delay))["ok"] == ok


# DELAYS
@pytest.mark.parametrize("delay", [2e-9, 5e-9])
def test_delays(tmp_path, delay):
    found = figures(tmp_path, follower(delay=f"{delay:g}"))
    assert found["ok"] == 1
    assert found["rise_ns"] == pytest.approx(delay * 1e9, rel=0.01)
    assert found["fall_ns"] == pytest.approx(delay * 1e9, rel=0.01)


# ENERGY
# Rectangular current pulses with breakpoints at every corner, so the charge drawn at each edge is exact. The
# resistors add a rest current that the deck must take away.
def drawing(rise_ma, fall_ma, low_ma):
    start, timing = stimulus()
    rise, _, width, period = timing.split()
    falls = f"{start}+{rise}+{width}"
    pulse = "PULSE(0 {current}m {{{at}+2n}} 100p 100p 1n {period})"
    return follower().replace(".ends LSXC_X1", f"""\
Irise VDD VSS {pulse.format(current=rise_ma, at=start, period=period)}
Ifall VDD VSS {pulse.format(current=fall_ma, at=falls, period=period)}
Ilow VDDL VSS {pulse.format(current=low_ma, at=start, period=period)}
Rrest VDD VSS 1meg
Rrest_low VDDL VSS 10meg
.ends LSXC_X1""")


@pytest.mark.parametrize("rise_ma, fall_ma", [(1, 0.5), (0.5, 1)])
def test_energy(tmp_path, rise_ma, fall_ma):
    found = figures(tmp_path, drawing(rise_ma, fall_ma, 1))
    charge = 1.1e-9 * 1e-3
    expected = (3.3 * charge * (rise_ma + fall_ma) + 1.2 * charge) / 2 * 1e12
    assert found["ok"] == 1
    assert found["energy_pj"] == pytest.approx(expected, rel=0.01)


# SHORT PULSES, DIPS AND SETTLING
def test_pulse_is_no_rising_edge(tmp_path):
    assert figures(tmp_path, shifter("v(S1)*(1 - v(S2))", ("2n", "12n")))["ok"] == 0


def test_dip_is_no_falling_edge(tmp_path):
    output = "v(S1) + (1 - v(S1))*(1 - v(S2))*(time > 20u)"
    assert figures(tmp_path, shifter(output, ("2n", "12n")))["ok"] == 0


SETTLING = {
    "starts_high": "max(v(S1), 1 - min(max((time - 0.2u)/0.1u, 0), 1))",
    "early_pulse": "max(v(S1), min(max((time - 0.1u)/0.05u, 0), 1) - min(max((time - 0.2u)/0.05u, 0), 1))",
}


@pytest.mark.parametrize("start", SETTLING)
def test_delays_after_settling(tmp_path, start):
    found = figures(tmp_path, shifter(SETTLING[start]))
    assert found["ok"] == 1
    assert found["rise_ns"] == pytest.approx(2, rel=0.01)
    assert found["fall_ns"] == pytest.approx(2, rel=0.01)
