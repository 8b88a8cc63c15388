import numpy as np
import pytest

from musbiquad import measure, model, rawfile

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


VOLTS = np.linspace(0, 3.3, 67)


@pytest.mark.parametrize("current, headroom, knee", [(10.2e-6, 0.02, 0.08), (2e-3, 0.4, 0.3), (25e-6, -0.05, 0.05)])
def test_source_limit_fit_recovers_its_terms(current, headroom, knee):
    delivered = measure.source_limit(VOLTS, current, 3.3 - headroom, knee)
    fitted = measure.fit_source_limit(VOLTS, delivered, 3.3)
    assert fitted[0] == pytest.approx(current, rel=1e-4)
    assert fitted[1] == pytest.approx(headroom, abs=1e-4)
    assert fitted[2] == pytest.approx(knee, rel=1e-3)
    assert fitted[3] < 1e-4


def test_source_limit_fit_refuses_garbage():
    delivered = measure.source_limit(VOLTS, 10e-6, 3.2, 0.1)
    broken = delivered.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_source_limit(VOLTS, broken, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.fit_source_limit(VOLTS[:4], delivered[:4], 3.3)
    with pytest.raises(measure.MeasureError):
        measure.fit_source_limit(VOLTS, -delivered, 3.3)
    # a current that falls and rises again is no pull-up
    with pytest.raises(measure.MeasureError):
        measure.fit_source_limit(VOLTS, 10e-6 * (1 + np.sin(4 * VOLTS)), 3.3)


@pytest.mark.parametrize("k, threshold", [(6.9e-3, 0.62), (1e-4, 1.1), (0.05, 0.3)])
def test_sink_limit_fit_recovers_its_terms(k, threshold):
    sunk = measure.sink_limit(VOLTS, k, threshold, width=1e-6)
    fitted_k, fitted_threshold = measure.fit_sink_limit(VOLTS, sunk)
    assert fitted_k == pytest.approx(k, rel=1e-3)
    assert fitted_threshold == pytest.approx(threshold, abs=1e-3)


def test_sink_limit_fit_refuses_a_falling_or_missing_current():
    with pytest.raises(measure.MeasureError):
        measure.fit_sink_limit(VOLTS, measure.sink_limit(3.3 - VOLTS, 1e-3, 0.5))
    with pytest.raises(measure.MeasureError):
        measure.fit_sink_limit(VOLTS, np.zeros_like(VOLTS))


@pytest.mark.parametrize("zero, pole, b0, b1, b2, a1, a2", [
    (5.4e-7, 2.5e-8, -1.55e-2, -1.4e-9, -3.6e-16, 1.74e-7, 2.1e-14),
    (9.6e-8, 3.5e-8, -3.6e-3, 3.3e-9, -1.0e-15, 1.88e-7, 2.95e-14),
    (-2e-8, 1e-7, 2e-3, 1e-10, 2e-16, 1e-7, 1e-14),
])
def test_third_order_fit_recovers_its_terms(zero, pole, b0, b1, b2, a1, a2):
    # complex zeros and poles in the biquadratic leave one way to split the response
    s = 2j * np.pi * SWEEP
    response = (1 + zero * s) / (1 + pole * s) * (b0 + b1 * s + b2 * s**2) / (1 + a1 * s + a2 * s**2)
    fitted = measure.fit_third_order(SWEEP, response, 1e3, 2e6)
    for value, expected in zip(fitted[:7], (zero, pole, b0, b1, b2, a1, a2)):
        assert value == pytest.approx(expected, rel=1e-3)
    assert fitted[7] < 1e-4


def test_third_order_fit_takes_a_biquadratic():
    s = 2j * np.pi * SWEEP
    response = (-7.4e-3 - 4.5e-9 * s - 9.4e-16 * s**2) / (1 + 2.6e-7 * s + 1.4e-14 * s**2)
    zero, pole, b0, b1, b2, a1, a2, misfit = measure.fit_third_order(SWEEP, response, 1e3, 2e6)
    fitted = (1 + zero * s) / (1 + pole * s) * (b0 + b1 * s + b2 * s**2) / (1 + a1 * s + a2 * s**2)
    band = SWEEP <= 2e6
    assert np.max(np.abs(fitted[band] / response[band] - 1)) == pytest.approx(misfit)
    assert misfit < 1e-3


def test_third_order_fit_refuses_a_short_sweep_and_a_garbled_response():
    s = 2j * np.pi * SWEEP
    response = -7e-3 / (1 + 2.6e-7 * s)
    with pytest.raises(measure.MeasureError):
        measure.fit_third_order(SWEEP[SWEEP < 1e6], response[SWEEP < 1e6], 1e3, 2e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_third_order(SWEEP[:10], response[:10], 1e3, 1.2e3)
    broken = response.copy()
    broken[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_third_order(SWEEP, broken, 1e3, 2e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_third_order(SWEEP, np.zeros_like(response), 1e3, 2e6)
    # a sixth-order response does not fit within 10 %
    sixth = 1 / (1 + 1e-6 * s) ** 6
    with pytest.raises(measure.MeasureError):
        measure.fit_third_order(SWEEP, sixth, 1e3, 2e6)


def test_supply_parameters_refuse_missing_and_unparsed_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.supply_parameters(tmp_path, 3.3)
    for name in ("core_supply.raw", "stage_supply.raw", "output_ac.raw"):
        (tmp_path / name).write_text("Title: supply\nNo. Variables: two\n")
    with pytest.raises(rawfile.RawFileError):
        model.supply_parameters(tmp_path, 3.3)


@pytest.mark.parametrize("slew", [4e5, 1.6e6, 9e6])
def test_bracketed_solve_recovers_a_known_rate(slew):
    # a window that falls with the rate, as the adc window falls with the model's slew rate
    def window(rate):
        return 0.8e-6 + 1.5 / rate

    found, value = measure.solve_bracketed(window, 1e5, 1e8, window(slew), 1e-4, 40)
    assert found == pytest.approx(slew, rel=1e-3)
    assert value == pytest.approx(window(slew), rel=1e-4)


def test_bracketed_solve_refuses_a_target_outside_its_bracket_and_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        measure.solve_bracketed(lambda rate: 1 / rate, 1.0, 10.0, 5.0, 0.01, 20)
    with pytest.raises(measure.MeasureError):
        measure.solve_bracketed(lambda rate: float("nan"), 1.0, 10.0, 0.5, 0.01, 20)


def test_noise_fit_with_a_shaped_floor():
    floor_shape = 1 / np.abs(1 + 2j * np.pi * SWEEP * 46e-9) ** 2
    density = np.sqrt(shape(SWEEP) * (4e-13 + 1.6e-8 / SWEEP) + 4e-14 * floor_shape)
    fitted = measure.fit_noise(SWEEP, density, shape(SWEEP), floor_shape)
    assert fitted[2] == pytest.approx(4e-14, rel=1e-3)
    # read with a flat floor, the same density leaves a larger misfit
    assert measure.fit_noise(SWEEP, density, shape(SWEEP))[3] > 10 * fitted[3]


def test_printed_figures_and_garbled_lines():
    log = "psrr_1k_db = 42.61\npsrr_1meg_db = 32.497\n"
    assert model.printed(log, "psrr_1meg_db") == 32.497
    with pytest.raises(model.ModelError):
        model.printed(log, "psrr_db")
    with pytest.raises(model.ModelError):
        model.printed("psrr_1meg_db = $&at_1meg\n", "psrr_1meg_db")


@pytest.mark.parametrize("a1, a2, zero, load", [
    (33e-9, 4.8e-16, 0.0, 19e-9),
    (50e-9, 4e-16, 2e-9, 0.0),
    (80e-9, 1.2e-15, 0.0, 13e-9),
])
def test_pole_pair_fit_recovers_the_loop_behind_a_load_pole(a1, a2, zero, load):
    s = 2j * np.pi * SWEEP
    response = -99e3 * (1 + s * zero) / (1 + a1 * s + a2 * s**2) / (1 + s * load)
    fitted_a1, fitted_a2, fitted_zero, misfit = measure.fit_pole_pair(SWEEP, response, 1e5, 2e6, load)
    assert fitted_a1 == pytest.approx(a1, rel=0.02)
    assert fitted_a2 == pytest.approx(a2, rel=0.1)
    assert fitted_zero == pytest.approx(zero, abs=1e-9)
    assert misfit < 1e-3


def test_pole_pair_fit_refuses_a_short_sweep_a_garbled_response_and_a_third_order_one():
    s = 2j * np.pi * SWEEP
    response = 1 / (1 + 33e-9 * s + 4.8e-16 * s**2)
    with pytest.raises(measure.MeasureError):
        measure.fit_pole_pair(SWEEP[SWEEP < 1e6], response[SWEEP < 1e6], 1e5, 2e6)
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_pole_pair(SWEEP, broken, 1e5, 2e6)
    third = 1 / (1 + 1.5e-7 * s) ** 3
    with pytest.raises(measure.MeasureError):
        measure.fit_pole_pair(SWEEP, third, 1e5, 2e6)


@pytest.mark.parametrize("resistance, capacitance", [(9.6e3, 2.1e-12), (4e3, 0.2e-12)])
def test_output_resistance_of_a_follower_with_its_load(resistance, capacitance):
    impedance = resistance / (1 + 2j * np.pi * SWEEP * resistance * capacitance)
    assert measure.output_resistance(SWEEP, impedance, 1e5) == pytest.approx(resistance, rel=0.005)


def test_output_resistance_refuses_an_uncovered_or_negative_or_garbled_impedance():
    impedance = np.full(SWEEP.shape, 9.6e3 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.output_resistance(SWEEP[SWEEP > 1e6], impedance[SWEEP > 1e6], 1e5)
    with pytest.raises(measure.MeasureError):
        measure.output_resistance(SWEEP, -impedance, 1e5)
    broken = impedance.copy()
    broken[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.output_resistance(SWEEP, broken, 1e5)


@pytest.mark.parametrize("conductance, capacitance", [(2e-8, 0.9e-12), (-1e-9, 0.3e-12), (0.0, 0.15e-12)])
def test_load_admittance_recovers_conductance_and_capacitance(conductance, capacitance):
    admittance = conductance + 2j * np.pi * SWEEP * capacitance
    fitted_conductance, fitted_capacitance = measure.load_admittance(SWEEP, admittance, 1e6)
    assert fitted_conductance == pytest.approx(conductance, abs=1e-15)
    assert fitted_capacitance == pytest.approx(capacitance, rel=1e-3)


def test_load_admittance_refuses_an_inductive_uncovered_or_garbled_load():
    with pytest.raises(measure.MeasureError):
        measure.load_admittance(SWEEP, 1 / (2j * np.pi * SWEEP * 1e-6), 1e6)
    with pytest.raises(measure.MeasureError):
        measure.load_admittance(SWEEP[SWEEP < 1e5], 2j * np.pi * SWEEP[SWEEP < 1e5] * 1e-12, 1e6)
    broken = 2j * np.pi * SWEEP * 1e-12
    broken[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.load_admittance(SWEEP, broken, 1e6)


@pytest.mark.parametrize("rate", [2.9e6, 6e6])
def test_max_slope_of_a_slewing_step(rate):
    time = np.linspace(0, 1.5e-6, 1501)
    signal = 1.8 + np.clip((time - 0.5e-6) * rate, 0, 0.65)
    assert measure.max_slope(time, signal) == pytest.approx(rate, rel=1e-6)
    assert measure.max_slope(time, 3.6 - signal) == pytest.approx(rate, rel=1e-6)


def test_max_slope_refuses_a_flat_short_or_garbled_transient():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.max_slope(time, np.ones_like(time))
    with pytest.raises(measure.MeasureError):
        measure.max_slope(time[:5], time[:5])
    broken = time.copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.max_slope(time, broken)
    with pytest.raises(measure.MeasureError):
        measure.max_slope(time[::-1], time)


def test_output_shape_is_the_loop_and_the_follower_with_its_load():
    parameters = {"loop_a1": 33e-9, "loop_a2": 4.8e-16, "r_o": 9.6e3}
    shape = model.output_shape(np.array([1.0, 1e6]), parameters)
    s = 2j * np.pi * 1e6
    expected = 1 / (1 + 33e-9 * s + 4.8e-16 * s**2) / (1 + s * 9.6e3 * 2e-12)
    assert shape[0] == pytest.approx(1, abs=1e-6)
    assert shape[1] == pytest.approx(expected, rel=1e-9)
