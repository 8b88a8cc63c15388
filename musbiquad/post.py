import os
import sys

import numpy as np

from . import measure, rawfile

VPP = 1.0
NOISE_BAND = (1e3, 2e6)
INPUT_STEP = 0.05
SETTLE_TOLERANCE = 0.01
THD_PERIODS = 5
ADC_SAMPLES = 2
ADC_CODES = 4096
RESET_TOLERANCE = 0.01


def _raw(name, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return rawfile.read_one(os.path.join(folder, name))


def _crossing_time(time, signal, level):
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        raise measure.MeasureError(f"the signal never reaches {level:g}")
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def ac():
    plot = _raw("ac.raw")
    frequency = plot["frequency"].real
    lp = plot["v(lp)"]
    f0, q, _, delay = measure.fit_lowpass(frequency, lp)
    return {
        "lp_f0_mhz": f0 / 1e6,
        "lp_q": q,
        "lp_delay_ns": delay * 1e9,
        "lp_gain_db": measure.gain_db_at(frequency, lp, 10e3),
        "bp_f0_mhz": measure.fit_bandpass_peak(frequency, plot["v(bp)"]) / 1e6,
    }


def halves():
    plot = _raw("halves.raw")
    frequency = plot["frequency"].real
    figures = {}
    for half in ("a", "b"):
        # int2's capacitor voltage is the half's low-pass current over gm; half b is inverted
        state = plot[f"v(xdut.x2{half})"]
        state = state * np.sign(state[0].real)
        f0, q, _, _ = measure.fit_lowpass(frequency, state)
        figures[f"f0_{half}_mhz"] = f0 / 1e6
        figures[f"q_{half}"] = q
    figures["f0_ratio"] = figures["f0_a_mhz"] / figures["f0_b_mhz"]
    return figures


def tone_frequency(plot):
    """The tone's frequency, which the deck carries as the dc level of v(tone)."""
    tone = plot["v(tone)"].real
    frequency = float(np.mean(tone))
    if not (np.all(np.isfinite(tone)) and frequency > 0):
        raise measure.MeasureError("v(tone) holds no positive frequency")
    if np.ptp(tone) > 1e-6 * frequency:
        raise measure.MeasureError("v(tone) moves, so it holds no one frequency")
    return frequency


def thd(folder=None):
    plot = _raw("thd.raw", folder)
    time = plot["time"].real
    frequency = tone_frequency(plot)
    return {"thd_dbc": measure.thd_dbc(time, plot["v(lp)"].real, frequency, THD_PERIODS),
            "tone_khz": frequency / 1e3}


def noise(folder=None, name="noise.raw"):
    plot = _raw(name, folder)
    frequency = plot["frequency"].real
    density = np.abs(plot["onoise_spectrum"])
    vn = measure.integrated_noise(frequency, density, *NOISE_BAND)
    signal_rms = VPP / (2 * np.sqrt(2))
    return {"vn_uv": vn * 1e6, "dr_db": 20 * np.log10(signal_rms / vn)}


def settle_after_enable(name, folder=None, signal="v(lp)", tolerance=SETTLE_TOLERANCE):
    """Time from the en edge until the signal stays within tolerance of its
    final value (the mean of its last 1 us), its final value and its level
    just before the edge."""
    plot = _raw(name, folder)
    time = plot["time"].real
    en = plot["v(en)"].real
    values = plot[signal].real
    edge = _crossing_time(time, en, 0.5 * en.max())
    if edge <= time[0]:
        raise measure.MeasureError(f"{name}: en is high from the start, so it has no edge")
    final = float(np.mean(values[time >= time[-1] - 1e-6]))
    return measure.settle_time(time, values, edge, tolerance, final), final, float(values[time < edge][-1])


def wake(folder=None):
    figures = {}
    for name, suffix in (("wake.raw", ""), ("wake_low.raw", "_low")):
        settle, final, start = settle_after_enable(name, folder)
        figures[f"settle{suffix}_us"] = settle * 1e6
        figures[f"lp_final{suffix}_v"] = final
        figures[f"lp_off{suffix}_v"] = start
    return figures


def step():
    plot = _raw("step.raw")
    time = plot["time"].real
    lp = plot["v(lp)"].real
    start = time[np.nonzero(time >= 2e-6)[0][0]]
    return {
        "overshoot_pct": measure.overshoot_pct(time, lp, start),
        "step_gain": (lp[-1] - lp[time < start][-1]) / INPUT_STEP,
    }


def adc_samples(name, folder=None, samples=ADC_SAMPLES):
    """Each sample's window, from the switch closing until the capacitor
    stays within 1 LSB of lp's level in the 1 us before the first sample,
    each sample's overshoot of lp above that level, the level and the LSB."""
    plot = _raw(name, folder)
    time = plot["time"].real
    lp = plot["v(lp)"].real
    sampled = plot["v(sampled)"].real
    track = plot["v(track)"].real
    lsb = np.mean(plot["v(vdd)"].real) / ADC_CODES
    closes = measure.switch_edges(time, track)
    if len(closes) != samples:
        raise measure.MeasureError(f"{name}: {len(closes)} samples where {samples} were expected")

    # lp must be flat before the first sample, or its level is no reference
    before = (time >= closes[0] - 1e-6) & (time < closes[0])
    if time[0] > closes[0] - 1e-6 or np.count_nonzero(before) < 10:
        raise measure.MeasureError(f"{name}: less than 1 us of lp before the first sample")
    if np.ptp(lp[before]) > 0.25 * lsb:
        raise measure.MeasureError(f"{name}: lp moves {np.ptp(lp[before]) * 1e3:.3f} mV in the 1 us before the first sample")
    level = float(np.mean(lp[before]))

    for number, close in enumerate(closes):
        start = sampled[time < close][-1]
        if abs(start) > RESET_TOLERANCE:
            raise measure.MeasureError(f"{name}: the capacitor holds {start:.3f} V as sample {number} starts, not reset")
    windows = measure.track_windows(time, track, sampled, level, lsb)
    overshoots = measure.track_overshoots(time, track, lp, level)
    return windows, overshoots, level, float(lsb)


def sample_windows(name, folder=None, samples=ADC_SAMPLES):
    """Each sample's window, the highest overshoot of lp over the samples
    and lp's level."""
    windows, overshoots, level, _ = adc_samples(name, folder, samples)
    return windows, max(overshoots), level


def step_change_pct(coarse, fine, floor):
    """Change of a figure from the run at the bench's step to the run at
    half of it, in % of the larger reading, taken as at least floor."""
    if not (np.isfinite(coarse) and np.isfinite(fine)):
        raise measure.MeasureError("a figure to compare across steps is not finite")
    if not floor > 0:
        raise measure.MeasureError("the floor of a step change must be positive")
    return float(100 * abs(fine - coarse) / max(abs(coarse), abs(fine), floor))


def adc(folder=None):
    figures = {}
    changes = {"window": [], "overshoot": []}
    for side, suffix in (("high", ""), ("low", "_low")):
        windows, overshoots, level, lsb = adc_samples(f"adc{suffix}.raw", folder)
        figures[f"window_{side}_ns"] = measure.worst(windows, "max") * 1e9
        figures[f"overshoot_{side}_mv"] = max(overshoots) * 1e3
        figures[f"lp_{side}_v"] = level

        # the first sample again at half the step. an overshoot within 1 lsb
        # is no more than the window resolves, so changes are taken against
        # at least 1 lsb, and a window's against at least 1 ns
        (window_half,), (overshoot_half,), level_half, _ = adc_samples(f"adc{suffix}_half.raw", folder, samples=1)
        if abs(level_half - level) > lsb:
            raise measure.MeasureError(f"lp sits at {level:.4f} V in the {side} run and at {level_half:.4f} V at half the step")
        changes["window"].append(step_change_pct(windows[0], window_half, 1e-9))
        changes["overshoot"].append(step_change_pct(overshoots[0], overshoot_half, lsb))

    figures["window_ns"] = max(figures["window_high_ns"], figures["window_low_ns"])
    figures["overshoot_mv"] = max(figures["overshoot_high_mv"], figures["overshoot_low_mv"])
    figures["window_step_change_pct"] = measure.worst(changes["window"], "max")
    figures["overshoot_step_change_pct"] = measure.worst(changes["overshoot"], "max")
    return figures


BENCHES = {"ac": ac, "halves": halves, "thd": thd, "noise": noise, "wake": wake, "step": step, "adc": adc}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m musbiquad.post {{{'|'.join(BENCHES)}}}\n")
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (measure.MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.stderr.write(f"{argv[1]}: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
