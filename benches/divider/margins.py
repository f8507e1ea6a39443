"""mc setup and hold at the prescaler's B master, from the waveforms benches/divider.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quefrac import measure  # noqa: E402

FREQUENCIES_MHZ = (200, 450, 1100, 1400)
START_PERIODS = 16      # the counter's start


def margins(path, vdd, mhz):
    names = ["v(xpre.cp)", "v(outp)", "v(outn)", "v(xpre.mcr)"]
    data = measure.read_wrdata(path, names)
    time = data["time"]
    half = vdd / 2
    # mc acts at the ckp rise that ends A = 1, A = outp - outn before the edge
    clock = measure.crossings(time, data["v(xpre.cp)"], half, "rise")
    ends = measure.gated_edges(clock, time, data["v(outp)"] - data["v(outn)"], 0)
    changes = np.sort(np.concatenate([measure.crossings(time, data["v(xpre.mcr)"], half, edge)
                                      for edge in ("rise", "fall")]))
    changes = changes[changes >= START_PERIODS / (mhz * 1e6)]
    if changes.size < 4:
        raise measure.MeasureError(f"{path}: {changes.size} mc changes after the start")
    return measure.setup_hold(ends, changes)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = folder / "run.log"
    if log.is_file() and "the chain fails at 450 MHz" in log.read_text():
        print("note: no mc margins, the chain fails at 450 MHz")
        return 0
    failed = False
    for mhz in FREQUENCIES_MHZ:
        try:
            setup, hold = margins(folder / f"margin_{mhz}", vdd, mhz)
        except measure.MeasureError as error:
            print(f"error: mc margin at {mhz} MHz: {error}")
            failed = True
            continue
        print(f"mc_setup_ps_{mhz} = {setup * 1e12:.0f}")
        print(f"mc_hold_ps_{mhz} = {hold * 1e12:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
