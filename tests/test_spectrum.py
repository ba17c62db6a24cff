# ==============================================================================
# test_spectrum.py  Known answers of SNDR, DNL and dynamic range
# ==============================================================================

import math

import numpy as np
import pytest

from dapra import model, spectrum
from dapra.measure import MeasurementError

Q = 0.625 / 128
FS = 0.5
POINTS = 4096
CYCLES = 67
MINUS_1_DBFS = FS * 10 ** (-1 / 20)


def ideal_values(x):
    return model.decode(*model.ideal_converter(x))


def noise_model_sndr(amplitude, thresholds):
    """SNDR from the error power averaged over the phase of a sine: step^2 / 12
    inside the mantissa range and the squared distance to the last code beyond it."""
    phase = (np.arange(1_000_000) + 0.5) / 1_000_000 * 2 * np.pi
    x = amplitude * np.sin(phase)
    step = Q * 2.0 ** model.flash_exponent(x, thresholds) / 8
    error = np.where(x >= 128 * step, (x - 127.5 * step) ** 2,
                     np.where(x < -128 * step, (x + 127.5 * step) ** 2, step ** 2 / 12))
    return 10 * math.log10(amplitude ** 2 / 2 / error.mean())


# ---- coherent sine ------------------------------------------------------------

def test_coherent_sine_values():
    x = spectrum.coherent_sine(0.3, 1, 16)
    assert x[0] == 0.0
    assert x[4] == pytest.approx(0.3)
    assert x[12] == pytest.approx(-0.3)


@pytest.mark.parametrize("cycles, points", [(64, 4096), (0, 4096), (2048, 4096), (3, 8), (1.5, 4096)])
def test_coherent_sine_rejects_bad_record(cycles, points):
    with pytest.raises(MeasurementError):
        spectrum.coherent_sine(0.3, cycles, points)


# ---- SNDR ---------------------------------------------------------------------

def test_sndr_of_tone_with_harmonic_and_dc():
    # third harmonic 40 dB down, DC in neither signal nor noise
    n = np.arange(POINTS)
    values = 0.2 + np.sin(2 * np.pi * CYCLES * n / POINTS) + 0.01 * np.sin(2 * np.pi * 3 * CYCLES * n / POINTS)
    assert spectrum.sndr_db(values, CYCLES) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_uniform_quantizer_gives_6_02_n_plus_1_76(bits):
    x = spectrum.coherent_sine(2 ** (bits - 1) * (1 - 1e-9), CYCLES, POINTS)
    values = np.floor(x) + 0.5
    assert spectrum.sndr_db(values, CYCLES) == pytest.approx(6.02 * bits + 1.76, abs=0.15)


def test_ideal_converter_sndr_at_minus_1_dbfs():
    sndr = spectrum.sndr_db(ideal_values(spectrum.coherent_sine(MINUS_1_DBFS, CYCLES, POINTS)), CYCLES)
    assert sndr == pytest.approx(48.6, abs=0.1)
    assert sndr == pytest.approx(noise_model_sndr(MINUS_1_DBFS, model.IDEAL_THRESHOLDS), abs=0.2)


def test_thresholds_35_percent_outward_clip_the_stage():
    thresholds = np.array(model.IDEAL_THRESHOLDS) * 1.35
    x = spectrum.coherent_sine(MINUS_1_DBFS, CYCLES, POINTS)
    sndr = spectrum.sndr_db(model.decode(*model.convert_with_thresholds(x, thresholds)), CYCLES)
    assert sndr < 45
    assert sndr == pytest.approx(38.2, abs=0.1)
    assert sndr == pytest.approx(noise_model_sndr(MINUS_1_DBFS, thresholds), abs=0.2)


def garbled_records():
    tone = spectrum.coherent_sine(0.4, CYCLES, POINTS)
    other_tone = spectrum.coherent_sine(0.4, 71, POINTS) + 1e-3 * tone
    with_nan = tone.copy()
    with_nan[100] = math.nan
    return [
        ([], CYCLES, None),
        (with_nan, CYCLES, None),
        (tone[:-1], CYCLES, POINTS),
        (spectrum.coherent_sine(0.4, 65, POINTS)[:-1], 65, None),   # 65 and 4095 share 5
        (tone[:12], CYCLES, None),
        (np.vstack((tone, tone)), CYCLES, None),
        (other_tone, CYCLES, None),
        (tone, 2 * POINTS, None),
        (tone, 64, None),
    ]


@pytest.mark.parametrize("values, cycles, points", garbled_records())
def test_sndr_rejects_garbled_record(values, cycles, points):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(values, cycles, points)


# ---- DNL ----------------------------------------------------------------------

RAMP = np.linspace(-0.7, 0.7, 230001)


def with_code_width(x, exponent, mantissa, extra):
    """Ideal converter with positive code `mantissa` of range `exponent` made
    `extra` steps wider; the codes above it in that range move up."""
    exponents, mantissas = model.ideal_converter(x)
    u = model.GAIN[exponent] * x / Q
    inside = (exponents == exponent) & (x > 0)
    moved = np.where(u < mantissa + 1 + extra, np.minimum(np.floor(u), mantissa), np.floor(u - extra))
    return exponents, np.where(inside, moved, mantissas).astype(int)


def test_dnl_of_ideal_converter_is_zero():
    dnl = spectrum.dnl_lsb(RAMP, *model.ideal_converter(RAMP))
    assert abs(dnl.worst) < 0.01
    assert set(dnl.by_exponent) == {0, 1, 2, 3}


@pytest.mark.parametrize("extra", [0.6, -0.6])
def test_dnl_finds_one_code_of_known_width(extra):
    dnl = spectrum.dnl_lsb(RAMP, *with_code_width(RAMP, 1, 70, extra))
    assert dnl.worst == pytest.approx(extra, abs=0.02)
    assert (dnl.exponent, dnl.mantissa) == (1, 70)
    assert abs(dnl.by_exponent[2]) < 0.01


@pytest.mark.parametrize("wide, narrow", [(1, 2), (2, 1)])
def test_dnl_worst_over_ranges_in_both_orders(wide, narrow):
    exponents, mantissas = with_code_width(RAMP, wide, 90, 0.6)
    _, second = with_code_width(RAMP, narrow, 90, 0.3)
    mantissas = np.where(exponents == narrow, second, mantissas)
    dnl = spectrum.dnl_lsb(RAMP, exponents, mantissas)
    assert dnl.exponent == wide
    assert dnl.worst == pytest.approx(0.6, abs=0.02)
    assert dnl.by_exponent[narrow] == pytest.approx(0.3, abs=0.02)


def test_dnl_missing_code_reads_minus_one():
    exponents, mantissas = model.ideal_converter(RAMP)
    mantissas = np.where((exponents == 3) & (mantissas == 80), 81, mantissas)
    dnl = spectrum.dnl_lsb(RAMP, exponents, mantissas)
    assert dnl.worst == pytest.approx(-1.0, abs=1e-9)
    assert (dnl.exponent, dnl.mantissa) == (3, 80)


def test_dnl_rejects_garbled_ramp():
    exponents, mantissas = model.ideal_converter(RAMP)
    with pytest.raises(MeasurementError):
        spectrum.dnl_lsb(RAMP[::-1], exponents, mantissas)
    with pytest.raises(MeasurementError):
        spectrum.dnl_lsb(RAMP, exponents[:-1], mantissas)
    with pytest.raises(MeasurementError):
        spectrum.dnl_lsb(RAMP, exponents, mantissas + 200)
    with pytest.raises(MeasurementError):
        spectrum.dnl_lsb([], [], [])
    short = RAMP[np.abs(RAMP) < 0.2]
    with pytest.raises(MeasurementError):
        spectrum.dnl_lsb(short, *model.ideal_converter(short))


# ---- dynamic range ------------------------------------------------------------

LEVELS = np.arange(-80.0, 0.5, 1.0)


def dr_formula(sigma):
    return 20 * math.log10(FS / (math.sqrt(2) * math.sqrt(sigma ** 2 + (Q / 8) ** 2 / 12)))


@pytest.mark.parametrize("sigma, seed", [(0.0, 0), (0.1e-3, 11), (0.3e-3, 12)])
def test_dr_of_ideal_converter_with_input_noise(sigma, seed):
    rng = np.random.default_rng(seed)
    sndr = spectrum.sndr_sweep(lambda x: ideal_values(x + rng.normal(0.0, sigma, x.shape)),
                               LEVELS, CYCLES, POINTS)
    assert spectrum.dr_db(LEVELS, sndr) == pytest.approx(dr_formula(sigma), abs=0.4)


def test_dr_fit_ignores_points_outside_band():
    sndr = LEVELS + 60.0
    assert spectrum.dr_db(LEVELS, sndr) == pytest.approx(60.0, abs=1e-12)
    # a floor below 10 dB and a dip above FS/8 must not pull the line
    bent = np.where(sndr < 10, 6.0, np.where(LEVELS > -18, 30.0, sndr))
    assert spectrum.dr_db(LEVELS, bent) == pytest.approx(60.0, abs=1e-12)
    assert spectrum.dr_db(LEVELS[::-1], bent[::-1]) == pytest.approx(60.0, abs=1e-12)


@pytest.mark.parametrize("levels, sndr", [
    (LEVELS, LEVELS + 120.0),                  # no point in the band
    (LEVELS, np.full_like(LEVELS, 20.0)),       # flat, no slope of 1
    (LEVELS[:3], LEVELS[:3] + 60.0),
    (LEVELS, (LEVELS + 60.0)[:-1]),
    (LEVELS + 1.0, LEVELS + 60.0),
    (LEVELS, np.where(LEVELS == -40, math.nan, LEVELS + 60.0)),
    ([], []),
])
def test_dr_rejects_garbled_sweep(levels, sndr):
    with pytest.raises(MeasurementError):
        spectrum.dr_db(levels, sndr)
