import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from musbiquad import rawfile, record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 90
METADATA = {"Description": "drawn by doc/figures.py from the runs of make datasheet"}


def finish(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata=METADATA)
    plt.close(figure)


def tuning_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no code")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def tuning(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.2), sharex=True)
    for corner in CORNERS:
        curve = tuning_curve(runs / "trim" / "spec" / "trim" / corner / "tuning_curve.csv")
        top.plot(curve["code"], curve["f0_hz"] / 1e6, "o-", markersize=3, color=COLOURS[corner], label=corner)
        bottom.plot(curve["code"], curve["supply_ua"], "o-", markersize=3, color=COLOURS[corner], label=corner)
    top.axhspan(0.95, 1.05, color="0.9")
    top.set_ylabel("lp f0 (MHz)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("supply, active (uA)")
    bottom.set_xlabel("code")
    bottom.grid(True, alpha=0.3)
    finish(figure, out)


def bode(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.2), sharex=True)
    for corner in CORNERS:
        plot = rawfile.read_one(runs / "ac" / "spec" / "ac" / corner / "ac.raw")
        frequency = plot["frequency"].real
        lp = plot["v(lp)"]
        bp = plot["v(bp)"]
        top.semilogx(frequency, 20 * np.log10(np.abs(lp)), color=COLOURS[corner], label=f"lp {corner}")
        top.semilogx(frequency, 20 * np.log10(np.abs(bp)), "--", color=COLOURS[corner], label=f"bp {corner}")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(lp))), color=COLOURS[corner])
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(bp))), "--", color=COLOURS[corner])
    top.set_ylim(-60, 5)
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7, ncol=3)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    finish(figure, out)


def wake(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for name, style in (("wake.raw", "-"), ("wake_low.raw", "--")):
            plot = rawfile.read_one(runs / "wake" / "spec" / "wake" / corner / name)
            time = plot["time"].real * 1e6
            axis.plot(time, plot["v(lp)"].real, style, color=COLOURS[corner],
                      label=f"{corner}, in at vcm {'+' if name == 'wake.raw' else '-'} 0.5 V")
    plot = rawfile.read_one(runs / "wake" / "spec" / "wake" / "tt" / "wake.raw")
    axis.plot(plot["time"].real * 1e6, plot["v(en)"].real, color="0.5", label="en (tt)")
    axis.set_xlim(0, 8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    finish(figure, out)


def noise(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = rawfile.read_one(runs / "model" / "spec" / "model" / corner / "noise.raw")
        axis.loglog(plot["frequency"].real, np.abs(plot["onoise_spectrum"]) * 1e9, color=COLOURS[corner],
                    label=f"{corner}, transistors")
        plot = rawfile.read_one(runs / "records" / corner / "spectrum.raw")
        axis.loglog(plot["frequency"].real, np.abs(plot["onoise_spectrum"]) * 1e9, ":", color=COLOURS[corner],
                    label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise at lp (nV/rtHz)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, out)


def adc(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]), sharey=True)
    for axis, name, label in zip(axes, ("adc.raw", "adc_low.raw"), ("vcm + 0.5 V", "vcm - 0.5 V")):
        for corner in CORNERS:
            plot = rawfile.read_one(runs / "adc" / "spec" / "adc" / corner / name)
            time = plot["time"].real
            track = plot["v(track)"].real
            close = time[np.argmax(track > 0.5)]
            shown = (time > close - 50e-9) & (time < close + 400e-9)
            axis.plot((time[shown] - close) * 1e9, plot["v(lp)"].real[shown], color=COLOURS[corner],
                      label=f"lp, {corner}")
            axis.plot((time[shown] - close) * 1e9, plot["v(sampled)"].real[shown], ":", color=COLOURS[corner],
                      label=f"capacitor, {corner}")
        axis.set_title(f"input at {label}", fontsize=9)
        axis.set_xlabel("time from the switch closing (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    finish(figure, out)


def adc_capacitance(runs, out):
    values = record.read_values(runs / "adc_capacitance" / "spec" / "values.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for row, style, label in (("adc_window_high", "o-", "vcm + 0.5 V"), ("adc_window_low", "s--", "vcm - 0.5 V")):
        points = record.complete_sweep(record.sweep_points(values, row, "cadc"), record.ADC_CAPACITANCES_F,
                                       CORNERS, row)
        for corner in CORNERS:
            levels = record.ADC_CAPACITANCES_F
            axis.plot([level * 1e12 for level in levels], [points[(level, corner)] for level in levels], style,
                      markersize=4, color=COLOURS[corner], label=f"{corner}, lp at {label}")
    axis.axhline(250, color="0.5", linestyle=":", label="250 ns")
    axis.set_xlabel("sampling capacitance (pF)")
    axis.set_ylabel("window to 1 LSB of 12 bits (ns)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    finish(figure, out)


def thd_frequency(runs, out):
    values = record.read_values(runs / "thd_frequency" / "spec" / "values.csv")
    points = record.complete_sweep(record.sweep_points(values, "thd_100k", "ftone"), record.THD_TONES_HZ,
                                   CORNERS, "thd_100k")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.semilogx([tone / 1e3 for tone in record.THD_TONES_HZ], [points[(tone, corner)] for tone in record.THD_TONES_HZ],
                      "o-", markersize=4, color=COLOURS[corner], label=corner)
    axis.axhline(-40, color="0.5", linestyle=":", label="-40 dBc")
    axis.set_xlabel("tone (kHz)")
    axis.set_ylabel("THD of lp, 1 Vpp input (dBc)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, out)


PLOTS = {"tuning.png": tuning, "bode.png": bode, "wake.png": wake, "noise.png": noise, "adc.png": adc,
         "adc_capacitance.png": adc_capacitance, "thd_frequency.png": thd_frequency}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[3:]):
        sys.stderr.write(f"usage: python3 doc/figures.py RUNS_FOLDER DOC_FOLDER [{' '.join(PLOTS)}]\n")
        return 2
    runs, doc = Path(argv[1]), Path(argv[2])
    for name in argv[3:] or PLOTS:
        PLOTS[name](runs, doc / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
