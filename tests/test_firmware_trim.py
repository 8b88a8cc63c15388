import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from musbiquad import firmware_trim, measure

CASES = Path(__file__).parent / "cases"
LSB = 3.3 / 4096
TONE = firmware_trim.TONE_HZ
TRACK = 0.25e-6
TARGET = 0.2151


def capacitor(schedule_lp, levels, step=1e-9, hold=200e-9, track=TRACK):
    """Switch control and capacitor voltage of an adc that settles at once
    to each level over its track phase and holds it after."""
    time = np.arange(0, schedule_lp[-1] + hold, step)
    control = np.zeros_like(time)
    sampled = np.zeros_like(time)
    for instant, level in zip(schedule_lp, levels):
        phase = (time >= instant - track) & (time < instant)
        control[phase] = 1.0
        sampled[phase] = level
        held = (time >= instant) & (time < instant + hold / 2)
        sampled[held] = level
    return time, control, sampled


def instants(count=4, spacing=None):
    spacing = spacing or firmware_trim.conversion_spacing(TRACK)
    return 10e-6 + spacing * np.arange(count)


# schedule

@pytest.mark.parametrize("track", [0.1e-6, 0.25e-6, 2e-6])
def test_conversions_step_the_tone_by_a_quarter_period(track):
    spacing = firmware_trim.conversion_spacing(track)
    period = 1 / TONE
    assert spacing >= firmware_trim.RESET_S + firmware_trim.GAP_S + track + firmware_trim.CONVERSION_S
    assert (spacing / period) % 1 == pytest.approx(0.25)
    assert spacing - period < firmware_trim.RESET_S + firmware_trim.GAP_S + track + firmware_trim.CONVERSION_S


def test_the_input_is_converted_after_the_last_lp_conversion():
    schedule = firmware_trim.Schedule(2e-6, 5e-6, with_input=True)
    assert schedule.lp[0] == pytest.approx(firmware_trim.ENABLE_S + 5e-6 + 2e-6)
    assert schedule.input[0] - firmware_trim.INPUT_TRACK_S > schedule.lp[-1] + firmware_trim.CONVERSION_S
    starts, ends = schedule.resets()
    closes = np.sort(np.concatenate([schedule.lp_instants() - 2e-6, schedule.input_instants() - firmware_trim.INPUT_TRACK_S]))
    assert np.all(ends < closes) and np.all(starts < ends)
    assert np.all(closes[1:] - ends[1:] < closes[1:] - starts[1:])
    assert schedule.stop > schedule.input_held > schedule.lp_held


@pytest.mark.parametrize("with_input", [True, False])
def test_the_held_conversions_follow_the_tone_held_at_a_trough(with_input):
    track = 0.25e-6
    schedule = firmware_trim.Schedule(track, 5e-6, with_input)
    last = schedule.input[-1] if with_input else schedule.lp[-1]
    assert schedule.hold >= last + firmware_trim.CONVERSION_S
    assert schedule.hold - last - firmware_trim.CONVERSION_S < 1 / TONE
    assert math.sin(2 * math.pi * TONE * schedule.hold) == pytest.approx(-1)
    assert schedule.lp_held - track == pytest.approx(schedule.hold + firmware_trim.HELD_SETTLE_S)
    assert len(schedule.lp_instants()) == firmware_trim.SAMPLES + 1
    assert len(schedule.input_instants()) == (firmware_trim.SAMPLES + 1 if with_input else 0)


def test_a_trough_already_reached_is_kept():
    trough = 3.75 / TONE
    assert firmware_trim.first_trough(trough) == pytest.approx(trough)
    assert firmware_trim.first_trough(trough + 1e-9) == pytest.approx(trough + 1 / TONE)
    assert firmware_trim.first_trough(3.5 / TONE) == pytest.approx(trough)


def test_overlapping_phases_are_refused():
    with pytest.raises(firmware_trim.FirmwareTrimError, match="overlap"):
        firmware_trim.pwl([(1e-6, 3e-6), (2e-6, 4e-6)], "vtrack", "track")


# sampled-value reader

def test_samples_are_read_at_the_end_of_each_track_phase_and_quantised():
    levels = [1.80, 1.91, 1.8004, 1.69]
    times = instants()
    time, control, sampled = capacitor(times, levels)
    codes = firmware_trim.sampled_values(time, control, sampled, times, LSB)
    assert list(codes) == [round(level / LSB) for level in levels]
    assert codes.dtype.kind == "i"


def test_a_missing_sample_fails():
    times = instants()
    time, control, sampled = capacitor(times[:3], [1.8, 1.9, 1.7])
    with pytest.raises(measure.MeasureError, match="3 track phases where 4"):
        firmware_trim.sampled_values(time, control, sampled, times, LSB)


def test_a_sample_off_its_instant_fails():
    times = instants()
    time, control, sampled = capacitor(times, [1.8, 1.9, 1.7, 1.8])
    with pytest.raises(measure.MeasureError, match="not at"):
        firmware_trim.sampled_values(time, control, sampled, times + 20e-9, LSB)


def test_a_capacitor_that_is_not_reset_fails():
    times = instants()
    time, control, sampled = capacitor(times, [1.8, 1.9, 1.7, 1.8])
    sampled[(time > times[0] + 150e-9) & (control < 0.5)] = 1.8
    with pytest.raises(measure.MeasureError, match="not reset"):
        firmware_trim.sampled_values(time, control, sampled, times, LSB)


def test_a_capacitor_that_droops_fails():
    times = instants()
    time, control, sampled = capacitor(times, [1.8, 1.9, 1.7, 1.8])
    droop = (time >= times[1]) & (time < times[1] + 100e-9)
    sampled[droop] = 1.9 - 1e5 * (time[droop] - times[1])
    with pytest.raises(measure.MeasureError, match="does not hold sample 1"):
        firmware_trim.sampled_values(time, control, sampled, times, LSB)


def test_a_record_that_ends_before_the_hold_fails():
    times = instants()
    time, control, sampled = capacitor(times, [1.8, 1.9, 1.7, 1.8])
    keep = time < times[-1] + 10e-9
    with pytest.raises(measure.MeasureError, match="ends before"):
        firmware_trim.sampled_values(time[keep], control[keep], sampled[keep], times, LSB)


def test_a_switch_that_never_closes_fails():
    times = instants()
    time, _, sampled = capacitor(times, [1.8, 1.9, 1.7, 1.8])
    with pytest.raises(measure.MeasureError, match="never switches"):
        firmware_trim.sampled_values(time, np.zeros_like(time), sampled, times, LSB)


# amplitude and phase from samples

@pytest.mark.parametrize("phase", [-150.0, -90.0, 0.0, 37.0, 179.0])
def test_quadrature_samples_give_amplitude_phase_and_mean(phase):
    times = instants()
    values = 2234 + 135 * np.cos(2 * np.pi * TONE * times + np.radians(phase))
    amplitude, fitted, mean = firmware_trim.tone_fit(times, values, TONE)
    assert amplitude == pytest.approx(135, rel=1e-9)
    assert (fitted - phase + 180) % 360 - 180 == pytest.approx(0, abs=1e-7)
    assert mean == pytest.approx(2234)


def test_quantised_samples_keep_the_amplitude_within_half_an_lsb():
    times = instants()
    for phase in np.linspace(0, 90, 7):
        values = np.round(2234.3 + 135 * np.cos(2 * np.pi * TONE * times + np.radians(phase)))
        amplitude, _, _ = firmware_trim.tone_fit(times, values, TONE)
        assert abs(amplitude - 135) <= 0.5


def test_samples_a_whole_period_apart_fail():
    times = 10e-6 + 3 / TONE * np.arange(4)
    with pytest.raises(measure.MeasureError, match="spread"):
        firmware_trim.tone_fit(times, np.full(4, 2000.0), TONE)


def test_too_few_or_unfinished_samples_fail():
    times = instants()
    with pytest.raises(measure.MeasureError, match="three or more"):
        firmware_trim.tone_fit(times[:2], [1.0, 2.0], TONE)
    with pytest.raises(measure.MeasureError, match="not finite"):
        firmware_trim.tone_fit(times, [1.0, np.nan, 2.0, 1.0], TONE)


@pytest.mark.parametrize("capacitance", [2e-12, 8e-12])
def test_ngspice_samples_of_known_tones_give_their_ratio_and_lag(tmp_path, capacitance):
    schedule = firmware_trim.Schedule(0.25e-6, 1e-6, with_input=True)
    (tmp_path / "schedule.inc").write_text(firmware_trim.schedule_include(schedule, 16, capacitance))
    deck = (CASES / "sampler.sp").read_text().replace("$STOP", f"{schedule.stop:.9g}")
    (tmp_path / "sampler.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sampler.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    samples, lsb = firmware_trim.read_samples(tmp_path / "tone.raw", schedule)
    assert lsb == pytest.approx(3.3 / 4096)
    lp, lp_phase, lp_mean = firmware_trim.tone_fit(schedule.lp, samples["lp"], TONE)
    source, in_phase, in_mean = firmware_trim.tone_fit(schedule.input, samples["in"], TONE)
    # in's amplitude drops across the fixture's 1 kohm and the switch into the capacitor
    omega = 2 * np.pi * TONE
    assert source * lsb == pytest.approx(0.5 / math.hypot(1, omega * 1.5e3 * capacitance), rel=2e-3)
    assert lp / source == pytest.approx(0.2 * math.hypot(1, omega * 1.5e3 * capacitance)
                                        / math.hypot(1, omega * 500 * capacitance), rel=5e-3)
    assert lp_mean * lsb == pytest.approx(1.8, abs=lsb)
    assert samples["lp_held"] * lsb == pytest.approx(1.675, abs=lsb)
    assert samples["in_held"] * lsb == pytest.approx(1.3, abs=lsb)
    gain = firmware_trim.held_gain({"lp": samples["lp_held"], "in": samples["in_held"]}, {"lp": lp_mean, "in": in_mean})
    assert gain == pytest.approx(0.25, rel=5e-3)
    # in lags its source by the 1.5 kohm and the capacitor of the track phase, lp by 500 ohm and the capacitor
    expected = 60 - math.degrees(math.atan(omega * 1.5e3 * capacitance) - math.atan(omega * 500 * capacitance))
    assert (in_phase - lp_phase) % 360 == pytest.approx(expected, abs=0.5)


def test_the_gain_is_the_step_of_lp_over_the_step_of_in():
    gain = firmware_trim.held_gain({"lp": 2764.0, "in": 2854.0}, {"lp": 2219.5, "in": 2234.0})
    assert gain == pytest.approx(544.5 / 620)


def test_an_input_that_is_not_held_away_from_its_mean_fails():
    with pytest.raises(measure.MeasureError, match="does not move"):
        firmware_trim.held_gain({"lp": 2764.0, "in": 2234.0}, {"lp": 2219.5, "in": 2234.0})


def test_lp_that_steps_against_in_fails():
    with pytest.raises(measure.MeasureError, match="moves"):
        firmware_trim.held_gain({"lp": 2000.0, "in": 2854.0}, {"lp": 2219.5, "in": 2234.0})


# search

def plant(offset=0.0):
    """Ratio of a filter whose f0 goes as (code + 2)^0.45, read an octave
    above 1 MHz."""
    def ratio(code):
        f0 = 0.944e6 * ((code + 2) / 18) ** 0.45 * (1 + offset)
        return 0.2245 * (f0 / 1e6) ** 1.95
    return ratio


def nearest(read, target):
    return min(firmware_trim.CODES, key=lambda code: abs(math.log(read(code) / target)))


@pytest.mark.parametrize("offset", [-0.25, -0.1, -0.03, 0.0, 0.02, 0.06, 0.15, 0.3])
def test_the_search_picks_the_code_nearest_the_target(offset):
    read = plant(offset)
    calls = []

    def counted(code):
        calls.append(code)
        return read(code)

    code, readings = firmware_trim.search(counted, TARGET)
    assert code == nearest(read, TARGET)
    assert len(calls) == len(set(calls)) == len(readings)
    assert len(calls) <= firmware_trim.MAX_TRANSIENTS


def test_every_code_of_a_plant_gives_itself_back():
    read = plant()
    for wanted in firmware_trim.CODES:
        target = read(wanted)
        code, readings = firmware_trim.search(read, target)
        assert code == wanted
        assert len(readings) == (6 if wanted == 31 else 5)


def test_a_plant_that_never_reaches_the_target_gets_the_top_code():
    code, readings = firmware_trim.search(plant(-0.5), TARGET)
    assert code == 31
    assert 30 in readings and 31 in readings


def test_a_plant_above_the_target_everywhere_gets_code_0():
    code, _ = firmware_trim.search(plant(2.0), TARGET)
    assert code == 0


def test_a_reading_that_falls_with_code_fails():
    def read(code):
        return plant()(code) * (0.5 if code == 23 else 1.0)

    with pytest.raises(firmware_trim.FirmwareTrimError, match="falls"):
        firmware_trim.search(read, plant()(25))


def test_a_reading_that_is_not_a_number_fails():
    with pytest.raises(firmware_trim.FirmwareTrimError, match="reads nan"):
        firmware_trim.search(lambda code: float("nan"), TARGET)


def test_a_search_beyond_its_transients_fails():
    with pytest.raises(firmware_trim.FirmwareTrimError, match="more than 3"):
        firmware_trim.search(plant(), TARGET, limit=3)


# ac figures at f0 = 1 MHz

def butterworth_rows(codes, step=0.02):
    rows = {}
    for code in codes:
        f0 = 1e6 * (1 + step) ** (code - 19.4)
        x = firmware_trim.TONE_HZ / f0
        rows[code] = {"f0": f0, "ratio": 1 / math.sqrt(1 + x**4), "lag": 0.0}
    return rows


def test_the_ratio_at_1_mhz_is_interpolated_between_the_codes_either_side():
    ratio, _, slope = firmware_trim.at_target(butterworth_rows([18, 19, 20]))
    assert ratio == pytest.approx(1 / math.sqrt(17), rel=1e-3)
    assert slope == pytest.approx(2 * 16 / 17, rel=0.02)


def test_the_code_step_is_the_larger_one_to_a_neighbour():
    rows = {17: {"f0": 0.96e6}, 18: {"f0": 0.99e6}, 19: {"f0": 1.03e6}}
    assert firmware_trim.code_step_pct(rows, 18) == pytest.approx(100 * (1.03 / 0.99 - 1))
    assert firmware_trim.code_step_pct(rows, 19) == pytest.approx(100 * (1.03 / 0.99 - 1))
    with pytest.raises(firmware_trim.FirmwareTrimError, match="no neighbour"):
        firmware_trim.code_step_pct({18: {"f0": 0.99e6}}, 18)


def test_the_step_change_is_the_relative_move_of_the_reading():
    assert firmware_trim.step_change_pct(0.2, 0.203) == pytest.approx(1.5)
    assert firmware_trim.step_change_pct(0.2, 0.197) == pytest.approx(1.5)


def test_a_reading_that_is_not_positive_has_no_step_change():
    with pytest.raises(firmware_trim.FirmwareTrimError):
        firmware_trim.step_change_pct(0.2, 0.0)


def test_the_tone_deck_takes_its_stop_and_step():
    deck = firmware_trim.tone_deck(7.5e-6, 5e-9)
    assert "tran 2n 7.5e-06 0 5e-09" in deck
    assert "$" not in deck


def test_one_code_cannot_reach_1_mhz():
    with pytest.raises(firmware_trim.FirmwareTrimError, match="two codes"):
        firmware_trim.at_target(butterworth_rows([19]))


# constants from earlier runs

def write_runs(folder, ratios, windows=(1703.4, 1540.0, 1760.2), capacitance="2e-12", track=None):
    for corner, window in zip(firmware_trim.SIGNOFF_CORNERS, windows):
        path = folder / "adc" / "spec" / "adc" / f"{corner}_cadc_{capacitance}" / "post.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"window_high_ns = {window}\nwindow_ns = {window}\n")
    track = track or 0.25 * math.ceil(max(windows) / 250 - 1e-9)
    for corner, (ratio, slope) in ratios.items():
        path = folder / "corners" / "spec" / "firmware_trim" / f"{corner}_cadc_{capacitance}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"code = 18\nratio_1mhz = {ratio}\nratio_slope = {slope}\ntrack_us = {track}\n")


def test_constants_take_the_middle_of_the_runs_that_follow_f0(tmp_path):
    ratios = {"tt": (0.2233, 1.95), "ss_cold": (0.2208, 2.14), "ff_hot": (0.2276, 1.93), "saturated": (0.2004, 0.34)}
    write_runs(tmp_path, ratios)
    found = firmware_trim.constants(tmp_path, list(ratios), 2e-12)
    assert found["track_us"] == pytest.approx(2.0)
    assert found["cadc_pf"] == pytest.approx(2)
    assert found["target_ratio"] == pytest.approx(math.sqrt(0.2208 * 0.2276))
    assert found["runs_left_out"] == 1
    spread = 100 * ((found["target_ratio"] / 0.2208) ** (1 / 2.14) - 1)
    assert found["target_spread_pct"] == pytest.approx(max(spread, 100 * (1 - (found["target_ratio"] / 0.2276) ** (1 / 1.93))))


@pytest.mark.parametrize("windows, track", [((190.6, 210.9, 204.1), 0.25), ((12.0, 8.0, 10.0), 0.25),
                                             ((250.0, 200.0, 200.0), 0.25), ((180.0, 251.0, 200.0), 0.5),
                                             ((485.5, 468.0, 523.0), 0.75), ((523.0, 485.5, 468.0), 0.75)])
def test_the_track_time_is_the_longest_window_in_whole_steps_of_the_adc(tmp_path, windows, track):
    write_runs(tmp_path, {"tt": (0.2233, 1.95)}, windows, capacitance="8e-12")
    assert firmware_trim.track_time(tmp_path, 8e-12) == pytest.approx(track * 1e-6)
    assert firmware_trim.constants(tmp_path, ["tt"], 8e-12)["track_us"] == pytest.approx(track)


def test_constants_from_runs_of_another_capacitance_fail(tmp_path):
    write_runs(tmp_path, {"tt": (0.2233, 1.95)}, capacitance="2e-12")
    with pytest.raises(firmware_trim.FirmwareTrimError, match="had 2 pF, not 8 pF"):
        firmware_trim.constants(tmp_path, ["tt"], 8e-12)


def test_constants_from_runs_at_another_track_time_fail(tmp_path):
    write_runs(tmp_path, {"tt": (0.2233, 1.95)}, windows=(485.5, 468.0, 523.0), capacitance="8e-12", track=0.25)
    with pytest.raises(firmware_trim.FirmwareTrimError, match="tracked for 0.25 us, not the 0.75 us"):
        firmware_trim.constants(tmp_path, ["tt"], 8e-12)


def test_constants_without_a_named_run_fail(tmp_path):
    write_runs(tmp_path, {"tt": (0.2233, 1.95), "ss_cold": (0.2208, 2.14), "ff_hot": (0.2276, 1.93)})
    with pytest.raises(firmware_trim.FirmwareTrimError, match="ff_hot_low_supply"):
        firmware_trim.constants(tmp_path, ["tt", "ss_cold", "ff_hot", "ff_hot_low_supply"], 2e-12)


def test_a_run_folder_is_read_as_its_corner():
    assert firmware_trim.run_corner("ss_cold_passives_low_cadc_8e-12", 8e-12) == "ss_cold_passives_low"
    assert firmware_trim.run_corner("tt", 2e-12) == "tt"
    with pytest.raises(firmware_trim.FirmwareTrimError, match="had 2 pF"):
        firmware_trim.run_corner("tt", 8e-12)
    with pytest.raises(firmware_trim.FirmwareTrimError, match="unparsed"):
        firmware_trim.run_corner("tt_cadc_big", 8e-12)


def test_a_log_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 18\nratio_1mhz 0.2233\n")
    with pytest.raises(firmware_trim.FirmwareTrimError, match="unparsed line 'ratio_1mhz 0.2233'"):
        firmware_trim.figures_of(path)


def test_a_log_without_the_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": (0.2233, 1.95), "ss_cold": (0.2208, 2.14), "ff_hot": (0.2276, 1.93)})
    log = tmp_path / "corners" / "spec" / "firmware_trim" / "tt_cadc_2e-12" / "command.log"
    log.write_text("code = 18\nratio_slope = 1.9\ntrack_us = 2\n")
    with pytest.raises(firmware_trim.FirmwareTrimError, match="no ratio_1mhz"):
        firmware_trim.constants(tmp_path, ["tt", "ss_cold", "ff_hot"], 2e-12)


# table of constants per capacitance

def write_table(path, lines):
    path.write_text("# written by make firmware-constants\n" + "\n".join(lines) + "\n")
    return path


def test_the_table_of_the_project_states_2_and_8_pf():
    table = firmware_trim.read_constants()
    assert sorted(round(capacitance * 1e12, 6) for capacitance in table) == [2, 8]
    for track, target in table.values():
        assert track >= firmware_trim.TRACK_STEP_S
        assert (track / firmware_trim.TRACK_STEP_S) == pytest.approx(round(track / firmware_trim.TRACK_STEP_S))
        assert 0.1 < target < 0.5


def test_each_capacitance_gets_its_own_constants(tmp_path):
    path = write_table(tmp_path / "constants.csv", ["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out",
                                                    "8,0.75,0.2089,3.1,1", "2,0.25,0.2151,3.4,1"])
    table = firmware_trim.read_constants(path)
    assert firmware_trim.constants_for(2e-12, table) == pytest.approx((0.25e-6, 0.2151))
    assert firmware_trim.constants_for(8e-12, table) == pytest.approx((0.75e-6, 0.2089))
    with pytest.raises(firmware_trim.FirmwareTrimError, match="no constants for an adc of 5 pF"):
        firmware_trim.constants_for(5e-12, table)


@pytest.mark.parametrize("lines, message", [
    (["cadc_pf,track_us,target_ratio"], "columns"),
    (["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out"], "no capacitance"),
    (["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out", "2,0.25,x,3.4,1"], "unparsed"),
    (["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out", "2,0.25,0.2151,3.4"], "unparsed"),
    (["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out", "2,0,0.2151,3.4,1"], "positive"),
    (["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out", "2,0.25,0.2151,3.4,1", "2.0,0.5,0.22,1,0"], "twice"),
])
def test_a_garbled_table_fails(tmp_path, lines, message):
    with pytest.raises(firmware_trim.FirmwareTrimError, match=message):
        firmware_trim.read_constants(write_table(tmp_path / "constants.csv", lines))


def test_a_new_capacitance_starts_from_the_smallest_one(tmp_path):
    path = write_table(tmp_path / "constants.csv", ["cadc_pf,track_us,target_ratio,target_spread_pct,runs_left_out",
                                                    "5,0.5,0.2101,2.0,0", "2,0.25,0.2151,3.4,1"])
    firmware_trim.update_constants(8e-12, {"track_us": 0.75}, path)
    assert firmware_trim.read_constants(path)[8e-12] == pytest.approx((0.75e-6, 0.2151))
    firmware_trim.update_constants(8e-12, {"target_ratio": 0.2089}, path)
    firmware_trim.update_constants(2e-12, {"track_us": 0.5}, path)
    table = firmware_trim.read_constants(path)
    assert table[8e-12] == pytest.approx((0.75e-6, 0.2089))
    assert table[2e-12] == pytest.approx((0.5e-6, 0.2151))
    assert table[5e-12] == pytest.approx((0.5e-6, 0.2101))


def test_a_capacitance_without_a_row_to_start_from_fails(tmp_path):
    with pytest.raises(firmware_trim.FirmwareTrimError, match="no row to start"):
        firmware_trim.update_constants(8e-12, {"track_us": 0.75}, tmp_path / "constants.csv")


# parameters

def test_parameters_default_to_2_pf_and_read_the_bench_parameters():
    table = {2e-12: (0.25e-6, 0.2151), 8e-12: (0.75e-6, 0.2089)}
    assert firmware_trim.parameters({}, table) == pytest.approx((2e-12, 0.25e-6, firmware_trim.WAIT_S, 0.2151))
    assert firmware_trim.parameters({"SIGNOFF_CADC": "8e-12"}, table) == pytest.approx((8e-12, 0.75e-6, 5e-6, 0.2089))
    found = firmware_trim.parameters({"SIGNOFF_CADC": "8e-12", "SIGNOFF_TRACK_US": "1", "SIGNOFF_WAIT_US": "8"}, table)
    assert found == pytest.approx((8e-12, 1e-6, 8e-6, 0.2089))
    with pytest.raises(firmware_trim.FirmwareTrimError, match="no constants for an adc of 5 pF"):
        firmware_trim.parameters({"SIGNOFF_CADC": "5e-12"}, table)


@pytest.mark.parametrize("name", ["track_us", "wait_us", "cadc"])
@pytest.mark.parametrize("text", ["fast", "0", "-1", "nan"])
def test_a_bad_parameter_fails(name, text):
    with pytest.raises(firmware_trim.FirmwareTrimError, match=name):
        firmware_trim.parameters({f"SIGNOFF_{name.upper()}": text}, {2e-12: (0.25e-6, 0.2151)})
