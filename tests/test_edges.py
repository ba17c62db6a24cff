# ==============================================================================
# test_edges.py  Overrange and speed-change figures from synthetic records
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dapra import bench, edges, measure
from dapra.edges import FAST, SLOW
from dapra.measure import MeasurementError, Word

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import records  # noqa: E402

CASES = Path(__file__).parent / "cases"
FIRST_SAMPLE = 2.1e-6
OVERRANGE = [0.6, 0.02, -0.6, -0.02, 0.75, -0.02, -0.75, 0.02]

# (input, speed, marked) for each frame of benches/edges.sp, frame 0 first
BENCH_FRAMES = ([(0.6, FAST, False)] + [(x, FAST, True) for x in OVERRANGE]
                + [(0.02, SLOW, False), (0.02, SLOW, True), (0.02, FAST, False), (0.02, FAST, True)])


def record_text(frames, convert=records.ideal, step=5e-9):
    starts = np.cumsum([FIRST_SAMPLE] + [mode.frame_cycles * records.PERIOD for _, mode, _ in frames])
    time = np.arange(0.0, starts[-1] + 2 * records.PERIOD, step)
    source = np.full_like(time, frames[0][0])
    drdy = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for index, (x, mode, marked) in enumerate(frames):
        if index > 0:
            source[time >= starts[index - 1] + 11 * records.PERIOD] = x
        ready = starts[index] + mode.ready_cycle * records.PERIOD
        if marked:
            drdy[(time >= ready) & (time < ready + records.PERIOD)] = records.VDD
        code = convert(x).code
        held = time >= ready
        for bit in range(10):
            bits[bit, held] = records.VDD if code >> bit & 1 else 0.0
    columns = {"time": time, "v(xp)": 0.9 + source / 2, "v(xn)": 0.9 - source / 2, "v(drdy)": drdy}
    for bit in range(10):
        columns[f"v(d{bit})"] = bits[bit]
    for name in ("vdd", "vrefp", "vrefn", "vcm"):
        columns[f"v({name})"] = np.full_like(time, records.VDD)
        columns[f"i(v{name})"] = np.zeros_like(time)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]) + "\n"


def run(tmp_path, frames=BENCH_FRAMES, convert=records.ideal):
    (tmp_path / "edges.txt").write_text(record_text(frames, convert))
    return edges.figures(tmp_path, records.VDD, show=False)


def shifted(x, sample, lsb):
    """A converter that reads one input `lsb` steps high."""
    word = measure.ideal_word(x)
    return Word(word.exponent, word.mantissa + lsb) if x == sample else word


# ---- known answers ------------------------------------------------------------

def test_ideal_converter(tmp_path):
    assert run(tmp_path) == {"overrange_wrong_words": 0, "after_overrange_error_lsb": 0,
                             "speed_drop_frames_down": 1, "speed_drop_frames_up": 1, "speed_words_wrong": 0}


def test_frames_and_speeds_are_found(tmp_path):
    (tmp_path / "edges.txt").write_text(record_text(BENCH_FRAMES))
    found = edges.frames(bench.read_record(tmp_path / "edges.txt"), records.VDD)
    assert [frame.mode for frame in found] == [mode for _, mode, _ in BENCH_FRAMES[1:]]
    assert [frame.word is not None for frame in found] == [marked for _, _, marked in BENCH_FRAMES[1:]]
    assert found[9].sample == pytest.approx(30.1e-6, abs=5e-9)


def test_saturated_words_pass_and_wrapped_words_fail(tmp_path):
    def saturated(x):
        return Word(3, 127 if x > 0 else -128) if abs(x) > 0.5 else measure.ideal_word(x)
    assert run(tmp_path, convert=saturated)["overrange_wrong_words"] == 0

    def wrapped(x):
        return Word(3, -128) if x == 0.75 else measure.ideal_word(x)
    assert run(tmp_path, convert=wrapped)["overrange_wrong_words"] == 1

    def low_range(x):
        return Word(2, 127) if x == -0.6 else measure.ideal_word(x)
    assert run(tmp_path, convert=low_range)["overrange_wrong_words"] == 1

    def three_off(x):
        return shifted(x, 0.6, -3)
    assert run(tmp_path, convert=three_off)["overrange_wrong_words"] == 1


def test_swapped_sign_and_halved_gain_are_caught(tmp_path):
    values = run(tmp_path, convert=lambda x: measure.ideal_word(-x))
    assert values["overrange_wrong_words"] == 4
    assert values["after_overrange_error_lsb"] > 60
    assert values["speed_words_wrong"] == 3

    def halved(x):
        word = measure.ideal_word(x)
        return Word(word.exponent, math.floor(word.mantissa / 2))
    values = run(tmp_path, convert=halved)
    assert values["overrange_wrong_words"] == 4
    assert values["after_overrange_error_lsb"] == pytest.approx(16)


# ---- worst pick, both orders --------------------------------------------------

@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_worst_follower_is_picked(tmp_path, first, second):
    frames = list(BENCH_FRAMES)
    frames[2] = (0.021, FAST, True)
    frames[4] = (-0.021, FAST, True)

    def converter(x):
        return shifted(x, 0.021, first) if x > 0 else shifted(x, -0.021, second)
    assert run(tmp_path, frames, converter)["after_overrange_error_lsb"] == pytest.approx(3)


def test_one_wrong_word_after_a_change(tmp_path):
    frames = list(BENCH_FRAMES)
    frames[10] = (0.0201, SLOW, True)
    frames[11] = (0.0201, FAST, False)
    frames[12] = (0.0202, FAST, True)
    values = run(tmp_path, frames, lambda x: shifted(x, 0.0202, 3))
    assert values["speed_words_wrong"] == 1
    assert values["after_overrange_error_lsb"] == 0


def test_drops_are_counted_in_each_direction(tmp_path):
    # two 100 kS/s frames dropped, and the first 500 kS/s frame kept
    frames = BENCH_FRAMES[:9] + [(0.02, SLOW, False), (0.02, SLOW, False), (0.02, SLOW, True), (0.02, FAST, True)]
    values = run(tmp_path, frames)
    assert values["speed_drop_frames_down"] == 2
    assert values["speed_drop_frames_up"] == 0


def test_a_late_change_counts_its_old_frames(tmp_path):
    # one more 500 kS/s frame after the change, unmarked, before the 100 kS/s frames
    frames = BENCH_FRAMES[:9] + [(0.02, FAST, False)] + BENCH_FRAMES[9:]
    assert run(tmp_path, frames)["speed_drop_frames_down"] == 2


# ---- missing, short or garbled ------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        edges.figures(tmp_path, records.VDD, show=False)


@pytest.mark.parametrize("frames", [BENCH_FRAMES[:-1], BENCH_FRAMES[:11], BENCH_FRAMES[:7]])
def test_short_record_fails(tmp_path, frames):
    with pytest.raises(MeasurementError):
        run(tmp_path, frames)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "edges.txt").write_text((CASES / "garbled_path.txt").read_text())
    with pytest.raises(MeasurementError):
        edges.figures(tmp_path, records.VDD, show=False)


def test_drdy_off_the_frame_grid_fails(tmp_path):
    text = record_text(BENCH_FRAMES)
    lines = text.splitlines()
    column = lines[0].split().index("v(drdy)")
    rows = [line.split() for line in lines[1:]]
    # the last DRDY 0.4 us early, as a counter that skips four states would give
    last = max(index for index, row in enumerate(rows) if float(row[column]) > 0.9)
    shift = int(round(0.4e-6 / 5e-9))
    for index in range(last - 19, last + 1):
        rows[index][column] = "0"
        rows[index - shift][column] = f"{records.VDD}"
    (tmp_path / "edges.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="frame grid"):
        edges.figures(tmp_path, records.VDD, show=False)


def test_input_moved_across_a_change_fails(tmp_path):
    frames = list(BENCH_FRAMES)
    frames[10] = (0.03, SLOW, True)
    with pytest.raises(MeasurementError, match="moved"):
        run(tmp_path, frames)


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert edges.main(["edges"]) == 1
    (tmp_path / "edges.txt").write_text(record_text(BENCH_FRAMES))
    assert edges.main(["edges"]) == 0
    output = capsys.readouterr().out
    assert "speed_drop_frames_down = 1" in output
    assert "no DRDY" in output
    assert edges.main(["edges", "extra"]) == 2
