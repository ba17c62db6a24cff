# ==============================================================================
# test_runtimes.py  Run times read from signoff's run folders
# ==============================================================================

import os

import pytest

from dapra import runtimes
from dapra.runtimes import RunTimeError


def run_folder(root, bench, point, seconds):
    """A run folder whose deck was written at 1000 s and its log `seconds` later."""
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", 1000.0), ("run.log", 1000.0 + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))
    return folder


# ---- known answers ------------------------------------------------------------

def test_minutes_of_one_run(tmp_path):
    folder = run_folder(tmp_path, "path", "tt", 2130.0)
    assert runtimes.run_minutes(folder) == pytest.approx(35.5)


@pytest.mark.parametrize("first, second", [(90.0, 150.0), (150.0, 90.0)])
def test_least_and_most_in_both_orders(tmp_path, first, second):
    run_folder(tmp_path, "gainstage", "tt", first)
    run_folder(tmp_path, "gainstage", "ss_cold", second)
    run_folder(tmp_path, "mantissa", "tt", 9.0)
    found = {bench.name: bench for bench in runtimes.benches(tmp_path)}
    assert sorted(found) == ["gainstage", "mantissa"]
    assert found["gainstage"].total == pytest.approx(4.0)
    assert min(found["gainstage"].minutes) == pytest.approx(1.5)
    assert max(found["gainstage"].minutes) == pytest.approx(2.5)
    row = [line for line in runtimes.table(tmp_path) if line.startswith("gainstage")][0]
    assert row.split()[1:] == ["2", "4.0", "1.50", "2.50"]


# ---- missing or garbled input ---------------------------------------------------

def test_no_spec_folder_fails(tmp_path):
    with pytest.raises(RunTimeError):
        runtimes.benches(tmp_path)


def test_run_without_its_log_fails(tmp_path):
    folder = run_folder(tmp_path, "path", "tt", 60.0)
    (folder / "run.log").unlink()
    with pytest.raises(RunTimeError):
        runtimes.benches(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "path").mkdir(parents=True)
    with pytest.raises(RunTimeError):
        runtimes.benches(tmp_path)


def test_command_without_folder_exits_non_zero(tmp_path):
    assert runtimes.main([]) == 2
    with pytest.raises(RunTimeError):
        runtimes.main([str(tmp_path / "missing")])
