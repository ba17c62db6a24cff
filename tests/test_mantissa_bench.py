# ==============================================================================
# test_mantissa_bench.py  Mantissa DNL from the CDAC netlist
# ==============================================================================

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dapra import extract, mantissa_bench, model, model_bench
from dapra.measure import STEP, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = ROOT / "cells" / "cdac.spice"
FAULT = Path(__file__).parent / "faults" / "cdac_msb_60.patch"

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = 8.0e-15                    # one 1.85 um square MIM
VALUES = {(1.85, 1.85): UNIT}
COEFFICIENT = 4.7e-3              # the kit's sw_mm_cmim
QUIET = extract.SarComparator(offset=0.0, density=0.0, integration=1e-9, noise=0.0)


def cell_lines(drop=(), add=()):
    lines = [line for line in extract.subckt_lines(CELL, "cdac") if line.split()[0] not in drop]
    return lines + list(add)


def msb_units(side: str, first: int, last: int) -> list[str]:
    top, plate = ("TOPP", "plp6") if side == "P" else ("TOPN", "pln6")
    return [f"XC6{side}{k} {top} {plate} {MIM} W=1.85 L=1.85" for k in range(first, last + 1)]


def corner(tmp_path, netlist: Path) -> extract.Corner:
    return extract.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", netlist, tmp_path)


# ---- capacitors from the cell --------------------------------------------------------

def test_cell_reads_as_binary_units():
    array = extract.cdac_array(cell_lines(), VALUES)
    counts = np.array(model.CDAC_UNIT_COUNTS)
    np.testing.assert_allclose(array.units_p, counts * UNIT, rtol=1e-12)
    np.testing.assert_allclose(array.units_n, counts * UNIT, rtol=1e-12)
    assert array.parasitic == pytest.approx(8e-15)
    assert array.unit_area == pytest.approx(1.85 ** 2)


def test_parameters_carry_the_array():
    array = extract.cdac_array(cell_lines(drop={"XC0N0"}, add=[f"XC0N0 TOPN pln0 {MIM} W=1.85 L=3.7"]),
                               VALUES | {(1.85, 3.7): 2 * UNIT})
    params = mantissa_bench.parameters(array, COEFFICIENT, QUIET)
    assert params.cdac_units_p == tuple(array.units_p)
    assert params.cdac_units_n == tuple(array.units_n)
    assert params.cdac_units_n[6] == pytest.approx(2 * UNIT)
    assert params.cdac_parasitic == pytest.approx(8e-15)


def test_unit_sigma_follows_the_unit_area():
    params = mantissa_bench.parameters(extract.cdac_array(cell_lines(), VALUES), COEFFICIENT, QUIET)
    assert params.cdac_unit_sigma == pytest.approx(COEFFICIENT / 1.85, rel=1e-9)
    assert params.sar_offset_sigma == 0


# ---- DNL ------------------------------------------------------------------------------

def quiet_dnl(lines):
    params = mantissa_bench.parameters(extract.cdac_array(lines, VALUES), 0.0, QUIET)
    return model_bench.worst_dnl(params, draws=1)


def test_nominal_cell_has_no_dnl():
    assert abs(quiet_dnl(cell_lines()).worst) < 0.02


def test_msb_of_66_units_widens_the_sign_codes():
    # codes -1 and 0 each span 3 units of 130, against 128 to an ideal code
    dnl = quiet_dnl(cell_lines(add=msb_units("P", 64, 65) + msb_units("N", 64, 65)))
    assert dnl.worst == pytest.approx(3 * 128 / 130 - 1, abs=1 / 64)
    assert (dnl.exponent, dnl.mantissa) == (0, -1)


def test_planted_fault_leaves_sign_codes_out():
    removed = {line[1:].split()[0] for line in FAULT.read_text().splitlines() if line.startswith("-X")}
    lines = cell_lines(drop=removed)
    assert extract.cdac_array(lines, VALUES).units_p[0] == pytest.approx(60 * UNIT)
    dnl = quiet_dnl(lines)
    assert dnl.worst == pytest.approx(-1.0)
    assert dnl.exponent == 0 and -4 <= dnl.mantissa <= 3


def test_draws_are_those_of_the_model_bench():
    params = mantissa_bench.parameters(extract.cdac_array(cell_lines(), VALUES), COEFFICIENT, QUIET)
    converter = dataclasses.replace(params, flash_offset_sigma=1e-3, gain_unit_sigma=0.01, sar_offset_sigma=0.5e-3)
    for seed in (1, 7):
        assert model.draw(params, seed).cdac_units_p == model.draw(converter, seed).cdac_units_p
        assert model.draw(params, seed).cdac_units_n == model.draw(converter, seed).cdac_units_n


def test_comparator_offset_leaves_the_dnl():
    array = extract.cdac_array(cell_lines(), VALUES)
    shifted = dataclasses.replace(QUIET, offset=0.3 * STEP)
    centred = model_bench.worst_dnl(mantissa_bench.parameters(array, COEFFICIENT, QUIET), draws=2)
    moved = model_bench.worst_dnl(mantissa_bench.parameters(array, COEFFICIENT, shifted), draws=2)
    assert centred.worst > 0.02
    assert moved.worst == pytest.approx(centred.worst, abs=1 / 32)


# ---- missing and garbled input ---------------------------------------------------------

def test_netlist_without_cdac_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cdac"):
        extract.cdac_capacitors(corner(tmp_path, CASES / "netlist_without_cdac.spice"))


def test_mim_without_size_fails(tmp_path):
    with pytest.raises(MeasurementError, match="XC6P0"):
        extract.cdac_capacitors(corner(tmp_path, CASES / "cdac_mim_without_size.spice"))


def test_missing_lsb_capacitor_fails():
    with pytest.raises(MeasurementError):
        extract.cdac_array(cell_lines(drop={"XC0N0"}), VALUES)


def test_comparator_offset_not_a_number_fails():
    garbled = dataclasses.replace(QUIET, offset=math.nan)
    with pytest.raises(MeasurementError):
        mantissa_bench.parameters(extract.cdac_array(cell_lines(), VALUES), COEFFICIENT, garbled)


def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "dapra.mantissa_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_exits_non_zero_without_cdac(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "netlist_without_cdac.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VREFP="1.2125", SIGNOFF_VREFN="0.5875", SIGNOFF_VCM="0.9")
    done = run_bench(environment)
    assert done.returncode != 0
    assert "cdac" in done.stderr
    assert "dnl_lsb" not in done.stdout


def test_command_exits_non_zero_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_bench(environment)
    assert done.returncode != 0
    assert "signoff" in done.stderr
