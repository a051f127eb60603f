import math

import numpy as np
import pytest

from model import fit

UT = fit.thermal_voltage(27)


# DIVIDER

def test_divider_known_ratio():
    found = fit.divider(1.2, 1.0, 1.2 / 120e3)
    assert found["divider_ratio"] == pytest.approx(5 / 6)
    assert found["divider_resistance"] == pytest.approx(120e3)


@pytest.mark.parametrize("point", [(1.2, 1.3, 1e-5), (1.2, 1.0, 0.0), (1.2, math.nan, 1e-5)])
def test_divider_rejects_bad_point(point):
    with pytest.raises(fit.FitError):
        fit.divider(*point)


# PASS DEVICE

def test_pass_curve_recovers_its_parameters():
    known = {"pass_is": 5e-4, "pass_vth": 0.57, "pass_n": 1.36}
    vsg = np.linspace(0.3, 1.3, 201)
    vsd = np.full_like(vsg, 0.45)
    current = fit.pass_current(vsg, vsd, UT, **known)
    found, rms = fit.pass_curve(vsg, vsd, current, UT)
    assert rms < 0.01
    assert found["pass_vth"] == pytest.approx(0.57, abs=0.004)
    assert found["pass_n"] == pytest.approx(1.36, abs=0.011)
    assert found["pass_is"] == pytest.approx(5e-4, rel=0.05)


def test_pass_curve_needs_conducting_points():
    vsg = np.linspace(0.0, 0.2, 21)
    with pytest.raises(fit.FitError):
        fit.pass_curve(vsg, np.full_like(vsg, 0.45), np.full_like(vsg, 1e-9), UT)


def test_gate_for_current_inverts_the_curve():
    known = {"pass_is": 5e-4, "pass_vth": 0.57, "pass_n": 1.36}
    gate = fit.gate_for_current(20e-3, 0.45, UT, known, 1.65)
    assert fit.pass_current(1.65 - gate, 0.45, UT, **known) == pytest.approx(20e-3, rel=1e-6)


# ERROR AMPLIFIER

def amplifier_ramp(balance, gm=60e-6, limit=4.5e-6, pull=5e-6, onset=0.019, width=4e-4):
    fb = np.linspace(0.98, 1.1, 1201)
    x = fb - balance
    return fb, fit.limited(gm * x, limit) + fit.pull_up(x, pull, onset, width)


def test_amplifier_known_answer():
    fb, current = amplifier_ramp(1.0005)
    gm = 60e-6
    # Full-load ramp with the balance 0.1 mV lower for a 0.4 V lower gate: rout = 0.4 / (gm * 1e-4)
    fb_full, current_full = amplifier_ramp(1.0004)
    found, rms = fit.amplifier(fb, current, 4.5e-6, 9.5e-6, 1.0, (1.08, 0.68), fb_full, current_full)
    assert rms < 0.05
    assert found["offset"] == pytest.approx(0.5e-3, abs=2e-5)
    assert found["gm"] == pytest.approx(gm, rel=0.02)
    assert found["rout"] == pytest.approx(0.4 / (gm * 1e-4), rel=0.05)
    assert found["pull"] == pytest.approx(5e-6)
    assert found["pull_onset"] == pytest.approx(0.019, abs=5e-4)


def test_amplifier_without_zero_crossing_fails():
    fb, current = amplifier_ramp(1.0005)
    with pytest.raises(fit.FitError):
        fit.amplifier(fb, current + 20e-6, 4.5e-6, 9.5e-6, 1.0, (1.08, 0.68), fb, current)


def test_amplifier_rejects_short_sweep():
    with pytest.raises(fit.FitError):
        fit.amplifier([1.0, 1.01], [-1e-6, 1e-6], 4.5e-6, 9.5e-6, 1.0, (1.08, 0.68), [1.0, 1.01], [-1e-6, 1e-6])


# CAPACITANCES

def test_capacitance_from_imaginary_current():
    assert fit.capacitance(complex(1e-9, -2 * math.pi * 1e6 * 5e-12), 1e6) == pytest.approx(5e-12)


def test_miller_current_follows_a_ramp():
    time = np.linspace(0, 200e-9, 4001)
    vout = 1.2 - 1e6 * np.clip(time - 20e-9, 0, None)
    current = fit.miller_current(time, vout, 10e-12, 1e3)
    # After a few Rz*Cc time constants the current is Cc dV/dt.
    assert current[-100:] == pytest.approx(np.full(100, -10e-12 * 1e6), rel=1e-3)


# DAMPER PATH

def damper_record(parameters, slope):
    time = np.linspace(0, 200e-9, 2001)
    vout = 1.2 - slope * np.clip(time - 20e-9, 0, 15e-3 / 1e6 * 10)
    return time, vout, fit.damper_path(time, vout, -1, parameters)


KNOWN_PATH = {"tau_sense": 60e-9, "onset": 0.05, "slew": 2e7, "swing": 0.7, "threshold": 0.25,
              "beta": 1e-3, "limit": 100e-6}


def test_damper_path_rests_without_input():
    time = np.linspace(0, 100e-9, 101)
    assert np.max(np.abs(fit.damper_path(time, np.full_like(time, 1.2), -1, KNOWN_PATH))) < 1e-9


def test_damper_path_fires_only_on_its_own_edge():
    _, _, falling = damper_record(KNOWN_PATH, 10e6)
    assert falling.max() > 0.5 * KNOWN_PATH["limit"]
    time = np.linspace(0, 200e-9, 2001)
    rising = fit.damper_path(time, 1.2 + 1e7 * np.clip(time - 20e-9, 0, 15e-9), -1, KNOWN_PATH)
    assert rising.max() < 1e-9


def test_damper_fit_recovers_its_own_records():
    records = [damper_record(KNOWN_PATH, 10e6), damper_record(KNOWN_PATH, 3e6)]
    start = {name: value * (1.3 if name != "threshold" else 1.0) for name, value in KNOWN_PATH.items()}
    found, rms = fit.damper_fit(records, -1, start=start)
    assert rms < 0.02


def test_damper_fit_keeps_the_swing_below_the_supply():
    records = [damper_record(KNOWN_PATH, 10e6), damper_record(KNOWN_PATH, 3e6)]
    start = {name: value * (1.3 if name != "threshold" else 1.0) for name, value in KNOWN_PATH.items()}
    found, rms = fit.damper_fit(records, -1, start=start, largest_swing=1.5)
    assert 0 < found["swing"] < 1.5
    assert rms < 0.02


def test_damper_fit_needs_records():
    with pytest.raises(fit.FitError):
        fit.damper_fit([], -1)


def test_damper_fit_rejects_a_silent_path():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(fit.FitError):
        fit.damper_fit([(time, np.full_like(time, 1.2), np.zeros_like(time))], -1)
