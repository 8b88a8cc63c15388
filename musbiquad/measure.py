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
