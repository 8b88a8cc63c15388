import numpy as np
import pytest

from musbiquad import measure


def biquad(frequency, f0, q, gain=1.0, kind="lowpass"):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    numerator = gain * w0**2 if kind == "lowpass" else gain * s * w0 / q
    return numerator / (s**2 + s * w0 / q + w0**2)


SWEEP = np.logspace(3, 8, 201)


@pytest.mark.parametrize("f0, q", [(1e6, 0.7071), (0.93e6, 0.62), (1.27e6, 0.80), (2e6, 0.7071)])
def test_lowpass_fit_recovers_f0_and_q(f0, q):
    fitted_f0, fitted_q, gain, delay = measure.fit_lowpass(SWEEP, biquad(SWEEP, f0, q, gain=1.1))
    assert fitted_f0 == pytest.approx(f0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)
    assert gain == pytest.approx(1.1, rel=1e-3)


def test_lowpass_fit_separates_excess_delay():
    response = biquad(SWEEP, 1e6, 0.7071) * np.exp(-2j * np.pi * SWEEP * 20e-9)
    f0, q, _, delay = measure.fit_lowpass(SWEEP, response)
    assert f0 == pytest.approx(1e6, rel=1e-3)
    assert q == pytest.approx(0.7071, rel=1e-3)
    assert delay == pytest.approx(20e-9, rel=1e-2)


def test_lowpass_fit_refuses_a_delay_past_its_bound():
    response = biquad(SWEEP, 1e6, 0.7071) * np.exp(-2j * np.pi * SWEEP * 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.fit_lowpass(SWEEP, response)


def test_lowpass_fit_tells_a_factor_of_two():
    fitted, _, _, _ = measure.fit_lowpass(SWEEP, biquad(SWEEP, 2e6, 0.7071))
    assert abs(fitted / 1e6 - 1.0) > 0.9


def test_bandpass_taken_for_lowpass_fails():
    with pytest.raises(measure.MeasureError):
        measure.fit_lowpass(SWEEP, biquad(SWEEP, 1e6, 0.7071, kind="bandpass"))


def test_inverted_lowpass_fails():
    with pytest.raises(measure.MeasureError, match="non-inverting"):
        measure.fit_lowpass(SWEEP, -biquad(SWEEP, 1e6, 0.7071))


def test_missing_crossing_fails():
    short = np.logspace(3, 5.5, 60)
    with pytest.raises(measure.MeasureError, match="-90"):
        measure.fit_lowpass(short, biquad(short, 1e6, 0.7071))


def test_first_order_response_fails():
    response = 1 / (1 + 1j * SWEEP / 1e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_lowpass(SWEEP, response)


def test_third_order_response_fails_the_fit():
    response = biquad(SWEEP, 1e6, 0.7071) / (1 + 1j * SWEEP / 1.5e6)
    with pytest.raises(measure.MeasureError):
        measure.fit_lowpass(SWEEP, response)


def test_bandpass_centre():
    assert measure.fit_bandpass_peak(SWEEP, biquad(SWEEP, 1.2e6, 0.7071, kind="bandpass")) == pytest.approx(1.2e6, rel=5e-3)


def test_bandpass_centre_is_not_pulled_by_excess_delay():
    response = biquad(SWEEP, 0.94e6, 0.7071, kind="bandpass") * np.exp(-2j * np.pi * SWEEP * 40e-9)
    assert measure.fit_bandpass_peak(SWEEP, response) == pytest.approx(0.94e6, rel=5e-3)


def test_bandpass_centre_tells_a_factor_of_two():
    assert measure.fit_bandpass_peak(SWEEP, biquad(SWEEP, 0.5e6, 0.7071, kind="bandpass")) == pytest.approx(
        0.5e6, rel=5e-3)


def test_lowpass_taken_for_bandpass_fails():
    with pytest.raises(measure.MeasureError, match="not a band-pass"):
        measure.fit_bandpass_peak(SWEEP, biquad(SWEEP, 1e6, 0.7071))


def test_gain_at_10k():
    assert measure.gain_db_at(SWEEP, biquad(SWEEP, 1e6, 0.7071, gain=0.5), 10e3) == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def tone(harmonic_db, periods=12, rate=40e6, offset=1.8):
    time = np.arange(0, periods / 100e3, 1 / rate)
    signal = offset + 0.5 * np.sin(2 * np.pi * 100e3 * time)
    for order, level in harmonic_db.items():
        signal += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * order * 100e3 * time + 0.3 * order)
    return time, signal


def test_thd_of_known_harmonics():
    time, signal = tone({2: -50.0, 3: -45.0})
    expected = 10 * np.log10(10 ** (-5.0) + 10 ** (-4.5))
    assert measure.thd_dbc(time, signal, 100e3, 5) == pytest.approx(expected, abs=0.05)


def test_thd_is_not_fooled_by_a_second_tone_between_harmonics():
    time, signal = tone({3: -40.0})
    assert measure.thd_dbc(time, signal, 100e3, 5) == pytest.approx(-40.0, abs=0.05)


def test_thd_with_too_short_a_record_fails():
    time, signal = tone({}, periods=3)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.thd_dbc(time, signal, 100e3, 5)


def test_integrated_white_noise():
    frequency = np.logspace(3, 7, 200)
    density = np.full_like(frequency, 100e-9)
    assert measure.integrated_noise(frequency, density, 1e3, 2e6) == pytest.approx(100e-9 * np.sqrt(2e6 - 1e3), rel=1e-3)


def test_noise_sweep_too_short_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.integrated_noise(frequency, np.ones_like(frequency), 1e3, 2e6)


def test_settle_time_of_a_decay():
    time = np.linspace(0, 10e-6, 10001)
    signal = 2.3 - 2.3 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)
    expected = 0.5e-6 * np.log(2.3 / 0.01)
    assert measure.settle_time(time, signal, 1e-6, 0.01, 2.3) == pytest.approx(expected, rel=2e-3)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, time * 1e6, 0.0, 0.01, 2.0)


def test_overshoot_of_a_second_order_step():
    time = np.linspace(0, 20e-6, 20001)
    zeta = 1 / (2 * 0.7071)
    wn = 2 * np.pi * 1e6
    wd = wn * np.sqrt(1 - zeta**2)
    after = np.clip(time - 2e-6, 0, None)
    response = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * after))
    signal = 1.8 + 0.05 * response
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(time, signal, 2e-6) == pytest.approx(expected, abs=0.05)


def test_overshoot_of_a_falling_step():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 2e-6, 1.8, 1.75 + 0.05 * np.exp(-(time - 2e-6) / 1e-6))
    assert measure.overshoot_pct(time, signal, 2e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [[52.0, 47.5, 61.0], [61.0, 47.5, 52.0]])
def test_worst_of_a_lower_limit_is_the_lowest(values):
    assert measure.worst(values, "min") == 47.5


@pytest.mark.parametrize("values", [[-48.0, -41.5, -55.0], [-55.0, -41.5, -48.0]])
def test_worst_of_an_upper_limit_is_the_highest(values):
    assert measure.worst(values, "max") == -41.5


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


def test_trim_picks_nearest_code():
    codes = list(range(32))
    f0 = [0.5 + 0.03 * code for code in codes]
    assert measure.pick_trim_code(codes, f0, 1.0) == (17, pytest.approx(1.01))


def test_trim_picks_nearest_code_in_any_order():
    codes = list(range(31, -1, -1))
    f0 = [0.5 + 0.03 * code for code in codes]
    assert measure.pick_trim_code(codes, f0, 0.95)[0] == 15


def test_trim_with_f0_falling_fails():
    codes = list(range(32))
    f0 = [0.5 + 0.03 * code for code in codes]
    f0[20] = f0[18]
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.pick_trim_code(codes, f0, 1.0)


def test_trim_reads_operating_points():
    from musbiquad import trim

    log = "noise\ntrim_op 0 -0.0112 2.1e-4\ntrim_op 1 0.004 2.3e-4\nmore noise\n"
    assert trim.operating_points(log) == {0: (-0.0112, 2.1e-4), 1: (0.004, 2.3e-4)}


def test_trim_refuses_an_unparsed_operating_point_line():
    from musbiquad import trim

    with pytest.raises(trim.TrimError, match="unparsed"):
        trim.operating_points("trim_op 3 0.01\n")


def tracked(taus, level=2.3, start=2e-6, period=4e-6, reset=100e-9, step=1e-9):
    """Track control and sampled voltage for one exponential charge per tau."""
    time = np.arange(0, start + len(taus) * period, step)
    control = np.zeros_like(time)
    sampled = np.zeros_like(time)
    closes = []
    for number, tau in enumerate(taus):
        close = start + number * period + reset
        phase = (time >= close) & (time < start + (number + 1) * period - 5e-9)
        control[phase] = 1.0
        sampled[phase] = level * (1 - np.exp(-(time[phase] - close) / tau))
        closes.append(close)
    return time, control, sampled, closes


LSB = 3.3 / 4096


def test_track_windows_of_exponential_charges():
    taus = [100e-9, 200e-9, 150e-9]
    time, control, sampled, _ = tracked(taus)
    windows = measure.track_windows(time, control, sampled, 2.3, LSB)
    expected = [tau * np.log(2.3 / LSB) for tau in taus]
    assert windows == pytest.approx(expected, abs=2e-9)


def test_switch_edges_at_half_swing():
    time, control, _, closes = tracked([100e-9, 100e-9])
    assert measure.switch_edges(time, control) == pytest.approx(closes, abs=1e-9)
    assert len(measure.switch_edges(time, control, rising=False)) == 2


def test_track_window_that_rings_counts_its_last_excursion():
    time, control, sampled, closes = tracked([100e-9])
    ring = (time > closes[0] + 1.2e-6) & (time < closes[0] + 1.3e-6)
    sampled[ring] += 3 * LSB
    window = measure.track_windows(time, control, sampled, 2.3, LSB)[0]
    assert window == pytest.approx(1.3e-6, abs=2e-9)


def test_track_window_unsettled_at_the_switch_opening_fails():
    time, control, sampled, _ = tracked([100e-9, 2e-6])
    with pytest.raises(measure.MeasureError, match="sample 1 has not settled"):
        measure.track_windows(time, control, sampled, 2.3, LSB)


def test_track_window_settling_late_in_its_phase_fails():
    time, control, sampled, _ = tracked([100e-9, 400e-9])
    with pytest.raises(measure.MeasureError, match="too late"):
        measure.track_windows(time, control, sampled, 2.3, LSB)


def test_track_window_against_a_wrong_level_fails():
    time, control, sampled, _ = tracked([100e-9])
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.track_windows(time, control, sampled, 2.3 + 2 * LSB, LSB)


def test_track_windows_without_a_switching_control_fail():
    time, _, sampled, _ = tracked([100e-9])
    with pytest.raises(measure.MeasureError, match="never switches"):
        measure.track_windows(time, np.zeros_like(time), sampled, 2.3, LSB)


def test_track_windows_refuse_nan():
    time, control, sampled, _ = tracked([100e-9])
    sampled[5000] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.track_windows(time, control, sampled, 2.3, LSB)
