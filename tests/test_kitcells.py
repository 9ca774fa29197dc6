import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "kitcells.py"
CASES = Path(__file__).resolve().parent / "cases"


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def kit_file():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    assert path.is_file(), f"{path} is missing"
    return path


def test_inverter_converted(kit_file, tmp_path):
    output = tmp_path / "kitcells.sp"
    result = run_tool("-k", kit_file, "-o", output, "INVx1_ASAP7_75t_R")
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert names[-1] == "INVx1_ASAP7_75t_R"
    assert "PM_INVx1_ASAP7_75t_R%A" in names
    assert "PM_INVx1_ASAP7_75t_R%Y" in names

    devices = [line for line in text.splitlines() if "mos_rvt" in line]
    assert len(devices) == 2
    for line in devices:
        assert line.startswith("NM")
        assert " W=" not in line and "nfin=3" in line


def test_default_path_from_pdk_root(kit_file, tmp_path):
    output = tmp_path / "kitcells.sp"
    result = run_tool("-o", output, "INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")
    assert result.returncode == 0, result.stderr
    assert output.read_text().count(".ends") > 2


def test_missing_cell_fails(kit_file, tmp_path):
    result = run_tool("-k", kit_file, "-o", tmp_path / "out.sp", "INVx1_ASAP7_75t_R", "NOCELLx1_ASAP7_75t_R")
    assert result.returncode != 0
    assert "NOCELLx1_ASAP7_75t_R" in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_missing_kit_file_fails(tmp_path):
    result = run_tool("-k", tmp_path / "nokit.sp", "-o", tmp_path / "out.sp", "INVx1_ASAP7_75t_R")
    assert result.returncode != 0
    assert "cannot read kit file" in result.stderr


def test_garbled_file_fails(tmp_path):
    result = run_tool("-k", CASES / "garbled_cells.sp", "-o", tmp_path / "out.sp", "INVx1_ASAP7_75t_R")
    assert result.returncode != 0
    assert "no .ends" in result.stderr
