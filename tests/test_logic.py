import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from logic import BenchError, count

from agrvernier.model import ModelError, thresholds
from agrvernier.vectors import (NOMINAL, OVER_RANGE, Vector, VectorError, bubble_words, code_centres, model_words, ones,
                                stream, write)


# MODEL WORDS
def test_model_words_are_thermometer_codes_0_to_16():
    words = model_words()
    assert [code for _, code in words] == list(range(17))
    assert [word for word, _ in words] == [(1 << code) - 1 for code in range(17)]


def test_code_5_is_five_low_bits():
    assert model_words()[5] == (0x001F, 5)


def test_over_range_word_is_all_ones_at_code_16():
    assert OVER_RANGE == 0xFFFF
    assert model_words()[16] == (0xFFFF, 16)
    over = [vector for vector in stream() if vector.kind == "over range"]
    assert over and all(vector.therm == 0xFFFF and vector.code == 16 and vector.valid == 1 for vector in over)


def test_code_centres_of_the_8_ps_step():
    assert NOMINAL.step_ps == 8.0
    centres = code_centres(thresholds(NOMINAL)[0])
    assert centres == pytest.approx([4.0 + 8.0 * code for code in range(17)])


def test_an_offset_moves_every_centre_but_code_0s_by_itself():
    centres = code_centres(thresholds(replace(NOMINAL, offset_ps=3.0))[0])
    assert centres[0] == pytest.approx(5.5)
    assert centres[1:] == pytest.approx([7.0 + 8.0 * code for code in range(1, 17)])


def test_a_bad_parameter_set_fails():
    with pytest.raises(ModelError):
        model_words(replace(NOMINAL, slow_stage_ps=NOMINAL.fast_stage_ps))


# BUBBLES
def test_bubbles_on_both_sides_of_code_4():
    assert bubble_words(4) == [0b1011, 0b101111]
    assert [ones(word) for word in bubble_words(4)] == [3, 5]


def test_bubbles_only_where_there_is_room():
    assert bubble_words(0) == [0b10]
    assert bubble_words(1) == [0b101]
    assert bubble_words(15) == [0x7FFF & ~(1 << 13)]
    assert bubble_words(16) == [0xBFFF]


def test_bubble_vectors_expect_the_ones_count():
    bubbles = [vector for vector in stream() if vector.kind.startswith("bubble")]
    # two at codes 2 to 14 and one at codes 0, 1, 15 and 16, in both passes
    assert len(bubbles) == 2 * (2 * 13 + 4)
    assert all(vector.code == ones(vector.therm) and vector.valid == 1 for vector in bubbles)


# STREAM
def test_idle_cycles_hold_the_code_and_drop_valid():
    vectors = stream()
    for before, idle in zip(vectors, vectors[1:]):
        if idle.sample == 0 and before.sample == 1:
            assert idle.valid == 0 and idle.code == before.code
            assert abs(ones(idle.therm) - idle.code) >= 8


def test_vector_file_lines(tmp_path):
    path = tmp_path / "vectors.txt"
    assert write(path, [Vector(1, 0x00FF, 8, 1, "code 8"), Vector(0, 0, 8, 0, "idle")]) == 2
    assert path.read_text() == "1 00ff 08 1\n0 0000 08 0\n"


def test_no_vectors_fails(tmp_path):
    with pytest.raises(VectorError):
        write(tmp_path / "vectors.txt", [])


# SIMULATION OUTPUT
OUTPUT = """wrong 3: sample 1 therm 000b gave code 4 valid 1, expected code 3 valid 1
checked = 142
wrong = 12
tests/bench/vernier_encoder_tb.sv:88: $finish called at 1460000 (1ps)
"""


def test_counts_are_read():
    assert count(OUTPUT, "wrong") == 12
    assert count(OUTPUT, "checked") == 142


def test_a_missing_count_fails():
    with pytest.raises(BenchError):
        count(OUTPUT.replace("wrong = 12\n", ""), "wrong")


@pytest.mark.parametrize("line", ["wrong = x", "wrong = -1", "wrong = 1.5", "wrong =", "wrong = 12 of 142"])
def test_a_garbled_count_fails(line):
    with pytest.raises(BenchError):
        count(OUTPUT.replace("wrong = 12", line), "wrong")


def test_a_repeated_count_fails():
    with pytest.raises(BenchError):
        count(OUTPUT + "wrong = 0\n", "wrong")
