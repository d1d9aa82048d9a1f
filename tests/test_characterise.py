import pytest

from relevo import characterise as C
from relevo.characterise import CharacterisationError

NS = 1e-9


def wave(points, times):
    """Piecewise-linear values at times, from (time, value) corners."""
    values = []
    for moment in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    return values


def edge(output_end=3.3, glitch=None, vdd_current=-1e-3, pulse=(1.2, 1.4), source_charge=6e-15, rise=True):
    """An input edge at 1 ns to 1.1 ns and an output edge from 1.2 ns to 1.6 ns, over 0 to 10 ns."""
    times = [k * 0.01 * NS for k in range(1001)]
    low, high = (0.0, 1.2) if rise else (1.2, 0.0)
    given = wave([(0, low), (1 * NS, low), (1.1 * NS, high), (10 * NS, high)], times)
    out_low, out_high = (0.0, output_end) if rise else (3.3, output_end)
    corners = [(0, out_low), (1.2 * NS, out_low), (1.6 * NS, out_high), (10 * NS, out_high)]
    if glitch:
        corners = [(0, out_low), *glitch, (1.2 * NS, out_low), (1.6 * NS, out_high), (10 * NS, out_high)]
    output = wave(corners, times)
    current = [vdd_current if pulse[0] * NS <= t < pulse[1] * NS else -1e-9 for t in times]
    source = [(-1 if rise else 1) * source_charge / (0.1 * NS) if 1 * NS <= t < 1.1 * NS else 0.0 for t in times]
    return [times, given, output, current, None, source]


# CROSSINGS
def test_crossings_interpolate_in_one_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 0.0, 2.0]
    assert C.crossings(times, values, 0.5, True) == [0.25, 2.25]
    assert C.crossings(times, values, 0.5, False) == [1.75]
    assert C.crossings(times, values, 3.0, True) == []


def test_crossing_on_a_time_point_counts_once():
    assert C.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, True) == [1.0]


# INTEGRALS
def test_integral_interpolates_both_ends():
    times = [0.0, 1.0, 2.0]
    assert C.integral(times, [2.0, 2.0, 2.0], 0.5, 1.5) == pytest.approx(2.0)
    assert C.integral(times, [0.0, 1.0, 2.0], 0.0, 2.0) == pytest.approx(2.0)
    assert C.integral(times, [0.0, 1.0, 2.0], 0.5, 1.0) == pytest.approx(0.375)


def test_integral_outside_the_run_fails():
    with pytest.raises(CharacterisationError, match="outside"):
        C.integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


# ONE EDGE
def test_delay_transition_and_charge_of_a_rising_edge():
    found = C.measure_edge(edge(), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    assert found["delay"] == pytest.approx(1.4 * NS - 1.05 * NS)
    assert found["transition"] == pytest.approx(0.6 * 0.4 * NS)
    assert found["charge"] == pytest.approx(6e-15)


def test_falling_edge_measures_the_same_way():
    found = C.measure_edge(edge(output_end=0.0, rise=False), 0.5 * NS, 10 * NS, False, False, 1.2, 3.3, 1.2, 0.0)
    assert found["delay"] == pytest.approx(0.35 * NS)
    assert found["transition"] == pytest.approx(0.24 * NS)
    assert found["charge"] == pytest.approx(6e-15)


def test_energy_is_supply_charge_less_rest_and_load():
    # 1 mA from 3.3 V for 0.2 ns is 0.66 pJ; the rest power is 3.3 nW over 9.5 ns
    found = C.measure_edge(edge(), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    rest = 3.3e-9
    assert found["rest"] == pytest.approx(rest)
    assert found["energy"] == pytest.approx((3.3e-3 - rest) * 0.2 * NS, rel=1e-3)
    loaded = C.measure_edge(edge(), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 10e-15)
    assert found["energy"] - loaded["energy"] == pytest.approx(10e-15 * 3.3**2)


def test_load_energy_is_not_taken_from_a_falling_output():
    data = edge(output_end=0.0, rise=False)
    bare = C.measure_edge(data, 0.5 * NS, 10 * NS, False, False, 1.2, 3.3, 1.2, 0.0)
    loaded = C.measure_edge(data, 0.5 * NS, 10 * NS, False, False, 1.2, 3.3, 1.2, 10e-15)
    assert bare["energy"] == loaded["energy"]


def test_second_supply_adds_its_energy():
    data = edge()
    data[4] = [-1e-3 if 1.2 * NS <= t < 1.4 * NS else 0.0 for t in data[0]]
    one = C.measure_edge(edge(), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    two = C.measure_edge(data, 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    assert two["energy"] - one["energy"] == pytest.approx(1.2e-3 * 0.2 * NS, rel=1e-3)


def test_last_output_crossing_counts_in_either_order():
    # A glitch before the edge is passed over, and a dip after it moves the crossing to where the output settles.
    early = [(0.3 * NS, 0.0), (0.5 * NS, 2.0), (0.7 * NS, 0.0)]
    found = C.measure_edge(edge(glitch=early), 0.2 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    assert found["delay"] == pytest.approx(0.35 * NS)
    data = edge()
    data[2] = wave([(0, 0.0), (1.2 * NS, 0.0), (1.6 * NS, 3.3), (2 * NS, 3.3), (2.2 * NS, 0.0), (2.6 * NS, 3.3),
                    (10 * NS, 3.3)], data[0])
    found = C.measure_edge(data, 0.2 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    assert found["delay"] == pytest.approx(2.4 * NS - 1.05 * NS)


def test_output_short_of_its_rail_fails_just_past_the_limit():
    C.measure_edge(edge(output_end=3.3 * 0.981), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)
    with pytest.raises(CharacterisationError, match="not within 2%"):
        C.measure_edge(edge(output_end=3.3 * 0.979), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)


def test_input_that_crosses_twice_fails():
    data = edge()
    data[1] = wave([(0, 0), (1 * NS, 0), (1.1 * NS, 1.2), (2 * NS, 1.2), (2.1 * NS, 0), (3 * NS, 0),
                    (3.1 * NS, 1.2), (10 * NS, 1.2)], data[0])
    with pytest.raises(CharacterisationError, match="2 times"):
        C.measure_edge(data, 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)


def test_run_that_ends_early_fails():
    with pytest.raises(CharacterisationError, match="ends at"):
        C.measure_edge(edge(), 0.5 * NS, 11 * NS, True, True, 1.2, 3.3, 1.2, 0.0)


# WAVEFORM FILES
HEADER = " time                v(a)                v(x)\n"


def test_waveform_file_reads_its_columns(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(HEADER + " 0 0 1\n 1e-9 1.2 0\n")
    assert C.read_waveform(path, ["v(a)", "v(x)"]) == [[0.0, 1e-9], [0.0, 1.2], [1.0, 0.0]]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n 0 0\n 1 1\n", "not time"),
    (HEADER + " 0 0 1\n 1e-9 1.2\n", "2 values"),
    (HEADER + " 0 0 1\n 1e-9 x 0\n", "cannot read"),
    (HEADER + " 0 0 1\n 1e-9 nan 0\n", "not finite"),
    (HEADER + " 0 0 1\n 0 1.2 0\n", "does not increase"),
    (HEADER + " 0 0 1\n", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        C.read_waveform(path, ["v(a)", "v(x)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no waveform"):
        C.read_waveform(tmp_path / "none.txt", ["v(a)"])


# TABLES AND CORNERS
def test_indices_rise():
    C.check_indices()


@pytest.mark.parametrize("loads", [(0.001, 0.005, 0.005), (0.005, 0.001), (0.0, 0.001), (0.001,)])
def test_index_out_of_order_fails(loads):
    with pytest.raises(CharacterisationError, match="load index"):
        C.check_indices(loads=loads)


def test_transition_index_out_of_order_fails():
    with pytest.raises(CharacterisationError, match="VDDL inputs"):
        C.check_indices(transitions={"VDDL": (0.1, 0.05)})


def test_corners_of_the_specification():
    found = C.corners()
    assert found["typ_1p20V_3p30V_25C"]["vddl"] == 1.2 and found["slow_1p08V_3p00V_125C"]["res"] == "wcs"


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 3.3\ntemp = 25\n", "lacks"),
    ("kind = 'cells'\n", "no corner"),
    ("[[corner]\n", "cannot read"),
])
def test_bad_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        C.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        C.corners(tmp_path / "none.toml")


# STIMULUS
def test_ramp_spans_the_rails():
    assert C.ramp_ns(0.6) == pytest.approx(1.0)
    starts, stop = C.windows(0.6, 10.0)
    assert starts == pytest.approx([1.0, 12.0, 23.0]) and stop == pytest.approx(34.0)


def test_arcs_of_the_cells():
    assert C.arc("HVINV_X1") == ("A", "Y", "negative_unate", "VDD")
    assert C.arc("LSCA_X1") == ("A", "X", "positive_unate", "VDDL")
    with pytest.raises(CharacterisationError):
        C.arc("HVTAP")


def test_deck_swings_a_shifter_input_to_vddl():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.deck("LSXC_X1", corner, "x.spice", C.plan("LSXC_X1"))
    assert ".param vdd=3.3 vddl=1.2 swing=1.2" in text and "Vvddl VDDL 0 {vddl}" in text
    assert text.count("reset\n") == 50 and "wrdata leakage.txt" in text
    inverter = C.deck("HVINV_X1", corner, "x.spice", C.plan("HVINV_X1"))
    assert "swing=3.3" in inverter and "VDDL" not in inverter
