from fractions import Fraction

import pytest

from benches.deck import BenchError
from model.pattern_run import mash_period, parse_word, record_length


@pytest.mark.parametrize("text, word", [
    ("16 + 1/65536", Fraction(16) + Fraction(1, 65536)),
    ("16+128/65536", Fraction(16) + Fraction(1, 512)),
    ("17 + 7/8 - 1/65536", Fraction(17) + Fraction(7, 8) - Fraction(1, 65536)),
    ("16.015625", Fraction(16) + Fraction(1, 64)),
])
def test_word_forms(text, word):
    assert parse_word(text) == word


@pytest.mark.parametrize("text", ["16 + 1/3", "16.1", "19", "13 + 1/2", "16 + x/65536", "16 +", "16 + 1/0", ""])
def test_garbled_or_outside_words_fail(text):
    with pytest.raises(BenchError):
        parse_word(text)


@pytest.mark.parametrize("x, period", [(1, 16384), (16, 1024), (64, 256), (128, 128), (8191, 16384),
                                       (4096, 4), (0, 1)])
def test_mash_period_of_known_words(x, period):
    assert mash_period(Fraction(16) + Fraction(x, 65536)) == period


def test_whole_eighths_repeat_every_period():
    assert mash_period(Fraction(17) + Fraction(7, 8)) == 1
    assert mash_period(Fraction(17) + Fraction(7, 8) - Fraction(1, 65536)) == 16384


@pytest.mark.parametrize("period, length", [(1, 64), (4, 64), (128, 128), (48, 96), (16384, 16384)])
def test_record_holds_whole_patterns(period, length):
    assert record_length(period) == length
