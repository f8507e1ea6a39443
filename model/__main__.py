"""Print the model's loop figures for one parameter file."""

import argparse
import sys

from . import ModelError, Params, ParamsError, closed_loop, continuous_loop, frac_spur_dbc, pattern_jitter_s

RATIOS = ((5, 0, 1), (10, 0, 1), (5, 31, 63), (5, 32, 63), (5, 62, 63), (9, 62, 63))
BINS = ((5, 1, 2), (5, 1, 3), (6, 2, 3), (5, 1, 63), (5, 31, 63), (9, 62, 63))


def serving_band(p, target):
    """Band whose curve gives the target nearest the middle of the window."""
    middle = sum(p.window_v) / 2
    found = [(abs(v - middle), band) for band in range(p.bands) if (v := p.vctrl_for(band, target)) is not None]
    if not found:
        raise ModelError(f"no band reaches {target / 1e6:.2f} MHz inside the control window")
    return min(found)[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("--kvco", type=float, nargs="+", required=True, help="Kvco for the closed loop, Hz/V")
    parser.add_argument("--delay", type=int, default=1)
    args = parser.parse_args()
    try:
        p = Params.from_json(args.params)
        print(f"# {p.source}")
        for kvco in args.kvco:
            for n, f, m in RATIOS:
                ratio = n + f / m
                code = round(ratio) - 3
                bandwidth, peaking = closed_loop(p, ratio, code, kvco, args.delay)
                continuous = continuous_loop(p, ratio, code, kvco)
                print(f"Kvco {kvco / 1e6:.0f} MHz/V, ratio {n} + {f}/{m}, code {code}: "
                      f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB "
                      f"(continuous time {continuous[0] / 1e6:.3f} MHz, {continuous[1]:.3f} dB)")
        for n, f, m in BINS:
            ratio = n + f / m
            code = round(ratio) - 3
            band = serving_band(p, ratio * p.fref_hz)
            spur = frac_spur_dbc(p, band, n, f, m, code, args.delay)
            jitter = pattern_jitter_s(p, band, n, f, m, code, args.delay)
            print(f"ratio {n} + {f}/{m}, band {band}, code {code}: fractional spur {spur:.2f} dBc, pattern jitter "
                  f"{jitter * 1e12:.1f} ps peak to peak, {jitter * ratio * p.fref_hz:.3f} output periods")
    except (ParamsError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
