import re
from pathlib import Path

from benches.deck import off_plates

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"


def nodes_of(cell):
    text = (CIRCUITS / f"{cell}.sp").read_text()
    return {name for line in text.splitlines() if line[:1] in "CNR" for name in line.split()[1:3]}


def test_off_plates_follow_the_codes():
    plates = off_plates(0b01010, 0b01100010)
    # band bits 0, 2 and 4 off: eight ring nodes and eight replica nodes each
    assert sum(p.startswith("xtop.xring.b") for p in plates) == 3 * 8
    assert sum(p.startswith("xtop.xinjgen.") for p in plates) == 3 * 8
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


def test_every_plate_set_to_vdd_has_its_pull_up():
    pulled = set()
    for cell in ("ring", "injgen"):
        for line in (CIRCUITS / f"{cell}.sp").read_text().splitlines():
            fields = line.split()
            if line.startswith("R") and fields[2] == "vdd":
                pulled.add((cell, fields[1]))
    for plate in off_plates(0, 0):
        cell, node = re.match(r"xtop\.x(\w+)\.(\w+)$", plate).groups()
        assert (cell, node) in pulled, plate
