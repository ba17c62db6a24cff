# ==============================================================================
# curves.py  Datasheet curves from the model and path runs
# ==============================================================================
"""Draws the datasheet's curves into doc/ from the run folders that signoff
leaves under build/signoff: the model's parameters of each corner
(model/CORNER/parameters.json) and the path records (path/CORNER/path.txt).

    python3 -m dapra.curves MODEL_RUNS PATH_RUNS

MODEL_RUNS and PATH_RUNS are the folders that hold one folder a corner. It
exits non-zero when a corner's record is missing or garbled."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dapra import bench, measure, model, model_bench, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BOUNDARIES = (-0.25, -0.125, -0.0625, 0.0625, 0.125, 0.25)
SIZE = (6.4, 3.6)
DPI = 90


def model_parameters(folder: Path) -> dict:
    found = {}
    for corner in CORNERS:
        path = folder / corner / "parameters.json"
        if not path.exists():
            raise measure.MeasurementError(f"{path} was not written")
        found[corner] = model_bench.load_parameters(path, "fast")
    return found


# ---- SNDR against input level ---------------------------------------------------

def sndr_curve(parameters: dict, target: Path) -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, params in parameters.items():
        sndr = [model_bench.sine_sndr(params, level, model_bench.CYCLES_FAST, 500e3, seed=1)
                for level in model_bench.SWEEP_DBFS]
        axes.plot(model_bench.SWEEP_DBFS, sndr, label=corner, linewidth=1)
    for boundary in (1 / 2, 1 / 4, 1 / 8):
        axes.axvline(20 * np.log10(boundary), color="0.8", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model, 248.9 kHz sine at 500 kS/s, mismatch draw 1", fontsize=9)
    axes.set_ylim(-10, 55)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=5, loc="lower right")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ---- DNL in the four ranges -------------------------------------------------------

def dnl_curve(params: model.Parameters, corner: str, target: Path) -> None:
    quiet = model_bench.replace(params, sar_noise=0.0, input_noise=0.0,
                                output_noise={e: 0.0 for e in model.EXPONENTS})
    ramp = np.arange(-1.2 * measure.FULL_SCALE, 1.2 * measure.FULL_SCALE, model_bench.RAMP_STEP)
    exponent, mantissa = model.convert(model.draw(quiet, 1), ramp, ramp, np.random.default_rng(0))
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 5.6), sharex=True)
    for row, e in enumerate(model.EXPONENTS):
        for found, codes, dnl in spectrum.code_dnl(ramp, exponent, mantissa):
            if found == e:
                axes[row].plot(codes, dnl, linewidth=0.8, color="C0")
        axes[row].set_ylabel(f"E={e}", fontsize=8)
        axes[row].set_ylim(-0.1, 0.1)
        axes[row].grid(alpha=0.3)
    axes[-1].set_xlabel("mantissa code")
    axes[0].set_title(f"Model mantissa DNL (LSB), {corner}, mismatch draw 1, noise off", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ---- transfer around each boundary from the path runs -----------------------------

def path_words(folder: Path, corner: str):
    directory = folder / corner
    vdd = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}[corner]
    record = bench.read_record(directory / "path.txt")
    return bench.conversions(record, bench.MODES["path"], vdd)


def transfer_curve(folder: Path, target: Path) -> None:
    figure, axes = plt.subplots(1, len(BOUNDARIES), figsize=(9.6, 3.0))
    for corner_index, corner in enumerate(CORNERS):
        results = path_words(folder, corner)
        labelled = False
        for x, word, _ in results:
            panel = int(np.argmin([abs(abs(x) - abs(b)) + 10 * (np.sign(x) != np.sign(b)) for b in BOUNDARIES]))
            offset = (corner_index - 2) * 0.4
            axes[panel].plot(1e3 * x + offset, 1e3 * word.value, "o", markersize=3, color=f"C{corner_index}",
                             label=None if labelled else corner)
            labelled = True
    for panel, boundary in enumerate(BOUNDARIES):
        x = np.linspace(boundary - 0.008, boundary + 0.008, 801)
        ideal = [measure.ideal_word(v).value for v in x]
        axes[panel].step(1e3 * x, 1e3 * np.array(ideal), where="post", color="0.5", linewidth=0.8)
        axes[panel].set_title(f"{1e3 * boundary:g} mV", fontsize=8)
        axes[panel].tick_params(labelsize=7)
    axes[0].set_ylabel("decoded output (mV)", fontsize=8)
    figure.supxlabel("input (mV), markers set 0.4 mV apart by corner; grey: ideal converter", fontsize=8)
    figure.legend(fontsize=7, ncol=5, loc="upper center")
    figure.tight_layout(rect=(0, 0, 1, 0.9))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: python3 -m dapra.curves MODEL_RUNS PATH_RUNS", file=sys.stderr)
        return 2
    try:
        parameters = model_parameters(Path(argv[1]))
        sndr_curve(parameters, Path("doc/sndr_vs_level.png"))
        dnl_curve(parameters["tt"], "tt", Path("doc/dnl.png"))
        transfer_curve(Path(argv[2]), Path("doc/path_transfer.png"))
    except (measure.MeasurementError, OSError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
