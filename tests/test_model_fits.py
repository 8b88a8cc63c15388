import numpy as np
import pytest

from musbiquad import measure, model

SWEEP = np.logspace(3, 7, 161)


@pytest.mark.parametrize("gm, a2, a3", [(5e-6, 0.0, -0.05), (10e-6, 0.02, -0.01), (2.5e-6, -0.03, 0.04)])
def test_cubic_fit_recovers_gain_and_terms(gm, a2, a3):
    x = np.linspace(-0.6, 0.6, 25)
    y = 1e-7 + gm * (x + a2 * x**2 + a3 * x**3)
    offset, slope, second, third = measure.cubic_fit(x, y, 0.5)
    assert offset == pytest.approx(1e-7, rel=1e-6)
    assert slope == pytest.approx(gm, rel=1e-6)
    assert second == pytest.approx(a2, abs=1e-6)
    assert third == pytest.approx(a3, abs=1e-6)


def test_cubic_fit_refuses_a_short_sweep():
    x = np.linspace(-0.3, 0.3, 25)
    with pytest.raises(measure.MeasureError):
        measure.cubic_fit(x, x, 0.5)


def test_cubic_fit_refuses_garbage():
    x = np.linspace(-0.6, 0.6, 25)
    y = x.copy()
    y[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cubic_fit(x, y, 0.5)


@pytest.mark.parametrize("tau", [10e-9, 40e-9, 80e-9])
def test_pole_time_constant(tau):
    response = -3.0 / (1 + 2j * np.pi * SWEEP * tau)
    assert measure.pole_time_constant(SWEEP, response, 1e6) == pytest.approx(tau, rel=3e-3)


def test_pole_time_constant_reads_a_small_lead_as_no_pole_and_refuses_a_large_one():
    small = 1 + 2j * np.pi * SWEEP * 2e-9
    assert measure.pole_time_constant(SWEEP, small, 1e6) == 0.0
    large = 1 + 2j * np.pi * SWEEP * 50e-9
    with pytest.raises(measure.MeasureError):
        measure.pole_time_constant(SWEEP, large, 1e6)


def test_first_order_time_constant():
    tau = 0.4e-6
    settle = tau * np.log(1.3 / 0.01)
    assert measure.first_order_time_constant(settle, 1.3, 0.01) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_order_time_constant(settle, 0.005, 0.01)


@pytest.mark.parametrize("pole, zero", [(46e-9, 11e-9), (32e-9, 0.0), (57e-9, 24e-9)])
def test_pole_zero_fit(pole, zero):
    s = 2j * np.pi * SWEEP
    response = -99e3 * (1 + s * zero) / (1 + s * pole)
    fitted_pole, fitted_zero, misfit = measure.fit_pole_zero(SWEEP, response, 1e5, 2e6)
    assert fitted_pole == pytest.approx(pole, rel=1e-3)
    assert fitted_zero == pytest.approx(zero, abs=1e-10)
    assert misfit < 1e-3


def test_pole_zero_fit_refuses_a_second_order_response():
    s = 2j * np.pi * SWEEP / (2 * np.pi * 1e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_pole_zero(SWEEP, 1 / (s**2 + s / 0.7 + 1), 1e5, 2e6)


def shape(frequency):
    s = 2j * np.pi * frequency / (2 * np.pi * 1e6)
    return np.abs(1 / (s**2 + s / 0.7071 + 1)) ** 2


@pytest.mark.parametrize("white, flicker, floor", [(4e-13, 1.6e-8, 1e-14), (1e-12, 0.0, 5e-14), (2e-13, 4e-8, 0.0)])
def test_noise_fit_recovers_its_terms(white, flicker, floor):
    density = np.sqrt(shape(SWEEP) * (white + flicker / SWEEP) + floor)
    fitted = measure.fit_noise(SWEEP, density, shape(SWEEP))
    assert fitted[0] == pytest.approx(white, rel=1e-3, abs=1e-18)
    assert fitted[1] == pytest.approx(flicker, rel=1e-3, abs=1e-13)
    assert fitted[2] == pytest.approx(floor, rel=1e-3, abs=1e-19)
    assert fitted[3] < 1e-3


def test_noise_fit_refuses_a_negative_or_missing_density():
    density = np.sqrt(shape(SWEEP) * 4e-13)
    density[5] = -density[5]
    with pytest.raises(measure.MeasureError):
        measure.fit_noise(SWEEP, density, shape(SWEEP))
    with pytest.raises(measure.MeasureError):
        measure.fit_noise(SWEEP[:3], density[:3], shape(SWEEP)[:3])


def test_tagged_lines_and_garbled_lines():
    log = "noise\ncore_op x1a 1.3274\ncore_op supply 2.7e-4\nother 1 2\n"
    assert model.tagged(log, "core_op") == {"x1a": 1.3274, "supply": 2.7e-4}
    with pytest.raises(model.ModelError):
        model.tagged("core_op x1a\n", "core_op")
    with pytest.raises(ValueError):
        model.tagged("core_op x1a one\n", "core_op")


def test_card_holds_every_parameter():
    text = model.card({"tau1": 1.05e-7, "alpha": 0.46, "r_out": -99443.0})
    assert text == ".model musbiquad_model musbiquad tau1=1.05e-07 alpha=0.46 r_out=-99443\n"
