#!/usr/bin/env python3
"""Lock transient plot from the settling run of a loop bench run folder (make loop first).

Until the switch the reference follows div, so the error reads zero before the step."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quefrac import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/quefrac.sim.loop/spec/loop/tt"),
                        help="run folder holding settle.txt")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock_transient_tt.png"))
    parser.add_argument("--commit", help="commit the run was made from, for the title")
    args = parser.parse_args()

    data = measure.read_wrdata(Path(args.run) / "settle.txt", ["v(ref_clk)", "v(div)", "v(vctrl)"])
    half = data["v(ref_clk)"].max() / 2
    ref_edges = measure.crossings(data["time"], data["v(ref_clk)"], half, "rise")
    div_edges = measure.crossings(data["time"], data["v(div)"], half, "rise")
    times, errors = measure.phase_errors(ref_edges, div_edges)

    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    phase_axis.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    phase_axis.set_ylabel("phase error (ps)")
    phase_axis.grid(True, alpha=0.3)
    vctrl_axis.plot(data["time"][::20] * 1e6, data["v(vctrl)"][::20], linewidth=0.8)
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (us)")
    vctrl_axis.grid(True, alpha=0.3)
    run = f"CI run of {args.commit}" if args.commit else "schematic"
    phase_axis.set_title(f"Settling run, 0.3 ns step, 1 GHz, tt ({run})\n"
                         "transistor PFD, pump, filter, bias; fitted ring and divider", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
