# ============================================================================
# tests/test_datasheet.py          datasheet figures on known responses
# ============================================================================
import math

import numpy as np
import pytest

from sbq import datasheet, measure
from sbq.measure import MeasureError
from tests.test_measure import biquad, sweep


# ---- passband levels ----------------------------------------------------------

@pytest.mark.parametrize("mode", ["lp", "hp", "ibp", "br", "ap"])
def test_unity_modes_read_zero_db(mode):
    f = sweep(100, 1e6)
    level = datasheet.passband_db(mode, f, biquad(mode, 20e3, 0.707, f), 20e3)
    at = np.array([datasheet.PASSBAND_AT[mode] * 20e3])
    exact = 20 * math.log10(abs(biquad(mode, 20e3, 0.707, at)[0]))
    assert level == pytest.approx(exact, abs=0.005)
    assert abs(level) < 0.1


def test_gain_of_two_reads_six_db():
    f = sweep(100, 1e6)
    level = datasheet.passband_db("lp", f, biquad("lp", 20e3, 0.707, f, gain=2.0), 20e3)
    assert level == pytest.approx(20 * math.log10(2), abs=0.05)
    assert abs(level) > 5


def test_inverted_mode_keeps_its_level():
    f = sweep(100, 1e6)
    level = datasheet.passband_db("ibp", f, biquad("ibp", 20e3, 0.707, f, gain=-1.0), 20e3)
    assert level == pytest.approx(0.0, abs=0.01)


def test_wrong_fp_moves_the_band_pass_level():
    f = sweep(100, 1e6)
    level = datasheet.passband_db("ibp", f, biquad("ibp", 20e3, 0.707, f), 40e3)
    assert level < -3


def test_negative_fp_is_refused():
    f = sweep(100, 1e6)
    with pytest.raises(MeasureError):
        datasheet.passband_db("lp", f, biquad("lp", 20e3, 0.707, f), -20e3)


def test_short_sweep_is_refused():
    f = sweep(5e3, 1e6)
    with pytest.raises(MeasureError):
        datasheet.passband_db("lp", f, biquad("lp", 20e3, 0.707, f), 20e3)


def test_unknown_mode_is_refused():
    f = sweep(100, 1e6)
    with pytest.raises(MeasureError):
        datasheet.passband_db("bp", f, biquad("lp", 20e3, 0.707, f), 20e3)


# ---- noise density --------------------------------------------------------------

def white(level, low=10, high=2e5):
    f = np.logspace(math.log10(low), math.log10(high), 401)
    return f, np.full_like(f, level)


def test_white_density_integrates_to_root_bandwidth():
    f, v = white(1e-6)
    assert datasheet.integrated_uvrms(f, v, 10, 2e5) == pytest.approx(math.sqrt(2e5 - 10), rel=1e-3)


def test_double_density_doubles_the_noise():
    f, v = white(2e-6)
    assert datasheet.integrated_uvrms(f, v, 10, 2e5) == pytest.approx(2 * math.sqrt(2e5 - 10), rel=1e-3)
    assert datasheet.density_nv(f, v, 1e3) == pytest.approx(2000, rel=1e-6)


def test_density_between_points_is_log_interpolated():
    f = np.array([100.0, 1e4])
    v = np.array([1e-6, 1e-8])
    assert datasheet.density_nv(f, v, 1e3) == pytest.approx(100, rel=1e-6)


def test_negative_density_is_refused(tmp_path):
    path = tmp_path / "density.dat"
    path.write_text(" 1.0e1 1.0e-6\n 1.0e2 -1.0e-6\n")
    with pytest.raises(MeasureError):
        datasheet.read_density(path)


def test_density_outside_the_sweep_is_refused():
    f, v = white(1e-6)
    with pytest.raises(MeasureError):
        datasheet.density_nv(f, v, 1e6)


# ---- printed figures ------------------------------------------------------------

def test_printed_figure_is_read_once():
    assert datasheet.printed("code = 22\nfp_khz = 20.503\n", "fp_khz") == pytest.approx(20.503)
    assert datasheet.printed("fp_khz = -20.503\n", "fp_khz") == pytest.approx(-20.503)


def test_printed_twice_or_not_a_number_is_refused():
    with pytest.raises(MeasureError):
        datasheet.printed("fp_khz = 20.5\nfp_khz = 41.0\n", "fp_khz")
    with pytest.raises(MeasureError):
        datasheet.printed("fp_khz = nothing\n", "fp_khz")
    with pytest.raises(MeasureError):
        datasheet.printed("code = 22\n", "fp_khz")
