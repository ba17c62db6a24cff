# ==============================================================================
# test_sar_guards.py  Step guards through the SAR decision windows
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sar_guards  # noqa: E402


@pytest.mark.parametrize("spacing", [0.5, 0.25])
def test_corners_span_each_window_at_the_spacing(spacing):
    corners = sar_guards.points(spacing)
    times = [time for time, _ in corners[1:-1]]
    per_window = len(times) // len(sar_guards.SAR_CYCLES)
    assert per_window * len(sar_guards.SAR_CYCLES) == len(times)
    for index, cycle in enumerate(sar_guards.SAR_CYCLES):
        window = times[index * per_window:(index + 1) * per_window]
        fall = cycle * sar_guards.CYCLE_NS + sar_guards.FALL_NS
        assert window[0] == pytest.approx(fall + sar_guards.WINDOW_NS[0])
        assert window[-1] == pytest.approx(fall + sar_guards.WINDOW_NS[1])
        gaps = {round(b - a, 9) for a, b in zip(window, window[1:])}
        assert gaps == {spacing}
    assert corners[-1][0] == sar_guards.FRAME_NS


def test_the_committed_include_is_the_generators_output(tmp_path):
    out = tmp_path / "sar_guards.inc"
    subprocess.run([sys.executable, str(ROOT / "benches" / "sar_guards.py"), "0.5", str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "sar_guards.inc").read_text()


@pytest.mark.parametrize("argv", [["0.01", "x.inc"], ["9", "x.inc"], ["0.5"]])
def test_bad_arguments_exit_2(tmp_path, argv):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_guards.py"), *argv],
                            cwd=tmp_path, capture_output=True)
    assert result.returncode == 2
