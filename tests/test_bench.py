# ==============================================================================
# test_bench.py  Path and monitor figures from synthetic records
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dapra import bench, measure
from dapra.measure import MeasurementError, Word

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import records  # noqa: E402

CASES = Path(__file__).parent / "cases"
MONITOR_GROUPS = [[0.03, -0.09], [0.18, -0.4]]


def write(tmp_path, name, text):
    (tmp_path / f"{name}.txt").write_text(text)
    return tmp_path


def test_ideal_converter_gives_zero_error(tmp_path):
    write(tmp_path, "path", records.record_text(records.PATH_INPUTS, records.ideal))
    values = bench.figures(tmp_path, "path", records.VDD)
    assert values["max_error_lsb"] == 0
    assert values["min_step_lsb"] > 0
    assert values["power_mw"] == pytest.approx(0.36)


@pytest.mark.parametrize("inputs", MONITOR_GROUPS)
def test_monitor_frames(tmp_path, inputs):
    write(tmp_path, "monitor", records.record_text(inputs, records.ideal, frame_cycles=100, ready_cycle=59))
    values = bench.figures(tmp_path, "monitor", records.VDD)
    assert values["max_error_lsb"] == 0


def test_monitor_run_of_four_words_is_refused(tmp_path):
    inputs = MONITOR_GROUPS[0] + MONITOR_GROUPS[1]
    write(tmp_path, "monitor", records.record_text(inputs, records.ideal, frame_cycles=100, ready_cycle=59))
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "monitor", records.VDD)


def test_input_order_is_followed(tmp_path):
    reverse = records.PATH_INPUTS[::-1]
    write(tmp_path, "path", records.record_text(reverse, records.ideal))
    assert bench.figures(tmp_path, "path", records.VDD)["max_error_lsb"] == 0


def test_one_bad_word_sets_the_error(tmp_path):
    def off_by_three(x):
        word = measure.ideal_word(x)
        return Word(word.exponent, word.mantissa + 3) if x == 0.13 else word
    write(tmp_path, "path", records.record_text(records.PATH_INPUTS, off_by_three))
    assert bench.figures(tmp_path, "path", records.VDD)["max_error_lsb"] == pytest.approx(3)


def test_halved_gain_and_swapped_sign_are_caught(tmp_path):
    def halved(x):
        word = measure.ideal_word(x)
        return Word(word.exponent, math.floor(word.mantissa / 2))
    write(tmp_path, "path", records.record_text(records.PATH_INPUTS, halved))
    assert bench.figures(tmp_path, "path", records.VDD)["max_error_lsb"] > 20

    write(tmp_path, "path", records.record_text(records.PATH_INPUTS, lambda x: measure.ideal_word(-x)))
    values = bench.figures(tmp_path, "path", records.VDD)
    assert values["max_error_lsb"] > 100
    assert values["min_step_lsb"] < 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "path", records.VDD)


def test_short_record_fails(tmp_path):
    write(tmp_path, "path", records.record_text(records.PATH_INPUTS[:11], records.ideal))
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "path", records.VDD)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "path.txt").write_text((CASES / "garbled_path.txt").read_text())
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "path", records.VDD)


def test_missing_column_fails(tmp_path):
    text = records.record_text(records.PATH_INPUTS, records.ideal)
    write(tmp_path, "path", text.replace("v(drdy)", "v(ready)", 1))
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "path", records.VDD)


def path_rows(column_name):
    """Header, rows as word lists, and the index of one column of an ideal path record."""
    lines = records.record_text(records.PATH_INPUTS, records.ideal).splitlines()
    return lines[0], [line.split() for line in lines[1:]], lines[0].split().index(column_name)


def write_rows(tmp_path, header, rows):
    write(tmp_path, "path", "\n".join([header] + [" ".join(row) for row in rows]) + "\n")


def test_half_level_bit_fails(tmp_path):
    header, rows, column = path_rows("v(d0)")
    for row in rows:
        row[column] = "9.0e-01"
    write_rows(tmp_path, header, rows)
    with pytest.raises(MeasurementError):
        bench.figures(tmp_path, "path", records.VDD)


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "path"]) == 1
    write(tmp_path, "path", records.record_text(records.PATH_INPUTS, records.ideal))
    assert bench.main(["bench", "path"]) == 0
    assert "max_error_lsb = 0" in capsys.readouterr().out
    assert bench.main(["bench", "nokind"]) == 2


def test_a_skipped_frame_fails(tmp_path):
    header, rows, column = path_rows("v(drdy)")
    # move the fifth DRDY pulse 0.4 us early, as a counter that skips four states would
    times = np.array([float(row[0]) for row in rows])
    ready = np.array([float(row[column]) for row in rows])
    edges = np.flatnonzero((ready[1:] > 0.9) & (ready[:-1] <= 0.9)) + 1
    fifth = edges[4]
    width = int(round(100e-9 / (times[1] - times[0])))
    shift = int(round(0.4e-6 / (times[1] - times[0])))
    for index in range(fifth, fifth + width):
        rows[index][column] = "0"
        rows[index - shift][column] = f"{records.VDD}"
    write_rows(tmp_path, header, rows)
    with pytest.raises(MeasurementError, match="one frame"):
        bench.figures(tmp_path, "path", records.VDD)
