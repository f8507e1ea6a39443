#!/usr/bin/env python3
"""Loop benches: block figures and the loop model (model), the transistor loop at 1 GHz (loop) and 533.33 MHz
(fracloop), each followed where it applies by the model on the same phase step."""
import argparse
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
LONGEST_STOP = 3.0e-6
START_RUN = 40e-9
SECANT_STEPS = 2
EARLIEST_EDGE = 4e-9
# The PFD's operating point holds dn high, so an early reference pulse clears it (rise and fall times)
RESET_PULSE = (0.1e-9, 1.1e-9)
KICK_RUN = 1.5e-9
PHASE_STEP = 0.3e-9
WINDOW = 0.5e-6
COMPARE_SPAN = 1.5e-6
STEPS_PER_CYCLE = 50
TAIL_LIMIT = 5e-12
BLOCKS = ("pfd", "cp", "lpf", "vco", "prescaler", "cml2cmos", "counter", "bias", "outbuf")

# band curves: vctrl levels as shares of the window, and their settling
LEVEL_SHARES = (0.0, 0.5, 1.0)
LEVEL_SETTLE = 10e-9
BAND_SETTLE = 5e-9
FIRST_SETTLE = 14e-9
LEVEL_PERIODS = 3
LEAST_PERIODS = 2
BAND_CHUNK = 8
DRIFT_KELVIN = 40.0
PRESET_TOLERANCE = 10e-3
PRESET_RUN = 2.5e-6
DIVIDER_BUDGET_HZ = 1.4e9
DIVIDER_PERIODS = 4
DIVIDER_STEPS = 40
# the logic bench's cold starts at 500, 533.33, 666.67, 800 and 1000 MHz
COLD_STARTS = ("cold_start_500", "cold_start_533", "cold_start_667", "cold_start_800", "cold_start_1000")
MODEL_CYCLES = 400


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
    return {"vdd": "vdd", "vss": "0", "icp": "icp", "ivco": "ivco", "icml": "icml", "ic2c": "ic2c",
            "vlo": "vlo", "vmid": "vmid", "vhi": "vhi"}


class Runner:
    """Writes and runs ngspice decks in the bench's own folder."""

    def __init__(self, header, netlist, folder, vdd, temp, behavioural=()):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.temp = temp
        self.behavioural = list(behavioural)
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
        lines = [f".include {header}", f".include {self.netlist}"]
        if self.behavioural:
            lines.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
        return lines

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


def ring_kick(instance):
    """Opposite levels on one stage, so the ring leaves its balanced operating point at once."""
    return f".ic v({instance}.a1)=0 v({instance}.c1)={{vdd}}"


def window(vdd):
    return 0.5, vdd - 0.5


# Block decks of the model bench

def loaded_ring(cells):
    """The ring with its loads as in the top: bias, prescaler into the CML-to-CMOS stage, output buffer."""
    nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "ivco": "ivco", "op": "op", "on": "on",
            **{port: port for port in cells.bands}}
    present = {"vctrl", "ivco", "op", "on", "icp", "icml", "ic2c", "vlo", "vmid", "vhi", "prep", "pren", "preclk"}
    return [
        "Vdd vdd 0 {vdd}",
        cells.instance("Xbias", "bias", bias_nets()),
        cells.instance("Xvco", "vco", nets),
        cells.instance("Xprescaler", "prescaler", {"vdd": "vdd", "vss": "0", "ckp": "op", "ckn": "on", "mc": "0",
                                                   "icml": "icml", "outp": "prep", "outn": "pren"}),
        cells.instance("Xcml2cmos", "cml2cmos", {"vdd": "vdd", "vss": "0", "inp": "prep", "inn": "pren",
                                                 "ic2c": "ic2c", "out": "preclk"}),
        cells.instance("Xoutbuf", "outbuf", {"vdd": "vdd", "vss": "0", "inp": "op", "inn": "on", "out": "clk_out"}),
        "Cout clk_out 0 100f",
        "* pump mirror input and counter clock pin",
        "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cpreclk preclk 0 3f",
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


def ring_chunk(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp=None, stretch=1.0, ratio=1.0):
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
            ring_kick("xvco"),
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


def band_curves(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp=None, ratio=1.0):
    """ring_chunk, once more with twice the windows if a window is short or still settling."""
    for attempt in range(2):
        try:
            return ring_chunk(runner, cells, bands, levels, slowest_hz, fastest_hz, tag, temp, 1.0 + attempt, ratio)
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
    """Every band's curve over the control window, from the top band down in chunks."""
    levels = control_levels(runner.vdd)
    count = 2 ** cells.band_bits
    curves = [None] * count
    slowest, fastest, ratio = 500e6, 2.5e9, 1.0
    top = count
    while top > 0:
        # the top band alone first, to size the windows and the time step of the rest
        size = 1 if top == count else BAND_CHUNK
        chunk = list(range(top - 1, max(top - size, 0) - 1, -1))
        found = band_curves(runner, cells, chunk, levels, slowest, fastest, f"bands_{chunk[-1]}", ratio=ratio)
        for band in chunk:
            curve = found[band]
            if any(b <= a for a, b in zip(curve, curve[1:])):
                raise BenchError(f"band {band} does not rise with vctrl: "
                                 f"{[round(f / 1e6, 2) for f in curve]} MHz")
            curves[band] = curve
            log(f"band {band}: " + " ".join(f"{f / 1e6:.2f}" for f in curve) + " MHz")
        # the next chunk's bands step down as this chunk's did, or by 10% a band after the top band
        lowest, highest = found[chunk[-1]], found[chunk[0]]
        ratio = 0.97 * (lowest[0] / highest[0]) ** (1 / (len(chunk) - 1)) if len(chunk) > 1 else 0.9
        slowest, fastest = 0.9 * lowest[0] * ratio, 1.02 * lowest[-1]
        top = chunk[-1]
    return levels, curves


def serving_bands(curves, low, high):
    from quefrac import bands

    return bands.serving([(curve[0], curve[-1]) for curve in curves], low=low, high=high)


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


def reference_pulses(first_edge, stop, period=REF_PERIOD, edge=REF_EDGE, reset_pulse=False):
    """Rising edges every period from first_edge, none before it but an optional early pulse that clears the PFD."""
    points = ["0 0"]
    if reset_pulse:
        points += [f"{RESET_PULSE[0]:.6e} 0", f"{RESET_PULSE[0] + edge:.6e} {{vdd}}",
                   f"{RESET_PULSE[1]:.6e} {{vdd}}", f"{RESET_PULSE[1] + edge:.6e} 0"]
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


def divider_counts(runner, cells, frequency, moduli):
    """Input periods of each whole div period at each modulus, the moduli in turn in one transient.

    The clock comes through one inverter a side, as from a ring stage. Each modulus holds for SEGMENT_PERIODS
    of its own periods; a div period counts once it starts a whole modulus after the change and ends inside it.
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
            *run_and_write("divider.txt", ["v(op)", "v(div)"])]
    runner.run("divider", "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / "divider.txt", ["v(op)", "v(div)"])
    clock = measure.crossings(data["time"], data["v(op)"], runner.vdd / 2, "rise")
    div = measure.crossings(data["time"], data["v(div)"], runner.vdd / 2, "rise")
    counts = {}
    for modulus, start, end in zip(moduli, starts, starts[1:] + [stop]):
        whole = [(a, b) for a, b in zip(div, div[1:]) if a >= start + modulus * period and b <= end]
        if len(whole) < 2:
            raise BenchError(f"modulus {modulus} at {frequency / 1e6:.0f} MHz: {len(whole)} whole div periods")
        counts[modulus] = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in whole]
    return counts


def measure_divider(runner, cells, fastest_hz):
    """A frequency at which every modulus 5 to 11 divides right, at or above the fastest band in the window."""
    trials = [max(DIVIDER_BUDGET_HZ, 1.02 * fastest_hz), 1.02 * fastest_hz]
    for frequency in sorted(set(trials), reverse=True):
        counts = divider_counts(runner, cells, frequency, list(range(5, 12)))
        wrong = [f"{modulus}: {found}" for modulus, found in counts.items() if set(found) != {modulus}]
        if not wrong:
            log(f"divider: every modulus 5 to 11 right at {frequency / 1e6:.1f} MHz")
            return frequency
        log(f"divider at {frequency / 1e6:.1f} MHz counts wrong: " + "; ".join(wrong))
    raise BenchError(f"the divider fails at the fastest band, {fastest_hz / 1e6:.1f} MHz")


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


def params_document(runner, source, levels, curves, drift, pump, filter_values, delays, preset, divider_fmax):
    r1, c1, c2 = filter_values
    preset_v, preset_settle = preset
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
    levels, curves = measure_bands(runner, cells)
    drift = measure_drift(runner, cells, levels, curves)
    pump = measure_pump(runner, cells)
    unit, deviation = blockmeasure.pump_unit(range(8), pump)
    log(f"pump: Iu {unit * 1e6:.3f} uA from a fit of (code + 3) x Iu, largest deviation {deviation * 100:.1f}%")
    delays = measure_reset_delay(runner, cells)
    preset = measure_preset(runner, cells)
    filter_values = measure_filter(runner, cells)
    fastest = max(curve[-1] for curve in curves)
    divider_fmax = measure_divider(runner, cells, fastest)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    document = params_document(runner, f"model bench, {corner}, schematic", levels, curves, drift, pump,
                               filter_values, delays, preset, divider_fmax)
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
    figures["search_margin_mhz"] = ((divider_fmax - highest_trial) / 1e6,)
    log(f"search: highest trial {highest_trial / 1e6:.1f} MHz against the divider's {divider_fmax / 1e6:.1f} MHz")
    for name, values in figures.items():
        for value in values:
            figure(name, value)
    if unlocked:
        # no figure: a cold start that never locks has no lock time, and the row fails as unmeasured
        log(f"no cold_start_us: {', '.join(unlocked)} did not lock")
    else:
        figure("cold_start_us", max(lock_times))
    log(f"model bench CPU: ngspice {runner.cpu_s:.0f} s; " +
        ", ".join(f"{kind} {spent:.0f} s" for kind, spent in runner.cpu_by_deck.items()))
    return 0


# Loop benches

def vco_frequency(runner, cells, band, vctrl, tag):
    """Free-running ring frequency with its loads, vctrl held."""
    if "vco" in runner.behavioural:
        raise BenchError("the preset search needs the transistor ring")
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


def loop_top(runner, case, vco_params=""):
    text = (ROOT / "top/quefrac.spice").read_text()
    if not runner.behavioural:
        return ROOT / "top/quefrac.spice"
    out = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[-1] in runner.behavioural:
            line = line + "_behavioural"
            if words[-1] == "vco":
                line += " " + vco_params
            if words[-1] == "counter":
                line += f" cycles={case.n // 2}"
        out.append(line)
    path = runner.folder / "quefrac.dev.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def top_nets(cells, case, band, ovf):
    """Nets for every port of the top: controls at their levels, preset low, psel 00."""
    nets = {"vdd": "vdd", "vss": "0", "ref_clk": "ref_clk", "preset": "0", "psel1": "0", "psel0": "0",
            "ovf": ovf, "clk_out": "clk_out", "div": "div", "wide": "wide", "vctrl": "vctrl"}
    nets.update({name: level(bit) for name, bit in zip(("d1", "d0"), bits(DELAY_CODE, 2))})
    nets.update({name: level(bit) for name, bit in zip(("c2", "c1", "c0"), bits(case.pump_code, 3))})
    nets.update({port: level(bit) for port, bit in zip(cells.bands, bits(band, cells.band_bits))})
    nets.update({f"n{k}": level(bit) for k, bit in zip(range(3, -1, -1), bits(case.n, 4))})
    return nets


def loop_deck(runner, cells, case, band, vctrl, top_path, first_edge, stop, output, kick=0.0):
    lines = [f"* {case} closed loop, band {band}, preset vctrl {vctrl:.4f}", *runner.includes(),
             f".include {top_path}",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_source 0 {reference_pulses(first_edge, stop, reset_pulse=True)}",
             "Rref ref_source ref_clk 50",
             "Cref ref_clk 0 5f"]
    if case.f:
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
    else:
        ovf = "0"
    lpf, _ = cells.top_net("lpf", "vctrl")
    c1 = f"xq.{cells.top_net('lpf', 'vc1')[1]}" if cells.has("lpf", "vc1") else f"xq.{lpf}.x"
    ring, _ = cells.top_net("vco", "vctrl")
    step = 1 / (STEPS_PER_CYCLE * case.target_hz)
    lines += [
        cells.instance("Xq", "quefrac", top_nets(cells, case, band, ovf)),
        "Cout clk_out 0 100f",
        f".ic v(vctrl)={vctrl - kick:.5f} v({c1})={vctrl:.5f}",
        f".ic v(xq.{ring}.phase)=0" if "vco" in runner.behavioural else ring_kick(f"xq.{ring}"),
        ".option method=trap klu",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        *run_and_write(output, probes(case)),
    ]
    return "\n".join(lines) + "\n"


def probes(case):
    names = ["v(ref_clk)", "v(div)", "v(clk_out)", "v(vctrl)", "i(vdd)"]
    return names + ["v(ovf)"] if case.f else names


def first_reference_edge(runner, cells, case, band, vctrl, top_path):
    """Start state and first reference edge: the preset vctrl, and the edge a phase step ahead of the first
    feedback edge.

    The early reference pulse that clears the PFD kicks vctrl, mostly by the pump switches' charge on C2. A short
    run measures the kick, and the runs start C2 that much lower, so vctrl sits at the preset after the pulse with
    no charge left to move onto C1. A run with no other reference edge then shows when the divider first fires;
    until the first reference edge the main run is the same circuit from the same state, so its first feedback
    edge comes at the same time. Returns that edge less the step, and the kick.
    """
    runner.run("kick", loop_deck(runner, cells, case, band, vctrl, top_path, None, KICK_RUN, "kick.txt"))
    data = measure.read_wrdata(runner.folder / "kick.txt", ["v(vctrl)"])
    kick = float(np.interp(RESET_PULSE[1], data["time"], data["v(vctrl)"])) - vctrl
    log(f"the PFD's clearing pulse moves vctrl by {kick * 1e3:.1f} mV; C2 starts that much off")
    runner.run("start", loop_deck(runner, cells, case, band, vctrl, top_path, None, START_RUN, "start.txt", kick))
    data = measure.read_wrdata(runner.folder / "start.txt", ["v(div)", "v(vctrl)"])
    after = float(np.interp(RESET_PULSE[1], data["time"], data["v(vctrl)"]))
    log(f"vctrl after the clearing pulse {after:.4f} V against the preset {vctrl:.4f} V")
    edges = measure.crossings(data["time"], data["v(div)"], runner.vdd / 2, "rise")
    edges = edges[edges > EARLIEST_EDGE]
    if not len(edges):
        raise BenchError(f"the divider gave no edge within {START_RUN * 1e9:.0f} ns of power-up")
    return edges[0] - PHASE_STEP, kick


def check_fraction(case, data, ref_edges, half, stop):
    """The accumulator must act: F overflows in every M reference cycles over the lock window."""
    ovf_edges = measure.crossings(data["time"], data["v(ovf)"], half, "rise")
    cycles = ref_edges[ref_edges >= stop - WINDOW]
    overflows = ovf_edges[(ovf_edges >= cycles[0]) & (ovf_edges < cycles[-1])]
    expected = (len(cycles) - 1) * case.f / case.m
    if abs(len(overflows) - expected) > 1:
        raise BenchError(f"{len(overflows)} overflows in {len(cycles) - 1} reference cycles, expected {expected:.1f}")
    return len(overflows), len(cycles) - 1


@dataclass
class Transient:
    data: dict
    ref_edges: np.ndarray
    div_edges: np.ndarray
    out_edges: np.ndarray
    stop: float


def read_transient(runner, case, name, first_edge, stop):
    """Edges of the main run; the reference's from the step on, so the clearing pulse is left out."""
    data = measure.read_wrdata(runner.folder / name, probes(case))
    half = runner.vdd / 2
    ref_edges = measure.crossings(data["time"], data["v(ref_clk)"], half, "rise")
    return Transient(data, ref_edges[ref_edges >= first_edge],
                     measure.crossings(data["time"], data["v(div)"], half, "rise"),
                     measure.crossings(data["time"], data["v(clk_out)"], half, "rise"), stop)


def loop_params(runner, case, band, levels, curve, pump, delays, filter_values):
    """Model parameters measured in this run: the preset band's curve, the pump, the reset delay and the filter.
    The other bands, the drift, the preset driver and the divider's limit are not measured here, so the document
    holds this band alone, as band 0, with no preset figures and a divider that never drops a pulse."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    r1, c1, c2 = filter_values
    return {
        "source": f"{case_name(case)} bench, {corner}, schematic: band {band} alone, as band 0",
        "corner": corner, "vdd": runner.vdd, "temp_c": runner.temp, "fref_hz": 1 / REF_PERIOD,
        "window_v": list(window(runner.vdd)), "vctrl_v": list(levels), "band_hz": [list(curve)],
        "drift_per_k": 0.0, "pump_a": list(pump), "r1_ohm": r1, "c1_f": c1, "c2_f": c2,
        "reset_delay_s": list(delays), "preset_v": {}, "preset_settle_s": {}, "divider_fmax_hz": math.inf,
    }


def case_name(case):
    return next(name for name, known in CASES.items() if known is case)


def model_response(runner, cells, case, band, vctrl):
    """The model's phase-step response with this corner's figures measured here."""
    levels = control_levels(runner.vdd)
    curve = band_curve(runner, cells, band, levels, 0.5 * case.target_hz, 1.5 * case.target_hz, "curve")
    log(f"band {band}: " + " ".join(f"{f / 1e6:.2f}" for f in curve) + " MHz")
    pump = measure_pump(runner, cells)
    delays = measure_reset_delay(runner, cells)
    filter_values = measure_filter(runner, cells)
    document = loop_params(runner, case, band, levels, curve, pump, delays, filter_values)
    path = runner.folder / "params.json"
    path.write_text(json.dumps(document, indent=1) + "\n")
    model = model_api()
    params = model.Params.from_json(path)
    return model.step_response(params, 0, vctrl, case.n, case.f, case.m, case.pump_code, DELAY_CODE, PHASE_STEP,
                               MODEL_CYCLES)


def model_error(transient, model_times, model_errors, settled):
    """Largest difference of the transistor and model responses over COMPARE_SPAN, as a share of the step."""
    times, errors = measure.phase_errors(transient.ref_edges, transient.div_edges)
    start = transient.ref_edges[0]
    model_times = np.asarray(model_times)
    model_errors = np.asarray(model_errors)
    share, when = blockmeasure.response_error(times - start, errors, settled, model_times - model_times[0],
                                              model_errors, float(model_errors[-1]), COMPARE_SPAN, PHASE_STEP)
    log(f"model against transistors: largest difference {share * 100:.1f}% of the step at {when * 1e9:.0f} ns")
    return share


def judge(runner, case, transient):
    decision = measure.lock_decision(transient.ref_edges, transient.div_edges, transient.out_edges, case.ratio,
                                     WINDOW, case.lock_limit(), transient.stop)
    log(f"lock window: {decision.out_count} output edges against {decision.expected_count:.1f}, "
        f"{decision.slips} slips, drift {decision.drift * 1e12:.1f} ps, peak to peak "
        f"{decision.peak_to_peak * 1e12:.1f} ps" + ("" if decision.locked else f"; {decision.reasons}"))
    if case.f:
        half = runner.vdd / 2
        overflows, cycles = check_fraction(case, transient.data, transient.ref_edges, half, transient.stop)
        log(f"accumulator: {overflows} overflows in {cycles} reference cycles of the lock window")
    return decision


def loop_bench(runner, cells, case, args):
    if "vco" in runner.behavioural:
        band, vctrl, kvco = 0, runner.vdd / 2, 200e6
    elif args.band is not None and args.vctrl is not None:
        band, vctrl, kvco = args.band, args.vctrl, float("nan")
    else:
        band, vctrl, kvco, _ = preset_search(runner, cells, case)
    log(f"preset band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    top_path = loop_top(runner, case, f"f0={case.target_hz:.6e} kvco=200e6 v0={vctrl:.4f}")

    model_times = model_errors = None
    stop = STOP
    if case.f == 0:
        model_times, model_errors = model_response(runner, cells, case, band, vctrl)
        tail = np.abs(np.asarray(model_errors) - model_errors[-1])
        late = np.asarray(model_times)[tail > TAIL_LIMIT / 2]
        if late.size and late[-1] - model_times[0] + WINDOW > stop:
            stop = min(LONGEST_STOP, math.ceil((late[-1] - model_times[0] + WINDOW) / 0.1e-6) * 0.1e-6)
            log(f"the model's tail lasts to {(late[-1] - model_times[0]) * 1e6:.2f} us, so the run is "
                f"{stop * 1e6:.1f} us")

    first_edge, kick = first_reference_edge(runner, cells, case, band, vctrl, top_path)
    cpu = runner.run("loop", loop_deck(runner, cells, case, band, vctrl, top_path, first_edge, stop, "loop.txt",
                                       kick))
    log(f"transient to {stop * 1e6:.1f} us took {cpu:.0f} CPU s")
    transient = read_transient(runner, case, "loop.txt", first_edge, stop)
    decision = judge(runner, case, transient)
    print(f"locked = {1 if decision.locked else 0}", flush=True)
    if case.f:
        log(f"bench total {runner.cpu_s:.0f} CPU s")
        return 0

    power = measure.average_power(transient.data["time"], -transient.data["i(vdd)"], runner.vdd, stop - WINDOW,
                                  stop)
    figure("power_mw", power * 1e3)
    times, errors = measure.phase_errors(transient.ref_edges, transient.div_edges)
    for time_s, error in zip(times, errors):
        log(f"phase error at {time_s * 1e9:8.2f} ns: {error * 1e12:9.1f} ps")
    try:
        settled = measure.settled_phase_error(times, errors, stop - WINDOW, TAIL_LIMIT)
    except measure.TailNotSettled as failure:
        raise BenchError(f"static phase error: {failure}") from None
    figure("static_phase_error_ps", abs(settled) * 1e12)
    figure("model_error_pct", model_error(transient, model_times, model_errors, settled) * 100)
    log(f"bench total {runner.cpu_s:.0f} CPU s")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", *sorted(CASES)])
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by their stand-ins (development only)")
    parser.add_argument("--band", type=int, help="skip the preset search: band")
    parser.add_argument("--vctrl", type=float, help="skip the preset search: vctrl")
    args = parser.parse_args()

    behavioural = [b for b in args.behavioural.split(",") if b]
    if behavioural == ["all"]:
        behavioural = list(BLOCKS)
    for block in behavioural:
        if block not in BLOCKS:
            raise SystemExit(f"unknown block {block}")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None

    runner = Runner(header, netlist, folder, vdd, temp, behavioural)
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
