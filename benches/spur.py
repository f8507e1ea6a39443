#!/usr/bin/env python3
"""Reference spur bench: PFD, pump, filter and bias in lock at 1 GHz (N = 10) at the pump's worst mismatch sample,
with the reference and feedback edges at the offset where the net charge per cycle is zero, and the ring alone at
the lock point for Kvco and supply pushing. The 100 MHz component of the ripple on vctrl times the worst local Kvco
near the lock point, and the pushing times 1 mV of 100 MHz on vdd, add as sidebands to give ref_spur_dbc."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import benchlib as loop  # noqa: E402  the bench library, under the name the body uses
from benchlib import BenchError, figure, log  # noqa: E402
from quefrac import blockmeasure, measure  # noqa: E402

CASE = loop.CASES["loop"]
# The pump bench's worst sample of row pump_offset at each corner, by .option seed, from the CI run of 4d63d45 (20
# samples a corner): seed 9 at tt (37.9 ps), 5 at slow (34.8) and 2 at fast (48.7). The PFD's delay stage of 8e725e8
# changed how many devices draw ahead of the pump, so these are other draws than the seed 9 of dffab33. That deck
# expands Xbias, Xpfd, Xcp and Xlpf first, as the held and free decks do, so a seed draws the same values on those
# four here; the clock buffers and loads after them draw their own.
PUMP_SEEDS = {"tt": 9, "slow": 5, "fast": 2}
PERIOD = loop.REF_PERIOD
FREF = 1 / PERIOD
EDGE = 80e-12
FIRST_EDGE = 5e-9
# cycle windows open 2 ns before the reference edge, where both clocks are low and the pump is idle
QUIET = 2e-9
# with the ring in the held decks, 20 ps moved the held charge by 0.03 fC (1 ps of offset) from cycle to cycle and
# 10 ps left 0.001 fC; not rerun since the ring left them
MAX_STEP = 10e-12
# 1e-3 moves the charge a cycle by about 0.1 fC (3 ps of offset) from run to run with the time steps
RELTOL = 1e-4
# ring runs: windows of three periods of the slowest frequency, 50 steps a period of the fastest
SEARCH_HZ = (0.4e9, 1.6e9)
LOCK_HZ = (0.25e9, 1.6e9)
KVCO_STEP = 0.05
# only centres the Kvco run on the target; a run that misses it is centred again from its own points
KVCO_GUESS = 300e6
KVCO_RUNS = 3
RING_LOAD_F = 14e-15
# supply pushing: the ring at the lock point at vdd and vdd + SUPPLY_STEP, times the ripple on vdd
SUPPLY_STEP = 20e-3
SUPPLY_RIPPLE = 1e-3
# held runs: cycle 0 carries the start, cycles 1 and 2 the first offset, cycles 3 and 4 the second
HELD_FIRST = 3
HELD_SECOND = 2
HELD_PROBE = 100e-12
HELD_STEP = 10e-12
HELD_RUNS = 3
OFFSET_AGREE = 1e-12
# free runs: held through the start, then the real filter; DFT over whole cycles once R1 C2 has settled
FREE_HOLD = 2
FREE_SETTLE = 3
FREE_CYCLES = 6
FREE_RUNS = 2
RESIDUAL_LIMIT = 2e-12
# the halves' components: numerical noise of a few aC a pulse moves each by about 10% at tt
SETTLED_SHARE = 0.25
DFT_POINTS = 4096

CLOCK_BUFFER = """.subckt spur_clkbuf a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw_m m vss 1f
.ends spur_clkbuf"""


def clock(delay):
    return f"pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"


def clocks(offsets, change):
    """ref from FIRST_EDGE; div offsets[0] late until change, offsets[1] late after. Pulses behind 100 ohm through
    two inverters, as the pin and the counter drive the PFD."""
    return [CLOCK_BUFFER,
            f"Vref ref_source 0 {clock(FIRST_EDGE)}",
            f"Vdiva div_a 0 {clock(FIRST_EDGE + offsets[0])}",
            f"Vdivb div_b 0 {clock(FIRST_EDGE + offsets[1])}",
            f"Bdiv div_source 0 V = time < {change:.6e} ? V(div_a) : V(div_b)",
            "Rref ref_source ref_pin 100", "Rdiv div_source div_pin 100",
            "Xbref ref_pin ref_clk vdd 0 spur_clkbuf", "Xbdiv div_pin div vdd 0 spur_clkbuf",
            "* reference route, estimate; div's is the top's",
            "Cw_ref ref_clk 0 4f"]


def ring_part(cells, band):
    """The ring at band with the tuning bench's loads: the prescaler and buffer gates as capacitors on op and on."""
    vco = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "ivco": "ivco", "fast": "0", "op": "op", "on": "on",
           **{port: loop.level(bit) for port, bit in zip(cells.bands, loop.bits(band, cells.band_bits))}}
    return [cells.instance("Xvco", "vco", vco),
            f"Cl_op op 0 {RING_LOAD_F:.3e}", f"Cl_on on 0 {RING_LOAD_F:.3e}",
            "* divider mirror inputs",
            "XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58",
            *loop.ring_kick("xvco")]


def pump_blocks(cells):
    """Bias, PFD, pump and filter, a deck's first instances, so that a seed draws the same mismatch on them as in a
    pump deck that expands them first."""
    pfd = {"vdd": "vdd", "vss": "0", "ref": "ref_clk", "div": "div", "up": "up", "upb": "upb", "dn": "dn",
           "dnb": "dnb", "wide": "wide",
           **{name: loop.level(bit) for name, bit in zip(("d1", "d0"), loop.bits(loop.DELAY_CODE, 2))}}
    cp = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp": "icp",
          "preset": "0", "psel1": "0", "psel0": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi", "vctrl": "vctrl",
          "vc1": "vc1",
          **{name: loop.level(bit) for name, bit in zip(("c2", "c1", "c0"), loop.bits(CASE.pump_code, 3))}}
    return [cells.instance("Xbias", "bias", loop.bias_nets()),
            cells.instance("Xpfd", "pfd", pfd),
            cells.instance("Xcp", "cp", cp),
            cells.instance("Xlpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "vss": "0"})]


def loads():
    """Users of the bias outputs and the ring's tuning input, as in the pump bench. The ring itself would move the
    draws on the blocks before it: at one seed, an unconnected ring after them moved vlo by 0.5 mV."""
    return ["XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58",
            "* ring's tuning input and route, estimate as in the pump bench",
            "Cvco vctrl 0 50f",
            "Cwide wide 0 5f"]


def deck(runner, cells, seed, title, lines, stop, output, names):
    """The four blocks first, then the clocks with their buffers, then the loads. A pump deck with the same lines in
    this order draws the same values at one seed: every node of such a copy agreed with the held deck at the
    operating point (0.8897 V, slow, seed 12)."""
    return "\n".join([f"* spur: {title}, mismatch seed {seed}", *runner.mismatch_includes(seed), "Vdd vdd 0 {vdd}",
                      *pump_blocks(cells), *lines, *loads(),
                      "* wire loads of the top",
                      *cells.wire_loads({"up", "upb", "dn", "dnb", "div", "icp", "ivco", "icml", "ic2c", "vmid"}),
                      f".option method=trap klu reltol={RELTOL:g}",
                      f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                      *loop.run_and_write(output, names)]) + "\n"


# Lock point and Kvco

def ring(runner, cells, band, levels, span, tag, supply_step=0.0):
    """Ring frequency at each vctrl level in turn, one transient from the operating point, on vdd raised by
    supply_step."""
    starts, windows = [], []
    time = 0.0
    for k in range(len(levels)):
        settle = loop.FIRST_SETTLE if k == 0 else loop.LEVEL_SETTLE
        starts.append(time)
        windows.append((time + settle, time + settle + loop.LEVEL_PERIODS / span[0]))
        time = windows[-1][1]
    step = 1 / (loop.STEPS_PER_CYCLE * span[1])
    lines = [f"* spur: ring, band {band}, vctrl " + " ".join(f"{v:.4f}" for v in levels)
             + f", vdd raised {supply_step * 1e3:g} mV", *runner.includes(),
             f"Vdd vdd 0 {{vdd+{supply_step:g}}}",
             # 100 ohm for the source: a step straight onto the follower's gate stalled the time step
             f"Vctrl vctrl_source 0 {loop.pwl(levels, starts, 200e-12)}", "Rctrl vctrl_source vctrl 100",
             cells.instance("Xbias", "bias", loop.bias_nets()),
             *ring_part(cells, band),
             "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "* wire loads of the top",
             *cells.wire_loads({"vctrl", "op", "on", "icp", "ivco", "icml", "ic2c", "vmid"}),
             ".option method=trap klu",
             f".tran {step:.3e} {time:.4e} 0 {step:.3e}",
             *loop.run_and_write(f"{tag}.txt", ["v(op)"])]
    runner.run(tag, "\n".join(lines) + "\n")
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", ["v(op)"])
    edges = measure.crossings(data["time"], data["v(op)"], runner.vdd / 2, "rise")
    return blockmeasure.level_frequencies(edges, windows, least=loop.LEAST_PERIODS)


def lock_band(runner, cells):
    """The highest band at or under the target at mid-window, by successive approximation, and its frequency."""
    vmid = runner.vdd / 2
    band, found = 0, None
    for bit in reversed(range(cells.band_bits)):
        trial = band | (1 << bit)
        frequency = ring(runner, cells, trial, [vmid], SEARCH_HZ, f"band_{trial}")[0]
        log(f"band {trial} at {vmid:.3f} V: {frequency / 1e6:.2f} MHz")
        if frequency <= CASE.target_hz:
            band, found = trial, frequency
    if found is None:
        raise BenchError(f"every band tried runs over {CASE.target_hz / 1e6:.0f} MHz at {vmid:.3f} V")
    return band, found


def through(levels, frequencies, lowest, highest):
    """vctrl for the target on the parabola through three points, its slope there and the slope's rate."""
    v0 = levels[1]
    coefficients = np.polyfit(np.array(levels) - v0, frequencies, 2)
    roots = [r.real + v0 for r in np.roots(coefficients - np.array([0, 0, CASE.target_hz]))
             if abs(r.imag) < 1e-12 and lowest <= r.real + v0 <= highest]
    if not roots:
        raise BenchError(f"{CASE.target_hz / 1e6:.0f} MHz is not between {lowest:.3f} and {highest:.3f} V: "
                         + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for v, f in zip(levels, frequencies)))
    vctrl = min(roots, key=lambda v: abs(v - v0))
    return vctrl, float(np.polyval(np.polyder(coefficients), vctrl - v0)), float(2 * coefficients[0])


def lock_point(runner, cells):
    """Band, vctrl, local Kvco and its slope at the target, from a run at the vctrl for it and 50 mV either side."""
    band, frequency = lock_band(runner, cells)
    low, high = loop.window(runner.vdd)
    centre = runner.vdd / 2 + (CASE.target_hz - frequency) / KVCO_GUESS
    for k in range(KVCO_RUNS):
        centre = min(max(centre, low + KVCO_STEP), high - KVCO_STEP)
        levels = [centre - KVCO_STEP, centre, centre + KVCO_STEP]
        curve = ring(runner, cells, band, levels, LOCK_HZ, f"kvco_{k}")
        log(f"band {band}: " + ", ".join(f"{f / 1e6:.3f} MHz at {v:.4f} V" for v, f in zip(levels, curve)))
        try:
            vctrl, kvco, bend = through(levels, curve, levels[0], levels[-1])
            break
        except BenchError as missed:
            log(f"kvco_{k}: {missed}")
            centre = through(levels, curve, low, high)[0]
    else:
        raise BenchError(f"no Kvco run of band {band} held {CASE.target_hz / 1e6:.0f} MHz in {KVCO_RUNS} runs")
    if not kvco > 0:
        raise BenchError(f"band {band} tunes the wrong way at {vctrl:.4f} V ({kvco / 1e6:.1f} MHz/V)")
    log(f"lock point: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"changing {bend / 1e6:.1f} MHz/V a volt")
    return band, vctrl, kvco, bend


def supply_pushing(runner, cells, band, vctrl):
    """The ring's frequency change with vdd at the lock point, from runs at vdd and vdd + SUPPLY_STEP."""
    base, raised = (ring(runner, cells, band, [vctrl], LOCK_HZ, f"supply_{k}", step)[0]
                    for k, step in enumerate((0.0, SUPPLY_STEP)))
    pushing = (raised - base) / SUPPLY_STEP
    log(f"supply: {base / 1e6:.3f} MHz at vdd, {raised / 1e6:.3f} MHz at vdd + {SUPPLY_STEP * 1e3:g} mV, "
        f"{pushing / 1e6:.1f} MHz/V")
    return pushing


# Offset of zero net charge

def cycle_start(k):
    return FIRST_EDGE + k * PERIOD - QUIET


def cycle_charges(time, current, first, count):
    """Charge of each reference cycle from cycle first on, the current linear between samples."""
    charges = []
    for k in range(first, first + count):
        start, stop = cycle_start(k), cycle_start(k + 1)
        if start < time[0] or stop > time[-1]:
            raise BenchError(f"cycle {k} ends outside the record")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current)
        charges.append(float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2))
    return charges


def held_run(runner, cells, seed, vctrl, offsets, tag):
    """vctrl held at the lock point by a source: net charge into it per cycle at two offsets of div. Returns the
    offset of zero charge on the line through the two, and the charge per second of offset."""
    cycles = HELD_FIRST + HELD_SECOND
    stop = cycle_start(cycles) + 0.1e-9
    names = ["i(vhold)"]
    lines = [*clocks(offsets, cycle_start(HELD_FIRST)), f"Vhold vctrl 0 {vctrl:.5f}"]
    runner.run(tag, deck(runner, cells, seed, f"held at {vctrl:.4f} V, div {offsets[0] * 1e12:.2f} then "
                         f"{offsets[1] * 1e12:.2f} ps late", lines, stop, f"{tag}.txt", names))
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", names)
    # current into the source's positive node is charge the blocks put on vctrl
    charges = cycle_charges(data["time"], data["i(vhold)"], 0, cycles)
    log(f"{tag}: charge a cycle " + " ".join(f"{q * 1e15:.4f}" for q in charges) + " fC")
    first, second = charges[HELD_FIRST - 1], charges[-1]
    gain = (second - first) / (offsets[1] - offsets[0])
    if not gain > 0:
        raise BenchError(f"{tag}: the charge does not rise with the div offset ({gain * 1e3:.4f} fC/ps)")
    # the first offset's charge sets the zero, so its cycles must agree; the second's sets only the slope
    moved = abs(charges[HELD_FIRST - 1] - charges[HELD_FIRST - 2]) / gain
    if moved > OFFSET_AGREE:
        raise BenchError(f"{tag}: the last two cycles at {offsets[0] * 1e12:.2f} ps differ by {moved * 1e12:.2f} ps "
                         "of charge: not settled")
    return offsets[0] - first / gain, gain


def find_offset(runner, cells, seed, vctrl):
    """Secant on the div offset over held runs until two estimates agree."""
    offset, gain = held_run(runner, cells, seed, vctrl, (-HELD_PROBE / 2, HELD_PROBE / 2), "held_0")
    log(f"held_0: {gain * 1e3:.4f} fC/ps, zero charge at {offset * 1e12:.2f} ps")
    for k in range(1, HELD_RUNS):
        found, gain = held_run(runner, cells, seed, vctrl, (offset, offset + HELD_STEP), f"held_{k}")
        log(f"held_{k}: {gain * 1e3:.4f} fC/ps, zero charge at {found * 1e12:.2f} ps")
        if abs(found - offset) < OFFSET_AGREE:
            return found, gain
        offset = found
    raise BenchError(f"the offset did not settle within {OFFSET_AGREE * 1e12:g} ps in {HELD_RUNS} held runs")


# Ripple with the real filter

def free_run(runner, cells, seed, vctrl, offset, tag):
    """The real filter from the lock point, released after FREE_HOLD cycles: the ripple's component at the
    reference over whole cycles, C1's drift, and div's offset at the PFD."""
    release = cycle_start(FREE_HOLD)
    start = cycle_start(FREE_HOLD + FREE_SETTLE)
    stop = cycle_start(FREE_HOLD + FREE_SETTLE + FREE_CYCLES) + 0.1e-9
    names = ["v(vctrl)", "v(vc1)", "v(ref_clk)", "v(div)"]
    lines = [*clocks((offset, offset), stop + 1e-9),
             ".model spur_hold sw vt={vdd/2} ron=1 roff=1e12",
             f"Vstart vstart 0 {vctrl:.5f}",
             f"Vrelease hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 0.1e-9:.6e} 0)",
             "Shc vctrl vstart hold 0 spur_hold", "Sh1 vc1 vstart hold 0 spur_hold"]
    runner.run(tag, deck(runner, cells, seed, f"filter from {vctrl:.4f} V, div {offset * 1e12:.2f} ps late",
                         lines, stop, f"{tag}.txt", names))
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", names)
    time, vctrl_v = data["time"], data["v(vctrl)"]
    amplitude, drift = blockmeasure.tone_amplitude(time, vctrl_v, FREF, start, FREE_CYCLES, DFT_POINTS)
    half = FREE_CYCLES // 2
    early, _ = blockmeasure.tone_amplitude(time, vctrl_v, FREF, start, half, DFT_POINTS)
    late, _ = blockmeasure.tone_amplitude(time, vctrl_v, FREF, start + half * PERIOD, half, DFT_POINTS)
    _, drift_c1 = blockmeasure.tone_amplitude(time, data["v(vc1)"], FREF, start, FREE_CYCLES, DFT_POINTS)
    keep = (time >= start) & (time <= start + FREE_CYCLES * PERIOD)
    level = runner.vdd / 2
    ref = measure.crossings(time, data["v(ref_clk)"], level, "rise")
    div = measure.crossings(time, data["v(div)"], level, "rise")
    _, errors = measure.phase_errors(ref[ref >= start], div)
    log(f"{tag}: {amplitude * 1e6:.3f} uV at {FREF / 1e6:.0f} MHz ({early * 1e6:.3f} and {late * 1e6:.3f} uV over "
        f"each half), {np.ptp(vctrl_v[keep]) * 1e6:.1f} uV p-p, drift of vctrl {drift * PERIOD * 1e6:.3f} uV and "
        f"of C1 {drift_c1 * PERIOD * 1e6:.3f} uV a cycle, div {np.mean(errors) * 1e12:.2f} ps late at the PFD")
    if abs(early - late) > SETTLED_SHARE * amplitude:
        raise BenchError(f"{tag}: the two halves' components differ by {abs(early - late) / amplitude * 100:.1f}%: "
                         "not settled")
    reach = float(np.max(np.abs(vctrl_v[keep] - vctrl)))
    return amplitude, drift_c1, float(np.mean(errors)), reach


def pump_seed():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in PUMP_SEEDS:
        raise BenchError(f"no pump sample is recorded for corner {corner}")
    return PUMP_SEEDS[corner]


def sideband(dbc):
    return 10 ** (dbc / 20)


def spur_bench(runner, cells):
    seed = pump_seed()
    band, vctrl, kvco, bend = lock_point(runner, cells)
    pushing = supply_pushing(runner, cells, band, vctrl)
    _, c1, c2 = loop.measure_filter(runner, cells)
    log(f"pump, filter and bias at mismatch seed {seed}")
    offset, gain = find_offset(runner, cells, seed, vctrl)
    for k in range(FREE_RUNS):
        amplitude, drift_c1, at_pfd, reach = free_run(runner, cells, seed, vctrl, offset, f"free_{k}")
        # charge left on the filter a cycle, as offset
        residual = drift_c1 * PERIOD * (c1 + c2) / gain
        log(f"free_{k}: the filter's drift is {residual * 1e12:+.2f} ps of offset")
        if abs(residual) <= RESIDUAL_LIMIT:
            break
        offset -= residual
    else:
        raise BenchError(f"the filter still drifts by {residual * 1e12:.2f} ps of offset after {FREE_RUNS} free runs")

    # the parabola's slope is linear, so its largest within the ripple's reach is at one end
    worst = kvco + abs(bend) * reach
    log(f"Kvco {kvco / 1e6:.2f} MHz/V at {vctrl:.4f} V, {worst / 1e6:.2f} MHz/V at the worst within "
        f"{reach * 1e3:.3f} mV of it")
    pump = blockmeasure.fm_spur_dbc(worst, amplitude, FREF)
    supply = blockmeasure.fm_spur_dbc(abs(pushing), SUPPLY_RIPPLE, FREF)
    spur = 20 * np.log10(sideband(pump) + sideband(supply))
    log(f"sidebands: pump {pump:.2f} dBc, supply {supply:.2f} dBc ({SUPPLY_RIPPLE * 1e3:g} mV), sum {spur:.2f} dBc")
    figure("offset_signed_ps", offset * 1e12)
    figure("offset_ps", at_pfd * 1e12)
    figure("kvco_mhz_per_v", worst / 1e6)
    figure("pushing_mhz_per_v", pushing / 1e6)
    figure("ripple_uv", amplitude * 1e6)
    figure("pump_spur_dbc", pump)
    figure("supply_spur_dbc", supply)
    figure("ref_spur_dbc", spur)
    log(f"bench total {runner.cpu_s:.0f} CPU s: " +
        ", ".join(f"{kind} {spent:.0f}" for kind, spent in runner.cpu_by_deck.items()))
    return 0


def main():
    runner, netlist = loop.runner_from_env()
    try:
        return spur_bench(runner, loop.Cells(netlist))
    except (BenchError, measure.MeasureError) as failure:
        log(f"spur failed: {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
