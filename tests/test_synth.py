import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("synth", ROOT / "tests" / "rtl" / "synth.py")
synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth)

ASYNC_LOAD = """module loaded (input logic clk, rst_n, d, start, output logic q);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= start;
    else q <= d;
endmodule
"""

CONSTANT_RESET = """module loaded (input logic clk, rst_n, d, output logic q);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b1;
    else q <= d;
endmodule
"""


def stat_text(counts, name="\\ricochet_ctrl"):
    return json.dumps({"modules": {name: {"num_cells": len(counts), "num_cells_by_type": counts}}})


# THE LOGIC

def test_every_flop_of_the_logic_maps_onto_the_kit(tmp_path):
    counts, liberty = synth.synthesise(tmp_path, os.environ)
    unmapped, kit = synth.judge(counts)
    assert liberty.name == synth.LIBERTY
    assert unmapped == {}
    assert kit > 300


# KNOWN ANSWERS THROUGH YOSYS

@pytest.mark.parametrize("text, unmapped_count, kit_count", [(ASYNC_LOAD, 1, 0), (CONSTANT_RESET, 0, 1)])
def test_a_signal_reset_value_stays_unmapped(tmp_path, text, unmapped_count, kit_count):
    source = tmp_path / "loaded.sv"
    source.write_text(text)
    counts, _ = synth.synthesise(tmp_path / "build", os.environ, sources=[source], top="loaded")
    unmapped, kit = synth.judge(counts)
    assert sum(unmapped.values()) == unmapped_count
    assert kit == kit_count
    if unmapped_count:
        assert all(kind.startswith("$_ALDFF") for kind in unmapped)


# PARSING

def test_judge_counts_internal_flops_latches_and_memories():
    counts = {"$_ALDFF_PN_": 3, "$_DFF_P_": 2, "$_DLATCH_P_": 1, "$mem_v2": 1, "$_AND_": 40,
              "$_XOR_": 7, "DFFASRHQNx1_ASAP7_75t_R": 9, "DFFHQNx1_ASAP7_75t_R": 4}
    unmapped, kit = synth.judge(counts)
    assert unmapped == {"$_ALDFF_PN_": 3, "$_DFF_P_": 2, "$_DLATCH_P_": 1, "$mem_v2": 1}
    assert kit == 13


def test_cell_counts_reads_stat_json():
    counts = {"$_AND_": 5, "DFFASRHQNx1_ASAP7_75t_R": 12}
    assert synth.cell_counts(stat_text(counts)) == counts


@pytest.mark.parametrize("text", [
    "",
    "Number of cells: 12",
    json.dumps({"modules": {}}),
    json.dumps({"design": {}}),
    stat_text({}),
    stat_text({"$_AND_": 5}, name="\\other"),
    stat_text({"$_AND_": -1}),
    stat_text({"$_AND_": "5"}),
    json.dumps({"modules": {"\\ricochet_ctrl": {}, "\\other": {}}}),
])
def test_garbled_statistics_fail(text):
    with pytest.raises(synth.SynthError):
        synth.cell_counts(text)


# MISSING TOOLS AND FILES

def test_missing_yosys_fails(tmp_path):
    environ = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(synth.SynthError, match="yosys"):
        synth.synthesise(tmp_path / "build", environ)


def test_missing_liberty_fails(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), FLOW_HOME=str(tmp_path / "noflow"))
    with pytest.raises(synth.SynthError, match="nokit"):
        synth.synthesise(tmp_path / "build", environ)


def test_unset_kit_fails():
    environ = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "FLOW_HOME")}
    with pytest.raises(synth.SynthError, match="unset"):
        synth.find_liberty(environ)


def test_yosys_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a; endmodule\n")
    with pytest.raises(synth.SynthError, match="exited"):
        synth.synthesise(tmp_path / "build", os.environ, sources=[source], top="broken")


def test_command_prints_no_unmapped_cell(tmp_path, capsys):
    assert synth.main(["--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unmapped_cells = 0" in lines
    assert not [line for line in lines if line.startswith("unmapped ")]
