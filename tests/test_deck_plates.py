import re
from pathlib import Path

import pytest

from benches.deck import BenchError, off_plates, plate_rest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"


def nodes_of(cell):
    text = (CIRCUITS / f"{cell}.sp").read_text()
    return {name for line in text.splitlines() if line[:1] in "CNR" for name in line.split()[1:3]}


def test_off_plates_follow_the_codes():
    plates = off_plates(0b01010, 0b01100010)
    # band bits 0, 2 and 4 off: eight ring nodes and ten replica nodes each
    assert sum(p.startswith("xtop.xring.b") for p in plates) == 3 * 8
    assert sum(p.startswith("xtop.xinjgen.") for p in plates) == 3 * 10
    # fine bits 0, 2, 3, 4 and 7 off
    assert sum(p.startswith("xtop.xring.f") for p in plates) == 5 * 8
    assert "xtop.xring.b0_0" in plates and "xtop.xring.b0_1" not in plates
    assert "xtop.xring.f7_7" in plates and "xtop.xring.f7_6" not in plates


def test_every_code_on_leaves_no_plate():
    assert off_plates(31, 255) == []


def test_plate_names_exist_in_the_circuits():
    ring, injgen = nodes_of("ring"), nodes_of("injgen")
    for plate in off_plates(0, 0):
        cell, node = re.match(r"xtop\.x(\w+)\.(\w+)$", plate).groups()
        assert node in {"ring": ring, "injgen": injgen}[cell], plate


def held_plates(cell):
    """Plates with a pull-up to vdd, or with a divider from a PMOS-held bias line to vss."""
    lines = [line.split() for line in (CIRCUITS / f"{cell}.sp").read_text().splitlines()]
    held_lines = {fields[1] for fields in lines if fields[:1] and fields[0].startswith("N")
                  and "pmos" in fields[5] and fields[3] == "vdd" and fields[2].startswith(("band", "fine"))}
    up, down = set(), set()
    for fields in lines:
        if fields[:1] and fields[0].startswith("R"):
            if fields[2] == "vdd" or fields[2] in held_lines:
                up.add(fields[1])
            elif fields[2] == "vss":
                down.add(fields[1])
    return up, up & down


def test_every_plate_set_by_a_bench_has_its_bias():
    for plate in off_plates(0, 0):
        cell, node = re.match(r"xtop\.x(\w+)\.(\w+)$", plate).groups()
        held, _ = held_plates(cell)
        assert node in held, plate


def test_ring_plates_sit_between_equal_resistors():
    _, divided = held_plates("ring")
    plates = {plate.split(".")[-1] for plate in off_plates(0, 0) if ".xring." in plate}
    assert divided == plates
    values = {}
    for line in (CIRCUITS / "ring.sp").read_text().splitlines():
        fields = line.split()
        if fields[:1] and fields[0].startswith("R") and fields[1] in plates:
            values.setdefault(fields[1], []).append(fields[3])
    assert all(len(pair) == 2 and pair[0] == pair[1] for pair in values.values())


def test_plate_rest_follows_the_bias_in_the_circuits():
    vdd = 0.7
    for plate in off_plates(0, 0):
        cell, node = re.match(r"xtop\.x(\w+)\.(\w+)$", plate).groups()
        _, divided = held_plates(cell)
        expected = vdd / 2 if node in divided else vdd
        assert plate_rest(plate, vdd) == pytest.approx(expected, abs=1e-12), plate


def test_plate_rest_of_an_unknown_cell_fails():
    with pytest.raises(BenchError):
        plate_rest("xtop.xoutbuf.b0_0", 0.7)
