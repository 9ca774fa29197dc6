import numpy as np
import pytest

from benches import divider
from benches.deck import BenchError

PS = 1e-12
VDD = 0.7

# ring edges every 100 ps; the reset releases at 150 ps, so the edge at 100 ps is not counted
EDGES = np.arange(1, 11) * 100 * PS
RELEASED = 150 * PS


def bit(time, changes, start=0.0):
    """Rail-to-rail level that toggles at each change time."""
    level = np.full(time.shape, start)
    for change in changes:
        level = np.where(time >= change, VDD - level, level)
    return level


def wave(spre0, spre1):
    # 1 ps grid with every change half way between samples, so settle lands on a whole ps
    time = np.arange(0, 1001) * PS
    return {"time": time, "v(spre0)": bit(time, [c * PS for c in spre0]),
            "v(spre1)": bit(time, [c * PS for c in spre1])}


# COMPARE

def test_count_and_phase_from_release():
    tsam = np.array([180, 250, 450, 550, 620, 780, 960]) * PS
    states = [0, 1, 3, 0, 1, 2, 0]
    rows = divider.compare(EDGES, tsam, states, RELEASED)

    expected = [0, 1, 3, 0, 1, 2, 0]
    assert [row[2] for row in rows] == expected
    assert [row[3] for row in rows] == states
    np.testing.assert_allclose([row[0] for row in rows], tsam, rtol=0, atol=0)

    # phase runs from the fourth and eighth counted edges, not from the latest one
    phases = [row[1] for row in rows]
    assert phases[:3] == [None, None, None]
    np.testing.assert_allclose(phases[3:], np.array([50, 120, 280, 60]) * PS, rtol=0, atol=1e-18)


def test_rows_follow_tsam_order():
    rows = divider.compare(EDGES, np.array([780, 250]) * PS, [3, 2], RELEASED)
    assert [(row[2], row[3]) for row in rows] == [(2, 3), (1, 2)]
    assert rows[0][1] == pytest.approx(280 * PS, abs=1e-18)
    assert rows[1][1] is None


def test_later_release_shifts_the_count():
    rows = divider.compare(EDGES, np.array([450, 550]) * PS, [0, 0], 250 * PS)
    assert [row[2] for row in rows] == [2, 3]


def test_edges_need_not_be_an_array():
    rows = divider.compare(list(EDGES), [550 * PS], [0], RELEASED)
    assert rows[0][2] == 0
    assert rows[0][1] == pytest.approx(50 * PS, abs=1e-18)


@pytest.mark.parametrize("edges, released", [
    (EDGES, 1001 * PS),
    (np.array([]), RELEASED),
    (EDGES, float("nan")),
])
def test_no_edge_after_release_raises(edges, released):
    with pytest.raises(BenchError):
        divider.compare(edges, [550 * PS], [0], released)


@pytest.mark.parametrize("edges, tsam, states", [
    pytest.param(EDGES, [], []),
    pytest.param(EDGES, [float("nan")], [0]),
    pytest.param(np.where(EDGES == 300 * PS, np.nan, EDGES), [550 * PS], [0]),
    pytest.param(EDGES, [250 * PS, 550 * PS], [1]),
])
def test_garbled_compare_input_raises(edges, tsam, states):
    with pytest.raises(Exception):
        divider.compare(edges, tsam, states, RELEASED)


# READ STATES

def test_states_and_settle():
    # S = 1, then 2, then 3; spre0 settles last in the second step, a spre1 glitch in the third
    data = wave(spre0=[130.5, 460.5, 725.5, 995.5], spre1=[420.5, 710.5, 780.5])
    tsam = np.array([100, 400, 700]) * PS
    ends = np.array([400, 700, 1000]) * PS
    states, settle = divider.read_states(data, tsam, ends, VDD)

    assert states == [1, 2, 3]
    np.testing.assert_allclose(settle, np.array([31, 61, 81]) * PS, rtol=0, atol=1e-18)


def test_bits_are_not_swapped():
    data = wave(spre0=[], spre1=[200.5])
    states, _ = divider.read_states(data, [100 * PS, 300 * PS], [150 * PS, 400 * PS], VDD)
    assert states == [0, 2]

    data = wave(spre0=[200.5], spre1=[])
    states, _ = divider.read_states(data, [100 * PS, 300 * PS], [150 * PS, 400 * PS], VDD)
    assert states == [0, 1]


def test_quiet_step_settles_at_zero():
    data = wave(spre0=[50.5], spre1=[60.5])
    states, settle = divider.read_states(data, [100 * PS], [400 * PS], VDD)
    assert states == [3]
    assert settle == [0.0]


def test_last_10_ps_before_the_end_are_ignored():
    # a change 8 ps before the end is neither read nor counted as settling
    data = wave(spre0=[150.5, 391.5], spre1=[])
    states, settle = divider.read_states(data, [100 * PS], [400 * PS], VDD)
    assert states == [1]
    assert settle[0] == pytest.approx(51 * PS, abs=1e-18)

    # one 12 ps before the end is both
    data = wave(spre0=[150.5, 387.5], spre1=[])
    states, settle = divider.read_states(data, [100 * PS], [400 * PS], VDD)
    assert states == [0]
    assert settle[0] == pytest.approx(288 * PS, abs=1e-18)


def test_threshold_is_half_supply():
    time = np.arange(0, 501) * PS
    data = {"time": time, "v(spre0)": np.full(time.shape, 0.4), "v(spre1)": np.full(time.shape, 0.3)}
    assert divider.read_states(data, [100 * PS], [400 * PS], 0.7)[0] == [1]
    assert divider.read_states(data, [100 * PS], [400 * PS], 0.5)[0] == [3]
    assert divider.read_states(data, [100 * PS], [400 * PS], 0.9)[0] == [0]


def test_missing_wave_data_raises():
    empty = {"time": np.array([]), "v(spre0)": np.array([]), "v(spre1)": np.array([])}
    with pytest.raises(IndexError):
        divider.read_states(empty, [100 * PS], [400 * PS], VDD)

    data = wave(spre0=[], spre1=[])
    with pytest.raises(KeyError):
        divider.read_states({"time": data["time"], "v(spre0)": data["v(spre0)"]}, [100 * PS], [400 * PS], VDD)

    # an end past the last sample
    with pytest.raises(IndexError):
        divider.read_states(data, [100 * PS], [1100 * PS], VDD)

    with pytest.raises(BenchError, match="not a number"):
        divider.read_states(data, [100 * PS], [float("nan")], VDD)


def nan_at_read(data):
    data["v(spre1)"][385:396] = np.nan
    return data


@pytest.mark.parametrize("data, tsam, ends, vdd", [
    pytest.param(wave([], []), [], [], VDD),
    pytest.param(nan_at_read(wave([], [])), [100 * PS], [400 * PS], VDD),
    pytest.param(wave([], [200.5]), [100 * PS], [400 * PS], float("nan")),
    pytest.param(wave([200.5], []), [float("nan")], [400 * PS], VDD),
    pytest.param(wave([], []), [100 * PS, 400 * PS], [400 * PS], VDD),
])
def test_garbled_read_input_raises(data, tsam, ends, vdd):
    with pytest.raises(Exception):
        divider.read_states(data, tsam, ends, vdd)


# CROSSINGS

@pytest.fixture
def kit(tmp_path, monkeypatch):
    cards = tmp_path / "asap7/models/ngspice"
    cards.mkdir(parents=True)
    for process in ("TT", "SS", "FF"):
        (cards / f"7nm_{process}.pm").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def header_values(header):
    temp = next(line.split()[1] for line in header.splitlines() if line.startswith(".temp"))
    param = next(line for line in header.splitlines() if line.startswith(".param"))
    values = dict(item.split("=") for item in param.split()[1:])
    return float(temp), {key: float(value) for key, value in values.items()}


def test_named_corner_is_unchanged_without_crossing(kit, tmp_path):
    env = divider.corner_env("ss", tmp_path / "ss")
    assert env["vdd"] == 0.665 and env["temp"] == 125
    assert env["dir"] == tmp_path / "ss"
    assert "7nm_SS.pm" in env["header"]
    assert header_values(env["header"]) == (125, {"vdd": 0.665, "cfac": 1.15, "rfac": 1.15})
    assert divider.crossing_label("ss", {}) == "ss"
    assert divider.crossing([]) == {} and divider.crossing(None) == {}


def test_crossing_sits_on_top_of_the_corner(kit, tmp_path):
    at = divider.crossing(["temp=125", "vdd=0.665"])
    env = divider.corner_env("ff", tmp_path, at)
    assert env["vdd"] == 0.665 and env["temp"] == 125
    assert "7nm_FF.pm" in env["header"]
    assert header_values(env["header"]) == (125, {"vdd": 0.665, "cfac": 0.85, "rfac": 0.85})
    assert divider.crossing_label("ff", at) == "ff_temp_125_vdd_0.665"


def test_passives_cross_one_at_a_time(kit, tmp_path):
    env = divider.corner_env("ss", tmp_path, divider.crossing(["cfac=0.85"]))
    assert header_values(env["header"]) == (125, {"vdd": 0.665, "cfac": 0.85, "rfac": 1.15})
    env = divider.corner_env("ss", tmp_path, divider.crossing(["rfac=0.85"]))
    assert header_values(env["header"]) == (125, {"vdd": 0.665, "cfac": 1.15, "rfac": 0.85})

    # the corner table itself is left alone for the next corner
    env = divider.corner_env("ss", tmp_path)
    assert header_values(env["header"]) == (125, {"vdd": 0.665, "cfac": 1.15, "rfac": 1.15})


def test_negative_temperature(kit, tmp_path):
    env = divider.corner_env("ss", tmp_path, divider.crossing(["temp=-40"]))
    assert env["temp"] == -40 and env["vdd"] == 0.665
    assert divider.crossing_label("ss", {"temp": -40.0}) == "ss_temp_-40"


@pytest.mark.parametrize("settings", [
    ["temp"], ["temp="], ["=125"], ["temp=hot"], ["temp=nan"], ["vdd=inf"],
    ["temp=125", "temp=-40"], ["vdd=0.665,0.735"],
])
def test_garbled_crossing_raises(settings):
    with pytest.raises(BenchError):
        divider.crossing(settings)


def test_unknown_crossing_name_raises(kit, tmp_path):
    with pytest.raises(BenchError, match="corner parameter"):
        divider.corner_env("tt", tmp_path, {"wire": 2.0})
    with pytest.raises(BenchError, match="not in"):
        divider.corner_env("nokit", tmp_path, {"temp": 25.0})
