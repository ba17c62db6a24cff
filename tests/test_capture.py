# ==============================================================================
# test_capture.py  Decision margins and arrivals of path_cosim, known answers
# ==============================================================================

import numpy as np
import pytest

from dapra import capture
from dapra.measure import MeasurementError

VDD = 1.8
NS = 1e-9


def wave(time, corners):
    """Piecewise-linear wave through (time in ns, volts) corners."""
    t, v = zip(*corners)
    return np.interp(time, np.array(t) * NS, v)


TIME = np.arange(0.0, 200.0, 0.01) * NS
# Pin clock: rises at 0 and 100 ns, falls at 50 ns; CLKL 0.5 ns behind it.
CLK_PIN = wave(TIME, [(0, 0), (1, VDD), (50, VDD), (51, 0), (100, 0), (101, VDD), (200, VDD)])
CLKL = wave(TIME, [(0, 0), (0.5, 0), (1.5, VDD), (50.5, VDD), (51.5, 0), (100.5, 0), (101.5, VDD), (200, VDD)])


def test_a_kick_below_half_supply_is_no_change():
    kick = wave(TIME, [(0, 0), (10, 0), (10.2, 0.2), (10.5, 0), (200, 0)])
    assert len(capture.settled(TIME, kick, VDD)) == 0


def test_a_swing_settles_at_ten_percent_of_its_rail():
    swing = wave(TIME, [(0, 0), (60, 0), (61, VDD), (150, VDD), (151, 0), (200, 0)])
    found = capture.settled(TIME, swing, VDD)
    assert found / NS == pytest.approx([60.9, 150.9], abs=0.02)


def test_sar_margin_runs_from_the_output_to_the_next_rising_clkl_edge():
    # the set node rises through half the supply at 60 ns, CMP follows at 60.3 ns
    set_p = wave(TIME, [(0, 0), (59.5, 0), (60.5, VDD), (99, VDD), (99.5, 0), (200, 0)])
    set_n = np.zeros_like(TIME)
    output = wave(TIME, [(0, 0), (59.8, 0), (60.8, VDD), (200, VDD)])
    margins = capture.decision_margins(TIME, set_p, set_n, output, CLK_PIN, CLKL, VDD,
                                       fire=-1, capture=+1, start=0.0)
    assert margins / NS == pytest.approx([101.0 - 60.3], abs=0.02)


def test_decisions_before_start_are_left_out():
    set_p = wave(TIME, [(0, 0), (59.5, 0), (60.5, VDD), (200, VDD)])
    margins = capture.decision_margins(TIME, set_p, np.zeros_like(TIME), np.zeros_like(TIME),
                                       CLK_PIN, CLKL, VDD, fire=-1, capture=+1, start=70 * NS)
    assert len(margins) == 0


def test_arrivals_count_from_the_last_rising_pin_edge():
    swing = wave(TIME, [(0, 0), (160, 0), (161, VDD), (200, VDD)])
    assert capture.arrivals(TIME, swing, CLK_PIN, VDD, start=0.0) == pytest.approx([60.4], abs=0.02)


def test_the_constraint_file_sets_both_bounds_of_both_ports():
    delays = capture.sdc_input_delays()
    for port in ("FLASH", "CMP"):
        low, high = delays[port]
        assert 0 < low < high < 100


def test_a_constraint_without_a_bound_fails(tmp_path):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("set_input_delay -clock CLK -max 8.0 [get_ports {FLASH[*]}]\n"
                   "set_input_delay -clock CLK -min 3.0 [get_ports {FLASH[*]}]\n"
                   "set_input_delay -clock CLK -max 80.0 [get_ports CMP]\n")
    with pytest.raises(MeasurementError):
        capture.sdc_input_delays(sdc)
    with pytest.raises(MeasurementError):
        capture.sdc_input_delays(tmp_path / "missing.sdc")


def test_sdc_margin_is_negative_for_a_late_arrival():
    result = capture.Timing(sar_margin_ns=30.0, flash_margin_ns=40.0, cmp_arrival_ns=(55.0, 81.5),
                            flash_arrival_ns=(4.0, 6.0), decisions=10)
    delays = {"FLASH": (3.0, 8.0), "CMP": (52.0, 80.0)}
    assert capture.sdc_margin_ns(result, delays) == pytest.approx(-1.5)
