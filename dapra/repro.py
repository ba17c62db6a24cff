# ==============================================================================
# repro.py  Whole-converter words under a second solver setting
# ==============================================================================
"""Compares the twelve words of two runs of the whole-converter benches:

    python3 -m dapra.repro PATH_1 COSIM_1 PATH_2 COSIM_2 REPORT

PATH_n and COSIM_n are the bench folders of setting n (a signoff run's
build/signoff/dapra/spec/path, or signoff sim's
build/signoff/dapra.sim.path/spec/path), holding <corner>/post.log. For every corner it records whether path_cosim gave the same
words under both settings, and whether path and path_cosim agree at tt. A
missing or unreadable run is a failure, as is any difference. The report is
written as Markdown and printed; the exit status is 1 unless everything agrees.
"""

import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def words(post_log: Path) -> list[tuple[str, str, str]]:
    """(input mV, E, M) of each word in a post.log of dapra.bench."""
    if not post_log.exists():
        raise ValueError(f"{post_log} is missing")
    rows = []
    lines = post_log.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:3] == ["input_mV", "E", "M"])
    except StopIteration:
        raise ValueError(f"{post_log} holds no word table") from None
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != 6:
            break
        rows.append((fields[0], fields[1], fields[2]))
    if len(rows) != 12:
        raise ValueError(f"{post_log} holds {len(rows)} words, 12 expected")
    return rows


def compare(name: str, first: Path, second: Path) -> tuple[bool, str]:
    try:
        a, b = words(first), words(second)
    except ValueError as error:
        return False, f"| {name} | no | {error} |"
    differing = [f"{x} mV: E {ea} M {ma} against E {eb} M {mb}"
                 for (x, ea, ma), (_, eb, mb) in zip(a, b) if (ea, ma) != (eb, mb)]
    if differing:
        return False, f"| {name} | no | {'; '.join(differing)} |"
    return True, f"| {name} | yes | all twelve words equal |"


def main(argv: list[str]) -> int:
    if len(argv) != 6:
        print("usage: python3 -m dapra.repro PATH_1 COSIM_1 PATH_2 COSIM_2 REPORT", file=sys.stderr)
        return 2
    path_1, cosim_1, path_2, cosim_2, report = map(Path, argv[1:])
    lines = [
        "# Whole-converter words under a second solver setting",
        "",
        f"First setting: {path_1} and {cosim_1}. Second setting: {path_2} and {cosim_2}.",
        "",
        "| runs | same words | detail |",
        "|---|---|---|",
    ]
    good = True
    for corner in CORNERS:
        ok, line = compare(f"path_cosim at {corner}, first against second setting",
                           cosim_1 / corner / "post.log", cosim_2 / corner / "post.log")
        good &= ok
        lines.append(line)
    ok, line = compare("path at tt, first against second setting",
                       path_1 / "tt" / "post.log", path_2 / "tt" / "post.log")
    good &= ok
    lines.append(line)
    for setting, path, cosim in (("first", path_1, cosim_1), ("second", path_2, cosim_2)):
        ok, line = compare(f"path against path_cosim at tt, {setting} setting",
                           path / "tt" / "post.log", cosim / "tt" / "post.log")
        good &= ok
        lines.append(line)
    lines += ["", "All agree." if good else "A difference or a missing run: a failure (doc/failures.md)."]
    text = "\n".join(lines) + "\n"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(text, end="")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
