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


@pytest.mark.parametrize("current, headroom, knee, slope", [
    (9.7e-3, 0.02, 0.96, 0.0), (2e-3, 0.4, 0.3, 0.0), (25e-6, -0.05, 0.05, 0.0), (0.3e-3, 0.05, 0.12, 0.3)])
def test_pull_limit_fit_recovers_its_terms(current, headroom, knee, slope):
    delivered = measure.pull_limit(VOLTS, current, 3.3 - headroom, knee, slope)
    fitted = measure.fit_pull_limit(VOLTS, delivered, 3.3)
    assert fitted[0] == pytest.approx(current, rel=1e-3)
    assert fitted[1] == pytest.approx(headroom, abs=1e-3)
    assert fitted[2] == pytest.approx(knee, rel=1e-2)
    assert fitted[3] == pytest.approx(slope, abs=1e-3)
    assert fitted[4] < 1e-4


def test_pull_limit_fit_refuses_garbage():
    delivered = measure.pull_limit(VOLTS, 9.7e-3, 3.28, 0.96)
    broken = delivered.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_pull_limit(VOLTS, broken, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.fit_pull_limit(VOLTS[:4], delivered[:4], 3.3)
    with pytest.raises(measure.MeasureError):
        measure.fit_pull_limit(VOLTS, -delivered, 3.3)
    # a current that falls and rises again is no pull-up
    with pytest.raises(measure.MeasureError):
        measure.fit_pull_limit(VOLTS, 10e-6 * (1 + np.sin(4 * VOLTS)), 3.3)


@pytest.mark.parametrize("k, threshold, saturation", [(12.2e-3, 0.84, 0.48), (1e-3, 1.1, 2.0), (0.05, 0.3, 0.2)])
def test_sink_limit_fit_recovers_its_terms(k, threshold, saturation):
    sunk = measure.sink_limit(VOLTS, k, threshold, saturation, width=1e-6)
    fitted_k, fitted_threshold, fitted_saturation, misfit = measure.fit_sink_limit(VOLTS, sunk)
    assert fitted_k == pytest.approx(k, rel=1e-3)
    assert fitted_threshold == pytest.approx(threshold, abs=1e-3)
    assert fitted_saturation == pytest.approx(saturation, rel=1e-3)
    assert misfit < 1e-4


def test_sink_limit_is_square_law_then_linear():
    # well past saturation the current rises by k saturation a volt
    low, high = measure.sink_limit(np.array([2.0, 3.0]), 12e-3, 0.8, 0.1)
    assert high - low == pytest.approx(12e-3 * 0.1, rel=0.02)
    assert measure.sink_limit(np.array([0.81]), 12e-3, 0.8, 10.0, width=1e-6)[0] == pytest.approx(12e-3 * 1e-4, rel=0.01)


def test_sink_limit_fit_refuses_a_falling_missing_or_garbled_current():
    with pytest.raises(measure.MeasureError):
        measure.fit_sink_limit(VOLTS, measure.sink_limit(3.3 - VOLTS, 1e-3, 0.5, 0.5))
    with pytest.raises(measure.MeasureError):
        measure.fit_sink_limit(VOLTS, np.zeros_like(VOLTS))
    broken = measure.sink_limit(VOLTS, 12e-3, 0.84, 0.48)
    broken[40] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.fit_sink_limit(VOLTS, broken)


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
    for name in ("core_supply.raw", "stage_supply.raw", "output_ac.raw", "output_z.raw"):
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


def test_bracketed_solve_takes_the_nearer_end_for_a_target_beyond_it_when_asked():
    assert measure.solve_bracketed(lambda rate: 1 / rate, 1.0, 10.0, 0.05, 0.01, 20, nearest_end=True) == (10.0, 0.1)
    assert measure.solve_bracketed(lambda rate: 1 / rate, 1.0, 10.0, 5.0, 0.01, 20, nearest_end=True) == (1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.solve_bracketed(lambda rate: float("nan"), 1.0, 10.0, 0.5, 0.01, 20, nearest_end=True)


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


@pytest.mark.parametrize("r_dc, r_follow, tau_shunt, load", [
    (16.6, 3.39e3, 215e-9, 2.31e-12),
    (24.2, 4.3e3, 240e-9, 2.3e-12),
    (35.0, 2.0e3, 120e-9, 0.5e-12),
])
def test_pin_impedance_fit_recovers_the_driver_behind_its_load(r_dc, r_follow, tau_shunt, load):
    driver = measure.pin_impedance(SWEEP, (r_dc, r_follow, tau_shunt))
    impedance = 1 / (1 / driver + 2j * np.pi * SWEEP * load)
    *fitted, misfit = measure.fit_pin_impedance(SWEEP, impedance, load, 1e3, 0.5e6)
    assert fitted[0] == pytest.approx(r_dc, rel=1e-3)
    assert fitted[1] == pytest.approx(r_follow, rel=1e-3)
    assert fitted[2] == pytest.approx(tau_shunt, rel=1e-3)
    assert misfit < 1e-4


def test_pin_impedance_rises_from_r_dc_to_r_follow():
    impedance = measure.pin_impedance(np.array([1.0, 1e9]), (16.6, 3.39e3, 215e-9))
    assert impedance[0].real == pytest.approx(16.6, rel=1e-6)
    assert impedance[1].real == pytest.approx(3.39e3, rel=1e-3)


def test_pin_impedance_fit_refuses_a_flat_uncovered_garbled_or_misshapen_impedance():
    load = 2.31e-12
    driver = measure.pin_impedance(SWEEP, (16.6, 3.39e3, 215e-9))
    impedance = 1 / (1 / driver + 2j * np.pi * SWEEP * load)
    # a plain resistor holds no shunt loop
    with pytest.raises(measure.MeasureError):
        measure.fit_pin_impedance(SWEEP, np.full(SWEEP.shape, 3e3 + 0j), 0.0, 1e3, 0.5e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_pin_impedance(SWEEP[SWEEP > 1e4], impedance[SWEEP > 1e4], load, 1e3, 0.5e6)
    broken = impedance.copy()
    broken[20] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_pin_impedance(SWEEP, broken, load, 1e3, 0.5e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_pin_impedance(SWEEP, impedance, -load, 1e3, 0.5e6)
    # a second pole in the loop does not fit within 5 %
    second = 1 / (1 / (driver / (1 + 2j * np.pi * SWEEP * 300e-9)) + 2j * np.pi * SWEEP * load)
    with pytest.raises(measure.MeasureError):
        measure.fit_pin_impedance(SWEEP, second, load, 1e3, 0.5e6)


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


def test_output_shape_is_the_loop_and_the_pin_driver_with_its_load():
    parameters = {"loop_a1": 67.6e-9, "loop_a2": 1.04e-15, "r_dc": 16.6, "r_follow": 3.39e3, "tau_shunt": 215e-9,
                  "c_pin": 0.31e-12}
    shape = model.output_shape(np.array([1.0, 1e6]), parameters)
    s = 2j * np.pi * 1e6
    driver = (16.6 + 3.39e3 * s * 215e-9) / (1 + s * 215e-9)
    expected = 1 / (1 + 67.6e-9 * s + 1.04e-15 * s**2) / (1 + s * 2.31e-12 * driver)
    assert shape[0] == pytest.approx(1, abs=1e-6)
    assert shape[1] == pytest.approx(expected, rel=1e-9)


def kick(gate_share, pin_fall=0.84, level=2.31, gate_level=1.44):
    time = np.linspace(0, 200e-9, 401)
    step = np.where(time >= 100e-9, np.exp(-(time - 100e-9) / 6e-9), 0.0)
    return time, level - pin_fall * step, gate_level - gate_share * pin_fall * step


@pytest.mark.parametrize("share", [0.065, 0.15, 0.0])
def test_kick_share_is_the_gate_fall_over_the_pin_fall(share):
    time, pin, gate = kick(share)
    assert measure.kick_share(time, pin, gate, 100e-9, 20e-9) == pytest.approx(share, rel=1e-9, abs=1e-12)


def test_kick_share_refuses_a_rising_pin_a_gate_that_falls_further_or_garbage():
    time, pin, gate = kick(0.065)
    with pytest.raises(measure.MeasureError):
        measure.kick_share(time, 4.62 - pin, gate, 100e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_share(*kick(1.5), 100e-9, 20e-9)
    broken = gate.copy()
    broken[250] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.kick_share(time, pin, broken, 100e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_share(time, pin, gate, 300e-9, 20e-9)


DECK = """musbiquad lp driving the adc
.control
tran 0.5n 4.205u 0 0.5n
write adc.raw v(lp)

* the first sample again at half the step
tran 0.25n 2.205u 0 0.25n
write adc_half.raw v(lp)
.endc
.end
"""


def test_analyses_are_left_out_from_their_comment_on():
    text = model.without_analyses(DECK, "* the first sample again at half the step")
    assert "adc_half.raw" not in text
    assert "write adc.raw v(lp)\n" in text and text.endswith(".endc\n.end\n")


def test_analyses_left_out_from_a_missing_comment_fail():
    with pytest.raises(model.ModelError):
        model.without_analyses(DECK, "* the second sample")
    with pytest.raises(model.ModelError):
        model.without_analyses(DECK.replace(".endc\n", ""), "* the first sample again at half the step")


@pytest.mark.parametrize("conductance, capacitance", [(7.5e-6, 2.2e-12), (-1e-6, 0.5e-12), (1e-5, 0.0)])
def test_admittance_fit_recovers_conductance_and_capacitance(conductance, capacitance):
    admittance = conductance + 2j * np.pi * SWEEP * capacitance
    fitted_conductance, fitted_capacitance, misfit = measure.fit_admittance(SWEEP, admittance, 3e5, 2e6)
    assert fitted_conductance == pytest.approx(conductance, rel=1e-6, abs=1e-15)
    assert fitted_capacitance == pytest.approx(capacitance, rel=1e-6, abs=1e-20)
    assert misfit < 1e-6


def test_admittance_fit_refuses_a_resonance_an_uncovered_band_and_garbage():
    s = 2j * np.pi * SWEEP
    with pytest.raises(measure.MeasureError):
        measure.fit_admittance(SWEEP, 1e-5 / (1 + s * 1e-7 + (s * 1e-7) ** 2 / 0.05), 3e5, 2e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_admittance(SWEEP[SWEEP < 1e6], 1e-5 + s[SWEEP < 1e6] * 1e-12, 3e5, 2e6)
    broken = 1e-5 + s * 1e-12
    broken[130] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_admittance(SWEEP, broken, 3e5, 2e6)
