from pathlib import Path

import numpy as np
import pytest

from tools.edges import crossings
from tools.measure_error import MeasureError
from tools.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_file():
    waves = read_wrdata(CASES / "clock_wrdata.txt", ["v(in)", "v(out)"])
    assert list(waves) == ["time", "v(in)", "v(out)"]
    assert waves["time"].size == 201
    assert waves["time"][-1] == pytest.approx(500e-12, rel=1e-9, abs=0)

    # the source ramps 0 to 0.7 V in 15 ps from 50 ps, so crosses 0.35 V mid-ramp
    rises = crossings(waves["time"], waves["v(in)"], 0.35, "rise")
    falls = crossings(waves["time"], waves["v(in)"], 0.35, "fall")
    np.testing.assert_allclose(rises, [57.5e-12, 307.5e-12], atol=1e-15)
    np.testing.assert_allclose(falls, [182.5e-12, 432.5e-12], atol=1e-15)

    # the 200 ohm and 20 fF load delays the output by a few ps
    delay = crossings(waves["time"], waves["v(out)"], 0.35, "rise") - rises
    assert np.all((delay > 1e-12) & (delay < 6e-12))


def test_missing_file():
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(CASES / "absent.txt")


def test_missing_vector():
    with pytest.raises(MeasureError, match="v\\(clkout\\) not in file"):
        read_wrdata(CASES / "clock_wrdata.txt", ["v(in)", "v(clkout)"])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "header"),
    ("garbled_number.txt", "line 3 .*not a number"),
    ("ragged_row.txt", "line 3 has 2 columns"),
    ("time_not_increasing.txt", "does not increase at line 4"),
])
def test_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_repeated_time_keeps_last_row():
    # an event breakpoint of a mixed-mode run writes the same time point more than once
    waves = read_wrdata(CASES / "repeated_time.txt")
    np.testing.assert_allclose(waves["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(waves["v(in)"], [0.0, 0.2, 0.3])
    np.testing.assert_allclose(waves["v(out)"], [0.0, 5e-3, 9e-3])
