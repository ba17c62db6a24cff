# ==============================================================================
# test_measure.py  Known answers of the measurement code
# ==============================================================================

import math

import numpy as np
import pytest

from dapra import measure
from dapra.measure import MeasurementError, Word

Q = 0.625 / 128


# ---- number format and ideal converter ----------------------------------------

@pytest.mark.parametrize("x, exponent, mantissa", [
    (0.3, 3, 61),          # floor(0.3 / q)
    (0.25, 3, 51),         # boundary belongs to the larger range
    (0.2499, 2, 102),
    (0.1, 1, 81),          # G = 4
    (0.0625, 1, 51),
    (-0.05, 0, -82),       # G = 8, floor towards minus infinity
    (0.5, 3, 102),
    (0.7, 3, 127),         # clamped
    (-0.7, 3, -128),
])
def test_ideal_word(x, exponent, mantissa):
    assert measure.ideal_word(x) == Word(exponent, mantissa)


def test_word_round_trip_and_value():
    word = measure.split_word(0b11_1111_1111)
    assert word == Word(3, -1)
    assert word.value == pytest.approx(-0.5 * Q)
    assert measure.split_word(Word(1, -82).code) == Word(1, -82)
    assert Word(0, 10).value == pytest.approx(10.5 * Q / 8)


@pytest.mark.parametrize("code", [-1, 1024, 4096])
def test_word_out_of_range(code):
    with pytest.raises(MeasurementError):
        measure.split_word(code)


def test_ideal_input_not_a_number():
    with pytest.raises(MeasurementError):
        measure.ideal_word(math.nan)


# ---- error and monotonicity ---------------------------------------------------

def test_error_of_ideal_word_is_zero():
    for x in (-0.255, -0.1, 0.0575, 0.13, 0.49):
        assert measure.error_lsb(x, measure.ideal_word(x)) == 0


def test_error_catches_factor_of_two_and_sign():
    x = 0.1
    ideal = measure.ideal_word(x)
    doubled = Word(ideal.exponent, ideal.mantissa // 2)
    assert measure.error_lsb(x, doubled) == pytest.approx(41, abs=0.5)
    flipped = Word(ideal.exponent, -ideal.mantissa - 1)
    assert measure.error_lsb(x, flipped) == pytest.approx(163, abs=0.5)


def test_error_of_coarser_exponent_near_boundary():
    # 0.245 V truncated at G = 1 instead of G = 2: one fine step at most
    x = 0.245
    coarse = Word(3, math.floor(x / Q))
    assert 0 < measure.error_lsb(x, coarse) <= 1


def test_max_error_takes_worst_in_both_orders():
    inputs = [0.1, 0.2]
    words = [measure.ideal_word(0.1), Word(2, measure.ideal_word(0.2).mantissa + 3)]
    assert measure.max_error_lsb(inputs, words) == pytest.approx(3)
    assert measure.max_error_lsb(inputs[::-1], words[::-1]) == pytest.approx(3)


def test_min_step_known_and_both_orders():
    inputs = [0.0575, 0.0675]
    words = [measure.ideal_word(x) for x in inputs]
    step = measure.min_step_lsb(inputs, words)
    expected = (words[1].value - words[0].value) / (Q / 8)
    assert step == pytest.approx(expected)
    assert step > 0
    assert measure.min_step_lsb(inputs[::-1], words[::-1]) == pytest.approx(expected)


def test_min_step_finds_a_swap():
    inputs = [0.12, 0.13, 0.245]
    words = [measure.ideal_word(x) for x in inputs]
    words[0], words[1] = words[1], words[0]
    assert measure.min_step_lsb(inputs, words) < 0
    assert measure.min_step_lsb(inputs[::-1], words[::-1]) < 0


@pytest.mark.parametrize("inputs, words", [([], []), ([0.1], []), ([0.1, 0.1], [Word(1, 0), Word(1, 0)])])
def test_pairing_rejects_bad_lists(inputs, words):
    with pytest.raises(MeasurementError):
        measure.min_step_lsb(inputs, words)


# ---- waveform helpers ---------------------------------------------------------

def test_rising_edges_interpolated_and_not_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.rising_edges(time, signal, 0.9) == pytest.approx([1.5])
    assert measure.rising_edges(time, 1.8 - signal, 0.9) == pytest.approx([3.5])


@pytest.mark.parametrize("volts, level", [(0.0, 0), (0.5, 0), (1.3, 1), (1.8, 1)])
def test_logic_level(volts, level):
    assert measure.logic_level(volts, 1.8) == level


@pytest.mark.parametrize("volts", [0.9, 0.6, math.nan])
def test_logic_level_garbled(volts):
    with pytest.raises(MeasurementError):
        measure.logic_level(volts, 1.8)


def test_average_power_known_answers():
    time = np.linspace(0.0, 10e-6, 1001)
    assert measure.average_power(time, np.full_like(time, 1e-3), 1e-6, 9e-6) == pytest.approx(1e-3)
    ramp = time / 10e-6 * 2e-3
    assert measure.average_power(time, ramp, 0.0, 10e-6) == pytest.approx(1e-3)
    assert measure.average_power(time, ramp, 5e-6, 10e-6) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("start, stop", [(5e-6, 5e-6), (-1e-6, 5e-6), (1e-6, 11e-6)])
def test_average_power_bad_window(start, stop):
    time = np.linspace(0.0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.ones_like(time), start, stop)
