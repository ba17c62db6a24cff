# ==============================================================================
# test_model.py  Known answers of the behavioural model
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from dapra import measure, model, spectrum
from dapra.measure import MeasurementError

Q = 0.625 / 128
IDEAL = model.Parameters.ideal()


def nominal(**changes):
    return model.nominal(dataclasses.replace(IDEAL, **changes))


def convert(instance, x, seed=1):
    x = np.asarray(x, dtype=float)
    return model.convert(instance, x, x, np.random.default_rng(seed))


def reference(x):
    words = [measure.ideal_word(float(v)) for v in x]
    return np.array([w.exponent for w in words]), np.array([w.mantissa for w in words])


# ---- ideal model --------------------------------------------------------------

def test_ideal_model_gives_ideal_words_over_dense_sweep():
    # every multiple of q/8 is a tie somewhere; the sweep runs past both clips
    ties = np.arange(-1300, 1301) * Q / 8
    sweep = np.linspace(-0.8, 0.8, 40001)
    x = np.concatenate((ties, sweep, [0.25, -0.25, 0.125, -0.125, 0.0625, -0.0625, 0.0]))
    exponent, mantissa = reference(x)
    got = convert(nominal(), x)
    assert np.array_equal(got[0], exponent)
    assert np.array_equal(got[1], mantissa)
    assert np.array_equal(model.ideal_converter(x)[0], exponent)
    assert np.array_equal(model.ideal_converter(x)[1], mantissa)
    assert mantissa.min() == -128 and mantissa.max() == 127


def test_decode_matches_word_value():
    exponent = np.array([0, 1, 2, 3, 3])
    mantissa = np.array([-128, -1, 0, 51, 127])
    expected = [measure.Word(int(e), int(m)).value for e, m in zip(exponent, mantissa)]
    assert model.decode(exponent, mantissa) == pytest.approx(expected, rel=1e-15)


def test_outward_thresholds_pick_smaller_exponent_and_clip():
    thresholds = np.array(model.IDEAL_THRESHOLDS) * 1.35
    exponent, mantissa = model.convert_with_thresholds([0.3, 0.32, -0.32, 0.34], thresholds)
    assert list(exponent) == [2, 2, 2, 3]
    assert list(mantissa) == [122, 127, -128, 69]


# ---- flash --------------------------------------------------------------------

@pytest.mark.parametrize("x, comparator, offset, exponent", [
    (0.2495, 2, +1e-3, 3),
    (0.2495, 2, -1e-3, 2),
    (0.2505, 2, -1e-3, 2),
    (-0.2495, 5, -1e-3, 3),
    (-0.2495, 5, +1e-3, 2),
    (0.063, 0, -1e-3, 0),
    (-0.062, 3, -1e-3, 1),
])
def test_flash_offset_moves_one_threshold(x, comparator, offset, exponent):
    offsets = [0.0] * 6
    offsets[comparator] = offset
    assert model.flash_exponent(x, model.IDEAL_THRESHOLDS, offsets) == exponent


def test_flash_bubble_takes_highest_threshold():
    # comparator 0 low but comparator 1 high still gives E = 2
    offsets = [-0.1, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert model.flash_exponent(0.2, model.IDEAL_THRESHOLDS, offsets) == 2


# ---- gain stage ---------------------------------------------------------------

def test_gain_table_error_offset_and_extrapolation():
    # E = 3 table: 2 % gain error and 1 mV output offset, given over +/-0.1 V only
    x_table = np.linspace(-0.1, 0.1, 5)
    inputs = IDEAL.gain_input | {3: x_table}
    outputs = IDEAL.gain_output | {3: 1.02 * x_table + 1e-3}
    instance = nominal(gain_input=inputs, gain_output=outputs)
    exponent, mantissa = convert(instance, [0.4, -0.4, 0.1])
    assert list(exponent) == [3, 3, 1]
    assert mantissa[0] == math.floor((1.02 * 0.4 + 1e-3) / Q) == 83
    assert mantissa[1] == math.floor((-1.02 * 0.4 + 1e-3) / Q) == -84
    assert mantissa[2] == math.floor(4 * 0.1 / Q)


def test_gain_table_kink_extrapolates_along_end_segment():
    inputs = IDEAL.gain_input | {3: [-0.6, 0.0, 0.3]}
    outputs = IDEAL.gain_output | {3: [-0.6, 0.0, 0.33]}
    instance = nominal(gain_input=inputs, gain_output=outputs)
    _, mantissa = convert(instance, [0.4, 0.27, -0.3])
    assert list(mantissa) == [math.floor(0.44 / Q), math.floor(0.297 / Q), math.floor(-0.3 / Q)]
    assert list(mantissa) == [90, 60, -62]


def test_gain_factor_scales_only_its_exponent():
    instance = dataclasses.replace(nominal(), gain_factor={3: 1.0, 2: 1.0, 1: 1.0, 0: 1.01})
    _, mantissa = convert(instance, [0.05, 0.1])
    assert list(mantissa) == [math.floor(8.08 * 0.05 / Q), math.floor(4 * 0.1 / Q)]
    assert list(mantissa) == [82, 81]


# ---- CDAC and SAR -------------------------------------------------------------

def test_parasitic_scales_sample_and_steps_alike():
    # inputs at least 1/16 step from any transition
    x = (np.arange(-1300, 1300) + 0.5) * Q / 8
    instance = nominal(cdac_parasitic=0.25 * sum(IDEAL.cdac_units_p))
    assert np.array_equal(convert(instance, x)[1], reference(x)[1])


def test_msb_capacitor_one_unit_large_widens_codes_at_zero():
    # C6 = 65 units on both sides: codes 0 and -1 are 128 * 2 / 129 steps wide
    units = list(IDEAL.cdac_units_p)
    units[0] = 65 * model.CDAC_UNIT
    instance = dataclasses.replace(nominal(), cdac_units_p=tuple(units), cdac_units_n=tuple(units))
    x = np.linspace(-0.7, 0.7, 280001)
    exponent, mantissa = convert(instance, x)
    dnl = spectrum.dnl_lsb(x, exponent, mantissa)
    assert dnl.exponent == 0
    assert dnl.mantissa in (-1, 0)
    assert dnl.worst == pytest.approx(256 / 129 - 1, abs=0.02)


@pytest.mark.parametrize("offset, x, expected", [
    (+0.5 * Q, 61.3 * Q, 61),
    (-0.5 * Q, 61.3 * Q, 60),
    (+0.5 * Q, 61.7 * Q, 62),
    (+0.5 * Q, -60.3 * Q, -60),
    (-0.5 * Q, -60.7 * Q, -62),
])
def test_sar_offset_shifts_codes_up_for_positive_trip(offset, x, expected):
    assert convert(nominal(sar_offset=offset), [x])[1][0] == expected


# ---- noise --------------------------------------------------------------------

def rms_error(instance, seed):
    # inputs spread evenly over many G = 8 steps, so quantization adds (q/8)^2 / 12
    x = np.linspace(0.01, 0.05, 40000)
    return np.sqrt(np.mean((model.decode(*convert(instance, x, seed)) - x) ** 2))


def test_input_noise_referred_to_input():
    instance = nominal(input_noise=0.5e-3)
    assert rms_error(instance, 3) == pytest.approx(math.sqrt(0.5e-3 ** 2 + (Q / 8) ** 2 / 12), rel=0.03)


def test_output_noise_divided_by_gain():
    instance = nominal(output_noise={3: 0.0, 2: 0.0, 1: 0.0, 0: 4e-3})
    assert rms_error(instance, 4) == pytest.approx(math.sqrt((4e-3 / 8) ** 2 + (Q / 8) ** 2 / 12), rel=0.03)


def test_sar_noise_acts_on_last_decision():
    # 61.1 q: every earlier residue is at least 1 q, ten sigma, from its level
    instance = nominal(sar_noise=0.1 * Q)
    _, mantissa = convert(instance, np.full(20000, 61.1 * Q), seed=5)
    assert set(mantissa) == {60, 61}
    assert np.mean(mantissa == 61) == pytest.approx(0.8413, abs=0.01)


# ---- track lag ----------------------------------------------------------------

def test_track_lag_separates_flash_and_stage():
    instance = nominal(track_lag=1e-6)
    exponent, mantissa = model.convert_waveform(instance, lambda t: 1e5 * t, np.array([3e-6]),
                                                np.random.default_rng(0))
    assert (exponent[0], mantissa[0]) == (3, 40)


# ---- mismatch draw ------------------------------------------------------------

def test_draw_spreads_match_unit_rule():
    sigma = 0.01
    parameters = dataclasses.replace(IDEAL, gain_unit_sigma=sigma, cdac_unit_sigma=sigma,
                                     flash_offset_sigma=1e-3, sar_offset=2e-4, sar_offset_sigma=5e-4)
    draws = [model.draw(parameters, seed) for seed in range(2000)]
    factors = {e: np.array([d.gain_factor[e] for d in draws]) for e in model.EXPONENTS}
    assert np.all(factors[3] == pytest.approx(1.0, abs=1e-15))
    # relative sigma of C_S / C_F per side over two sides: 7/16, 3/16 and 1/16 of sigma^2
    assert np.std(factors[0]) == pytest.approx(sigma * math.sqrt(7 / 16), rel=0.06)
    assert np.std(factors[1]) == pytest.approx(sigma * math.sqrt(3 / 16), rel=0.06)
    assert np.std(factors[2]) == pytest.approx(sigma * math.sqrt(1 / 16), rel=0.06)

    cdac = np.array([d.cdac_units_p for d in draws]) / np.array(IDEAL.cdac_units_p) - 1
    assert np.std(cdac, axis=0) == pytest.approx(sigma / np.sqrt(model.CDAC_UNIT_COUNTS), rel=0.06)
    flash = np.array([d.flash_offsets for d in draws])
    assert np.std(flash) == pytest.approx(1e-3, rel=0.03)
    sar = np.array([d.sar_offset for d in draws])
    assert np.mean(sar) == pytest.approx(2e-4, abs=3e-5)
    assert np.std(sar) == pytest.approx(5e-4, rel=0.06)


def test_draw_repeats_for_a_seed():
    parameters = dataclasses.replace(IDEAL, gain_unit_sigma=0.01, cdac_unit_sigma=0.01)
    assert model.draw(parameters, 7) == model.draw(parameters, 7)
    assert model.draw(parameters, 7) != model.draw(parameters, 8)


# ---- garbled input ------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"thresholds": (0.0625, 0.125, 0.25)},
    {"gain_input": {3: [0.0, 1.0], 2: [0.0, 1.0], 1: [0.0, 1.0]}},
    {"gain_output": IDEAL.gain_output | {2: [0.0, 1.0, 2.0]}},
    {"gain_input": IDEAL.gain_input | {1: [0.1, 0.1]}},
    {"cdac_units_p": IDEAL.cdac_units_p[:7]},
    {"sar_noise": math.nan},
    {"input_noise": -1e-3},
    {"output_noise": {3: 0.0}},
])
def test_parameters_reject_garbled_fields(changes):
    with pytest.raises(MeasurementError):
        dataclasses.replace(IDEAL, **changes)


def test_convert_rejects_bad_inputs():
    rng = np.random.default_rng(0)
    with pytest.raises(MeasurementError):
        model.convert(nominal(), [0.1, 0.2], [0.1], rng)
    with pytest.raises(MeasurementError):
        model.convert(nominal(), [0.1, math.nan], [0.1, 0.2], rng)
    with pytest.raises(MeasurementError):
        model.ideal_converter([math.inf])
