# ==============================================================================
# spectrum.py  SNDR, DNL and dynamic range of the converter
# ==============================================================================
"""Figures of a converter from coherent sines and fine ramps.

SNDR takes a rectangular window on a coherent record, with the tone in its own
bin and DC left out of signal and noise. DNL is found from the code transitions
of a ramp, for the mantissa codes that lie wholly inside one exponent range.
Dynamic range is the input level at which the SNDR of a level sweep, fitted
with a slope of 1 dB/dB in the gain-8 range, would reach 0 dB.
"""

import math
from dataclasses import dataclass

import numpy as np

from dapra.measure import FULL_SCALE, MANTISSA_MAX, MANTISSA_MIN, MeasurementError, input_step

GAIN_8_TOP_DBFS = 20 * math.log10(1 / 8)     # FS/8, upper end of exponent 0
FIT_LOW_DB = 10.0
FIT_HIGH_DB = 35.0
FIT_POINTS = 3
FIT_SPREAD_DB = 3.0


# ---- coherent sine ------------------------------------------------------------

def coherent_sine(amplitude: float, cycles: int, points: int) -> np.ndarray:
    """amplitude sin(2 pi cycles n / points) for n = 0 .. points - 1."""
    _check_record_size(cycles, points)
    if not math.isfinite(amplitude):
        raise MeasurementError(f"amplitude {amplitude} is not a number")
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points)


def _check_record_size(cycles, points):
    if int(cycles) != cycles or int(points) != points:
        raise MeasurementError("cycles and points must be whole numbers")
    if points < 16:
        raise MeasurementError(f"{points} points are too few for a spectrum")
    if not 0 < cycles < points / 2:
        raise MeasurementError(f"{cycles} cycles do not fit below Nyquist in {points} points")
    if math.gcd(int(cycles), int(points)) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points is not coherent")


# ---- SNDR ---------------------------------------------------------------------

def sndr_db(values, cycles: int, points: int | None = None) -> float:
    """Signal to noise and distortion of a coherent record, in dB."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("the record is empty or not one-dimensional")
    if points is not None and values.size != points:
        raise MeasurementError(f"the record holds {values.size} points, {points} expected")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not a number")
    _check_record_size(cycles, values.size)

    power = np.abs(np.fft.fft(values)) ** 2
    power[0] = 0.0
    signal = power[cycles] + power[-cycles]
    noise = power.sum() - signal
    if np.argmax(power[: values.size // 2 + 1]) != cycles:
        raise MeasurementError(f"the strongest tone of the record is not at bin {cycles}")
    if noise <= 0:
        raise MeasurementError("the record holds no noise, so its SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def sndr_sweep(converter, levels_dbfs, cycles: int, points: int) -> np.ndarray:
    """SNDR of converter(x) -> decoded values for a coherent sine at each level."""
    results = []
    for level in levels_dbfs:
        x = coherent_sine(FULL_SCALE * 10 ** (level / 20), cycles, points)
        results.append(sndr_db(converter(x), cycles, points))
    return np.array(results)


# ---- DNL ----------------------------------------------------------------------

@dataclass(frozen=True)
class Dnl:
    worst: float            # LSB of its own range, largest magnitude with its sign
    exponent: int           # range that holds the worst code
    mantissa: int           # the worst code
    by_exponent: dict       # exponent -> largest-magnitude DNL in that range


def code_dnl(inputs, exponents, mantissas) -> list:
    """(exponent, codes, DNL) of each run of one exponent in a rising ramp.

    A transition is placed midway between the last input below a code and the first
    input that reaches it. Only codes with both transitions inside one run of the
    same exponent count, so the codes cut by an exponent change or by the ends of
    the ramp are left out. A code the ramp never gives reads -1."""
    inputs = np.asarray(inputs, dtype=float)
    exponents = np.asarray(exponents)
    mantissas = np.asarray(mantissas)
    if inputs.ndim != 1 or inputs.size < 2:
        raise MeasurementError("a ramp needs at least two inputs")
    if exponents.shape != inputs.shape or mantissas.shape != inputs.shape:
        raise MeasurementError(f"{inputs.size} inputs but {exponents.size} exponents "
                               f"and {mantissas.size} mantissas")
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("an input of the ramp is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the ramp inputs do not rise")
    if not (np.all(np.isin(exponents, (0, 1, 2, 3)))
            and np.all((mantissas >= MANTISSA_MIN) & (mantissas <= MANTISSA_MAX))
            and np.all(mantissas == np.round(mantissas))):
        raise MeasurementError("an output word lies outside the number format")
    exponents = exponents.astype(int)
    mantissas = mantissas.astype(int)

    # runs of one exponent
    edges = np.flatnonzero(np.diff(exponents) != 0) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [inputs.size]))

    runs = []
    for start, stop in zip(starts, stops):
        exponent = int(exponents[start])
        x = inputs[start:stop]
        m = mantissas[start:stop]
        first, last = m[0], m[-1]
        if last - first < 2:
            continue

        # transition of each code from first + 1 to last
        reached = np.maximum.accumulate(m)
        codes = np.arange(first + 1, last + 1)
        index = np.searchsorted(reached, codes, side="left")
        transitions = 0.5 * (x[index - 1] + x[index])
        widths = np.diff(transitions) / input_step(exponent)
        runs.append((exponent, codes[:-1], widths - 1))
    return runs


def dnl_lsb(inputs, exponents, mantissas) -> Dnl:
    """DNL of the mantissa codes from a rising ramp, worst over the four ranges."""
    worst_by_exponent = {}
    worst_code = {}
    for exponent, codes, dnl in code_dnl(inputs, exponents, mantissas):
        pick = int(np.argmax(np.abs(dnl)))
        if exponent not in worst_by_exponent or abs(dnl[pick]) > abs(worst_by_exponent[exponent]):
            worst_by_exponent[exponent] = float(dnl[pick])
            worst_code[exponent] = int(codes[pick])

    missing = [e for e in (0, 1, 2, 3) if e not in worst_by_exponent]
    if missing:
        raise MeasurementError(f"the ramp measures no whole code at exponent {missing}")
    exponent = max(worst_by_exponent, key=lambda e: abs(worst_by_exponent[e]))
    return Dnl(worst_by_exponent[exponent], exponent, worst_code[exponent], dict(sorted(worst_by_exponent.items())))


# ---- dynamic range ------------------------------------------------------------

def dr_db(levels_dbfs, sndr_values) -> float:
    """Input level below full scale at which the SNDR falls to 0 dB.

    The points used lie in the gain-8 range with SNDR between 10 and 35 dB. Above
    that band the quantization noise of the sine no longer dominates, and below
    it a coarse sine is no longer noise-like. A sweep that strays more than 3 dB
    rms from a slope of 1 dB/dB in that band gives no figure."""
    levels = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr_values, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape:
        raise MeasurementError(f"{levels.size} levels but {sndr.size} SNDR values")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise MeasurementError("a level or an SNDR is not a number")
    if np.any(levels > 0):
        raise MeasurementError("a level lies above full scale")

    used = (levels < GAIN_8_TOP_DBFS) & (sndr >= FIT_LOW_DB) & (sndr <= FIT_HIGH_DB)
    if np.count_nonzero(used) < FIT_POINTS:
        raise MeasurementError(f"{np.count_nonzero(used)} points between {FIT_LOW_DB:g} and "
                               f"{FIT_HIGH_DB:g} dB SNDR in the gain-8 range, {FIT_POINTS} needed")

    # SNDR = level + DR, least squares of DR at a slope of 1
    offsets = sndr[used] - levels[used]
    spread = float(np.std(offsets))
    if spread > FIT_SPREAD_DB:
        raise MeasurementError(f"the sweep strays {spread:.1f} dB rms from a slope of 1 dB/dB")
    return float(np.mean(offsets))
