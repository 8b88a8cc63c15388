import csv
import sys
import tomllib
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_values(path):
    """Rows of a values.csv that signoff leaves in its spec folder, as
    {(row, where): (value, unit, netlist)}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path} lacks the columns row, where, value, unit, netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: row {line['row']} at {line['where']} has no number: '{line['value']}'")
            values[(line["row"], line["where"])] = (value, line["unit"], line["netlist"])
    if not values:
        raise RecordError(f"{path} holds no figure")
    return values


def split_where(where):
    """'ss_cold vcm=1.7' into ('ss_cold', {'vcm': 1.7}), and 'tt sample 3'
    into ('tt', {'sample': 3.0})."""
    corner, *settings = where.split()
    parsed = {}
    while settings:
        setting = settings.pop(0)
        if setting == "sample" and settings:
            setting = "sample=" + settings.pop(0)
        name, _, value = setting.partition("=")
        try:
            parsed[name] = float(value)
        except ValueError:
            raise RecordError(f"unparsed setting '{setting}' in '{where}'")
    return corner, parsed


def read_limits(config):
    """{row: (min, max, stretch)} of every [[spec]] row of a configuration and
    the files that it includes."""
    limits = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for row in data.get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch", False)))
    return limits


def limit_text(limit):
    low, high, stretch = limit
    text = f"{low:g} to {high:g}" if low is not None and high is not None else f"min {low:g}" if low is not None else f"max {high:g}"
    return text + " (stretch)" if stretch else text


def misses(value, limit):
    low, high, _ = limit
    return (low is not None and value < low) or (high is not None and value > high)


def corner_table(values, corners, limits=None):
    """Markdown table, one line a row and one column a corner. With limits,
    a figure outside its row's limit is marked, and the misses are listed."""
    rows = sorted({row for row, _ in values})
    units = {row: unit for (row, _), (_, unit, _) in values.items()}
    header = "| Row | Unit | " + ("Limit | " if limits else "") + " | ".join(corners) + " |"
    lines = [header, "|---|---|" + ("---|" if limits else "") + "---|" * len(corners)]
    missed = []
    for row in rows:
        if limits is not None and row not in limits:
            raise RecordError(f"row {row} has no limit in the configuration")
        cells = []
        for corner in corners:
            found = [value for (name, where), (value, _, _) in values.items() if name == row and split_where(where)[0] == corner]
            cell = f"{min(found):.4g} to {max(found):.4g}" if len(found) > 1 else f"{found[0]:.4g}" if found else ""
            if limits and any(misses(value, limits[row]) for value in found):
                cell += " (miss)"
                missed.append(f"{row} at {corner}")
            cells.append(cell)
        limit = f"{limit_text(limits[row])} | " if limits else ""
        lines.append(f"| {row} | {units[row]} | {limit}" + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    if limits is not None:
        text += "\nMissed: " + (", ".join(missed) if missed else "none") + ".\n"
    return text


def sweep_points(values, row, parameter):
    """{(level, corner): value} of one row's figure over a swept parameter."""
    points = {}
    for (name, where), (value, _, _) in values.items():
        if name != row:
            continue
        corner, settings = split_where(where)
        if parameter not in settings:
            raise RecordError(f"{row} at '{where}' was not swept over {parameter}")
        points[(settings[parameter], corner)] = value
    if not points:
        raise RecordError(f"no figure of {row}")
    return points


def complete_sweep(points, levels, corners, row):
    """Checks that a sweep holds every level asked at every corner."""
    missing = [f"{level:g} at {corner}" for level in levels for corner in corners
               if not any(np.isclose(level, found, rtol=1e-6, atol=0) and corner == at for found, at in points)]
    if missing:
        raise RecordError(f"{row} has no figure at {', '.join(missing)}")
    return {(level, corner): next(value for (found, at), value in points.items() if np.isclose(level, found, rtol=1e-6, atol=0) and at == corner)
            for level in levels for corner in corners}


def sweep_table(values, row, parameter, corners):
    """One row's figure over a swept parameter, one column a corner."""
    points = sweep_points(values, row, parameter)
    levels = sorted({level for level, _ in points})
    lines = [f"| {parameter} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for level in levels:
        cells = [f"{points[(level, corner)]:.1f}" if (level, corner) in points else "" for corner in corners]
        lines.append(f"| {level:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", points


def passing_range(points, corners, limit):
    """Lowest and highest swept level at which every corner meets a max limit,
    over the contiguous run of passing levels that holds the most levels."""
    levels = sorted({level for level, _ in points})
    passing = []
    for level in levels:
        missing = [corner for corner in corners if (level, corner) not in points]
        if missing:
            raise RecordError(f"no figure at {level:g} for {', '.join(missing)}")
        passing.append(all(points[(level, corner)] <= limit for corner in corners))
    best = None
    start = None
    for index, good in enumerate(passing + [False]):
        if good and start is None:
            start = index
        if not good and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best is None:
        return None
    return levels[best[0]], levels[best[1] - 1]


CORNERS = ["tt", "ss_cold", "ff_hot"]


def crossing_names(config):
    """Names of the corners that a crossing configuration adds, in its order;
    the sign-off corners come from the file that it includes."""
    with open(config, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise RecordError(f"{config} adds no corner")
    return names


def write_crossings(folder, target, config="crossings/musbiquad.toml"):
    values = read_values(Path(folder) / "values.csv")
    limits = read_limits(config)
    crossings = crossing_names(config)
    text = ("<!-- written by make crossings (python3 -m musbiquad.record crossings) from signoff run "
            "crossings/musbiquad.toml; do not edit -->\n\n# Crossings\n\n"
            "Every row of `signoff/musbiquad.toml` at the three sign-off corners and at the pairings of process, "
            "supply, temperature and passives that they leave out, with the core simulated from its extraction and the other blocks from "
            "their schematics. A range is the spread over the mismatch samples or the swept settings of a row. "
            "A figure outside its row's limit is marked; stretch rows gate nothing.\n\n")
    text += corner_table(values, CORNERS + crossings, limits)
    Path(target).write_text(text)


def write_vcm_range(folder, target, limit=-40.0):
    values = read_values(Path(folder) / "values.csv")
    table, points = sweep_table(values, "thd_100k", "vcm", CORNERS)
    found = passing_range(points, CORNERS, limit)
    if found is None:
        summary = f"No vcm meets THD at most {limit:g} dBc at all three corners.\n"
    else:
        summary = f"THD is at most {limit:g} dBc at all three corners for vcm from {found[0]:g} V to {found[1]:g} V.\n"
    text = ("<!-- written by make vcm-range (python3 -m musbiquad.record vcm) from signoff sim of the thd "
            "bench; do not edit -->\n\n# THD over vcm\n\n"
            "THD of lp at 100 kHz and 1 Vpp at code 16, in dBc, with the core simulated from its extraction "
            "and the other blocks from their schematics.\n\n" + table + "\n" + summary)
    Path(target).write_text(text)
    return found


ADC_CAPACITANCES_F = (1e-12, 2e-12, 5e-12, 8e-12)
THD_TONES_HZ = (100e3, 200e3, 500e3, 1e6)


def write_adc_capacitance(folder, target, capacitances=ADC_CAPACITANCES_F):
    """The adc window at both input extremes and the overshoot against the
    sampling capacitance at the three corners. Returns {(row, capacitance,
    corner): value}."""
    values = read_values(Path(folder) / "values.csv")
    found = {}
    for row in ("adc_window_high", "adc_window_low", "adc_overshoot"):
        points = complete_sweep(sweep_points(values, row, "cadc"), capacitances, CORNERS, row)
        found.update({(row, level, corner): value for (level, corner), value in points.items()})
    lines = [
        "<!-- written by make adc-capacitance (python3 -m musbiquad.record adc-capacitance) from signoff sim "
        "of the adc bench; do not edit -->",
        "",
        "# ADC window against sampling capacitance",
        "",
        "The adc bench (`benches/adc.sp`) with the sampling capacitor set by its `cadc` parameter, run by "
        "`signoff sim signoff/musbiquad.toml adc --corner tt,ss_cold,ff_hot --at cadc="
        + ",".join(f"{level:g}" for level in capacitances) + " --samples 0`, with the core simulated from its "
        "extraction and the other blocks from their schematics. The window runs from the switch closing until "
        "the capacitor, reset to 0 V, stays within 1 LSB of 12 bits of lp's undisturbed level, with lp at "
        "vcm + 0.5 V / vcm - 0.5 V. The switch is 500 Ohm.",
        "",
        "| Capacitance, pF | Window at tt, ns | Window at ss_cold, ns | Window at ff_hot, ns | Overshoot, mV (tt / ss_cold / ff_hot) |",
        "|---|---|---|---|---|",
    ]
    for level in capacitances:
        cells = [f"{found[('adc_window_high', level, corner)]:.0f} / {found[('adc_window_low', level, corner)]:.0f}"
                 for corner in CORNERS]
        overshoot = " / ".join(f"{found[('adc_overshoot', level, corner)]:.0f}" for corner in CORNERS)
        lines.append(f"| {level * 1e12:g} | " + " | ".join(cells) + f" | {overshoot} |")
    Path(target).write_text("\n".join(lines) + "\n")
    return found


def write_thd_frequency(folder, target, tones=THD_TONES_HZ):
    """THD of lp against the tone's frequency at the three corners. Returns
    {(tone, corner): value}."""
    values = read_values(Path(folder) / "values.csv")
    points = complete_sweep(sweep_points(values, "thd_100k", "ftone"), tones, CORNERS, "thd_100k")
    lines = [
        "<!-- written by make thd-frequency (python3 -m musbiquad.record thd-frequency) from signoff sim "
        "of the thd bench; do not edit -->",
        "",
        "# THD against frequency",
        "",
        "THD of lp in dBc at code 16 with a 1 Vpp tone on in, with the fixture's 2 pF on lp and bp, from the thd "
        "bench (`benches/thd.sp`) with its tone set by the `ftone` parameter, run by "
        "`signoff sim signoff/musbiquad.toml thd --corner tt,ss_cold,ff_hot --at ftone="
        + ",".join(f"{tone / 1e6:g}e6" if tone >= 1e6 else f"{tone / 1e3:g}e3" for tone in tones)
        + " --at vcm=1.8 --samples 0`. The core is simulated from its extraction "
        "and the other blocks from their schematics. Each run settles for five periods and takes the FFT over "
        "the next five, at 2000 steps a period.",
        "",
        "| Tone, kHz | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for tone in tones:
        lines.append(f"| {tone / 1e3:g} | " + " | ".join(f"{points[(tone, corner)]:.1f}" for corner in CORNERS) + " |")
    Path(target).write_text("\n".join(lines) + "\n")
    return points


MISMATCH_FIGURES = {
    "lp_offset_mv": ("lp dc level less vcm", "mV"),
    "lp_gain_db": ("passband gain at 10 kHz", "dB"),
    "lp_f0_mhz": ("low-pass f0", "MHz"),
    "lp_q": ("low-pass Q", ""),
}
MISMATCH_SAMPLES = 30


def read_figures(folder, names):
    """name = number lines of the logs that a bench run left in folder."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            parts = line.split()
            if len(parts) >= 3 and parts[0] in names and parts[1] == "=":
                try:
                    found[parts[0]] = float(parts[2])
                except ValueError:
                    raise RecordError(f"{path}: unparsed figure line '{line}'")
                if not np.isfinite(found[parts[0]]):
                    raise RecordError(f"{path}: figure {parts[0]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{folder} printed no {', '.join(missing)}")
    return found


def mismatch_statistics(samples):
    """{figure: (mean, sigma, lowest, highest)} over the samples, each a
    {figure: value}."""
    if len(samples) < MISMATCH_SAMPLES:
        raise RecordError(f"{len(samples)} mismatch samples, fewer than {MISMATCH_SAMPLES}")
    statistics = {}
    for name in MISMATCH_FIGURES:
        values = np.array([sample[name] for sample in samples])
        statistics[name] = (float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max()))
    return statistics


def write_mismatch(folder, target, corner="tt"):
    runs = sorted(Path(folder).glob(f"ac/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    samples = [read_figures(run, MISMATCH_FIGURES) for run in runs]
    statistics = mismatch_statistics(samples)
    lines = [
        "<!-- written by make mismatch (python3 -m musbiquad.record mismatch) from signoff sim of the ac "
        "bench; do not edit -->",
        "",
        "# Untrimmed offset and gain over mismatch",
        "",
        f"The ac bench at code 16 (untrimmed) at {corner}, over {len(samples)} mismatch samples with fixed seeds, "
        "with the core simulated from its extraction and the other blocks from their schematics.",
        "",
        "| Figure | Unit | Mean | Sigma | Lowest | Highest |",
        "|---|---|---|---|---|---|",
    ]
    for name, (about, unit) in MISMATCH_FIGURES.items():
        mean, sigma, low, high = statistics[name]
        lines.append(f"| {about} | {unit} | {mean:.4g} | {sigma:.3g} | {low:.4g} | {high:.4g} |")
    Path(target).write_text("\n".join(lines) + "\n")
    return statistics


RECORDS = {"crossings": write_crossings, "vcm": write_vcm_range, "mismatch": write_mismatch,
           "adc-capacitance": write_adc_capacitance, "thd-frequency": write_thd_frequency}


def main(argv):
    if len(argv) != 4 or argv[1] not in RECORDS:
        sys.stderr.write(f"usage: python3 -m musbiquad.record {'|'.join(RECORDS)} SPEC_FOLDER TARGET\n")
        return 2
    try:
        RECORDS[argv[1]](argv[2], argv[3])
    except (RecordError, OSError) as error:
        sys.stderr.write(f"record: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
