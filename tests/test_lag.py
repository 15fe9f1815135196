# ============================================================================
# tests/test_lag.py                the calibration's zero against fp
# ============================================================================
import math

import numpy as np
import pytest

from sbq import lag
from sbq.measure import MeasureError

from test_measure import biquad, sweep


def delayed(h, f, tau):
    """A response lagged by a pure delay tau, as mirror poles far above fp lag it."""
    return h * np.exp(-2j * math.pi * f * tau)


def write(folder, name, f, h):
    rows = np.column_stack([f, h.real, f, h.imag])
    np.savetxt(folder / name, rows)


def test_ideal_band_pass_is_real_at_fp():
    f = sweep()
    assert lag.real_crossing(f, biquad("ibp", 20e3, 0.707, f), 20e3) == pytest.approx(20e3, rel=1e-4)


def test_lag_moves_the_zero_up_by_phi_over_two_q():
    f = sweep()
    tau = 0.5e-6                          # 3.6 degrees at 20 kHz
    h = delayed(biquad("ibp", 20e3, 0.707, f), f, -tau)   # the iBP path leads the low-pass one
    zero = lag.real_crossing(f, h, 20e3)
    phi = 2 * math.pi * 20e3 * tau
    # phi/(2 Qp) holds to first order; the delay's phase grows with the shift itself
    assert zero / 20e3 - 1 == pytest.approx(phi / (2 * 0.707), rel=0.1)


def test_non_inverting_band_pass_has_no_zero():
    f = sweep()
    with pytest.raises(MeasureError):
        lag.real_crossing(f, -biquad("ibp", 20e3, 0.707, f), 20e3)


def test_excess_phase_of_a_delay_is_its_phase():
    f = sweep()
    h = delayed(biquad("lp", 20e3, 0.707, f), f, 1e-6)
    assert lag.excess_phase_deg("lp", f, h, 20e3, 0.707, 20e3) == pytest.approx(-7.2, rel=1e-3)


def test_excess_phase_of_the_wrong_sign_is_half_a_turn():
    f = sweep()
    phase = lag.excess_phase_deg("lp", f, -biquad("lp", 20e3, 0.707, f), 20e3, 0.707, 20e3)
    assert abs(phase) == pytest.approx(180, abs=1e-3)


def figures_of(tmp_path, fp_ibp, sign=1.0, replica=None):
    f = sweep(2e3, 2e5, 200)
    write(tmp_path, "lag_lp.dat", f, biquad("lp", 20e3, 0.707, f))
    write(tmp_path, "lag_ibp.dat", f, sign * biquad("ibp", fp_ibp, 0.707, f))
    write(tmp_path, "lag_rep.dat", f, np.ones_like(f) + 0j if replica is None else replica(f))
    return lag.figures(tmp_path)


def test_figures_of_an_exact_filter(tmp_path):
    values = figures_of(tmp_path, 20e3)
    assert values["fp_khz"] == pytest.approx(20, rel=1e-4)
    assert values["cal_bias_pct"] == pytest.approx(0, abs=0.01)
    assert values["lag_rep_deg"] == pytest.approx(0, abs=1e-6)


def test_factor_of_two_in_the_zero_reads_one_hundred_percent(tmp_path):
    assert figures_of(tmp_path, 40e3)["cal_bias_pct"] == pytest.approx(100, rel=1e-3)


def test_wrong_sign_of_the_band_pass_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, 20e3, sign=-1.0)


def test_replica_lag_moves_the_zero_down(tmp_path):
    tau = 0.4e-6
    values = figures_of(tmp_path, 20e3, replica=lambda f: np.exp(-2j * math.pi * f * tau))
    phi = 2 * math.pi * 20e3 * tau
    assert values["lag_rep_deg"] == pytest.approx(math.degrees(phi), rel=1e-3)
    assert values["cal_bias_pct"] / 100 == pytest.approx(-phi / (2 * 0.707), rel=0.1)


def test_replica_on_another_grid_is_refused(tmp_path):
    f = sweep(2e3, 2e5, 200)
    write(tmp_path, "lag_lp.dat", f, biquad("lp", 20e3, 0.707, f))
    write(tmp_path, "lag_ibp.dat", f, biquad("ibp", 20e3, 0.707, f))
    g = sweep(2e3, 2e5, 100)
    write(tmp_path, "lag_rep.dat", g, np.ones_like(g) + 0j)
    with pytest.raises(MeasureError):
        lag.figures(tmp_path)
