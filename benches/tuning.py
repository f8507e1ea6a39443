"""Figures of the tuning bench from the band file its deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quefrac import bands  # noqa: E402

LOW, HIGH = 500e6, 1000e6


def kvco_near(sweep, target=HIGH):
    """Local Kvco (Hz/V) where target falls in the band that holds it nearest mid-window, with band and vctrl."""
    mid = sum(sweep.window) / 2
    found = []
    for band in bands.serving(sweep.table, LOW, HIGH):
        points = sweep.points.get(band, [])
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if f0 <= target <= f1:
                vctrl = v0 + (target - f0) / (f1 - f0) * (v1 - v0)
                found.append((abs(vctrl - mid), band, vctrl, (f1 - f0) / (v1 - v0)))
    if not found:
        raise bands.BandError(f"no serving band holds {target / 1e6:g} MHz")
    _, band, vctrl, kvco = min(found)
    return band, vctrl, kvco


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sweep = bands.read_sweep(folder / "bands.txt")
        table = sweep.table
        serving = bands.serving(table, LOW, HIGH)
        if not serving:
            raise bands.BandError("no band serves 500 to 1000 MHz")
        pair, overlap = bands.worst_overlap(table, LOW, HIGH)
        (kmin, kmin_band), (kmax, kmax_band) = bands.kvco_range(sweep, serving)
        drift_band, drift = bands.worst_drift(sweep, serving)
        margin, margin_band, terms = bands.band_margin(sweep, LOW, HIGH)
        k1g_band, k1g_v, k1g = kvco_near(sweep)
    except bands.BandError as error:
        print(f"tuning post: {error}", file=sys.stderr)
        return 1

    print(f"serving bands {serving[0]} to {serving[-1]} ({len(serving)})")
    print(f"smallest overlap between bands {pair} and {pair + 1}")
    print(f"local Kvco {kmin / 1e6:.1f} MHz/V in band {kmin_band} to {kmax / 1e6:.1f} MHz/V in band {kmax_band}")
    print(f"largest drift {drift * 100:+.2f}% in band {drift_band}, {sweep.temps[0]:g} to {sweep.temps[1]:g} C")
    print(f"band margin in band {margin_band}: step {terms['step'] / 1e6:.1f} MHz, count {terms['count'] / 1e6:.1f} MHz, "
          f"drift {terms['drift'] / 1e6:.1f} MHz, Kvco {terms['kvco'] / 1e6:.1f} MHz/V")
    print(f"1000 MHz in band {k1g_band} at vctrl {k1g_v:.3f} V")
    print(f"f_low_mhz = {min(lo for lo, _ in table) / 1e6:.2f}")
    print(f"f_high_mhz = {max(hi for _, hi in table) / 1e6:.2f}")
    print(f"overlap_pct = {overlap * 100:.3f}")
    print(f"kvco_min_mhz_per_v = {kmin / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {kmax / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {k1g / 1e6:.2f}")
    print(f"drift_pct = {abs(drift) * 100:.3f}")
    print(f"band_margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
