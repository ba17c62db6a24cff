# ==============================================================================
# bench.py  Figures of the path and monitor benches
# ==============================================================================
"""Reads the records that benches/path.sp and benches/monitor.sp write and prints
their figures as `name = number`. Run after the deck, in the project's root:

    python3 -m dapra.bench path      (or monitor)

It exits non-zero when a record is missing, short or garbled.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dapra import capture, measure

CLOCK_PERIOD = 100e-9


@dataclass(frozen=True)
class Mode:
    frame_cycles: int
    ready_cycle: int
    words: int


MODES = {
    "path":    Mode(frame_cycles=20,  ready_cycle=19, words=12),
    "monitor": Mode(frame_cycles=100, ready_cycle=59, words=2),
    "path_cosim": Mode(frame_cycles=20, ready_cycle=19, words=12),
}

DATA_BITS = [f"v(d{bit})" for bit in range(10)]
SUPPLIES = [("v(vdd)", "i(vvdd)"), ("v(vrefp)", "i(vvrefp)"), ("v(vrefn)", "i(vvrefn)"), ("v(vcm)", "i(vvcm)")]


# ---- records ------------------------------------------------------------------

def read_record(path: Path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.exists():
        raise measure.MeasurementError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise measure.MeasurementError(f"{path.name} holds no samples")
    names = lines[0].split()
    try:
        values = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasurementError(f"{path.name} has an unreadable line: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise measure.MeasurementError(f"{path.name}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{path.name} holds a value that is not a number")
    if np.any(np.diff(values[:, 0]) < 0):
        raise measure.MeasurementError(f"{path.name}: time runs backwards")
    return {name: values[:, column] for column, name in enumerate(names)}


def need(record: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in record:
        raise measure.MeasurementError(f"the record has no {name}")
    return record[name]


# ---- conversion ---------------------------------------------------------------

def conversions(record, mode: Mode, vdd: float):
    """(input, word, sampling time) for every DRDY pulse."""
    time = need(record, "time")
    ready = rising_edges_checked(time, need(record, "v(drdy)"), vdd)
    source = need(record, "v(xp)") - need(record, "v(xn)")
    bits = [need(record, name) for name in DATA_BITS]
    results = []
    for edge in ready:
        read_time = edge + CLOCK_PERIOD / 2
        code = 0
        for bit, wave in enumerate(bits):
            code |= measure.logic_level(measure.sample_at(time, wave, read_time), vdd) << bit
        sample_time = edge - mode.ready_cycle * CLOCK_PERIOD
        x = measure.sample_at(time, source, sample_time - 0.1 * CLOCK_PERIOD)
        results.append((x, measure.split_word(code), sample_time))
    return results


def rising_edges_checked(time, signal, vdd):
    edges = measure.rising_edges(time, signal, 0.5 * vdd)
    if len(edges) == 0:
        raise measure.MeasurementError("DRDY never rose")
    return edges


def supply_power(record) -> np.ndarray:
    power = np.zeros_like(need(record, "time"))
    for voltage, current in SUPPLIES:
        power -= need(record, voltage) * need(record, current)
    return power


def figures(directory: Path, name: str, vdd: float) -> dict[str, float]:
    mode = MODES[name]
    record = read_record(directory / f"{name}.txt")
    results = conversions(record, mode, vdd)
    if len(results) != mode.words:
        raise measure.MeasurementError(f"{len(results)} words marked by DRDY, {mode.words} expected")
    spacing = np.diff([sample for _, _, sample in results])
    frame = mode.frame_cycles * CLOCK_PERIOD
    if np.any(np.abs(spacing - frame) > 0.1 * CLOCK_PERIOD):
        raise measure.MeasurementError(
            f"DRDY pulses are not one frame ({frame * 1e6:g} us) apart: "
            + ", ".join(f"{value * 1e6:.2f}" for value in spacing) + " us")
    inputs = [x for x, _, _ in results]
    words = [word for _, word, _ in results]

    print(f"{'input_mV':>10} {'E':>2} {'M':>5} {'ideal_E':>8} {'ideal_M':>8} {'error_lsb':>10}")
    for x, word in zip(inputs, words):
        ideal = measure.ideal_word(x)
        print(f"{x * 1e3:10.3f} {word.exponent:2d} {word.mantissa:5d} {ideal.exponent:8d} "
              f"{ideal.mantissa:8d} {measure.error_lsb(x, word):10.3f}")

    if name == "path_cosim":
        # The logic runs in Icarus, so the supply current is not the IP's; the
        # figures here are the words and the decisions' timing.
        values = {"max_error_lsb": measure.max_error_lsb(inputs, words),
                  "min_step_lsb": measure.min_step_lsb(inputs, words)}
        # from the sampling edge of the discarded frame 0, the first after reset
        frame0 = results[0][2] - mode.frame_cycles * CLOCK_PERIOD
        result = capture.timing(record, vdd, start=frame0 - 1e-9)
        print(f"decisions {result.decisions}: SAR margin {result.sar_margin_ns:.2f} ns, "
              f"flash margin {result.flash_margin_ns:.2f} ns; arrivals from the rising CLK edge: "
              f"CMP {result.cmp_arrival_ns[0]:.2f} to {result.cmp_arrival_ns[1]:.2f} ns, "
              f"FLASH {result.flash_arrival_ns[0]:.2f} to {result.flash_arrival_ns[1]:.2f} ns")
        values["capture_margin_ns"] = min(result.sar_margin_ns, result.flash_margin_ns)
        values["cmp_arrival_max_ns"] = result.cmp_arrival_ns[1]
        values["flash_arrival_max_ns"] = result.flash_arrival_ns[1]
        values["sdc_input_delay_margin_ns"] = capture.sdc_margin_ns(result, capture.sdc_input_delays())
        return values

    # whole frames from the first sampled word to the last
    start = results[0][2]
    stop = results[-1][2]
    power = measure.average_power(need(record, "time"), supply_power(record), start, stop)
    values = {"max_error_lsb": measure.max_error_lsb(inputs, words), "power_mw": power * 1e3}
    if len(inputs) > 1:
        values["min_step_lsb"] = measure.min_step_lsb(inputs, words)
    return values


def post(name: str, compute) -> int:
    """Runs COMPUTE(run folder, supply) on the run that signoff names and
    prints its figures as `name = number`; a run it cannot read prints why and
    exits 1."""
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = compute(directory, vdd)
    except (measure.MeasurementError, KeyError, ValueError) as error:
        print(f"{name}: no figure: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m dapra.bench {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    return post(argv[1], lambda directory, vdd: figures(directory, argv[1], vdd))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
