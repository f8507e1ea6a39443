#!/usr/bin/env python3
"""Random jitter bench: integer mode at 1 GHz (N = 10). The ring's impulse sensitivity from charge kicks and its
device noise from .noise at bias points over its cycle; pump, R1, reference buffer and divider noise; the loop
model's transfers at the bench's own Kvco and Icp. rj_ps is an estimate from these, not a transient's jitter."""
import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import benchlib as loop  # noqa: E402  the bench library, under the name the body uses
import spur  # noqa: E402
from benchlib import BenchError, figure, log  # noqa: E402
from quefrac import blockmeasure, measure, phasenoise  # noqa: E402

CASE = loop.CASES["loop"]
FREF = 1 / loop.REF_PERIOD
LOW_HZ, HIGH_HZ = 10e3, 50e6

# kicks into the a phases; the c phases mirror them half a cycle on
RING_NODES = ("a1", "c1", "a2", "c2", "a3", "c3")
STAGES = (("a1", "c1"), ("a2", "c2"), ("a3", "c3"))
# the ring's bias lines: gate lines of its tuning and filtered fixed fingers, and the current-fed rail they feed
LINES = ("vt", "fx")
RAILS = ("vp",)
HELD = RING_NODES + LINES + RAILS

# kick runs: a transient for each copy of the ring (reference, each a phase, linearity). Every copy carries every
# kick source, unused ones at zero charge, so all share one set of breakpoints.
STEPS_PER_CYCLE = 200
KICKS = 20
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_START = 8e-9
# periods between kicks: 11/20 of a period more than five, so the 20 kicks fall on 20 even phases; the decoupled
# rail takes about five periods to recover from a kick
RING_SPACING = 5 + 11 / KICKS
LINEAR_KICKS = 4
LINEAR_SCALE = 2
# a kick's window is the last period before the next kick, less a guard for the next kick's own pulse
WINDOW_PERIODS = 1.0
GUARD = 20e-12
SETTLE_SHARE = 0.03
SETTLE_FLOOR = 0.3
LINEAR_LIMIT = 0.03
SYMMETRY_LIMIT = 0.02
COPIES = ("r", "a1", "a2", "a3", "lin")

# Bias lines move slowly against the cycle, and a filtered one barely moves within a kick run, so each is taken by
# its static sensitivity (the ring's frequency with the line held LINE_STEP either side of its mean, the other
# lines held at theirs) times its noise voltage from .noise with the ring nodes held. The rail is fed by a current
# and can't be left free with the ring nodes held, so it is taken by the frequency's change with RAIL_STEP of
# current into it times the noise current into it held.
LINE_STEP = 5e-3
RAIL_STEP = 10e-6
LINE_SETTLE = 10e-9
LINE_PERIODS = 8

# noise analyses; the ring's white level is read where its devices' flicker is a few percent
NOISE_SWEEP = "dec 4 1e4 1e8"
WHITE_HZ = 1e6
# a device reaching both outputs of a pair at a tenth of its larger share or more must add there as one source
SHARED = 0.1
RHO_LIMIT = 0.1
GRID_POINTS_PER_DECADE = 40

# edge run: the PFD starts in whatever state its operating point gives, so a div edge before the first reference
# edge may find dn already set; that edge resets it, and the next div edge comes within a div period
EDGE_RUN = 17.5e-9
EDGE_WRITTEN = 12e-9
# pump edge after its PFD input, at most
PFD_DELAY = 1e-9
REF_FIRST = 6e-9
REF_EDGE = 80e-12


def corner():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


# The ring

def ring_cell(cells, band):
    """The ring at band with its bias, the spur bench's loads (14 fF a side on op and on for the prescaler and the
    output buffer, diodes on the bias outputs) and the top's wire loads, with vctrl as a port."""
    return [".subckt noise_ring vdd vctrl",
            *loop.bias_block(cells),
            *[line for line in spur.ring_part(cells, band) if not line.startswith(("Ikick", ".ic"))],
            "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "* wire loads of the top",
            *cells.wire_loads({"vctrl", "op", "on", "icp", "ivco", "icml", "ic2c", "vmid"}),
            ".ends noise_ring"]


def ring_supply(vctrl):
    """Supply, vctrl behind 100 ohm and the ring instance: a step straight onto the V-I's gate stalled the time step."""
    return ["Vdd vdd 0 {vdd}", f"Vctrl vctrl_source 0 {vctrl:.5f}", "Rctrl vctrl_source vctrl 100",
            "Xr vdd vctrl noise_ring"]


def kick_source(name, node, times, charge):
    """Triangular current pulses of charge each into node, KICK_WIDTH long, starting at times."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time:.7e} 0", f"{time + KICK_WIDTH / 2:.7e} {peak:.6e}", f"{time + KICK_WIDTH:.7e} 0"]
    return f"{name} 0 {node} PWL({' '.join(points)})"


class KickPlan:
    """Kick times of each copy of the ring."""

    def __init__(self, period):
        self.period = period
        spacing = RING_SPACING * period
        self.ring = [KICK_START + k * spacing for k in range(KICKS)]
        self.linear = self.ring[:LINEAR_KICKS]
        self.stop = self.ring[-1] + spacing
        self.spacing = spacing

    def windows(self, times, spacing):
        """The window before the first kick, then one after each kick, each ending before the next kick."""
        span = WINDOW_PERIODS * self.period
        return [(times[0] - span - GUARD, times[0] - GUARD)] + [(t + spacing - span, t + spacing - GUARD)
                                                                 for t in times]


def kick_run(runner, cells, band, vctrl, period):
    """The five copies of the ring, each in its own transient; returns the plan and each copy's waveforms."""
    plan = KickPlan(period)
    sources = {"a1": ("xr.xvco.a1", plan.ring, 1), "a2": ("xr.xvco.a2", plan.ring, 1),
               "a3": ("xr.xvco.a3", plan.ring, 1), "lin": ("xr.xvco.a1", plan.linear, LINEAR_SCALE)}
    used = {"r": (), "a1": ("a1",), "a2": ("a2",), "a3": ("a3",), "lin": ("lin",)}
    step = period / STEPS_PER_CYCLE
    names = [f"v(xr.xvco.{node})" for node in HELD]
    waveforms = {}
    for copy in COPIES:
        lines = [f"* noise: ring kicks, copy {copy}, band {band}, vctrl {vctrl:.4f} V", *runner.includes(),
                 *ring_supply(vctrl), *ring_cell(cells, band)]
        for name, (node, times, scale) in sources.items():
            charge = scale * KICK_CHARGE if name in used[copy] else 0.0
            lines.append(kick_source(f"Ik_{name}", node, times, charge))
        lines += [*loop.ring_kick("xr.xvco"),
                  ".option method=trap klu",
                  f".tran {step:.4e} {plan.stop:.5e} 0 {step:.4e}",
                  *loop.run_and_write(f"kick_{copy}.txt", names)]
        runner.run(f"kick_{copy}", "\n".join(lines) + "\n")
        waveforms[copy] = measure.read_wrdata(runner.folder / f"kick_{copy}.txt", names)
    return plan, waveforms


def crossing_series(data, level):
    series = {}
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            series[f"{node} {edge}"] = measure.crossings(data["time"], data[f"v(xr.xvco.{node})"], level, edge)
    return series


def settle_tolerance(increments_guess):
    """Halves of a window may differ by SETTLE_SHARE of the kick's shift, at least of SETTLE_FLOOR of the largest."""
    floor = SETTLE_FLOOR * max(abs(x) for x in increments_guess)
    return lambda increment: SETTLE_SHARE * max(abs(increment), floor)


def increments(times, shifts, windows, baseline=True):
    """Kick increments, with the settling tolerance scaled on a first pass."""
    loose = phasenoise.kick_increments(times, shifts, windows, lambda x: math.inf, baseline)
    return phasenoise.kick_increments(times, shifts, windows, settle_tolerance(loose), baseline)


def ring_sensitivity(runner, cells, band, vctrl):
    """ISF of every ring node and of the bias lines at K even phases, the ring's period, and the reference copy's
    node voltages at K instants of one cycle."""
    plan, waveforms = kick_run(runner, cells, band, vctrl, 1 / CASE.target_hz)
    return analyse_kicks(plan, waveforms, runner.vdd)


def analyse_kicks(plan, waveforms, vdd):
    level = vdd / 2
    data = waveforms["r"]
    reference = crossing_series(data, level)
    rises = reference["a1 rise"]
    late = rises[rises > plan.stop - 12 * plan.period]
    if late.size < 6:
        raise BenchError("the reference ring has too few rising edges at the end of the kick run")
    period = float(np.mean(np.diff(late)))
    log(f"ring: {1 / period / 1e6:.3f} MHz in the kick runs ({1 / plan.period / 1e6:.0f} MHz planned)")
    symmetry(data, late[-3], period, vdd)

    isf = {}
    found = {}
    for node in ("a1", "a2", "a3"):
        times, shifts = phasenoise.paired_shifts(reference, crossing_series(waveforms[node], level))
        steps = increments(times, shifts, plan.windows(plan.ring, plan.spacing))
        phases = phasenoise.kick_phases(np.array(plan.ring) + KICK_WIDTH / 2, rises, period)
        values = phasenoise.isf(steps, KICK_CHARGE, period)
        found[node] = steps
        isf[node] = (phases, values)
        mirror = dict(STAGES)[node]
        isf[mirror] = (np.mod(phases + 0.5, 1.0), values)
        dc, rms = phasenoise.isf_stats(phases, values)
        log(f"ISF of {node} ({mirror} half a cycle on): peak {np.max(np.abs(values)) * 1e-15:.4f} rad/fC, "
            f"rms {rms * 1e-15:.4f}, DC {dc * 1e-15:+.5f} rad/fC over {KICKS} kicks; largest shift "
            f"{np.max(np.abs(steps)) * 1e12:.3f} ps")

    times, shifts = phasenoise.paired_shifts(reference, crossing_series(waveforms["lin"], level))
    linear = increments(times, shifts, plan.windows(plan.linear, plan.spacing))
    deviation = np.max(np.abs(linear / LINEAR_SCALE - found["a1"][:LINEAR_KICKS])) / np.max(np.abs(found["a1"]))
    log(f"linearity: {LINEAR_KICKS} kicks of {LINEAR_SCALE * KICK_CHARGE * 1e15:g} fC on a1 against "
        f"{KICK_CHARGE * 1e15:g} fC at the same instants differ by {deviation * 100:.2f}% of the largest shift "
        f"once halved")
    if deviation > LINEAR_LIMIT:
        raise BenchError(f"the kicks are not linear: twice the charge moves {deviation * 100:.1f}% off twice the "
                         f"shift, limit {LINEAR_LIMIT * 100:.0f}%")

    start = late[-3]
    instants = start + np.arange(KICKS) * period / KICKS
    bias_points = {node: np.interp(instants, data["time"], data[f"v(xr.xvco.{node})"]) for node in HELD}
    grid = np.arange(KICKS) / KICKS
    sensitivity = {node: phasenoise.periodic_interp(*isf[node], grid) for node in RING_NODES}
    return period, sensitivity, bias_points


def symmetry(data, start, period, vdd):
    """The c phases must be the a phases half a cycle on, as the netlist is symmetric under a <-> c."""
    time = data["time"]
    grid = start + np.linspace(0, period, 200, endpoint=False)
    worst = 0.0
    for a, c in STAGES:
        va = np.interp(grid + period / 2, time, data[f"v(xr.xvco.{a})"])
        vc = np.interp(grid, time, data[f"v(xr.xvco.{c})"])
        worst = max(worst, float(np.max(np.abs(va - vc))))
    log(f"symmetry: the c phases differ from the a phases half a cycle on by {worst * 1e3:.1f} mV at most")
    if worst > SYMMETRY_LIMIT * vdd:
        raise BenchError(f"the c phases are not the a phases half a cycle on ({worst * 1e3:.0f} mV): the kicks "
                         "on the a phases can't stand for them")


def noise_control(outputs, points, source, tag):
    """Control lines: at each point alter the hold sources, then one noise analysis an output, each written."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, point in enumerate(points):
        lines += [f"alter {name} dc={value:.6f}" for name, value in point.items()]
        for output in outputs:
            lines += [f"noise v({output}) {source} {NOISE_SWEEP} 1", "setplot noise1",
                      f"wrdata {tag}_{k}_{output}.txt all", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def ring_noise_run(runner, cells, band, vctrl, bias_points):
    """Noise currents into the held ring nodes at each instant, the bias lines held too, one output each and one for
    each pair's sum, every device's share kept."""
    holds = [f"Vh_{node} xr.xvco.{node} 0 dc {bias_points[node][0]:.6f}" + (" ac 1" if k == 0 else "")
             for k, node in enumerate(HELD)]
    senses = [f"Hs_{node} s_{node} 0 Vh_{node} 1" for node in RING_NODES]
    pairs = list(STAGES)
    for k, (a, c) in enumerate(pairs):
        senses += [f"Hpa_{k} p_{k} pm_{k} Vh_{a} 1", f"Hpc_{k} pm_{k} 0 Vh_{c} 1"]
    outputs = [f"s_{node}" for node in RING_NODES] + [f"p_{k}" for k in range(len(pairs))]
    points = [{f"vh_{node}": bias_points[node][m] for node in HELD} for m in range(KICKS)]
    lines = [f"* noise: ring held at {KICKS} points of its cycle, band {band}, vctrl {vctrl:.4f} V",
             *runner.includes(), "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}", *ring_cell(cells, band),
             "Xr vdd vctrl noise_ring", *holds, *senses,
             *noise_control(outputs, points, "vh_a1", "ring")]
    runner.run("ringnoise", "\n".join(lines) + "\n")
    records = {}
    for m in range(KICKS):
        for output in outputs:
            path = runner.folder / f"ring_{m}_{output}.txt"
            records[m, output] = phasenoise.read_noise(path)
            path.unlink()
    return records, pairs


def ring_phase_noise(records, pairs, sensitivity, frequency):
    """The ring's own L(f), free running, its bias lines held: white parts by the rms of each device's weighted
    rate over the cycle, flicker parts by its mean. Returns the parts and each device's rates."""
    sweep = records[0, "s_a1"].frequency
    white_at = int(np.argmin(np.abs(np.log(sweep / WHITE_HZ))))
    devices = sorted(records[0, "s_a1"].devices)
    instants = range(KICKS)

    def amplitudes(node, device, part):
        record = [records[m, f"s_{node}"] for m in instants]
        if part == "white":
            return np.array([r.white(device)[white_at] for r in record])
        if part == "flicker":
            return np.array([r.flicker(device) for r in record])
        return np.array([r.devices[device][0] for r in record])

    rates = {"white": {}, "flicker": {}}
    signs = []
    for device in devices:
        ring_white = np.zeros(KICKS)
        ring_flicker = np.zeros((KICKS, sweep.size))
        for k, (a, c) in enumerate(pairs):
            sums = np.array([records[m, f"p_{k}"].devices[device][0][white_at] for m in instants])
            part_a = amplitudes(a, device, "total")[:, white_at]
            part_c = amplitudes(c, device, "total")[:, white_at]
            sign, rho = phasenoise.pair_sign(part_a, part_c, sums)
            shared = np.max(np.minimum(part_a, part_c)) / max(np.max(part_a), np.max(part_c), 1e-300)
            if shared > SHARED and abs(abs(rho) - 1) > RHO_LIMIT:
                signs.append(f"{short(device)} in {a} and {c}: {rho:+.2f}")
            ring_white += (sensitivity[a] * amplitudes(a, device, "white")
                           + sign * sensitivity[c] * amplitudes(c, device, "white"))
            ring_flicker += (sensitivity[a][:, None] * amplitudes(a, device, "flicker")
                             + sign * sensitivity[c][:, None] * amplitudes(c, device, "flicker"))
        rates["white"][device] = float(np.mean(ring_white ** 2))
        rates["flicker"][device] = ring_flicker.mean(axis=0)
    if signs:
        log("parts of a device in a pair that do not add as one source: " + "; ".join(signs[:6]))

    parts = {"white": phasenoise.white_l(sum(rates["white"].values()), frequency),
             "flicker": sum(loglog(sweep, phasenoise.slow_l(rate, sweep), frequency)
                            for rate in rates["flicker"].values())}
    report_nodes(records, sensitivity, sweep, white_at)
    return parts, rates, sweep


# The bias lines

def line_means(bias_points):
    return {line: float(np.mean(bias_points[line])) for line in LINES + RAILS}


def line_sensitivity(runner, cells, band, vctrl, means):
    """df/dV of each bias line (Hz/V) and df/dI of each rail (Hz/A): one transient whose segments hold every line at
    its mean with no current into the rails, then each line LINE_STEP above and below, then each rail with RAIL_STEP
    into it and out of it."""
    settings = [({**means}, {rail: 0.0 for rail in RAILS})]
    for line in LINES:
        for sign in (1, -1):
            settings.append(({**means, line: means[line] + sign * LINE_STEP}, {rail: 0.0 for rail in RAILS}))
    for rail in RAILS:
        for sign in (1, -1):
            settings.append(({**means}, {other: sign * RAIL_STEP if other == rail else 0.0 for other in RAILS}))
    period = 1 / CASE.target_hz
    span = LINE_SETTLE + LINE_PERIODS * period * 1.3
    starts = [k * span for k in range(len(settings))]
    windows = [(start + LINE_SETTLE, start + span) for start in starts]
    holds = [f"Vl_{line} xr.xvco.{line} 0 {loop.pwl([held[line] for held, _ in settings], starts, 100e-12)}"
             for line in LINES]
    holds += [f"Ir_{rail} 0 xr.xvco.{rail} {loop.pwl([fed[rail] for _, fed in settings], starts, 100e-12)}"
              for rail in RAILS]
    step = period / loop.STEPS_PER_CYCLE / 1.3
    deck = [f"* noise: bias lines held at their means and {LINE_STEP * 1e3:g} mV either side, rails fed "
            f"{RAIL_STEP * 1e6:g} uA either way, band {band}, vctrl {vctrl:.4f} V", *runner.includes(),
            *ring_supply(vctrl), *ring_cell(cells, band), *holds,
            *loop.ring_kick("xr.xvco"),
            ".option method=trap klu",
            f".tran {step:.4e} {starts[-1] + span:.5e} 0 {step:.4e}",
            *loop.run_and_write("lines.txt", ["v(xr.xvco.a1)"])]
    runner.run("lines", "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / "lines.txt", ["v(xr.xvco.a1)"])
    edges = measure.crossings(data["time"], data["v(xr.xvco.a1)"], runner.vdd / 2, "rise")
    frequencies = blockmeasure.level_frequencies(edges, windows, least=LINE_PERIODS - 1)
    gains = {}
    for k, line in enumerate(LINES + RAILS):
        high, low = frequencies[1 + 2 * k], frequencies[2 + 2 * k]
        if line in RAILS:
            gains[line] = (high - low) / (2 * RAIL_STEP)
            log(f"rail {line}: {means[line]:.4f} V free, {gains[line] / 1e6 * 1e-6:+.3f} MHz/uA "
                f"({low / 1e6:.3f} and {high / 1e6:.3f} MHz, {frequencies[0] / 1e6:.3f} MHz with none fed)")
        else:
            gains[line] = (high - low) / (2 * LINE_STEP)
            log(f"line {line}: {means[line]:.4f} V, {gains[line] / 1e6:+.1f} MHz/V ({low / 1e6:.3f} and "
                f"{high / 1e6:.3f} MHz, {frequencies[0] / 1e6:.3f} MHz with every line at its mean)")
    return gains


def line_noise_run(runner, cells, band, vctrl, bias_points, gains):
    """Frequency noise (Hz/rtHz) that the bias lines give, the sum of gain x line voltage and gain x noise current
    into each held rail, at each instant of the cycle with the ring nodes and rails held and the lines free."""
    held = RING_NODES + RAILS
    holds = [f"Vh_{node} xr.xvco.{node} 0 dc {bias_points[node][0]:.6f}" + (" ac 1" if k == 0 else "")
             for k, node in enumerate(held)]
    chain = []
    previous = "0"
    for k, line in enumerate(LINES + RAILS):
        if line in RAILS:
            chain.append(f"Hl_{k} sl_{k} {previous} Vh_{line} {gains[line]:.6e}")
        else:
            chain.append(f"El_{k} sl_{k} {previous} xr.xvco.{line} 0 {gains[line]:.6e}")
        previous = f"sl_{k}"
    points = [{f"vh_{node}": bias_points[node][m] for node in held} for m in range(KICKS)]
    lines = [f"* noise: bias lines free, ring and rails held at {KICKS} points of its cycle, band {band}, "
             f"vctrl {vctrl:.4f} V",
             *runner.includes(), "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}", *ring_cell(cells, band),
             "Xr vdd vctrl noise_ring", *holds, *chain,
             *noise_control([previous], points, "vh_a1", "line")]
    runner.run("linenoise", "\n".join(lines) + "\n")
    records = []
    for m in range(KICKS):
        path = runner.folder / f"line_{m}_{previous}.txt"
        records.append(phasenoise.read_noise(path))
        path.unlink()
    return records


def line_phase_noise(records, frequency):
    """L(f) of the bias lines, each device's frequency noise power averaged over the instants, and each device's
    density (Hz^2/Hz) on the records' sweep."""
    sweep = records[0].frequency
    densities = {device: np.mean([r.devices[device][0] ** 2 for r in records], axis=0)
                 for device in records[0].devices}
    total = sum(densities.values())
    # slow_l takes a phase rate: 2 pi times the frequency noise
    return loglog(sweep, phasenoise.slow_l(2 * math.pi * np.sqrt(total), sweep), frequency), densities


def loglog(x, y, at):
    """y at the points at, linear in log-log between the points x; a source that is zero everywhere stays zero."""
    y = np.asarray(y, dtype=float)
    if np.all(y == 0):
        return np.zeros_like(np.asarray(at, dtype=float))
    return np.exp(np.interp(np.log(at), np.log(x), np.log(np.maximum(y, 1e-300))))


def short(device):
    """A device's instance path from its noise vector's name."""
    words = device.split(".")
    return ".".join(w for w in words[2:] if not w.startswith(("msky130", "qsky130"))) or device


def report_devices(rates, sweep, line_densities, at=1e6):
    """The devices that give most of the ring's L(f) at 1 MHz, its own nodes and its bias lines together."""
    k = int(np.argmin(np.abs(np.log(sweep / at))))
    shares = {}
    for device in set(rates["white"]) | set(line_densities):
        share = 0.0
        if device in rates["white"]:
            share += phasenoise.white_l(rates["white"][device], at) + phasenoise.slow_l(rates["flicker"][device][k], at)
        if device in line_densities:
            share += phasenoise.slow_l(2 * math.pi * math.sqrt(line_densities[device][k]), at)
        shares[device] = share
    total = sum(shares.values())
    top = sorted(shares, key=shares.get, reverse=True)[:8]
    log("ring at 1 MHz, largest devices: " + ", ".join(f"{short(d)} {shares[d] / total * 100:.1f}%" for d in top))


def report_nodes(records, sensitivity, sweep, white_at):
    """Each node's Hajimiri figures: its ISF, and its noise current density (all devices) white and flicker."""
    low = 0
    for node in RING_NODES:
        white = np.array([np.sqrt(sum(records[m, f"s_{node}"].white(d)[white_at] ** 2
                                      for d in records[m, f"s_{node}"].devices)) for m in range(KICKS)])
        flicker = np.array([np.sqrt(sum(records[m, f"s_{node}"].flicker(d)[low] ** 2
                                        for d in records[m, f"s_{node}"].devices)) for m in range(KICKS)])
        h = sensitivity[node]
        effective = h * white
        log(f"node {node}: ISF rms {np.sqrt(np.mean(h ** 2)) * 1e-15:.4f} rad/fC, DC {np.mean(h) * 1e-15:+.5f}; "
            f"white current {white.min() * 1e12:.2f} to {white.max() * 1e12:.2f} pA/rtHz; flicker at "
            f"{sweep[low] / 1e3:.0f} kHz to {flicker.max() * 1e12:.2f} pA/rtHz; effective ISF rms "
            f"{np.sqrt(np.mean(effective ** 2)):.3e}, DC {np.mean(h * flicker):+.3e} rad/s/rtHz")


# Loop sources

def pump_code():
    return {name: loop.level(bit) for name, bit in zip(("c2", "c1", "c0"), loop.bits(CASE.pump_code, 3))}


def hold_sense(node, value, tag, ac=False):
    return [f"Vh_{tag} {node} 0 dc {value:.6f}" + (" ac 1" if ac else ""), f"Hs_{tag} s_{tag} 0 Vh_{tag} 1"]


def pump_noise(runner, cells, vctrl):
    """Noise current into vctrl held at the lock point, with both sides on and with both off."""
    controls = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", **pump_code()}
    nets = {"vdd": "vdd", "vss": "0", "icp": "icp", "preset": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
            "vctrl": "vctrl", "vc1": "vc1", "psel1": "0", "psel0": "0", **controls}
    on = {"vup": runner.vdd, "vupb": 0.0, "vdn": runner.vdd, "vdnb": 0.0}
    lines = ["* noise: pump at the lock point, vctrl and C1's node held; both sides on, then off",
             *runner.includes(), "Vdd vdd 0 {vdd}",
             *(f"{name} {name[1:]} 0 {value:.4f}" for name, value in on.items()),
             *loop.bias_block(cells),
             cells.instance("Xcp", "cp", nets),
             "* ring and divider mirror inputs",
             "XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58",
             "* wire loads of the top",
             *cells.wire_loads({"vctrl", "icp", "vlo", "vmid", "vhi", "up", "upb", "dn", "dnb"}),
             *hold_sense("vctrl", vctrl, "vctrl", ac=True), f"Vh_vc1 vc1 0 dc {vctrl:.6f}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(s_vctrl) vh_vctrl {NOISE_SWEEP} 1", "setplot noise1", "wrdata pump_on.txt all", "destroy all",
             *(f"alter {name} dc={runner.vdd - value:.4f}" for name, value in on.items()),
             f"noise v(s_vctrl) vh_vctrl {NOISE_SWEEP} 1", "setplot noise1", "wrdata pump_off.txt all",
             "quit", ".endc", ".end"]
    runner.run("pumpnoise", "\n".join(lines) + "\n")
    return [phasenoise.read_noise(runner.folder / f"pump_{state}.txt") for state in ("on", "off")]


def densities(record):
    """White and flicker power densities of a record, all devices."""
    white = sum(record.white(d) ** 2 for d in record.devices)
    flicker = sum(record.flicker(d) ** 2 for d in record.devices)
    return white, flicker


def filter_noise(runner, cells):
    """Voltage noise at vctrl from the filter cell alone, the pump an open circuit: R1's."""
    lines = ["* noise: filter cell at vctrl, pump open", *runner.includes(),
             "Iin 0 vctrl dc 0 ac 1",
             "* DC path; its noise is 1e-5 of R1's at 10 kHz",
             "Rdc vctrl 0 1e12",
             cells.instance("Xlpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "vss": "0"}),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(vctrl) iin {NOISE_SWEEP} 1", "setplot noise1", "wrdata filter_noise.txt all",
             "quit", ".endc", ".end"]
    runner.run("filternoise", "\n".join(lines) + "\n")
    record = phasenoise.read_noise(runner.folder / "filter_noise.txt")
    lpf = [d for d in record.devices if ".xlpf." in d]
    density = sum(record.devices[d][0] ** 2 for d in lpf)
    if not lpf or not np.all(density > 0):
        raise BenchError("the filter cell gives no noise at vctrl")
    return record.frequency, density


# Edges of the reference buffer and the divider

def edge_deck(cells, runner, vctrl):
    """Reference buffer, divider chain, PFD and pump (vctrl held) in one transient; the nets fixed by sources."""
    period = 1 / CASE.target_hz
    counter = {"vdd": "vdd", "vss": "0", "clk": "preclk", "ovf": "0", "mc": "mc", "div": "div",
               **{f"n{k}": loop.level(bit) for k, bit in zip((3, 2, 1, 0), loop.bits(CASE.n, 4))}}
    pfd = {"vdd": "vdd", "vss": "0", "ref": "ref_clk", "div": "div", "up": "up", "upb": "upb", "dn": "dn",
           "dnb": "dnb", "wide": "wide",
           **{name: loop.level(bit) for name, bit in zip(("d1", "d0"), loop.bits(loop.DELAY_CODE, 2))}}
    cp = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp": "icp",
          "preset": "0", "psel1": "0", "psel0": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi", "vctrl": "vctrl",
          "vc1": "vc1", **pump_code()}
    lines = [spur.CLOCK_BUFFER,
             f"Vref ref_source 0 pulse(0 {{vdd}} {REF_FIRST:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{loop.REF_PERIOD / 2 - REF_EDGE:.4e} {loop.REF_PERIOD:.4e})",
             "Rref ref_source ref_pin 100", "Xbref ref_pin ref_clk vdd 0 spur_clkbuf",
             "* reference route, estimate",
             "Cw_ref ref_clk 0 4f",
             *loop.divider_chain(cells, period, counter),
             "* the output buffer's input gates, estimate",
             "Cl_op op 0 3f", "Cl_on on 0 3f",
             *loop.bias_block(cells),
             "XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             cells.instance("Xpfd", "pfd", pfd),
             cells.instance("Xcp", "cp", cp),
             "Cwide wide 0 5f",
             f"Vhold vctrl 0 {vctrl:.5f}", f"Vhold1 vc1 0 {vctrl:.5f}",
             "* wire loads of the top",
             *cells.wire_loads({"op", "on", "prep", "pren", "preclk", "mc", "div", "icml", "ic2c", "icp", "ivco",
                                "up", "upb", "dn", "dnb", "vmid"})]
    fixed = {"0", "vdd", "ref_source", "ckr", "ckrb", "vctrl", "vc1"}
    return lines, fixed


# stages that carry an edge to the pump, in order; a pair is one differential stage
REF_PATH = ("xbref.m", "ref_clk", "xpfd.qbu", "xpfd.qu", "upb")
DIV_PATH = (("op", "on"), ("xprescaler.c1p", "xprescaler.c1n"), ("xprescaler.cp", "xprescaler.cn"),
            ("prep", "pren"), ("xcml2cmos.s1p", "xcml2cmos.s1n"), "xcml2cmos.o2", "xcml2cmos.o3", "preclk",
            "xcounter.ck", "xcounter.q2b", "div", "xpfd.qbd", "xpfd.qbdt", "dn")


def edge_run(runner, cells, vctrl):
    """One transient of both paths; every node voltage written, for the holds."""
    lines, fixed = edge_deck(cells, runner, vctrl)
    step = 1 / (STEPS_PER_CYCLE * CASE.target_hz)
    deck = ["* noise: reference buffer and divider edges into the PFD and pump", *runner.includes(),
            "Vdd vdd 0 {vdd}", *lines,
            ".option method=trap klu",
            f".tran {step:.4e} {EDGE_RUN:.4e} {EDGE_RUN - EDGE_WRITTEN:.4e} {step:.4e}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata edges.txt all", "quit", ".endc",
            ".end"]
    runner.run("edges", "\n".join(deck) + "\n")
    path = runner.folder / "edges.txt"
    header = path.read_text().split("\n", 1)[0].split()
    nodes = [name for name in header[1:] if "#" not in name and name.lower() not in fixed and name != "time"]
    data = measure.read_wrdata(path, nodes)
    path.unlink()
    return lines, fixed, data, nodes


def stage_trace(data, stage):
    if isinstance(stage, tuple):
        return data[stage[0]] - data[stage[1]]
    return data[stage]


def edge_noise(runner, cells, vctrl):
    """Timing noise of the reference and divider paths at the PFD: each stage held, every node at its voltage where
    the stage's output crosses its mid level, gives its noise current and the current that moves it."""
    lines, fixed, data, nodes = edge_run(runner, cells, vctrl)
    for stage in REF_PATH + DIV_PATH:
        for node in (stage if isinstance(stage, tuple) else (stage,)):
            if node not in data:
                raise BenchError(f"the edge run has no node {node}")
    paths = {}
    for name, path, (start, edge), (end, turn) in (("ref", REF_PATH, ("ref_clk", "rise"), ("upb", "fall")),
                                                   ("div", DIV_PATH, ("div", "rise"), ("dn", "rise"))):
        inputs = measure.crossings(data["time"], data[start], runner.vdd / 2, edge)
        outputs = measure.crossings(data["time"], data[end], runner.vdd / 2, turn)
        caused = [t for t in outputs if np.any((inputs < t) & (inputs > t - PFD_DELAY))]
        if not caused:
            raise BenchError(f"the edge run has no {end} {turn} within {PFD_DELAY * 1e9:g} ns of a {start} {edge}")
        traces = [stage_trace(data, stage) for stage in path]
        paths[name] = phasenoise.switching_instants(data["time"], traces, caused[0] + 1e-12)
    index = {node: k for k, node in enumerate(nodes)}
    holds = [f"Vh{k} {node} 0 dc 0" + (" ac 1" if k == 0 else "") for k, node in enumerate(nodes)]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    jobs = []
    for name, path in (("ref", REF_PATH), ("div", DIV_PATH)):
        for position, (stage, (crossing, window, slope)) in enumerate(zip(path, paths[name])):
            tag = f"{name}{position}"
            control += [f"alter vh{k} dc={np.interp(crossing, data['time'], data[node]):.6f}"
                        for node, k in index.items()]
            sides = stage if isinstance(stage, tuple) else (stage,)
            output = " - ".join(f"i(vh{index[node]})" for node in sides)
            control += ["op", f"let ihold = {output}", f"echo \"edge {tag} = $&ihold\"", "destroy all",
                        f"noise v(s_{tag}) vh0 {NOISE_SWEEP} 1", "setplot noise1", f"wrdata edge_{tag}.txt all",
                        "destroy all"]
            jobs.append((name, position, stage, tag, crossing, window, slope))
    senses = []
    for name, position, stage, tag, *_ in jobs:
        if isinstance(stage, tuple):
            senses += [f"Hp_{tag} s_{tag} m_{tag} Vh{index[stage[0]]} 1",
                       f"Hn_{tag} m_{tag} 0 Vh{index[stage[1]]} -1"]
        else:
            senses.append(f"Hs_{tag} s_{tag} 0 Vh{index[stage]} 1")
    deck = ["* noise: every node held where each stage's output crosses its mid level", *runner.includes(),
            "Vdd vdd 0 {vdd}", *lines, *holds, *senses, *control, "quit", ".endc", ".end"]
    runner.run("edgenoise", "\n".join(deck) + "\n")
    currents = runner.echoed("edgenoise", "edge")
    timing = {}
    for name, position, stage, tag, crossing, window, slope in jobs:
        record = phasenoise.read_noise(runner.folder / f"edge_{tag}.txt")
        (runner.folder / f"edge_{tag}.txt").unlink()
        white, flicker = densities(record)
        if tag not in currents:
            raise BenchError(f"edgenoise.log has no current for {tag}")
        current = currents[tag]
        if current * slope <= 0:
            raise BenchError(f"{name} stage {stage}: the held current {current:g} A does not move the output the "
                             f"way it moves ({slope:g} V/s)")
        psd = phasenoise.edge_timing_psd(np.sqrt(white), np.sqrt(flicker), window, current, FREF)
        timing.setdefault(name, []).append(psd)
        sigma = math.sqrt(np.sqrt(white)[0] ** 2 * window / 2) / abs(current)
        log(f"edge {name} {stage}: at {crossing * 1e9:.3f} ns, window {window * 1e12:.0f} ps, "
            f"{abs(current) * 1e6:.1f} uA ({abs(current / slope) * 1e15:.1f} fF), white {np.sqrt(white[0]) * 1e12:.2f} "
            f"pA/rtHz, {sigma * 1e15:.1f} fs an edge")
    return record.frequency, {name: sum(psds) for name, psds in timing.items()}


# The loop

def loop_params(runner, band, vctrl, kvco, pump, delays, filter_values):
    """Model figures of this bench: the pump, reset delay and filter measured here; the band curve is the lock
    band's tangent at the lock point, which the open loop does not read."""
    r1, c1, c2 = filter_values
    low, high = loop.window(runner.vdd)
    grid = [low, runner.vdd / 2, high]
    curve = [CASE.target_hz + kvco * (v - vctrl) for v in grid]
    if min(curve) <= 0:
        raise BenchError("the lock band's tangent is not positive over the window")
    model = loop.model_api()
    params = model.Params.one_band(f"noise bench, {corner()}, schematic: band {band}'s tangent at the lock point, "
                                   "as band 0", corner(), runner.vdd, runner.temp, FREF, [low, high], grid, curve,
                                   pump, r1, c1, c2, delays)
    params.to_json(runner.folder / "params.json")
    return model, params


def noise_bench(runner, cells):
    band, vctrl, kvco, _ = spur.lock_point(runner, cells)
    pump = loop.measure_pump(runner, cells)
    delays = loop.measure_reset_delay(runner, cells)
    filter_values = loop.measure_filter(runner, cells)
    model, params = loop_params(runner, band, vctrl, kvco, pump, delays, filter_values)
    icp = params.pump_current(CASE.pump_code)
    bandwidth, peaking = model.closed_loop(params, CASE.ratio, CASE.pump_code, kvco, delay=loop.DELAY_CODE)
    log(f"loop: Icp {icp * 1e6:.2f} uA, Kvco {kvco / 1e6:.1f} MHz/V, bandwidth {bandwidth / 1e6:.2f} MHz, "
        f"peaking {peaking:.2f} dB (model)")

    period, sensitivity, bias_points = ring_sensitivity(runner, cells, band, vctrl)
    records, pairs = ring_noise_run(runner, cells, band, vctrl, bias_points)
    gains = line_sensitivity(runner, cells, band, vctrl, line_means(bias_points))
    line_records = line_noise_run(runner, cells, band, vctrl, bias_points, gains)

    decades = math.log10(HIGH_HZ / LOW_HZ)
    frequency = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), int(round(decades * GRID_POINTS_PER_DECADE)) + 1)
    parts, rates, sweep = ring_phase_noise(records, pairs, sensitivity, frequency)
    parts["bias lines"], line_densities = line_phase_noise(line_records, frequency)
    report_devices(rates, sweep, line_densities)
    ring_open = sum(parts.values())
    for part, l in parts.items():
        log(f"ring free running, {part}: {float(np.interp(6.0, np.log10(frequency), phasenoise.dbc(l))):.1f} "
            "dBc/Hz at 1 MHz")

    gain = model.open_loop(params, CASE.ratio, CASE.pump_code, kvco, frequency)
    through = np.abs(gain / (1 + gain)) ** 2
    rejected = np.abs(1 / (1 + gain)) ** 2
    output_rad = 2 * math.pi * CASE.target_hz

    pump_on, pump_off = pump_noise(runner, cells, vctrl)
    duty = delays[loop.DELAY_CODE] / loop.REF_PERIOD
    on_white, on_flicker = densities(pump_on)
    off_white, off_flicker = densities(pump_off)
    pump_current = duty * on_white + duty ** 2 * on_flicker + (1 - duty) * off_white + (1 - duty) ** 2 * off_flicker
    pump_timing = loglog(pump_on.frequency, pump_current / (icp * FREF) ** 2, frequency)
    at = int(np.argmin(np.abs(np.log(pump_on.frequency / WHITE_HZ))))
    log(f"pump at {WHITE_HZ / 1e6:g} MHz: {np.sqrt(on_white[at]) * 1e12:.2f} pA/rtHz white and "
        f"{np.sqrt(on_flicker[at]) * 1e12:.2f} flicker with both sides on, {np.sqrt(off_white[at]) * 1e12:.3f} white "
        f"off; on {duty * 100:.2f}% of the cycle (reset delay {delays[loop.DELAY_CODE] * 1e12:.0f} ps)")

    sweep, r1_density = filter_noise(runner, cells)
    r1_volts = loglog(sweep, r1_density, frequency)
    thermal = math.sqrt(4 * phasenoise.BOLTZMANN * (runner.temp + 273.15) * filter_values[0])
    log(f"R1: {np.sqrt(r1_volts[0]) * 1e9:.2f} nV/rtHz at vctrl at {frequency[0] / 1e3:.0f} kHz, against "
        f"{thermal * 1e9:.2f} for 4kT R1 of {filter_values[0] / 1e3:.2f} kOhm")

    edge_sweep, edges = edge_noise(runner, cells, vctrl)

    sources = {
        "ring": ring_open * rejected,
        "pump": output_rad ** 2 * pump_timing * through / 2,
        "r1": (kvco / frequency) ** 2 * r1_volts * rejected / 2,
        "ref": output_rad ** 2 * loglog(edge_sweep, edges["ref"], frequency) * through / 2,
        "div": output_rad ** 2 * loglog(edge_sweep, edges["div"], frequency) * through / 2,
    }
    total = sum(sources.values())
    jitter = {name: phasenoise.rms_jitter(frequency, l, LOW_HZ, HIGH_HZ, CASE.target_hz)
              for name, l in sources.items()}
    rj = phasenoise.rms_jitter(frequency, total, LOW_HZ, HIGH_HZ, CASE.target_hz)
    at_1mhz = float(np.interp(6.0, np.log10(frequency), phasenoise.dbc(total)))
    ring_1mhz = float(np.interp(6.0, np.log10(frequency), phasenoise.dbc(ring_open)))
    corner_hz = flicker_corner(frequency, parts["white"], parts["flicker"])
    write_spectra(runner.folder / "spectra.csv", frequency, total, ring_open, sources)

    bias_lines = parts["bias lines"] * rejected
    share = float(np.interp(6.0, np.log10(frequency), parts["bias lines"] / ring_open))
    log(f"the bias lines {', '.join(LINES + RAILS)} give {share * 100:.1f}% of the ring's L(f) at 1 MHz, and alone "
        f"{jitter_ps(frequency, bias_lines):.2f} ps; without their noise rj would be "
        f"{jitter_ps(frequency, total - bias_lines):.2f} ps")
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("pn_ring_1mhz_dbc", ring_1mhz)
    figure("pn_1mhz_dbc", at_1mhz)
    for name in sources:
        figure(f"rj_{name}_ps", jitter[name] * 1e12)
    figure("rj_ps", rj * 1e12)
    log(f"ring free running: its own flicker meets its own white noise at {corner_hz / 1e3:.0f} kHz")
    log("rj_ps is an estimate from simulated sensitivities (charge kicks on the ring, the loop model's transfers) and "
        ".noise device noise at bias points of the cycle, integrated from 10 kHz to 50 MHz; it is not the jitter "
        "of a transient, whose devices are silent")
    own = resource.getrusage(resource.RUSAGE_SELF)
    log(f"bench total {runner.cpu_s + own.ru_utime + own.ru_stime:.0f} CPU s, ngspice {runner.cpu_s:.0f}: " +
        ", ".join(f"{kind} {spent:.0f}" for kind, spent in runner.cpu_by_deck.items()))
    return 0


def jitter_ps(frequency, l_linear):
    return phasenoise.rms_jitter(frequency, l_linear, LOW_HZ, HIGH_HZ, CASE.target_hz) * 1e12


def flicker_corner(frequency, white, flicker):
    """Offset where the flicker part meets the white part, or the grid's edge if it does not."""
    above = np.flatnonzero(flicker >= white)
    if not above.size:
        return float(frequency[0])
    return float(frequency[min(above[-1], frequency.size - 1)])


def write_spectra(path, frequency, total, ring_open, sources):
    """Generated by benches/noise.py: L(f) in dBc/Hz by source, at 1 GHz, closed loop; ring_open free running."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "total", *sources, "ring_open"])
        for k, f in enumerate(frequency):
            writer.writerow([f"{f:.6e}", f"{phasenoise.dbc(total[k]):.2f}",
                             *(f"{phasenoise.dbc(l[k]):.2f}" for l in sources.values()),
                             f"{phasenoise.dbc(ring_open[k]):.2f}"])


def main():
    runner, netlist = loop.runner_from_env()
    try:
        return noise_bench(runner, loop.Cells(netlist))
    except (BenchError, measure.MeasureError, *loop.MODEL_ERRORS) as failure:
        log(f"noise failed: {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
