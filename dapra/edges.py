# ==============================================================================
# edges.py  Figures of the overrange and speed-change bench
# ==============================================================================
"""Reads the record that benches/edges.sp writes, lists every frame with its word
and prints the figures as `name = number`. Run after the deck, in the project's root:

    python3 -m dapra.edges

It exits non-zero when the record is missing, short or garbled.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from dapra import bench, measure
from dapra.bench import CLOCK_PERIOD, Mode

FAST = bench.MODES["path"]
SLOW = bench.MODES["monitor"]
RATE_KSPS = {FAST: 500, SLOW: 100}

# ---- schedule of benches/edges.sp ---------------------------------------------
START_MODE = FAST
SPEED_CHANGES = [("down", 18.0995e-6, SLOW), ("up", 35.4305e-6, FAST)]
OVERRANGE_WORDS = 4

WORD_LIMIT_LSB = 2
HELD_INPUT = 1e-3                # V, the largest input step allowed across a change
GRID_TOLERANCE = 0.1 * CLOCK_PERIOD


@dataclass(frozen=True)
class Frame:
    sample: float
    mode: Mode
    ready: float | None = None
    x: float | None = None
    word: measure.Word | None = None


# ---- frames -------------------------------------------------------------------

def pin_mode(time: float) -> Mode:
    mode = START_MODE
    for _, when, after in SPEED_CHANGES:
        if time >= when:
            mode = after
    return mode


def frame_length(mode: Mode) -> float:
    return mode.frame_cycles * CLOCK_PERIOD


def frames_to(last: Frame, ready: float) -> list[tuple[float, Mode]]:
    """The fewest frames after `last` whose final frame is marked at `ready`.

    A frame keeps the speed of the one before it or takes the speed of the pin at
    its start, so a change may be taken late but never early."""
    paths = [[(last.sample, last.mode)]]
    seen = set()
    while paths:
        longer = []
        for path in paths:
            start, mode = path[-1]
            following = start + frame_length(mode)
            for next_mode in dict.fromkeys([mode, pin_mode(following)]):
                marked = following + next_mode.ready_cycle * CLOCK_PERIOD
                if abs(marked - ready) <= GRID_TOLERANCE:
                    return path[1:] + [(following, next_mode)]
                key = (round(following / GRID_TOLERANCE), next_mode)
                if marked < ready and key not in seen:
                    seen.add(key)
                    longer.append(path + [(following, next_mode)])
        paths = longer
    raise measure.MeasurementError(f"DRDY at {ready * 1e6:.3f} us lies off the frame grid")


def frames(record, vdd: float) -> list[Frame]:
    """Every frame from the first marked one to the last, each marked frame with its word."""
    readings = {mode: bench.conversions(record, mode, vdd) for mode in (FAST, SLOW)}
    edges = [sample + FAST.ready_cycle * CLOCK_PERIOD for _, _, sample in readings[FAST]]

    def marked(index, mode):
        x, word, sample = readings[mode][index]
        return Frame(sample, mode, edges[index], x, word)

    found = [marked(0, pin_mode(edges[0]))]
    for index, ready in enumerate(edges[1:], start=1):
        path = frames_to(found[-1], ready)
        found += [Frame(start, mode) for start, mode in path[:-1]]
        found.append(marked(index, path[-1][1]))
    return found


# ---- rules --------------------------------------------------------------------

def overrange_right(x: float, word: measure.Word) -> bool:
    """Saturated with the input's sign, or within the limit of the ideal, clamped word."""
    saturated = measure.MANTISSA_MAX if x > 0 else measure.MANTISSA_MIN
    close = measure.error_lsb(x, word) <= WORD_LIMIT_LSB
    return word.exponent == 3 and (word.mantissa == saturated or close)


def overrange_figures(found: list[Frame]) -> dict[str, float]:
    over = [index for index, frame in enumerate(found)
            if frame.word is not None and abs(frame.x) > measure.FULL_SCALE]
    if len(over) != OVERRANGE_WORDS:
        raise measure.MeasurementError(f"{len(over)} overrange words, {OVERRANGE_WORDS} expected")
    wrong = 0
    errors = []
    for index in over:
        frame = found[index]
        after = found[index + 1] if index + 1 < len(found) else Frame(0.0, frame.mode)
        where = f"the overrange input at {frame.sample * 1e6:.3f} us"
        if after.word is None:
            raise measure.MeasurementError(f"the frame after {where} has no word")
        if abs(after.x) > measure.FULL_SCALE:
            raise measure.MeasurementError(f"the input after {where} is overrange too")
        wrong += not overrange_right(frame.x, frame.word)
        errors.append(measure.error_lsb(after.x, after.word))
    return {"overrange_wrong_words": wrong, "after_overrange_error_lsb": max(errors)}


def speed_figures(found: list[Frame]) -> dict[str, float]:
    values = {}
    for name, when, after in SPEED_CHANGES:
        where = f"the change to {RATE_KSPS[after]} kS/s at {when * 1e6:.4f} us"
        first = next((index for index, frame in enumerate(found)
                      if frame.mode == after and frame.sample > when), len(found))
        new_word = next((index for index in range(first, len(found)) if found[index].word is not None), None)
        old_word = next((index for index in reversed(range(first)) if found[index].word is not None), None)
        if new_word is None or old_word is None:
            raise measure.MeasurementError(f"no word either side of {where}")
        if abs(found[new_word].x - found[old_word].x) > HELD_INPUT:
            raise measure.MeasurementError(f"the input moved across {where}")
        values[f"speed_drop_frames_{name}"] = new_word - old_word - 1

    first_change = SPEED_CHANGES[0][1]
    marked = [frame for frame in found if frame.word is not None and frame.ready > first_change]
    wrong = [frame for frame in marked if measure.error_lsb(frame.x, frame.word) > WORD_LIMIT_LSB]
    values["speed_words_wrong"] = len(wrong)
    return values


# ---- report -------------------------------------------------------------------

def print_frames(found: list[Frame]) -> None:
    print(f"{'sample_us':>10} {'kS/s':>5} {'drdy_us':>8} {'input_mV':>10} {'E':>2} {'M':>5} "
          f"{'ideal_E':>8} {'ideal_M':>8} {'error_lsb':>10}")
    for frame in found:
        head = f"{frame.sample * 1e6:10.3f} {RATE_KSPS[frame.mode]:5d}"
        if frame.word is None:
            print(f"{head} {'no DRDY':>8}")
            continue
        ideal = measure.ideal_word(frame.x)
        word = frame.word
        print(f"{head} {frame.ready * 1e6:8.3f} {frame.x * 1e3:10.3f} {word.exponent:2d} {word.mantissa:5d} "
              f"{ideal.exponent:8d} {ideal.mantissa:8d} {measure.error_lsb(frame.x, word):10.3f}")


def figures(directory: Path, vdd: float, show: bool = True) -> dict[str, float]:
    found = frames(bench.read_record(directory / "edges.txt"), vdd)
    if show:
        print_frames(found)
    return overrange_figures(found) | speed_figures(found)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m dapra.edges", file=sys.stderr)
        return 2
    return bench.post("edges", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
