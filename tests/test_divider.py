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


# RUNNING PERIOD AND PHASE GAP

def test_running_period_skips_the_edges_before_start():
    edges = np.concatenate([np.arange(0, 5) * 140 * PS, 700 * PS + np.arange(1, 11) * 143 * PS])
    assert divider.running_period(edges, 650 * PS) == pytest.approx(143 * PS, abs=1e-18)
    assert divider.running_period(edges, -1 * PS, least=4) == pytest.approx(143 * PS, abs=1e-18)


@pytest.mark.parametrize("edges, start", [
    (np.arange(1, 6) * 100 * PS, 0.0),
    (np.array([100, 200, np.nan, 400, 500, 600, 700, 800, 900]) * PS, 0.0),
    (np.arange(1, 11) * 100 * PS, float("nan")),
    (np.array([100, 200, 300, 250, 500, 600, 700, 800, 900]) * PS, 0.0),
])
def test_garbled_period_input_raises(edges, start):
    with pytest.raises(BenchError):
        divider.running_period(edges, start)


def test_gap_is_the_largest_hole():
    phases = [0, 5, 10, 15, 30, 35] + [None]
    assert divider.phase_gap(phases, 40) == pytest.approx(15)
    assert divider.phase_gap(phases[::-1], 40) == pytest.approx(15)
    # a hole of 10 is half the 20 that a factor of 2 in the spacing would leave
    assert divider.phase_gap(np.arange(0, 40, 5).tolist(), 40) == pytest.approx(5)
    assert divider.phase_gap([0, 10, 20, 25, 30, 35], 40) == pytest.approx(10)


def test_gap_wraps_at_the_cycle():
    assert divider.phase_gap([5, 10, 15, 20], 40) == pytest.approx(25)
    # a phase a little past the cycle belongs at its start
    assert divider.phase_gap([2, 10, 20, 30, 41], 40) == pytest.approx(11)


@pytest.mark.parametrize("phases, cycle", [([5], 40), ([None, None], 40), ([5, float("nan")], 40),
                                           ([5, 10], 0), ([-1, 10], 40)])
def test_garbled_gap_input_raises(phases, cycle):
    with pytest.raises(BenchError):
        divider.phase_gap(phases, cycle)


# TIE ALLOWANCE

def test_read_either_side_of_an_edge_is_a_tie():
    # edge at 500 ps; before it the count is 0 (mod 4 here 3), after it 0
    before = (498.5 * PS, None, 3, 0)     # S already stepped
    after = (501.5 * PS, None, 0, 3)      # S not yet stepped
    ties, errors = divider.judge([before, after], EDGES)
    assert ties == [before, after] and errors == []


def test_tie_allowance_hides_no_wrong_read():
    far = (503 * PS, None, 0, 3)          # 3 ps after the edge, beyond the allowance
    two_off = (501 * PS, None, 0, 2)      # next to the edge, but two counts low
    middle = (550 * PS, None, 0, 1)       # half way between edges
    before_wrong = (499 * PS, None, 3, 1)
    ties, errors = divider.judge([far, two_off, middle, before_wrong], EDGES)
    assert ties == [] and errors == [far, two_off, middle, before_wrong]


def test_matching_reads_are_neither():
    assert divider.judge([(550 * PS, None, 1, 1), (500.5 * PS, None, 0, 0)], EDGES) == ([], [])


def test_tie_needs_edges():
    with pytest.raises(BenchError):
        divider.judge([(550 * PS, None, 1, 0)], np.array([]))


# COUNT CORRECTION

def ring_snapshot(eighth):
    """Snapshot of a ring whose pair 0 crossed eighth eighths ago: pairs eighth-3 to eighth read 1."""
    return [1 if (eighth - k) % 8 < 4 else 0 for k in range(8)]


@pytest.mark.parametrize("value", range(8))
def test_eighth_decodes_every_phase(value):
    snap = ring_snapshot(value)
    assert divider.eighth(snap) == value
    assert divider.thermometer(snap)


def test_broken_snapshots():
    assert not divider.thermometer([1, 1, 1, 0, 0, 0, 0, 0])
    assert not divider.thermometer([1, 1, 0, 1, 1, 0, 0, 0])
    assert not divider.thermometer([1] * 5 + [0] * 3)
    # two runs of ones: the lowest pair that ends a run wins, as in the RTL loop
    assert divider.eighth([1, 0, 0, 1, 1, 0, 0, 0]) == 0
    assert divider.eighth([0] * 8) == 0 and divider.eighth([1] * 8) == 0
    for garbled in ([1, 0, 0], [2, 0, 0, 0, 0, 0, 0, 0]):
        with pytest.raises(BenchError):
            divider.eighth(garbled)


def test_counts_follow_pre1():
    rises = np.array([50, 100, 300, 500, 700]) * PS   # the first is before the release
    falls = np.array([200, 400, 600]) * PS
    assert divider.counts_at(250 * PS, rises, falls, 80 * PS) == (1, 1)
    assert divider.counts_at(450 * PS, rises, falls, 80 * PS) == (2, 2)
    assert divider.counts_at(550 * PS, rises, falls, 80 * PS) == (3, 2)
    assert divider.counts_at(90 * PS, rises, falls, 80 * PS) == (0, 0)
    many = np.arange(1, 41) * 100 * PS
    assert divider.counts_at(3350 * PS, many, many + 50 * PS, 0.0) == (33 % 32, 32 % 32)


def test_edges_from_each_state():
    assert divider.edges_raw(5, 4, 0) == 20
    assert divider.edges_raw(5, 5, 1) == 21
    assert divider.edges_raw(5, 5, 2) == 22
    assert divider.edges_raw(5, 4, 3) == 19
    assert divider.edges_raw(0, 31, 3) == 127
    assert divider.edges_raw(0, 31, 2) == 126


def test_correction_rule():
    # one cycle low just after pair 0 crossed: taken up
    assert divider.correct(800, 0, 784, 24) == 808
    # one cycle high just before: taken down
    assert divider.correct(815, 7, 784, 23) == 807
    # the same surprise in a middle eighth is left alone, so a wrong read stays wrong
    assert divider.correct(803, 3, 787, 24) == 803
    # small surprises are phase noise, not a count error
    assert divider.correct(805, 0, 784, 24) == 805
    assert divider.correct(810, 7, 784, 23) == 810
    # band steps are beyond the window
    assert divider.correct(795, 0, 784, 24) == 795
    # wrap at 10 bits
    assert divider.correct(1016, 0, 1000, 24) == 0


def steps_from_ring(period, times, late_edges=()):
    """Steps of an ideal ring with edges at k times period; the state steps 4 ps late after each edge,
    and at the times in late_edges it has not stepped yet."""
    rises = np.arange(1, 200) * 4 * period - 2 * period       # pre1 rises on the 1 to 2 step
    falls = rises + 2 * period
    steps = []
    for time in times:
        count = int(time // period)
        phase = 8 * time / period
        state = count % 4 if time - count * period > 4 * PS else (count - 1) % 4
        if time in late_edges:
            state = (state - 1) % 4
        rise_count, fall_count = divider.counts_at(time - period / 2, rises, falls, 0.0)
        steps.append((time, phase, rise_count, fall_count, state,
                      ring_snapshot(int(phase) % 8)))
    return steps


def test_corrected_reads_take_up_a_late_state():
    period = 200 * PS
    spacing = 2 * 4 * period + 30 * PS
    times = [5 * period + 100 * PS + k * spacing for k in range(6)]
    times[4] = times[4] - (times[4] % period) + 2 * PS      # 2 ps after an edge: state not yet stepped
    rows = divider.corrected_reads(steps_from_ring(period, times))

    assert len(rows) == 4
    raw_errors = [row[5] for row in rows]
    assert raw_errors[2] == -8 and all(abs(e) <= 1 for i, e in enumerate(raw_errors) if i != 2)
    assert all(abs(row[6]) <= 1 for row in rows)
    assert rows[2][4] == 0


def test_wrong_state_far_from_an_edge_stays_wrong():
    period = 200 * PS
    spacing = 2 * 4 * period + 30 * PS
    times = [5 * period + 100 * PS + k * spacing for k in range(6)]
    rows = divider.corrected_reads(steps_from_ring(period, times, late_edges=(times[3],)))
    assert -9 <= rows[1][5] <= -7 and rows[1][6] == rows[1][5]
    assert [abs(row[6]) <= 1 for row in rows] == [True, False, True, True]


def test_garbled_correction_input_raises():
    period = 200 * PS
    steps = steps_from_ring(period, [1100 * PS, 2800 * PS, 4500 * PS])
    with pytest.raises(BenchError):
        divider.corrected_reads(steps[:2])
    broken = list(steps)
    broken[2] = (broken[2][0], float("nan")) + broken[2][2:]
    with pytest.raises(BenchError):
        divider.corrected_reads(broken)


def test_true_phase_counts_from_the_release():
    assert divider.true_phase(EDGES, RELEASED, 250 * PS, 100 * PS) == pytest.approx(8.0 + 4.0)
    assert divider.true_phase(EDGES, RELEASED, 180 * PS, 100 * PS) == 0.0
    assert divider.true_phase(EDGES, 250 * PS, 725 * PS, 100 * PS) == pytest.approx(8 * 5 + 2.0)


def test_snapshots_read_before_each_end():
    time = np.arange(0, 1001) * PS
    data = {"time": time}
    for k in range(8):
        data[f"v(snap{k})"] = np.where(time > 500 * PS, VDD * ring_snapshot(5)[k], VDD * ring_snapshot(2)[k])
    assert divider.read_snapshots(data, [400 * PS, 900 * PS], VDD) == [ring_snapshot(2), ring_snapshot(5)]
    del data["v(snap6)"]
    with pytest.raises(KeyError):
        divider.read_snapshots(data, [400 * PS], VDD)
    data["v(snap6)"] = np.full(time.shape, np.nan)
    with pytest.raises(BenchError):
        divider.read_snapshots(data, [400 * PS], VDD)


# AGAINST THE RTL

def gray(value):
    return value ^ (value >> 1)


def detector_vectors(count=60):
    """A ring advancing 129 eighths a period, with states one step late or early next to pair 0's
    crossing, a few in middle eighths, and broken snapshots."""
    rng = np.random.default_rng(7)
    vectors = []
    for k in range(count):
        phase = 37 + 129 * k + int(rng.integers(-1, 2))
        edges, value = phase // 8, phase % 8
        state = edges % 4
        if value == 0 and k % 2:
            state = (state - 1) % 4
        elif value == 7 and k % 3 == 0:
            state = (state + 1) % 4
        elif k % 11 == 5:
            state = (state - 1) % 4
        snap = ring_snapshot(value) if k % 13 != 6 else [int(b) for b in rng.integers(0, 2, 8)]
        rise, fall = ((edges + 2) // 4) % 32, (edges // 4) % 32
        if state == 3 and edges % 4 == 0:      # early by one: the count it lands on is the next one
            rise = ((edges + 4) // 4) % 32
        vectors.append((rise, fall, state, snap))
    return vectors


def test_correction_matches_the_rtl(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed, so the RTL cannot be compared")
    root = Path(divider.__file__).resolve().parents[1]
    vectors = detector_vectors()
    lines = ["`timescale 1ps/1ps", "module tb;",
             "  logic refb = 0, rst_n = 0, hold = 0;",
             "  logic [4:0] rise_gray = 0, fall_gray = 0;",
             "  logic [1:0] spre = 0;",
             "  logic [7:0] snap = 0;",
             "  logic [2:0] eighth; logic [9:0] period_eighths; logic valid;",
             "  phase_detector dut (.*);",
             "  initial begin",
             "    #10 rst_n = 1;"]
    for rise, fall, state, snap in vectors:
        bits = "".join(str(b) for b in reversed(snap))
        lines += [f"    rise_gray = 5'd{gray(rise)}; fall_gray = 5'd{gray(fall)}; spre = 2'd{state}; snap = 8'b{bits};",
                  "    #10 refb = 1;",
                  '    #10 $display("phase %0d", dut.phase);',
                  "    #10 refb = 0;",
                  "    #10;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench = tmp_path / "tb.sv"
    bench.write_text("\n".join(lines))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb",
                    str(root / "rtl/phase_detector.sv"), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rtl = [int(line.split()[1]) for line in output.splitlines() if line.startswith("phase ")]
    assert len(rtl) == len(vectors)

    ours = []
    phase_last = advance_last = 0
    for rise, fall, state, snap in vectors:
        value = divider.eighth(snap)
        raw = (8 * divider.edges_raw(rise, fall, state) + value) % 1024
        phase = divider.correct(raw, value, phase_last, advance_last)
        advance_last, phase_last = (phase - phase_last) % 1024, phase
        ours.append(phase)
    assert ours == rtl
    # the vectors reach both corrections and leave some reads uncorrected
    raws = [(8 * divider.edges_raw(r, f, s) + divider.eighth(n)) % 1024 for r, f, s, n in vectors]
    assert any(p - q == 8 for p, q in zip(ours, raws)) and any(q - p == 8 for p, q in zip(ours, raws))


# CAPTURE ON REFB

def capture_ring(delay, period=200 * PS):
    """An ideal ring from a release at 0, with pre1 stepping delay after the ring edges 4m + 2 and 4m + 4,
    and tsam every three periods and 9 ps, so that it walks through the ring period at a steady advance."""
    edges = np.arange(1, 400) * period
    rises = edges[1::4] + delay                     # edge 4m + 2
    falls = edges[3::4] + delay                     # edge 4m + 4
    tsam = [10 * period + 1 * PS + j * (3 * period + 9 * PS) for j in range(70)]
    states = [int(t // period) % 4 for t in tsam]
    snaps = [ring_snapshot(int(8 * (t % period) / period)) for t in tsam]
    return edges, period, tsam, states, snaps, rises, falls


def expected_lead(tsam, states, period, delay):
    """Least time from the pre1 step that each read needs to its tsam: the count that states 0 and 2
    read last stepped two edges back, and the one that states 1 and 3 read three edges back. The
    first two reads seed the detector's history and are not judged."""
    return min((3 if state % 2 else 2) * period + t % period - delay
               for t, state in zip(tsam[2:], states[2:]))


def test_capture_at_tsam_reads_every_phase_right():
    edges, period, tsam, states, snaps, rises, falls = capture_ring(80 * PS)
    steps = divider.capture_steps(edges, 0.0, period, tsam, states, snaps, rises, falls, 0.0)
    assert all(abs(row[6]) <= 1 for row in divider.corrected_reads(steps))


@pytest.mark.parametrize("delay", [60 * PS, 110 * PS])
def test_largest_lead_is_two_periods_less_the_divider_delay(delay):
    edges, period, tsam, states, snaps, rises, falls = capture_ring(delay)

    def reads(lead):
        return divider.corrected_reads(divider.capture_steps(edges, 0.0, period, tsam, states, snaps,
                                                             rises, falls, lead))

    limit = divider.largest_lead(reads, period)
    expected = expected_lead(tsam, states, period, delay)
    assert 2 * period - delay < expected < 2 * period - delay + 20 * PS
    assert expected - 1 * PS <= limit <= expected
    assert any(abs(row[6]) > 2 for row in reads(limit + 5 * PS))


def test_no_lead_when_tsam_itself_is_too_early():
    edges, period, tsam, states, snaps, rises, falls = capture_ring(450 * PS)
    assert expected_lead(tsam, states, period, 450 * PS) < 0

    def reads(lead):
        return divider.corrected_reads(divider.capture_steps(edges, 0.0, period, tsam, states, snaps,
                                                             rises, falls, lead))

    assert divider.largest_lead(reads, period) is None
