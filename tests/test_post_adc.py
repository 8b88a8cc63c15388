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


def bench(taus, level, start=1.1e-6, period=2e-6, reset=25e-9, step=1e-9, stop=None):
    """The adc deck's vectors: lp at level, disturbed while it charges the capacitor."""
    stop = stop or start + len(taus) * period
    time = np.arange(0, stop, step)
    track = np.zeros_like(time)
    sampled = np.zeros_like(time)
    for number, tau in enumerate(taus):
        close = start + number * period + reset
        phase = (time >= close) & (time < start + (number + 1) * period - 5e-9)
        track[phase] = 1.0
        sampled[phase] = level * (1 - np.exp(-(time[phase] - close) / tau))
    lp = np.where(track > 0.5, sampled, level)
    return {"time": time, "v(lp)": lp, "v(sampled)": sampled, "v(track)": track, "v(vdd)": np.full_like(time, 3.3)}


def half(tau, level):
    """The first sample alone, its track phase cut at 1 us, as at half the step."""
    return bench([tau], level, step=0.5e-9, stop=2.205e-6)


def bump(vectors, at, height, width=20e-9):
    vectors["v(lp)"] = vectors["v(lp)"] + height * np.exp(-((vectors["time"] - at) / width) ** 2)
    return vectors


def run(folder, monkeypatch, high, low, high_half=None, low_half=None):
    write_raw(folder / "adc.raw", high)
    write_raw(folder / "adc_low.raw", low)
    write_raw(folder / "adc_half.raw", high_half or half(25e-9, high["v(lp)"][0]))
    write_raw(folder / "adc_low_half.raw", low_half or half(25e-9, low["v(lp)"][0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.adc()


def window_ns(tau, level):
    return tau * np.log(level / LSB) * 1e9


@pytest.mark.parametrize("high_taus, low_taus", [
    ([25e-9, 45e-9], [15e-9, 22e-9]),
    ([22e-9, 15e-9], [45e-9, 25e-9]),
])
def test_adc_windows_are_the_worst_samples(tmp_path, monkeypatch, high_taus, low_taus):
    figures = run(tmp_path, monkeypatch, bench(high_taus, 2.3), bench(low_taus, 1.3),
                  half(high_taus[0], 2.3), half(low_taus[0], 1.3))
    high = window_ns(max(high_taus), 2.3)
    low = window_ns(max(low_taus), 1.3)
    assert figures["window_high_ns"] == pytest.approx(high, abs=2)
    assert figures["window_low_ns"] == pytest.approx(low, abs=2)
    assert figures["window_ns"] == pytest.approx(max(high, low), abs=2)
    assert figures["lp_high_v"] == pytest.approx(2.3)
    assert figures["lp_low_v"] == pytest.approx(1.3)
    assert figures["window_step_change_pct"] < 1


def test_adc_with_a_sample_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="1 samples where 2"):
        run(tmp_path, monkeypatch, bench([25e-9], 2.3), bench([25e-9] * 2, 1.3))


def test_adc_with_lp_still_moving_before_the_first_sample_fails(tmp_path, monkeypatch):
    high = bench([25e-9] * 2, 2.3)
    high["v(lp)"] = high["v(lp)"] + np.where(high["time"] < 1.2e-6, 1e-3 * high["time"] / 1.2e-6, 0.0)
    with pytest.raises(measure.MeasureError, match="moves"):
        run(tmp_path, monkeypatch, high, bench([25e-9] * 2, 1.3))


def test_adc_with_a_lead_shorter_than_1_us_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="less than 1 us"):
        run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3, start=0.8e-6), bench([25e-9] * 2, 1.3))


def test_adc_with_the_capacitor_not_reset_fails(tmp_path, monkeypatch):
    low = bench([25e-9] * 2, 1.3)
    low["v(sampled)"] = np.where(low["v(track)"] > 0.5, low["v(sampled)"], 1.3)
    with pytest.raises(measure.MeasureError, match="not reset"):
        run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), low)


@pytest.mark.parametrize("missing", ["adc_half.raw", "adc_low_half.raw", "adc_low.raw"])
def test_adc_without_a_run_fails(tmp_path, monkeypatch, capsys, missing):
    run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), bench([25e-9] * 2, 1.3))
    (tmp_path / missing).unlink()
    assert post.main(["post", "adc"]) == 1
    assert missing in capsys.readouterr().err


def test_adc_with_a_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), bench([25e-9] * 2, 1.3))
    (tmp_path / "adc_low_half.raw").write_text("Title: adc\nNo. Points: many\n")
    assert post.main(["post", "adc"]) == 1
    assert capsys.readouterr().out == ""


def test_adc_overshoot_is_the_highest_excursion_above_lp(tmp_path, monkeypatch):
    high = bump(bench([25e-9] * 2, 2.3), 3.5e-6, 0.12)
    low = bump(bench([25e-9] * 2, 1.3), 1.5e-6, 0.05)
    figures = run(tmp_path, monkeypatch, high, low, half(25e-9, 2.3), bump(half(25e-9, 1.3), 1.5e-6, 0.05))
    assert figures["overshoot_high_mv"] == pytest.approx(120, abs=1)
    assert figures["overshoot_low_mv"] == pytest.approx(50, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(120, abs=1)


def test_adc_overshoot_of_a_response_that_stays_below_lp_is_zero(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), bench([25e-9] * 2, 1.3))
    assert figures["overshoot_mv"] == 0
    assert figures["overshoot_step_change_pct"] == 0


# the first sample against the same at half the step

@pytest.mark.parametrize("coarse_side", ["high", "low"])
def test_the_step_change_is_the_worse_of_the_two_sides(tmp_path, monkeypatch, coarse_side):
    runs = {"high": bump(bench([25e-9] * 2, 2.3), 1.5e-6, 0.300), "low": bump(bench([25e-9] * 2, 1.3), 1.5e-6, 0.200)}
    halves = {"high": bump(half(25e-9, 2.3), 1.5e-6, 0.303), "low": bump(half(25e-9, 1.3), 1.5e-6, 0.202)}
    # the coarse side reads 10 % low at its first sample, the other side 1 % low
    halves[coarse_side] = bump(half(25e-9, runs[coarse_side]["v(lp)"][0]), 1.5e-6, 0.300 if coarse_side == "high" else 0.200)
    runs[coarse_side] = bump(bench([25e-9] * 2, runs[coarse_side]["v(lp)"][0]), 1.5e-6, 0.270 if coarse_side == "high" else 0.180)
    figures = run(tmp_path, monkeypatch, runs["high"], runs["low"], halves["high"], halves["low"])
    assert figures["overshoot_step_change_pct"] == pytest.approx(10, abs=0.2)


def test_the_step_change_of_the_window_compares_the_first_samples(tmp_path, monkeypatch):
    # a later sample that differs does not count, the first sample 20 % slower or faster does
    figures = run(tmp_path, monkeypatch, bench([25e-9, 38e-9], 2.3), bench([25e-9] * 2, 1.3),
                  half(30e-9, 2.3), half(25e-9, 1.3))
    assert figures["window_step_change_pct"] == pytest.approx(100 * 5 / 30, abs=1)
    figures = run(tmp_path, monkeypatch, bench([30e-9, 25e-9], 2.3), bench([25e-9] * 2, 1.3),
                  half(25e-9, 2.3), half(25e-9, 1.3))
    assert figures["window_step_change_pct"] == pytest.approx(100 * 5 / 30, abs=1)


def test_a_half_step_run_at_another_level_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="half the step"):
        run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), bench([25e-9] * 2, 1.3), half(25e-9, 2.31))


def test_a_half_step_run_of_two_samples_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="2 samples where 1"):
        run(tmp_path, monkeypatch, bench([25e-9] * 2, 2.3), bench([25e-9] * 2, 1.3), bench([25e-9] * 2, 2.3))


@pytest.mark.parametrize("coarse, fine", [(300.0, 310.0), (310.0, 300.0)])
def test_a_step_change_is_taken_against_the_larger_reading(coarse, fine):
    assert post.step_change_pct(coarse, fine, 1.0) == pytest.approx(100 * 10 / 310)


def test_a_step_change_below_the_floor_is_taken_against_the_floor():
    assert post.step_change_pct(0.0, 0.2e-3, LSB) == pytest.approx(100 * 0.2e-3 / LSB)
    assert post.step_change_pct(0.0, 0.0, LSB) == 0


@pytest.mark.parametrize("coarse, fine, floor", [(float("nan"), 1.0, 1.0), (1.0, float("inf"), 1.0), (1.0, 2.0, 0.0)])
def test_a_step_change_of_a_bad_figure_fails(coarse, fine, floor):
    with pytest.raises(measure.MeasureError):
        post.step_change_pct(coarse, fine, floor)


def test_overshoots_are_read_for_each_track_phase():
    vectors = bump(bump(bench([25e-9] * 2, 2.3), 1.5e-6, 0.07), 3.5e-6, 0.02)
    overshoots = measure.track_overshoots(vectors["time"], vectors["v(track)"], vectors["v(lp)"], 2.3)
    assert overshoots == pytest.approx([0.07, 0.02], abs=1e-3)


def test_track_overshoot_without_a_track_phase_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.track_overshoots(time, np.zeros_like(time), np.ones_like(time), 1.0)


@pytest.mark.parametrize("tau", [40e-9, 80e-9])
def test_one_sample_window_from_a_named_folder(tmp_path, tau):
    write_raw(tmp_path / "stage_kick_high.raw", bench([tau], 2.3, start=1.1e-6, period=3.3e-6))
    windows, _, level = post.sample_windows("stage_kick_high.raw", tmp_path, samples=1)
    assert windows[0] * 1e9 == pytest.approx(window_ns(tau, 2.3), abs=3)
    assert level == pytest.approx(2.3)
    with pytest.raises(measure.MeasureError):
        post.sample_windows("stage_kick_high.raw", tmp_path, samples=4)
    with pytest.raises(OSError):
        post.sample_windows("stage_kick_low.raw", tmp_path, samples=1)
