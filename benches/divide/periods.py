"""Output periods of the prescaler at each frequency of benches/divide.sp, and the range where it divides."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quefrac import measure  # noqa: E402

SETTLE_PERIODS = 16     # input periods before the first output edge judged
CHECKED = 12            # output periods judged, alternating 2 and 3 input periods
TOLERANCE = 0.25        # input periods an output period may stray from a whole count
ANCHOR_MHZ = 1000       # the passing range reported is the one holding the ring's top
NAMES = ["v(ckp)", "v(out)", "v(mc)"]


def judge(time, clock, out, mc, level, mhz):
    """Output periods in input periods after the settling count; raises MeasureError where they are wrong.

    mc is read at the output edge that opens each period: it changed a path delay after the previous fall of out
    and holds until the next, which brackets the clock edge that reads it whenever that path meets its timing.
    """
    period = 1 / (mhz * 1e6)
    start = SETTLE_PERIODS * period
    ins = measure.crossings(time, clock, level, "rise")
    ins = ins[ins >= start]
    if ins.size < 2:
        raise measure.MeasureError(f"{ins.size} clock edges after {SETTLE_PERIODS} periods")
    seen = float(np.mean(np.diff(ins)))
    if abs(seen / period - 1) > 0.01:
        raise measure.MeasureError(f"clock period {seen * 1e12:.1f} ps, expected {period * 1e12:.1f} ps")
    outs = measure.crossings(time, out, level, "rise")
    outs = outs[outs >= start]
    if outs.size < CHECKED + 1:
        raise measure.MeasureError(f"{outs.size} output edges after {SETTLE_PERIODS} periods, "
                                   f"need {CHECKED + 1}")
    lengths = np.diff(outs[:CHECKED + 1]) / period
    counts = np.rint(lengths).astype(int)
    shown = " ".join(f"{x:.2f}" for x in lengths)
    stray = np.abs(lengths - counts)
    if np.any(stray > TOLERANCE):
        raise measure.MeasureError(f"periods {shown}: not whole input periods")
    if np.any((counts != 2) & (counts != 3)) or np.any(counts[1:] == counts[:-1]):
        raise measure.MeasureError(f"periods {shown}: not alternating 2 and 3")
    high = np.interp(outs[:CHECKED], time, mc) > level
    if np.any(counts != np.where(high, 3, 2)):
        levels = "".join("1" if h else "0" for h in high)
        raise measure.MeasureError(f"periods {shown}, mc {levels}: not 3 while mc is high and 2 while low")
    return counts


def passing_range(results, anchor=ANCHOR_MHZ):
    """Lowest and highest frequency of the contiguous passing run holding anchor, or None if anchor fails."""
    order = sorted(results)
    if anchor not in results:
        raise ValueError(f"{anchor} MHz is not in the list")
    if not results[anchor]:
        return None
    i = order.index(anchor)
    lo = hi = i
    while lo > 0 and results[order[lo - 1]]:
        lo -= 1
    while hi < len(order) - 1 and results[order[hi + 1]]:
        hi += 1
    return order[lo], order[hi]


def frequency_list(log):
    """The frequencies the deck ran, from its 'divide list:' line."""
    found = re.search(r"^divide list:\s*(.+)$", log, flags=re.M)
    if not found:
        raise measure.MeasureError("no 'divide list:' line in run.log")
    return [int(f) for f in found.group(1).split()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    log = folder / "run.log"
    try:
        mhz_list = frequency_list(log.read_text() if log.is_file() else "")
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    results = {}
    for mhz in mhz_list:
        try:
            data = measure.read_wrdata(folder / f"divide_{mhz}", NAMES)
            counts = judge(data["time"], data["v(ckp)"], data["v(out)"], data["v(mc)"], level, mhz)
        except measure.MeasureError as error:
            print(f"divide {mhz} MHz: fails, {error}")
            results[mhz] = False
            continue
        print(f"divide {mhz} MHz: passes, {' '.join(str(c) for c in counts)}")
        results[mhz] = True
    try:
        bounds = passing_range(results)
    except ValueError as error:
        print(f"error: {error}")
        return 1
    if bounds is None:
        print(f"divide: no division at {ANCHOR_MHZ} MHz, so no passing range and no fmin")
        print("fmax_mhz = 0")
        return 0
    low, high = bounds
    if low == min(results):
        print(f"note: the prescaler divides at the lowest frequency tried; its true fmin lies below {low} MHz")
    if high == max(results):
        print(f"note: the prescaler divides at the highest frequency tried; its true fmax lies above {high} MHz")
    print(f"fmin_mhz = {low}")
    print(f"fmax_mhz = {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
