"""Bench library of the loop, model, noise and spur benches: the cells' port lines, the ngspice runner, and the
block decks that measure the ring, pump, reset delay, preset driver, filter and divider chain at signoff's corner."""
import math
import os
import re
import resource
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
STEPS_PER_CYCLE = 50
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
DIVIDER_EDGE = 60e-12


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
    return {"vdd": "vdd", "vss": "0", "icp": "icp", "ivco": "ivco", "icml": "icml", "ic2c": "ic2c", "imon": "imon",
            "vlo": "vlo", "vmid": "vmid", "vhi": "vhi"}


def bias_block(cells):
    """The bias cell, imon into the vctrl monitor's input diode. Left open, imon carries no current and the decks
    cost more: the loop bench's band curve deck at tt took 14.2 CPU s open, 13.2 s with the diode."""
    return [cells.instance("Xbias", "bias", bias_nets()),
            "XDimon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"]


SWITCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\b.*$", re.M | re.I)
SEED_LINE = re.compile(r"^\.option\b.*\bseed\b.*$", re.M | re.I)
SEED_VALUE = re.compile(r"^(\.option\s(?:.*\s)?seed=)\d+(?=\s|$)")


def sampled_header(header, seed):
    """A nominal corner header with the kit's mismatch on at seed, as signoff writes a sample's header. The header
    must hold one switch line, at 0, and one option line with the seed; anything else is not a header this knows."""
    text = Path(header).read_text()
    switches, seeds = SWITCH_LINE.findall(text), SEED_LINE.findall(text)
    if switches != [".param MC_MM_SWITCH=0"]:
        raise BenchError(f"{header}: expected the one line '.param MC_MM_SWITCH=0', found {switches}")
    if len(seeds) != 1 or not SEED_VALUE.match(seeds[0]):
        raise BenchError(f"{header}: expected one '.option ... seed=N' line, found {seeds}")
    text = SWITCH_LINE.sub(".param MC_MM_SWITCH=1", text)
    return SEED_LINE.sub(lambda line: SEED_VALUE.sub(rf"\g<1>{int(seed)}", line.group(0)), text)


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
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(sampled_header(self.header, seed))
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


# Block decks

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
        *bias_block(cells),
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
    lines = [*bias_block(cells),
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


def divider_chain(cells, period, counter_nets):
    """Prescaler, CML-to-CMOS stage and counter, clocked as from the ring: ideal clocks with DIVIDER_EDGE edges
    through 200 ohm into one inverter a side. The bias and the loads are the deck's."""
    edge = DIVIDER_EDGE
    return [f"Vck ckr 0 pulse(0 {{vdd}} 0 {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
            f"Vckb ckrb 0 pulse({{vdd}} 0 0 {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
            "Rck ckr cki 200", "Rckb ckrb ckib 200",
            "* a ring stage output a side",
            "XRPn on cki 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XRPp on cki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XRNn op ckib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XRNp op ckib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            cells.instance("Xprescaler", "prescaler", {"vdd": "vdd", "vss": "0", "ckp": "op", "ckn": "on",
                                                       "mc": "mc", "icml": "icml", "outp": "prep", "outn": "pren"}),
            cells.instance("Xcml2cmos", "cml2cmos", {"vdd": "vdd", "vss": "0", "inp": "prep", "inn": "pren",
                                                     "ic2c": "ic2c", "out": "preclk"}),
            cells.instance("Xcounter", "counter", counter_nets)]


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
            *divider_chain(cells, period, counter),
            *sources,
            *bias_block(cells),
            "XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58",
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


# The loop model

MODEL_ERRORS = ()


def model_api():
    global MODEL_ERRORS
    try:
        import model
    except ImportError as missing:
        raise BenchError(f"the loop model can't be imported: {missing}") from None
    MODEL_ERRORS = (model.ModelError, model.ParamsError)
    return model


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
