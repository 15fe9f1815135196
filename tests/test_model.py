# ============================================================================
# tests/test_model.py              figures of the model's parameters (sbq.model)
# ============================================================================
"""Each figure on inputs with a known answer, a wrong sign and an answer off by a factor of 2
(both must fail), and garbled input."""

import math

import numpy as np
import pytest

from sbq import model as fit

# R_X of a tail (24 + k) x 2.5 nA at n UT = 33.6 mV: 1/R_X linear in the code
TABLE = [0.0336 / ((24 + k) * 2.5e-9) for k in range(64)]


def one_pole(fx, f):
    return 1.0 / (1 + 1j * f / fx)


def pole_lag(fx, at, reference=100.0):
    """A pole's lag at AT against the sweep's first point, in degrees."""
    return math.degrees(math.atan(at / fx) - math.atan(reference / fx))


# ---- R_X --------------------------------------------------------------------

def test_slope_resistance():
    assert fit.slope_resistance(10e-3, 20e-9) == pytest.approx(0.5e6)


def test_slope_resistance_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.slope_resistance(10e-3, -20e-9)


def test_slope_resistance_not_inverted():
    # a factor of 2 in the current halves R_X: the figure must tell them apart
    assert fit.slope_resistance(10e-3, 40e-9) != pytest.approx(0.5e6, rel=0.1)


def test_slope_resistance_no_current_fails():
    with pytest.raises(fit.ModelError):
        fit.slope_resistance(10e-3, 0.0)


# ---- passives -----------------------------------------------------------------

def test_capacitance():
    c = 6e-12
    y = complex(1e-9, 2 * math.pi * 20e3 * c)
    assert fit.capacitance(20e3, y) == pytest.approx(c, rel=1e-9, abs=0)


def test_capacitance_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.capacitance(20e3, complex(0, -2 * math.pi * 20e3 * 6e-12))


def test_capacitance_radians_not_hertz():
    # the admittance at 20 kHz read as if at 40 kHz gives half the capacitance
    y = complex(0, 2 * math.pi * 20e3 * 6e-12)
    assert fit.capacitance(40e3, y) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert fit.capacitance(40e3, y) != pytest.approx(6e-12, rel=0.1, abs=0)


def test_resistance():
    assert fit.resistance(complex(2e-6, 1e-9)) == pytest.approx(0.5e6)


def test_resistance_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.resistance(complex(-2e-6, 0))


def test_resistance_factor_two():
    assert fit.resistance(complex(4e-6, 0)) != pytest.approx(0.5e6, rel=0.1)


# ---- lag and pole ---------------------------------------------------------------

def test_lag_of_one_pole():
    f = np.logspace(2, 5, 301)
    h = -2.0 * one_pole(300e3, f)           # an inverting gain keeps its lag
    assert fit.lag_deg(f, h, 20e3) == pytest.approx(pole_lag(300e3, 20e3), abs=0.01)


def test_lag_of_a_lead_is_negative():
    f = np.logspace(2, 5, 301)
    h = 1.0 / one_pole(300e3, f)
    assert fit.lag_deg(f, h, 20e3) == pytest.approx(-pole_lag(300e3, 20e3), abs=0.01)


def test_lag_off_by_two_poles():
    f = np.logspace(2, 5, 301)
    h = one_pole(150e3, f)
    assert fit.lag_deg(f, h, 20e3) == pytest.approx(pole_lag(150e3, 20e3), abs=0.01)
    assert fit.lag_deg(f, h, 20e3) != pytest.approx(pole_lag(300e3, 20e3), abs=0.5)


def test_lag_sweep_short_of_fp_fails():
    f = np.logspace(2, 4, 201)
    with pytest.raises(fit.ModelError):
        fit.lag_deg(f, one_pole(300e3, f), 20e3)


def test_pole_from_lag_round_trip():
    lag = math.degrees(math.atan(20e3 / 309e3))
    assert fit.pole_from_lag(20e3, lag) == pytest.approx(309e3)


def test_pole_from_lag_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.pole_from_lag(20e3, -3.7)


def test_pole_from_lag_factor_two():
    # twice the lag (small angles) is half the pole frequency, not the same
    assert fit.pole_from_lag(20e3, 7.4) == pytest.approx(309e3 / 2, rel=0.01)
    assert fit.pole_from_lag(20e3, 7.4) != pytest.approx(309e3, rel=0.1)


# ---- tuning table -----------------------------------------------------------------

def test_rx_at_codes_and_half_step():
    assert fit.rx_at(TABLE, 22) == pytest.approx(TABLE[22])
    # the half LSB: Ibias2 of 46.5 units
    assert fit.rx_at(TABLE, 22.5) == pytest.approx(0.0336 / (46.5 * 2.5e-9))
    assert fit.rx_at(TABLE, 63.5) == pytest.approx(0.0336 / (87.5 * 2.5e-9))


def test_rx_at_outside_fails():
    with pytest.raises(fit.ModelError):
        fit.rx_at(TABLE, -0.5)
    with pytest.raises(fit.ModelError):
        fit.rx_at(TABLE, 64)


def test_table_length_and_sign_fail():
    with pytest.raises(fit.ModelError):
        fit.check_table(TABLE[:63])
    with pytest.raises(fit.ModelError):
        fit.check_table([-r for r in TABLE])
    with pytest.raises(fit.ModelError):
        fit.check_table(TABLE[:63] + [float("nan")])


def test_steps():
    steps = fit.steps_pct(TABLE)
    assert steps[0] == pytest.approx(100 * (math.sqrt(25 / 24) - 1))
    assert min(steps) > 0


def test_steps_of_a_falling_fp_are_negative():
    steps = fit.steps_pct(TABLE[::-1])
    assert max(steps) < 0


def test_steps_factor_two():
    # a bit worth twice its weight: its step is twice as large, not equal
    table = [0.0336 / ((24 + k + (k >= 32) * 32) * 2.5e-9) for k in range(64)]
    assert max(fit.steps_pct(table)) > 1.9 * max(fit.steps_pct(TABLE))


def test_tuning_range():
    assert fit.tuning_range(TABLE) == pytest.approx(87 / 24)
    assert fit.tuning_range(TABLE[::-1]) == pytest.approx(24 / 87)


# ---- agreement ----------------------------------------------------------------------

def test_fp_err_pct():
    assert fit.fp_err_pct(20.4e3, 20e3) == pytest.approx(2.0)


def test_fp_err_pct_wrong_sign():
    assert fit.fp_err_pct(19.6e3, 20e3) == pytest.approx(-2.0)
    assert fit.fp_err_pct(20e3, 20.4e3) != pytest.approx(2.0, abs=0.1)


def test_fp_err_pct_factor_two():
    assert fit.fp_err_pct(40e3, 20e3) == pytest.approx(100.0)
    assert fit.fp_err_pct(20e3, 40e3) == pytest.approx(-50.0)


def test_fp_err_pct_bad_input_fails():
    with pytest.raises(fit.ModelError):
        fit.fp_err_pct(-20e3, 20e3)
    with pytest.raises(fit.ModelError):
        fit.fp_err_pct(float("inf"), 20e3)


# ---- parameter card --------------------------------------------------------------------

def card_values():
    return {p: 1.0 for p in fit.PARAMETERS} | {"c1": 6e-12, "fp_shift_pct": -2.0}


def test_card_round_trip(tmp_path):
    path = tmp_path / "params.inc"
    path.write_text(fit.model_card("fit", card_values(), TABLE, "heading"))
    back = fit.read_model_card(path)
    assert back["c1"] == pytest.approx(6e-12, rel=1e-9, abs=0)
    assert back["fp_shift_pct"] == pytest.approx(-2.0)
    assert back["rx_c22"] == pytest.approx(TABLE[22], rel=1e-6)
    assert len(back) == len(fit.PARAMETERS) + 64


def test_card_missing_parameter_fails():
    values = card_values()
    del values["fx2"]
    with pytest.raises(fit.ModelError):
        fit.model_card("fit", values, TABLE)


def test_card_garbled_fails(tmp_path):
    path = tmp_path / "params.inc"
    path.write_text(".model fit sbq_biquad\n+ c1 6e-12\n")
    with pytest.raises(fit.ModelError):
        fit.read_model_card(path)
    with pytest.raises(fit.ModelError):
        fit.read_model_card(tmp_path / "none.inc")


# ---- R_X against the line current --------------------------------------------------------

CURRENTS = [20e-9 + 5e-9 * n for n in range(20)]
RX_OF_I = [0.0336 / (2 * i) for i in CURRENTS]          # gm proportional to the tail, 2 I


def test_rx_of_current_between_points():
    at = [57.5e-9, 31.25e-9]
    assert fit.rx_of_current(CURRENTS, RX_OF_I, at) == pytest.approx([0.0336 / (2 * i) for i in at])


def test_rx_of_current_factor_two():
    # the line at twice the current (I2C) has half the R_X, not the same
    r = fit.rx_of_current(CURRENTS, RX_OF_I, [2 * 30e-9])[0]
    assert r == pytest.approx(0.0336 / (2 * 30e-9) / 2)
    assert r != pytest.approx(0.0336 / (2 * 30e-9), rel=0.1)


def test_rx_of_current_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.rx_of_current(CURRENTS, RX_OF_I, [-57.5e-9])
    with pytest.raises(fit.ModelError):
        fit.rx_of_current(CURRENTS, [-r for r in RX_OF_I], [57.5e-9])


def test_rx_of_current_garbled_fails():
    with pytest.raises(fit.ModelError):
        fit.rx_of_current(CURRENTS[::-1], RX_OF_I, [57.5e-9])
    with pytest.raises(fit.ModelError):
        fit.rx_of_current(CURRENTS, RX_OF_I[:-1], [57.5e-9])
    with pytest.raises(fit.ModelError):
        fit.rx_of_current(CURRENTS, RX_OF_I, [200e-9])


# ---- OUT's load ------------------------------------------------------------------------------

Y_Z = complex(1e-9, 2 * math.pi * 20e3 * 30e-15)     # 1 Gohm and 30 fF


def test_out_node():
    r, c = fit.out_node(0.5e6, 40e-15, Y_Z, 3, 20e3)
    assert r == pytest.approx(1 / (1 / 0.5e6 + 3e-9))
    assert c == pytest.approx(130e-15, rel=1e-9, abs=0)


def test_out_node_factor_two():
    # two outputs, not three, and the admittance read at twice the frequency: both must show
    r, c = fit.out_node(0.5e6, 40e-15, Y_Z, 2, 20e3)
    assert c == pytest.approx(100e-15, rel=1e-9, abs=0)
    _, c2 = fit.out_node(0.5e6, 40e-15, Y_Z, 3, 40e3)
    assert c2 == pytest.approx(85e-15, rel=1e-9, abs=0)
    assert c2 != pytest.approx(130e-15, rel=0.1, abs=0)


def test_out_node_wrong_sign():
    # a negative output conductance adds none; a negative capacitance or R_out fails
    r, _ = fit.out_node(0.5e6, 40e-15, complex(-1e-9, Y_Z.imag), 3, 20e3)
    assert r == pytest.approx(0.5e6)
    with pytest.raises(fit.ModelError):
        fit.out_node(0.5e6, 40e-15, Y_Z.conjugate(), 3, 20e3)
    with pytest.raises(fit.ModelError):
        fit.out_node(-0.5e6, 40e-15, Y_Z, 3, 20e3)


# ---- spread across samples ----------------------------------------------------------------------

def test_spread_pct():
    # 19, 20, 21 kHz: sigma 1 kHz of a 20 kHz mean
    assert fit.spread_pct([19e3, 20e3, 21e3]) == pytest.approx(5.0)


def test_spread_pct_factor_two():
    assert fit.spread_pct([18e3, 20e3, 22e3]) == pytest.approx(10.0)
    # a population sigma (ddof 0) would read 4.08: the sample's is asked for
    assert fit.spread_pct([19e3, 20e3, 21e3]) != pytest.approx(100 * math.sqrt(2 / 3) / 20, rel=0.05)


def test_spread_pct_wrong_sign_fails():
    with pytest.raises(fit.ModelError):
        fit.spread_pct([-19e3, -20e3, -21e3])


def test_spread_pct_garbled_fails():
    with pytest.raises(fit.ModelError):
        fit.spread_pct([20e3])
    with pytest.raises(fit.ModelError):
        fit.spread_pct([20e3, float("nan")])
