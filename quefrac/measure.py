"""Waveform measurements of the loop benches."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or edge list that cannot be measured."""


class TailNotSettled(MeasureError):
    """The phase error still carries a decaying tail; run longer."""


@dataclass
class Lock:
    locked: bool
    peak_to_peak: float
    slips: int
    out_count: int
    expected_count: float
    drift: float
    reasons: list


def read_wrdata(path, names):
    """Columns `time` and `names` of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(n, line.split()) for n, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {lines[0][1][0]!r}, not time")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} in {' '.join(header)}")
        columns[name] = header.index(name.lower())
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.empty((len(rows), len(header)))
    for k, (n, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{n}: {len(fields)} fields, header has {len(header)}")
        try:
            data[k] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {' '.join(fields)}") from None
        if not np.all(np.isfinite(data[k])):
            raise MeasureError(f"{path}:{n}: non-finite value in {' '.join(fields)}")

    time = data[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0] + 1][0]}: time does not increase")
    result = {"time": time}
    for name, col in columns.items():
        result[name] = data[:, col]
    return result


def crossings(time, value, level, edge):
    """Times where value crosses level on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _arrays(time, value)
    if time.size < 2:
        raise MeasureError("fewer than 2 samples")
    above = value >= level
    if edge == "rise":
        i = np.flatnonzero(~above[:-1] & above[1:])
    else:
        i = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges):
    """Reference edge times and t_div - t_ref of the nearest feedback edge within half a period."""
    ref = _edges(ref_edges, "reference", 2)
    div = _edges(div_edges, "feedback", 2)
    half = _period(ref) / 2
    j = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    before, after = div[j - 1], div[j]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = nearest - ref
    # Half-open window, as in cycle_slips
    keep = (error >= -half) & (error < half)
    return ref[keep], error[keep]


def cycle_slips(ref_edges, div_edges, start, stop):
    """Reference periods inside [start, stop], shifted back half a period, not holding one feedback edge."""
    ref = _edges(ref_edges, "reference", 2)
    div = _edges(div_edges, "feedback", 0)
    period = _period(ref)
    k = np.flatnonzero((ref[:-1] >= start) & (ref[1:] <= stop))
    if k.size == 0:
        raise MeasureError(f"no reference period inside [{start:g}, {stop:g}]")
    # Edges that stop short of the window would hide slips
    if ref[k[0]] - start > 1.5 * period or stop - ref[k[-1] + 1] > 1.5 * period:
        raise MeasureError(f"reference edges do not cover [{start:g}, {stop:g}]")
    lo = ref[k] - period / 2
    hi = ref[k + 1] - period / 2
    count = np.searchsorted(div, hi) - np.searchsorted(div, lo)
    return int(np.count_nonzero(count != 1))


def peak_to_peak(times, errors, start):
    """Max minus min of errors at times >= start."""
    errors = _after(times, errors, start)
    return float(errors.max() - errors.min())


def lock_decision(ref_edges, div_edges, out_edges, ratio, window, limit, stop):
    """Lock over [stop - window, stop]: ratio, slips, drift and peak-to-peak phase error.

    The output edges in [first, last) reference edge of the window must number the reference cycles times ratio
    within one, no reference period may slip, the fitted slope of the phase error may move it by under limit/10
    over the window, and its peak to peak must be under limit. drift is that slope times window, signed.
    """
    for name, value in (("ratio", ratio), ("window", window), ("limit", limit)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value!r}")
    start = stop - window
    ref = _edges(ref_edges, "reference", 2)
    out = _edges(out_edges, "output", 2)
    slips = cycle_slips(ref, div_edges, start, stop)
    reasons = []

    inside = ref[(ref >= start) & (ref <= stop)]
    cycles = inside.size - 1
    out_count = int(np.searchsorted(out, inside[-1]) - np.searchsorted(out, inside[0]))
    expected = cycles * ratio
    if abs(out_count - expected) > 1:
        reasons.append(f"{out_count} output edges over {cycles} reference cycles, expected {expected:g}")
    if slips:
        reasons.append(f"{slips} cycle slips")

    times, errors = phase_errors(ref, div_edges)
    keep = (times >= start) & (times <= stop)
    times, errors = times[keep], errors[keep]
    if times.size < 2:
        pp = drift = math.inf
        reasons.append("no feedback edge near the reference edges in the window")
    else:
        pp = float(np.ptp(errors))
        drift = float(np.polyfit(times - start, errors, 1)[0] * window)
        if abs(drift) >= limit / 10:
            reasons.append(f"phase drifts {drift * 1e12:.1f} ps over the window")
        if pp >= limit:
            reasons.append(f"peak to peak {pp * 1e12:.1f} ps")
    return Lock(not reasons, pp, slips, out_count, expected, drift, reasons)


def settled_phase_error(times, errors, start, tail_limit=5e-12):
    """Mean of errors at times >= start, signed, once the decaying tail there is under tail_limit.

    The tail is taken two ways and the larger counts: an exponential c + a exp(-(t - start)/tau) fitted for tau
    from a tenth of the data's span to three spans (|a|), and the change a fitted line makes over the span.
    A tail slower than three spans shows as a line. Raises TailNotSettled when the tail is at tail_limit or more.
    """
    times, errors = _arrays(times, errors)
    keep = times >= start
    times, errors = times[keep], errors[keep]
    if times.size < 8:
        raise MeasureError(f"{times.size} samples after {start:g}, need 8")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times not increasing")

    x = times - times[0]
    span = x[-1]
    tail = abs(np.polyfit(x, errors, 1)[0]) * span
    best = None
    for tau in np.geomspace(span / 10, 3 * span, 120):
        basis = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
        coef, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        cost = float(np.sum((basis @ coef - errors) ** 2))
        if best is None or cost < best[0]:
            best = (cost, abs(coef[1]))
    tail = max(tail, best[1])
    if tail >= tail_limit:
        raise TailNotSettled(f"tail of {tail * 1e12:.1f} ps at {times[0]:g}, limit {tail_limit * 1e12:.1f} ps")
    return float(errors.mean())


def average_power(time, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop], trapezoidal on the time grid.

    current is drawn from the supply; ngspice gives i(vdd) negative when vdd delivers, so the caller negates it.
    """
    time, current = _arrays(time, current)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase over at least 2 samples")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] not inside data")
    if np.count_nonzero((time >= start) & (time <= stop)) < 2:
        raise MeasureError(f"fewer than 2 samples in [{start:g}, {stop:g}]")
    t = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    i = np.interp(t, time, current)
    return float(vdd * np.trapezoid(i, t) / (stop - start))


def frequency(edges, start):
    """Mean frequency of the edges at or after start."""
    edges = _edges(edges, "clock", 0)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"fewer than 2 edges after {start:g}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _arrays(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 for a in arrays):
        raise MeasureError("arrays must be one-dimensional")
    if len({a.size for a in arrays}) != 1:
        raise MeasureError(f"arrays of unequal length {[a.size for a in arrays]}")
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("non-finite value")
    return arrays


def _edges(edges, what, least):
    (edges,) = _arrays(edges)
    if edges.size < least:
        raise MeasureError(f"{edges.size} {what} edges, need {least}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} edges not increasing")
    return edges


def _period(ref):
    return float(np.median(np.diff(ref)))


def _after(times, values, start):
    times, values = _arrays(times, values)
    values = values[times >= start]
    if values.size == 0:
        raise MeasureError(f"no sample after {start:g}")
    return values


def gated_edges(edges, time, value, level):
    """The edges at which value, interpolated on its time grid, is at level or above."""
    edges = _edges(edges, "clock", 0)
    time, value = _arrays(time, value)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase over at least 2 samples")
    if edges.size and (edges[0] < time[0] or edges[-1] > time[-1]):
        raise MeasureError("edges outside the waveform")
    return edges[np.interp(edges, time, value) >= level]


def setup_hold(edges, changes):
    """Worst setup and hold of data changes against sampling edges.

    Setup of a change is the time to the next edge, hold the time since the last edge at or before it. Changes
    with no edge on one side count for the other side only. Returns (setup, hold).
    """
    edges = _edges(edges, "sampling", 1)
    changes = _edges(changes, "data change", 1)
    after = np.searchsorted(edges, changes, side="right")
    has_next = after < edges.size
    has_last = after > 0
    if not has_next.any() or not has_last.any():
        raise MeasureError("no change with a sampling edge on both sides")
    setup = edges[after[has_next]] - changes[has_next]
    hold = changes[has_last] - edges[after[has_last] - 1]
    return float(setup.min()), float(hold.min())
