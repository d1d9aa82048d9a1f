import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# The values signoff would supply at the typical corner.
CORNER = ".param vdd=3.3 vddl=1.2\n.temp 25\n"

INVERTER = """\
.subckt HVINV_X1 A Y VDD VSS
Ey Y VSS VDD A 1
.ends HVINV_X1
"""

# The decks set the latch with .ic on q and qb. The resistors give the nodes a DC path, and the time constant of
# a second keeps the starting state over a run.
LATCH = """\
Cq q VSS 1p
Rq q VSS 1T
Cqb qb VSS 1p
Rqb qb VSS 1T
"""

LEVEL = "min(max(v(A)/v(VDDL), 0), 1)"
STATE = "(v(qb) < 1)"  # 1 where the latch holds X high


def cell(*lines):
    return "\n".join([".subckt LSCA_X1 A X VDD VDDL VSS", LATCH.rstrip(), *lines, ".ends LSCA_X1", ""])


def step(name, at, ramp="10n"):
    """Source from 0 to 1 at the given time, with breakpoints at both corners of its ramp."""
    return f"V{name} {name} VSS PULSE(0 1 {at} {ramp} {ramp} 1 2)"


def dip(name, at, width="100n"):
    return f"V{name} {name} VSS PULSE(0 1 {at} 10n 10n {width} 1)"


def simulated(tmp_path, bench, parameters, standin):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, rest = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n{parameters}{rest}\n{standin}{INVERTER}.end\n")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def figures(tmp_path, bench, standin, last):
    """Every "name = number" that the deck prints, after checking that the run got as far as the figure last."""
    done = simulated(tmp_path, bench, CORNER, standin)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"error|failed|warning", output, re.I), output
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        found[name] = float(value)
    assert last in found, output
    return found


@pytest.mark.parametrize("bench, figure", [("lsca_convert", "ok"), ("lsca_startup", "settled"),
                                           ("lsca_idle", "vdd_na"), ("lsca_vddl_off", "held")])
def test_without_low_supply(tmp_path, bench, figure):
    done = simulated(tmp_path, bench, ".param vdd=3.3\n", cell(f"Bx X VSS V = v(VDD)*{STATE}"))
    assert done.returncode != 0
    assert not re.search(rf"^({figure}|vdd_na|end_na|energy_pj)\s*=", done.stdout, re.M)


# CONVERSION
# A is delayed by an ideal line and scaled to 0..1 on node S, so that X is a linear copy of the edge of A. The
# line sets no breakpoints at the delayed edges, so a source that copies the stimulus puts time points on them.
DELAYED = """\
T{n} A VSS AD{n} VSS Z0=1k TD={delay}
R{n} AD{n} VSS 1k
B{n} S{n} VSS V = min(max(v(AD{n})/v(VDDL), 0), 1)
V{n} MARK{n} VSS PULSE(0 1 {{{start}+{delay}}} {timing})
"""


def stimulus(bench):
    """Delay and the rest of the PULSE on A in the deck."""
    found = re.search(r"^Va A 0 PULSE\((\S+) (\S+) (\S+) ([^)]*)\)", (BENCHES / f"{bench}.sp").read_text(), re.M)
    assert found, f"{bench} has no PULSE on A"
    return found[3], found[4]


def shifter(bench, output, delays=("2n",), extra=()):
    start, timing = stimulus(bench)
    lines = [DELAYED.format(n=n, delay=delay, start=start, timing=timing) for n, delay in enumerate(delays, 1)]
    return cell(*lines, f"Bx X VSS V = v(VDD)*({output})", *extra)


def follower(bench, high=1.0, before=0.0, after=0.0, delay="2n", extra=()):
    """X follows A after delay, from before * VDD up to high * VDD and down to after * VDD.

    Before 10 us X also takes the state of the latch, so a deck that starts the latch high sees X high.
    """
    low = f"({before} + {STATE}*(time < 10u) + ({after} - {before})*(time > 10u))"
    return shifter(bench, f"{low}*(1 - v(S1)) + {high}*v(S1)", (delay,), extra)


def halves(name, node, high_half, low_half, bench):
    """Current from node to VSS that is high_half while A is high and low_half while it is low."""
    start, timing = stimulus(bench)
    return f"I{name} {node} VSS PULSE({low_half} {high_half} {start} {timing})"


def converted(tmp_path, **options):
    found = figures(tmp_path, "lsca_convert", follower("lsca_convert", **options), "energy_pj")
    assert "end_na" in found
    return found


def test_converts(tmp_path):
    found = converted(tmp_path)
    assert found["ok"] == 1
    assert found["rise_ns"] == pytest.approx(2, rel=0.01)
    assert found["fall_ns"] == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("high, ok", [(0.91, 1), (0.89, 0)])
def test_convert_high_level(tmp_path, high, ok):
    found = converted(tmp_path, high=high)
    assert found["ok"] == ok
    assert ("rise_ns" in found) == bool(ok)


@pytest.mark.parametrize("after, ok", [(0.09, 1), (0.11, 0)])
def test_convert_low_level_after_fall(tmp_path, after, ok):
    assert converted(tmp_path, after=after)["ok"] == ok


@pytest.mark.parametrize("before, ok", [(0.09, 1), (0.11, 0)])
def test_convert_low_level_before_rise(tmp_path, before, ok):
    assert converted(tmp_path, before=before)["ok"] == ok


# With two copies of A, min() takes the rise from the second and max() the fall.
@pytest.mark.parametrize("delay, ok", [("49.999u", 1), ("50.001u", 0)])
@pytest.mark.parametrize("edge", ["min", "max"])
def test_convert_within_half_period(tmp_path, edge, delay, ok):
    standin = shifter("lsca_convert", f"{edge}(v(S1), v(S2))", ("2n", delay))
    found = figures(tmp_path, "lsca_convert", standin, "energy_pj")
    assert found["ok"] == ok


@pytest.mark.parametrize("delay", [2e-9, 5e-9])
def test_convert_delays(tmp_path, delay):
    found = converted(tmp_path, delay=f"{delay:g}")
    assert found["rise_ns"] == pytest.approx(delay * 1e9, rel=0.01)
    assert found["fall_ns"] == pytest.approx(delay * 1e9, rel=0.01)


@pytest.mark.parametrize("high_na, low_na", [(70, 30), (30, 70)])
def test_convert_end_current(tmp_path, high_na, low_na):
    hold = halves("hold", "VDD", f"{high_na}n", f"{low_na}n", "lsca_convert")
    found = converted(tmp_path, extra=[hold])
    assert found["ok"] == 1
    assert found["end_na"] == pytest.approx(max(high_na, low_na), rel=1e-3)


def test_pulse_is_no_rising_edge(tmp_path):
    found = figures(tmp_path, "lsca_convert", shifter("lsca_convert", "v(S1)*(1 - v(S2))", ("2n", "12n")), "ok")
    assert found["ok"] == 0


def test_dip_is_no_falling_edge(tmp_path):
    output = "v(S1) + (1 - v(S1))*(1 - v(S2))*(time > 20u)"
    found = figures(tmp_path, "lsca_convert", shifter("lsca_convert", output, ("2n", "12n")), "ok")
    assert found["ok"] == 0


# X moves before the edge of A and inside the high half, where the deck must not take it for an edge.
SETTLING = {
    "early_pulse": "max(v(S1), min(max((time - 0.1u)/0.05u, 0), 1) - min(max((time - 0.2u)/0.05u, 0), 1))",
    "dip_while_high": "v(S1) - v(S2)*(1 - v(S3))",
}


@pytest.mark.parametrize("moves", SETTLING)
def test_convert_delays_after_moves(tmp_path, moves):
    found = figures(tmp_path, "lsca_convert", shifter("lsca_convert", SETTLING[moves], ("2n", "20u", "20.1u")),
                    "energy_pj")
    assert found["ok"] == 1
    assert found["rise_ns"] == pytest.approx(2, rel=0.01)
    assert found["fall_ns"] == pytest.approx(2, rel=0.01)


# ENERGY
# Rectangular current pulses with breakpoints at every corner, so the charge drawn at each edge is exact. The
# rest currents differ between the halves and change with A, so the deck must take away each at its own level.
def drawing(rise_ma, fall_ma, low_ma):
    start, timing = stimulus("lsca_convert")
    rise, _, width, period = timing.split()
    falls = f"{start}+{rise}+{width}"
    pulse = "PULSE(0 {current}m {{{at}+2n}} 100p 100p 1n {period})"
    return [
        f"Irise VDD VSS {pulse.format(current=rise_ma, at=start, period=period)}",
        f"Ifall VDD VSS {pulse.format(current=fall_ma, at=falls, period=period)}",
        f"Ilow VDDL VSS {pulse.format(current=low_ma, at=start, period=period)}",
        halves("rest", "VDD", "2u", "1u", "lsca_convert"),
        halves("rest_low", "VDDL", "0.1u", "0.3u", "lsca_convert"),
    ]


@pytest.mark.parametrize("rise_ma, fall_ma", [(1, 0.5), (0.5, 1)])
def test_energy(tmp_path, rise_ma, fall_ma):
    found = converted(tmp_path, extra=drawing(rise_ma, fall_ma, 1))
    charge = 1.1e-9 * 1e-3
    expected = (3.3 * charge * (rise_ma + fall_ma) + 1.2 * charge) / 2 * 1e12
    assert found["ok"] == 1
    assert found["energy_pj"] == pytest.approx(expected, rel=1e-3)


# STARTUP
# X starts where the latch of the deck puts it, at low or high times VDD, and moves to the level of A (target_low
# or target_high times VDD) in 10 ns from the settling time for that level. A level in right starts at its target.
def starter(settle_high="10u", settle_low="10u", low=0.0, high=1.0, target_low=0.0, target_high=1.0, right=()):
    latch = f"({low} + ({high} - {low})*{STATE})"
    target = f"({target_low} + ({target_high} - {target_low})*v(LEVEL))"
    start = {level: target if level in right else latch for level in ("low", "high")}
    return cell(
        f"Blevel LEVEL VSS V = {LEVEL}",
        step("SETTLE_HIGH", settle_high or "1"),
        step("SETTLE_LOW", settle_low or "1"),
        "Bsettle SETTLED VSS V = v(LEVEL)*v(SETTLE_HIGH) + (1 - v(LEVEL))*v(SETTLE_LOW)",
        f"Bstart START VSS V = v(LEVEL)*{start['high']} + (1 - v(LEVEL))*{start['low']}",
        f"Bx X VSS V = v(VDD)*(v(START)*(1 - v(SETTLED)) + {target}*v(SETTLED))",
    )


def settled(tmp_path, **options):
    found = figures(tmp_path, "lsca_startup", starter(**options), "settled")
    return found["settled"]


def test_starts_right(tmp_path):
    found = figures(tmp_path, "lsca_startup", starter(), "settled")
    assert found["settled"] == 1
    assert found["high_start"] == pytest.approx(0, abs=1e-6)
    assert found["low_start"] == pytest.approx(3.3, rel=1e-6)


@pytest.mark.parametrize("level, value, result", [
    ("low", 0.09, 1), ("low", 0.11, 0),
    ("high", 0.91, 1), ("high", 0.89, 0),
    ("target_low", 0.09, 1), ("target_low", 0.11, 0),
    ("target_high", 0.91, 1), ("target_high", 0.89, 0),
])
def test_startup_levels(tmp_path, level, value, result):
    assert settled(tmp_path, **{level: value}) == result


@pytest.mark.parametrize("settle, result", [("99.98u", 1), ("99.995u", 0)])
@pytest.mark.parametrize("level", ["settle_high", "settle_low"])
def test_startup_within_limit(tmp_path, level, settle, result):
    assert settled(tmp_path, **{level: settle}) == result


@pytest.mark.parametrize("level", ["settle_high", "settle_low"])
def test_startup_never_settles(tmp_path, level):
    assert settled(tmp_path, **{level: None}) == 0


@pytest.mark.parametrize("level", ["low", "high"])
def test_startup_without_wrong_start(tmp_path, level):
    assert settled(tmp_path, right=(level,)) == 0


# REST CURRENT
def idle(tmp_path, *currents):
    standin = follower("lsca_idle", extra=["Ibase VDD VSS 1n", *currents])
    return figures(tmp_path, "lsca_idle", standin, "vdd_na")["vdd_na"]


def test_idle(tmp_path):
    assert idle(tmp_path) == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("high_na, low_na", [(7, 3), (3, 7)])
def test_idle_larger_current(tmp_path, high_na, low_na):
    currents = halves("hold", "VDD", f"{high_na}n", f"{low_na}n", "lsca_idle")
    assert idle(tmp_path, currents) == pytest.approx(1 + max(high_na, low_na), rel=1e-3)


# A current of 100 nA starts at an edge of A and lasts for the given time.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("length, counted", [("39.99u", False), ("40.01u", True)])
def test_idle_after_edge(tmp_path, edge, length, counted):
    start, timing = stimulus("lsca_idle")
    rise, fall, width, period = timing.split()
    at = start if edge == "rise" else f"{start}+{rise}+{width}"
    current = f"Iafter VDD VSS PULSE(0 100n {{{at}}} 100p 100p {length} {period})"
    assert idle(tmp_path, current) == pytest.approx(101 if counted else 1, rel=1e-3)


# VDDL OFF
# X flips at the edge of A from the state of the latch. In each run of VDDL collapse, X moves to dip_high or
# dip_low times VDD (with A high or low) from dip_at for dip_width. The VDD current depends on the run: high and
# low for the collapses, told apart by the latch, and ramp for the VDD ramp, told by VDDL being off at the start.
def holder(dip_high=None, dip_low=None, dip_at="55u", dip_width="100n", high_na=1, low_na=1, ramp_na=1):
    held = f"(1 - {STATE})*v(FLIP) + {STATE}*(1 - v(FLIP))"
    lines = [
        step("FLIP", "1.01u"),
        "Bheld HELD VSS V = " + held,
        "Bvddl_seen VSS SEEN I = 1u*(v(VDDL) > 0.6)*(1 - v(SEEN))",
        "Cseen SEEN VSS 1p",
        "Rseen SEEN VSS 1T",
        f"Bdraw VDD VSS I = (v(SEEN) > 0.5)*((1 - {STATE})*{high_na}n + {STATE}*{low_na}n) + (v(SEEN) < 0.5)*{ramp_na}n",
    ]
    output = "v(HELD)"
    for name, level, depth in (("HIGH", "(1 - " + STATE + ")", dip_high), ("LOW", STATE, dip_low)):
        if depth is not None:
            lines.append(dip(f"DIP_{name}", dip_at, dip_width))
            output += f" + {level}*v(DIP_{name})*({depth} - v(HELD))"
    lines.append(f"Bx X VSS V = v(VDD)*({output})")
    return cell(*lines)


def switched_off(tmp_path, **options):
    return figures(tmp_path, "lsca_vddl_off", holder(**options), "vdd_na")


def test_holds(tmp_path):
    found = switched_off(tmp_path)
    assert found["held"] == 1
    assert found["high_low"] == pytest.approx(3.3, rel=1e-6)
    assert found["low_high"] == pytest.approx(0, abs=1e-6)
    assert found["vdd_na"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("level, depth, held", [
    ("dip_high", 0.91, 1), ("dip_high", 0.89, 0),
    ("dip_low", 0.09, 1), ("dip_low", 0.11, 0),
])
def test_held_levels(tmp_path, level, depth, held):
    assert switched_off(tmp_path, **{level: depth})["held"] == held


@pytest.mark.parametrize("at, width, held", [("39.8u", "100n", 1), ("40.01u", "100n", 0), ("99.95u", "1u", 0)])
@pytest.mark.parametrize("level", ["dip_high", "dip_low"])
def test_held_window(tmp_path, level, at, width, held):
    assert switched_off(tmp_path, **{level: 0.5, "dip_at": at, "dip_width": width})["held"] == held


@pytest.mark.parametrize("high_na, low_na, ramp_na", list(itertools.permutations([3, 5, 7])))
def test_vddl_off_larger_current(tmp_path, high_na, low_na, ramp_na):
    found = switched_off(tmp_path, high_na=high_na, low_na=low_na, ramp_na=ramp_na)
    assert found["held"] == 1
    assert -1e9 * found["high_current"] == pytest.approx(high_na, rel=1e-3)
    assert -1e9 * found["low_current"] == pytest.approx(low_na, rel=1e-3)
    assert -1e9 * found["ramp_current"] == pytest.approx(ramp_na, rel=1e-3)
    assert found["vdd_na"] == pytest.approx(7, rel=1e-3)


# MISSING LATCH NODES
# The starting state of these decks is an expression of the level of A, which ngspice refuses on a missing node.
@pytest.mark.parametrize("bench, standin", [("lsca_startup", starter), ("lsca_vddl_off", holder)])
def test_without_latch_nodes(tmp_path, bench, standin):
    renamed = standin().replace("Cq q ", "Cq latch ").replace("Rq q ", "Rq latch ")
    done = simulated(tmp_path, bench, CORNER, renamed)
    assert done.returncode != 0
    assert not re.search(r"^(settled|held|vdd_na)\s*=", done.stdout, re.M)
