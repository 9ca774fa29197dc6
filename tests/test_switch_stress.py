import subprocess

import pytest

from benches.osc import SWITCHES
from tools.measure_error import MeasureError
from tools.switch_stress import control_lines, read_extremes, save_lines, switch_stress

VDD = 0.7
PAIR = [("b0_0", "band0"), ("f3_7", "fine7")]


def log(rows):
    return "".join(f"switch {plate} {gate} {' '.join(str(v) for v in values)}\n"
                   for plate, gate, values in rows)


def test_known_answer():
    text = "time_scale = 1\n" + log([("b0_0", "band0", (0.70, 0.02, 0.70, -0.70)),
                                     ("f3_7", "fine7", (0.35, -0.07, 0.35, -0.77))])
    stress = switch_stress(read_extremes(text, PAIR), VDD)
    assert stress["drain to source"] == (pytest.approx(100.0), "b0_0")
    # an on switch: gate at vdd while its plate dips 70 mV below vss
    assert stress["drain to gate"] == (pytest.approx(110.0), "f3_7")


def test_old_pull_up_reads_high():
    # an off plate held at vdd swings up to 1.5 times vdd, as the ring did at ff and -40 C
    text = log([("b0_0", "band0", (1.02, 0.39, 1.02, 0.39)), ("f3_7", "fine7", (0.5, 0.2, 0.5, 0.2))])
    stress = switch_stress(read_extremes(text, PAIR), 0.7)
    assert stress["drain to source"][0] == pytest.approx(145.714, rel=1e-4)


def test_factor_of_two():
    values = (0.30, 0.01, 0.30, -0.60)
    single = switch_stress(read_extremes(log([(p, g, values) for p, g in PAIR]), PAIR), VDD)
    double = switch_stress(read_extremes(log([(p, g, tuple(2 * v for v in values)) for p, g in PAIR]),
                                         PAIR), VDD)
    for pair in single:
        assert double[pair][0] == pytest.approx(2 * single[pair][0])
    assert switch_stress(read_extremes(log([(p, g, values) for p, g in PAIR]), PAIR),
                         VDD / 2)["drain to gate"][0] == pytest.approx(2 * single["drain to gate"][0])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picked_in_either_order(order):
    rows = [("b0_0", "band0", (0.61, 0.0, 0.61, -0.70)), ("f3_7", "fine7", (0.66, 0.0, 0.66, -0.72))]
    stress = switch_stress(read_extremes(log([rows[i] for i in order]), PAIR), VDD)
    assert stress["drain to source"] == (pytest.approx(100 * 0.66 / VDD), "f3_7")
    assert stress["drain to gate"] == (pytest.approx(100 * 0.72 / VDD), "f3_7")


def test_negative_swing_counts_by_its_size():
    rows = [("b0_0", "band0", (0.10, -0.40, 0.10, -0.20)), ("f3_7", "fine7", (0.30, 0.0, 0.30, 0.0))]
    stress = switch_stress(read_extremes(log(rows), PAIR), VDD)
    assert stress["drain to source"] == (pytest.approx(100 * 0.40 / VDD), "b0_0")


@pytest.mark.parametrize("text", [
    "",                                                                       # no lines
    log([("b0_0", "band0", (0.7, 0.0, 0.7, -0.7))]),                          # one switch missing
    log([("b0_0", "band0", (0.7, 0.0, 0.7, -0.7))] * 2 + [("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band1", (0.7, 0.0, 0.7, -0.7)), ("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band0", (0.7, 0.0, 0.7, -0.7)), ("f9_9", "fine9", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band0", (0.7, 0.0, 0.7)), ("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band0", (0.7, 0.0, 0.7, "x")), ("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band0", (0.7, 0.0, 0.7, "nan")), ("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
    log([("b0_0", "band0", (0.0, 0.7, 0.7, -0.7)), ("f3_7", "fine7", (0.3, 0, 0.3, 0))]),
])
def test_missing_or_garbled_lines_fail(text):
    with pytest.raises(MeasureError):
        read_extremes(text, PAIR)


def test_bad_supply_or_no_switch_fails():
    extremes = read_extremes(log([(p, g, (0.3, 0.0, 0.3, -0.7)) for p, g in PAIR]), PAIR)
    with pytest.raises(MeasureError):
        switch_stress(extremes, 0.0)
    with pytest.raises(MeasureError):
        switch_stress({}, VDD)


def test_every_bank_switch_listed_once():
    plates = [plate for plate, _ in SWITCHES]
    assert len(plates) == len(set(plates)) == 8 * (5 + 8)
    assert ("b7_4", "band4") in SWITCHES and ("f0_0", "fine0") in SWITCHES


def test_deck_lines_measure_known_waveforms(tmp_path):
    # the generated save and control lines through ngspice, on plates and code lines with known
    # extremes: b0_0 peaks at 0.9 V with its gate low, f3_7 dips to -0.1 V with its gate at 0.7 V
    plates = {"b0_0": "0 0.35 1n 0.9 2n 0.35 4n 0.35", "f3_7": "0 0.35 2n 0.35 3n -0.1 4n 0.35"}
    gates = {"band0": "0 0 4n 0", "fine7": "0 0 2n 0 2.5n 0.7 4n 0.7"}
    deck = ["* switch stress lines", ".subckt stub"]
    deck += [f"v{plate} {plate} 0 PWL({points})" for plate, points in plates.items()]
    deck += [f"r{plate} {plate} 0 1k" for plate in plates]
    deck += [".ends stub", "xring stub"]
    deck += [f"v{gate} {gate} 0 PWL({points})" for gate, points in gates.items()]
    deck += [".control"] + save_lines(PAIR, "xring") + ["save v(band0) v(fine7)", "tran 10p 4n"]
    deck += control_lines(PAIR, "xring") + ["quit", ".endc", ".end", ""]
    path = tmp_path / "stress.sp"
    path.write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    extremes = read_extremes(run.stdout, PAIR)
    assert extremes["b0_0"] == pytest.approx((0.9, 0.35, 0.9, 0.35), abs=1e-4)
    assert extremes["f3_7"] == pytest.approx((0.35, -0.1, 0.35, -0.8), abs=1e-4)
    stress = switch_stress(extremes, VDD)
    assert stress["drain to gate"] == (pytest.approx(100 * 0.9 / VDD, rel=1e-4), "b0_0")
