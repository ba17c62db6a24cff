# ==============================================================================
# test_model_bench.py  Model figures and their guard cases
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from dapra import extract, model, model_bench
from dapra.measure import MeasurementError

UNITS = (0.417e-12, 0.417e-12, 0.834e-12, 1.668e-12)


def settling(a0_db=85.0, unity_mhz=15.0, amplitude=-0.3):
    return model_bench.Settling(a0=10 ** (a0_db / 20), unity=2 * math.pi * unity_mhz * 1e6,
                                amplitude={e: amplitude for e in model.EXPONENTS},
                                units=UNITS, parasitic=0.14e-12)


# ---- gain steps ---------------------------------------------------------------

def test_step_error_known_answer():
    errors = model_bench.step_errors_pct({3: 1.0, 2: 2.0, 1: 4.0, 0: 8.08})
    assert errors[0] == pytest.approx(1.0)
    assert errors[1] == pytest.approx(0.0)
    assert errors[2] == pytest.approx(0.0)


def test_step_error_sign():
    assert model_bench.step_errors_pct({3: 1.0, 2: 2.0, 1: 4.0, 0: 7.92})[0] == pytest.approx(-1.0)


def test_agreement_picks_worst_in_both_orders():
    small = {0: 0.1, 1: 0.2, 2: 0.3}
    assert model_bench.agreement_pp(small, {0: 0.1, 1: 0.5, 2: 0.3}) == pytest.approx(0.3)
    assert model_bench.agreement_pp({0: 0.1, 1: 0.5, 2: 0.3}, small) == pytest.approx(0.3)
    assert model_bench.agreement_pp(small, {0: 0.1, 1: 0.2, 2: 0.0}) == pytest.approx(0.3)


def test_agreement_rejects_missing_steps():
    with pytest.raises(MeasurementError):
        model_bench.agreement_pp({0: 0.1, 1: 0.2}, {0: 0.1, 1: 0.2, 2: 0.3})
    with pytest.raises(MeasurementError):
        model_bench.agreement_pp({}, {})


def test_finite_gain_known_answer():
    # G8: beta = C_F / (C_S + C_p); gain = (C_S / C_F) / (1 + 1 / (A0 beta)), settled
    fit = settling(a0_db=60.0)
    beta = UNITS[0] / (sum(UNITS) + 0.14e-12)
    expected = sum(UNITS) / UNITS[0] / (1 + 1 / (1000 * beta))
    assert fit.gain(0, 1e-3) == pytest.approx(expected, rel=1e-9)


def compare(truth, fitted, windows=(1.0e-6, 0.3e-6)):
    worst = 0.0
    for window in windows:
        measured = model_bench.step_errors_pct({e: truth.gain(e, window) for e in model.EXPONENTS})
        modelled = model_bench.step_errors_pct({e: fitted.gain(e, window) for e in model.EXPONENTS})
        worst = max(worst, model_bench.agreement_pp(modelled, measured))
    return worst


def test_agreement_of_exact_parameters_is_zero():
    assert compare(settling(), settling()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_bandwidth_off_by_two_fails_agreement(factor):
    truth = settling()
    # the cut window leaves near 1 % at G8
    assert abs(model_bench.step_errors_pct({e: truth.gain(e, 0.3e-6) for e in model.EXPONENTS})[0]) > 0.5
    wrong = dataclasses.replace(truth, unity=truth.unity * factor)
    assert compare(truth, wrong) > 0.1


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a0_off_by_two_fails_agreement(factor):
    # At 60 dB the finite gain carries 0.4 pp of the G8 step. Near the typical
    # corner's 86 dB it carries 0.02 pp, so a factor of two in A0 moves the
    # agreement by that much only and cannot fail the row there.
    truth = settling(a0_db=60.0)
    wrong = dataclasses.replace(truth, a0=truth.a0 * factor)
    assert compare(truth, wrong) > 0.1


# ---- settling fit ---------------------------------------------------------------

def synthetic_run(amplitude, tau, windows=(1000.0,)):
    frames = [extract.Frame(3, 0.0, 1000.0)]
    for window in windows:
        for exponent in model.EXPONENTS:
            frames += [extract.Frame(exponent, level / model.GAIN[exponent], window) for level in (-0.6, 0.6)]
    time = np.arange(0, 2e-6 * len(frames), 1e-9)
    output = np.zeros_like(time)
    starts, x, y, lengths = [], [], [], []
    for k, frame in enumerate(frames):
        start = 2e-6 * k + 0.2e-6
        final = model.GAIN[frame.exponent] * frame.x
        inside = (time >= start) & (time < start + 1.8e-6)
        output[inside] = final * (1 + amplitude * np.exp(-(time[inside] - start) / tau))
        length = frame.window * 1e-9
        starts.append(start)
        lengths.append(length)
        x.append(frame.x)
        y.append(final * (1 + amplitude * math.exp(-length / tau)))
    return extract.StageRun(frames=frames, x=np.array(x), y=np.array(y), window=np.array(lengths),
                            time=time, output=output, amplify_start=np.array(starts))


def test_settling_fit_recovers_amplitude_and_time_constant():
    run = synthetic_run(-0.4, 60e-9)
    amplitude, tau = model_bench.settling_fit(run, 0)
    assert tau == pytest.approx(60e-9, rel=0.02)
    assert amplitude == pytest.approx(-0.4, rel=0.05)


def test_settling_fit_keeps_the_sign():
    amplitude, _ = model_bench.settling_fit(synthetic_run(0.4, 60e-9), 0)
    assert amplitude == pytest.approx(0.4, rel=0.05)


def test_drift_amplitude_with_tau_given():
    run = synthetic_run(-0.4, 60e-9)
    assert model_bench.drift_amplitude(run, 0, 60e-9) == pytest.approx(-0.4, rel=0.02)
    assert model_bench.drift_amplitude(synthetic_run(0.0, 60e-9), 0, 60e-9) == 0.0


def test_settling_fit_rejects_a_settled_record():
    with pytest.raises(MeasurementError):
        model_bench.settling_fit(synthetic_run(0.0, 60e-9), 0)


def test_frame_gains_need_two_levels():
    run = synthetic_run(0.0, 60e-9)
    gains = model_bench.frame_gains(run, 1000.0)
    assert gains[0] == pytest.approx(8.0)
    assert gains[3] == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        model_bench.frame_gains(run, extract.CUT_WINDOW)


# ---- converter figures ------------------------------------------------------------

def test_ideal_converter_sndr_at_minus_1_dbfs():
    sndr = model_bench.worst_sndr(model.Parameters.ideal(), model_bench.CYCLES_FAST, 500e3, draws=1)
    assert sndr == pytest.approx(48.6, abs=0.3)


def test_thresholds_35_percent_outward_fail_model_sndr():
    ideal = model.Parameters.ideal()
    outward = dataclasses.replace(ideal, thresholds=tuple(1.35 * t for t in ideal.thresholds))
    sndr = model_bench.worst_sndr(outward, model_bench.CYCLES_FAST, 500e3, draws=1)
    assert sndr < 45
    assert sndr == pytest.approx(38.3, abs=0.5)


def test_ideal_converter_dnl_is_zero():
    assert abs(model_bench.worst_dnl(model.Parameters.ideal(), draws=1).worst) < 0.02


def test_msb_of_60_units_fails_model_dnl():
    ideal = model.Parameters.ideal()
    units = list(ideal.cdac_units_p)
    units[0] *= 60 / 64
    fault = dataclasses.replace(ideal, cdac_units_p=units, cdac_units_n=units)
    assert abs(model_bench.worst_dnl(fault, draws=1).worst) > 0.5


def test_parameters_round_trip(tmp_path):
    ideal = model.Parameters.ideal()
    model_bench.save_parameters(tmp_path / "p.json", "tt", {"fast": ideal})
    assert model_bench.load_parameters(tmp_path / "p.json", "fast") == ideal
    with pytest.raises(KeyError):
        model_bench.load_parameters(tmp_path / "p.json", "monitor")
