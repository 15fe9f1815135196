# ============================================================================
# test_sbq_cal_model.py            expected codes of the model bench
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sbq_cal_model as bench  # noqa: E402

F = bench.F_REF


def table(c1=1e-9, c2=1e-9, step=1.01):
    """Parameters with fp = 20 kHz at code 20 and fp rising by STEP a code."""
    rx20 = 1 / (2 * math.pi * F * math.sqrt(c1 * c2))
    return {"c1": c1, "c2": c2, "cout": 0.0, "rout": 2 * rx20, "b2a": 1.0, "b2b": 1.0,
            "fx2": 1e12, "rx2_rel": 1.0, "rx": [rx20 / step ** (k - 20) for k in range(64)]}


def close(value, expected, rel=1e-6):
    return math.isclose(value, expected, rel_tol=rel)


# ---- the model's text --------------------------------------------------------

def va_text(skip=None):
    names = list(bench.PARAMETERS) + [f"rx_c{k}" for k in range(64)]
    return "\n".join(f"parameter real {name} = {1.5 + index}e-3 from (0:inf);"
                     for index, name in enumerate(names) if name != skip)


def test_parameters_read():
    params = bench.model_parameters(va_text())
    assert params["c1"] == pytest.approx(1.5e-3)
    assert params["rx"][63] == pytest.approx((1.5 + len(bench.PARAMETERS) + 63) * 1e-3)


@pytest.mark.parametrize("skip", ["c2", "rx_c17", "fx2"])
def test_parameter_missing_fails(skip):
    with pytest.raises(ValueError):
        bench.model_parameters(va_text(skip))


def test_garbled_model_fails():
    with pytest.raises(ValueError):
        bench.model_parameters("module sbq_biquad; endmodule")


# ---- fp and the detector ------------------------------------------------------

def test_fp_known():
    params = table()
    assert close(bench.fp(params, 20, 0.0), F)
    assert close(bench.fp(params, 20, 10.0), 1.1 * F)
    assert close(bench.fp(params, 21, 0.0), 1.01 * F)


def test_fp_factor_and_sign_caught():
    value = bench.fp(table(), 20, 10.0)
    assert not close(2 * value, 1.1 * F)
    assert not close(bench.fp(table(), 20, -10.0), 1.1 * F)


def test_qp_known():
    assert close(bench.qp(table(c1=4e-9, c2=1e-9)), 2.0)
    assert not close(bench.qp(table(c1=1e-9, c2=4e-9)), 2.0)


def test_detector_input_known():
    # Qp = 1; r - 1/r = tan(15 deg) gives sin(2 phase) = 1/2; g = R_out/R_X2 = 2 at code 20
    params = table()
    tangent = math.tan(math.radians(15))
    ratio = (tangent + math.sqrt(tangent ** 2 + 4)) / 2
    value = bench.detector_input(params, 20, 0.0, 0.0, ratio * F)
    assert close(value, -bench.AMPLITUDE)
    assert not close(-value, -bench.AMPLITUDE)
    assert not close(2 * value, -bench.AMPLITUDE)


def test_detector_sign():
    # fp above the reference is a code too high: DEC low
    params = table()
    assert bench.detector_input(params, 21, 0.0, 0.0) < 0
    assert bench.detector_input(params, 19, 0.0, 0.0) > 0
    assert bench.detector_input(params, 20, 0.0, 1e-4) == pytest.approx(1e-4, abs=1e-12)


def test_threshold_ratio_known():
    params = table()
    tangent = math.tan(math.radians(-15))
    expected = (tangent + math.sqrt(tangent ** 2 + 4)) / 2
    # vos = A g sin(2 phase) with g = 2, phase -15 deg: -A
    assert close(bench.threshold_ratio(params, 20, -bench.AMPLITUDE), expected)
    assert bench.threshold_ratio(params, 20, bench.AMPLITUDE) > 1
    assert not close(bench.threshold_ratio(params, 20, bench.AMPLITUDE), expected)
    assert not close(bench.threshold_ratio(params, 20, -2 * bench.AMPLITUDE * 0.5 * 0.5), expected)


# ---- the search -----------------------------------------------------------------

@pytest.mark.parametrize("shift, code", [(0.5, 19), (-0.5, 20), (25.0, 0), (-60.0, 63), (-10.0, 30)])
def test_search_known(shift, code):
    # fp(k) = 20 kHz x 1.01^(k - 20) x (1 + shift): the held code is the last below 20 kHz
    held, margin = bench.search(table(), shift, 0.0)
    assert held == code
    assert margin > 0.3


def test_search_offset_sign():
    # an offset of the detector's input moves the threshold up or down by one code
    params = table()
    shift = bench.centred_shift(params, 30)
    assert bench.search(params, shift, 0.0)[0] == 30
    up = bench.crossing_offset(params, 30, shift, +1)
    down = bench.crossing_offset(params, 30, shift, -1)
    assert up > 0 > down
    assert bench.search(params, shift, up)[0] == 31
    assert bench.search(params, shift, down)[0] == 29
    assert bench.search(params, shift, -up)[0] != 31
    assert bench.search(params, shift, 2 * up)[0] != 31
    assert bench.search(params, shift, up / 2)[0] != 31


def test_centred_shift_with_offset():
    params = table()
    for vos in (0.0, 2e-4, -2e-4):
        shift = bench.centred_shift(params, 40, vos)
        held, margin = bench.search(params, shift, vos)
        assert held == 40
        assert margin == pytest.approx(0.5, abs=0.02)


def test_lag_known():
    params = table()
    params["fx2"], params["rout"] = F / math.tan(0.1), 0.0
    omega = 2 * math.pi * F
    assert close(bench.lag(params), 0.1 / omega)
    params["rout"], params["cout"] = math.tan(0.05) / (omega * bench.LOAD), 0.0
    assert close(bench.lag(params), 0.15 / omega)
    assert not close(2 * bench.lag(params), 0.15 / omega)


# ---- judging a run -----------------------------------------------------------------

def log_of(values):
    return "\n".join(f"c0_{name} = {value}" for name, value in values.items())


def pins(code, half, mode, cmp_en, done):
    values = {f"code{k}": bench.VDD * (code >> k & 1) for k in range(6)}
    values.update(half=bench.VDD * half, en_b1a=bench.VDD * (mode >> 2 & 1),
                  en_b2b=bench.VDD * (mode >> 1 & 1), en_b3a=bench.VDD * (mode & 1),
                  cmp_en=bench.VDD * cmp_en, done=bench.VDD * done)
    return values


def test_judge_pass_and_fail():
    checks = [(0.0, "held", "held")]
    assert bench.judge(log_of(pins(42, 1, 0b101, 0, 1)), checks, 0b101, 42) == []
    assert bench.judge(log_of(pins(43, 1, 0b101, 0, 1)), checks, 0b101, 42)
    assert bench.judge(log_of(pins(42, 0, 0b101, 0, 1)), checks, 0b101, 42)
    assert bench.judge(log_of(pins(42, 1, 0b010, 0, 1)), checks, 0b101, 42)


def test_judge_unknown_and_missing():
    checks = [(0.0, "held", "held")]
    values = pins(42, 1, 0b101, 0, 1)
    values["code3"] = 0.6
    assert bench.judge(log_of(values), checks, 0b101, 42)
    del values["code3"]
    with pytest.raises(RuntimeError):
        bench.judge(log_of(values), checks, 0b101, 42)


# ---- fp at a held code, and the noise run's spread -----------------------------------

def test_held_fp_known():
    # conductance midway between codes 20 and 21: fp = 20 kHz x (1 + 1.01) / 2
    params = table()
    assert close(bench.held_fp(params, 20, 0.0), F * 2.01 / 2)
    assert close(bench.held_fp(params, 20, 10.0), 1.1 * F * 2.01 / 2)
    assert close(bench.held_fp(params, 63, 0.0), F * (1.01 ** 43 + 1.01 ** 42 * 0.01 / 2))
    assert not close(2 * bench.held_fp(params, 20, 0.0), F * 2.01 / 2)
    assert not close(bench.held_fp(params, 20, -10.0), 1.1 * F * 2.01 / 2)


def test_fp_error_known():
    import sbq_cal_noise as noise
    params = table()
    assert noise.fp_error_pct(params, 20, 0.0) == pytest.approx(0.5, abs=1e-9)
    assert noise.fp_error_pct(params, 19, 0.0) == pytest.approx((2.01 / 2 / 1.01 - 1) * 100, abs=1e-9)
    assert noise.fp_error_pct(params, 19, 0.0) < 0
    assert noise.fp_error_pct(params, 20, 0.0) != pytest.approx(1.0, abs=1e-3)
    assert noise.fp_error_pct(params, 20, 0.0) != pytest.approx(-0.5, abs=1e-3)


def test_spread_known():
    import sbq_cal_noise as noise
    for errors in ([1.0, -1.0, 3.0], [3.0, -1.0, 1.0]):
        least, greatest, mean, sigma = noise.spread(errors)
        assert (least, greatest) == (-1.0, 3.0)
        assert mean == pytest.approx(1.0)
        assert sigma == pytest.approx(2.0)
        assert sigma != pytest.approx(4.0)
    with pytest.raises(ValueError):
        noise.spread([0.5])
    with pytest.raises(ValueError):
        noise.spread([])
