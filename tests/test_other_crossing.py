import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def build(tmp_path, patch=None):
    """The logic bench compiled on the product's logic, or on a copy with a fault patch applied."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if patch is not None:
        shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
        subprocess.run(["git", "apply", str(ROOT / "tests/faults" / patch)], cwd=tmp_path, check=True)
        sources = sorted((tmp_path / "rtl").glob("*.sv"))
    image = tmp_path / "tb_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_logic", "-o", str(image),
                    str(ROOT / "tests/logic/tb_logic.sv")] + [str(path) for path in sources], check=True)
    return image


def run_case(image, case, start_ps, corner="tt"):
    output = subprocess.run(["vvp", "-n", str(image), f"+case={case}", f"+corner={corner}", "+word=16.0",
                             f"+displace_ps={start_ps}"], check=True, capture_output=True, text=True).stdout
    if not re.search(r"^DONE$", output, re.MULTILINE):
        raise AssertionError(f"the bench did not finish:\n{output}")
    results = dict(re.findall(r"^RESULT (\S+) (.*)$", output, re.MULTILINE))
    return results, re.findall(r"^ERROR: (.*)$", output, re.MULTILINE)


def test_start_at_the_other_crossing_is_relabelled(tmp_path):
    results, errors = run_case(build(tmp_path), "other_start", 110)
    assert errors == []
    assert int(results["relabels"]) == 1
    assert float(results["other_lock_us"]) < 5.0
    assert int(results["tracker_against"]) == 0


def test_pointer_that_ignores_the_relabel_never_locks(tmp_path):
    results, errors = run_case(build(tmp_path, "relabel_ignored.patch"), "other_start", 110)
    assert "other_lock_us" not in results
    assert any(error.startswith("no lock after the move to 110.0 ps") for error in errors)


def test_ungated_tracker_pushes_against_the_kick(tmp_path):
    results, errors = run_case(build(tmp_path, "tracker_ungated.patch"), "other_start", 70)
    assert int(results["tracker_against"]) > 10
    assert any("tracker updates against the injection" in error for error in errors)
