import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post, rawfile, spice, trim

AMPLITUDES_VPP = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
TONES_HZ = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3)
THD_LIMIT_DBC = -40
PERIODS = 5
POINTS_PER_PERIOD = 512
# the filter's own transient dies out within this time after the start
SETTLE_S = 10e-6
DENSITY_HZ = (1e3, 1e4, 1e5, 1e6, 1e7)
CORNERS = ("tt", "ss_cold", "ff_hot")


class RecordError(RuntimeError):
    pass


def corner_settings(folder):
    """vdd and vcm of a model bench run, from its header."""
    text = (Path(folder) / "header.spice").read_text()
    found = dict(re.findall(r"^\.param (vdd|vcm)=(\S+)$", text, re.M))
    if set(found) != {"vdd", "vcm"}:
        raise RecordError(f"{folder}/header.spice sets no vdd or vcm")
    return float(found["vdd"]), float(found["vcm"])


def tone_thd(folder, amplitude_vpp, tone, vdd, vcm, init):
    period = 1 / tone
    stop = max(SETTLE_S, 2 * period) + PERIODS * period
    step = period / POINTS_PER_PERIOD
    params = {"code": model.REFERENCE_CODE, "vdd": vdd, "vcm": vcm, "amp": amplitude_vpp / 2, "tone": tone}
    model.run_deck(folder, "tone", params, {"$STEP": f"{step:.6g}", "$STOP": f"{stop:.6g}"}, None, None, init)
    plot = rawfile.read_one(Path(folder) / "tone.raw")
    return measure.thd_dbc(plot["time"].real, plot["v(lp)"].real, tone, PERIODS)


def density(path, at):
    plot = rawfile.read_one(path)
    frequency = plot["frequency"].real
    values = np.abs(plot["onoise_spectrum"])
    if frequency[0] > at[0] * 1.001 or frequency[-1] < at[-1] * 0.999:
        raise RecordError(f"{path} does not cover {at[0]:g} to {at[-1]:g} Hz")
    return [float(np.interp(np.log10(point), np.log10(frequency), values)) for point in at]


def record(spec, work):
    """THD over amplitude and tone, and the noise density, of the model at
    each corner, with the card that the model bench derived there."""
    init = f"osdi {trim.ROOT}/build/model/musbiquad.osdi\n" + trim.SPICEINIT
    results = {}
    for corner in CORNERS:
        bench = Path(spec) / "model" / corner
        if not (bench / model.CARD).exists():
            raise RecordError(f"{bench} holds no {model.CARD}: the model bench did not finish there")
        folder = Path(work) / corner
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(bench / model.CARD, folder / model.CARD)
        vdd, vcm = corner_settings(bench)
        amplitude = {vpp: tone_thd(folder, vpp, 100e3, vdd, vcm, init) for vpp in AMPLITUDES_VPP}
        tone = {hz: tone_thd(folder, 1.0, hz, vdd, vcm, init) for hz in TONES_HZ}
        model.run_deck(folder, "spectrum", {"code": model.REFERENCE_CODE, "vdd": vdd, "vcm": vcm}, {}, None, None,
                       init)
        noise = {
            "model": density(folder / "spectrum.raw", DENSITY_HZ),
            "transistor": density(bench / "noise.raw", DENSITY_HZ),
            "model_uv": post.noise(folder, "spectrum.raw")["vn_uv"],
            "transistor_uv": post.noise(bench, "noise.raw")["vn_uv"],
        }
        results[corner] = {"amplitude": amplitude, "tone": tone, "noise": noise}
    return results


def _mark(value):
    return f"**{value:.1f}**" if value > THD_LIMIT_DBC else f"{value:.1f}"


def write(results, out):
    lines = [
        "<!-- written by make model-records (python3 -m musbiquad.model_records) from the model bench's cards; do not edit -->",
        "",
        "# Model records",
        "",
        "These records come from the Verilog-A model (`model/musbiquad.va`) at code 16, with the parameters that the "
        "model bench derived at each corner from block runs of the extracted core and the schematic's other blocks. "
        "The model's only nonlinearity is the input stage's static polynomial, so its THD leaves out the core's own "
        "distortion and reads lower than the thd bench on the transistors. Figures above "
        f"the specification's {THD_LIMIT_DBC} dBc are in bold.",
        "",
        "## THD over amplitude, 100 kHz",
        "",
        "| Input, Vpp | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for vpp in AMPLITUDES_VPP:
        lines.append(f"| {vpp:g} | " + " | ".join(_mark(results[c]["amplitude"][vpp]) for c in CORNERS) + " |")
    lines += ["", "## THD over frequency, 1 Vpp", "", "| Tone, kHz | " + " | ".join(CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for hz in TONES_HZ:
        lines.append(f"| {hz / 1e3:g} | " + " | ".join(_mark(results[c]["tone"][hz]) for c in CORNERS) + " |")
    lines += ["", "## Output noise density", "",
              "Density at lp in nV/rtHz, the model against the whole filter's .noise (transistors) at code 16, and the "
              "noise integrated from 1 kHz to 2 MHz in uV rms.", "",
              "| Frequency | " + " | ".join(f"{c} model | {c} transistors" for c in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    for index, hz in enumerate(DENSITY_HZ):
        cells = []
        for corner in CORNERS:
            noise = results[corner]["noise"]
            cells += [f"{noise['model'][index] * 1e9:.0f}", f"{noise['transistor'][index] * 1e9:.0f}"]
        label = f"{hz / 1e6:g} MHz" if hz >= 1e6 else f"{hz / 1e3:g} kHz"
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    cells = []
    for corner in CORNERS:
        noise = results[corner]["noise"]
        cells += [f"{noise['model_uv']:.0f}", f"{noise['transistor_uv']:.0f}"]
    lines.append("| 1 kHz to 2 MHz, uV | " + " | ".join(cells) + " |")

    misses = [f"{c} at {vpp:g} Vpp, 100 kHz ({results[c]['amplitude'][vpp]:.1f} dBc)"
              for c in CORNERS for vpp in AMPLITUDES_VPP if results[c]["amplitude"][vpp] > THD_LIMIT_DBC]
    misses += [f"{c} at 1 Vpp, {hz / 1e3:g} kHz ({results[c]['tone'][hz]:.1f} dBc)"
               for c in CORNERS for hz in TONES_HZ if results[c]["tone"][hz] > THD_LIMIT_DBC]
    lines += ["", "## Misses", ""]
    if misses:
        lines.append(f"THD exceeds {THD_LIMIT_DBC} dBc at: " + ", ".join(misses) + ".")
    else:
        lines.append(f"No recorded point exceeds {THD_LIMIT_DBC} dBc.")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: python3 -m musbiquad.model_records SPEC_FOLDER WORK_FOLDER OUT.md\n")
        return 2
    try:
        results = record(argv[1], argv[2])
    except (RecordError, model.ModelError, spice.SpiceError, measure.MeasureError, rawfile.RawFileError,
            OSError) as error:
        sys.stderr.write(f"model records: {error}\n")
        return 1
    write(results, argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
