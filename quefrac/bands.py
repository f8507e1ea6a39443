"""Band table of the ring: reading, serving bands, overlap, local Kvco, drift and band margin.

Frequencies are in Hz and control voltages in V. A table is a list of (f_lo, f_hi) per band code, f_lo at the low
window edge and f_hi at the high one, code 0 slowest.
"""

from dataclasses import dataclass, field
from pathlib import Path


class BandError(Exception):
    """A band table that cannot be judged."""


@dataclass
class Sweep:
    """What the tuning deck wrote: the table, points inside the window and the drift runs."""
    vdd: float
    window: tuple
    table: list
    points: dict = field(default_factory=dict)   # band -> [(vctrl, f)] ascending in vctrl
    drift: dict = field(default_factory=dict)    # band -> (vctrl, f_cold, f_hot)
    temps: tuple = (-40.0, 125.0)


def check_table(table):
    """Raise BandError unless every band has 0 < f_lo < f_hi and both edges rise with the code."""
    if not table:
        raise BandError("empty band table")
    for code, edges in enumerate(table):
        if len(edges) != 2:
            raise BandError(f"band {code}: {len(edges)} edges, not 2")
        f_lo, f_hi = edges
        if not (0 < f_lo < f_hi):
            raise BandError(f"band {code}: f_lo {f_lo} and f_hi {f_hi} are not 0 < f_lo < f_hi")
    for code in range(1, len(table)):
        for edge, name in ((0, "f_lo"), (1, "f_hi")):
            if table[code][edge] <= table[code - 1][edge]:
                raise BandError(f"band {code}: {name} {table[code][edge]} not above band {code - 1}'s "
                                f"{table[code - 1][edge]}")


def serving(table, low=500e6, high=1000e6):
    """Band indices whose [f_lo, f_hi] touches [low, high]."""
    check_table(table)
    return [code for code, (f_lo, f_hi) in enumerate(table) if f_hi >= low and f_lo <= high]


def overlap_pairs(table, low=500e6, high=1000e6):
    """(code, overlap) for each adjacent pair whose facing edges touch [low, high].

    The facing edges are f_hi of band k and f_lo of band k + 1. The pair counts when the span between them (an
    overlap, or a gap) touches [low, high], so a gap that straddles low or high counts as a negative overlap. The
    overlap is (f_hi[k] - f_lo[k + 1]) / f_lo[k + 1].
    """
    check_table(table)
    pairs = []
    for code in range(len(table) - 1):
        upper = table[code][1]
        lower = table[code + 1][0]
        if min(upper, lower) <= high and max(upper, lower) >= low:
            pairs.append((code, (upper - lower) / lower))
    return pairs


def worst_overlap(table, low=500e6, high=1000e6):
    """(code, overlap) of the smallest overlap among the counted pairs; BandError if none counts."""
    pairs = overlap_pairs(table, low, high)
    if not pairs:
        raise BandError(f"no adjacent pair touches {low / 1e6:g} to {high / 1e6:g} MHz")
    return min(pairs, key=lambda pair: pair[1])


def local_kvco(points):
    """Slopes (Hz/V) between adjacent points [(vctrl, f)], ascending in vctrl."""
    if len(points) < 2:
        raise BandError(f"{len(points)} points: a local Kvco needs two")
    slopes = []
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v1 <= v0:
            raise BandError(f"points not ascending in vctrl at {v0} and {v1} V")
        slopes.append((f1 - f0) / (v1 - v0))
    return slopes


def kvco_range(sweep, bands):
    """(smallest, largest) local Kvco over the window in the given bands, each with its band."""
    found = []
    for band in bands:
        if band not in sweep.points:
            raise BandError(f"band {band} serves but has no Kvco points")
        for slope in local_kvco(sweep.points[band]):
            found.append((slope, band))
    if not found:
        raise BandError("no serving band")
    return min(found), max(found)


def drift_fraction(sweep, band):
    """(f_hot - f_cold) / f at the corner temperature, at the drift point of the band."""
    if band not in sweep.drift:
        raise BandError(f"band {band} serves but has no drift run")
    vctrl, f_cold, f_hot = sweep.drift[band]
    reference = frequency_at(sweep, band, vctrl)
    return (f_hot - f_cold) / reference


def worst_drift(sweep, bands):
    """(band, drift fraction) of the largest drift magnitude among the given bands."""
    if not bands:
        raise BandError("no serving band")
    return max(((band, drift_fraction(sweep, band)) for band in bands), key=lambda item: abs(item[1]))


def frequency_at(sweep, band, vctrl):
    """Frequency of a band at vctrl, linear between its points."""
    points = sweep.points.get(band)
    if not points:
        raise BandError(f"band {band} has no points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 - 1e-9 <= vctrl <= v1 + 1e-9:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    raise BandError(f"vctrl {vctrl} V outside band {band}'s points")


def band_steps(table, band):
    """Largest frequency step from a band to either neighbour, over both window edges."""
    steps = []
    for other in (band - 1, band + 1):
        if 0 <= other < len(table):
            steps += [abs(table[other][0] - table[band][0]), abs(table[other][1] - table[band][1])]
    if not steps:
        raise BandError("a one-band table has no step")
    return max(steps)


def band_margin(sweep, low=500e6, high=1000e6, fref=100e6, count_cycles=128, guard=0.1):
    """Spare control voltage (V) of the worst serving band, with its band and terms.

    The nearest band leaves the target within half a step of the band's centre, the search's nearest-band counts add
    one count of 128 (fref x ratio / count_cycles on the output, ratio = f / fref), and a temperature sweep adds the
    band's drift. They must fit within the band's smallest local Kvco times (half window - guard). The margin is that
    voltage less the needed frequency over the smallest local Kvco.
    """
    bands = serving(sweep.table, low, high)
    if not bands:
        raise BandError("no serving band")
    half = (sweep.window[1] - sweep.window[0]) / 2 - guard
    results = []
    for band in bands:
        slopes = local_kvco(sweep.points[band]) if band in sweep.points else None
        if not slopes:
            raise BandError(f"band {band} serves but has no Kvco points")
        kvco = min(slopes)
        if kvco <= 0:
            raise BandError(f"band {band}: local Kvco {kvco / 1e6:.1f} MHz/V is not positive")
        f_target = min(sweep.table[band][1], high)
        step = band_steps(sweep.table, band)
        count = f_target / count_cycles
        drift = abs(drift_fraction(sweep, band)) * f_target
        needed = step / 2 + count + drift
        results.append((half - needed / kvco, band, {"step": step, "count": count, "drift": drift,
                                                     "needed": needed, "kvco": kvco}))
    return min(results, key=lambda item: item[0])


def read_sweep(path):
    """Read the band file the tuning deck writes; BandError on anything missing or garbled.

    Lines (frequencies in MHz, voltages in V):
        bits N
        vdd V
        window VLO VHI
        temps TCOLD THOT
        band CODE f_lo F f_hi F
        point CODE VCTRL F
        drift CODE VCTRL F_COLD F_HOT
    """
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no such file")
    head = {}
    bands = {}
    points = {}
    drift = {}

    def number(text, n):
        try:
            value = float(text)
        except ValueError:
            raise BandError(f"{path}:{n}: not a number: {text!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BandError(f"{path}:{n}: not a finite number: {text!r}")
        return value

    def code_of(text, n):
        value = number(text, n)
        if value != int(value) or value < 0:
            raise BandError(f"{path}:{n}: not a band code: {text!r}")
        return int(value)

    shapes = {"bits": 2, "vdd": 2, "window": 3, "temps": 3, "band": 6, "point": 4, "drift": 5}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in shapes:
            raise BandError(f"{path}:{n}: unknown line {line!r}")
        if len(fields) != shapes[kind]:
            raise BandError(f"{path}:{n}: {kind} line needs {shapes[kind]} fields: {line!r}")
        if kind in ("bits", "vdd", "window", "temps"):
            if kind in head:
                raise BandError(f"{path}:{n}: second {kind} line")
            head[kind] = [number(text, n) for text in fields[1:]]
        elif kind == "band":
            if fields[2] != "f_lo" or fields[4] != "f_hi":
                raise BandError(f"{path}:{n}: garbled band line {line!r}")
            code = code_of(fields[1], n)
            if code in bands:
                raise BandError(f"{path}:{n}: band {code} twice")
            f_lo, f_hi = number(fields[3], n), number(fields[5], n)
            if f_lo <= 0 or f_hi <= 0:
                raise BandError(f"{path}:{n}: band {code} did not oscillate at a window edge")
            bands[code] = (f_lo * 1e6, f_hi * 1e6)
        elif kind == "point":
            code = code_of(fields[1], n)
            vctrl, f = number(fields[2], n), number(fields[3], n)
            if f <= 0:
                raise BandError(f"{path}:{n}: band {code} did not oscillate at {vctrl} V")
            points.setdefault(code, []).append((vctrl, f * 1e6))
        else:
            code = code_of(fields[1], n)
            if code in drift:
                raise BandError(f"{path}:{n}: drift of band {code} twice")
            vctrl, f_cold, f_hot = (number(text, n) for text in fields[2:])
            if f_cold <= 0 or f_hot <= 0:
                raise BandError(f"{path}:{n}: band {code} did not oscillate in its drift run")
            drift[code] = (vctrl, f_cold * 1e6, f_hot * 1e6)
    for kind in ("bits", "vdd", "window", "temps"):
        if kind not in head:
            raise BandError(f"{path}: no {kind} line")
    bits = int(head["bits"][0])
    if bits != head["bits"][0] or not 1 <= bits <= 8:
        raise BandError(f"{path}: bits {head['bits'][0]} is not a band bit count")
    missing = [code for code in range(2 ** bits) if code not in bands]
    extra = [code for code in bands if code >= 2 ** bits]
    if missing or extra:
        raise BandError(f"{path}: bands missing {missing} or beyond {2 ** bits - 1}: {extra}")
    window = tuple(head["window"])
    if not window[0] < window[1]:
        raise BandError(f"{path}: window {window} is not ascending")
    table = [bands[code] for code in range(2 ** bits)]
    check_table(table)
    for code in points:
        if code not in bands:
            raise BandError(f"{path}: points of band {code}, which is not in the table")
        points[code].sort()
        local_kvco(points[code])
    return Sweep(vdd=head["vdd"][0], window=window, table=table, points=points, drift=drift,
                 temps=tuple(head["temps"]))
