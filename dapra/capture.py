# ==============================================================================
# capture.py  Decision-to-capture margins and input arrivals of path_cosim
# ==============================================================================
"""Timing of the analog decisions against the logic clock, from the record of
benches/path_cosim.sp.

A comparator has decided when one of its SR latch's set nodes (sp, sn) rises
through half the supply; its output (CMP, FLASHk) follows if the decision
differs from the last. A decision counts as reaching the logic at the later of
the two. The SAR comparator fires on a falling clock edge and the SAR register
takes CMP on the next rising edge of the buffered clock (CLKL); a flash
comparator fires on a rising edge and the exponent latch takes FLASH on the
next falling CLKL edge. The margin is that edge less the decision.

Arrivals are measured as flow/constraint.sdc states its input delays: from the
rising CLK edge at the converter's pin to FLASHk or CMP within 10 % of its
rail, for every change that swung through half the supply. Decisions and
arrivals count from the sampling edge of frame 0, the first after reset.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dapra import measure

SDC = Path("flow/constraint.sdc")


@dataclass(frozen=True)
class Timing:
    sar_margin_ns: float
    flash_margin_ns: float
    cmp_arrival_ns: tuple[float, float]      # earliest, latest
    flash_arrival_ns: tuple[float, float]
    decisions: int


def crossings(time, signal, threshold, direction):
    """Interpolated crossing times, direction +1 upward, -1 downward."""
    if direction > 0:
        return measure.rising_edges(time, signal, threshold)
    return measure.rising_edges(time, -signal, -threshold)


def settled(time, signal, vdd):
    """Times at which the signal, having swung through half the supply, comes
    within 10 % of the rail it swings to. A kick that never reaches half the
    supply is no change."""
    times = []
    for direction, rail in ((+1, 0.9 * vdd), (-1, 0.1 * vdd)):
        swings = crossings(time, signal, 0.5 * vdd, direction)
        reached = crossings(time, signal, rail, direction)
        for when in swings:
            later = reached[reached >= when]
            if len(later):
                times.append(later[0])
    return np.unique(np.array(times))            # sorted, each settling once


def decision_margins(time, set_p, set_n, output, clk_pin, clkl, vdd, fire, capture, start):
    """Margins of one comparator's decisions after START. FIRE is the direction
    of the pin's clock edge that fires it, CAPTURE that of the CLKL edge that
    takes it."""
    half = 0.5 * vdd
    decided = crossings(time, np.maximum(set_p, set_n), half, +1)
    fires = crossings(time, clk_pin, half, fire)
    captures = crossings(time, clkl, half, capture)
    changes = crossings(time, output, half, +1)
    changes = np.sort(np.concatenate([changes, crossings(time, output, half, -1)]))
    margins = []
    for when in decided[decided > start]:
        before = fires[fires < when]
        if len(before) == 0:
            continue                                    # before the clock ran
        edge = captures[captures > before[-1]]
        if len(edge) == 0:
            continue                                    # the record ends first
        reached = when
        follow = changes[(changes > when - 0.5e-9) & (changes < when + 5e-9)]
        if len(follow):
            reached = max(reached, follow[0])
        margins.append(edge[0] - reached)
    return np.array(margins)


def arrivals(time, output, clk_pin, vdd, start):
    """From the last rising pin edge to each settling of OUTPUT after START, in ns."""
    edges = crossings(time, clk_pin, 0.5 * vdd, +1)
    values = []
    for when in settled(time, output, vdd):
        if when <= start:
            continue
        before = edges[edges < when]
        if len(before):
            values.append(when - before[-1])
    return np.array(values) * 1e9


def timing(record, vdd: float, start: float) -> Timing:
    """START is the sampling edge of the first frame after reset: before it the
    logic is held in reset and takes no decision."""
    def need(name):
        if name not in record:
            raise measure.MeasurementError(f"the record has no {name}")
        return record[name]

    time = need("time")
    clk_pin = need("v(clk)")
    clkl = need("v(xdut.clkl)")
    sar = decision_margins(time, need("v(xdut.xana.xcmp.sp)"), need("v(xdut.xana.xcmp.sn)"),
                           need("v(xdut.cmp)"), clk_pin, clkl, vdd, fire=-1, capture=+1,
                           start=start)
    flash = []
    flash_arrivals = []
    for bit in range(6):
        prefix = f"v(xdut.xana.xflash.xc{bit}."
        flash.append(decision_margins(time, need(prefix + "sp)"), need(prefix + "sn)"),
                                      need(f"v(xdut.flash{bit})"), clk_pin, clkl, vdd,
                                      fire=+1, capture=-1, start=start))
        flash_arrivals.append(arrivals(time, need(f"v(xdut.flash{bit})"), clk_pin, vdd, start))
    flash_all = np.concatenate(flash)
    flash_arr = np.concatenate(flash_arrivals)
    cmp_arr = arrivals(time, need("v(xdut.cmp)"), clk_pin, vdd, start)
    if len(sar) == 0 or len(flash_all) == 0:
        raise measure.MeasurementError("no comparator decision was found in the record")
    if len(cmp_arr) == 0 or len(flash_arr) == 0:
        raise measure.MeasurementError("CMP or FLASH never changed")
    return Timing(
        sar_margin_ns=float(sar.min() * 1e9),
        flash_margin_ns=float(flash_all.min() * 1e9),
        cmp_arrival_ns=(float(cmp_arr.min()), float(cmp_arr.max())),
        flash_arrival_ns=(float(flash_arr.min()), float(flash_arr.max())),
        decisions=len(sar) + len(flash_all),
    )


# ---- the constraint file --------------------------------------------------------

def sdc_input_delays(path: Path = SDC) -> dict[str, tuple[float, float]]:
    """(min, max) input delay of FLASH and CMP as flow/constraint.sdc sets them."""
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    found: dict[str, dict[str, float]] = {"FLASH": {}, "CMP": {}}
    pattern = re.compile(r"set_input_delay\s+-clock\s+CLK\s+-(min|max)\s+([0-9.]+)\s+\[get_ports\s+\{?(FLASH|CMP)")
    for line in path.read_text().splitlines():
        match = pattern.search(line)
        if match:
            found[match.group(3)][match.group(1)] = float(match.group(2))
    for port, bounds in found.items():
        if set(bounds) != {"min", "max"}:
            raise measure.MeasurementError(f"{path} sets no min and max input delay on {port}")
    return {port: (bounds["min"], bounds["max"]) for port, bounds in found.items()}


def sdc_margin_ns(result: Timing, delays: dict[str, tuple[float, float]]) -> float:
    """Least margin by which the measured arrivals lie within the constraint's
    bounds: negative when an arrival is later than its max or earlier than its min."""
    margins = []
    for port, (earliest, latest) in (("FLASH", result.flash_arrival_ns), ("CMP", result.cmp_arrival_ns)):
        low, high = delays[port]
        margins += [earliest - low, high - latest]
    return min(margins)
