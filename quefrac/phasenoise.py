"""Phase noise and random jitter: impulse sensitivity from charge kicks, device noise from ngspice's noise plot,
the loop's shaping and the integral over offset frequency.

Densities are one-sided. A phase rate dphi/dt = g(t) x(t), with g periodic and x a unit white source, gives
L(f) = <g^2> / (2 (2 pi f)^2); a slow (flicker) x gives <g>^2 / (2 (2 pi f)^2) instead.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quefrac.measure import MeasureError, _arrays

BOLTZMANN = 1.380649e-23
# a device's flicker part in ngspice's noise plot: m devices end .1overf, r and q devices _1overf
FLICKER_SUFFIX = re.compile(r"[._]1overf$")


# ngspice noise plot

@dataclass
class NoiseRecord:
    """One noise analysis: frequencies, the output density and each device's total and flicker part, V/sqrt(Hz)."""
    frequency: np.ndarray
    total: np.ndarray
    devices: dict

    def white(self, device):
        total, flicker = self.devices[device]
        return np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0.0))

    def flicker(self, device):
        return self.devices[device][1]


def read_noise(path, agreement=1e-3):
    """The noise1 plot of one analysis, as wrdata writes it (wr_singlescale, wr_vecnames, all vectors).

    A device's total is a column that no other column extends by one word after '.' or '_'; its flicker part is
    the column that adds 1overf (zero where the device has none). The totals must add in power to onoise_spectrum within
    agreement: a device with negative noise power (the kit's fully-on nfet_g5v0d10v5 is one) breaks that sum.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0].split()
    words = " ".join(lines[1:]).split()
    if len(words) != len(header) * (len(lines) - 1) or any(len(line.split()) != len(header) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        data = np.array(words, dtype=float).reshape(len(lines) - 1, len(header))
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        bad = sorted({header[c] for c in np.argwhere(~np.isfinite(data))[:, 1]})
        raise MeasureError(f"{path}: non-finite noise in {', '.join(bad[:4])}")
    if np.any(data[:, [k for k, name in enumerate(header) if name.startswith("onoise")]] < 0):
        raise MeasureError(f"{path}: negative noise")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    frequency = columns["frequency"]
    if frequency.size < 1 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies not positive and increasing")
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    # a part's name is its device's and one more word after '.' or '_'
    totals = [name for name in names
              if name[:name.rfind(".")] not in known and name[:name.rfind("_")] not in known]
    flickers = {name[:-len("1overf") - 1]: columns[name] for name in names if FLICKER_SUFFIX.search(name)}
    devices = {name: (columns[name], flickers.get(name, np.zeros_like(frequency))) for name in totals}
    if not devices:
        raise MeasureError(f"{path}: no device columns")
    summed = np.sqrt(sum(total ** 2 for total, _ in devices.values()))
    onoise = columns["onoise_spectrum"]
    scale = max(float(onoise.max()), 1e-300)
    if np.any(np.abs(summed - onoise) > agreement * onoise + 1e-6 * scale):
        raise MeasureError(f"{path}: the devices' noise does not add up to the output's "
                           f"({summed[0]:.4g} against {onoise[0]:.4g} at {frequency[0]:g} Hz)")
    return NoiseRecord(frequency, onoise, devices)


# Impulse sensitivity from charge kicks

def paired_shifts(reference, kicked):
    """Crossing times of the reference run and kicked minus reference, from series of matching crossings.

    Each argument maps a series name (node and edge) to its crossing times; a series is paired by index over the
    crossings both runs have, so a shift must stay under half the series' period.
    """
    if set(reference) != set(kicked) or not reference:
        raise MeasureError("the reference and kicked runs do not hold the same crossing series")
    times, shifts = [], []
    for name in reference:
        (ref,), (kick,) = _arrays(reference[name]), _arrays(kicked[name])
        if abs(ref.size - kick.size) > 1 or min(ref.size, kick.size) < 2:
            raise MeasureError(f"series {name}: {ref.size} reference crossings against {kick.size}")
        count = min(ref.size, kick.size)
        period = float(np.median(np.diff(ref[:count])))
        difference = kick[:count] - ref[:count]
        if np.any(np.abs(difference) >= period / 2):
            raise MeasureError(f"series {name}: a shift of half a period or more can't be paired")
        times.append(ref[:count])
        shifts.append(difference)
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    order = np.argsort(times, kind="stable")
    return times[order], shifts[order]


def kick_increments(times, shifts, windows, tolerance, baseline=True):
    """Shift each kick adds, from the mean shift over its window less that over the window before.

    windows holds one (start, stop) before the first kick, then one after each kick, each ending before the next
    kick. A window's two halves must agree within tolerance(increment): a kick whose response has not settled
    fails. With baseline, the first window must read no shift, within tolerance(0).
    """
    times, shifts = _arrays(times, shifts)
    levels = []
    for start, stop in windows:
        inside = (times >= start) & (times < stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"{np.count_nonzero(inside)} crossings in [{start:g}, {stop:g}], need 4")
        values = shifts[inside]
        half = values.size // 2
        first, second = values[:half].mean(), values[half:].mean()
        levels.append((float(values.mean()), float(abs(first - second))))
    if levels[0][1] > tolerance(0.0) or (baseline and abs(levels[0][0]) > tolerance(0.0)):
        raise MeasureError(f"the runs differ by {levels[0][0] * 1e15:.2f} fs before the first kick")
    increments = []
    for k in range(1, len(levels)):
        increment = levels[k][0] - levels[k - 1][0]
        if levels[k][1] > tolerance(increment):
            raise MeasureError(f"kick {k - 1}: its window's halves differ by {levels[k][1] * 1e15:.2f} fs, the kick "
                               f"moved {increment * 1e15:.2f} fs: not settled")
        increments.append(increment)
    return np.array(increments)


def kick_phases(kick_times, rises, period):
    """Phase in [0, 1) of each kick after the latest rising crossing of the reference run's phase node."""
    (kicks,), (rises,) = _arrays(kick_times), _arrays(rises)
    j = np.searchsorted(rises, kicks) - 1
    if np.any(j < 0) or np.any(kicks - rises[np.maximum(j, 0)] > 1.5 * period):
        raise MeasureError("a kick has no reference crossing within a period before it")
    return np.mod((kicks - rises[j]) / period, 1.0)


def isf(increments, charge, period):
    """Phase a kick moves per charge, rad/C: a later crossing is a phase lag."""
    if not charge or not period > 0:
        raise MeasureError("the kick charge and the period must be non-zero")
    return -2 * math.pi * np.asarray(increments, dtype=float) / (period * charge)


def periodic_interp(phases, values, grid):
    """Values of a periodic function of phase (period 1) at grid, linear between the samples."""
    phases, values = _arrays(phases, values)
    if phases.size < 2:
        raise MeasureError("need two samples or more of a periodic function")
    order = np.argsort(np.mod(phases, 1.0))
    p, v = np.mod(phases, 1.0)[order], values[order]
    if np.any(np.diff(p) <= 0):
        raise MeasureError("two samples share a phase")
    p = np.concatenate((p[-1:] - 1, p, p[:1] + 1))
    v = np.concatenate((v[-1:], v, v[:1]))
    return np.interp(np.mod(np.asarray(grid, dtype=float), 1.0), p, v)


def isf_stats(phases, values):
    """Mean (DC) and rms over the cycle of a periodic function sampled at phases, by the trapezoid rule, which is
    exact for a sine sampled evenly."""
    phases, values = _arrays(phases, values)
    order = np.argsort(np.mod(phases, 1.0))
    p, v = np.mod(phases, 1.0)[order], values[order]
    if p.size < 2 or np.any(np.diff(p) <= 0):
        raise MeasureError("need two samples or more at distinct phases")
    weights = (np.roll(p, -1) - np.roll(p, 1)) % 1.0 / 2
    return float(np.sum(weights * v)), float(np.sqrt(np.sum(weights * v ** 2)))


# Densities

def pair_sign(amplitude_a, amplitude_c, amplitude_sum):
    """Sign of the correlation of one source's parts in two outputs, from |a|, |c| and |a + c| over instants.

    A single source reaches two outputs with real transfers, so |a + c|^2 = a^2 + c^2 +- 2 |a c|. The instant with
    the largest |a c| decides; returns the sign and the measured correlation there (+-1 for one source).
    """
    a, c, s = _arrays(amplitude_a, amplitude_c, amplitude_sum)
    product = a * c
    k = int(np.argmax(product))
    if product[k] <= 0:
        return 1, 0.0
    rho = (s[k] ** 2 - a[k] ** 2 - c[k] ** 2) / (2 * product[k])
    return (1 if rho >= 0 else -1), float(rho)


def white_l(mean_square_rate, frequency):
    """L(f) of a white phase-rate density <g^2> (rad^2/s^2/Hz)."""
    f = np.asarray(frequency, dtype=float)
    return mean_square_rate / (2 * (2 * math.pi * f) ** 2)


def slow_l(mean_rate, frequency):
    """L(f) of a slow source whose phase rate averages to mean_rate (rad/s/sqrt(Hz)) over the cycle at f."""
    f = np.asarray(frequency, dtype=float)
    return np.asarray(mean_rate, dtype=float) ** 2 / (2 * (2 * math.pi * f) ** 2)


def edge_timing_psd(white, flicker, window, current, fref):
    """Timing noise (s^2/Hz at the PFD) of an edge from a stage whose output takes noise current while it moves.

    white and flicker are the current densities into the output at its switching point (A/sqrt(Hz)); window is
    the time the output moves before it crosses its mid level and current the current that moves it there. White
    charge over the window, once a reference cycle, gives white / (current^2) * window / fref; a slow source acts
    over the whole window: flicker^2 window^2 / current^2.
    """
    if not (window > 0 and fref > 0) or current == 0:
        raise MeasureError(f"edge with window {window:g} s and current {current:g} A can't be estimated")
    white, flicker = _arrays(white, flicker)
    return (white ** 2 * window / fref + flicker ** 2 * window ** 2) / current ** 2


def switching_instants(time, traces, final_time, share=0.1):
    """The crossings of a chain of stages that lead to the edge at final_time, last stage first.

    traces lists each stage's signal in chain order (a node voltage, or the difference of a pair); a stage's
    crossing is the last time before the next stage's crossing that it passes its mid level (the middle of its
    range over the record). Its window runs back from the crossing to where the signal moved at under share of its
    slope at the crossing. Returns (crossing, window, slope) for each stage, in chain order.
    """
    time = np.asarray(time, dtype=float)
    found = []
    later = final_time
    for trace in reversed(traces):
        value = np.asarray(trace, dtype=float)
        middle = (value.max() + value.min()) / 2
        if not value.max() > value.min():
            raise MeasureError("a stage's trace does not move")
        sign = np.sign(value - middle)
        k = np.flatnonzero((sign[:-1] != sign[1:]) & (time[:-1] < later))
        if not k.size:
            raise MeasureError(f"a stage does not cross its mid level before {later:g}")
        k = k[-1]
        v0, v1 = value[k] - middle, value[k + 1] - middle
        crossing = time[k] - v0 * (time[k + 1] - time[k]) / (v1 - v0)
        rate = np.diff(value) / np.diff(time)
        slope = rate[k]
        still = np.flatnonzero(rate[:k] * np.sign(slope) < share * abs(slope))
        if not still.size:
            raise MeasureError(f"a stage moves from the start of the record to its crossing at {crossing:g}")
        window = crossing - time[still[-1] + 1]
        found.append((float(crossing), float(window), float(slope)))
        later = crossing
    return list(reversed(found))


# Offset frequency

def integrate(frequency, density, low, high):
    """Integral of a density over [low, high], each segment a power law between its points (log-log linear)."""
    f, s = _arrays(frequency, density)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(s <= 0):
        raise MeasureError("a density is not positive")
    if not (f[0] <= low < high <= f[-1] * (1 + 1e-12)):
        raise MeasureError(f"[{low:g}, {high:g}] Hz is outside the grid [{f[0]:g}, {f[-1]:g}]")
    high = min(high, f[-1])
    edges = np.concatenate(([low], f[(f > low) & (f < high)], [high]))
    values = np.exp(np.interp(np.log(edges), np.log(f), np.log(s)))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def rms_jitter(frequency, l_linear, low, high, carrier):
    """Rms jitter (s) of L(f) (linear, per Hz) over [low, high] at the carrier: sqrt(2 int L) / (2 pi f0)."""
    if not carrier > 0:
        raise MeasureError("the carrier must be positive")
    return math.sqrt(2 * integrate(frequency, l_linear, low, high)) / (2 * math.pi * carrier)


def dbc(l_linear):
    return 10 * np.log10(np.asarray(l_linear, dtype=float))
