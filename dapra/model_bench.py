# ==============================================================================
# model_bench.py  Model figures at one corner from block runs
# ==============================================================================
"""The command bench `model`: runs the block simulations of dapra.extract at the
corner that signoff names, builds the model's parameters from them alone, and
prints the model's figures as `name = number`. Run from the project's root:

    python3 -m dapra.model_bench

It exits non-zero when a simulation fails or a figure cannot be formed.
"""

import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from dapra import extract, model, spectrum
from dapra.measure import FULL_SCALE, STEP, MeasurementError

BOLTZMANN = 1.380649e-23

# flash_comp_offset_sigma and sar_comp_offset_sigma, the comparators' rows
FLASH_OFFSET_SIGMA = 1.8e-3
SAR_OFFSET_SIGMA = 0.8e-3

# records
DRAWS = 10                        # fixed seeds 1 to 10
POINTS = 4096
CYCLES_FAST = 2039                # 248.9 kHz at 500 kS/s
CYCLES_MONITOR = 2039             # 49.8 kHz at 100 kS/s
SAMPLE_RATE = {1: 500e3, 0: 100e3}
RAMP_STEP = STEP / 8 / 64         # 1/64 of the finest mantissa step
SWEEP_DBFS = np.arange(-80.0, 0.5, 1.0)


# ---- gain-step error from the block figures ---------------------------------------

@dataclass(frozen=True)
class Settling:
    """Gain of the stage at exponent e after an amplify window T:

        G_e(T) = (C_S / C_F,e) / (1 + 1 / (A0 beta_e)) * (1 + a_e exp(-T / tau_e))

    with C_F,e the feedback set plus the wiring from the summing node to its
    output, beta_e = C_F,e / (C_S + C_p) and tau_e = 1 / (w_u beta_e). a_e is the
    relative error left by the hold-cycle drift, and w_u the loop's unity-gain
    frequency into the amplify load, both from the gain stage's transient."""

    a0: float                     # V/V
    unity: float                  # rad/s
    amplitude: dict               # exponent -> a_e
    units: tuple                  # U0..U3, mean of the two sides, F
    parasitic: float              # summing node, F
    feedback_parasitic: float = 0.0

    def feedback(self, exponent: int) -> float:
        return math.fsum(self.units[:model.FEEDBACK_UNITS[exponent]]) + self.feedback_parasitic

    def beta(self, exponent: int) -> float:
        return self.feedback(exponent) / (math.fsum(self.units) + self.parasitic)

    def tau(self, exponent: int) -> float:
        return 1 / (self.unity * self.beta(exponent))

    def gain(self, exponent: int, window: float) -> float:
        ideal = math.fsum(self.units) / self.feedback(exponent)
        beta = self.beta(exponent)
        return ideal / (1 + 1 / (self.a0 * beta)) * (1 + self.amplitude[exponent] * math.exp(-window / self.tau(exponent)))


def step_errors_pct(gains: dict) -> dict:
    """Error of each gain step, G_2g / G_g against 2, in percent, keyed by the
    exponent of the higher gain."""
    return {e: 100 * (gains[e] / gains[e + 1] / 2 - 1) for e in (0, 1, 2)}


def agreement_pp(modelled: dict, measured: dict) -> float:
    if set(modelled) != set(measured) or not modelled:
        raise MeasurementError("the model and the transistors give different gain steps")
    return max(abs(modelled[e] - measured[e]) for e in modelled)


# ---- gain stage transient -------------------------------------------------------------

def pair(run: extract.StageRun, exponent: int, window: float) -> tuple[int, int]:
    """The last frames at the lowest and the highest level of an exponent and window."""
    chosen = [k for k, f in enumerate(run.frames[1:], 1) if f.exponent == exponent and f.window == window]
    if len(chosen) < 2:
        raise MeasurementError(f"the transient holds fewer than two frames of exponent {exponent}")
    low = min(run.frames[k].x for k in chosen)
    high = max(run.frames[k].x for k in chosen)
    if not high > low:
        raise MeasurementError(f"the frames of exponent {exponent} share one level")
    return (max(k for k in chosen if run.frames[k].x == low), max(k for k in chosen if run.frames[k].x == high))


def frame_gains(run: extract.StageRun, window: float) -> dict:
    """Gain between the lowest and highest level of each exponent."""
    gains = {}
    for exponent in model.EXPONENTS:
        low, high = pair(run, exponent, window)
        gains[exponent] = (run.y[high] - run.y[low]) / (run.x[high] - run.x[low])
    return gains


def gain_tables(run: extract.StageRun) -> tuple[dict, dict]:
    """Output against input of each exponent in the nominal window; a level
    measured twice gives its mean."""
    inputs, outputs = {}, {}
    for exponent in model.EXPONENTS:
        chosen = [k for k, f in enumerate(run.frames[1:], 1)
                  if f.exponent == exponent and f.window == extract.NOMINAL_WINDOW]
        levels = sorted({run.frames[k].x for k in chosen})
        inputs[exponent] = np.array([np.mean([run.x[k] for k in chosen if run.frames[k].x == level]) for level in levels])
        outputs[exponent] = np.array([np.mean([run.y[k] for k in chosen if run.frames[k].x == level]) for level in levels])
    return inputs, outputs


def relative_error(run: extract.StageRun, exponent: int, times: np.ndarray) -> np.ndarray:
    """Relative gain error against the end of the nominal window, from the lowest
    and highest level, so that the drift common to both cancels."""
    low, high = pair(run, exponent, extract.NOMINAL_WINDOW)
    end = min(run.window[low], run.window[high])
    swing = [np.interp(run.amplify_start[k] + np.append(times, end), run.time, run.output) for k in (low, high)]
    step = swing[1] - swing[0]
    return step[:-1] / step[-1] - 1


FIT_TIMES = np.linspace(30e-9, 700e-9, 336)


def settling_fit(run: extract.StageRun, exponent: int) -> tuple[float, float]:
    """(a, tau) of a exp(-t / tau) fitted to the relative error once the output
    slews no more (|error| below 0.1) and while it is above 3e-4."""
    error = relative_error(run, exponent, FIT_TIMES)
    usable = (np.abs(error) > 3e-4) & (np.abs(error) < 0.1)
    if np.count_nonzero(usable) < 5:
        raise MeasurementError(f"the settling of exponent {exponent} gives too few points to fit")
    slope, intercept = np.polyfit(FIT_TIMES[usable], np.log(np.abs(error[usable])), 1)
    if slope >= 0:
        raise MeasurementError(f"the error of exponent {exponent} does not decay")
    sign = np.sign(np.median(error[usable]))
    return float(sign * math.exp(intercept)), float(-1 / slope)


def drift_amplitude(run: extract.StageRun, exponent: int, tau: float) -> float:
    """a of a exp(-t / tau) with tau given, least squares over the points where
    the output slews no more; zero where the error is below 3e-4 throughout."""
    error = relative_error(run, exponent, FIT_TIMES)
    linear = np.abs(error) < 0.1
    start = int(np.argmax(linear)) if np.any(linear) else len(error)
    usable = np.zeros_like(linear)
    usable[start:] = np.abs(error[start:]) > 3e-4
    if not np.any(usable):
        return 0.0
    shape = np.exp(-FIT_TIMES[usable] / tau)
    return float(np.dot(shape, error[usable]) / np.dot(shape, shape))


def settling_model(run: extract.StageRun, amplifier: extract.Amplifier, caps: extract.Capacitors) -> Settling:
    """The bandwidth comes from the slowest loop (G8) alone. The other gains take
    their time constants from it through beta and only their amplitude from the run."""
    units = tuple((caps.gain_units_p + caps.gain_units_n) / 2)
    amplitude, tau = settling_fit(run, 0)
    draft = Settling(a0=10 ** (amplifier.a0_db / 20), unity=1.0, amplitude={}, units=units,
                     parasitic=caps.summing_parasitic, feedback_parasitic=caps.feedback_parasitic)
    draft = replace(draft, unity=1 / (tau * draft.beta(0)))
    amplitudes = {0: amplitude}
    for exponent in (1, 2, 3):
        amplitudes[exponent] = drift_amplitude(run, exponent, draft.tau(exponent))
    return replace(draft, amplitude=amplitudes)


def settling_compare(run: extract.StageRun, settling: Settling) -> dict:
    """Gain-step errors of the model and the transistors at each window that the run holds."""
    result = {}
    for window in sorted({f.window for f in run.frames[1:]}):
        measured = step_errors_pct(frame_gains(run, window))
        frames = [k for k, f in enumerate(run.frames[1:], 1) if f.window == window]
        length = float(np.mean(run.window[frames]))
        modelled = step_errors_pct({e: settling.gain(e, length) for e in model.EXPONENTS})
        result[window] = (modelled, measured, length)
    return result


# ---- noise estimates ------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    """rms estimates from .noise and kT/C, differential. ngspice has no periodic
    noise analysis, so each sampled noise is a .noise density integrated over the
    closed loop that samples it."""

    stage_ktc: float              # sampling on the summing nodes, at the input
    stage_ota: float              # OTA in track, sampled when autozero opens, at the input
    cdac_ktc: float               # at the SAR input
    ota_amplify: dict             # exponent -> OTA in amplify, sampled on the CDAC, at the SAR input
    sar: float                    # one decision, at the SAR input

    @property
    def input(self) -> float:
        return math.hypot(self.stage_ktc, self.stage_ota)

    def output(self, exponent: int) -> float:
        return math.hypot(self.cdac_ktc, self.ota_amplify[exponent])


def noise_estimates(corner, caps, amplifier, comparator, settling) -> Noise:
    kt = BOLTZMANN * (corner.temp + 273.15)
    sampling = float(np.sum((caps.gain_units_p + caps.gain_units_n) / 2)) + caps.summing_parasitic
    cdac = float(np.sum((caps.cdac_units_p + caps.cdac_units_n) / 2)) + caps.cdac_parasitic

    # The track figure is kT/C-like, so it scales with the load: in amplify the
    # OTA drives the CDAC, the CMFB capacitor and the feedback set in series with
    # the rest of the array, and the loop's noise bandwidth shrinks by beta.
    track_load = sampling + caps.cmfb_p
    amplify = {}
    for exponent in model.EXPONENTS:
        beta = settling.beta(exponent)
        load = cdac + caps.cmfb_p + settling.feedback(exponent) * (1 - beta)
        amplify[exponent] = amplifier.track_noise * math.sqrt(track_load / load / beta)
    return Noise(stage_ktc=math.sqrt(2 * kt / sampling), stage_ota=amplifier.track_noise,
                 cdac_ktc=math.sqrt(2 * kt / cdac), ota_amplify=amplify, sar=comparator.noise)


# ---- parameters -----------------------------------------------------------------------

def parameters(thresholds, lag, tables, caps, comparator, noise, unit_sigma) -> model.Parameters:
    inputs, outputs = tables
    return model.Parameters(
        thresholds=thresholds,
        flash_offset_sigma=FLASH_OFFSET_SIGMA,
        gain_input=inputs,
        gain_output=outputs,
        gain_units_p=caps.gain_units_p,
        gain_units_n=caps.gain_units_n,
        gain_unit_sigma=unit_sigma / math.sqrt(caps.gain_unit_area),
        cdac_units_p=caps.cdac_units_p,
        cdac_units_n=caps.cdac_units_n,
        cdac_parasitic=caps.cdac_parasitic,
        cdac_unit_sigma=unit_sigma / math.sqrt(caps.cdac_unit_area),
        sar_offset=comparator.offset,
        sar_offset_sigma=SAR_OFFSET_SIGMA,
        sar_noise=noise.sar,
        input_noise=noise.input,
        output_noise={e: noise.output(e) for e in model.EXPONENTS},
        track_lag=lag,
    )


# ---- figures --------------------------------------------------------------------------

def worst_dnl(params: model.Parameters, draws: int = DRAWS) -> spectrum.Dnl:
    """Static DNL over a fine ramp, noise off, worst over the draws."""
    quiet = replace(params, sar_noise=0.0, input_noise=0.0, output_noise={e: 0.0 for e in model.EXPONENTS})
    ramp = np.arange(-1.2 * FULL_SCALE, 1.2 * FULL_SCALE, RAMP_STEP)
    rng = np.random.default_rng(0)
    worst = None
    for seed in range(1, draws + 1):
        instance = model.draw(quiet, seed)
        exponent, mantissa = model.convert(instance, ramp, ramp, rng)
        found = spectrum.dnl_lsb(ramp, exponent, mantissa)
        if worst is None or abs(found.worst) > abs(worst.worst):
            worst = found
    return worst


def sine_sndr(params: model.Parameters, level_dbfs: float, cycles: int, rate: float, seed: int) -> float:
    instance = model.draw(params, seed)
    rng = np.random.default_rng(1000 + seed)
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    frequency = cycles * rate / POINTS
    times = np.arange(POINTS) / rate
    exponent, mantissa = model.convert_waveform(
        instance, lambda t: amplitude * np.sin(2 * np.pi * frequency * t), times, rng)
    return spectrum.sndr_db(model.decode(exponent, mantissa), cycles, POINTS)


def worst_sndr(params, cycles, rate, draws: int = DRAWS) -> float:
    return min(sine_sndr(params, -1.0, cycles, rate, seed) for seed in range(1, draws + 1))


def dynamic_range(params, cycles, rate, draws: int = 3) -> float:
    ranges = []
    for seed in range(1, draws + 1):
        sweep = [sine_sndr(params, level, cycles, rate, seed) for level in SWEEP_DBFS]
        ranges.append(spectrum.dr_db(SWEEP_DBFS, np.array(sweep)))
    return min(ranges)


def save_parameters(path: Path, corner: str, sets: dict) -> None:
    """The parameters of each mode, for the datasheet's curves."""
    record = {"corner": corner}
    for mode, params in sets.items():
        fields = asdict(params)
        for key in ("gain_input", "gain_output", "output_noise"):
            fields[key] = {str(e): value for e, value in fields[key].items()}
        record[mode] = fields
    path.write_text(json.dumps(record, indent=1))


def load_parameters(path: Path, mode: str) -> model.Parameters:
    fields = json.loads(path.read_text())[mode]
    for key in ("gain_input", "gain_output", "output_noise"):
        fields[key] = {int(e): value for e, value in fields[key].items()}
    return model.Parameters(**fields)


def say(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def main() -> int:
    corner = extract.Corner.from_environment()

    # block runs
    caps = extract.capacitors(corner)
    unit_sigma = extract.matching_coefficient()
    amplifier = extract.amplifier(corner, caps)
    comparator = extract.sar_comparator(corner)
    # The thresholds are searched at 500 kS/s only, and the monitor mode takes
    # them too. The bisection costs 2.5 minutes a speed, and both speeds gave
    # the same six thresholds at tt, ss_hot and ff_hot (doc/failures.md, 32).
    thresholds = extract.flash_thresholds(corner, 1)
    lags = {speed: extract.track_lag(corner, speed) for speed in (1, 0)}
    run = extract.stage_run(corner, cut=corner.name == "tt")

    settling = settling_model(run, amplifier, caps)
    noise = noise_estimates(corner, caps, amplifier, comparator, settling)
    tables = gain_tables(run)

    # block figures behind the model
    say("a0_db", amplifier.a0_db)
    say("unity_mhz", settling.unity / (2 * math.pi) / 1e6)
    for exponent in model.EXPONENTS:
        error = settling.amplitude[exponent] * math.exp(-extract.CUT_WINDOW * 1e-9 / settling.tau(exponent))
        say(f"settling_e{exponent}_w{extract.CUT_WINDOW:.0f}ns_pct", 100 * error)
    say("sar_offset_mv", 1e3 * comparator.offset)
    for speed in (1, 0):
        say(f"lag_speed{speed}_ns", 1e9 * lags[speed])
    for name, value, nominal in zip(extract.THRESHOLD_FIGURES, thresholds, extract.NOMINAL_THRESHOLDS):
        say(name, 1e3 * (value - nominal))
    say("noise_stage_ktc_uv", 1e6 * noise.stage_ktc)
    say("noise_stage_ota_uv", 1e6 * noise.stage_ota)
    say("noise_cdac_ktc_uv", 1e6 * noise.cdac_ktc)
    say("noise_ota_amplify_e0_uv", 1e6 * noise.ota_amplify[0])
    say("noise_sar_uv", 1e6 * noise.sar)
    say("noise_input_e0_uv", 1e6 * math.sqrt(noise.input ** 2 + (noise.output(0) ** 2 + noise.sar ** 2) / 64))

    fast = parameters(thresholds, lags[1], tables, caps, comparator, noise, unit_sigma)
    monitor = parameters(thresholds, lags[0], tables, caps, comparator, noise, unit_sigma)
    save_parameters(corner.folder / "parameters.json", corner.name, {"fast": fast, "monitor": monitor})

    # model figures
    dnl = worst_dnl(fast)
    say("dnl_lsb", abs(dnl.worst))
    say("sndr_db", worst_sndr(fast, CYCLES_FAST, SAMPLE_RATE[1]))
    say("dr_db", dynamic_range(fast, CYCLES_FAST, SAMPLE_RATE[1]))
    say("sndr_monitor_db", worst_sndr(monitor, CYCLES_MONITOR, SAMPLE_RATE[0]))

    # gain-step agreement, where the transient holds the cut window
    compared = settling_compare(run, settling)
    for window, (modelled, measured, length) in compared.items():
        for exponent in (0, 1, 2):
            say(f"step_e{exponent}_w{window:.0f}ns_model_pct", modelled[exponent])
            say(f"step_e{exponent}_w{window:.0f}ns_transistors_pct", measured[exponent])
    if extract.CUT_WINDOW in compared:
        worst = max(agreement_pp(modelled, measured) for modelled, measured, _ in compared.values())
        say("gain_step_agreement_pp", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
