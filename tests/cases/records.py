# ==============================================================================
# records.py  Synthetic bench records with known answers
# ==============================================================================
"""Writes records in the format of benches/path.sp (ngspice wrdata with names and
one time column) for a converter given as a function, so that the figures have
known answers."""

import numpy as np

from dapra import measure

VDD = 1.8
PERIOD = 100e-9
FIRST_SAMPLE = 4.1e-6
PATH_INPUTS = [-0.255, -0.245, -0.13, -0.12, -0.0675, -0.0575, 0.0575, 0.0675, 0.12, 0.13, 0.245, 0.255]


def record_text(inputs, convert, frame_cycles=20, ready_cycle=19, supply_amps=2e-4, step=5e-9):
    """One discarded frame, then one frame a input; DRDY one clock long in the ready cycle."""
    frames = len(inputs) + 1
    stop = FIRST_SAMPLE + frames * frame_cycles * PERIOD + 2 * PERIOD
    time = np.arange(0.0, stop, step)
    source = np.full_like(time, inputs[0])
    drdy = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for frame in range(1, frames):
        sample = FIRST_SAMPLE + frame * frame_cycles * PERIOD
        if frame + 1 < frames:
            source[time >= sample + 11 * PERIOD] = inputs[frame]
        ready = sample + ready_cycle * PERIOD
        drdy[(time >= ready) & (time < ready + PERIOD)] = VDD
        code = convert(inputs[frame - 1]).code
        held = (time >= ready) & (time < ready + frame_cycles * PERIOD)
        for bit in range(10):
            if code >> bit & 1:
                bits[bit, held] = VDD
    columns = {"time": time, "v(xp)": 0.9 + source / 2, "v(xn)": 0.9 - source / 2, "v(drdy)": drdy}
    for bit in range(10):
        columns[f"v(d{bit})"] = bits[bit]
    columns.update({"v(vdd)": np.full_like(time, VDD), "i(vvdd)": np.full_like(time, -supply_amps),
                    "v(vrefp)": np.full_like(time, 1.2125), "i(vvrefp)": np.zeros_like(time),
                    "v(vrefn)": np.full_like(time, 0.5875), "i(vvrefn)": np.zeros_like(time),
                    "v(vcm)": np.full_like(time, 0.9), "i(vvcm)": np.zeros_like(time)})
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    return "\n".join(lines) + "\n"


def ideal(x):
    return measure.ideal_word(x)
