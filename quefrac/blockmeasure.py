"""Block figures for the loop model: band curves, pump, reset delay, preset settling, filter, model agreement."""

import numpy as np

from quefrac.measure import MeasureError, _arrays, crossings


def level_frequencies(edges, windows, least=4, tolerance=5e-3):
    """Mean frequency of the rising edges inside each (start, stop) window.

    The first and second half of a window must agree within tolerance, so a level that is still settling fails
    instead of giving a mean of a moving frequency.
    """
    (edges,) = _arrays(edges)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("clock edges not increasing")
    result = []
    for start, stop in windows:
        if not start < stop:
            raise MeasureError(f"window [{start:g}, {stop:g}] is empty")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < least + 1:
            raise MeasureError(f"{max(inside.size - 1, 0)} periods in [{start:g}, {stop:g}], need {least}")
        periods = np.diff(inside)
        half = periods.size // 2
        first, second = periods[:half].mean(), periods[-half:].mean()
        if abs(first - second) > tolerance * second:
            raise MeasureError(f"period moves {abs(first / second - 1):.2e} within [{start:g}, {stop:g}]: not settled")
        result.append(float(periods.size / (inside[-1] - inside[0])))
    return result


def pump_unit(codes, currents, offset=3):
    """Unit current Iu of Icp = (code + offset) x Iu by least squares, and the largest deviation from it."""
    codes, currents = _arrays(codes, currents)
    if codes.size < 2:
        raise MeasureError("need the current at two codes or more")
    if np.any(currents <= 0):
        raise MeasureError("a pump current is not positive")
    units = codes + offset
    unit = float(np.dot(units, currents) / np.dot(units, units))
    deviation = float(np.max(np.abs(currents / (unit * units) - 1)))
    return unit, deviation


def pulse_widths(time, value, level):
    """Width of every high pulse that both starts and ends inside the record."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole pulse in the record")
    return np.array(widths)


def settling_time(time, value, target, tolerance, start=0.0):
    """Time from start until value stays within tolerance of target to the end of the record."""
    time, value = _arrays(time, value)
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise MeasureError(f"fewer than 2 samples after {start:g}")
    outside = np.flatnonzero(np.abs(value - target) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"not within {tolerance:g} of {target:g} by the end of the record")
    # interpolate the last entry into the band
    v0, v1 = value[last] - target, value[last + 1] - target
    edge = tolerance if v0 > 0 else -tolerance
    crossing = time[last] + (edge - v0) * (time[last + 1] - time[last]) / (v1 - v0)
    return float(crossing - start)


def filter_values(frequencies, admittances):
    """R1, C1 and C2 of C2 in parallel with R1 in series with C1, from the admittance at vctrl.

    C2 comes from the highest frequency, where C1 is a short against R1; the series branch Y - jwC2 then gives R1
    and C1 at the lowest frequency, and two rounds of that refine C2.
    """
    frequencies, real = _arrays(frequencies, np.real(admittances))
    (imag,) = _arrays(np.imag(admittances))
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("need two or more increasing frequencies")
    admittance = real + 1j * imag
    omega = 2 * np.pi * frequencies
    c2 = imag[-1] / omega[-1]
    for _ in range(3):
        series = 1 / (admittance - 1j * omega * c2)
        r1 = float(series[0].real)
        c1 = float(-1 / (omega[0] * series[0].imag))
        branch = 1 / (r1 + 1 / (1j * omega[-1] * c1))
        c2 = float((imag[-1] - branch.imag) / omega[-1])
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"no R1 C1 C2 fits: R1 {r1:g}, C1 {c1:g}, C2 {c2:g}")
    model = 1j * omega * c2 + 1 / (r1 + 1 / (1j * omega * c1))
    misfit = float(np.max(np.abs(model / admittance - 1)))
    return r1, c1, c2, misfit


def drift_per_kelvin(frequency, frequency_shifted, kelvin):
    """Fractional frequency change per kelvin between two temperatures."""
    if kelvin == 0:
        raise MeasureError("the two temperatures are equal")
    if not (frequency > 0 and frequency_shifted > 0):
        raise MeasureError("a frequency is not positive")
    return (frequency_shifted / frequency - 1) / kelvin


def response_error(times_a, errors_a, final_a, times_b, errors_b, final_b, span, step):
    """Largest difference of two phase-step responses over [0, span], each less its final value, over the step.

    Times count from the step. Response b is interpolated onto a's reference edges, so b must cover the span.
    """
    times_a, errors_a = _arrays(times_a, errors_a)
    times_b, errors_b = _arrays(times_b, errors_b)
    if step <= 0:
        raise MeasureError("the step must be positive")
    for times, name in ((times_a, "first"), (times_b, "second")):
        if times.size < 2 or np.any(np.diff(times) <= 0):
            raise MeasureError(f"the {name} response's times do not increase")
        if times[0] > 0.02 * span or times[-1] < span:
            raise MeasureError(f"the {name} response covers [{times[0]:g}, {times[-1]:g}], not [0, {span:g}]")
    keep = times_a <= span
    difference = (errors_a[keep] - final_a) - (np.interp(times_a[keep], times_b, errors_b) - final_b)
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst]) / step), float(times_a[keep][worst])


def local_slopes(x, y):
    """Slope at each point from the parabola through it and its two nearest neighbours (one-sided at the ends)."""
    x, y = _arrays(x, y)
    if x.size < 3:
        raise MeasureError(f"{x.size} points, need 3 for a local slope")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must increase")
    slopes = []
    for k in range(x.size):
        j = min(max(k - 1, 0), x.size - 3)
        x0, x1, x2 = x[j:j + 3]
        y0, y1, y2 = y[j:j + 3]
        t = x[k]
        # derivative of the Lagrange parabola at t
        slopes.append(y0 * (2 * t - x1 - x2) / ((x0 - x1) * (x0 - x2))
                      + y1 * (2 * t - x0 - x2) / ((x1 - x0) * (x1 - x2))
                      + y2 * (2 * t - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    return [float(s) for s in slopes]


def tone_amplitude(time, value, frequency, start, cycles, points=4096):
    """Peak amplitude of the component at frequency over whole cycles from start, and the drift taken out.

    The record is resampled on points a cycle. The drift is the mean change from the first sample of a cycle to the
    same phase of the last cycle, so a periodic waveform on a ramp reads as its periodic part alone. Returns the
    amplitude and the drift in units a second.
    """
    time, value = _arrays(time, value)
    if frequency <= 0 or cycles < 2 or points < 8:
        raise MeasureError(f"tone at {frequency:g} Hz over {cycles} cycles of {points} points can't be measured")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the record [{time[0]:g}, {time[-1]:g}] does not hold [{start:g}, {stop:g}]")
    grid = start + np.arange(cycles * points) * (period / points)
    samples = np.interp(grid, time, value).reshape(cycles, points)
    drift = float(np.mean(samples[-1] - samples[0]) / ((cycles - 1) * period))
    level = samples - drift * (grid.reshape(cycles, points) - start)
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    amplitude = 2 * abs(np.sum(level * phase)) / level.size
    return float(amplitude), drift


def fm_spur_dbc(kvco, amplitude, frequency):
    """Narrowband FM sideband of a tone of amplitude on the tuning input: 20 log10(Kvco A / (2 f))."""
    if not (kvco > 0 and amplitude > 0 and frequency > 0):
        raise MeasureError(f"no spur from Kvco {kvco:g} Hz/V, amplitude {amplitude:g} V at {frequency:g} Hz")
    return float(20 * np.log10(kvco * amplitude / (2 * frequency)))
