"""Figures of the model per output step against the transistors."""

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.model.steps import add_steps, step_figures, worst


def chain_rows(gain_db, pout_dbm):
    return [{"gain_db": gain_db, "pout_dbm": -2.0}, {"gain_db": gain_db - 1.0, "pout_dbm": pout_dbm}]


def model_rows(gain_db, pout_dbm):
    return np.array([[-30.0, -30.0 + gain_db, gain_db, 0.0], [-14.0, pout_dbm, pout_dbm + 14.0, 3.0]])


@pytest.mark.parametrize("errors", [[0.4, -1.3, 0.2], [-1.3, 0.4, 0.2], [0.2, 0.4, -1.3]])
def test_worst_is_the_largest_size_in_any_order(errors):
    assert worst(errors) == pytest.approx(1.3)


@pytest.mark.parametrize("errors", [[], [0.1, np.nan], [np.inf]])
def test_worst_of_nothing_finite_fails(errors):
    with pytest.raises(MeasurementError):
        worst(errors)


def test_step_figures_signs():
    # the model reads 0.5 dB high in output and 0.25 dB low in gain
    figures = step_figures(1, chain_rows(28.0, 8.0), model_rows(27.75, 8.5))
    assert figures["code1_pout_error_db"] == pytest.approx(0.5)
    assert figures["code1_gain_error_db"] == pytest.approx(-0.25)
    assert figures["code1_model_pout_dbm"] == pytest.approx(8.5)


def test_step_figures_need_both_levels():
    with pytest.raises(MeasurementError, match="two levels"):
        step_figures(2, chain_rows(28.0, 8.0)[:1], model_rows(28.0, 8.0))


def test_steps_of_known_outputs():
    # transistors at 14, 11, 8.2 and 4.5 dBm; the model at 14.1 less 20 log f
    outputs = {3: 14.0, 2: 11.0, 1: 8.2, 0: 4.5}
    fractions = {3: 1.0, 2: 0.7, 1: 0.5, 0: 0.35}
    figures = {}
    for code, pout in outputs.items():
        model = 14.1 + 20 * np.log10(fractions[code])
        figures.update(step_figures(code, chain_rows(28.0, pout), model_rows(28.0, model)))
    add_steps(figures)
    assert figures["code2_step_db"] == pytest.approx(-3.0)
    assert figures["code0_model_step_db"] == pytest.approx(20 * np.log10(0.35))
    # code 0: the model gives 14.1 - 9.12 = 4.98 dBm against 4.5
    assert figures["pout_error_db"] == pytest.approx(14.1 + 20 * np.log10(0.35) - 4.5)
    assert figures["step_error_db"] == pytest.approx(abs(20 * np.log10(0.35) + 9.5))
    assert figures["gain_error_db"] == pytest.approx(0.0)


def test_steps_without_the_top_code_fail():
    figures = step_figures(1, chain_rows(28.0, 8.0), model_rows(28.0, 8.0))
    with pytest.raises(MeasurementError, match="no figures of code 3, 2, 0"):
        add_steps(figures)
