import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

HEAD = """$timescale 1ps $end
$scope module dut $end
$var reg 4 ! count [3:0] $end
$var wire 1 " flag $end
$var parameter 32 # Margin $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b11 #
$end
"""


def dump_unknowns(tmp_path, text):
    """Unknown and checked bits from the logic bench's dump reader, or its error text."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    path = tmp_path / "dump.vcd"
    if text is not None:
        path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT / 'tests' / 'logic' / 'dump.tcl'}\n"
                      f"if {{[catch {{dump_unknowns {path}}} result]}} {{puts \"ERROR $result\"}} "
                      f"else {{puts \"COUNT $result\"}}\n")
    output = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True).stdout.strip()
    if output.startswith("COUNT "):
        return tuple(int(word) for word in output.split()[1:])
    assert output.startswith("ERROR ")
    return output


def test_clean_dump(tmp_path):
    text = HEAD + "#2\n$dumpvars\nb101 !\n1\"\n$end\n#9\n$dumpall\nb1 !\n0\"\n$end\n#10\n$dumpoff\nbx !\nx\"\n$end\n"
    assert dump_unknowns(tmp_path, text) == (0, 10)


def test_unknown_bits_are_counted_with_padding(tmp_path):
    # bx pads to the whole width, b1x1 holds one unknown bit and z counts as unknown
    text = HEAD + "#2\n$dumpvars\nbx !\n0\"\n$end\n#9\n$dumpall\nb1x1 !\nz\"\n$end\n"
    assert dump_unknowns(tmp_path, text) == (6, 10)


def test_dumpoff_is_not_read(tmp_path):
    text = HEAD + "#2\n$dumpvars\nb0 !\n0\"\n$end\n#9\n$dumpall\nb0 !\n0\"\n$end\n$dumpoff\nbx !\nx\"\n$end\n"
    assert dump_unknowns(tmp_path, text) == (0, 10)


@pytest.mark.parametrize("text", [
    None,
    "",
    HEAD.replace("$var reg 4 ! count [3:0] $end\n$var wire 1 \" flag $end\n", ""),
    HEAD + "#2\n$dumpvars\nb0 !\n0\"\n$end\n",
    HEAD + "#2\n$dumpvars\nb0 !\n$end\n#9\n$dumpall\nb0 !\n0\"\n$end\n",
    HEAD + "#2\n$dumpvars\nb0 !\n0\"\n$end\n#9\n$dumpall\nb0 !\n0\"\n",
    HEAD + "#2\n$dumpvars\nb0!\n0\"\n$end\n#9\n$dumpall\nb0 !\n0\"\n$end\n",
])
def test_missing_or_garbled_dump_fails(tmp_path, text):
    assert isinstance(dump_unknowns(tmp_path, text), str)
