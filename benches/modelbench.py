#!/usr/bin/env python3
"""Model bench: the block decks at signoff's corner, then the loop model with those figures and the logic around it."""
import dataclasses
import json
import math
import os
import resource
import subprocess
import sys

import numpy as np

import benchlib
import biasdraws
from benchlib import (BenchError, Cells, DIVIDER_FLOOR_HZ, REF_PERIOD, DELAY_CODE, band_curves, bits,
                      figure, loaded_ring, log, measure_bands, measure_divider, measure_drift, measure_filter,
                      measure_preset, measure_pump, measure_reset_delay, model_api, runner_from_env, serving_bands,
                      filled_curves, window, ROOT)
from quefrac import blockmeasure, measure

# the logic bench's cold starts at 500, 533.33, 666.67, 800 and 1000 MHz
COLD_STARTS = ("cold_start_500", "cold_start_533", "cold_start_667", "cold_start_800", "cold_start_1000")
# the ring's fixed-current line: PMOS fingers, off at vdd, as at power-up with C_f to vdd uncharged
LINE_NODE = "fx"
LINE_OFF = "{vdd}"
# length and step of the line's runs with fast high and low
LINE_RUNS = ((3e-6, 2e-9), (100e-6, 50e-9))


def measure_line(runner, cells, band, vctrl):
    """The ring's fixed-current line: its time constant with fast high and with fast low, and the share of the ring's
    frequency it carries at band and vctrl (where the ring runs at 1 GHz).

    Each time constant is the time to 63% of the line's move from off to its operating point, the ring held still; the
    share is 1 - f / 1 GHz with the line held off.
    """
    node = f"xvco.{LINE_NODE}"
    taus = []
    for fast, (run, step) in zip(("vdd", "0"), LINE_RUNS):
        tag = f"line_{'bypassed' if fast == 'vdd' else 'filtered'}"
        deck = [f"* ring line from off, fast {'high' if fast == 'vdd' else 'low'}", *runner.includes(),
                f"Vctrl vctrl 0 {vctrl:.5f}",
                *[f"V{port} {port} 0 {runner.vdd * bit}" for port, bit in zip(cells.bands, bits(band, cells.band_bits))],
                *loaded_ring(cells, fast),
                "* the ring held still",
                "Vstill xvco.a1 0 0",
                f".ic v({node})={LINE_OFF}",
                ".option method=trap klu",
                ".control", "op", f"let settled = v({node})", "echo \"line settled = $&settled\"", "destroy all",
                f"tran {step:.3e} {run:.4e} 0 {step:.3e}", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {tag}.txt v({node})", "quit", ".endc", ".end"]
        runner.run(tag, "\n".join(deck) + "\n")
        settled = runner.echoed(tag, "line")["settled"]
        data = measure.read_wrdata(runner.folder / f"{tag}.txt", [f"v({node})"])
        start = float(data[f"v({node})"][0])
        target = start + (1 - math.exp(-1)) * (settled - start)
        moved = np.nonzero((data[f"v({node})"] - target) * np.sign(settled - start) >= 0)[0]
        if not moved.size:
            raise BenchError(f"{tag}: the line moved less than 63% of its way in {run * 1e6:.1f} us")
        taus.append(float(data["time"][moved[0]]))
        log(f"{tag}: from {start:.3f} V to {settled:.4f} V, 63% at {taus[-1] * 1e6:.3f} us")
    off = band_curves(runner, cells, [band], [vctrl], 100e6, 1.5e9, "line_off",
                      extra=["* the line held off", f"Vline {node} 0 {LINE_OFF}"])[band][0]
    share = 1 - off / 1e9
    log(f"line: band {band} at {vctrl:.3f} V runs at {off / 1e6:.1f} MHz with the line off, so it carries "
        f"{share * 100:.1f}% of 1 GHz")
    return taus, share


def corner_params(model, runner, source, levels, curves, drift, pump, filter_values, delays, preset, divider_fmax,
                  line):
    """The model's figures of this corner."""
    r1, c1, c2 = filter_values
    preset_v, preset_settle = preset
    line_tau, line_share = line
    return model.Params(source=source, corner=os.environ.get("SIGNOFF_CORNER", "unknown"), vdd=runner.vdd,
                        temp_c=runner.temp, fref_hz=1 / REF_PERIOD, window_v=list(window(runner.vdd)),
                        vctrl_v=list(levels), band_hz=[list(curve) for curve in curves], drift_per_k=drift,
                        pump_a=list(pump), r1_ohm=r1, c1_f=c1, c2_f=c2, reset_delay_s=list(delays), preset_v=preset_v,
                        preset_settle_s=preset_settle, divider_fmax_hz=divider_fmax, line_tau_s=list(line_tau),
                        line_share=line_share)


def kvco_points(curves, band, levels):
    """Local Kvco at each level of the band curve, the window's edges included."""
    return blockmeasure.local_slopes(levels, curves[band])


def loop_dynamics(model, params, levels, curves, n, f=0, m=1):
    """Lowest and highest bandwidth and highest peaking over the local Kvco of every band serving the rate."""
    ratio = n + f / m
    rate = ratio / REF_PERIOD
    code = round(ratio) - 3
    serving = serving_bands(curves, rate, rate)
    if not serving:
        raise BenchError(f"no band serves {rate / 1e6:.2f} MHz")
    results = []
    for band in serving:
        for kvco in kvco_points(curves, band, levels):
            bandwidth, peaking = model.closed_loop(params, ratio, code, kvco, delay=DELAY_CODE)
            results.append((bandwidth, peaking, band, kvco))
    low = min(results, key=lambda r: r[0])
    high = max(results, key=lambda r: r[0])
    peak = max(results, key=lambda r: r[1])
    log(f"ratio {ratio:.4f}, code {code}, bands {serving[0]} to {serving[-1]}: bandwidth "
        f"{low[0] / 1e6:.2f} MHz (band {low[2]}, {low[3] / 1e6:.0f} MHz/V) to {high[0] / 1e6:.2f} MHz "
        f"(band {high[2]}, {high[3] / 1e6:.0f} MHz/V), peaking {peak[1]:.2f} dB (band {peak[2]}, "
        f"{peak[3] / 1e6:.0f} MHz/V)")
    return low[0], high[0], peak[1]


def middle_band(curves, rate, levels):
    """The serving band whose vctrl for rate lies nearest mid-window."""
    middle = (levels[0] + levels[-1]) / 2
    best = None
    for band in serving_bands(curves, rate, rate):
        vctrl = float(np.interp(rate, curves[band], levels))
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (band, vctrl)
    if best is None:
        raise BenchError(f"no band serves {rate / 1e6:.2f} MHz")
    return best


def run_logic(runner, params_path, cases):
    results = runner.folder / "logic_results.json"
    command = [sys.executable, str(ROOT / "benches/logic/run.py"), "--params", str(params_path),
               "--cases", ",".join(cases), "--results", str(results)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(runner.folder / "logic.log", "w") as output:
        finished = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    runner.cpu_by_deck["logic"] = spent
    if not results.is_file():
        raise BenchError(f"the logic runner wrote no results (exit {finished.returncode}); see logic.log")
    try:
        found = json.loads(results.read_text())
    except json.JSONDecodeError as failure:
        raise BenchError(f"logic_results.json: {failure}") from None
    missing = [case for case in cases if case not in found]
    if missing:
        raise BenchError(f"the logic runner gave no result for {', '.join(missing)}")
    return found


def model_bench(runner, cells):
    levels, curves, mids = measure_bands(runner, cells)
    drift = measure_drift(runner, cells, levels, curves)
    pump = measure_pump(runner, cells)
    unit, deviation = blockmeasure.pump_unit(range(8), pump)
    log(f"pump: Iu {unit * 1e6:.3f} uA from a fit of (code + 3) x Iu, largest deviation {deviation * 100:.1f}%")
    delays = measure_reset_delay(runner, cells)
    preset = measure_preset(runner, cells)
    filter_values = measure_filter(runner, cells)
    fastest = curves[-1][-1]
    reach = measure_divider(runner, cells, fastest)
    if reach is None:
        # no reach counts as under the floor, so the floor bounds the margin from above
        log(f"divider: counts wrong at the top trials and at the {DIVIDER_FLOOR_HZ / 1e6:.0f} MHz floor, so no reach; "
            f"the model runs with {DIVIDER_FLOOR_HZ / 1e6:.0f} MHz and the search margin printed is an upper bound")
    divider_fmax = DIVIDER_FLOOR_HZ if reach is None else reach
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    source = (f"model bench, {corner}, schematic; bands serving none of 500 to 1000 MHz measured at vmid alone, "
              "their slopes as shares of frequency those of the nearest band measured over the window; the fixed "
              "path's line: time constants to 63% of its move from off, its share at the band holding 1 GHz")
    line = measure_line(runner, cells, *middle_band(curves, 1e9, levels))
    model = model_api()
    params = corner_params(model, runner, source, levels, filled_curves(levels, curves, mids), drift, pump,
                           filter_values, delays, preset, divider_fmax, line)
    params_path = runner.folder / "params.json"
    params.to_json(params_path)
    log(f"block decks took {runner.cpu_s:.0f} CPU s: " +
        ", ".join(f"{kind} {spent:.0f}" for kind, spent in runner.cpu_by_deck.items()))

    figures = {}
    for n in (5, 10):
        bw_low, bw_high, peaking = loop_dynamics(model, params, levels, curves, n)
        figures[f"bw_n{n}_mhz"] = (bw_low / 1e6, bw_high / 1e6)
        figures[f"peaking_n{n}_db"] = (peaking,)
    for f in (31, 32):
        bw_low, bw_high, peaking = loop_dynamics(model, params, levels, curves, 5, f, 63)
        log(f"5 + {f}/63: bandwidth {bw_low / 1e6:.2f} to {bw_high / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
    # the bias cell's 16 draws, simulated here: Icp x R1 at its smallest and largest (logged, no row)
    factors = biasdraws.icp_factors(runner)
    for factor in (min(factors), max(factors)):
        scaled = dataclasses.replace(params, pump_a=[a * factor for a in params.pump_a])
        for n in (5, 10):
            bw_low, bw_high, peaking = loop_dynamics(model, scaled, levels, curves, n)
            log(f"bias draws: Icp x R1 x {factor:.3f}, N = {n}: bandwidth {bw_low / 1e6:.2f} to {bw_high / 1e6:.2f} "
                f"MHz, peaking {peaking:.2f} dB")

    spurs = []
    for n in range(5, 10):
        rate = (n + 0.5) / REF_PERIOD
        band, vctrl = middle_band(curves, rate, levels)
        spur = model.frac_spur_dbc(params, band, n, 1, 2, round(n + 0.5) - 3, delay=DELAY_CODE)
        log(f"fractional spur at {n} + 1/2 in band {band} ({vctrl:.3f} V): {spur:.1f} dBc")
        spurs.append(spur)
    if reach is None:
        log("no frac_spur_dbc: the model's divider reach is only a bound")
    else:
        figures["frac_spur_dbc"] = (max(spurs),)

    results = run_logic(runner, params_path, list(COLD_STARTS))
    highest_trial = 0.0
    lock_times = []
    unlocked = []
    for name in COLD_STARTS:
        result = results[name]
        try:
            highest = float(result["max_ring_hz"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{name}: no max_ring_hz") from None
        log(f"{name}: passed {result.get('passed')}, lock {result.get('lock_us')} us, highest ring "
            f"{highest / 1e6:.1f} MHz, final vctrl {result.get('final_vctrl')}, cal_fail {result.get('cal_fail')}")
        highest_trial = max(highest_trial, highest)
        if result.get("lock_us") is None or not result.get("passed"):
            unlocked.append(name)
        else:
            lock_times.append(float(result["lock_us"]))
    margin = (divider_fmax - highest_trial) / 1e6
    log(f"search: highest trial {highest_trial / 1e6:.1f} MHz against the divider's {divider_fmax / 1e6:.1f} MHz")
    if reach is None and margin >= 0:
        raise BenchError("the divider's reach is under the lowest frequency tried, so the search margin is unknown")
    figures["search_margin_mhz"] = (margin,)
    for name, values in figures.items():
        for value in values:
            figure(name, value)
    if reach is None:
        log("no cold_start_us: the model's divider reach is only a bound")
    elif unlocked:
        # no figure: a cold start that never locks has no lock time, and the row fails as unmeasured
        log(f"no cold_start_us: {', '.join(unlocked)} did not lock")
    else:
        figure("cold_start_us", max(lock_times))
    log(f"model bench CPU: ngspice {runner.cpu_s:.0f} s; " +
        ", ".join(f"{kind} {spent:.0f} s" for kind, spent in runner.cpu_by_deck.items()))
    return 0


def main():
    runner, netlist = runner_from_env()
    try:
        return model_bench(runner, Cells(netlist))
    except (BenchError, biasdraws.DrawError, measure.MeasureError, *benchlib.MODEL_ERRORS) as failure:
        log(f"model failed: {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
