# ============================================================================
# tests/test_measure.py            measurements against analytic biquads
# ============================================================================
import math

import numpy as np
import pytest

from sbq import measure
from sbq.measure import MeasureError


def biquad(mode, fp, q, f, gain=1.0):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * fp
    d = s * s + s * w0 / q + w0 * w0
    numerator = {"lp": w0 * w0 + 0 * s, "hp": s * s, "ibp": -s * w0 / q, "br": s * s + w0 * w0,
                 "ap": s * s - s * w0 / q + w0 * w0}[mode]
    return gain * numerator / d


def sweep(low=1e3, high=5e5, per_decade=100):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


# ---- pole -------------------------------------------------------------------

@pytest.mark.parametrize("fp, q", [(20e3, 0.707), (10e3, 0.707), (21.3e3, 0.61), (18.1e3, 0.85)])
def test_lowpass_pole_of_analytic_biquad(fp, q):
    f = sweep()
    found_fp, found_q = measure.lowpass_pole(f, biquad("lp", fp, q, f, gain=0.93))
    assert found_fp == pytest.approx(fp, rel=1e-4)
    assert found_q == pytest.approx(q, rel=1e-4)


def test_lowpass_pole_with_a_far_pole_stays_close():
    f = sweep()
    h = biquad("lp", 20e3, 0.707, f) / (1 + 1j * f / 1.2e6)
    fp, q = measure.lowpass_pole(f, h)
    assert fp == pytest.approx(20e3, rel=0.02)
    assert q == pytest.approx(0.707, rel=0.05)


def test_factor_of_two_in_fp_is_seen():
    f = sweep()
    fp, _ = measure.lowpass_pole(f, biquad("lp", 40e3, 0.707, f))
    assert fp == pytest.approx(40e3, rel=1e-3)
    assert abs(fp - 20e3) > 1e4


def test_truncated_sweep_is_refused():
    f = sweep(1e3, 30e3)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.lowpass_pole(f, biquad("lp", 20e3, 0.707, f))


def test_unstable_response_is_refused():
    f = sweep()
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 20e3
    h = w0 ** 2 / (s * s + s * w0 / 0.707 - w0 * w0)
    with pytest.raises(MeasureError):
        measure.lowpass_pole(f, h)


# ---- notch ------------------------------------------------------------------

def test_notch_at_fp_is_deep():
    f = sweep()
    depth, where = measure.notch(f, biquad("br", 20e3, 0.707, f), 20e3)
    assert depth > 30
    assert where == pytest.approx(20e3, rel=0.01)


def test_shallow_notch_has_its_depth():
    f = sweep()
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 20e3
    # zero pair at Q_z = 5 off the axis: depth 20 log10(Q_z/Qp) at w0
    h = (s * s + s * w0 / 5 + w0 * w0) / (s * s + s * w0 / 0.707 + w0 * w0)
    depth, where = measure.notch(f, h, 20e3)
    assert depth == pytest.approx(20 * math.log10(5 / 0.707), abs=0.3)
    assert where == pytest.approx(20e3, rel=0.01)


def test_notch_off_fp_is_located():
    f = sweep()
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 20e3
    wz = w0 * 1.08
    h = (s * s + wz * wz) / (s * s + s * w0 / 0.707 + w0 * w0)
    _, where = measure.notch(f, h, 20e3)
    assert where == pytest.approx(21.6e3, rel=0.005)


def test_low_pass_has_no_notch():
    f = sweep()
    with pytest.raises(MeasureError, match="no notch"):
        measure.notch(f, biquad("lp", 20e3, 0.707, f), 20e3)


# ---- shape ------------------------------------------------------------------

@pytest.mark.parametrize("mode", sorted(measure.MODES))
def test_ideal_modes_have_no_shape_error(mode):
    f = sweep(1e3, 4e5, 200)
    assert measure.mode_error_db(mode, f, biquad(mode, 20e3, 0.707, f, gain=0.8), 20e3, 0.707) < 0.02


def test_swapped_mode_is_seen():
    f = sweep()
    h = biquad("hp", 20e3, 0.707, f)
    assert measure.mode_error_db("lp", f, h, 20e3, 0.707) > 10


def test_wrong_q_is_seen_in_shape():
    f = sweep()
    h = biquad("lp", 20e3, 1.4, f)
    assert measure.mode_error_db("lp", f, h, 20e3, 0.707) > 5


def test_leaking_high_pass_term_in_low_pass_is_seen():
    # an off tail of B1a at 1/60 adds a zero pair near 7.7 fp to the low pass
    f = sweep()
    h = biquad("lp", 20e3, 0.707, f) + biquad("hp", 20e3, 0.707, f) / 60
    assert measure.mode_error_db("lp", f, h, 20e3, 0.707) > 0.1


def test_shape_needs_a_decade_each_side():
    f = sweep(5e3, 5e5)
    with pytest.raises(MeasureError):
        measure.mode_error_db("lp", f, biquad("lp", 20e3, 0.707, f), 20e3, 0.707)


@pytest.mark.parametrize("values, expected", [
    ({"lp": 0.2, "hp": 0.9}, ("hp", 0.9)),
    ({"hp": 0.9, "lp": 0.2}, ("hp", 0.9)),
    ({"ap": 0.1, "br": 0.3, "ibp": 0.25}, ("br", 0.3)),
    ({"ibp": 0.25, "br": 0.3, "ap": 0.1}, ("br", 0.3)),
])
def test_worst_is_the_largest_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


# ---- distortion -------------------------------------------------------------

def test_thd_of_known_harmonics():
    t = np.linspace(0, 2e-3, 20001)
    w = 2 * math.pi * 5e3
    v = 0.6 + 15e-3 * np.sin(w * t) + 0.15e-3 * np.sin(3 * w * t) + 0.075e-3 * np.sin(2 * w * t)
    assert measure.thd_pct(t, v, 5e3, 8) == pytest.approx(100 * math.hypot(0.15, 0.075) / 15, rel=0.01)


def test_thd_of_pure_sine_is_small():
    t = np.linspace(0, 2e-3, 20001)
    v = np.sin(2 * math.pi * 5e3 * t)
    assert measure.thd_pct(t, v, 5e3, 8) < 0.01


def test_thd_needs_the_periods():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="shorter"):
        measure.thd_pct(t, np.sin(2 * math.pi * 5e3 * t), 5e3, 8)


# ---- input ------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_ac(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1.0e3 0.5 1.0e3 0.1\n 2.0e3 nan? 2.0e3 0.1\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.read_ac(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1.0e3 0.5 1.0e3 0.1\n 2.0e3 0.4 2.0e3\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_ac(path)


def test_written_sweep_reads_back(tmp_path):
    f = sweep()
    h = biquad("lp", 20e3, 0.707, f)
    path = tmp_path / "ac.dat"
    path.write_text("".join(f" {a:.9e} {b.real:.9e} {a:.9e} {b.imag:.9e}\n" for a, b in zip(f, h)))
    fp, q = measure.lowpass_pole(*measure.read_ac(path))
    assert fp == pytest.approx(20e3, rel=1e-5)
    assert q == pytest.approx(0.707, rel=1e-5)


# ---- noise shares -----------------------------------------------------------

NOISE_SUMMARY = """\
onoise_total = 5.0e-06
onoise_total_n.xdut.xbq.xcc1.xo1.xm1.nsg13_lv_nmos = 9.9e-06
onoise_total_n.xdut.xbq.xcc1.xo1.xm1.nsg13_lv_nmos_thermal noise = 3.0e-06
onoise_total_n.xdut.xbq.xcc1.xo1.xm1.nsg13_lv_nmos_1/f noise = 4.0e-06
onoise_total_n.xdut.xbq.xro.nr1 = 2.0e-06
onoise_total_n.xdut.xbq.xro.nr1_body thermal noise = 2.0e-06
onoise_total_n.xdut.xbq.xna.nsg13_lv_nmos_thermal noise = 1.0e-06
onoise_total_rin = 1.0e-07
"""


def test_noise_shares_sum_sources_as_powers():
    from sbq.post import noise_shares
    shares = noise_shares(NOISE_SUMMARY)
    assert shares["vn_cc1_uvrms"] == pytest.approx(5.0)
    assert shares["vn_rout_uvrms"] == pytest.approx(2.0)
    assert shares["vn_filter_rest_uvrms"] == pytest.approx(1.0)
    assert shares["vn_bench_uvrms"] == pytest.approx(0.1)


def test_noise_shares_need_a_summary():
    from sbq.post import noise_shares
    with pytest.raises(MeasureError):
        noise_shares("onoise_total = 5.0e-06 is not here\n")
