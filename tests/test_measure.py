import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
REF = 4e-9


def write_clock(path, skew=1e-12, duty=0.5):
    # 4 GHz trapezoid clock, edges moved by a sinusoid at the reference rate
    t = np.arange(0, 12 * REF, 0.5e-12)
    shift = skew * np.sin(2 * np.pi * t / REF)
    phase = ((t - shift) / PERIOD) % 1.0
    up = np.clip(phase / 0.06, 0, 1)
    down = np.clip((phase - duty) / 0.06, 0, 1)
    v = 0.7 * (up - down)
    np.savetxt(path, np.column_stack([t, v]), fmt="%.8e", header="time v(clkout)", comments=" ")
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_prints_figures(tmp_path):
    path = write_clock(tmp_path / "clock.txt")
    code, figures, _ = run(path, "--clock", "v(clkout)", "--period", PERIOD, "--ref", REF,
                           "--from", 1e-9, "--window-periods", 10)
    assert code == 0
    assert figures["edges"] == 160
    assert figures["freq_hz"] == pytest.approx(4e9, rel=1e-4)
    assert figures["ref_spur_dbc"] == pytest.approx(-38.0, abs=0.3)
    assert figures["lock_error_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1.5)


def test_short_low_time(tmp_path):
    path = write_clock(tmp_path / "clock.txt", skew=0, duty=0.6)
    code, figures, _ = run(path, "--clock", "v(clkout)", "--period", PERIOD, "--from", 1e-9)
    assert code == 0
    assert figures["min_pulse_pct"] == pytest.approx(40, abs=0.1)
    assert figures["min_pulse_high"] == 0


def test_fails_on_missing_vector(tmp_path):
    path = write_clock(tmp_path / "clock.txt")
    code, figures, message = run(path, "--clock", "v(out)", "--period", PERIOD)
    assert code == 2
    assert not figures
    assert "v(out) not in file" in message
