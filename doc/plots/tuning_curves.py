#!/usr/bin/env python3
"""Band curves of the ring at each corner and supply, from the tuning bench's band tables of a sign-off run."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quefrac import bands  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SUPPLIES = ("1.71", "1.89")


def curve(sweep, band):
    """(vctrl, MHz) of a band: both window edges and the points inside."""
    f_lo, f_hi = sweep.table[band]
    points = sorted([(sweep.window[0], f_lo), *sweep.points.get(band, []), (sweep.window[1], f_hi)])
    return [v for v, _ in points], [f / 1e6 for _, f in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, build/signoff/quefrac")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_curves.png")
    parser.add_argument("--commit", required=True, help="commit the run was made from")
    args = parser.parse_args()

    figure, axes = plt.subplots(len(SUPPLIES), len(CORNERS), sharex=True, sharey=True, figsize=(8, 5), dpi=100)
    for row, supply in zip(axes, SUPPLIES):
        for axis, corner in zip(row, CORNERS):
            path = args.run / "spec/tuning" / f"{corner}_vdd_{supply}" / "bands.txt"
            try:
                sweep = bands.read_sweep(path)
                serving = set(bands.serving(sweep.table))
            except bands.BandError as error:
                print(f"tuning_curves: {error}", file=sys.stderr)
                return 1
            for band in range(len(sweep.table)):
                vctrl, mhz = curve(sweep, band)
                axis.plot(vctrl, mhz, color="tab:blue" if band in serving else "0.7", linewidth=0.6)
            axis.axhline(500, color="tab:red", linewidth=0.6)
            axis.axhline(1000, color="tab:red", linewidth=0.6)
            axis.set_title(f"{corner}, {supply} V", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, alpha=0.3)
        row[0].set_ylabel("ring (MHz)", fontsize=8)
    for axis in axes[-1]:
        axis.set_xlabel("vctrl (V)", fontsize=8)
    figure.suptitle(f"Ring bands over the control window, serving bands blue; CI run of {args.commit}, schematic, "
                    "14 fF stand-ins", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    # a palette keeps the file small
    image = Image.open(args.out).convert("RGB").quantize(colors=32)
    image.save(args.out, optimize=True)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
