# ==============================================================================
# test_loop_bench.py  Loop cuts in the flat and schematic gain stage
# ==============================================================================

from pathlib import Path

import pytest

from dapra import loop_bench
from dapra.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FLAT = (Path(__file__).parent / "cases" / "gain_stage_flat.spice").read_text()
SCHEMATIC = "\n".join((ROOT / "cells" / name).read_text() for name in ("gain_stage.spice", "ota_fc.spice"))


def lines_of(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}


# ---- extracted stage ------------------------------------------------------------

def test_flat_cut_moves_gates_only():
    stage, _ = loop_bench.cut_stage(FLAT)
    header = stage.splitlines()[0].split()
    assert header[1] == "gain_stage_cut"
    assert header[-6:] == ["SUMP", "SUMN", "CMC", "GATEP", "GATEN", "GATEC"]
    lines = lines_of(stage)
    assert lines["X0"][2] == "GATEN"
    assert lines["X1"][2] == "GATEP"
    assert lines["X9"][2] == "GATEC" and lines["X10"][2] == "GATEC"
    # source and drain uses, capacitors and wiring stay on the driven net
    assert lines["X11"][3] == "sump"
    assert lines["X12"][3] == "cmc"
    assert lines["X13"][2] == "cmc"
    assert lines["Cw1"][2] == "cmc" and lines["Cw2"][2] == "sump"


def test_flat_cut_finds_every_ota_device():
    _, chosen = loop_bench.cut_stage(FLAT)
    assert chosen["XM1"] == ("x0", "sky130_fd_pr__nfet_01v8_lvt")
    assert chosen["XM2"] == ("x1", "sky130_fd_pr__nfet_01v8_lvt")
    assert chosen["XM9"] == ("x8", "sky130_fd_pr__nfet_01v8")
    assert chosen["XM11"] == ("x10", "sky130_fd_pr__nfet_01v8")
    lines = loop_bench.saturation_lines(chosen).splitlines()
    assert len(lines) == 11
    assert "@m.xgain.x4.msky130_fd_pr__nfet_01v8[vdsat]" in lines[4]


def test_flat_cut_without_sink_gates_fails():
    broken = "\n".join(line for line in FLAT.splitlines() if not line.startswith(("X9 ", "X10 ")))
    with pytest.raises(MeasurementError, match="cmc"):
        loop_bench.cut_stage(broken)


def test_flat_cut_without_a_device_fails():
    broken = "\n".join(line for line in FLAT.splitlines() if not line.startswith("X4 "))
    with pytest.raises(MeasurementError, match="XM5"):
        loop_bench.cut_stage(broken)


# ---- schematic stage -------------------------------------------------------------

def test_schematic_cut_moves_ota_pins():
    stage, chosen = loop_bench.cut_stage(SCHEMATIC)
    ota = next(words for words in lines_of(stage).values() if words[-1] == "ota_fc")
    assert ota[3:8] == ["GATEN", "GATEP", "OUTP", "OUTN", "GATEC"]
    core = next(words for words in lines_of(stage).values() if words[-1] == "gs_core")
    assert "SUMP" in core and "CMC" in core
    assert chosen["XM1"] == ("xota.xm1", "sky130_fd_pr__nfet_01v8_lvt")
    assert chosen["XM3"] == ("xota.xm3", "sky130_fd_pr__pfet_01v8")


def test_missing_stage_fails():
    with pytest.raises(MeasurementError, match="no subcircuit gain_stage"):
        loop_bench.cut_stage(".subckt other A B\n.ends\n")
