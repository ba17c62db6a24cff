# ==============================================================================
# measure.py  Output decoding, path error and power
# ==============================================================================
"""Number format, the ideal converter and the figures of the whole-circuit benches.

The ideal converter uses the exact exponent thresholds FS/2, FS/4 and FS/8 and
M = floor(G x / q), clamped to the two's complement range. A decoded word stands
for the input (M + 1/2) q 2^E / 8, and an error is counted in steps of the
exponent that the ideal converter chooses.
"""

import math
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 0.5                 # differential amplitude, V
SPAN = 0.625                     # VREFP - VREFN, V
STEP = SPAN / 128                # q, mantissa step at the SAR input, V
MANTISSA_MIN, MANTISSA_MAX = -128, 127
GAIN = {3: 1, 2: 2, 1: 4, 0: 8}


class MeasurementError(ValueError):
    """Raised when a record cannot give a figure: missing, short or garbled."""


@dataclass(frozen=True)
class Word:
    exponent: int
    mantissa: int

    @property
    def value(self) -> float:
        return (self.mantissa + 0.5) * STEP * 2 ** self.exponent / 8

    @property
    def code(self) -> int:
        return (self.exponent << 8) | (self.mantissa & 0xFF)


# ---- number format ------------------------------------------------------------

def split_word(code: int) -> Word:
    """D[9:0] = {E[1:0], M[7:0]}, M in two's complement."""
    if not 0 <= code < 1024:
        raise MeasurementError(f"output word {code} is not a 10-bit value")
    mantissa = code & 0xFF
    if mantissa >= 128:
        mantissa -= 256
    return Word(code >> 8, mantissa)


def input_step(exponent: int) -> float:
    """One mantissa step referred to the input, for an exponent."""
    return STEP * 2 ** exponent / 8


# ---- ideal converter ----------------------------------------------------------

def ideal_exponent(x: float) -> int:
    magnitude = abs(x)
    if magnitude >= FULL_SCALE / 2:
        return 3
    if magnitude >= FULL_SCALE / 4:
        return 2
    if magnitude >= FULL_SCALE / 8:
        return 1
    return 0


def ideal_word(x: float) -> Word:
    if not math.isfinite(x):
        raise MeasurementError(f"input {x} is not a number")
    exponent = ideal_exponent(x)
    mantissa = math.floor(GAIN[exponent] * x / STEP)
    return Word(exponent, min(max(mantissa, MANTISSA_MIN), MANTISSA_MAX))


def error_lsb(x: float, word: Word) -> float:
    """Decoded error against the ideal converter, in steps of the ideal exponent."""
    ideal = ideal_word(x)
    return abs(word.value - ideal.value) / input_step(ideal.exponent)


def max_error_lsb(inputs, words) -> float:
    inputs, words = _paired(inputs, words)
    return max(error_lsb(x, word) for x, word in zip(inputs, words))


def min_step_lsb(inputs, words) -> float:
    """Least step of the decoded output between neighbouring inputs, in steps of
    the finer ideal exponent of the two. A negative figure is a non-monotonic pair."""
    inputs, words = _paired(inputs, words)
    if len(inputs) < 2:
        raise MeasurementError("a step needs at least two inputs")
    order = sorted(range(len(inputs)), key=lambda k: inputs[k])
    steps = []
    for lower, upper in zip(order, order[1:]):
        if inputs[lower] == inputs[upper]:
            raise MeasurementError(f"input {inputs[lower]} appears twice")
        finer = min(ideal_exponent(inputs[lower]), ideal_exponent(inputs[upper]))
        steps.append((words[upper].value - words[lower].value) / input_step(finer))
    return min(steps)


def _paired(inputs, words):
    inputs, words = list(inputs), list(words)
    if not inputs:
        raise MeasurementError("no converted input")
    if len(inputs) != len(words):
        raise MeasurementError(f"{len(inputs)} inputs but {len(words)} output words")
    return inputs, words


# ---- waveforms ----------------------------------------------------------------

def logic_level(volts: float, vdd: float) -> int:
    """A digital output read as 0 or 1; anything between 30% and 70% of VDD is garbled."""
    if not math.isfinite(volts):
        raise MeasurementError(f"logic level {volts} is not a number")
    if volts <= 0.3 * vdd:
        return 0
    if volts >= 0.7 * vdd:
        return 1
    raise MeasurementError(f"logic level {volts:.3f} V is neither 0 nor 1 at VDD {vdd} V")


def rising_edges(time: np.ndarray, signal: np.ndarray, threshold: float) -> np.ndarray:
    """Times at which a signal crosses a threshold upwards, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time: np.ndarray, signal: np.ndarray, when: float) -> float:
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no record at {when * 1e6:.3f} us")
    return float(np.interp(when, time, signal))


def average_power(time: np.ndarray, powers: np.ndarray, start: float, stop: float) -> float:
    """Mean of a power waveform over [start, stop], trapezoidal on the simulator's own steps."""
    if not start < stop:
        raise MeasurementError("the power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the power window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, powers)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(energy / (stop - start))
