# ==============================================================================
# runtimes.py  Run time of each signoff run from its folder
# ==============================================================================
"""Prints, for every bench under a signoff output folder, how many runs it made
and their minutes, from the times of the files in each run's folder: the first
file written (the deck or the command line) to the last. With one run a core,
as `make signoff` gives, that is the run's CPU time. Run from the project's
root after a sign-off run:

    python3 -m dapra.runtimes build/signoff/dapra [build/signoff/gainstage]
"""

import sys
from dataclasses import dataclass
from pathlib import Path


class RunTimeError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    minutes: tuple                # one a run, in the order of the folders' names

    @property
    def total(self) -> float:
        return sum(self.minutes)


def run_minutes(folder: Path) -> float:
    """Minutes from the first file written in a run's folder to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder} holds fewer than two files, so it has no run time")
    return (max(times) - min(times)) / 60


def benches(out: Path) -> list[Bench]:
    """Every bench of one configuration's output folder, with its runs."""
    spec = out / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{out} holds no spec folder: no sign-off run wrote it")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunTimeError(f"{bench} holds no run")
        found.append(Bench(bench.name, tuple(run_minutes(run) for run in runs)))
    if not found:
        raise RunTimeError(f"{spec} holds no bench")
    return found


def table(out: Path) -> list[str]:
    rows = [f"{'bench':<12} {'runs':>5} {'minutes':>8} {'least':>7} {'most':>7}"]
    for bench in benches(out):
        rows.append(f"{bench.name:<12} {len(bench.minutes):>5} {bench.total:>8.1f} "
                    f"{min(bench.minutes):>7.2f} {max(bench.minutes):>7.2f}")
    return rows


def main(folders) -> int:
    if not folders:
        print("usage: python3 -m dapra.runtimes OUT_FOLDER [OUT_FOLDER ...]", file=sys.stderr)
        return 2
    for folder in folders:
        print(f"==== {folder}")
        print("\n".join(table(Path(folder))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunTimeError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        sys.exit(1)
