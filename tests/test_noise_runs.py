from pathlib import Path

import numpy as np
import pytest

from benches import noise
from benches.deck import BenchError

F_FLICKER = noise.F_FLICKER


def crossing(node, at, window, rate, source, tmp_path):
    return {"tag": "ref", "node": node, "at": at, "window": window, "rate": rate, "source": source,
            "path": Path(tmp_path) / f"noise_ref_{node}_0.sp"}


def result(total, flickers, current, source, cpu=0.2):
    # rows at F_FLICKER and F_OUT, densities in V/sqrt(Hz) of the held current
    table = {"frequency": np.array([F_FLICKER, noise.F_OUT]), "onoise_spectrum": np.array(total)}
    for index, values in enumerate(flickers):
        table[f"onoise_n.m{index}_1overf"] = np.array(values)
    printed = f"Circuit: edge\n{source} = {current:.6e}\nDoing analysis at TEMP = 25\n"
    return table, printed, cpu


# RUN ONE AT A TIME OR IN A POOL

def test_run_now_gives_the_result():
    future = noise.run_now(lambda a, b: a * b, 6, 7)
    assert future.done() and future.result() == 42


def test_run_now_keeps_the_failure_for_its_result():
    def fails():
        raise BenchError("ngspice exited 1")

    future = noise.run_now(fails)
    with pytest.raises(BenchError, match="exited 1"):
        future.result()


# EDGE TERMS

def test_edge_terms_known_answer(tmp_path):
    decks = [crossing("refb", 623.7e-12, 10.5e-12, noise.F_REF, "vf_refb", tmp_path)]
    # white: 3e-12^2 less the two flicker parts at F_OUT (1e-12^2 and 2e-12^2)
    results = [result([5e-9, 3e-12], [[2e-9, 1e-12], [1e-9, 2e-12]], 3.678e-4, "i(vf_refb)")]
    lines = []
    terms = noise.edge_terms(decks, results, lines.append)
    node, window, current, white, flicker, rate = terms[0]
    assert node == "refb" and rate == noise.F_REF
    assert window == pytest.approx(10.5e-12)
    assert current == pytest.approx(3.678e-4)
    assert white == pytest.approx(4e-24, rel=1e-9)
    assert flicker == pytest.approx(5e-18 * F_FLICKER, rel=1e-9)
    assert lines == ["ref refb at 623.7 ps: window 10.5 ps, current 367.8 uA, white 4.000e-24 A^2/Hz, "
                     "flicker 5.000e-12 A^2"]


@pytest.mark.parametrize("reverse", [False, True])
def test_edge_terms_follow_their_own_decks(tmp_path, reverse):
    decks = [crossing("refb", 600e-12, 10e-12, noise.F_REF, "vf_refb", tmp_path),
             crossing("pulse", 700e-12, 40e-12, noise.F_REF, "vf_pulse", tmp_path)]
    results = [result([1e-9, 1e-12], [[1e-9, 0.0]], 1e-4, "i(vf_refb)"),
               result([1e-9, 2e-12], [[3e-9, 0.0]], -7e-4, "i(vf_pulse)")]
    if reverse:
        decks, results = decks[::-1], results[::-1]
    terms = {term[0]: term for term in noise.edge_terms(decks, results, lambda text: None)}
    assert terms["refb"][2] == pytest.approx(1e-4) and terms["pulse"][2] == pytest.approx(-7e-4)
    assert terms["refb"][3] == pytest.approx(1e-24) and terms["pulse"][3] == pytest.approx(4e-24)
    assert terms["pulse"][4] == pytest.approx(9e-18 * F_FLICKER)


def test_edge_terms_without_the_held_current_fail(tmp_path):
    decks = [crossing("refb", 600e-12, 10e-12, noise.F_REF, "vf_refb", tmp_path)]
    results = [result([1e-9, 1e-12], [], 1e-4, "i(vf_other)")]
    with pytest.raises(BenchError, match="no held current"):
        noise.edge_terms(decks, results, lambda text: None)


def test_edge_terms_without_output_noise_fail(tmp_path):
    decks = [crossing("refb", 600e-12, 10e-12, noise.F_REF, "vf_refb", tmp_path)]
    table, printed, cpu = result([1e-9, 1e-12], [], 1e-4, "i(vf_refb)")
    del table["onoise_spectrum"]
    with pytest.raises(BenchError, match="no output noise"):
        noise.edge_terms(decks, [(table, printed, cpu)], lambda text: None)


def test_edge_terms_with_a_result_missing_fail(tmp_path):
    decks = [crossing("refb", 600e-12, 10e-12, noise.F_REF, "vf_refb", tmp_path),
             crossing("pulse", 700e-12, 40e-12, noise.F_REF, "vf_pulse", tmp_path)]
    results = [result([1e-9, 1e-12], [], 1e-4, "i(vf_refb)")]
    with pytest.raises(BenchError, match="1 noise results for 2 crossings"):
        noise.edge_terms(decks, results, lambda text: None)


# ONE NOISE DECK

def divider_deck(tmp_path, name, element="r2 out 0 1k"):
    lines = ["* resistor divider noise", "v1 in 0 dc 0 ac 1", "r1 in out 1k", element,
             noise.noise_control("out", "v1", f"{name}.txt")]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def test_noise_deck_table_and_its_own_cpu(tmp_path):
    table, printed, cpu = noise.run_noise_deck(divider_deck(tmp_path, "divider"))
    # two 1 kohm resistors in parallel at 300.15 K: 4 k T R with R = 500 ohm
    expected = (4 * 1.380649e-23 * 300.15 * 500) ** 0.5
    assert table["onoise_spectrum"] == pytest.approx([expected, expected], rel=1e-3)
    assert "divider" in printed.lower()
    assert 0 < cpu < 5


def test_noise_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.run_noise_deck(divider_deck(tmp_path, "garbled", element="r2 out 0 nonsense_value"))
