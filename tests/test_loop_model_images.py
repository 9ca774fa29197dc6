import os

import pytest

import model.loop_model as loop_model
from model.loop_model import ModelError


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "_shared_images", None)
    return loop_model.compile_shared(tmp_path / "images")


def test_runs_link_the_images_compiled_once(tmp_path, shared):
    osdi, image = shared
    folders = [loop_model.prepare(tmp_path / name) for name in ("model_cold_14", "model_spur")]
    for folder in folders:
        assert (folder / "loop_logic.vvp").resolve() == image
        assert (folder / ".spiceinit").read_text() == f"set num_threads=1\nosdi {osdi}\n"
        assert not (folder / "ring_phase.osdi").exists()
    # a second prepare of the same folder relinks instead of failing on the old link
    loop_model.prepare(folders[0])
    assert (folders[0] / "loop_logic.vvp").resolve() == image


def test_a_run_without_shared_images_compiles_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "_shared_images", None)
    folder = loop_model.prepare(tmp_path / "beta_step")
    assert (folder / "ring_phase.osdi").is_file()
    assert (folder / "loop_logic.vvp").is_file() and not (folder / "loop_logic.vvp").is_symlink()
    assert f"osdi {folder / 'ring_phase.osdi'}" in (folder / ".spiceinit").read_text()


def test_shared_images_that_are_gone_fail(tmp_path, shared):
    os.remove(shared[1])
    with pytest.raises(ModelError, match="gone"):
        loop_model.prepare(tmp_path / "model_selftest")


def test_a_broken_model_source_fails_to_compile(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module ring_phase(a); inout a; electrical a; analog begin V(a) <+ ; end endmodule\n")
    monkeypatch.setattr(loop_model, "VERILOG_A", broken)
    monkeypatch.setattr(loop_model, "_shared_images", None)
    with pytest.raises(ModelError, match="openvaf failed"):
        loop_model.compile_shared(tmp_path / "images")
    assert loop_model._shared_images is None
