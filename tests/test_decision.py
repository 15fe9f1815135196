# ============================================================================
# tests/test_decision.py           decision noise on known densities
# ============================================================================
import math

import numpy as np
import pytest

from sbq import decision
from sbq.measure import MeasureError


def grid(low=1.0, high=1e9, points=20001):
    return np.logspace(math.log10(low), math.log10(high), points)


def test_white_noise_difference_is_root_two_of_its_rms():
    # white noise to 10 MHz: samples 25 us apart are uncorrelated
    f = np.linspace(1.0, 1e7, 2000001)
    density = np.full_like(f, 1e-7)
    rms = 1e6 * 1e-7 * math.sqrt(1e7)
    assert decision.difference_uvrms(f, density) == pytest.approx(math.sqrt(2) * rms, rel=0.01)


def test_tone_at_the_clock_doubles_in_the_difference():
    # a narrow band at 20 kHz is inverted after half a period: the difference is twice it
    f = np.linspace(19.9e3, 20.1e3, 2001)
    density = np.full_like(f, 1e-6)
    rms = 1e6 * 1e-6 * math.sqrt(200)
    assert decision.difference_uvrms(f, density) == pytest.approx(2 * rms, rel=0.01)


def test_slow_drift_cancels_in_the_difference():
    f = np.linspace(1.0, 100.0, 1001)
    density = np.full_like(f, 1e-6)
    assert decision.difference_uvrms(f, density) < 0.02 * 1e6 * 1e-6 * math.sqrt(99)


def test_double_density_doubles_the_difference():
    f = grid()
    one = decision.difference_uvrms(f, np.full_like(f, 1e-8) / np.sqrt(1 + (f / 1e6) ** 2))
    two = decision.difference_uvrms(f, np.full_like(f, 2e-8) / np.sqrt(1 + (f / 1e6) ** 2))
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_stored_sample_of_white_noise_keeps_its_rms():
    f = np.linspace(1.0, 1e7, 2000001)
    density = np.full_like(f, 1e-7)
    rms = 1e6 * 1e-7 * math.sqrt(1e7)
    assert decision.stored_uvrms(f, density) == pytest.approx(rms, rel=0.01)
    assert decision.stored_uvrms(f, 2 * density) == pytest.approx(2 * rms, rel=0.01)


def test_bad_sweep_is_refused():
    with pytest.raises(MeasureError):
        decision.difference_uvrms([1, 2, 3], [1e-6, 1e-6, 1e-6])
    with pytest.raises(MeasureError):
        decision.difference_uvrms(grid()[::-1], np.full(20001, 1e-8))


FIGURES = dict(plate_diff_uv=100.0, plate_gain=1.0, gate_diff_uv=150.0, gate_gain=0.75,
               excitation_v=15e-3, cin_gain=1.0, phase_per_pct=0.0141)


def test_terms_add_in_power_and_scale_by_the_step():
    figures = decision.decision_figures(**FIGURES)
    total = math.sqrt(100 ** 2 + 200 ** 2)
    assert figures["dec_noise_uvrms"] == pytest.approx(total)
    step = 1e6 * 2 * 15e-3 * math.sin(0.0141)
    assert figures["dec_step_uv_per_pct"] == pytest.approx(step)
    assert figures["dec_sigma_pct"] == pytest.approx(total / step)


def test_half_the_excitation_doubles_the_sigma():
    one = decision.decision_figures(**FIGURES)["dec_sigma_pct"]
    two = decision.decision_figures(**dict(FIGURES, excitation_v=7.5e-3))["dec_sigma_pct"]
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_negative_gain_is_refused():
    with pytest.raises(MeasureError):
        decision.decision_figures(**dict(FIGURES, gate_gain=-0.75))
    with pytest.raises(MeasureError):
        decision.decision_figures(**dict(FIGURES, phase_per_pct=-0.0141))
    with pytest.raises(MeasureError):
        decision.decision_figures(**dict(FIGURES, plate_diff_uv=-1.0))
