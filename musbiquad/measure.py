import numpy as np
from scipy import fft, integrate, optimize


class MeasureError(ValueError):
    pass


def _crossing(frequency, phase_deg, target):
    below = phase_deg - target
    for index in range(len(below) - 1):
        if below[index] > 0 >= below[index + 1]:
            fraction = below[index] / (below[index] - below[index + 1])
            logs = np.log10(frequency[index : index + 2])
            return 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    return None


def fit_lowpass(frequency, response, span=2.0, tolerance=0.03, max_delay=200e-9):
    """f0 (Hz), Q, dc gain and excess delay (s) of
    H = K w0^2/(s^2 + s w0/Q + w0^2) exp(-s delay), fitted to the points
    within a factor of span around the -90 degree point. The delay stands
    for the parasitic poles far above f0."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 5:
        raise MeasureError("response needs at least five points with one frequency each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 45:
        raise MeasureError(f"phase starts at {phase[0]:.0f} deg: not a non-inverting low-pass")
    f90 = _crossing(frequency, phase, -90.0)
    if f90 is None:
        raise MeasureError("the response never crosses -90 deg")
    window = (frequency >= f90 / span) & (frequency <= f90 * span)
    if np.count_nonzero(window) < 5:
        raise MeasureError("fewer than five points around the -90 deg crossing")

    scale = 2 * np.pi * f90
    s = 2j * np.pi * frequency[window] / scale
    measured = response[window]

    # start from the linear fit of 1/H to a quadratic in s
    basis = np.stack([s**2, s, np.ones_like(s)], axis=1)
    system = np.concatenate([basis.real, basis.imag])
    target = np.concatenate([(1 / measured).real, (1 / measured).imag])
    (a, b, c), *_ = np.linalg.lstsq(system, target, rcond=None)
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasureError("the response does not fit a second-order low-pass")
    start = [np.log(1 / c), np.log(np.sqrt(c / a)), np.log(np.sqrt(a * c) / b), 0.0]

    def model(parameters):
        gain, w0, q = np.exp(parameters[:3])
        return gain * w0**2 / (s**2 + s * w0 / q + w0**2) * np.exp(-s * parameters[3])

    def residual(parameters):
        error = (model(parameters) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    bound = max_delay * scale
    result = optimize.least_squares(residual, start, bounds=([-np.inf] * 3 + [0.0], [np.inf] * 3 + [bound]))
    if not result.success:
        raise MeasureError(f"the low-pass fit did not converge ({result.message})")
    misfit = np.max(np.abs(model(result.x) - measured) / np.abs(measured))
    if misfit > tolerance:
        raise MeasureError(f"second-order low-pass fit misses by {100 * misfit:.1f}%")
    if result.x[3] >= 0.999 * bound:
        raise MeasureError(f"excess delay reaches the fit's bound of {max_delay * 1e9:.0f} ns")
    gain, w0, q = np.exp(result.x[:3])
    return w0 * scale / (2 * np.pi), q, gain, result.x[3] / scale


def fit_bandpass_peak(frequency, response):
    """Centre frequency (Hz) of a band-pass: its magnitude peak, refined by
    a parabola through the three points around it on a log-frequency axis.
    Excess delay turns the phase but leaves the magnitude alone, so the
    peak is not pulled the way a phase crossing is."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 5:
        raise MeasureError("response needs at least five points with one frequency each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise MeasureError("the magnitude peaks at an end of the sweep: not a band-pass")
    ends = max(magnitude[0], magnitude[-1])
    if magnitude[peak] < 2 * ends:
        raise MeasureError("the magnitude peak stands less than 6 dB above both ends: not a band-pass")
    x = np.log10(frequency[peak - 1 : peak + 2])
    y = 20 * np.log10(magnitude[peak - 1 : peak + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return float(frequency[peak])
    return float(10 ** (-b / (2 * a)))


def gain_db_at(frequency, response, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    magnitude = np.interp(np.log10(at), np.log10(frequency), np.abs(response))
    return 20 * np.log10(magnitude)


def thd_dbc(time, signal, fundamental, periods, harmonics=9, points_per_period=256):
    """THD of the last whole periods of a waveform, resampled uniformly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    period = 1.0 / fundamental
    start = time[-1] - periods * period
    if periods < 1 or start < time[0]:
        raise MeasureError(f"the record holds fewer than {periods} periods")
    if harmonics >= points_per_period // 2:
        raise MeasureError("too few points a period for the harmonics asked")
    count = periods * points_per_period
    uniform = start + np.arange(count) * (periods * period / count)
    spectrum = fft.rfft(np.interp(uniform, time, signal)) / count
    lines = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if lines[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(lines[1:] ** 2)) / lines[0])


def integrated_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density is negative or not finite")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    power = np.interp(np.log10(grid), np.log10(frequency), density**2)
    return float(np.sqrt(integrate.trapezoid(power, grid)))


def settle_time(time, signal, start, tolerance, final=None):
    """Time from start until the signal stays within tolerance of final
    (default: its last value)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if final is None:
        final = signal[-1]
    after = time >= start
    if not np.any(after):
        raise MeasureError("the record ends before the start")
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    return float(time[last + 1] - start)


def switch_edges(time, control, rising=True):
    """Times at which a switch control crosses halfway between its extremes."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if control.max() - control.min() < 0.1:
        raise MeasureError("the switch control never switches")
    threshold = 0.5 * (control.min() + control.max())
    above = control >= threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - control[indices]) / (control[indices + 1] - control[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def track_phases(time, control):
    """Each track phase (control high) as its closing time, its end and the
    mask of its points; a phase still open at the end runs to the last point."""
    closes = switch_edges(time, control, rising=True)
    opens = switch_edges(time, control, rising=False)
    if len(closes) == 0:
        raise MeasureError("the track switch never closes")
    phases = []
    for number, close in enumerate(closes):
        later = opens[opens > close]
        end = later[0] if len(later) else time[-1]
        phase = (time >= close) & (time <= end)
        if np.count_nonzero(phase) < 3:
            raise MeasureError(f"track phase {number} holds fewer than three points")
        phases.append((close, end, phase))
    return phases


def track_windows(time, control, sampled, level, tolerance):
    """For each track phase (control high), the time from the switch closing
    until the sampled voltage stays within tolerance of level. A phase must
    settle within its first three quarters, so that staying settled shows."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if time.ndim != 1 or time.shape != control.shape or time.shape != sampled.shape or len(time) < 3:
        raise MeasureError("track windows need time, control and sampled vectors of one length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(sampled)) and np.isfinite(level)):
        raise MeasureError("a waveform is not finite")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")

    windows = []
    for number, (close, end, phase) in enumerate(track_phases(time, control)):
        outside = np.nonzero(phase & (np.abs(sampled - level) > tolerance))[0]
        if len(outside) == 0:
            window = 0.0
        else:
            last = outside[-1]
            if last + 1 >= len(time) or time[last + 1] > end:
                raise MeasureError(f"sample {number} has not settled by the end of its track phase")
            window = time[last + 1] - close
        if window > 0.75 * (end - close):
            raise MeasureError(f"sample {number} settles {window * 1e9:.0f} ns into a "
                               f"{(end - close) * 1e9:.0f} ns track phase, too late to show that it stays")
        windows.append(float(window))
    return windows


def track_overshoots(time, control, signal, level):
    """Highest excursion of signal above level during each track phase
    (control high), zero where it never rises above level."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != control.shape or time.shape != signal.shape or len(time) < 3:
        raise MeasureError("the overshoot needs time, control and signal vectors of one length")
    if not (np.all(np.isfinite(signal)) and np.isfinite(level)):
        raise MeasureError("a waveform is not finite")
    return [max(0.0, float(np.max(signal[phase] - level))) for _, _, phase in track_phases(time, control)]


def overshoot_pct(time, signal, start):
    """Overshoot of a step response past its final value, in % of the step."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[time < start]
    if len(before) == 0:
        raise MeasureError("no samples before the step")
    initial = before[-1]
    final = signal[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError("the output did not step")
    after = signal[time >= start]
    peak = np.max((after - initial) / step)
    return float(100 * max(peak - 1.0, 0.0))


def worst(values, sense):
    """The worst of a set of figures: the lowest for sense 'min' (a lower
    limit), the highest for sense 'max'."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to pick from")
    if any(not np.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense '{sense}'")


def pick_trim_code(codes, f0, target):
    """Code whose f0 lies nearest the target, after checking that f0 rises
    with every code step."""
    codes = list(codes)
    f0 = list(f0)
    if len(codes) != len(f0) or len(codes) < 2:
        raise MeasureError("trim needs one f0 for each of two or more codes")
    order = np.argsort(codes)
    codes = [codes[index] for index in order]
    f0 = [f0[index] for index in order]
    for index in range(1, len(codes)):
        if not f0[index] > f0[index - 1]:
            raise MeasureError(f"f0 does not rise from code {codes[index - 1]} to {codes[index]}")
    best = int(np.argmin(np.abs(np.asarray(f0) - target)))
    return codes[best], f0[best]


def cubic_fit(x, y, span):
    """Offset, slope and the relative second- and third-order terms of
    y = offset + slope*(x + a2 x^2 + a3 x^3), fitted over |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("sweep and figure need one value each")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the swept figure is not finite")
    if x.min() > -span or x.max() < span:
        raise MeasureError(f"sweep {x.min():g} to {x.max():g} does not cover +-{span:g}")
    inside = np.abs(x) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("fewer than eight points within the span")
    c3, c2, c1, c0 = np.polyfit(x[inside], y[inside], 3)
    if c1 == 0:
        raise MeasureError("the sweep has no slope")
    return c0, c1, c2 / c1, c3 / c1


def fit_noise(frequency, density, shape, floor_shape=None, tolerance=0.5):
    """White and 1/f power densities before a known shape |H|^2, and a white
    floor after it, with a shape of its own (flat by default):
    density^2 = shape (white + flicker/f) + floor floor_shape, fitted with
    relative weights and no negative term. Returns the three terms and the
    largest relative misfit of the density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    shape = np.asarray(shape, dtype=float)
    floor_shape = np.ones_like(shape) if floor_shape is None else np.asarray(floor_shape, dtype=float)
    if not (frequency.shape == density.shape == shape.shape == floor_shape.shape) or len(frequency) < 6:
        raise MeasureError("noise fit needs six or more points with one density and shape each")
    if np.any(density <= 0) or not np.all(np.isfinite(density)) or not np.all(np.isfinite(shape)) \
            or not np.all(np.isfinite(floor_shape)):
        raise MeasureError("noise density is not positive and finite")
    power = density**2
    basis = np.stack([shape, shape / frequency, floor_shape], axis=1) / power[:, None]
    terms, _ = optimize.nnls(basis, np.ones_like(power))
    fitted = basis @ terms * power
    if np.any(fitted <= 0):
        raise MeasureError("the noise fit is zero somewhere in the band")
    misfit = float(np.max(np.abs(np.sqrt(fitted) / density - 1)))
    if misfit > tolerance:
        raise MeasureError(f"noise fit misses by {100 * misfit:.0f}%")
    white, flicker, floor = terms
    return float(white), float(flicker), float(floor), misfit


def fit_pole_zero(frequency, response, low, high, tolerance=0.05):
    """Time constants of H = (1 + s tau_zero)/(1 + s tau_pole), fitted to the
    response over low to high after scaling it to 1 at its lowest frequency,
    with the zero kept in the left half plane. Returns tau_pole, tau_zero
    and the largest relative misfit."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise MeasureError("response needs one frequency each")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if response[0] == 0 or not np.all(np.isfinite(response)):
        raise MeasureError("the response is zero at its start or not finite")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise MeasureError("fewer than five points in the band")
    s = 2j * np.pi * frequency[band]
    measured = response[band] / response[0]
    scale = 1 / (2 * np.pi * high)

    def residual(taus):
        error = ((1 + s * taus[1] * scale) / (1 + s * taus[0] * scale) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [1.0, 0.0], bounds=([0.0, 0.0], [np.inf, np.inf]))
    if not result.success:
        raise MeasureError(f"the pole-zero fit did not converge ({result.message})")
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > tolerance:
        raise MeasureError(f"pole-zero fit misses by {100 * misfit:.1f}%")
    return float(result.x[0] * scale), float(result.x[1] * scale), misfit


def _response_band(frequency, response, low, high, minimum):
    """Checked arrays of a swept response and the mask of its points from
    low to high, which must hold at least minimum points."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError("response needs one frequency each")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response is zero or not finite")
    band = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    if np.count_nonzero(band) < minimum:
        raise MeasureError(f"fewer than {minimum} points in the band")
    return frequency, response, band


def fit_pole_pair(frequency, response, low, high, load_time=0.0, tolerance=0.05):
    """a1, a2 and tau_zero of (1 + s tau_zero)/(1 + a1 s + a2 s^2), fitted
    over low to high to a response scaled to 1 at its lowest frequency,
    after the pole of a load with time constant load_time is taken out.
    Both poles and the zero stay in the left half plane. Returns the three
    and the largest relative misfit."""
    frequency, response, band = _response_band(frequency, response, low, high, 6)
    scale = 1 / (2 * np.pi * high)
    s = 2j * np.pi * frequency[band] * scale
    # scaled by a real number, because the lowest point's own phase would turn the whole response
    measured = response[band] / response[0].real * (1 + s * load_time / scale)

    def model(parameters):
        a1, a2, zero = parameters
        return (1 + s * zero) / (1 + a1 * s + a2 * s**2)

    def residual(parameters):
        error = (model(parameters) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    # start from the linear fit of H (1 + a1 s + a2 s^2) = 1 + tau_zero s
    weight = 1 / np.abs(measured)
    basis = np.stack([-measured * s, -measured * s**2, s], axis=1) * weight[:, None]
    system = np.concatenate([basis.real, basis.imag])
    target = np.concatenate([((measured - 1) * weight).real, ((measured - 1) * weight).imag])
    start, *_ = np.linalg.lstsq(system, target, rcond=None)
    start = np.maximum(start, [1e-3, 1e-3, 0.0])
    result = optimize.least_squares(residual, start, bounds=([0.0, 0.0, 0.0], [np.inf, np.inf, np.inf]),
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise MeasureError(f"the pole pair fit did not converge ({result.message})")
    misfit = float(np.max(np.abs(model(result.x) / measured - 1)))
    if misfit > tolerance:
        raise MeasureError(f"pole pair fit misses by {100 * misfit:.1f}%")
    a1, a2, zero = result.x
    if a1 <= 0 or a2 <= 0:
        raise MeasureError("the fitted output stage has a pole on or right of the imaginary axis")
    return float(a1 * scale), float(a2 * scale**2), float(zero * scale), misfit


def pin_impedance(frequency, parameters):
    """The pin driver's impedance (r_dc + r_follow s tau_shunt)/(1 + s tau_shunt),
    with parameters r_dc, r_follow and tau_shunt."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r_dc, r_follow, tau_shunt = parameters
    return (r_dc + r_follow * s * tau_shunt) / (1 + s * tau_shunt)


def fit_pin_impedance(frequency, impedance, load, low, high, tolerance=0.05):
    """r_dc, r_follow and tau_shunt of the pin driver, fitted over low to
    high to a pin's impedance measured with a capacitance load on it (the
    pin's own included), after the load is taken out. Returns the three and
    the largest relative misfit."""
    frequency, impedance, band = _response_band(frequency, impedance, low, high, 8)
    if not load >= 0:
        raise MeasureError("the pin's load must not be negative")
    s = 2j * np.pi * frequency[band]
    driver = 1 / (1 / impedance[band] - s * load)
    if np.any(driver.real <= 0):
        raise MeasureError("the pin's impedance has a negative real part once its load is taken out")

    # start from the lowest point's resistance, the highest point's and the
    # frequency at which the driver's impedance has risen to 0.7 of the highest
    r_dc = float(driver[0].real)
    r_follow = float(np.abs(driver[-1]))
    if r_follow <= 2 * r_dc:
        raise MeasureError("the pin's impedance does not rise over the band, so it holds no shunt loop")
    middle = np.nonzero(np.abs(driver) >= 0.7 * r_follow)[0][0]
    start = np.log([r_dc, r_follow, 1 / (2 * np.pi * frequency[band][middle])])

    def residual(logs):
        error = pin_impedance(frequency[band], np.exp(logs)) / driver - 1
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise MeasureError(f"the pin impedance fit did not converge ({result.message})")
    fitted = np.exp(result.x)
    misfit = float(np.max(np.abs(pin_impedance(frequency[band], fitted) / driver - 1)))
    if misfit > tolerance:
        raise MeasureError(f"pin impedance fit misses by {100 * misfit:.1f}%")
    return (*(float(value) for value in fitted), misfit)


def fit_admittance(frequency, admittance, low, high, tolerance=0.25):
    """Conductance g and capacitance c of g + s c fitted by least squares
    over low to high, each point weighted by its own magnitude. Returns the
    two and the largest relative misfit."""
    frequency, admittance, band = _response_band(frequency, admittance, low, high, 5)
    omega = 2 * np.pi * frequency[band]
    measured = admittance[band]
    weight = 1 / np.abs(measured)
    system = np.concatenate([np.stack([weight, np.zeros_like(omega)], axis=1),
                             np.stack([np.zeros_like(omega), omega * weight], axis=1)])
    target = np.concatenate([measured.real * weight, measured.imag * weight])
    (conductance, capacitance), *_ = np.linalg.lstsq(system, target, rcond=None)
    misfit = float(np.max(np.abs((conductance + 1j * omega * capacitance) / measured - 1)))
    if misfit > tolerance:
        raise MeasureError(f"admittance fit misses by {100 * misfit:.1f}%")
    return float(conductance), float(capacitance), misfit


def load_admittance(frequency, admittance, at):
    """Conductance at the lowest frequency and capacitance at the frequency
    at of a load's admittance G + s C, read from a sweep that covers it."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 2:
        raise MeasureError("admittance needs one frequency each")
    if not np.all(np.isfinite(admittance)):
        raise MeasureError("the admittance is not finite")
    if frequency[0] > at or frequency[-1] < at:
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {at:g} Hz")
    susceptance = float(np.interp(np.log10(at), np.log10(frequency), admittance.imag))
    capacitance = susceptance / (2 * np.pi * at)
    if capacitance <= 0:
        raise MeasureError(f"the load is not capacitive at {at:g} Hz")
    return float(admittance[0].real), capacitance


def max_slope(time, signal):
    """Largest rate of change of a transient, in units a second, from
    differences over steps of the time axis."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 10:
        raise MeasureError("a slope needs ten or more points, one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the transient is not finite")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasureError("the time axis does not rise")
    slope = float(np.max(np.abs(np.diff(signal)) / step))
    if slope == 0:
        raise MeasureError("the transient never moves")
    return slope


def ramp(x, width):
    """Soft max(x, 0) of the given width, as the Verilog-A model writes it."""
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + width * np.log1p(np.exp(-np.abs(x) / width))


def pull_limit(voltage, current, top, knee, slope=0.0, width=0.02):
    """Current of a pull-up whose top is at top: current (1 + slope u)
    (1 - exp(-u/knee)) with u = top - v, as the Verilog-A model writes it."""
    below = ramp(top - np.asarray(voltage, dtype=float), width)
    return current * (1 + slope * below) * (1 - np.exp(-below / knee))


def sink_limit(voltage, k, threshold, saturation, width=0.02):
    """Current of a shunt that sinks k d^2/(1 + d/saturation), d = v - threshold,
    as the Verilog-A model writes it."""
    overdrive = ramp(np.asarray(voltage, dtype=float) - threshold, width)
    return k * overdrive**2 / (1 + overdrive / saturation)


def _limit_points(voltage, current, floor, what):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise MeasureError(f"{what} needs one current for each voltage")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError(f"{what}: a value is not finite")
    if current.max() <= 0:
        raise MeasureError(f"{what}: the stage delivers no current")
    used = current > floor * current.max()
    if np.count_nonzero(used) < 6:
        raise MeasureError(f"{what}: fewer than six points above {floor:g} of the largest current")
    return voltage[used], current[used]


def fit_pull_limit(voltage, current, rail, floor=0.05, tolerance=0.1):
    """Current, headroom below rail, knee and slope of the pull-up's limit,
    current (1 + slope u) (1 - exp(-u/knee)) with u = rail - headroom - v,
    fitted to a forced sweep of the pin where it delivers more than floor
    of its largest current. The slope is the pull-up's output conductance
    far below the rail. Returns the four and the largest misfit as a
    fraction of the largest current."""
    voltage, current = _limit_points(voltage, current, floor, "pull-up limit")
    largest = current.max()

    def residual(parameters):
        return (pull_limit(voltage, parameters[0] * largest, rail - parameters[1], parameters[2], parameters[3])
                - current) / largest

    result = optimize.least_squares(residual, [1.0, 0.05, 0.1, 0.0],
                                    bounds=([0.0, -1.0, 1e-3, 0.0], [np.inf, rail, 10.0, 10.0]))
    if not result.success:
        raise MeasureError(f"the pull-up limit fit did not converge ({result.message})")
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > tolerance:
        raise MeasureError(f"pull-up limit fit misses by {100 * misfit:.1f}% of its largest current")
    return float(result.x[0] * largest), float(result.x[1]), float(result.x[2]), float(result.x[3]), misfit


def fit_sink_limit(voltage, current, floor=0.05, tolerance=0.05):
    """k, threshold and saturation voltage of the shunt's limit
    k d^2/(1 + d/saturation), d = v - threshold, fitted where the current is
    more than floor of its largest. Returns the three and the largest
    misfit as a fraction of the largest current."""
    voltage, current = _limit_points(voltage, current, floor, "sink limit")
    largest = current.max()
    # the square law through the two lowest points starts the fit
    slope, intercept = np.polyfit(voltage[:2], np.sqrt(current[:2]), 1)
    if slope <= 0:
        raise MeasureError("the sink current does not rise with the pin's voltage")
    start = [slope**2 / largest, -intercept / slope, 1.0]

    def residual(parameters):
        return (sink_limit(voltage, parameters[0] * largest, parameters[1], parameters[2]) - current) / largest

    result = optimize.least_squares(residual, start, bounds=([0.0, voltage.min() - 2.0, 1e-3],
                                                             [np.inf, voltage.min(), 100.0]))
    if not result.success:
        raise MeasureError(f"the sink limit fit did not converge ({result.message})")
    misfit = float(np.max(np.abs(residual(result.x))))
    if misfit > tolerance:
        raise MeasureError(f"sink limit fit misses by {100 * misfit:.1f}% of its largest current")
    return float(result.x[0] * largest), float(result.x[1]), float(result.x[2]), misfit


def kick_share(time, pin, gate, start, span):
    """The gate's largest fall over the pin's within span after start, each
    from its level just before start."""
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if time.ndim != 1 or time.shape != pin.shape or time.shape != gate.shape:
        raise MeasureError("the kick needs time, pin and gate vectors of one length")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gate))):
        raise MeasureError("a waveform of the kick is not finite")
    before = time < start
    during = (time >= start) & (time <= start + span)
    if not np.any(before) or np.count_nonzero(during) < 3:
        raise MeasureError("the kick's record does not cover its start and span")
    pin_fall = pin[before][-1] - pin[during].min()
    gate_fall = gate[before][-1] - gate[during].min()
    if pin_fall <= 0:
        raise MeasureError("the pin does not fall under the kick")
    if gate_fall < 0 or gate_fall >= pin_fall:
        raise MeasureError(f"the gate falls {gate_fall * 1e3:.1f} mV where the pin falls {pin_fall * 1e3:.1f} mV")
    return float(gate_fall / pin_fall)


def _real_root(coefficients):
    """A real root of the polynomial with these rising coefficients (the one
    nearest the real axis, and of those the largest), and the polynomial
    divided by (1 - s/root)."""
    roots = np.roots(coefficients[::-1])
    index = min(range(len(roots)), key=lambda k: (round(abs(roots[k].imag), 9), -abs(roots[k])))
    root = roots[index].real
    quotient, _ = np.polynomial.polynomial.polydiv(coefficients, [1, -1 / root])
    return root, quotient.real


def fit_third_order(frequency, response, low, high, tolerance=0.1):
    """zero, pole, b0, b1, b2, a1 and a2 of
    (1 + zero s)/(1 + pole s) (b0 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2)
    fitted to a complex response over low to high, with every pole in the
    left half plane. Returns the seven and the largest relative misfit."""
    frequency, response, band = _response_band(frequency, response, low, high, 12)
    scale = 1 / (2 * np.pi * high)
    s = 2j * np.pi * frequency[band] * scale
    measured = response[band]

    def model(parameters):
        zero, pole, b0, b1, b2, a1, a2 = parameters
        return (1 + zero * s) / (1 + pole * s) * (b0 + b1 * s + b2 * s**2) / (1 + a1 * s + a2 * s**2)

    def residual(parameters):
        error = (model(parameters) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    # start from the linear fit of H D = N, reweighted by the last D, then
    # split N and D each into a first-order and a second-order factor
    denominator = np.ones_like(s)
    for _ in range(10):
        weight = 1 / np.abs(measured * denominator)
        basis = np.stack([np.ones_like(s), s, s**2, s**3, -measured * s, -measured * s**2, -measured * s**3], axis=1)
        basis = basis * weight[:, None]
        system = np.concatenate([basis.real, basis.imag])
        target = np.concatenate([(measured * weight).real, (measured * weight).imag])
        linear, *_ = np.linalg.lstsq(system, target, rcond=None)
        denominator = 1 + linear[4] * s + linear[5] * s**2 + linear[6] * s**3
    zero_root, quadratic = _real_root(linear[:4])
    pole_root, poles = _real_root(np.concatenate([[1.0], linear[4:]]))
    start = np.array([-1 / zero_root, 1 / abs(pole_root), *quadratic, abs(poles[1]), abs(poles[2])])
    # poles are kept within ten times the band's top: the band says little about
    # poles beyond, and a pair that runs away there makes the model stiff
    lower = np.array([-np.inf, 0.1, -np.inf, -np.inf, -np.inf, 0.0, 0.01])
    start = np.maximum(start, lower + 1e-3)
    result = optimize.least_squares(residual, start, bounds=(lower, [np.inf] * 7))
    if not result.success:
        raise MeasureError(f"the third-order fit did not converge ({result.message})")
    misfit = float(np.max(np.abs(model(result.x) / measured - 1)))
    if misfit > tolerance:
        raise MeasureError(f"third-order fit misses by {100 * misfit:.1f}%")
    zero, pole, b0, b1, b2, a1, a2 = result.x
    if pole <= 0 or a1 <= 0 or a2 <= 0:
        raise MeasureError("the fitted response has a pole on or right of the imaginary axis")
    return (float(zero * scale), float(pole * scale), float(b0), float(b1 * scale), float(b2 * scale**2),
            float(a1 * scale), float(a2 * scale**2), misfit)


def solve_bracketed(function, low, high, target, tolerance, steps, nearest_end=False):
    """x between low and high at which function(x) comes within tolerance
    (relative) of target, by bisection on log x. function(low) and
    function(high) must lie on either side of target, unless nearest_end
    is set, in which case a target beyond both gives the end whose value
    lies nearer it. Returns x and its value."""
    if not 0 < low < high:
        raise MeasureError("the bracket must be positive and rising")
    ends = [function(low), function(high)]
    if not all(np.isfinite(ends)):
        raise MeasureError("the calibrated figure is not finite at an end of the bracket")
    for x, value in zip((low, high), ends):
        if abs(value / target - 1) <= tolerance:
            return x, value
    if (ends[0] - target) * (ends[1] - target) > 0:
        if nearest_end:
            index = int(np.argmin([abs(np.log(value / target)) for value in ends]))
            return (low, high)[index], ends[index]
        raise MeasureError(f"the figure runs from {ends[0]:g} to {ends[1]:g} over {low:g} to {high:g}, "
                           f"which does not take in {target:g}")
    below, above = np.log(low), np.log(high)
    sign = np.sign(ends[0] - target)
    for _ in range(steps):
        middle = 0.5 * (below + above)
        value = function(float(np.exp(middle)))
        if not np.isfinite(value):
            raise MeasureError(f"the calibrated figure is not finite at {np.exp(middle):g}")
        if abs(value / target - 1) <= tolerance:
            return float(np.exp(middle)), value
        if np.sign(value - target) == sign:
            below = middle
        else:
            above = middle
    raise MeasureError(f"came no nearer than {abs(value / target - 1) * 100:.1f}% to the target in {steps} steps")


def solve_secant(function, start, target, tolerance, steps):
    """x > 0 at which function(x) comes within tolerance (relative) of
    target, by secant steps from start. The first step, and any step after
    which the value stood still, scales x by target over the value. Returns
    x and its value."""
    if not (start > 0 and target > 0):
        raise MeasureError("the start and the target must be positive")
    tried = []
    x = float(start)
    for _ in range(steps):
        value = function(x)
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the calibrated figure is {value:g} at {x:g}")
        tried.append((x, value))
        if abs(value / target - 1) <= tolerance:
            return x, value
        if len(tried) == 1 or tried[-1][1] == tried[-2][1]:
            x = x * target / value
        else:
            (x_a, value_a), (x_b, value_b) = tried[-2:]
            x = x_b + (target - value_b) * (x_b - x_a) / (value_b - value_a)
        if x <= 0:
            x = min(step[0] for step in tried) / 2
    nearest = min(abs(value / target - 1) for _, value in tried)
    raise MeasureError(f"came no nearer than {nearest * 100:.1f}% to the target in {steps} steps")
