#!/usr/bin/env python3
"""Phase noise by source at 1 GHz, closed loop, from spectra.csv of a noise bench run folder (signoff sim ... noise).

The bench writes spectra.csv; this script reads it and draws the PNG. The free-running ring is drawn dashed."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = (("ring", "ring"), ("pump", "pump"), ("r1", "R1"), ("div", "divider edges"), ("ref", "reference buffer"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/quefrac.sim.noise/spec/noise/tt"),
                        help="run folder holding spectra.csv")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    parser.add_argument("--title", help="default: names the run folder's corner")
    parser.add_argument("--commit", help="commit the run was made from, for the title")
    args = parser.parse_args()
    run = f"CI run of {args.commit}, " if args.commit else ""
    title = args.title or f"Phase noise at 1 GHz by source, {Path(args.run).name} ({run}schematic, estimate)"

    with open(Path(args.run) / "spectra.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{args.run}/spectra.csv holds no rows")
    frequency = [float(row["frequency_hz"]) for row in rows]

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(frequency, [float(row["total"]) for row in rows], color="black", linewidth=1.6, label="total")
    for key, label in SOURCES:
        axis.semilogx(frequency, [float(row[key]) for row in rows], linewidth=1.0, label=label)
    axis.semilogx(frequency, [float(row["ring_open"]) for row in rows], "--", color="grey", linewidth=0.9,
                  label="ring, free running")
    axis.set_ylim(-170, -40)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
