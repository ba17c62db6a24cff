# ==============================================================================
# model.py  Behavioural model of the converter
# ==============================================================================
"""The converter as its equations: flash, gain stage, CDAC and SAR comparator.

A Parameters record holds what the block simulations give (thresholds, gain
tables, capacitors, offsets, noise and the tracking lag). A mismatch draw turns
it into an Instance, and convert() runs the flash and the eight SAR decisions
on arrays of inputs. With Parameters.ideal() the model gives measure.ideal_word
for every input.
"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from dapra.measure import FULL_SCALE, MANTISSA_MAX, MANTISSA_MIN, SPAN, STEP, MeasurementError

EXPONENTS = (3, 2, 1, 0)
GAIN = {3: 1.0, 2: 2.0, 1: 4.0, 0: 8.0}

# ---- array geometry -----------------------------------------------------------
GAIN_UNIT = 0.4e-12                              # Cu of the gain stage, F
GAIN_UNIT_COUNTS = (1, 1, 2, 4)                  # U0, U1, U2, U3
FEEDBACK_UNITS = {0: 1, 1: 2, 2: 3, 3: 4}        # leading units of U0..U3 in C_F
CDAC_UNIT = 8.0e-15                              # cap_mim_m3_1, 2 um square with its edge, F
CDAC_UNIT_COUNTS = (64, 32, 16, 8, 4, 2, 1, 1)   # capacitors 6..0, then the dummy
DECISIONS = 8


# ---- parameters ---------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Figures of the blocks, in volts, farads and seconds.

    thresholds: flash trip points at the input pins, in the order
    +FS/8, +FS/4, +FS/2, -FS/8, -FS/4, -FS/2 (FLASH[0] to FLASH[5]).
    gain_input, gain_output: exponent -> differential stage input and output of a
    transient at that gain; y(x) is linear between points and beyond the ends.
    cdac_units_p, cdac_units_n: capacitors 6..0 and the dummy of each side.
    sar_offset: differential top-plate voltage at which the SAR comparator trips.
    sar_noise, output_noise: rms at the SAR input; input_noise: rms at the stage input.
    track_lag: the stage holds x(t - track_lag) when the flash takes x(t).
    """

    thresholds: tuple
    flash_offset_sigma: float
    gain_input: dict
    gain_output: dict
    gain_units_p: tuple
    gain_units_n: tuple
    gain_unit_sigma: float
    cdac_units_p: tuple
    cdac_units_n: tuple
    cdac_parasitic: float
    cdac_unit_sigma: float
    sar_offset: float
    sar_offset_sigma: float
    sar_noise: float
    input_noise: float
    output_noise: dict
    track_lag: float
    span: float = SPAN

    def __post_init__(self):
        # tuples keep the record immutable and comparable
        def vector(name, length):
            values = tuple(float(v) for v in np.asarray(getattr(self, name), dtype=float).ravel())
            if len(values) != length or not all(np.isfinite(values)):
                raise MeasurementError(f"{name} needs {length} finite values")
            object.__setattr__(self, name, values)

        vector("thresholds", 6)
        vector("gain_units_p", 4)
        vector("gain_units_n", 4)
        vector("cdac_units_p", 8)
        vector("cdac_units_n", 8)

        inputs, outputs = {}, {}
        for exponent in EXPONENTS:
            if exponent not in self.gain_input or exponent not in self.gain_output:
                raise MeasurementError(f"no gain table for exponent {exponent}")
            x = np.asarray(self.gain_input[exponent], dtype=float).ravel()
            y = np.asarray(self.gain_output[exponent], dtype=float).ravel()
            if len(x) < 2 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
                raise MeasurementError(f"gain table of exponent {exponent} is short or garbled")
            order = np.argsort(x, kind="stable")
            if np.any(np.diff(x[order]) <= 0):
                raise MeasurementError(f"gain table of exponent {exponent} repeats an input")
            inputs[exponent] = tuple(x[order])
            outputs[exponent] = tuple(y[order])
        object.__setattr__(self, "gain_input", inputs)
        object.__setattr__(self, "gain_output", outputs)

        noise = {}
        for exponent in EXPONENTS:
            if exponent not in self.output_noise:
                raise MeasurementError(f"no output noise for exponent {exponent}")
            noise[exponent] = float(self.output_noise[exponent])
        object.__setattr__(self, "output_noise", noise)

        scalars = ("flash_offset_sigma", "gain_unit_sigma", "cdac_parasitic", "cdac_unit_sigma",
                   "sar_offset", "sar_offset_sigma", "sar_noise", "input_noise", "track_lag", "span")
        for name in scalars:
            value = float(getattr(self, name))
            if not np.isfinite(value):
                raise MeasurementError(f"{name} is not a number")
            object.__setattr__(self, name, value)
        sigmas = [self.flash_offset_sigma, self.gain_unit_sigma, self.cdac_unit_sigma,
                  self.sar_offset_sigma, self.sar_noise, self.input_noise, *noise.values()]
        if min(sigmas) < 0 or self.cdac_parasitic < 0 or self.span <= 0:
            raise MeasurementError("a sigma, the parasitic or the span is negative")

    @classmethod
    def ideal(cls) -> "Parameters":
        thresholds = (FULL_SCALE / 8, FULL_SCALE / 4, FULL_SCALE / 2,
                      -FULL_SCALE / 8, -FULL_SCALE / 4, -FULL_SCALE / 2)
        gain_units = tuple(n * GAIN_UNIT for n in GAIN_UNIT_COUNTS)
        cdac_units = tuple(n * CDAC_UNIT for n in CDAC_UNIT_COUNTS)
        return cls(
            thresholds=thresholds,
            flash_offset_sigma=0.0,
            gain_input={e: (-SPAN / GAIN[e], SPAN / GAIN[e]) for e in EXPONENTS},
            gain_output={e: (-SPAN, SPAN) for e in EXPONENTS},
            gain_units_p=gain_units,
            gain_units_n=gain_units,
            gain_unit_sigma=0.0,
            cdac_units_p=cdac_units,
            cdac_units_n=cdac_units,
            cdac_parasitic=0.0,
            cdac_unit_sigma=0.0,
            sar_offset=0.0,
            sar_offset_sigma=0.0,
            sar_noise=0.0,
            input_noise=0.0,
            output_noise={e: 0.0 for e in EXPONENTS},
            track_lag=0.0,
            span=SPAN,
        )


@dataclass(frozen=True)
class Instance:
    """One mismatch sample of a Parameters record."""

    parameters: Parameters
    flash_offsets: tuple
    gain_factor: dict
    cdac_units_p: tuple
    cdac_units_n: tuple
    sar_offset: float


# ---- mismatch draw ------------------------------------------------------------

def closed_loop_gain(units) -> dict:
    """Exponent -> C_S / C_F of one side; all eight Cu sample."""
    units = [float(u) for u in units]
    sampling = math.fsum(units)
    return {e: sampling / math.fsum(units[:FEEDBACK_UNITS[e]]) for e in EXPONENTS}


def draw(parameters: Parameters, seed: int) -> Instance:
    rng = np.random.default_rng(seed)

    # flash comparators
    flash_offsets = parameters.flash_offset_sigma * rng.standard_normal(6)

    # gain stage units, sigma / sqrt(n) for a unit of n Cu
    gain_spread = parameters.gain_unit_sigma / np.sqrt(GAIN_UNIT_COUNTS)
    drawn_p = np.array(parameters.gain_units_p) * (1 + gain_spread * rng.standard_normal(4))
    drawn_n = np.array(parameters.gain_units_n) * (1 + gain_spread * rng.standard_normal(4))
    nominal_p = closed_loop_gain(parameters.gain_units_p)
    nominal_n = closed_loop_gain(parameters.gain_units_n)
    ratio_p = closed_loop_gain(drawn_p)
    ratio_n = closed_loop_gain(drawn_n)
    gain_factor = {e: float((ratio_p[e] / nominal_p[e] + ratio_n[e] / nominal_n[e]) / 2) for e in EXPONENTS}

    # CDAC capacitors
    cdac_spread = parameters.cdac_unit_sigma / np.sqrt(CDAC_UNIT_COUNTS)
    cdac_p = np.array(parameters.cdac_units_p) * (1 + cdac_spread * rng.standard_normal(8))
    cdac_n = np.array(parameters.cdac_units_n) * (1 + cdac_spread * rng.standard_normal(8))

    # SAR comparator
    sar_offset = parameters.sar_offset + parameters.sar_offset_sigma * rng.standard_normal()

    return Instance(
        parameters=parameters,
        flash_offsets=tuple(float(v) for v in flash_offsets),
        gain_factor=gain_factor,
        cdac_units_p=tuple(float(v) for v in cdac_p),
        cdac_units_n=tuple(float(v) for v in cdac_n),
        sar_offset=float(sar_offset),
    )


def nominal(parameters: Parameters) -> Instance:
    """The instance without mismatch."""
    return draw(dataclasses.replace(parameters, flash_offset_sigma=0.0, gain_unit_sigma=0.0,
                                    cdac_unit_sigma=0.0, sar_offset_sigma=0.0), seed=0)


# ---- flash --------------------------------------------------------------------

def flash_exponent(x, thresholds, offsets=(0.0,) * 6) -> np.ndarray:
    """The highest threshold crossed on either side wins, as in the exponent latch.
    A comparator that sits exactly on its threshold fires, so a boundary input
    belongs to the larger range."""
    x = np.asarray(x, dtype=float)
    fired = [x + offsets[k] >= thresholds[k] for k in range(3)]
    fired += [x + offsets[k] <= thresholds[k] for k in range(3, 6)]
    return np.select([fired[2] | fired[5], fired[1] | fired[4], fired[0] | fired[3]], [3, 2, 1], 0)


# ---- gain stage ---------------------------------------------------------------

def interpolate(x, points, values) -> np.ndarray:
    """Piecewise linear through the points, extended along the end segments."""
    points = np.asarray(points)
    values = np.asarray(values)
    y = np.interp(x, points, values)
    low_slope = (values[1] - values[0]) / (points[1] - points[0])
    high_slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    y = np.where(x < points[0], values[0] + low_slope * (x - points[0]), y)
    return np.where(x > points[-1], values[-1] + high_slope * (x - points[-1]), y)


def stage_output(parameters: Parameters, exponent: int, x) -> np.ndarray:
    """Output of the gain stage from its transient table, without mismatch.

    The departure from G x is interpolated rather than y itself, so an exact table
    gives G x to the last bit and the ideal model matches the ideal converter."""
    gain = GAIN[exponent]
    points = np.array(parameters.gain_input[exponent])
    departure = np.array(parameters.gain_output[exponent]) - gain * points
    return gain * x + interpolate(x, points, departure)


# ---- CDAC and SAR -------------------------------------------------------------

def cdac_weights(instance: Instance):
    """Sample scale and the eight decision steps, differential, in volts per volt of span.

    The top-plate parasitic divides the sample and every step alike. Exact sums
    keep the nominal binary ratios exact."""
    scales, steps = [], []
    for units in (instance.cdac_units_p, instance.cdac_units_n):
        array = math.fsum(units)
        total = array + instance.parameters.cdac_parasitic
        scales.append(array / total)
        steps.append(np.array(units[:7]) / total)
    return (scales[0] + scales[1]) / 2, (steps[0] + steps[1]) / 2


def sar(instance: Instance, y, rng) -> np.ndarray:
    """Mantissa from the eight decisions on the SAR input y (V).

    The top plates are kept in units of q so that the ideal steps are whole numbers
    and a tie resolves exactly as floor(y / q) does."""
    parameters = instance.parameters
    scale, steps = cdac_weights(instance)
    steps = steps * parameters.span / STEP
    sample = scale * (np.asarray(y, dtype=float) / STEP)

    switched = np.zeros_like(sample)
    bits = []
    for k in range(DECISIONS):
        trip = (instance.sar_offset - normal(rng, parameters.sar_noise, sample.shape)) / STEP
        high = (switched - sample) - trip > 0

        # capacitor 6 - k goes down when the top plates sit above zero
        if k < DECISIONS - 1:
            switched = switched + np.where(high, -steps[k], steps[k])
        bits.append(high)

    # D[7:0] = {BN6, BP5..BP0, !CMP} in two's complement
    mantissa = -128 * bits[0].astype(int)
    for k in range(1, DECISIONS):
        mantissa += (~bits[k]).astype(int) << (DECISIONS - 1 - k)
    return mantissa


# ---- converter ----------------------------------------------------------------

def convert(instance: Instance, x_flash, x_stored, rng):
    """(exponent, mantissa) arrays for inputs seen by the flash and held by the stage."""
    x_flash = np.asarray(x_flash, dtype=float)
    x_stored = np.asarray(x_stored, dtype=float)
    if x_flash.shape != x_stored.shape:
        raise MeasurementError("the flash and the stage need inputs of the same shape")
    if not (np.all(np.isfinite(x_flash)) and np.all(np.isfinite(x_stored))):
        raise MeasurementError("an input is not a number")
    parameters = instance.parameters

    exponent = flash_exponent(x_flash, parameters.thresholds, instance.flash_offsets)

    held = x_stored + normal(rng, parameters.input_noise, x_stored.shape)
    y = np.zeros_like(held)
    for e in EXPONENTS:
        chosen = exponent == e
        y[chosen] = (instance.gain_factor[e] * stage_output(parameters, e, held[chosen])
                     + normal(rng, parameters.output_noise[e], held[chosen].shape))

    return exponent, sar(instance, y, rng)


def convert_waveform(instance: Instance, waveform, times, rng):
    """Converts waveform(t) sampled at the given times, with the stage lagging the flash."""
    times = np.asarray(times, dtype=float)
    return convert(instance, waveform(times), waveform(times - instance.parameters.track_lag), rng)


def decode(exponent, mantissa) -> np.ndarray:
    exponent = np.asarray(exponent)
    mantissa = np.asarray(mantissa)
    return (mantissa + 0.5) * STEP * 2.0 ** exponent / 8


def normal(rng, sigma: float, shape) -> np.ndarray:
    if sigma == 0:
        return np.zeros(shape)
    return rng.normal(0.0, sigma, shape)


# ---- ideal converter ----------------------------------------------------------

IDEAL_THRESHOLDS = (FULL_SCALE / 8, FULL_SCALE / 4, FULL_SCALE / 2,
                    -FULL_SCALE / 8, -FULL_SCALE / 4, -FULL_SCALE / 2)


def convert_with_thresholds(x, thresholds):
    """Exact stage and SAR behind a flash with the given thresholds."""
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise MeasurementError("an input is not a number")
    if len(thresholds) != 6:
        raise MeasurementError("the flash has six thresholds")
    exponent = flash_exponent(x, thresholds)
    gain = np.choose(exponent, [GAIN[0], GAIN[1], GAIN[2], GAIN[3]])
    mantissa = np.clip(np.floor(gain * x / STEP), MANTISSA_MIN, MANTISSA_MAX).astype(int)
    return exponent, mantissa


def ideal_converter(x):
    """measure.ideal_word on arrays."""
    return convert_with_thresholds(x, IDEAL_THRESHOLDS)
