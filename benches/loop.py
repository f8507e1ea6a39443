#!/usr/bin/env python3
"""Loop benches: block figures and the loop model (model), the transistor loop at 1 GHz (loop) and 533.33 MHz
(fracloop), each followed where it applies by the model on the same phase step."""
import argparse
import dataclasses
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quefrac import blockmeasure, measure  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 100e-12
STOP = 2.0e-6
SECANT_STEPS = 2
KICK_RUN = 30e-9
PHASE_STEP = 0.3e-9
WINDOW = 0.5e-6
COMPARE_SPAN = 1.5e-6
STEPS_PER_CYCLE = 50
TAIL_LIMIT = 5e-12
BLOCKS = ("pfd", "cp", "lpf", "vco", "prescaler", "cml2cmos", "counter", "bias", "outbuf")

# band curves: vctrl levels as shares of the window, and their settling. The ring's tuning line (its diode and about
# 6 pF of finger gates) settles a half-window step with a time constant of about 3 ns.
LEVEL_SHARES = (0.0, 0.5, 1.0)
LEVEL_SETTLE = 20e-9
BAND_SETTLE = 5e-9
FIRST_SETTLE = 14e-9
LEVEL_PERIODS = 3
LEAST_PERIODS = 2
BAND_CHUNK = 8
MID_CHUNK = 16
# bands over the window: those whose edges touch the rates the rows use
ROW_LOW_HZ = 500e6
ROW_HIGH_HZ = 1000e6
DRIFT_KELVIN = 40.0
PRESET_TOLERANCE = 10e-3
PRESET_RUN = 2.5e-6
DIVIDER_BUDGET_HZ = 1.4e9
DIVIDER_FLOOR_HZ = 200e6
DIVIDER_TRIAL_STEP_HZ = 100e6
DIVIDER_PERIODS = 4
DIVIDER_STEPS = 40
# the logic bench's cold starts at 500, 533.33, 666.67, 800 and 1000 MHz
COLD_STARTS = ("cold_start_500", "cold_start_533", "cold_start_667", "cold_start_800", "cold_start_1000")
MODEL_CYCLES = 400
# Outside CI: the loop decks at the mismatch sample of this seed (make loop-worst-pump); the block decks stay at
# nominal devices.
MISMATCH_SEED = "LOOP_MISMATCH_SEED"
PUMP_BENCH_FRONT = ("bias", "pfd", "cp", "lpf")
# the transistor step and no-step runs, from the first reference edge
STEP_SPAN = 300e-9
GAIN_FIT_RANGE = (0.25, 4.0)
GAIN_FIT_STEPS = 30


@dataclass
class Case:
    n: int
    f: int
    m: int
    target_hz: float

    @property
    def ratio(self):
        return self.n + self.f / self.m

    @property
    def pump_code(self):
        return round(self.ratio) - 3

    def lock_limit(self):
        # 100 ps in integer mode; 1.2 output periods of pattern in fractional mode
        if self.f == 0:
            return 100e-12
        return 1.2 / self.target_hz


CASES = {
    "loop": Case(n=10, f=0, m=1, target_hz=1e9),
    "fracloop": Case(n=5, f=1, m=3, target_hz=100e6 * (5 + 1 / 3)),
}
DELAY_CODE = 1


class BenchError(Exception):
    pass


def log(text):
    """Bench log line; never in the 'name = number' form that signoff reads as a figure."""
    print(f"# {text}", file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.4g}", flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def level(bit):
    return "vdd" if bit else "0"


# Netlists and instances

def subckt_ports(path):
    """Port names of every .subckt in a netlist, continuation lines joined."""
    ports = {}
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return ports


def band_ports(ports):
    """Band bit ports b<digit>, highest first."""
    found = sorted((p for p in ports if re.fullmatch(r"b\d", p)), key=lambda p: -int(p[1:]))
    if [int(p[1:]) for p in found] != list(reversed(range(len(found)))):
        raise BenchError(f"band ports {found} are not b{len(found) - 1} down to b0")
    return found


class Cells:
    """Port lines of the cells that signoff simulates, and of the top."""

    def __init__(self, netlist, top=ROOT / "top/quefrac.spice"):
        self.ports = subckt_ports(netlist)
        self.top_path = Path(top)
        self.ports.update(subckt_ports(top))
        for cell in BLOCKS + ("quefrac",):
            if cell not in self.ports:
                raise BenchError(f"no .subckt {cell} in the netlist or the top")
        self.bands = band_ports(self.ports["vco"])
        self.band_bits = len(self.bands)
        if band_ports(self.ports["quefrac"]) != self.bands:
            raise BenchError("the top's band ports differ from the ring's")

    def instance(self, name, cell, nets):
        """Instance line with each port joined to nets[port]; a port the deck does not know fails."""
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise BenchError(f"{name}: the bench has no net for port {', '.join(missing)} of {cell}")
        return f"{name} " + " ".join(str(nets[port]) for port in self.ports[cell]) + f" {cell}"

    def has(self, cell, port):
        return port in self.ports[cell]

    def top_instances(self):
        """Instance name, cell and nets of each X line in the top."""
        found = {}
        for line in self.top_path.read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x"):
                nets = [w.lower() for w in words[1:-1] if "=" not in w]
                found[words[0].lower()] = (words[-1].lower(), nets)
        return found

    def check_top(self):
        """Every cell that the top instances is in the netlist, so a cell list that lacks one fails here."""
        missing = sorted({kind for kind, _ in self.top_instances().values()} - set(self.ports))
        if missing:
            raise BenchError(f"the top instances {', '.join(missing)}, which the netlist lacks: add it to the "
                             "bench's cell list")

    def top_net(self, cell, port):
        """Net of the top that joins port of the one instance of cell."""
        matches = [(name, nets) for name, (kind, nets) in self.top_instances().items() if kind == cell]
        if len(matches) != 1:
            raise BenchError(f"the top holds {len(matches)} instances of {cell}")
        name, nets = matches[0]
        return name, nets[self.ports[cell].index(port)]

    def wire_loads(self, nets):
        """The top's wire capacitors on the nets a block deck has, vss as ground."""
        loads = []
        for line in self.top_path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("cw_") and len(words) >= 4:
                node, ground = words[1].lower(), words[2].lower()
                if node in nets and ground == "vss":
                    loads.append(f"{words[0]}_top {node} 0 {words[3]}")
        return loads


def bias_nets():
    """imon is open in the block decks, which hold no vctrl monitor: its source then carries no current."""
    return {"vdd": "vdd", "vss": "0", "icp": "icp", "ivco": "ivco", "icml": "icml", "ic2c": "ic2c", "imon": "imon",
            "vlo": "vlo", "vmid": "vmid", "vhi": "vhi"}


class Runner:
    """Writes and runs ngspice decks in the bench's own folder."""

    def __init__(self, header, netlist, folder, vdd, temp):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.temp = temp
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
        self.cpu_s = 0.0
        self.cpu_by_deck = {}

    def header_at(self, temp):
        """The corner's header with only its temperature changed."""
        if temp == self.temp:
            return self.header
        text = self.header.read_text()
        if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
            raise BenchError(f"{self.header} does not hold exactly one .temp line")
        path = self.folder / f"header_{temp:+.0f}C.spice"
        path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
        return path

    def includes(self, temp=None):
        header = self.header if temp is None else self.header_at(temp)
        return [f".include {header}", f".include {self.netlist}"]

    def mismatch_includes(self, seed):
        """The corner's header with mismatch on at seed, as signoff writes a sample's header."""
        text = self.header.read_text()
        for pattern in (r"^\.param MC_MM_SWITCH=\S+$", r"^\.option seed=\d+"):
            if len(re.findall(pattern, text, re.M)) != 1:
                raise BenchError(f"{self.header} does not hold exactly one line matching {pattern}")
        text = re.sub(r"^\.param MC_MM_SWITCH=\S+$", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return [f".include {path}", f".include {self.netlist}"]

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.folder / f"{name}.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu_s += spent
        kind = name.split("_")[0]
        self.cpu_by_deck[kind] = self.cpu_by_deck.get(kind, 0.0) + spent
        log_text = (self.folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or "simulation interrupted" in log_text.lower():
            raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
        for bad in ("Timestep too small", "singular matrix", "doAnalyses: TRAN", "no convergence"):
            if bad.lower() in log_text.lower():
                raise BenchError(f"ngspice reported '{bad}' on {name}.sp")
        return spent

    def echoed(self, name, key):
        """Values of the log lines 'key <label> = <number>' of a deck's own echo commands."""
        values = {}
        pattern = re.compile(rf"^{re.escape(key)} (\S+) = (\S+)\s*$")
        for line in (self.folder / f"{name}.log").read_text(errors="replace").splitlines():
            match = pattern.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{name}.log: not a number in {line.strip()!r}") from None
        return values


def run_and_write(output, names, analysis="run"):
    """Control block ending a deck: one run, then the named vectors in the layout measure.read_wrdata reads."""
    return [".control", analysis, "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(names)}",
            "quit", ".endc", ".end"]


KICK_PULSE = "PWL(0 0 20p 1m 220p 1m 240p 0)"
KICK_LEVEL = 0.8


def ring_kick(instance):
    """Opposite levels on one stage at the operating point and opposite currents into it for 200 ps, so the ring
    leaves its balanced point at once.

    c1 stays below the ring's rail: an .ic of c1 at vdd gave an operating point with the rail at 0.25 V and no
    oscillation. Without the .ic the whole top found no operating point by gmin or source stepping.
    """
    return [f".ic v({instance}.a1)=0 v({instance}.c1)={KICK_LEVEL}",
            f"Ikick_c 0 {instance}.c1 {KICK_PULSE}", f"Ikick_a {instance}.a1 0 {KICK_PULSE}"]


def window(vdd):
    return 0.5, vdd - 0.5


# Block decks of the model bench

def loaded_ring(cells, fast="0"):
    """The ring with its bias and its loads as in the top.

    The prescaler, its CML-to-CMOS stage and the output buffer stand as 8 fF a side on op and on, beside the top's
    6 fF of wiring, as in the tuning bench. The real blocks (extracted prescaler) moved the first level of every band
    by no more than 0.02% at fast and took 1.5 times the CPU. The divider's reach is measured on the real blocks.
    """
    nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "ivco": "ivco", "fast": fast, "op": "op", "on": "on",
            **{port: port for port in cells.bands}}
    present = {"vctrl", "ivco", "op", "on", "icp", "icml", "ic2c", "vlo", "vmid", "vhi"}
    return [
        "Vdd vdd 0 {vdd}",
        cells.instance("Xbias", "bias", bias_nets()),
        cells.instance("Xvco", "vco", nets),
        "Cl_op op 0 8f",
        "Cl_on on 0 8f",
        "* users of the bias outputs: pump mirror, prescaler tail, CML-to-CMOS stage",
        "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "* wire loads of the top",
        *cells.wire_loads(present),
    ]


def pwl(values, starts, edge):
    """PWL text holding values[k] from starts[k], each change an edge long."""
    points = [f"0 {values[0]:.5f}"]
    for start, previous, value in zip(starts[1:], values, values[1:]):
        if value != previous:
            points += [f"{start:.5e} {previous:.5f}", f"{start + edge:.5e} {value:.5f}"]
    return f"PWL({' '.join(points)})"


def ring_chunk(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp=None, stretch=1.0, ratio=1.0,
               extra=()):
    """Ring frequency at every level of every band in one transient.

    The levels run up in the first band, down in the next and so on, so the ring starts once and the vctrl and
    band changes between segments are small. Each segment settles for LEVEL_SETTLE (BAND_SETTLE where only the
    band changes, which the ring follows faster), then its frequency is taken
    over a window of at least LEVEL_PERIODS periods of slowest_hz, which falls by ratio from band to band.
    """
    segments = []
    for k, band in enumerate(bands):
        order = levels if k % 2 == 0 else list(reversed(levels))
        measure_time = stretch * max(2e-9, LEVEL_PERIODS / (slowest_hz * ratio ** k))
        segments += [(band, vctrl, measure_time) for vctrl in order]
    starts, windows = [], []
    time = 0.0
    for k, (_, vctrl, measure_time) in enumerate(segments):
        if k == 0:
            settle = FIRST_SETTLE
        else:
            settle = BAND_SETTLE if vctrl == segments[k - 1][1] else LEVEL_SETTLE
        starts.append(time)
        windows.append((time + settle, time + settle + measure_time))
        time += settle + measure_time
    stop = time
    # 100 ohm for the source: a step straight onto the follower's gate stalled the time step
    sources = [f"Vctrl vctrl_source 0 {pwl([v for _, v, _ in segments], starts, 200e-12)}",
               "Rctrl vctrl_source vctrl 100"]
    for position, port in enumerate(cells.bands):
        values = [runner.vdd * bits(band, cells.band_bits)[position] for band, _, _ in segments]
        sources += [f"V{port} {port}_source 0 {pwl(values, starts, 100e-12)}", f"R{port} {port}_source {port} 1k"]
    step = 1 / (STEPS_PER_CYCLE * fastest_hz)
    deck = [f"* ring, bands {bands[0]} to {bands[-1]}, vctrl {levels[0]:.3f} to {levels[-1]:.3f} V",
            *runner.includes(temp),
            *sources,
            *loaded_ring(cells),
            *extra,
            *ring_kick("xvco"),
            ".option method=trap klu",
            f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
            *run_and_write(f"{tag}.txt", ["v(op)"])]
    runner.run(tag, "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", ["v(op)"])
    edges = measure.crossings(data["time"], data["v(op)"], runner.vdd / 2, "rise")
    frequencies = blockmeasure.level_frequencies(edges, windows, least=LEAST_PERIODS)
    curves = {band: [0.0] * len(levels) for band in bands}
    for (band, vctrl, _), frequency in zip(segments, frequencies):
        curves[band][levels.index(vctrl)] = frequency
    return curves


def band_curves(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp=None, ratio=1.0, extra=()):
    """ring_chunk, once more with twice the windows if a window is short or still settling."""
    for attempt in range(2):
        try:
            return ring_chunk(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp, 1.0 + attempt, ratio,
                              extra)
        except measure.MeasureError as failure:
            if attempt:
                raise BenchError(f"bands {bands}: {failure}") from None
            log(f"bands {bands}: {failure}; once more with twice the windows")


def band_curve(runner, cells, band, levels, slowest_hz, fastest_hz, tag, temp=None):
    return band_curves(runner, cells, [band], levels, slowest_hz, fastest_hz, tag, temp)[band]


def control_levels(vdd):
    low, high = window(vdd)
    return [low + share * (high - low) for share in LEVEL_SHARES]


def measure_bands(runner, cells):
    """Every band at vmid, then every level of the window in the bands that serve 500 to 1000 MHz, their neighbours
    and the end bands. Returns the levels, each band's curve (None where only vmid was measured) and every band's
    vmid frequency."""
    levels = control_levels(runner.vdd)
    count = 2 ** cells.band_bits
    mids = band_mids(runner, cells, levels[len(levels) // 2], count)
    curves = [None] * count
    wanted = {0, count - 1}
    inside = [band for band in range(count) if ROW_LOW_HZ <= mids[band] <= ROW_HIGH_HZ]
    if inside:
        wanted.update(range(max(inside[0] - 1, 0), min(inside[-1] + 2, count)))
    while True:
        todo = sorted(band for band in wanted if curves[band] is None)
        if not todo:
            break
        for chunk in band_runs(todo):
            slowest = 0.6 * min(mids[band] for band in chunk)
            fastest = 1.5 * max(mids[band] for band in chunk)
            found = band_curves(runner, cells, chunk, levels, slowest, fastest, f"bands_{chunk[-1]}")
            for band in chunk:
                curve = found[band]
                if any(b <= a for a, b in zip(curve, curve[1:])):
                    raise BenchError(f"band {band} does not rise with vctrl: "
                                     f"{[round(f / 1e6, 2) for f in curve]} MHz")
                curves[band] = curve
                log(f"band {band}: " + " ".join(f"{f / 1e6:.2f}" for f in curve) + " MHz")
        # grow until the measured bands on each side of the serving ones serve no rate
        serving = serving_bands(curves, ROW_LOW_HZ, ROW_HIGH_HZ)
        if not serving:
            raise BenchError("no band serves 500 to 1000 MHz")
        wanted.update(band for band in (serving[0] - 1, serving[-1] + 1) if 0 <= band < count)
    measured = [band for band in range(count) if curves[band] is not None]
    log(f"bands over the window: {len(measured)} of {count} ({', '.join(spans(measured))}); the rest at vmid only")
    return levels, curves, mids


def band_mids(runner, cells, vmid, count):
    """Every band's frequency at vmid, from the top band down in chunks, each band change settling BAND_SETTLE."""
    mids = [None] * count
    slowest, fastest, ratio = 500e6, 2.5e9, 1.0
    top = count
    while top > 0:
        # the top band alone first, to size the windows and the time step of the rest
        size = 1 if top == count else MID_CHUNK
        chunk = list(range(top - 1, max(top - size, 0) - 1, -1))
        found = band_curves(runner, cells, chunk, [vmid], slowest, fastest, f"mids_{chunk[-1]}", ratio=ratio)
        for band in chunk:
            mids[band] = found[band][0]
        lowest, highest = mids[chunk[-1]], mids[chunk[0]]
        ratio = 0.97 * (lowest / highest) ** (1 / (len(chunk) - 1)) if len(chunk) > 1 else 0.9
        slowest, fastest = 0.9 * lowest * ratio, 1.02 * lowest
        top = chunk[-1]
    for band in range(1, count):
        if mids[band] <= mids[band - 1]:
            raise BenchError(f"band {band} runs at {mids[band] / 1e6:.2f} MHz at vmid, not above band {band - 1}'s "
                             f"{mids[band - 1] / 1e6:.2f} MHz")
    log("bands at vmid (MHz): " + " ".join(f"{f / 1e6:.1f}" for f in mids))
    return mids


def band_runs(bands):
    """Runs of consecutive bands, at most BAND_CHUNK long, the highest first, each from its top band down."""
    runs, run = [], []
    for band in sorted(bands, reverse=True):
        if run and (run[-1] - band != 1 or len(run) == BAND_CHUNK):
            runs.append(run)
            run = []
        run.append(band)
    return runs + ([run] if run else [])


def spans(bands):
    """'a to b' for each run of consecutive bands, lowest first."""
    found = []
    for band in sorted(bands):
        if found and found[-1][1] + 1 == band:
            found[-1][1] = band
        else:
            found.append([band, band])
    return [f"{a} to {b}" if b > a else f"{a}" for a, b in found]


def filled_curves(levels, curves, mids):
    """Band curves for the model: the measured ones, and for a band measured at vmid alone its vmid frequency with
    the slopes, as shares of frequency, of the nearest band measured over the window."""
    measured = [band for band, curve in enumerate(curves) if curve is not None]
    middle = len(levels) // 2
    filled = []
    for band, curve in enumerate(curves):
        if curve is not None:
            filled.append(list(curve))
            continue
        nearest = curves[min(measured, key=lambda other: abs(other - band))]
        filled.append([mids[band] * point / nearest[middle] for point in nearest])
    return filled


def serving_bands(curves, low, high):
    """Bands measured over the window whose edges touch low to high; their edges must rise with the code."""
    from quefrac import bands

    measured = [band for band, curve in enumerate(curves) if curve is not None]
    table = [(curves[band][0], curves[band][-1]) for band in measured]
    return [measured[k] for k in bands.serving(table, low=low, high=high)]


def measure_drift(runner, cells, levels, curves):
    """Fractional frequency change per kelvin at mid-window, worst over three serving bands."""
    serving = serving_bands(curves, 500e6, 1000e6)
    if not serving:
        raise BenchError("no band serves 500 to 1000 MHz")
    chosen = sorted({serving[0], serving[len(serving) // 2], serving[-1]})
    shift = DRIFT_KELVIN if runner.temp + DRIFT_KELVIN <= 125 else -DRIFT_KELVIN
    middle = [levels[len(levels) // 2]]
    worst = None
    for band in chosen:
        curve = curves[band]
        here = band_curve(runner, cells, band, middle, 0.7 * curve[0], 1.3 * curve[-1], f"drift_{band}")[0]
        there = band_curve(runner, cells, band, middle, 0.7 * curve[0], 1.3 * curve[-1], f"drift_{band}_shifted",
                           temp=runner.temp + shift)[0]
        drift = blockmeasure.drift_per_kelvin(here, there, shift)
        log(f"drift band {band} at {middle[0]:.3f} V: {here / 1e6:.2f} MHz at {runner.temp:g} C, "
            f"{there / 1e6:.2f} MHz at {runner.temp + shift:g} C, {drift * 1e6:.1f} ppm/K")
        if worst is None or abs(drift) > abs(worst):
            worst = drift
    return worst


def pump_block(cells, controls, preset="0", psel=("0", "0")):
    """Bias, pump and filter, vctrl from the deck; controls maps up upb dn dnb c2 c1 c0 to nets."""
    nets = {"vdd": "vdd", "vss": "0", "icp": "icp", "preset": preset, "vlo": "vlo", "vmid": "vmid",
            "vhi": "vhi", "vctrl": "vctrl", "vc1": "vc1", "psel1": psel[0], "psel0": psel[1], **controls}
    lines = [cells.instance("Xbias", "bias", bias_nets()),
             cells.instance("Xcp", "cp", nets),
             cells.instance("Xlpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "vss": "0"}),
             "* ring and divider mirror inputs",
             "XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58",
             "* wire loads of the top",
             *cells.wire_loads({"vctrl", "vc1", "icp", "vlo", "vmid", "vhi"}
                               | {net for net in controls.values() if net not in ("0", "vdd")})]
    return lines


def c1_node(cells, instance="xlpf"):
    """C1's node: the lpf port vc1, or its inner node x in a filter without one."""
    return "vc1" if cells.has("lpf", "vc1") else f"{instance}.x"


def measure_pump(runner, cells, codes=range(8)):
    """Up and down currents into vctrl held at mid-window, at each code, from operating points."""
    vmid = runner.vdd / 2
    controls = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "c2": "c2", "c1": "c1", "c0": "c0"}
    control = [".control"]
    for code in codes:
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            control += [f"alter vup dc={runner.vdd * up}", f"alter vupb dc={runner.vdd * (1 - up)}",
                        f"alter vdn dc={runner.vdd * dn}", f"alter vdnb dc={runner.vdd * (1 - dn)}",
                        *(f"alter v{name} dc={runner.vdd * bit}" for name, bit in zip(("c2", "c1", "c0"),
                                                                                      bits(code, 3))),
                        "op", f"let i = i(vhold)", f"echo \"pump {side}{code} = $&i\"", "destroy all"]
    deck = ["* pump current at each code, vctrl held at mid-window", *runner.includes(),
            "Vdd vdd 0 {vdd}", "Vup up 0 0", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0",
            "Vc2 c2 0 0", "Vc1 c1 0 0", "Vc0 c0 0 0",
            f"Vhold vctrl 0 {vmid:.4f}",
            *pump_block(cells, controls),
            *control, "quit", ".endc", ".end"]
    runner.run("pump", "\n".join(deck) + "\n")
    values = runner.echoed("pump", "pump")
    currents = []
    for code in codes:
        try:
            # current into the hold source: up sources it, down sinks it
            up, dn = values[f"up{code}"], -values[f"dn{code}"]
        except KeyError:
            raise BenchError(f"pump.log has no current at code {code}") from None
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump code {code}: up {up:g} A, down {dn:g} A")
        currents.append((up + dn) / 2)
        log(f"pump code {code}: up {up * 1e6:.2f} uA, down {dn * 1e6:.2f} uA")
    return currents


def reference_pulses(first_edge, stop, period=REF_PERIOD, edge=REF_EDGE):
    """Rising edges every period from first_edge, none before it."""
    points = ["0 0"]
    if first_edge is None:
        return "PWL(" + " ".join(points) + ")"
    edge_time = first_edge
    while edge_time < stop:
        fall = edge_time + period / 2
        points += [f"{edge_time:.6e} 0", f"{edge_time + edge:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
        edge_time += period
    return "PWL(" + " ".join(points) + ")"


def measure_reset_delay(runner, cells):
    """Up and down pulse widths with ref and div rising together: one cycle from rest, then one at each code."""
    settings = 4
    first = 2e-9
    stop = first + (settings + 1) * REF_PERIOD
    d1, d0 = ["0 0"], ["0 0"]
    for code in range(1, settings):
        change = first + (code + 1) * REF_PERIOD - REF_PERIOD / 2
        for points, bit, old in ((d1, code >> 1, (code - 1) >> 1), (d0, code & 1, (code - 1) & 1)):
            points += [f"{change:.4e} {runner.vdd * old}", f"{change + 100e-12:.4e} {runner.vdd * bit}"]
    pfd = {"vdd": "vdd", "vss": "0", "ref": "ref_clk", "div": "div", "d1": "d1", "d0": "d0", "up": "up",
           "upb": "upb", "dn": "dn", "dnb": "dnb", "wide": "wide"}
    controls = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "c2": "vdd", "c1": "vdd", "c0": "vdd"}
    deck = ["* PFD reset delay at each code, ref and div together", *runner.includes(),
            "Vdd vdd 0 {vdd}",
            f"Vref ref_source 0 {reference_pulses(first, stop)}", "Rref ref_source ref_clk 50",
            f"Vdiv div_source 0 {reference_pulses(first, stop)}", "Rdiv div_source div 50",
            f"Vd1 d1 0 PWL({' '.join(d1)})", f"Vd0 d0 0 PWL({' '.join(d0)})",
            cells.instance("Xpfd", "pfd", pfd),
            f"Vhold vctrl 0 {runner.vdd / 2:.4f}",
            *pump_block(cells, controls),
            "Cwide wide 0 5f",
            *cells.wire_loads({"ref_clk", "div", "wide"}),
            ".option method=trap klu",
            f".tran 10p {stop:.4e} 0 10p",
            *run_and_write("reset.txt", ["v(up)", "v(dn)"])]
    runner.run("reset", "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / "reset.txt", ["v(up)", "v(dn)"])
    delays = []
    for code in range(settings):
        start = first + (code + 1) * REF_PERIOD - REF_PERIOD / 2
        keep = (data["time"] >= start) & (data["time"] <= start + REF_PERIOD)
        widths = []
        for name in ("v(up)", "v(dn)"):
            found = blockmeasure.pulse_widths(data["time"][keep], data[name][keep], runner.vdd / 2)
            if found.size != 1:
                raise BenchError(f"delay code {code}: {found.size} {name} pulses in one reference cycle")
            widths.append(float(found[0]))
        delays.append(sum(widths) / 2)
        log(f"reset delay code {code}: up {widths[0] * 1e12:.1f} ps, down {widths[1] * 1e12:.1f} ps")
    return delays


PRESET_LEVELS = {"lo": (0, 1), "mid": (0, 0), "hi": (1, 0)}


def measure_preset(runner, cells):
    """Time for vctrl and C1's node to come within 10 mV of their final level, from the far rail or rails."""
    for port in ("psel1", "psel0"):
        if not cells.has("cp", port):
            raise BenchError(f"the pump has no {port} port, so the preset levels can't be measured")
    node = c1_node(cells)
    controls = {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "c2": "0", "c1": "0", "c0": "0"}
    starts = {"lo": (runner.vdd,), "mid": (0.0, runner.vdd), "hi": (0.0,)}
    levels, settle = {}, {}
    for name, (bit1, bit0) in PRESET_LEVELS.items():
        for start in starts[name]:
            tag = f"preset_{name}_{'top' if start else 'bottom'}"
            deck = [f"* preset driver at {name} from {start:.2f} V", *runner.includes(),
                    "Vdd vdd 0 {vdd}",
                    f"Vpsel1 psel1 0 {runner.vdd * bit1}", f"Vpsel0 psel0 0 {runner.vdd * bit0}",
                    *pump_block(cells, controls, preset="vdd", psel=("psel1", "psel0")),
                    f".ic v(vctrl)={start:.4f} v({node})={start:.4f}",
                    ".option method=trap",
                    f".tran 1n {PRESET_RUN:.4e} 0 2n",
                    *run_and_write(f"{tag}.txt", ["v(vctrl)", f"v({node})"])]
            runner.run(tag, "\n".join(deck) + "\n")
            data = measure.read_wrdata(runner.folder / f"{tag}.txt", ["v(vctrl)", f"v({node})"])
            final = float(data["v(vctrl)"][-1])
            times = []
            for vector in ("v(vctrl)", f"v({node})"):
                times.append(blockmeasure.settling_time(data["time"], data[vector], final, PRESET_TOLERANCE))
            log(f"preset {name} from {start:.2f} V: {final:.4f} V, vctrl within 10 mV at "
                f"{times[0] * 1e9:.0f} ns, C1 at {times[1] * 1e9:.0f} ns")
            if abs(float(data[f"v({node})"][-1]) - final) > PRESET_TOLERANCE:
                raise BenchError(f"preset {name}: C1's node ends {float(data[f'v({node})'][-1]):.4f} V, "
                                 f"vctrl {final:.4f} V")
            levels.setdefault(name, []).append(final)
            settle[name] = max(settle.get(name, 0.0), *times)
    return {name: sum(values) / len(values) for name, values in levels.items()}, settle


def measure_filter(runner, cells):
    """R1, C1 and C2 from the filter cell's admittance at vctrl."""
    frequencies = [1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 3e8, 1e9]
    control = [".control", "let f = vector(1)"]
    for k, frequency in enumerate(frequencies):
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    "let y = 1 / v(vctrl)",
                    f"let yr = real(y)", f"let yi = imag(y)",
                    f"echo \"filter re{k} = $&yr\"", f"echo \"filter im{k} = $&yi\"", "destroy all"]
    deck = ["* filter admittance", *runner.includes(),
            "Iac 0 vctrl dc 0 ac 1",
            "Rdc vctrl 0 1e12",
            cells.instance("Xlpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "vss": "0"}),
            *control, "quit", ".endc", ".end"]
    runner.run("filter", "\n".join(deck) + "\n")
    values = runner.echoed("filter", "filter")
    try:
        admittances = np.array([values[f"re{k}"] + 1j * values[f"im{k}"] for k in range(len(frequencies))])
    except KeyError as missing:
        raise BenchError(f"filter.log has no {missing}") from None
    r1, c1, c2, misfit = blockmeasure.filter_values(frequencies, admittances)
    log(f"filter: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
        f"largest misfit {misfit * 100:.1f}%")
    return r1, c1, c2


def divider_counts(runner, cells, frequency, moduli, tag="divider"):
    """Input periods of each whole div period at each modulus, the moduli in turn in one transient.

    The clock comes through one inverter a side, as from a ring stage. Each modulus holds for DIVIDER_PERIODS
    of its own periods; a div period counts once it starts a whole modulus after the change and ends inside it.
    Returns the counts, and the clock and div rising edges.
    """
    period = 1 / frequency
    starts, time = [], 16 * period
    for modulus in moduli:
        starts.append(time)
        time += DIVIDER_PERIODS * modulus * period
    stop = time
    words = [(modulus - 1, 1) if modulus == 11 else (modulus, 0) for modulus in moduli]
    sources = []
    for position in range(4):
        values = [runner.vdd * bits(n, 4)[position] for n, _ in words]
        sources.append(f"Vn{3 - position} n{3 - position} 0 {pwl(values, [0.0] + starts[1:], 100e-12)}")
    sources.append(f"Vovf ovf 0 {pwl([runner.vdd * ovf for _, ovf in words], [0.0] + starts[1:], 100e-12)}")
    counter = {"vdd": "vdd", "vss": "0", "clk": "preclk", "ovf": "ovf", "mc": "mc", "div": "div",
               **{f"n{k}": f"n{k}" for k in range(4)}}
    step = period / DIVIDER_STEPS
    deck = [f"* divider chain at {frequency / 1e6:.1f} MHz, moduli {moduli[0]} to {moduli[-1]}", *runner.includes(),
            "Vdd vdd 0 {vdd}",
            f"Vck ckr 0 pulse(0 {{vdd}} 0 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
            f"Vckb ckrb 0 pulse({{vdd}} 0 0 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
            "Rck ckr cki 200", "Rckb ckrb ckib 200",
            "* a ring stage output a side",
            "XRPn on cki 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XRPp on cki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XRNn op ckib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XRNp op ckib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            *sources,
            cells.instance("Xbias", "bias", bias_nets()),
            "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            cells.instance("Xprescaler", "prescaler", {"vdd": "vdd", "vss": "0", "ckp": "op", "ckn": "on",
                                                       "mc": "mc", "icml": "icml", "outp": "prep", "outn": "pren"}),
            cells.instance("Xcml2cmos", "cml2cmos", {"vdd": "vdd", "vss": "0", "inp": "prep", "inn": "pren",
                                                     "ic2c": "ic2c", "out": "preclk"}),
            cells.instance("Xcounter", "counter", counter),
            "* PFD and edge counter inputs on div",
            "Cdiv div 0 8f",
            *cells.wire_loads({"op", "on", "prep", "pren", "preclk", "mc", "div", "icml", "ic2c", "icp", "ivco"}),
            ".option method=trap klu",
            f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
            *run_and_write(f"{tag}.txt", ["v(op)", "v(div)"])]
    runner.run(tag, "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", ["v(op)", "v(div)"])
    clock = measure.crossings(data["time"], data["v(op)"], runner.vdd / 2, "rise")
    div = measure.crossings(data["time"], data["v(div)"], runner.vdd / 2, "rise")
    counts = {}
    for modulus, start, end in zip(moduli, starts, starts[1:] + [stop]):
        whole = [(a, b) for a, b in zip(div, div[1:]) if a >= start + modulus * period and b <= end]
        counts[modulus] = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in whole]
    return counts, data


def miscounts(counts):
    """Each modulus that counts wrong or gives fewer than two whole div periods."""
    return [f"{modulus}: {found}" for modulus, found in counts.items() if len(found) < 2 or set(found) != {modulus}]


def divider_trials(fastest_hz):
    """Input frequencies for the divider's reach, highest first: the budget or just above the fastest band, then
    down in DIVIDER_TRIAL_STEP_HZ to DIVIDER_FLOOR_HZ."""
    top = 1.02 * fastest_hz
    steps = range(math.ceil(top / DIVIDER_TRIAL_STEP_HZ) - 1, round(DIVIDER_FLOOR_HZ / DIVIDER_TRIAL_STEP_HZ) - 1, -1)
    return sorted({max(DIVIDER_BUDGET_HZ, top), top, *(k * DIVIDER_TRIAL_STEP_HZ for k in steps)}, reverse=True)


def counts_right(runner, cells, frequency):
    """Whether every modulus 5 to 11 counts right at this input frequency."""
    counts, _ = divider_counts(runner, cells, frequency, list(range(5, 12)), tag=f"divider_{frequency / 1e6:.0f}")
    wrong = miscounts(counts)
    if wrong:
        log(f"divider at {frequency / 1e6:.1f} MHz counts wrong: " + "; ".join(wrong))
    else:
        log(f"divider: every modulus 5 to 11 right at {frequency / 1e6:.1f} MHz")
    return not wrong


def measure_divider(runner, cells, fastest_hz):
    """The divider's reach: the highest frequency tried at which every modulus 5 to 11 counts right, or None when
    it counts wrong at the floor as well. The floor goes third, so a divider wrong everywhere costs three runs."""
    trials = divider_trials(fastest_hz)
    floor = trials[-1]
    for frequency in trials[:2]:
        if counts_right(runner, cells, frequency):
            return frequency
    if not counts_right(runner, cells, floor):
        return None
    for frequency in trials[2:-1]:
        if counts_right(runner, cells, frequency):
            return frequency
    return floor


# Model bench

MODEL_ERRORS = ()


def model_api():
    global MODEL_ERRORS
    try:
        import model
    except ImportError as missing:
        raise BenchError(f"the loop model can't be imported: {missing}") from None
    MODEL_ERRORS = (model.ModelError, model.ParamsError)
    return model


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


def params_document(runner, source, levels, curves, drift, pump, filter_values, delays, preset, divider_fmax, line):
    r1, c1, c2 = filter_values
    preset_v, preset_settle = preset
    line_tau, line_share = line
    return {
        "source": source,
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "vdd": runner.vdd,
        "temp_c": runner.temp,
        "fref_hz": 1 / REF_PERIOD,
        "window_v": list(window(runner.vdd)),
        "vctrl_v": list(levels),
        "band_hz": [list(curve) for curve in curves],
        "drift_per_k": drift,
        "pump_a": list(pump),
        "r1_ohm": r1, "c1_f": c1, "c2_f": c2,
        "reset_delay_s": list(delays),
        "preset_v": preset_v,
        "preset_settle_s": preset_settle,
        "divider_fmax_hz": divider_fmax,
        "line_tau_s": list(line_tau),
        "line_share": line_share,
    }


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
    document = params_document(runner, source, levels, filled_curves(levels, curves, mids), drift, pump,
                               filter_values, delays, preset, divider_fmax, line)
    params_path = runner.folder / "params.json"
    params_path.write_text(json.dumps(document, indent=1) + "\n")
    log(f"block decks took {runner.cpu_s:.0f} CPU s: " +
        ", ".join(f"{kind} {spent:.0f}" for kind, spent in runner.cpu_by_deck.items()))

    model = model_api()
    params = model.Params.from_json(params_path)
    figures = {}
    for n in (5, 10):
        bw_low, bw_high, peaking = loop_dynamics(model, params, levels, curves, n)
        figures[f"bw_n{n}_mhz"] = (bw_low / 1e6, bw_high / 1e6)
        figures[f"peaking_n{n}_db"] = (peaking,)
    for f in (31, 32):
        bw_low, bw_high, peaking = loop_dynamics(model, params, levels, curves, 5, f, 63)
        log(f"5 + {f}/63: bandwidth {bw_low / 1e6:.2f} to {bw_high / 1e6:.2f} MHz, peaking {peaking:.2f} dB")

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


# Loop benches: the specification's two runs. The settling run closes the loop on the transistor PFD, pump,
# filter and bias with the ring and the divider fitted to their own decks at this corner; ten reference cycles on
# transistors alone, started in lock, show the count and the sign of the correction.

FITTED_BLOCKS = ("vco", "prescaler", "cml2cmos", "counter", "outbuf")
FITTED_NETS = ("op", "on", "mc", "prep", "pren", "preclk")
FIT_SPAN = 0.3
FIT_POINT_MISFIT = 2e-3
SETTLE_STEP = 50e-12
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
# the ring's fixed-current line: PMOS fingers, off at vdd, as at power-up with C_f to vdd uncharged
LINE_NODE = "fx"
LINE_OFF = "{vdd}"
# length and step of the line's runs with fast high and low
LINE_RUNS = ((3e-6, 2e-9), (100e-6, 50e-9))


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


def reference_source(switch, first_edge, stop):
    """Reference: the divider's own output until switch, then edges every period from first_edge.

    Before the switch the PFD sees its two inputs together, so the loop holds its preset while the ring and its bias
    settle.
    """
    switch = stop + 1e-9 if switch is None else switch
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


def loop_deck(runner, cells, case, band, vctrl, form, timing, stop, output, names, offsets=(0.0, 0.0)):
    switch, first_edge = timing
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
        f".ic v(vctrl)={vctrl - offsets[0]:.5f} v({top_c1(cells)})={vctrl - offsets[1]:.5f}",
        *start,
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
    """Start offsets of vctrl and C1, then the switch and the first reference edge.

    Until the first div edge the PFD holds whichever flop its operating point set, and the
    pump moves the filter. A run to KICK_RUN with the reference following div measures what that leaves on vctrl
    and C1; the runs start them that much lower, so they sit at the preset once it is over. A second run gives the
    div edges; until the switch the main run is the same circuit from the same state, so its edges come at the same
    times. The switch falls SWITCH_AFTER_FALL after the first div fall past the pre-roll; the next div rise is
    returned, and a run's first reference edge falls there or a phase step before it.
    """
    c1 = f"v({top_c1(cells)})"
    names = ["v(vctrl)", c1, "v(div)"]
    runner.run(f"kick_{form.name}", loop_deck(runner, cells, case, band, vctrl, form, (None, None), KICK_RUN,
                                              f"kick_{form.name}.txt", names))
    data = measure.read_wrdata(runner.folder / f"kick_{form.name}.txt", names)
    rises = measure.crossings(data["time"], data["v(div)"], runner.vdd / 2, "rise")
    if not len(rises) or rises[0] > KICK_RUN - 5e-9:
        raise BenchError(f"{form.name}: no div edge in the first {(KICK_RUN - 5e-9) * 1e9:.0f} ns")
    offsets = (float(data["v(vctrl)"][-1]) - vctrl, float(data[c1][-1]) - vctrl)
    log(f"{form.name}: the start leaves vctrl {offsets[0] * 1e3:+.1f} mV and C1 {offsets[1] * 1e3:+.1f} mV off at "
        f"{KICK_RUN * 1e9:.0f} ns; the runs start that much lower")
    pre_roll = PRE_ROLL[form.name]
    run = pre_roll + 3 * REF_PERIOD
    runner.run(f"start_{form.name}", loop_deck(runner, cells, case, band, vctrl, form, (None, None), run,
                                               f"start_{form.name}.txt", names, offsets))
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
    return (switch, float(rises[0])), offsets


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

def loop_params(runner, case, band, grid, frequencies, pump, delays, filter_values):
    """Model parameters measured in this bench: the preset band's curve, the pump, the reset delay and the filter.
    The other bands, the drift, the preset driver and the divider's limit are not measured here, so the document
    holds this band alone, as band 0, with no preset figures and a divider that never drops a pulse."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    r1, c1, c2 = filter_values
    return {
        "source": f"{case_name(case)} bench, {corner}, schematic: band {band} alone, as band 0, on the fitted ring's "
                  "points near the preset",
        "corner": corner, "vdd": runner.vdd, "temp_c": runner.temp, "fref_hz": 1 / REF_PERIOD,
        "window_v": list(window(runner.vdd)), "vctrl_v": list(grid), "band_hz": [list(frequencies)],
        "drift_per_k": 0.0, "pump_a": list(pump), "r1_ohm": r1, "c1_f": c1, "c2_f": c2,
        "reset_delay_s": list(delays), "preset_v": {}, "preset_settle_s": {}, "divider_fmax_hz": math.inf,
        "line_tau_s": [], "line_share": 0.0,
    }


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
    document = loop_params(runner, case, band, grid, frequencies, pump, delays, filter_values)
    path = runner.folder / "params.json"
    path.write_text(json.dumps(document, indent=1) + "\n")
    model = model_api()
    params = model.Params.from_json(path)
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
    (switch, rise), offsets = start_timing(runner, cells, case, band, ring.vctrl, form)
    timing = (switch, rise - PHASE_STEP)
    names = probes(case, form, cells)
    cpu = runner.run("settle", loop_deck(runner, cells, case, band, ring.vctrl, form, timing, stop, "settle.txt",
                                         names, offsets))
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
    (switch, _), offsets = start
    stop = first + length + REF_PERIOD / 2
    names = probes(case, form, cells)
    cpu = runner.run(tag, loop_deck(runner, cells, case, band, vctrl, form, (switch, first), stop, f"{tag}.txt",
                                    names, offsets))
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
    rise = start[0][1]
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


def runner_from_env():
    """The runner of a command bench at signoff's corner, and the path of its netlist."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
    return Runner(header, netlist, folder, vdd, temp), netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", *sorted(CASES)])
    parser.add_argument("--band", type=int, help="skip the preset search: band")
    parser.add_argument("--vctrl", type=float, help="skip the preset search: vctrl")
    args = parser.parse_args()

    runner, netlist = runner_from_env()
    if os.environ.get(MISMATCH_SEED):
        log(f"{MISMATCH_SEED} is {os.environ[MISMATCH_SEED]}: the loop decks run at that mismatch sample, the block "
            "decks at nominal devices; the bias, PFD, pump and filter draw a pump deck's values at that seed in the "
            "settling run only, not in the transistor runs")
    try:
        cells = Cells(netlist)
        if args.bench == "model":
            return model_bench(runner, cells)
        return loop_bench(runner, cells, CASES[args.bench], args)
    except (BenchError, measure.MeasureError, *MODEL_ERRORS) as failure:
        log(f"{args.bench} failed: {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
