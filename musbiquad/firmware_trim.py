import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile, spice, trim

ROOT = trim.ROOT
DECKS = ROOT / "benches" / "firmware_trim"
CODES = range(32)
TARGET_HZ = 1e6

# tone an octave above f0, where |H| is near (f0/f)^2: its amplitude carries
# no delay, moves about twice as fast as f0 and depends little on Q. the
# reading is divided by the passband gain, taken with the tone held at a
# trough, because at ff, 85 C and 3.0 V the gain falls over the top codes and
# the undivided reading stops rising there
TONE_HZ = 2e6
TONE_AMPLITUDE_V = 0.5

# microcontroller adc
ADC_BITS = 12
CONVERSION_S = 1e-6
RESET_S = 100e-9
GAP_S = 5e-9
SAMPLES = 4
EDGE_S = 2e-9
# shortest track time that the adc programs, and its step
TRACK_STEP_S = 0.25e-6
# in is driven through 1 kohm with no kick of an output stage, so its
# conversions take the shortest track time and need no derivation
INPUT_TRACK_S = TRACK_STEP_S
ENABLE_S = 0.1e-6
HOLD_READ_S = 20e-9
# the tone stops at a trough and stays there. lp steps from mid-swing to the
# held level and must settle to well under an lsb before its held conversion.
# the trough is taken because lp recovers from the adc's kick more slowly at
# vcm + 0.5 V (248 ns against 198 ns at ss, -40 C, 3.0 V with low passives)
HELD_SETTLE_S = 2e-6
RESET_TOLERANCE_V = 0.01

# the track time and target follow vi_stage, iv_output and the adc's
# capacitance. make firmware-constants writes them for each capacitance into
# CONSTANTS: the track time is the adc bench's window at the three corners,
# rounded up to the adc's step, and the target the geometric middle of
# ratio_1mhz over the corners and crossings. the wait is the wake-up row's
# limit
CONSTANTS = Path(__file__).with_name("firmware_constants.csv")
CONSTANT_COLUMNS = ("cadc_pf", "track_us", "target_ratio", "target_spread_pct", "runs_left_out")
ADC_CAPACITANCE_F = 2e-12
WAIT_S = 5e-6

MAX_TRANSIENTS = 6
# largest time step of the tone's transient. the picked code is run again at
# half of it, and an own row holds the reading's change
MAX_STEP_S = 10e-9
# where the ratio hardly moves with code, neighbouring readings can cross by
# their quantisation, so only a larger fall counts against monotonic
MONOTONIC_TOLERANCE = 0.01
# runs whose ratio rises more slowly than f0 locate no f0, and leave the target
SLOPE_FLOOR = 1.0
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")


class FirmwareTrimError(RuntimeError):
    pass


def read_table(path=CONSTANTS):
    """{capacitance (F): {column: value}} of the table of constants that
    make firmware-constants writes."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or tuple(reader.fieldnames) != CONSTANT_COLUMNS:
            raise FirmwareTrimError(f"{path} does not have the columns {', '.join(CONSTANT_COLUMNS)}")
        for line in reader:
            try:
                row = {name: float(line[name]) for name in CONSTANT_COLUMNS}
            except (TypeError, ValueError):
                raise FirmwareTrimError(f"{path}: unparsed line {line}") from None
            if not all(math.isfinite(row[name]) and row[name] > 0 for name in CONSTANT_COLUMNS[:3]):
                raise FirmwareTrimError(f"{path}: the constants for {line['cadc_pf']} pF must be positive")
            capacitance = row.pop("cadc_pf") * 1e-12
            if any(math.isclose(capacitance, known, rel_tol=1e-3) for known in table):
                raise FirmwareTrimError(f"{path} gives {capacitance * 1e12:g} pF twice")
            table[capacitance] = row
    if not table:
        raise FirmwareTrimError(f"{path} holds no capacitance")
    return table


def read_constants(path=CONSTANTS):
    """{capacitance (F): (track time (s), target ratio)}."""
    return {capacitance: (row["track_us"] * 1e-6, row["target_ratio"]) for capacitance, row in read_table(path).items()}


def write_constants(table, path=CONSTANTS):
    """Writes {capacitance (F): {column: value}} as the table of constants."""
    lines = ["# written by make firmware-constants (python3 -m musbiquad.firmware_trim); do not edit",
             ",".join(CONSTANT_COLUMNS)]
    for capacitance in sorted(table):
        row = {"cadc_pf": capacitance * 1e12, **table[capacitance]}
        lines.append(",".join(f"{row[name]:.6g}" for name in CONSTANT_COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def constants_for(capacitance, table):
    """Track time and target for an adc of the given capacitance, which
    must be one that the table states."""
    for known, values in table.items():
        if math.isclose(known, capacitance, rel_tol=1e-3):
            return values
    stated = ", ".join(f"{known * 1e12:g}" for known in sorted(table))
    raise FirmwareTrimError(f"no constants for an adc of {capacitance * 1e12:g} pF (stated for {stated} pF)")


def _parameter(environment, name, scale, default):
    text = environment.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text) * scale
    except ValueError:
        raise FirmwareTrimError(f"bench parameter {name} = '{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise FirmwareTrimError(f"bench parameter {name} must be positive")
    return value


def parameters(environment=os.environ, table=None):
    """ADC capacitance (F), track time (s), wait (s) and target, from the
    bench parameters cadc, track_us and wait_us where set, and the table of
    constants for that capacitance."""
    capacitance = _parameter(environment, "cadc", 1.0, ADC_CAPACITANCE_F)
    track, target = constants_for(capacitance, read_constants() if table is None else table)
    track = _parameter(environment, "track_us", 1e-6, track)
    wait = _parameter(environment, "wait_us", 1e-6, WAIT_S)
    return capacitance, track, wait, target


def conversion_spacing(track, frequency=TONE_HZ):
    """Shortest spacing of conversions that holds a reset, a track phase and
    a conversion and moves the tone on by a quarter period."""
    period = 1 / frequency
    busy = RESET_S + GAP_S + track + CONVERSION_S
    return (math.ceil(busy / period - 0.25) + 0.25) * period


def first_trough(after, frequency=TONE_HZ):
    """First instant at or after the given one where the tone, zero in phase
    at time zero, reaches its trough."""
    period = 1 / frequency
    return (math.ceil(after / period - 0.75 - 1e-9) + 0.75) * period


class Schedule:
    """Sampling instants (ends of track phases) of the lp conversions of the
    tone after the wait, then of the in conversions when asked, then, with
    the tone held at a trough, of one lp conversion and, when asked, one in
    conversion."""

    def __init__(self, track, wait, with_input, count=SAMPLES, frequency=TONE_HZ):
        self.track = track
        spacing = conversion_spacing(track, frequency)
        closes = ENABLE_S + wait + spacing * np.arange(count)
        self.lp = closes + track
        self.input = np.array([])
        if with_input:
            start = self.lp[-1] + CONVERSION_S + RESET_S + GAP_S
            closes_in = start + conversion_spacing(INPUT_TRACK_S, frequency) * np.arange(count)
            self.input = closes_in + INPUT_TRACK_S
        last = self.input[-1] if len(self.input) else self.lp[-1]
        self.hold = first_trough(last + CONVERSION_S, frequency)
        self.lp_held = self.hold + HELD_SETTLE_S + track
        self.input_held = None
        last = self.lp_held
        if with_input:
            self.input_held = self.lp_held + CONVERSION_S + RESET_S + GAP_S + INPUT_TRACK_S
            last = self.input_held
        self.stop = last + 5 * HOLD_READ_S

    def lp_instants(self):
        return np.append(self.lp, self.lp_held)

    def input_instants(self):
        return self.input if self.input_held is None else np.append(self.input, self.input_held)

    def resets(self):
        closes = np.sort(np.concatenate([self.lp_instants() - self.track, self.input_instants() - INPUT_TRACK_S]))
        return closes - GAP_S - RESET_S, closes - GAP_S


def pwl(phases, name, node):
    """A 0/1 pwl source that is high over each (start, end), edges centred
    on the instants."""
    points = [(0.0, 0)]
    for start, end in phases:
        points += [(start - EDGE_S / 2, 0), (start + EDGE_S / 2, 1), (end - EDGE_S / 2, 1), (end + EDGE_S / 2, 0)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise FirmwareTrimError(f"{name}: phases overlap or fall out of order")
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.12g} {level}" for time, level in points]
    lines.append("+ )")
    return "\n".join(lines)


def schedule_include(schedule, code, capacitance=ADC_CAPACITANCE_F):
    lines = [f".param code={code} cadc={capacitance:.6g}", f".param amplitude={TONE_AMPLITUDE_V:g} tone={TONE_HZ:g} hold={schedule.hold:.12g}",
             f"ven ensrc 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 5e-9:g} {{vdd}})"]
    lp = schedule.lp_instants()
    input_instants = schedule.input_instants()
    lines.append(pwl(zip(lp - schedule.track, lp), "vtracklp", "tracklp"))
    lines.append(pwl(zip(input_instants - INPUT_TRACK_S, input_instants), "vtrackin", "trackin"))
    lines.append(pwl(zip(*schedule.resets()), "vreset", "reset"))
    return "\n".join(lines) + "\n"


def sampled_values(time, control, sampled, instants, lsb, bits=ADC_BITS):
    """ADC codes of the values that the sampling capacitor holds after each
    track phase of one switch, checked against the scheduled instants."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != control.shape or time.shape != sampled.shape:
        raise measure.MeasureError("time, switch control and capacitor need one value each")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(sampled))):
        raise measure.MeasureError("a waveform is not finite")
    closes = measure.switch_edges(time, control, rising=True)
    opens = measure.switch_edges(time, control, rising=False)
    if len(opens) != len(instants) or len(closes) != len(instants):
        raise measure.MeasureError(f"{len(opens)} track phases where {len(instants)} were scheduled")
    values = []
    for number, (close, opened, instant) in enumerate(zip(closes, opens, instants)):
        if abs(opened - instant) > EDGE_S:
            raise measure.MeasureError(f"sample {number} ends at {opened * 1e6:.4f} us, not at {instant * 1e6:.4f} us")
        before = sampled[time < close]
        if len(before) == 0 or abs(before[-1]) > RESET_TOLERANCE_V:
            raise measure.MeasureError(f"the capacitor is not reset as sample {number} starts")
        if time[-1] < opened + 2 * HOLD_READ_S:
            raise measure.MeasureError(f"the record ends before sample {number} is held")
        held, later = np.interp([opened + HOLD_READ_S, opened + 2 * HOLD_READ_S], time, sampled)
        if abs(later - held) > lsb / 4:
            raise measure.MeasureError(f"the capacitor does not hold sample {number}")
        values.append(held)
    return np.clip(np.round(np.array(values) / lsb), 0, 2**bits - 1).astype(int)


def tone_fit(instants, values, frequency):
    """Amplitude, phase (deg, of A cos(w t + phase)) and mean of a tone of
    known frequency from samples at known instants."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.ndim != 1 or instants.shape != values.shape or len(instants) < 3:
        raise measure.MeasureError("a tone needs three or more samples, one value each")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a sample is not finite")
    angle = 2 * np.pi * frequency * instants
    basis = np.stack([np.cos(angle), np.sin(angle), np.ones_like(angle)], axis=1)
    if np.linalg.cond(basis) > 10:
        raise measure.MeasureError("the samples do not spread over the tone's period")
    (a, b, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b)), float(np.degrees(np.arctan2(-b, a))), float(mean)


def held_gain(held, mean):
    """Passband gain from the held level and the tone's mean of lp, over the
    same of in, all in adc codes."""
    lp_step = held["lp"] - mean["lp"]
    in_step = held["in"] - mean["in"]
    if not abs(in_step) > 0:
        raise measure.MeasureError("in does not move from the tone's mean to its held level")
    gain = lp_step / in_step
    if not gain > 0:
        raise measure.MeasureError(f"lp moves {lp_step:.1f} codes from its mean against {in_step:.1f} codes on in")
    return float(gain)


def search(read, target, codes=CODES, limit=MAX_TRANSIENTS):
    """Code whose reading lies nearest the target (on a log scale), for
    readings that rise with code. Halving finds the lowest code that reads
    at or above the target, and the code below it has then been read too.
    The top code is taken to read high, and gets a reading of its own only
    when every other code read low. Returns the code and the readings."""
    codes = sorted(codes)
    if not target > 0 or len(codes) < 2:
        raise FirmwareTrimError("the search needs a positive target and two or more codes")
    readings = {}

    def reading(index):
        code = codes[index]
        if code not in readings:
            if len(readings) >= limit:
                raise FirmwareTrimError(f"the search needs more than {limit} transients")
            value = read(code)
            if not (np.isfinite(value) and value > 0):
                raise FirmwareTrimError(f"code {code} reads {value}")
            readings[code] = float(value)
            order = sorted(readings)
            for lower, upper in zip(order, order[1:]):
                if readings[upper] < readings[lower] * (1 - MONOTONIC_TOLERANCE):
                    raise FirmwareTrimError(f"the reading falls from code {lower} to {upper}")
        return readings[code]

    low, high = 0, len(codes) - 1
    while low < high:
        middle = (low + high) // 2
        if reading(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = [index for index in (low - 1, low) if index >= 0]
    best = min(candidates, key=lambda index: abs(math.log(reading(index) / target)))
    return codes[best], readings


def read_samples(path, schedule):
    plot = rawfile.read_one(path)
    time = plot["time"].real
    lsb = float(np.mean(plot["v(vdd)"].real)) / 2**ADC_BITS
    sampled = plot["v(sampled)"].real
    lp = sampled_values(time, plot["v(tracklp)"].real, sampled, schedule.lp_instants(), lsb)
    found = {"lp": lp[:-1], "lp_held": lp[-1]}
    if schedule.input_held is not None:
        found_in = sampled_values(time, plot["v(trackin)"].real, sampled, schedule.input_instants(), lsb)
        found["in"], found["in_held"] = found_in[:-1], found_in[-1]
    return found, lsb


def tone_deck(stop, step):
    return (DECKS / "tone.sp").read_text().replace("$ROOT", str(ROOT)).replace(
        "$STOP", f"{stop:.9g}").replace("$STEP", f"{step:.9g}")


def run_code(folder, header, netlist, code, track, wait, with_input, capacitance=ADC_CAPACITANCE_F,
             step=MAX_STEP_S, name=None):
    """One transient from power-up at a code, and the adc codes that its
    conversions read."""
    folder = Path(folder)
    schedule = Schedule(track, wait, with_input)
    (folder / "schedule.inc").write_text(schedule_include(schedule, code, capacitance))
    title, _, body = tone_deck(schedule.stop, step).partition("\n")
    name = name or f"tone_{code}"
    deck = f"{name}.sp"
    (folder / deck).write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    spice.run(folder, deck, trim.SPICEINIT)
    raw = folder / f"{name}.raw"
    os.replace(folder / "tone.raw", raw)
    samples, lsb = read_samples(raw, schedule)
    return schedule, samples, lsb


def step_change_pct(reading, reading_half_step):
    """Change of a reading from the full to the half time step, in %."""
    if not (reading > 0 and reading_half_step > 0):
        raise FirmwareTrimError(f"readings {reading} and {reading_half_step} must be positive")
    return 100 * abs(reading_half_step / reading - 1)


def ac_near(folder, header, netlist, code):
    """Fitted f0, the ratio of lp to in at the tone over the passband gain,
    the lag of lp at the target, supply and offset at the code and its
    neighbours."""
    neighbours = [value for value in (code - 1, code, code + 1) if value in CODES]
    text = (DECKS / "ac.sp").read_text().replace("$ROOT", str(ROOT)).replace("$CODES", " ".join(map(str, neighbours)))
    title, _, body = text.partition("\n")
    (Path(folder) / "tone_ac.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    points = trim.operating_points(spice.run(folder, "tone_ac.sp", trim.SPICEINIT))
    rows = {}
    for value in neighbours:
        if value not in points:
            raise FirmwareTrimError(f"no operating point reported for code {value}")
        offset, supply = points[value]
        if abs(offset) > trim.OFFSET_LIMIT_V:
            raise FirmwareTrimError(f"code {value}: lp sits {1000 * offset:.0f} mV from vcm, a wrong operating point")
        plot = rawfile.read_one(Path(folder) / f"ac_raw_{value}")
        frequency = plot["frequency"].real
        response = plot["v(lp)"] / plot["v(in)"]
        f0, q, _, delay = measure.fit_lowpass(frequency, response)
        gain = float(np.abs(response[0]))
        rows[value] = {"f0": f0, "q": q, "delay": delay, "offset": offset, "supply": supply, "gain": gain,
                       "ratio": _at(frequency, np.abs(response), TONE_HZ) / gain,
                       "lag": -_at(frequency, np.degrees(np.unwrap(np.angle(response))), TARGET_HZ)}
    return rows


def _at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def at_target(rows):
    """The ac ratio and lag at f0 = 1 MHz, and the ratio's slope against f0
    on log scales, from the two neighbouring codes whose f0 lie nearest
    either side of 1 MHz (or the two nearest where none lies beyond)."""
    codes = sorted(rows, key=lambda code: rows[code]["f0"])
    if len(codes) < 2:
        raise FirmwareTrimError("two codes are needed to reach 1 MHz")
    f0 = np.log([rows[code]["f0"] for code in codes])
    index = int(np.clip(np.searchsorted(f0, math.log(TARGET_HZ)), 1, len(codes) - 1))
    low, high = codes[index - 1], codes[index]
    span = math.log(rows[high]["f0"] / rows[low]["f0"])
    if not span > 0:
        raise FirmwareTrimError(f"f0 does not rise from code {low} to {high}")
    fraction = (math.log(TARGET_HZ) - math.log(rows[low]["f0"])) / span
    ratio = math.exp((1 - fraction) * math.log(rows[low]["ratio"]) + fraction * math.log(rows[high]["ratio"]))
    lag = (1 - fraction) * rows[low]["lag"] + fraction * rows[high]["lag"]
    slope = math.log(rows[high]["ratio"] / rows[low]["ratio"]) / span
    return ratio, lag, slope


def code_step_pct(rows, code):
    """Larger f0 step from the code to either neighbour, in %."""
    steps = [abs(math.log(rows[code]["f0"] / rows[other]["f0"])) for other in (code - 1, code + 1) if other in rows]
    if not steps:
        raise FirmwareTrimError(f"code {code} has no neighbour to step to")
    return 100 * (math.exp(max(steps)) - 1)


def figures_of(path):
    """The name = number lines of a bench's log, every line parsed."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or not name.strip() or number is None:
            raise FirmwareTrimError(f"{path}: unparsed line '{line}'")
        found[name.strip()] = number
    return found


def _figure(figures, name, path):
    if name not in figures:
        raise FirmwareTrimError(f"{path} has no {name}")
    return figures[name]


def run_corner(name, capacitance):
    """The corner of a run folder named CORNER or CORNER_cadc_VALUE, after
    checking that the run had the given adc capacitance."""
    corner, marker, value = name.partition("_cadc_")
    try:
        ran = float(value) if marker else ADC_CAPACITANCE_F
    except ValueError:
        raise FirmwareTrimError(f"unparsed run folder '{name}'") from None
    if not math.isclose(ran, capacitance, rel_tol=1e-3):
        raise FirmwareTrimError(f"run {name} had {ran * 1e12:g} pF, not {capacitance * 1e12:g} pF")
    return corner


def track_time(folder, capacitance):
    """Track time from the adc bench's windows at the sign-off corners,
    run with the given capacitance under folder/adc."""
    folder = Path(folder)
    windows = {run_corner(path.parent.name, capacitance): _figure(figures_of(path), "window_ns", path)
               for path in sorted(folder.glob("adc/spec/adc/*/post.log"))}
    missing = [corner for corner in SIGNOFF_CORNERS if corner not in windows]
    if missing:
        raise FirmwareTrimError(f"{folder} lacks the adc runs at {', '.join(missing)}")
    steps = max(1, math.ceil(max(windows.values()) * 1e-9 / TRACK_STEP_S - 1e-9))
    return steps * TRACK_STEP_S


def constants(folder, corners, capacitance):
    """Track time and target for one adc capacitance from the adc bench's
    runs at the sign-off corners and this bench's runs at every corner
    named, all under folder and all with that capacitance. Returns the
    figures to print."""
    folder = Path(folder)
    track = track_time(folder, capacitance)
    runs = {run_corner(path.parent.name, capacitance): (path, figures_of(path))
            for path in sorted(folder.glob("*/spec/firmware_trim/*/command.log"))}
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise FirmwareTrimError(f"{folder} lacks the firmware_trim runs at {', '.join(missing)}")
    found = {"cadc_pf": capacitance * 1e12, "track_us": track * 1e6}
    tracking = {}
    for corner in corners:
        path, figures = runs[corner]
        used = _figure(figures, "track_us", path)
        if not math.isclose(used, track * 1e6, rel_tol=1e-6):
            raise FirmwareTrimError(f"{path} tracked for {used:g} us, not the {track * 1e6:g} us that the windows give")
        ratio = _figure(figures, "ratio_1mhz", path)
        slope = _figure(figures, "ratio_slope", path)
        found[f"ratio_1mhz_{corner}"] = ratio
        found[f"ratio_slope_{corner}"] = slope
        if slope >= SLOPE_FLOOR:
            tracking[corner] = (ratio, slope)
    if not tracking:
        raise FirmwareTrimError("no run has a ratio that follows f0")
    ratios = [ratio for ratio, _ in tracking.values()]
    target = math.sqrt(min(ratios) * max(ratios))
    found["target_ratio"] = target
    found["target_spread_pct"] = max(100 * abs((target / ratio) ** (1 / slope) - 1) for ratio, slope in tracking.values())
    found["runs_left_out"] = len(corners) - len(tracking)
    return found


def update_constants(capacitance, values, path=CONSTANTS):
    """Sets the columns given for one capacitance in the table of
    constants. A capacitance new to the table starts from the row of the
    smallest one stated, so that its first search has a target."""
    table = read_table(path) if Path(path).exists() else {}
    known = [key for key in table if math.isclose(key, capacitance, rel_tol=1e-3)]
    if known:
        table[known[0]].update(values)
    elif table:
        table[capacitance] = {**table[min(table)], **values}
    elif set(values) == set(CONSTANT_COLUMNS[1:]):
        table[capacitance] = dict(values)
    else:
        raise FirmwareTrimError(f"{path} holds no row to start {capacitance * 1e12:g} pF from")
    write_constants(table, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        usage = ("usage: python3 -m musbiquad.firmware_trim [track FOLDER CADC_PF | "
                 "constants FOLDER CADC_PF CORNER,...]\n")
        if not ((len(argv) == 3 and argv[0] == "track") or (len(argv) == 4 and argv[0] == "constants")):
            sys.stderr.write(usage)
            return 2
        try:
            capacitance = float(argv[2]) * 1e-12
        except ValueError:
            sys.stderr.write(usage)
            return 2
        try:
            if argv[0] == "track":
                found = {"cadc_pf": capacitance * 1e12, "track_us": track_time(argv[1], capacitance) * 1e6}
            else:
                found = constants(argv[1], argv[3].split(","), capacitance)
                update_constants(capacitance, {"target_ratio": found["target_ratio"],
                                               "target_spread_pct": found["target_spread_pct"],
                                               "runs_left_out": found["runs_left_out"]})
            update_constants(capacitance, {"track_us": found["track_us"]})
        except (FirmwareTrimError, OSError) as error:
            sys.stderr.write(f"firmware_trim: {error}\n")
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    tones = {}
    gains = {}

    def read(code, step=MAX_STEP_S, name=None):
        schedule, samples, lsb = run_code(folder, header, netlist, code, track, wait, not tones, capacitance,
                                          step, name)
        tones["lsb"] = lsb
        if "in" in samples:
            tones["in"] = tone_fit(schedule.input, samples["in"], TONE_HZ)
            tones["in_held"] = samples["in_held"]
        lp = tone_fit(schedule.lp, samples["lp"], TONE_HZ)
        gain = held_gain({"lp": samples["lp_held"], "in": tones["in_held"]}, {"lp": lp[2], "in": tones["in"][2]})
        if name is None:
            tones[code], gains[code] = lp, gain
        return lp[0] / tones["in"][0] / gain

    try:
        capacitance, track, wait, target = parameters()
        code, readings = search(read, target)
        reading_half_step = read(code, MAX_STEP_S / 2, f"tone_{code}_half_step")
        rows = ac_near(folder, header, netlist, code)
        ratio_1mhz, lag_1mhz, slope = at_target(rows)
    except (FirmwareTrimError,) + trim.ERRORS as error:
        sys.stderr.write(f"firmware_trim: {error}\n")
        return 1

    # what the procedure reads at f0 = 1 MHz: the ac ratio there, scaled as
    # the samples read against the ac at the picked code
    picked = rows[code]
    read_1mhz = ratio_1mhz * readings[code] / picked["ratio"]
    amplitude_in, phase_in, _ = tones["in"]
    amplitude_lp, phase_lp, _ = tones[code]
    figures = {
        "code": code,
        "lp_f0_mhz": picked["f0"] / 1e6,
        "supply_ua": picked["supply"] * 1e6,
        "lp_q": picked["q"],
        "lp_delay_ns": picked["delay"] * 1e9,
        "gain": gains[code],
        "gain_ac": picked["gain"],
        "code_step_pct": code_step_pct(rows, code),
        "ratio": readings[code],
        "ratio_target": target,
        "ratio_ac": picked["ratio"],
        "ratio_error_pct": 100 * (readings[code] / picked["ratio"] - 1),
        "ratio_half_step": reading_half_step,
        "step_change_pct": step_change_pct(readings[code], reading_half_step),
        "ratio_1mhz_ac": ratio_1mhz,
        "ratio_1mhz": read_1mhz,
        "ratio_slope": slope,
        "target_f0_error_pct": 100 * ((target / read_1mhz) ** (1 / slope) - 1),
        "lag_1mhz_deg": lag_1mhz,
        "lp_lag_deg": (phase_in - phase_lp) % 360,
        "in_amplitude_lsb": amplitude_in,
        "lp_amplitude_lsb": amplitude_lp,
        "lp_amplitude_mv": 1e3 * amplitude_lp * tones["lsb"],
        "transients": len(readings),
        "cadc_pf": capacitance * 1e12,
        "track_us": track * 1e6,
        "wait_us": wait * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for value, reading in sorted(readings.items()):
        print(f"ratio_code{value} = {reading:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
