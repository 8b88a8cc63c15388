import numpy as np
import pytest

from musbiquad import measure, post

LSB = 3.3 / 4096


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: adc", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def bench(taus, level, start=2e-6, period=4e-6, reset=100e-9, step=2e-9):
    """The adc deck's vectors: lp at level, disturbed while it charges the capacitor."""
    time = np.arange(0, start + len(taus) * period, step)
    track = np.zeros_like(time)
    sampled = np.zeros_like(time)
    for number, tau in enumerate(taus):
        close = start + number * period + reset
        phase = (time >= close) & (time < start + (number + 1) * period - 5e-9)
        track[phase] = 1.0
        sampled[phase] = level * (1 - np.exp(-(time[phase] - close) / tau))
    lp = np.where(track > 0.5, sampled, level)
    return {"time": time, "v(lp)": lp, "v(sampled)": sampled, "v(track)": track, "v(vdd)": np.full_like(time, 3.3)}


def run(folder, monkeypatch, high, low):
    write_raw(folder / "adc.raw", high)
    write_raw(folder / "adc_low.raw", low)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.adc()


def window_ns(tau, level):
    return tau * np.log(level / LSB) * 1e9


@pytest.mark.parametrize("high_taus, low_taus", [
    ([100e-9, 180e-9, 100e-9, 100e-9], [60e-9, 60e-9, 60e-9, 90e-9]),
    ([90e-9, 90e-9, 90e-9, 60e-9], [100e-9, 100e-9, 180e-9, 100e-9]),
])
def test_adc_windows_are_the_worst_samples(tmp_path, monkeypatch, high_taus, low_taus):
    figures = run(tmp_path, monkeypatch, bench(high_taus, 2.3), bench(low_taus, 1.3))
    high = window_ns(max(high_taus), 2.3)
    low = window_ns(max(low_taus), 1.3)
    assert figures["window_high_ns"] == pytest.approx(high, abs=3)
    assert figures["window_low_ns"] == pytest.approx(low, abs=3)
    assert figures["window_ns"] == pytest.approx(max(high, low), abs=3)
    assert figures["lp_high_v"] == pytest.approx(2.3)
    assert figures["lp_low_v"] == pytest.approx(1.3)


def test_adc_with_a_sample_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="3 samples"):
        run(tmp_path, monkeypatch, bench([100e-9] * 3, 2.3), bench([100e-9] * 4, 1.3))


def test_adc_with_lp_still_moving_before_the_first_sample_fails(tmp_path, monkeypatch):
    high = bench([100e-9] * 4, 2.3)
    high["v(lp)"] = high["v(lp)"] + np.where(high["time"] < 2e-6, 1e-3 * high["time"] / 2e-6, 0.0)
    with pytest.raises(measure.MeasureError, match="moves"):
        run(tmp_path, monkeypatch, high, bench([100e-9] * 4, 1.3))


def test_adc_with_the_capacitor_not_reset_fails(tmp_path, monkeypatch):
    low = bench([100e-9] * 4, 1.3)
    low["v(sampled)"] = np.where(low["v(track)"] > 0.5, low["v(sampled)"], 1.3)
    with pytest.raises(measure.MeasureError, match="not reset"):
        run(tmp_path, monkeypatch, bench([100e-9] * 4, 2.3), low)


def test_adc_without_the_low_run_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "adc.raw", bench([100e-9] * 4, 2.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "adc"]) == 1
    assert "adc_low.raw" in capsys.readouterr().err


def test_adc_with_a_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "adc.raw", bench([100e-9] * 4, 2.3))
    (tmp_path / "adc_low.raw").write_text("Title: adc\nNo. Points: many\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "adc"]) == 1
    assert capsys.readouterr().out == ""


def test_adc_overshoot_is_the_highest_excursion_above_lp(tmp_path, monkeypatch):
    high = bench([100e-9] * 4, 2.3)
    low = bench([100e-9] * 4, 1.3)
    bump = np.exp(-((high["time"] - 7.1e-6) / 20e-9) ** 2)
    high["v(lp)"] = high["v(lp)"] + 0.12 * bump
    low["v(lp)"] = low["v(lp)"] + 0.05 * np.exp(-((low["time"] - 11.1e-6) / 20e-9) ** 2)
    figures = run(tmp_path, monkeypatch, high, low)
    assert figures["overshoot_high_mv"] == pytest.approx(120, abs=1)
    assert figures["overshoot_low_mv"] == pytest.approx(50, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(120, abs=1)


def test_adc_overshoot_of_a_response_that_stays_below_lp_is_zero(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, bench([100e-9] * 4, 2.3), bench([100e-9] * 4, 1.3))
    assert figures["overshoot_mv"] == 0


def test_track_overshoot_without_a_track_phase_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.track_overshoot(time, np.zeros_like(time), np.ones_like(time), 1.0)


@pytest.mark.parametrize("tau", [150e-9, 250e-9])
def test_one_sample_window_from_a_named_folder(tmp_path, tau):
    write_raw(tmp_path / "stage_kick_high.raw", bench([tau], 2.3, start=1.1e-6, period=3.3e-6))
    windows, _, level = post.sample_windows("stage_kick_high.raw", tmp_path, samples=1)
    assert windows[0] * 1e9 == pytest.approx(window_ns(tau, 2.3), abs=3)
    assert level == pytest.approx(2.3)
    with pytest.raises(measure.MeasureError):
        post.sample_windows("stage_kick_high.raw", tmp_path, samples=4)
    with pytest.raises(OSError):
        post.sample_windows("stage_kick_low.raw", tmp_path, samples=1)
