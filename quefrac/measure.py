"""Waveform measurements of the loop benches."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or edge list that cannot be measured."""


@dataclass
class Lock:
    locked: bool
    peak_to_peak: float
    slips: int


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


def lock_decision(ref_edges, div_edges, window, limit, stop):
    """Lock over [stop - window, stop]: no slip and peak-to-peak phase error under limit.

    Returns Lock(locked, peak_to_peak, slips); peak_to_peak is inf when no edge pairs in the window.
    """
    start = stop - window
    slips = cycle_slips(ref_edges, div_edges, start, stop)
    times, errors = phase_errors(ref_edges, div_edges)
    inside = (times >= start) & (times <= stop)
    pp = float(np.ptp(errors[inside])) if inside.any() else math.inf
    return Lock(slips == 0 and pp < limit, pp, slips)


def static_phase_error(times, errors, start):
    """Mean of errors at times >= start, signed."""
    return float(_after(times, errors, start).mean())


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
