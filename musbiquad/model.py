import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post, rawfile, spice, trim

ROOT = trim.ROOT
DECKS = ROOT / "benches" / "model"
# parameters come from block runs at the mid code and, for the power law of
# the code, at the code above it. the model is checked against the whole
# filter over the codes that trim picks at the corners and crossings
REFERENCE_CODE = 16
SECOND_CODE = 24
CHECK_CODES = (8, 16, 31)
# i_b of bias_dac is proportional to code + 2
CODE_OFFSET = 2
INPUT_SPAN_V = 0.5
SETTLE_TOLERANCE_V = 0.01
# the input stage's phase is read at f0, and the output stage is fitted
# over the band where the whole filter's f0 is fitted. the pin driver's
# impedance is fitted from its dc level to its shunt loop's pole, above which
# the replica loop's gate moves with the pin
POLE_FREQUENCY_HZ = 1e6
OUTPUT_FIT_BAND = (1e5, 2e6)
PIN_FIT_BAND = (1e3, 0.5e6)
OUTPUT_LOAD_F = 2e-12
NOISE_FIT_BAND = (1e3, 10e6)
TONE_HZ = 100e3
TONE_PERIODS = 5
REFERENCE_A = 5e-6
WAKE_STEPS = 6
WAKE_TOLERANCE = 0.02
# the model's wake-up search starts from these, the core's delay as a
# share of the core's own wake-up time
TAU_WAKE_START = 0.4e-6
CORE_DELAY_START = 0.6
# the model's internal node that holds the core's lp current, in volts per
# CORE_CURRENT_SCALE amperes
MODEL_CORE_CURRENT = "ndut#lp_current"
CORE_CURRENT_SCALE = 100e3
# the output stage's limits are swept with lp forced and the input current
# asking for a level this far beyond a rail
BEYOND_RAIL_V = 1.0
SUPPLY_FIT_BAND = (1e3, 2e6)
# the stage's own supply response matters only where the pin's impedance is
# high, near the band's top, and it is fitted to within 30 %, which moves
# the rejection at 1 MHz by well under the 3 dB that the model must hold
STAGE_SUPPLY_BAND = (3e5, 2e6)
STAGE_SUPPLY_TOLERANCE = 0.3
PSRR_HZ = 1e6
KICK_STEPS = 8
KICK_TOLERANCE = 0.05
# the gate's share of the kick is read over the pin's first fall
KICK_SPAN = 20e-9
CLASS_BRACKET = (1.5e-6, 100e-6)
ADC_CHECK_ENDS = "* the first sample again at half the step"
CARD = "model_card.inc"


# parameters printed with the figures, in units that read near one
PRINTED = (
    ("tau1_ns", "tau1", 1e9), ("tau2_ns", "tau2", 1e9), ("alpha", "alpha", 1), ("k_core", "k_core", 1),
    ("gm_in_us", "gm_in", 1e6), ("a3_per_v2", "a3", 1), ("r_out_kohm", "r_out", 1e-3),
    ("t_core_ns", "t_core", 1e9), ("loop_a1_ns", "loop_a1", 1e9), ("loop_a2_ns2", "loop_a2", 1e18),
    ("tau_out_zero_ns", "tau_out_zero", 1e9), ("r_dc_ohm", "r_dc", 1), ("r_follow_kohm", "r_follow", 1e-3),
    ("tau_shunt_ns", "tau_shunt", 1e9), ("c_pin_pf", "c_pin", 1e12), ("i_class_low_ua", "i_class_low", 1e6),
    ("i_class_high_ua", "i_class_high", 1e6),
    ("kick_share", "kick_share", 1), ("tau_wake_us", "tau_wake", 1e6), ("core_delay_us", "core_delay", 1e6),
    ("v_off_v", "v_off", 1), ("i_pull_ma", "i_pull", 1e3), ("pull_headroom_v", "pull_headroom", 1),
    ("pull_knee_v", "pull_knee", 1), ("pull_slope_per_v", "pull_slope", 1), ("k_sink_ma_per_v2", "k_sink", 1e3),
    ("v_sink_v", "v_sink", 1), ("v_sink_sat_v", "v_sink_sat", 1),
    ("slew_v_per_us", "slew_rate", 1e-6), ("supply_tau_zero_ns", "supply_tau_zero", 1e9),
    ("supply_tau_pole_ns", "supply_tau_pole", 1e9), ("supply_b0", "supply_b0", 1), ("supply_b1_ns", "supply_b1", 1e9),
    ("supply_b2_ns2", "supply_b2", 1e18), ("supply_a1_ns", "supply_a1", 1e9), ("supply_a2_ns2", "supply_a2", 1e18),
    ("g_supply_us", "g_supply", 1e6), ("c_supply_pf", "c_supply", 1e12),
)


class ModelError(RuntimeError):
    pass


ERRORS = trim.ERRORS + (ModelError,)


def spiceinit():
    """The sign-off's own ngspice start-up (which loads the compiled model)
    followed by the bench's. A .spiceinit in the run folder hides the one
    in SPICE_USERINIT_DIR, so both are written into it."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise ModelError("SPICE_USERINIT_DIR is not set, so the compiled model cannot be loaded")
    return Path(folder, ".spiceinit").read_text() + trim.SPICEINIT


def run_deck(folder, name, params, tokens, header, netlist, init):
    """Runs benches/model/NAME.sp with the corner's header and netlist, the
    given .params after its last include (so they override the fixture's)
    and $TOKENS replaced."""
    text = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    for token, value in tokens.items():
        text = text.replace(token, value)
    title, _, body = text.partition("\n")
    lines = [title]
    if header:
        lines += [f".include {header}", f".include {netlist}"]
    includes, rest = _split_includes(body)
    lines += includes + [f".param {key}={value:.9g}" for key, value in params.items()] + rest
    deck = f"model_{name}.sp"
    (Path(folder) / deck).write_text("\n".join(lines) + "\n")
    return spice.run(folder, deck, init)


def _split_includes(body):
    lines = body.splitlines()
    last = max((index for index, line in enumerate(lines) if line.lower().startswith(".include")), default=-1)
    return lines[: last + 1], lines[last + 1 :]


def tagged(log, tag):
    """name value pairs of the lines that start with tag."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == [tag]:
            if len(parts) != 3:
                raise ModelError(f"unparsed line '{line}'")
            found[parts[1]] = float(parts[2])
    return found


def _needs(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}")
    return found


def core_parameters(folder, code, header, netlist, init):
    """tau1, tau2, the excess delay, the bp gain and the power of the bias
    current, from the closed core with vi_stage driven at in, and that
    drive's lp current per volt at dc. The input stage's outputs carry a
    common-mode share (capacitive from in, about 0.1 pF) that the core's
    unequal halves turn into lp, so the core is driven as the filter drives
    it and not by a test current."""
    second = SECOND_CODE
    log = run_deck(folder, "core", {"code": code, "enabled": 1}, {"$CODE2": str(second), "$CODE": str(code)},
                   header, netlist, init)
    op = _needs(tagged(log, "core_op"), ("x1a", "x1b", "x2a", "x2b", "vcn", "vcp", "taila", "lp_current",
                                         "supply", "supply_off"), "the core deck")

    plot = rawfile.read_one(Path(folder) / "core.raw")
    frequency = plot["frequency"].real
    lp = plot["i(vlp)"]
    sign = np.sign(lp[0].real)
    f0, q, gain, delay = measure.fit_lowpass(frequency, sign * lp)
    transfer = sign * gain
    bp = np.interp(np.log10(f0), np.log10(frequency), plot["i(vbp)"].real) \
        + 1j * np.interp(np.log10(f0), np.log10(frequency), plot["i(vbp)"].imag)
    k_bp = np.abs(bp) / np.abs(transfer) * np.sign((bp / transfer).real)

    plot = rawfile.read_one(Path(folder) / "core_code2.raw")
    lp2 = plot["i(vlp)"]
    f0_second, _, _, _ = measure.fit_lowpass(plot["frequency"].real, np.sign(lp2[0].real) * lp2)
    alpha = np.log(f0_second / f0) / np.log((second + CODE_OFFSET) / (code + CODE_OFFSET))

    # the core's lp output loads the output stage's input in the stage's runs
    plot = rawfile.read_one(Path(folder) / "core_load.raw")
    op["g_inn"], op["c_inn"] = measure.load_admittance(plot["frequency"].real, -plot["i(vlp)"], POLE_FREQUENCY_HZ)

    w0 = 2 * np.pi * f0
    return op, {
        "tau1": q / w0,
        "tau2": 1 / (w0 * q),
        "code_ref": code,
        "n0": CODE_OFFSET,
        "alpha": alpha,
        "k_bp": k_bp,
        "t_core": delay,
        "i_active": op["supply"] - REFERENCE_A,
        "i_off": max(op["supply_off"] - REFERENCE_A, 0.0),
    }, transfer


def _held(op):
    return {"vx1a": op["x1a"], "vx1b": op["x1b"], "vx2a": op["x2a"], "vx2b": op["x2b"],
            "vvcn": op["vcn"], "vvcp": op["vcp"]}


def _inn_load(op):
    return {"g_inn": op["g_inn"], "c_inn": op["c_inn"]}


def input_parameters(folder, code, op, vcm, header, netlist, init):
    """gm_in and its polynomial, from the input stage alone with its
    outputs held where the closed core holds them."""
    tokens = {"$INPUT_LOW": f"{vcm - INPUT_SPAN_V - 0.1:.6g}", "$INPUT_HIGH": f"{vcm + INPUT_SPAN_V + 0.1:.6g}"}
    run_deck(folder, "input", {"code": code, **_held(op)}, tokens, header, netlist, init)

    plot = rawfile.read_one(Path(folder) / "input_dc.raw")
    sweep = plot["v(v-sweep)"].real if "v(v-sweep)" in plot else plot["v-sweep"].real
    differential = (plot["i(vx1a)"].real - plot["i(vx1b)"].real) / 2
    _, gm, a2, a3 = measure.cubic_fit(sweep - vcm, differential, INPUT_SPAN_V)
    return {"gm_in": gm, "a2": a2, "a3": a3}


def output_parameters(folder, code, op, vcm, peak_current, header, netlist, init):
    """r_out, the loop's poles and zero, the pin driver's impedance, the
    slew rate, lp's offset and its level while powered down, from the lp
    output stage and bias_dac alone, and the stage's wake-up times with its
    input current at rest and at either end of its span, keyed by lp's
    level (vcm, high, low)."""
    span = 1.3 * peak_current + abs(op["lp_current"])
    tokens = {"$CURRENT_LOW": f"{-span:.6g}", "$CURRENT_HIGH": f"{span:.6g}", "$CURRENT_STEP": f"{span / 12:.6g}",
              "$CURRENT_RISE": f"{span - op['lp_current']:.6g}",
              "$CURRENT_WAKE_HIGH": f"{op['lp_current'] + peak_current:.6g}",
              "$CURRENT_WAKE_LOW": f"{op['lp_current'] - peak_current:.6g}"}
    params = {"code": code, "enabled": 1, "current": op["lp_current"], "vtail": op["taila"], **_held(op),
              **_inn_load(op)}
    run_deck(folder, "output", params, tokens, header, netlist, init)

    plot = rawfile.read_one(Path(folder) / "output_dc.raw")
    current = plot["i(i-sweep)"].real if "i(i-sweep)" in plot else plot["i-sweep"].real
    lp = plot["v(lp)"].real
    _, r_out, _, _ = measure.cubic_fit(current - op["lp_current"], lp, peak_current)
    vos = float(np.interp(op["lp_current"], current, lp)) - vcm

    # the pin driver sits outside the loop, so its response with the load is
    # taken out of the transimpedance and the loop's own poles are left
    # the pin's own capacitance is read while it is powered down and open
    plot = rawfile.read_one(Path(folder) / "output_z_off.raw")
    _, c_pin = measure.load_admittance(plot["frequency"].real, 1 / plot["v(lp)"], POLE_FREQUENCY_HZ)
    c_pin -= OUTPUT_LOAD_F
    if c_pin <= 0:
        raise ModelError(f"the powered-down pin reads {(c_pin + OUTPUT_LOAD_F) * 1e12:.3f} pF, "
                         f"no more than its {OUTPUT_LOAD_F * 1e12:g} pF load")
    plot = rawfile.read_one(Path(folder) / "output_z.raw")
    *pin, pin_misfit = measure.fit_pin_impedance(plot["frequency"].real, plot["v(lp)"], OUTPUT_LOAD_F + c_pin,
                                                 *PIN_FIT_BAND)
    driver = {**dict(zip(("r_dc", "r_follow", "tau_shunt"), pin)), "c_pin": c_pin}
    plot = rawfile.read_one(Path(folder) / "output_ac.raw")
    frequency = plot["frequency"].real
    loop_a1, loop_a2, tau_out_zero, misfit = measure.fit_pole_pair(frequency, plot["v(lp)"] / pin_shape(frequency, driver),
                                                                   *OUTPUT_FIT_BAND)

    plot = rawfile.read_one(Path(folder) / "output_step.raw")
    slew = measure.max_slope(plot["time"].real, plot["v(lp)"].real)

    settle, v_off = output_wake(folder)
    return {"r_out": r_out, "loop_a1": loop_a1, "loop_a2": loop_a2, "tau_out_zero": tau_out_zero, **driver,
            "slew_rate": slew, "vos": vos, "v_off": v_off}, settle, {"output": misfit, "pin": pin_misfit}


def output_wake(folder):
    """The output stage's wake-up times, keyed by where lp ends (vcm, high,
    low), and lp's level while powered down. Which end of the input current
    puts lp high follows the sign of the transresistance, so the two runs
    at the ends are told apart by their final levels."""
    settle = {}
    settle["vcm"], _, v_off = post.settle_after_enable("output_wake.raw", folder, "v(lp)", SETTLE_TOLERANCE_V)
    ends = [post.settle_after_enable(f"output_wake_current_{end}.raw", folder, "v(lp)", SETTLE_TOLERANCE_V)[:2]
            for end in ("high", "low")]
    ends.sort(key=lambda end: end[1])
    if ends[1][1] - ends[0][1] < INPUT_SPAN_V:
        raise ModelError(f"the output stage's wake-up runs end {ends[1][1] - ends[0][1]:.3f} V apart, "
                         f"short of {INPUT_SPAN_V:g} V")
    settle["low"], settle["high"] = ends[0][0], ends[1][0]
    return settle, v_off


def _same_grid(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-6):
        raise ModelError(f"{what} were swept over different frequencies")


def _sweep(folder, names):
    """The forced voltage and the forcing source's current of one or more
    dc sweeps, in order of voltage."""
    voltage, current = [], []
    for name in names:
        plot = rawfile.read_one(Path(folder) / name)
        voltage.append(plot["v(v-sweep)"].real if "v(v-sweep)" in plot else plot["v-sweep"].real)
        current.append(plot["i(vforce)"].real)
    voltage, current = np.concatenate(voltage), np.concatenate(current)
    order = np.argsort(voltage, kind="stable")
    return voltage[order], current[order]


def stage_parameters(folder, code, op, vcm, vdd, r_out, header, netlist, init):
    """The lp output stage's class-ab limits, the share of the adc's kick on
    its loop, its own supply response and its adc windows, from the stage and
    bias_dac alone, driven by a current."""
    rest = op["lp_current"]
    currents = {
        "$CURRENT_HIGH": rest + INPUT_SPAN_V / r_out,
        "$CURRENT_LOW": rest - INPUT_SPAN_V / r_out,
        "$CURRENT_SOURCE": rest + (vdd + BEYOND_RAIL_V - vcm) / r_out,
        "$CURRENT_SINK": rest + (-BEYOND_RAIL_V - vcm) / r_out,
    }
    tokens = {key: f"{value:.6g}" for key, value in currents.items()}
    tokens["$VDD"] = f"{vdd:.6g}"
    tokens["$TOP"] = f"{vdd - 0.3:.6g}"
    run_deck(folder, "stage", {"code": code, "current": rest, "vtail": op["taila"], **_held(op), **_inn_load(op)}, tokens,
             header, netlist, init)

    # the input current leaves through the replica, so the pin delivers only the driver's
    forced, delivered = _sweep(folder, ("stage_source.raw", "stage_source_top.raw"))
    i_pull, headroom, knee, slope, _ = measure.fit_pull_limit(forced, delivered, vdd)
    forced, current = _sweep(folder, ("stage_sink.raw",))
    k_sink, v_sink, saturation, _ = measure.fit_sink_limit(forced, -current)

    windows, levels, shares = {}, {}, []
    for side in ("high", "low"):
        name = f"stage_kick_{side}.raw"
        (windows[side],), _, levels[side] = post.sample_windows(name, folder, samples=1)
        plot = rawfile.read_one(Path(folder) / name)
        time = plot["time"].real
        close = measure.switch_edges(time, plot["v(track)"].real)[0]
        shares.append(measure.kick_share(time, plot["v(lp)"].real, plot["v(xoutlp.gate)"].real, close, KICK_SPAN))
    if levels["high"] - levels["low"] < INPUT_SPAN_V:
        raise ModelError(f"the stage's kick runs sit {levels['high'] - levels['low']:.3f} V apart, "
                         f"short of {INPUT_SPAN_V:g} V")
    return {"i_pull": i_pull, "pull_headroom": headroom, "pull_knee": knee, "pull_slope": slope, "k_sink": k_sink,
            "v_sink": v_sink, "v_sink_sat": saturation, "kick_share": float(np.mean(shares)), "v_class_low": levels["low"],
            "v_class_high": levels["high"]}, windows


def supply_parameters(folder, vdd):
    """lp per volt of vdd: the core's supply current (with bias_dac and
    vi_stage) through the output stage's transimpedance, fitted as a
    lead-lag and a biquadratic, and the output stage's own supply response,
    fitted as a current into the pin that the pin's impedance turns into lp."""
    core = rawfile.read_one(Path(folder) / "core_supply.raw")
    stage = rawfile.read_one(Path(folder) / "stage_supply.raw")
    output = rawfile.read_one(Path(folder) / "output_ac.raw")
    pin = rawfile.read_one(Path(folder) / "output_z.raw")
    frequency = core["frequency"].real
    _same_grid(frequency, stage["frequency"].real, "the core's and the output stage's supply responses")
    _same_grid(frequency, output["frequency"].real, "the core's supply response and the output stage's transimpedance")
    _same_grid(frequency, pin["frequency"].real, "the output stage's supply response and the pin's impedance")
    core_part = output["v(lp)"] * core["i(vlp)"]
    # the model's core term enters ahead of its output stage, so the stage's own shape is taken out
    shape = output["v(lp)"] / output["v(lp)"][0]
    zero, pole, b0, b1, b2, a1, a2, misfit = measure.fit_third_order(frequency, core_part / shape, *SUPPLY_FIT_BAND)
    g_supply, c_supply, pin_misfit = measure.fit_admittance(frequency, stage["v(lp)"] / pin["v(lp)"], *STAGE_SUPPLY_BAND,
                                                            STAGE_SUPPLY_TOLERANCE)
    at = np.interp(np.log10(PSRR_HZ), np.log10(frequency), np.abs(core_part + stage["v(lp)"]))
    return {"vdd_ref": vdd, "supply_tau_zero": zero, "supply_tau_pole": pole, "supply_b0": b0, "supply_b1": b1,
            "supply_b2": b2, "supply_a1": a1, "supply_a2": a2, "g_supply": g_supply, "c_supply": c_supply}, \
        {"supply_fit_misfit_pct": 100 * misfit, "stage_supply_fit_misfit_pct": 100 * pin_misfit,
         "psrr_1mhz_blocks_db": -20 * np.log10(at)}


def calibrate_recovery(folder, parameters, targets, init, vdd, vcm, code):
    """i_class at each of the pin's two levels such that the model's adc
    window there comes within KICK_TOLERANCE of the output stage's own, with
    the testbench timing of the stage's run, high side first. Returns the
    windows and, for each side, 1 where the bracket's end was taken."""
    found, at_end = {}, {}

    def run():
        (Path(folder) / CARD).write_text(card(parameters))
        run_deck(folder, "kick", {"code": code, "vdd": vdd, "vcm": vcm}, {}, None, None, init)
        for side in ("high", "low"):
            found[side] = post.sample_windows(f"model_kick_{side}.raw", folder, samples=1)[0][0]
        sys.stderr.write(f"model: i_class {parameters['i_class_high'] * 1e6:.4g} and "
                         f"{parameters['i_class_low'] * 1e6:.4g} uA, adc windows {found['high'] * 1e9:.1f} and "
                         f"{found['low'] * 1e9:.1f} ns\n")

    for side in ("high", "low"):
        parameters.setdefault(f"i_class_{side}", CLASS_BRACKET[0])
    for side in ("high", "low"):
        def window(current):
            parameters[f"i_class_{side}"] = current
            run()
            return found[side]

        # a stage window beyond the model's over the whole bracket gets the
        # nearer end, and the model's adc row then judges the gap
        try:
            current, value = measure.solve_bracketed(window, *CLASS_BRACKET, targets[side], KICK_TOLERANCE,
                                                     KICK_STEPS, nearest_end=True)
        except measure.MeasureError as error:
            raise ModelError(f"the model's adc window ({side}) against the output stage's: {error}") from None
        parameters[f"i_class_{side}"] = current
        at_end[side] = float(abs(value / targets[side] - 1) > KICK_TOLERANCE)
    run()
    return dict(found), at_end


def without_analyses(text, until):
    """A deck's text with its control lines from the comment line until up
    to its .endc left out."""
    start = text.find(f"\n{until}")
    end = text.find("\n.endc", max(start, 0))
    if start < 0 or end < 0:
        raise ModelError(f"the deck holds no line '{until}' ahead of its .endc")
    return text[:start] + text[end:]


def run_bench_deck(folder, deck, params, header, netlist, init, model=False, until=None):
    """Runs a bench of the whole filter (benches/NAME.sp) in its own
    folder, on the transistors, or on the model in the filter's place,
    with its analyses from the comment line until onwards left out."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
    if until is not None:
        text = without_analyses(text, until)
    title, _, body = text.partition("\n")
    lines = [title]
    if model:
        filter_include = f".include {ROOT}/ip/musbiquad.sp"
        if filter_include not in body:
            raise ModelError(f"benches/{deck} does not include the filter's netlist, so the model cannot stand in")
        body = body.replace(filter_include, f".include {CARD}\n.include {ROOT}/benches/model/dut.inc")
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    else:
        lines += [f".include {header}", f".include {netlist}"]
    name = Path(deck).name
    (folder / name).write_text("\n".join(lines + [body]) + "\n")
    return spice.run(folder, name, init)


def printed(log, name):
    """The value of the last 'name = value' line of a log."""
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.split("=", 1)[0].strip() == name]
    if not values:
        raise ModelError(f"the log printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise ModelError(f"unparsed value '{values[-1]}' of {name}") from None


def filter_checks(folder, parameters, vdd, vcm, header, netlist, init):
    """adc windows, supply rejection at 1 MHz and wake-up times of the
    whole filter, on the transistors and on the model, each run of the
    filter's own bench."""
    figures = {}
    for source, model in (("transistor", False), ("model", True)):
        place = Path(folder) / f"{source}_checks"
        place.mkdir(exist_ok=True)
        if model:
            (place / CARD).write_text(card(parameters))
        # the adc bench's runs at half its step show that its step has
        # converged, which its own row judges, so they are left out here
        run_bench_deck(place, "adc.sp", {"vdd": vdd, "vcm": vcm}, header, netlist, init, model, ADC_CHECK_ENDS)
        windows = {f"window_{side}_ns": 1e9 * measure.worst(post.adc_samples(name, place)[0], "max")
                   for side, name in (("high", "adc.raw"), ("low", "adc_low.raw"))}
        log = run_bench_deck(place, "psrr.sp", {"vdd": vdd, "vcm": vcm}, header, netlist, init, model)
        run_bench_deck(place, "wake.sp", {"vdd": vdd, "vcm": vcm}, header, netlist, init, model)
        wake = post.wake(place)
        figures[source] = {"high": windows["window_high_ns"], "low": windows["window_low_ns"],
                           "psrr": printed(log, "psrr_1meg_db"),
                           "wake_high": wake["settle_us"], "wake_low": wake["settle_low_us"]}
    return figures


def core_wake(folder, r_out):
    """The closed core's wake-up times, its lp current to within the
    current that moves lp by SETTLE_TOLERANCE_V, with the input at either
    extreme."""
    tolerance = SETTLE_TOLERANCE_V / abs(r_out)
    return {side: post.settle_after_enable(f"core_wake_{side}.raw", folder, "i(vlp)", tolerance)[0]
            for side in ("high", "low")}


def model_wake(folder, parameters, side, init, vdd, vcm, code):
    """The model's wake-up times with the input at vcm + 0.5 V * side: of
    lp, and of its core's lp current, read from the model's own state."""
    name = {0: "vcm", 1: "high", -1: "low"}[side]
    (Path(folder) / CARD).write_text(card(parameters))
    run_deck(folder, "wake", {"code": code, "vdd": vdd, "vcm": vcm, "side": side}, {"$SIDE": name}, None, None, init)
    raw = f"model_wake_{name}.raw"
    lp, _, _ = post.settle_after_enable(raw, folder, "v(lp)", SETTLE_TOLERANCE_V)
    core, _, _ = post.settle_after_enable(raw, folder, f"v({MODEL_CORE_CURRENT})",
                                          CORE_CURRENT_SCALE * SETTLE_TOLERANCE_V / abs(parameters["r_out"]))
    return lp, core


def calibrate_wake(folder, parameters, core, output, init, vdd, vcm, code):
    """tau_wake such that the model, input at vcm, wakes as late as the
    output stage does at the core's rest current, and then core_delay such
    that the model's core current settles, summed over the two input
    extremes, as late as the closed core's does, each by secant steps."""
    run = (folder, parameters)
    found = {}

    def at_vcm(tau):
        parameters["tau_wake"] = tau
        found["vcm"] = model_wake(*run, 0, init, vdd, vcm, code)[0]
        return found["vcm"]

    def at_extremes(delay):
        parameters["core_delay"] = delay
        for side, sign in (("high", 1), ("low", -1)):
            found[side], found[f"core_{side}"] = model_wake(*run, sign, init, vdd, vcm, code)
        return found["core_high"] + found["core_low"]

    try:
        measure.solve_secant(at_vcm, parameters.get("tau_wake", TAU_WAKE_START), output["vcm"], WAKE_TOLERANCE,
                             WAKE_STEPS)
        target = core["high"] + core["low"]
        measure.solve_secant(at_extremes, CORE_DELAY_START * target / 2, target, WAKE_TOLERANCE, WAKE_STEPS)
    except measure.MeasureError as error:
        raise ModelError(f"the model's wake-up against the blocks': {error}") from None
    return dict(found)


def lowpass_shape(frequency, parameters):
    """|lp / in|^2 of the model at its reference code, for the noise fit."""
    s = 2j * np.pi * np.asarray(frequency)
    tau1, tau2 = parameters["tau1"], parameters["tau2"]
    gain = parameters["gm_in"] * parameters["k_core"] * parameters["r_out"]
    response = gain / (s**2 * tau1 * tau2 + s * tau2 + 1) \
        * (1 - s * parameters["t_core"] / 2) / (1 + s * parameters["t_core"] / 2) \
        * (1 + s * parameters["tau_out_zero"]) * output_shape(frequency, parameters)
    return np.abs(response) ** 2


def pin_shape(frequency, parameters):
    """The pin's level over the replica's with the 2 pF load."""
    s = 2j * np.pi * np.asarray(frequency)
    impedance = measure.pin_impedance(frequency, [parameters[name] for name in ("r_dc", "r_follow", "tau_shunt")])
    return 1 / (1 + s * (OUTPUT_LOAD_F + parameters["c_pin"]) * impedance)


def output_shape(frequency, parameters):
    """The model's output loop and pin driver with the 2 pF load."""
    s = 2j * np.pi * np.asarray(frequency)
    return pin_shape(frequency, parameters) / (1 + s * parameters["loop_a1"] + s**2 * parameters["loop_a2"])


def noise_parameters(folder, code, parameters, header, netlist, init):
    """Input-referred white and 1/f noise and the white floor at lp, fitted
    to the whole filter's .noise at the code."""
    run_deck(folder, "noise", {"code": code}, {}, header, netlist, init)

    plot = rawfile.read_one(Path(folder) / "noise.raw")
    frequency = plot["frequency"].real
    density = np.abs(plot["onoise_spectrum"])
    band = (frequency >= NOISE_FIT_BAND[0] * 0.999) & (frequency <= NOISE_FIT_BAND[1] * 1.001)
    # the floor enters ahead of the output stage's loop, so it falls off with it
    floor_shape = np.abs(output_shape(frequency[band], parameters)) ** 2
    white, flicker, floor, misfit = measure.fit_noise(frequency[band], density[band],
                                                      lowpass_shape(frequency[band], parameters), floor_shape)
    return {"vn_white": white, "vn_flicker": flicker, "vn_out": floor}, misfit


def card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model musbiquad_model musbiquad {values}\n"


def _codes(codes):
    return {"$CODES": " ".join(str(code) for code in codes)}


def fitted(path, name):
    plot = rawfile.read_one(path)
    return measure.fit_lowpass(plot["frequency"].real, plot[name])[:3]


def filter_response(folder, codes, header, netlist, init):
    """f0, Q and dc gain of the whole filter's transistors at each code, or
    the reason why a code's response could not be fitted."""
    run_deck(folder, "filter", {}, _codes(codes), header, netlist, init)
    found = {}
    for code in codes:
        try:
            found[code] = fitted(Path(folder) / f"filter_ac_{code}", "v(lp)")
        except measure.MeasureError as error:
            found[code] = str(error)
    return found


def run_model(folder, code, codes, vdd, vcm, init):
    if code not in codes:
        raise ModelError(f"code {code} is not among the codes the model deck sweeps")
    log = run_deck(folder, "run", {"code": code, "vdd": vdd, "vcm": vcm}, {**_codes(codes), "$CODE": str(code)},
                   None, None, init)
    op = _needs(tagged(log, "model_op"), ("lp_offset_mv", "supply_ua"), "the model deck")
    at_codes = {other: fitted(Path(folder) / f"model_ac_{other}", "v(lp)") for other in codes}

    plot = rawfile.read_one(Path(folder) / f"model_ac_{code}")
    frequency = plot["frequency"].real
    f0, q, gain, _ = measure.fit_lowpass(frequency, plot["v(lp)"])
    figures = {"f0_mhz": f0 / 1e6, "q": q, "gain_db": 20 * np.log10(gain),
               "bp_f0_mhz": measure.fit_bandpass_peak(frequency, plot["v(bp)"]) / 1e6}

    figures.update(post.noise(folder, "model_noise.raw"))
    plot = rawfile.read_one(Path(folder) / "model_thd.raw")
    figures["thd_dbc"] = measure.thd_dbc(plot["time"].real, plot["v(lp)"].real, TONE_HZ, TONE_PERIODS)

    figures["lp_offset_mv"] = op["lp_offset_mv"]
    figures["supply_ua"] = op["supply_ua"] - REFERENCE_A * 1e6
    return figures, at_codes


def derive(folder, code, vdd, vcm, header, netlist, init):
    op, parameters, transfer = core_parameters(folder, code, header, netlist, init)
    parameters.update(input_parameters(folder, code, op, vcm, header, netlist, init))
    parameters["k_core"] = transfer / parameters["gm_in"]

    peak = abs(parameters["k_core"] * parameters["gm_in"]) * INPUT_SPAN_V
    output, output_wake, output_misfit = output_parameters(folder, code, op, vcm, peak, header, netlist, init)
    parameters.update(output)
    stage, stage_windows = stage_parameters(folder, code, op, vcm, vdd, parameters["r_out"], header, netlist, init)
    parameters.update(stage)
    # a supply response that cannot be fitted leaves the model without a supply
    # term and psrr_1mhz_error_db unprinted, so that its row fails while the
    # model's other figures stand
    try:
        supply, supply_fit = supply_parameters(folder, vdd)
    except measure.MeasureError as error:
        sys.stderr.write(f"model: the blocks' supply response could not be fitted: {error}\n")
        supply, supply_fit = {"vdd_ref": vdd}, {}
    parameters.update(supply)
    noise, misfit = noise_parameters(folder, code, parameters, header, netlist, init)
    parameters.update(noise)
    core = core_wake(folder, parameters["r_out"])
    wake = calibrate_wake(folder, parameters, core, output_wake, init, vdd, vcm, code)

    # the recovery is matched after the wake-up, because with tau_wake and
    # core_delay at their defaults the model's operating point at ff_hot sat
    # 50 mV off its rest. a recovery that cannot be matched leaves the adc
    # rows unprinted, with the class-ab current at the lower end of its bracket
    try:
        kick, at_end = calibrate_recovery(folder, parameters, stage_windows, init, vdd, vcm, code)
    except ModelError as error:
        sys.stderr.write(f"model: {error}\n")
        parameters["i_class_low"] = parameters["i_class_high"] = CLASS_BRACKET[0]
        kick, at_end = {}, {}
    return parameters, {"output_fit_misfit_pct": 100 * output_misfit["output"],
                        "pin_fit_misfit_pct": 100 * output_misfit["pin"], "noise_fit_misfit_pct": 100 * misfit,
                        **{f"wake_core_{side}_us": value * 1e6 for side, value in core.items()},
                        **{f"wake_output_{side}_us": value * 1e6 for side, value in output_wake.items()},
                        **{f"wake_model_{side}_us": value * 1e6 for side, value in wake.items()},
                        "stage_window_high_ns": stage_windows["high"] * 1e9,
                        "stage_window_low_ns": stage_windows["low"] * 1e9,
                        **{f"kick_window_{side}_ns": window * 1e9 for side, window in kick.items()},
                        **{f"i_class_{side}_at_end": flag for side, flag in at_end.items()},
                        **supply_fit}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    code = REFERENCE_CODE
    try:
        vcm = float(os.environ["SIGNOFF_VCM"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        init = spiceinit()
        transistor = filter_response(folder, CHECK_CODES, header, netlist, init)
        parameters, fit = derive(folder, code, vdd, vcm, header, netlist, init)
        (folder / CARD).write_text(card(parameters))
        figures, model = run_model(folder, code, CHECK_CODES, vdd, vcm, init)
        checks = filter_checks(folder, parameters, vdd, vcm, header, netlist, init)
    except ERRORS as error:
        sys.stderr.write(f"model: {error}\n")
        return 1

    # a code whose transistor response cannot be fitted leaves f0_error_pct
    # unprinted, so that its row fails, while the model's own figures stand
    unfitted = {other: reason for other, reason in transistor.items() if isinstance(reason, str)}
    for other, reason in unfitted.items():
        sys.stderr.write(f"model: the whole filter's response at code {other} could not be fitted: {reason}\n")
    errors = {other: 100 * abs(model[other][0] / transistor[other][0] - 1) for other in CHECK_CODES
              if other not in unfitted}
    if not unfitted:
        print(f"f0_error_pct = {max(errors.values()):.6g}")
    for other, error in errors.items():
        print(f"f0_error_code{other}_pct = {error:.6g}")
    if code not in unfitted:
        f0, q, gain = transistor[code]
        print(f"f0_transistor_mhz = {f0 / 1e6:.6g}")
        print(f"q_transistor = {q:.6g}")
        print(f"gain_transistor_db = {20 * np.log10(gain):.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    transistor, modelled = checks["transistor"], checks["model"]
    for side in ("high", "low"):
        if f"kick_window_{side}_ns" in fit:
            print(f"adc_window_{side}_error_pct = {100 * (modelled[side] / transistor[side] - 1):.6g}")
        print(f"adc_window_{side}_ns = {modelled[side]:.6g}")
        print(f"adc_window_{side}_transistor_ns = {transistor[side]:.6g}")
    for side in ("high", "low"):
        print(f"wake_{side}_error_pct = {100 * (modelled['wake_' + side] / transistor['wake_' + side] - 1):.6g}")
        print(f"wake_{side}_us = {modelled['wake_' + side]:.6g}")
        print(f"wake_{side}_transistor_us = {transistor['wake_' + side]:.6g}")
    if "supply_b0" in parameters:
        print(f"psrr_1mhz_error_db = {modelled['psrr'] - transistor['psrr']:.6g}")
    print(f"psrr_1mhz_db = {modelled['psrr']:.6g}")
    print(f"psrr_1mhz_transistor_db = {transistor['psrr']:.6g}")
    for name, key, scale in PRINTED:
        if key in parameters:
            print(f"{name} = {parameters[key] * scale:.6g}")
    for name, value in fit.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
