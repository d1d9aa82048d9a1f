import pytest

from relevo import characterise as C
from relevo.cells.pins import HV, HV_OUT, CellPins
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
    assert C.edge_window(0.6, 10.0) == pytest.approx((1.0, 12.0))


def test_arcs_of_the_cells():
    assert C.arc("HVINV_X1") == ("A", "Y", "negative_unate", "VDD")
    assert C.arc("HVINV_X4") == ("A", "Y", "negative_unate", "VDD")
    assert C.arc("HVBUF_X2") == ("A", "X", "positive_unate", "VDD")
    assert C.arc("LSCA_X1") == ("A", "X", "positive_unate", "VDDL")
    for cell in ("HVTAP", "HVTIEHI"):
        with pytest.raises(CharacterisationError):
            C.arc(cell)


# TIE CELLS
def test_tie_cells_are_constants():
    assert C.constant("HVTIEHI") == ("L_HI", True)
    assert C.constant("HVTIELO") == ("L_LO", False)
    assert C.constant("HVINV_X1") is None and C.constant("HVTAP") is None
    assert C.plan("HVTIEHI") == []


def test_constant_with_an_input_fails(monkeypatch):
    monkeypatch.setitem(C.CELLS, "HVTIEHI", CellPins({"A": HV, "L_HI": HV_OUT}, "1'b1"))
    with pytest.raises(CharacterisationError, match="no input"):
        C.constant("HVTIEHI")


def test_tie_deck_is_one_operating_point():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.tie_deck("HVTIELO", corner, "x.spice", ["L_LO", "VDD", "VSS"])
    assert "Xdut L_LO VDD VSS HVTIELO" in text and "tran" not in text and text.count("\nop\n") == 1
    assert "let power = -3.3*i(vvdd)" in text and 'echo "leakage tie $&output $&power"' in text
    with pytest.raises(CharacterisationError, match="are not"):
        C.tie_deck("HVTIELO", corner, "x.spice", ["L_HI", "VDD", "VSS"])


@pytest.mark.parametrize("cell, log, power", [
    ("HVTIEHI", "leakage tie 3.3 2.5e-13\n", 0.25),
    ("HVTIELO", "leakage tie 0 -0.9e-15\n", 0.0),
    ("HVTIELO", "leakage tie 0 0.9e-15\n", 0.0),
])
def test_tie_leakage(tmp_path, cell, log, power):
    (tmp_path / "run.log").write_text(log)
    figures = C.characterise(cell, C.corners()["typ_1p20V_3p30V_25C"], tmp_path)
    assert figures["arcs"] == [] and figures["capacitance"] == {}
    assert figures["leakage"] == [{"power_pw": pytest.approx(power)}]


@pytest.mark.parametrize("cell, log, message", [
    ("HVTIEHI", "leakage tie 0 1e-13\n", "sits at 0 V, not 3.3 V"),
    ("HVTIELO", "leakage tie 3.3 1e-13\n", "sits at 3.3 V, not 0 V"),
    ("HVTIELO", "leakage tie 0 -1.1e-15\n", "negative"),
    ("HVTIELO", "noise\n", "no leakage with the input tie"),
    ("HVTIELO", "leakage tie 0\n", "cannot read"),
])
def test_bad_tie_leakage_fails(tmp_path, cell, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(CharacterisationError, match=message):
        C.characterise(cell, C.corners()["typ_1p20V_3p30V_25C"], tmp_path)


def test_tie_without_a_log_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read the run's log"):
        C.characterise("HVTIEHI", C.corners()["typ_1p20V_3p30V_25C"], tmp_path)


def test_deck_swings_a_shifter_input_to_vddl():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.deck("LSXC_X1", corner, "x.spice", C.plan("LSXC_X1"))
    assert ".param vdd=3.3 vddl=1.2" in text and "Vvddl VDDL 0 PWL(0 {vddl*flat} {up} {vddl})" in text
    assert "alterparam second = 1.2\n" in text and "alterparam second = 3.3" not in text
    assert text.count("tran ") == 100 and text.count("\nop\n") == 0   # leakage comes from the two long runs
    assert "wrdata tail_fall.txt v(a) v(x) i(vvdd) i(vvddl) i(vin)" in text
    inverter = C.deck("HVINV_X1", corner, "x.spice", C.plan("HVINV_X1"))
    assert "alterparam second = 3.3" in inverter and "VDDL" not in inverter


def test_tail_runs_power_up_before_their_edge_and_points_start_powered():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.deck("LSCA_X1", corner, "x.spice", C.plan("LSCA_X1"))
    runs = text.split("reset\n")
    point, tail = runs[1], runs[-1]
    assert "alterparam flat = 1" in runs[0] and "alterparam edge = 1n" in runs[0] and "alterparam up = 0.5n" in runs[0]
    assert "tail_fall.txt" in tail and "tail_fall.txt" not in point
    before_tail = runs[-2]
    assert "alterparam flat = 0" in before_tail and "alterparam up = 10000n" in before_tail
    assert "alterparam edge = 100000n" in before_tail
    assert "Vin A 0 PWL(0 {first*flat} {up} {first} {edge} {first} {edge+ramp} {second})" in text
    # the tail's window starts at its edge, 90 us after the supplies are up
    assert C.edge_window(0.6, C.TAIL_NS) == pytest.approx((1e5, 1e5 + 1.0 + 1e7))
    assert C.edge_window(0.6, C.TAIL_NS - 1) == pytest.approx((1.0, 1.0 + 1.0 + 1e7 - 1))


def test_deck_follows_the_netlists_port_order():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.deck("LSXC_X1", corner, "x.spice", C.plan("LSXC_X1")[:1], ["VDD", "A", "VSS", "X", "VDDL"])
    assert "Xdut VDD A VSS X VDDL LSXC_X1" in text
    with pytest.raises(CharacterisationError, match="are not"):
        C.deck("LSXC_X1", corner, "x.spice", C.plan("LSXC_X1")[:1], ["A", "X", "VDD", "VSS"])
    with pytest.raises(CharacterisationError, match="are not"):
        C.deck("LSXC_X1", corner, "x.spice", C.plan("LSXC_X1")[:1], ["A", "X", "VDD", "VDDL", "VSS", "B"])


def test_ports_are_read_from_the_subcircuit(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt OTHER A B\n.ends\n.SUBCKT lsxc_x1 VDD A X VDDL VSS\n.ends\n")
    assert C.netlist_ports(path, "LSXC_X1") == ["VDD", "A", "X", "VDDL", "VSS"]
    with pytest.raises(CharacterisationError, match="no subcircuit"):
        C.netlist_ports(path, "LSCA_X1")
    with pytest.raises(CharacterisationError, match="cannot read"):
        C.netlist_ports(tmp_path / "none.spice", "LSXC_X1")


def test_the_smallest_transitions_keep_the_time_step_under_half_of_them():
    corner = C.corners()["typ_1p20V_3p30V_25C"]
    text = C.deck("HVINV_X1", corner, "x.spice", C.plan("HVINV_X1")[:1])
    assert "tran 0.15p 21.005n 0 1.5p" in text


# LEAKAGE
def test_leakage_of_each_state():
    log = "noise\nleakage low 3.3 1.5E-12\nleakage high 1e-9 2.5E-12\n"
    assert C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False}) == {"low": 1.5e-12, "high": 2.5e-12}
    swapped = "leakage high 1e-9 1.5E-12\nleakage low 3.3 2.5E-12\n"
    assert C.leakage(swapped, ("low", "high"), 3.3, {"low": True, "high": False}) == {"low": 2.5e-12,
                                                                                       "high": 1.5e-12}


@pytest.mark.parametrize("log, message", [
    ("leakage low 3.3 1e-12\n", "no leakage with the input high"),
    ("leakage low 3.3 1e-12\nleakage low 3.3 1e-12\nleakage high 0 1e-12\n", "cannot read"),
    ("leakage low 3.3\nleakage high 0 1e-12\n", "cannot read"),
    ("leakage low 3.3 x\nleakage high 0 1e-12\n", "cannot read"),
    ("leakage low 3.3 nan\nleakage high 0 1e-12\n", "not finite"),
    ("leakage low 3.3 -1e-12\nleakage high 0 1e-12\n", "negative"),
    ("leakage low 3.22 1e-12\nleakage high 0 1e-12\n", "sits at 3.22 V"),
])
def test_bad_leakage_fails(log, message):
    with pytest.raises(CharacterisationError, match=message):
        C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False})


@pytest.mark.parametrize("power, found", [(-0.9e-15, 0.0), (0.9e-15, 0.0), (1.1e-15, 1.1e-15)])
def test_floor_reads_noise_about_zero_as_no_leakage(power, found):
    log = f"leakage low 3.3 {power}\nleakage high 0 1e-12\n"
    assert C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False}, 1e-15)["low"] == found


def test_below_the_floor_fails():
    log = "leakage low 3.3 -1.1e-15\nleakage high 0 1e-12\n"
    with pytest.raises(CharacterisationError, match="negative"):
        C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False}, 1e-15)


def test_logic_cells_take_no_floor():
    log = "leakage low 3.3 -0.9e-15\nleakage high 0 0.9e-15\n"
    with pytest.raises(CharacterisationError, match="negative"):
        C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False})
    assert C.leakage(log.replace("-0.9e-15", "0"), ("low", "high"), 3.3, {"low": True, "high": False}) == {
        "low": 0.0, "high": 0.9e-15}


def test_output_just_inside_its_rail_passes():
    log = "leakage low 3.24 1e-12\nleakage high 0.06 1e-12\n"
    assert C.leakage(log, ("low", "high"), 3.3, {"low": True, "high": False})["high"] == 1e-12


def test_tail_is_the_excess_over_the_runs_end():
    times = [k * 1e-6 for k in range(101)]
    current = [-1e-6 if t < 10e-6 else -1e-9 for t in times]
    data = [times, [0.0] * 101, [0.0] * 101, current, None, [0.0] * 101]
    beyond = C.tail(data, 0.0, 100e-6, 3.3, 1.2)
    excess = 3.3 * (1e-6 - 1e-9)
    assert beyond(5e-6) == pytest.approx(excess * 5e-6 + excess * 0.5e-6, rel=1e-9)
    assert beyond(20e-6) == pytest.approx(0.0, abs=1e-24)
    assert beyond(200e-6) == 0.0
    with pytest.raises(CharacterisationError, match="ends at"):
        C.tail(data, 0.0, 101e-6, 3.3, 1.2)


def long_run(output=3.3, vdd_current=-2e-12, vddl_current=-1e-12, input_current=-0.5e-12, level=1.2):
    """A tail run of 100 us whose edge is long over: each supply's current and the input source's are steady."""
    times = [k * 1e-6 for k in range(101)]
    return [times, [level] * 101, [output] * 101, [vdd_current] * 101, [vddl_current] * 101,
            [input_current] * 101]


def test_leakage_is_the_power_of_every_source_at_the_end_of_the_long_run():
    rest = C.settled_rest(long_run(), 0.0, 100e-6, 3.3, 1.2, True)
    assert rest == pytest.approx(3.3 * 2e-12 + 1.2 * 1e-12 + 1.2 * 0.5e-12, rel=1e-9)
    # a cell without VDDL and an output at 0 V
    data = long_run(output=0.0)
    data[4] = None
    assert C.settled_rest(data, 0.0, 100e-6, 3.3, 1.2, False) == pytest.approx(3.3 * 2e-12 + 1.2 * 0.5e-12)


def test_leakage_is_read_before_the_runs_end_and_not_over_the_edge():
    data = long_run()
    # 10 nW until 50 us, then 6.6 pW from VDD: the guard of 1 % reads 99 us
    data[3] = [-3e-9 if k < 50 else -2e-12 for k in range(101)]
    data[4] = [0.0] * 101
    data[5] = [0.0] * 101
    assert C.settled_rest(data, 0.0, 100e-6, 3.3, 1.2, True) == pytest.approx(6.6e-12)
    data[3] = [-2e-12 if k < 50 else -3e-9 for k in range(101)]
    assert C.settled_rest(data, 0.0, 100e-6, 3.3, 1.2, True) == pytest.approx(9.9e-9)


@pytest.mark.parametrize("data, high, message", [
    (long_run(output=3.3 - 0.067), True, "sits at 3.233 V, not 3.3 V"),
    (long_run(output=0.067), False, "sits at 0.067 V, not 0 V"),
    (long_run(output=3.3), False, "not 0 V"),
    (long_run(vdd_current=1e-12, vddl_current=0.0, input_current=0.0), True, "negative"),
    (long_run(vdd_current=float("nan")), True, "not finite"),
])
def test_bad_end_of_the_long_run_fails(data, high, message):
    with pytest.raises(CharacterisationError, match=message):
        C.settled_rest(data, 0.0, 100e-6, 3.3, 1.2, high)


def test_output_just_inside_its_rail_limit_at_the_runs_end_passes():
    assert C.settled_rest(long_run(output=3.3 - 0.065), 0.0, 100e-6, 3.3, 1.2, True) > 0


def test_long_run_that_ends_early_fails():
    with pytest.raises(CharacterisationError, match="ends at"):
        C.settled_rest(long_run(), 0.0, 101e-6, 3.3, 1.2, True)


def test_output_not_at_its_rail_before_the_edge_fails():
    data = edge()
    data[2] = [value + 0.07 for value in data[2]]
    with pytest.raises(CharacterisationError, match="starts at"):
        C.measure_edge(data, 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0)


def test_energy_takes_the_given_rest_power():
    found = C.measure_edge(edge(), 0.5 * NS, 10 * NS, True, True, 1.2, 3.3, 1.2, 0.0, rest=0.0)
    assert found["energy"] == pytest.approx(3.3e-3 * 0.2 * NS + 3.3e-9 * 9.3 * NS, rel=1e-6)


# BUDGET
def test_estimate_puts_the_longest_runs_first():
    assert C.estimate([100, 20, 20, 5, 5, 5], 2) == 100
    assert C.estimate([5, 5, 5, 20, 20, 100], 2) == 100
    assert C.estimate([60, 50, 40], 2) == 90
    assert C.estimate([40, 50, 60], 8) == 60
    with pytest.raises(CharacterisationError):
        C.estimate([1], 0)
