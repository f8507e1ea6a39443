#!/usr/bin/env python3
"""Loop benches: the transistor loop at 1 GHz (loop) and 533.33 MHz (fracloop). The settling run, on the transistor
PFD, pump, filter and bias with the ring and divider fitted, gives lock and the static phase error; a run on
transistors alone from lock judges ten cycles and, at 1 GHz, runs on beside a run without the phase step, and their
difference is the transistors' step response that the model is compared with."""
import argparse
import dataclasses
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import benchlib
from benchlib import (BenchError, CASES, Cells, DELAY_CODE, REF_EDGE, REF_PERIOD, ROOT, STEPS_PER_CYCLE, band_curve,
                      bits, control_levels, divider_counts, figure, level, log, measure_filter, measure_pump,
                      measure_reset_delay, miscounts, model_api, reference_pulses, ring_kick, run_and_write,
                      runner_from_env, window)
from quefrac import blockmeasure, measure

STOP = 2.0e-6
SECANT_STEPS = 2
PHASE_STEP = 0.3e-9
WINDOW = 0.5e-6
COMPARE_SPAN = 1.5e-6
TAIL_LIMIT = 5e-12
MODEL_CYCLES = 400
# Outside CI: the loop decks at the mismatch sample of this seed (make loop-worst-pump); the block decks stay at
# nominal devices.
MISMATCH_SEED = "LOOP_MISMATCH_SEED"
PUMP_BENCH_FRONT = ("bias", "pfd", "cp", "lpf")
# the transistor step and no-step runs, from the first reference edge
STEP_SPAN = 300e-9
GAIN_FIT_RANGE = (0.25, 4.0)
GAIN_FIT_STEPS = 30


# Loop benches: the specification's two runs. The settling run closes the loop on the transistor PFD, pump,
# filter and bias with the ring and the divider fitted to their own decks at this corner; ten reference cycles on
# transistors alone, started in lock, show the count and the sign of the correction.

FITTED_BLOCKS = ("vco", "prescaler", "cml2cmos", "counter", "outbuf")
FITTED_NETS = ("op", "on", "mc", "prep", "pren", "preclk")
FIT_SPAN = 0.3
FIT_POINT_MISFIT = 2e-3
# the fitted div is a B source, so its edges set no breakpoints: at 50 ps steps the settling run read the static
# phase error 13 ps high at tt (-42.2 against -28.7 ps at 20 ps and -29.2 at 10 ps)
SETTLE_STEP = 20e-12
SETTLE_LONGEST = 6e-6
PRE_ROLL = {"fitted": 20e-9, "transistors": 100e-9}
SWITCH_AFTER_FALL = 1e-9
START_TOLERANCE = 2e-3
LOCKED_CYCLES = 10
# under the static phase error limit the pump's own offset may outweigh the error
CORRECTION_LEAST = 80e-12
PULSE_WINDOW = (0.5e-9, 2e-9)
# charge balance: each period from this long before its reference edge; the first periods hold the start's transient
CHARGE_LEAD = 1e-9
CHARGE_SKIP = 20e-9
# the ring's V-I gate on vctrl, about half of Cox W L of its 4.5/1.75 native device
RING_GATE_F = 12e-15


def vco_frequency(runner, cells, band, vctrl, tag):
    """Free-running ring frequency with its loads, vctrl held."""
    return band_curve(runner, cells, band, [vctrl], 200e6, 2.0e9, tag)[0]


def preset_search(runner, cells, case):
    """Band by successive approximation at mid-window, then vctrl for the target by the secant method."""
    target = case.target_hz
    vmid = runner.vdd / 2
    low, high = window(runner.vdd)
    band = 0
    for bit in reversed(range(cells.band_bits)):
        trial = band | (1 << bit)
        frequency = vco_frequency(runner, cells, trial, vmid, f"band_{trial}")
        log(f"band {trial} at {vmid:.3f} V: {frequency / 1e6:.2f} MHz")
        if frequency <= target:
            band = trial
    points = []
    for step, vctrl in enumerate((vmid - 0.1, vmid + 0.1)):
        points.append((vctrl, vco_frequency(runner, cells, band, vctrl, f"secant_{step}")))
    for step in range(2, 2 + SECANT_STEPS):
        (v1, f1), (v2, f2) = points[-2:]
        kvco = (f2 - f1) / (v2 - v1)
        if kvco <= 0:
            raise BenchError(f"band {band} tunes the wrong way ({kvco / 1e6:.1f} MHz/V)")
        vctrl = v2 + (target - f2) / kvco
        if not low <= vctrl <= high:
            raise BenchError(f"the target needs vctrl {vctrl:.3f} V in band {band}, outside the control window")
        points.append((vctrl, vco_frequency(runner, cells, band, vctrl, f"secant_{step}")))
    for vctrl, frequency in points:
        log(f"band {band} at {vctrl:.4f} V: {frequency / 1e6:.3f} MHz")
    return band, points[-1][0], kvco, points


# Fitted ring and divider

@dataclass
class RingFit:
    """Quadratic in vctrl - v0, least squares over the measured points within FIT_SPAN of v0."""
    v0: float
    coefficients: tuple
    vctrl: float
    target_hz: float

    def frequency(self, vctrl):
        return float(np.polyval(self.coefficients, vctrl - self.v0))

    def slope(self, vctrl):
        return float(np.polyval(np.polyder(self.coefficients), vctrl - self.v0))


def fit_ring(points, target, v0):
    near = [(v, f) for v, f in points if abs(v - v0) <= FIT_SPAN]
    if len({round(v, 6) for v, _ in near}) < 3:
        near = list(points)
    volts = np.array([v for v, _ in near])
    hertz = np.array([f for _, f in near])
    if len(set(np.round(volts, 6))) < 3:
        raise BenchError(f"{len(volts)} ring points, need three levels for the fit")
    coefficients = tuple(np.polyfit(volts - v0, hertz, 2))
    misfit = float(np.max(np.abs(np.polyval(coefficients, volts - v0) - hertz) / hertz))
    log(f"ring fit over {len(volts)} points from {volts.min():.3f} to {volts.max():.3f} V: "
        f"largest misfit {misfit * 100:.3f}%")
    if misfit > FIT_POINT_MISFIT:
        raise BenchError(f"the ring's quadratic misses a point by {misfit * 100:.2f}%, limit "
                         f"{FIT_POINT_MISFIT * 100:.1f}%")
    c2, c1, c0 = coefficients
    roots = [r.real + v0 for r in np.roots([c2, c1, c0 - target]) if abs(r.imag) < 1e-12]
    if not roots:
        raise BenchError("the ring's fit never reaches the target")
    vctrl = min(roots, key=lambda v: abs(v - v0))
    fit = RingFit(v0, coefficients, vctrl, target)
    if fit.slope(vctrl) <= 0:
        raise BenchError(f"the ring's fit falls with vctrl at {vctrl:.4f} V")
    log(f"fitted ring: {target / 1e6:.2f} MHz at {vctrl:.4f} V (preset {v0:.4f} V), "
        f"Kvco {fit.slope(vctrl) / 1e6:.1f} MHz/V")
    return fit


@dataclass
class DividerFit:
    lag_s: float
    rise_s: float
    thresholds: list

    @property
    def period_cycles(self):
        return self.thresholds[-1]


def pattern_thresholds(case):
    """Ring cycles at which each of M div edges falls, a first-order accumulator from zero: k N + floor(k F / M)."""
    return [k * case.n + (k * case.f) // case.m for k in range(case.m + 1)]


def fit_divider(runner, cells, case):
    """Chain at the target with the case's moduli: counts, the lag from the ring's edge to div, and div's edge."""
    moduli = [case.n] if case.f == 0 else [case.n, case.n + 1]
    counts, data = divider_counts(runner, cells, case.target_hz, moduli, tag="divfit")
    wrong = miscounts(counts)
    if wrong:
        raise BenchError(f"the divider counts wrong at {case.target_hz / 1e6:.2f} MHz: " + "; ".join(wrong))
    half = runner.vdd / 2
    clock = measure.crossings(data["time"], data["v(op)"], half, "rise")
    div = measure.crossings(data["time"], data["v(div)"], half, "rise")
    div = div[div > clock[0]]
    lags = div - clock[np.searchsorted(clock, div) - 1]
    low = measure.crossings(data["time"], data["v(div)"], 0.2 * runner.vdd, "rise")
    high = measure.crossings(data["time"], data["v(div)"], 0.8 * runner.vdd, "rise")
    rises = [h - low[np.searchsorted(low, h) - 1] for h in high if np.searchsorted(low, h) > 0]
    if len(lags) < 2 or not rises:
        raise BenchError("the divider fit found too few div edges")
    thresholds = pattern_thresholds(case)
    fit = DividerFit(float(np.median(lags)), float(np.median(rises)), thresholds)
    log(f"fitted divider: moduli {moduli} right at {case.target_hz / 1e6:.2f} MHz, div {fit.lag_s * 1e12:.0f} ps "
        f"after the ring's last rising edge, rise {fit.rise_s * 1e12:.0f} ps (20 to 80%), pattern "
        f"{thresholds[1:]} of {fit.period_cycles} cycles")
    return fit


def fitted_cell(runner, case, band, ring, divider):
    """Ring and divider as one subcircuit at this corner, from the fits."""
    ft = case.target_hz
    c2, c1, c0 = ring.coefficients
    v0 = ring.v0
    x = f"(V(vctrl,vss)-{v0:.6f})"
    # a quarter modulus before the first threshold, so div starts low
    offset = divider.thresholds[1] - case.n / 4 - divider.lag_s * ft
    phase = f"(V(excess,vss)+{ft:.9e}*time+{offset:.6f})"
    table = ", ".join(f"{cycles},{k}" for k, cycles in enumerate(divider.thresholds))
    # tanh(u) spans 20 to 80% over |u| < 0.693; u = K sin(2 pi psi) near an edge
    sharpness = 2 * 0.693 * case.n / (2 * math.pi * ft * divider.rise_s)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    return "\n".join([
        f"* ring band {band} and divider fitted at {corner}; written by benches/loop.py, not a cell",
        ".subckt ring_divider_fit vdd vss vctrl ivco icml ic2c div clk_out",
        "* excess phase against the target, in ring cycles",
        f"Bexcess vss excess I = {c0 - ft:.9e} + {c1:.9e}*{x} + {c2:.9e}*{x}*{x}",
        "Cexcess excess vss 1",
        "Rexcess excess vss 1e15",
        "* div rises where the ring's phase less the chain's lag crosses each pattern threshold",
        f"Bdiv div vss V = {runner.vdd / 2:.4f}*(1 + tanh({sharpness:.3f}*sin(6.283185307*pwl({phase} - "
        f"{divider.period_cycles}*floor({phase}/{divider.period_cycles}), {table}))))",
        f"Cgate vctrl vss {RING_GATE_F:.3e}",
        "* bias outputs into diodes, as the blocks' mirrors",
        "XDivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XDicml icml icml vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XDic2c ic2c ic2c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58",
        "Rclk clk_out vss 1meg",
        ".ends ring_divider_fit",
    ]) + "\n"


def fitted_top(runner, cells, case, band, ring, divider):
    """The top with the ring, divider chain and buffer replaced by the fitted cell."""
    out = [fitted_cell(runner, case, band, ring, divider)]
    dropped = set()
    for line in cells.top_path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in FITTED_BLOCKS:
            dropped.add(words[-1].lower())
            continue
        if words and words[0].lower().startswith("cw_") and words[1].lower() in FITTED_NETS:
            continue
        if words and words[0].lower() == ".ends":
            out.append("* ring and divider, fitted")
            out.append("Xfit vdd vss vctrl ivco icml ic2c div clk_out ring_divider_fit")
        out.append(line)
    if dropped != set(FITTED_BLOCKS):
        raise BenchError(f"the top lacks {', '.join(sorted(set(FITTED_BLOCKS) - dropped))}")
    path = runner.folder / "quefrac_fitted.spice"
    path.write_text("\n".join(out) + "\n")
    return path


# Decks

@dataclass
class Form:
    name: str
    top: Path
    step: float
    max_step: float

    @property
    def fitted(self):
        return self.name == "fitted"


def switch_time(switch, stop):
    """The switch, or past the run's end for a run that never switches."""
    return stop + 1e-9 if switch is None else switch


def reference_source(switch, first_edge, stop):
    """Reference: the divider's own output until switch, then edges every period from first_edge.

    Before the switch the PFD sees its two inputs together, so the loop holds its preset while the ring and its bias
    settle.
    """
    switch = switch_time(switch, stop)
    return [f"Vref ref_source 0 {reference_pulses(first_edge, stop)}",
            f"Bref ref_drive 0 V = time < {switch:.6e} ? V(div) : V(ref_source)",
            "Rref ref_drive ref_clk 50",
            "Cref ref_clk 0 5f"]


def loop_includes(runner, cells):
    """The corner's header, or with MISMATCH_SEED set the header of that mismatch sample.

    ngspice draws mismatch in the order it expands the devices. The top instances the bias, PFD, pump and filter
    first, so in the settling run's deck they draw what a pump deck with those four first draws at the same seed,
    device for device. In the decks that hold the ring they draw other values: the ring's presence alone moves the
    draws (with the ring's instance left out, the values agree again).
    """
    seed = os.environ.get(MISMATCH_SEED)
    if not seed:
        return runner.includes()
    if not seed.isdigit():
        raise BenchError(f"{MISMATCH_SEED}={seed!r} is not a seed")
    first = [kind for kind, _ in cells.top_instances().values()][:len(PUMP_BENCH_FRONT)]
    if tuple(first) != PUMP_BENCH_FRONT:
        raise BenchError(f"the top instances {', '.join(first)} first, not {', '.join(PUMP_BENCH_FRONT)}, so its "
                         "mismatch draws would not be the pump bench's")
    return runner.mismatch_includes(int(seed))


def loop_deck(runner, cells, case, band, vctrl, form, timing, stop, output, names):
    switch, first_edge = timing
    hold = switch_time(switch, stop)
    lines = [f"* {case} closed loop, {form.name}, band {band}, preset vctrl {vctrl:.4f}", *loop_includes(runner, cells),
             f".include {form.top}",
             "Vdd vdd 0 {vdd}",
             *reference_source(switch, first_edge, stop)]
    ovf = "0"
    if case.f and not form.fitted:
        vvp = ROOT / "build/cosim/accumulator.vvp"
        if not vvp.exists():
            raise BenchError(f"{vvp} is missing; run make first")
        # d_cosim lowercases its model line, path included, so the run folder holds a copy under a plain name
        shutil.copyfile(vvp, runner.folder / "accumulator.vvp")
        bridge = (ROOT / "benches/cosim/accumulator_bridge.spice").read_text()
        bridge = bridge.replace("@VVP@", "./accumulator.vvp")
        bridge = bridge.replace("vss vss vdd vdd ovf", "vss vss vlogic vlogic ovf")
        lines += [f".param frac_f={case.f} frac_m={case.m}",
                  "Vvss vss 0 0",
                  "Vlogic vlogic 0 {vdd}",
                  bridge]
        ovf = "ovf"
    ring, _ = cells.top_net("vco", "vctrl")
    # the excess phase node holds no DC level of its own
    start = [".ic v(xq.xfit.excess)=0"] if form.fitted else ring_kick(f"xq.{ring}")
    lines += [
        cells.instance("Xq", "quefrac", top_nets(cells, case, band, ovf)),
        "Cout clk_out 0 100f",
        "* the logic's synchronisers on the monitor's outputs",
        "Cvc_low vc_low 0 2f",
        "Cvc_high vc_high 0 2f",
        f".ic v(vctrl)={vctrl:.5f} v({top_c1(cells)})={vctrl:.5f}",
        *start,
        "* vctrl held at the preset until the switch: what the PFD's start and the pump do before it goes to the",
        "* source, and C1 behind R1 stays where it started",
        ".model swhold sw vt=0.5 ron=1 roff=1e12",
        f"Vhold_level hold_level 0 {vctrl:.5f}",
        f"Vhold hold 0 PWL(0 1 {hold:.6e} 1 {hold + 0.1e-9:.6e} 0)",
        "Shold vctrl hold_level hold 0 swhold",
        ".option method=trap klu",
        f".tran {form.step:.4e} {stop:.4e} 0 {form.max_step:.4e}",
        *run_and_write(output, names),
    ]
    return "\n".join(lines) + "\n"


def top_c1(cells):
    lpf, _ = cells.top_net("lpf", "vctrl")
    return f"xq.{cells.top_net('lpf', 'vc1')[1]}" if cells.has("lpf", "vc1") else f"xq.{lpf}.x"


def top_nets(cells, case, band, ovf):
    """Nets for every port of the top: controls at their levels, preset and fast low, psel 00."""
    nets = {"vdd": "vdd", "vss": "0", "ref_clk": "ref_clk", "preset": "0", "fast": "0", "psel1": "0",
            "psel0": "0", "ovf": ovf, "clk_out": "clk_out", "div": "div", "wide": "wide", "vctrl": "vctrl",
            "vc_low": "vc_low", "vc_high": "vc_high"}
    nets.update({name: level(bit) for name, bit in zip(("d1", "d0"), bits(DELAY_CODE, 2))})
    nets.update({name: level(bit) for name, bit in zip(("c2", "c1", "c0"), bits(case.pump_code, 3))})
    nets.update({port: level(bit) for port, bit in zip(cells.bands, bits(band, cells.band_bits))})
    nets.update({f"n{k}": level(bit) for k, bit in zip(range(3, -1, -1), bits(case.n, 4))})
    return nets


def probes(case, form, cells):
    names = ["v(ref_clk)", "v(div)", "v(vctrl)"]
    if form.fitted:
        return names + ["v(xq.xfit.excess)"]
    names += ["v(clk_out)", "i(vdd)", f"v({top_c1(cells)})"]
    return names + ["v(ovf)"] if case.f else names


def start_timing(runner, cells, case, band, vctrl, form):
    """The switch and the first reference edge.

    A run with vctrl held through it gives the div edges; until the switch the main run is the same circuit from the
    same state, so its edges come at the same times. The switch falls SWITCH_AFTER_FALL after the first div fall past
    the pre-roll; the next div rise is returned, and a run's first reference edge falls there or a phase step before
    it.
    """
    c1 = f"v({top_c1(cells)})"
    names = ["v(vctrl)", c1, "v(div)"]
    pre_roll = PRE_ROLL[form.name]
    run = pre_roll + 3 * REF_PERIOD
    runner.run(f"start_{form.name}", loop_deck(runner, cells, case, band, vctrl, form, (None, None), run,
                                               f"start_{form.name}.txt", names))
    data = measure.read_wrdata(runner.folder / f"start_{form.name}.txt", names)
    half = runner.vdd / 2
    falls = measure.crossings(data["time"], data["v(div)"], half, "fall")
    falls = falls[falls > pre_roll]
    if not len(falls):
        raise BenchError(f"{form.name}: no div fall within {run * 1e9:.0f} ns")
    switch = falls[0] + SWITCH_AFTER_FALL
    rises = measure.crossings(data["time"], data["v(div)"], half, "rise")
    rises = rises[rises > switch]
    if not len(rises):
        raise BenchError(f"{form.name}: no div rise after the switch at {switch * 1e9:.1f} ns")
    at_switch = [float(np.interp(switch, data["time"], data[name])) for name in ("v(vctrl)", c1)]
    log(f"{form.name}: at the switch ({switch * 1e9:.1f} ns) vctrl {at_switch[0]:.4f} V and C1 {at_switch[1]:.4f} V "
        f"against the preset {vctrl:.4f} V")
    if max(abs(v - vctrl) for v in at_switch) > START_TOLERANCE:
        raise BenchError(f"{form.name}: the filter is over {START_TOLERANCE * 1e3:.0f} mV off the preset at the "
                         "switch, so the run would not start in lock")
    return switch, float(rises[0])


@dataclass
class Transient:
    data: dict
    ref_edges: np.ndarray
    div_edges: np.ndarray
    out_edges: np.ndarray
    stop: float


def ring_edges(data, target_hz):
    """Rising edges of the fitted ring: the times its phase crosses a whole cycle."""
    phase = data["v(xq.xfit.excess)"] + target_hz * data["time"]
    if np.any(np.diff(phase) <= 0):
        raise BenchError("the fitted ring's phase does not advance")
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, data["time"])


def read_transient(runner, case, form, cells, name, first_edge, stop):
    """Edges of a main run; the reference's from the first real edge on."""
    data = measure.read_wrdata(runner.folder / name, probes(case, form, cells))
    half = runner.vdd / 2
    ref_edges = measure.crossings(data["time"], data["v(ref_clk)"], half, "rise")
    if form.fitted:
        out_edges = ring_edges(data, case.target_hz)
    else:
        out_edges = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    return Transient(data, ref_edges[ref_edges >= first_edge - REF_EDGE],
                     measure.crossings(data["time"], data["v(div)"], half, "rise"), out_edges, stop)


# Block figures and the model

def loop_params(model, runner, case, band, grid, frequencies, pump, delays, filter_values):
    """Model figures measured in this bench: the preset band's curve, the pump, the reset delay and the filter. The
    other bands, the drift, the preset driver and the divider's limit are not measured here."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    r1, c1, c2 = filter_values
    return model.Params.one_band(
        f"{case_name(case)} bench, {corner}, schematic: band {band} alone, as band 0, on the fitted ring's points "
        "near the preset", corner, runner.vdd, runner.temp, 1 / REF_PERIOD, window(runner.vdd), grid, frequencies,
        pump, r1, c1, c2, delays)


def case_name(case):
    return next(name for name, known in CASES.items() if known is case)


def model_grid(levels, curve, ring):
    """The window's measured levels, with the fitted ring's preset and points 20 mV either side in between."""
    near = [ring.vctrl - 0.02, ring.vctrl, ring.vctrl + 0.02]
    grid = [(v, f) for v, f in zip(levels, curve) if all(abs(v - n) > 0.01 for n in near)]
    grid += [(v, ring.frequency(v)) for v in near]
    grid.sort()
    return [v for v, _ in grid], [f for _, f in grid]


def model_response(runner, case, band, ring, levels, curve, pump, delays, filter_values):
    """The model's phase-step response with this corner's figures, started at the fitted ring's vctrl."""
    grid, frequencies = model_grid(levels, curve, ring)
    model = model_api()
    params = loop_params(model, runner, case, band, grid, frequencies, pump, delays, filter_values)
    params.to_json(runner.folder / "params.json")
    times, errors = model.step_response(params, 0, ring.vctrl, case.n, case.f, case.m, case.pump_code, DELAY_CODE,
                                        PHASE_STEP, MODEL_CYCLES)
    return params, times, errors


def model_error(transient, model_times, model_errors, settled):
    """Largest difference of the settling run's and the model's responses over COMPARE_SPAN, as a share of the step."""
    times, errors = measure.phase_errors(transient.ref_edges, transient.div_edges)
    start = transient.ref_edges[0]
    model_times = np.asarray(model_times)
    model_errors = np.asarray(model_errors)
    share, when = blockmeasure.response_error(times - start, errors, settled, model_times - model_times[0],
                                              model_errors, float(model_errors[-1]), COMPARE_SPAN, PHASE_STEP)
    log(f"model against the settling run: largest difference {share * 100:.1f}% of the step at {when * 1e9:.0f} ns")
    return share


def step_difference(stepped, unstepped):
    """The transistors' step response: the step run's phase error less the no-step run's, cycle by cycle, at the
    time from the first reference edge. Both runs share the start, so the start's own transient cancels."""
    found = []
    for run in (stepped, unstepped):
        times, errors = measure.phase_errors(run.ref_edges, run.div_edges)
        cycles = np.rint((times - run.ref_edges[0]) / REF_PERIOD).astype(int)
        found.append(dict(zip(cycles.tolist(), errors.tolist())))
    count = round(STEP_SPAN / REF_PERIOD) + 1
    missing = [k for k in range(count) if k not in found[0] or k not in found[1]]
    if missing:
        raise BenchError(f"no phase error at reference cycle {missing[0]} of the step or no-step run")
    times = np.arange(count) * REF_PERIOD
    difference = np.array([found[0][k] - found[1][k] for k in range(count)])
    for k in range(count):
        log(f"transistors at {times[k] * 1e9:5.0f} ns: step run {found[0][k] * 1e12:8.1f} ps, no-step run "
            f"{found[1][k] * 1e12:8.1f} ps, difference {difference[k] * 1e12:8.1f} ps")
    return times, difference


def transistor_model_error(difference, model_times, model_errors):
    """Largest difference of the model's step response, less its final value, and the transistors' difference
    over STEP_SPAN, as a share of the step. The difference's final value is zero: both runs lock to one error."""
    times, errors = difference
    model_times = np.asarray(model_times)
    model_errors = np.asarray(model_errors)
    return blockmeasure.response_error(times, errors, 0.0, model_times - model_times[0], model_errors,
                                       float(model_errors[-1]), STEP_SPAN, PHASE_STEP)


def scaled_response(model, params, case, vctrl, scale):
    """The model's step response with its loop gain times scale, by the pump's current."""
    scaled = dataclasses.replace(params, pump_a=[scale * current for current in params.pump_a])
    times, errors = model.step_response(scaled, 0, vctrl, case.n, case.f, case.m, case.pump_code, DELAY_CODE,
                                        PHASE_STEP, MODEL_CYCLES)
    return scaled, np.asarray(times), np.asarray(errors)


def fitted_bandwidth(case, ring, difference, params):
    """Log the model's bandwidth at its own loop gain and at the gain whose step response best fits the
    transistors' difference (least squares over STEP_SPAN, golden section on the log of the scale)."""
    model = model_api()
    times, errors = difference

    def misfit(log_scale):
        _, model_times, model_errors = scaled_response(model, params, case, ring.vctrl, math.exp(log_scale))
        shifted = np.interp(times, model_times - model_times[0], model_errors - model_errors[-1])
        return float(np.sqrt(np.mean((shifted - errors) ** 2)))

    low, high = math.log(GAIN_FIT_RANGE[0]), math.log(GAIN_FIT_RANGE[1])
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fa, fb = misfit(a), misfit(b)
    for _ in range(GAIN_FIT_STEPS):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = misfit(a)
        else:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = misfit(b)
    best = (a + b) / 2
    scale = math.exp(best)
    if not GAIN_FIT_RANGE[0] * 1.01 < scale < GAIN_FIT_RANGE[1] / 1.01:
        log(f"gain fit: the best scale {scale:.3f} lies at the edge of {GAIN_FIT_RANGE}, so no fitted bandwidth")
        return
    vctrl = ring.vctrl
    kvco = params.kvco(0, vctrl) * case.ratio * params.fref_hz / params.frequency(0, vctrl)
    bandwidths = []
    for factor in (1.0, scale):
        scaled = dataclasses.replace(params, pump_a=[factor * current for current in params.pump_a])
        bandwidths.append(model.closed_loop(scaled, case.ratio, case.pump_code, kvco, delay=DELAY_CODE))
    log(f"model bandwidth at its own loop gain: {bandwidths[0][0] / 1e6:.2f} MHz, peaking {bandwidths[0][1]:.2f} dB "
        f"(Kvco {kvco / 1e6:.0f} MHz/V), rms misfit to the transistors' difference {misfit(0.0) * 1e12:.1f} ps")
    log(f"model bandwidth at the loop gain fitted to the transistors' difference (scale {scale:.3f}): "
        f"{bandwidths[1][0] / 1e6:.2f} MHz, peaking {bandwidths[1][1]:.2f} dB, rms misfit {misfit(best) * 1e12:.1f} ps")


def settle_stop(model_times, model_errors):
    """Twice the model's tail past TAIL_LIMIT / 2, plus the lock window; STOP at least."""
    tail = np.abs(np.asarray(model_errors) - model_errors[-1])
    late = np.asarray(model_times)[tail > TAIL_LIMIT / 2]
    stop = STOP
    if late.size:
        length = late[-1] - model_times[0]
        stop = min(SETTLE_LONGEST, max(stop, math.ceil((2 * length + WINDOW) / 0.1e-6) * 0.1e-6))
        log(f"the model's tail lasts to {length * 1e6:.2f} us, so the settling run is {stop * 1e6:.1f} us")
    return stop


# The two runs

def settling_run(runner, cells, case, band, ring, divider, stop):
    form = Form("fitted", fitted_top(runner, cells, case, band, ring, divider), SETTLE_STEP, SETTLE_STEP)
    switch, rise = start_timing(runner, cells, case, band, ring.vctrl, form)
    timing = (switch, rise - PHASE_STEP)
    names = probes(case, form, cells)
    cpu = runner.run("settle", loop_deck(runner, cells, case, band, ring.vctrl, form, timing, stop, "settle.txt",
                                         names))
    log(f"settling run to {stop * 1e6:.1f} us took {cpu:.0f} CPU s")
    return read_transient(runner, case, form, cells, "settle.txt", timing[1], stop)


def pump_charges(data, ref, div, c1, c2, c1_name):
    """Charge the pump puts on the filter around each edge pair: C1 and C2 (with the ring's gate) changes."""
    charges = []
    for r, d in zip(ref, div):
        start, end = min(r, d) - PULSE_WINDOW[0], max(r, d) + PULSE_WINDOW[1]
        dv1 = np.interp(end, data["time"], data[c1_name]) - np.interp(start, data["time"], data[c1_name])
        dv2 = np.interp(end, data["time"], data["v(vctrl)"]) - np.interp(start, data["time"], data["v(vctrl)"])
        charges.append(c1 * dv1 + (c2 + RING_GATE_F) * dv2)
    return np.array(charges)


def charge_balance(runs, c1, c2, c1_name):
    """The filter's charge per reference period against that period's phase error, over the transistor runs.

    Each period runs from CHARGE_LEAD before one reference edge to CHARGE_LEAD before the next; its charge is split
    into the pump's (the edge pair's window, as pump_charges) and the rest (leakage and kickback). A line through
    charge against error crosses zero at the error where the loop would settle: the transistor loop's static phase
    error, read without waiting for the R1 C1 tail. Returns that error, the pump's charge per second of error (Icp)
    and the mean charge a period outside the pulses.
    """
    errors, totals, outside = [], [], []
    for run in runs:
        times, found = measure.phase_errors(run.ref_edges, run.div_edges)
        pulses = pump_charges(run.data, times, times + found, c1, c2, c1_name)
        for k in range(len(times) - 1):
            start, end = times[k] - CHARGE_LEAD, times[k + 1] - CHARGE_LEAD
            if times[k] - run.ref_edges[0] < CHARGE_SKIP or end > run.data["time"][-1]:
                continue
            dv1 = np.interp(end, run.data["time"], run.data[c1_name]) - np.interp(start, run.data["time"],
                                                                                 run.data[c1_name])
            dv2 = np.interp(end, run.data["time"], run.data["v(vctrl)"]) - np.interp(start, run.data["time"],
                                                                                   run.data["v(vctrl)"])
            total = c1 * dv1 + (c2 + RING_GATE_F) * dv2
            errors.append(found[k])
            totals.append(total)
            outside.append(total - pulses[k])
    if len(errors) < 3 or np.ptp(errors) < CORRECTION_LEAST:
        raise BenchError(f"{len(errors)} periods spanning {np.ptp(errors) * 1e12:.0f} ps of error, too few to "
                         "balance the charge")
    slope, offset = np.polyfit(errors, totals, 1)
    return -offset / slope, slope, float(np.mean(outside))


def transistor_form(case):
    step = 1 / (STEPS_PER_CYCLE * case.target_hz)
    return Form("transistors", ROOT / "top/quefrac.spice", step, step)


def transistor_run(runner, cells, case, band, vctrl, form, start, first, length, tag):
    """One run on transistors alone from the shared start, its first reference edge at first, to length after it."""
    switch, _ = start
    stop = first + length + REF_PERIOD / 2
    names = probes(case, form, cells)
    cpu = runner.run(tag, loop_deck(runner, cells, case, band, vctrl, form, (switch, first), stop, f"{tag}.txt",
                                    names))
    log(f"{tag}: transistors to {(stop - first) * 1e9:.0f} ns after the first reference edge took {cpu:.0f} CPU s")
    return read_transient(runner, case, form, cells, f"{tag}.txt", first, stop)


def locked_cycles(runner, cells, case, run, filter_values):
    """The first ten reference cycles of a transistor run from lock: count, slips, accumulator, the correction's
    sign and the power."""
    ref = run.ref_edges[:LOCKED_CYCLES + 1]
    if len(ref) < LOCKED_CYCLES + 1:
        raise BenchError(f"{len(ref)} reference edges in the transistor run, expected {LOCKED_CYCLES + 1}")
    reasons = []
    count = int(np.searchsorted(run.out_edges, ref[-1]) - np.searchsorted(run.out_edges, ref[0]))
    expected = LOCKED_CYCLES * case.ratio
    if abs(count - expected) > 1:
        reasons.append(f"{count} output edges in {LOCKED_CYCLES} reference cycles, expected {expected:g}")
    slips = measure.cycle_slips(ref, run.div_edges, ref[0], ref[-1])
    if slips:
        reasons.append(f"{slips} cycle slips")
    if case.f:
        half = runner.vdd / 2
        overflows = measure.crossings(run.data["time"], run.data["v(ovf)"], half, "rise")
        whole = (LOCKED_CYCLES // case.m) * case.m
        found = int(np.count_nonzero((overflows >= ref[0]) & (overflows < ref[whole])))
        if found != whole * case.f // case.m:
            reasons.append(f"{found} overflows in {whole} reference cycles, expected {whole * case.f // case.m}")
        log(f"accumulator: {found} overflows in {whole} reference cycles")
    times, errors = measure.phase_errors(ref, run.div_edges)
    div = times + errors
    _, c1, c2 = filter_values
    charges = pump_charges(run.data, times, div, c1, c2, f"v({top_c1(cells)})")
    judged = 0
    for time_s, error, charge in zip(times, errors, charges):
        log(f"transistors: phase error at {time_s * 1e9:7.2f} ns {error * 1e12:8.1f} ps, pump charge "
            f"{charge * 1e15:8.2f} fC")
        if abs(error) >= CORRECTION_LEAST:
            judged += 1
            if np.sign(charge) != np.sign(error):
                reasons.append(f"at {time_s * 1e9:.1f} ns an error of {error * 1e12:.0f} ps drew "
                               f"{charge * 1e15:.2f} fC, the wrong sign")
    if not judged:
        reasons.append(f"no phase error of {CORRECTION_LEAST * 1e12:.0f} ps or more to judge the correction by")
    log(f"transistors: {count} output edges against {expected:g}, {slips} slips, {judged} corrections judged"
        + ("" if not reasons else "; " + "; ".join(reasons)))
    power = measure.average_power(run.data["time"], -run.data["i(vdd)"], runner.vdd, ref[0], ref[-1])
    return not reasons, power


def judge(case, transient):
    decision = measure.lock_decision(transient.ref_edges, transient.div_edges, transient.out_edges, case.ratio,
                                     WINDOW, case.lock_limit(), transient.stop)
    log(f"settling run, lock window: {decision.out_count} ring edges against {decision.expected_count:.1f}, "
        f"{decision.slips} slips, drift {decision.drift * 1e12:.1f} ps, peak to peak "
        f"{decision.peak_to_peak * 1e12:.1f} ps" + ("" if decision.locked else f"; {decision.reasons}"))
    return decision


def loop_bench(runner, cells, case, args):
    cells.check_top()
    if args.band is not None and args.vctrl is not None:
        band, vctrl, points = args.band, args.vctrl, []
    else:
        band, vctrl, _, points = preset_search(runner, cells, case)
    log(f"preset band {band}, vctrl {vctrl:.4f} V")
    levels = control_levels(runner.vdd)
    curve = band_curve(runner, cells, band, levels, 0.5 * case.target_hz, 1.5 * case.target_hz, "curve")
    log(f"band {band}: " + " ".join(f"{f / 1e6:.2f}" for f in curve) + " MHz")
    ring = fit_ring(list(zip(levels, curve)) + points, case.target_hz, vctrl)
    divider = fit_divider(runner, cells, case)
    filter_values = measure_filter(runner, cells)

    stop = STOP
    if case.f == 0:
        pump = measure_pump(runner, cells)
        delays = measure_reset_delay(runner, cells)
        model_inputs, model_times, model_errors = model_response(runner, case, band, ring, levels, curve, pump,
                                                                 delays, filter_values)
        stop = settle_stop(model_times, model_errors)

    settle = settling_run(runner, cells, case, band, ring, divider, stop)
    decision = judge(case, settle)
    # the step run's first ten cycles judge lock; in integer mode it runs on to STEP_SPAN beside a run without the step
    form = transistor_form(case)
    start = start_timing(runner, cells, case, band, vctrl, form)
    rise = start[1]
    length = STEP_SPAN if case.f == 0 else LOCKED_CYCLES * REF_PERIOD
    stepped = transistor_run(runner, cells, case, band, vctrl, form, start, rise - PHASE_STEP, length, "cycles")
    cycles_ok, power = locked_cycles(runner, cells, case, stepped, filter_values)
    print(f"locked = {1 if decision.locked and cycles_ok else 0}", flush=True)
    log("locked: the settling run's lock window and the first ten cycles of the transistor step run")
    if case.f:
        log(f"bench total {runner.cpu_s:.0f} CPU s")
        return 0

    figure("power_mw", power * 1e3)
    log("power_mw: the first ten cycles of the transistor step run")
    unstepped = transistor_run(runner, cells, case, band, vctrl, form, start, rise, length, "nostep")
    difference = step_difference(stepped, unstepped)
    _, c1, c2 = filter_values
    try:
        balanced, icp, leak = charge_balance([stepped, unstepped], c1, c2, f"v({top_c1(cells)})")
        log(f"transistors: charge per period against error crosses zero at {balanced * 1e12:.1f} ps (the step and "
            f"no-step runs, not settled, so a rough figure; Icp {icp * 1e6:.2f} uA from the same fit), "
            f"{leak * 1e15:+.3f} fC a period outside the pump's pulses")
    except BenchError as failure:
        log(f"transistors: no charge balance ({failure})")
    times, errors = measure.phase_errors(settle.ref_edges, settle.div_edges)
    for time_s, error in zip(times, errors):
        log(f"settling run: phase error at {time_s * 1e9:8.2f} ns: {error * 1e12:9.1f} ps")
    try:
        settled = measure.settled_phase_error(times, errors, stop - WINDOW, TAIL_LIMIT)
    except measure.TailNotSettled as failure:
        raise BenchError(f"static phase error: {failure}") from None
    figure("static_phase_error_ps", abs(settled) * 1e12)
    log("static_phase_error_ps: the settling run (transistor PFD, pump, filter and bias)")
    model_error(settle, model_times, model_errors, settled)
    share, when = transistor_model_error(difference, model_times, model_errors)
    figure("model_error_pct", share * 100)
    log(f"model_error_pct: the model against the transistors' difference (step run less no-step run), largest at "
        f"{when * 1e9:.0f} ns")
    fitted_bandwidth(case, ring, difference, model_inputs)
    log(f"bench total {runner.cpu_s:.0f} CPU s: " +
        ", ".join(f"{kind} {spent:.0f}" for kind, spent in runner.cpu_by_deck.items()))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(CASES))
    parser.add_argument("--band", type=int, help="skip the preset search: band")
    parser.add_argument("--vctrl", type=float, help="skip the preset search: vctrl")
    args = parser.parse_args()

    runner, netlist = runner_from_env()
    if os.environ.get(MISMATCH_SEED):
        log(f"{MISMATCH_SEED} is {os.environ[MISMATCH_SEED]}: the loop decks run at that mismatch sample, the block "
            "decks at nominal devices; the bias, PFD, pump and filter draw a pump deck's values at that seed in the "
            "settling run only, not in the transistor runs")
    try:
        return loop_bench(runner, Cells(netlist), CASES[args.bench], args)
    except (BenchError, measure.MeasureError, *benchlib.MODEL_ERRORS) as failure:
        log(f"{args.bench} failed: {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
