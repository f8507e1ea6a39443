#!/usr/bin/env python3
"""Closed-loop benches: the whole transistor loop at 1 GHz (loop) and at 533.33 MHz (fracloop)."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quefrac import measure  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 100e-12
STOP = 2.0e-6
START_RUN = 40e-9
VCO_SETTLE = 25e-9
VCO_COUNT = 25e-9
SECANT_STEPS = 2
EARLIEST_EDGE = 4e-9
PHASE_STEP = 1e-9
WINDOW = 0.5e-6
STEPS_PER_CYCLE = 50
BLOCKS = ("pfd", "cp", "lpf", "vco", "prescaler", "cml2cmos", "counter", "bias", "outbuf")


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


class BenchError(Exception):
    pass


def log(text):
    """Bench log line; never in the 'name = number' form that signoff reads as a figure."""
    print(f"# {text}", file=sys.stderr)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def level(bit):
    return "vdd" if bit else "0"


class Runner:
    """Writes and runs ngspice decks in the bench's own folder."""

    def __init__(self, header, netlist, folder, vdd, behavioural):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.vdd = vdd
        self.behavioural = behavioural
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
        self.cpu_s = 0.0

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if self.behavioural:
            lines.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
        return lines

    def top(self, case, vco_params=""):
        text = (ROOT / "top/quefrac.spice").read_text()
        if not self.behavioural:
            return text
        out = []
        for line in text.splitlines():
            words = line.split()
            if line.startswith("X") and words[-1] in self.behavioural:
                line = line + "_behavioural"
                if words[-1] == "vco":
                    line += " " + vco_params
                if words[-1] == "counter":
                    line += f" cycles={case.n // 2}"
            out.append(line)
        return "\n".join(out) + "\n"

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.folder / f"{name}.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu_s += spent
        log_text = (self.folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or "simulation interrupted" in log_text.lower():
            raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
        for bad in ("Timestep too small", "singular matrix", "doAnalyses: TRAN"):
            if bad in log_text:
                raise BenchError(f"ngspice reported '{bad}' on {name}.sp")
        return spent


def run_and_write(output, names):
    """Control block ending a deck: one run, then the named vectors in the layout measure.read_wrdata reads."""
    return [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(names)}",
            "quit", ".endc", ".end"]


def ring_kick(instance):
    """Opposite levels on one stage, so the ring leaves its balanced operating point at once."""
    return f".ic v({instance}.a1)=0 v({instance}.c1)={{vdd}}"


def band_sources(band):
    return "\n".join(f"Vb{k} b{k} 0 {{vdd*{bit}}}" for k, bit in zip(range(4, -1, -1), bits(band, 5)))


def vco_frequency(runner, band, vctrl, tag):
    """Free-running ring frequency with its loads, vctrl held, after VCO_SETTLE of start-up."""
    if runner.behavioural and "vco" in runner.behavioural:
        raise BenchError("the preset search needs the transistor ring")
    deck = [f"* ring at band {band}, vctrl {vctrl:.4f}", *runner.includes(), f".param vdd={runner.vdd}",
            "Vdd vdd 0 {vdd}", band_sources(band), f"Vctrl vctrl 0 {vctrl:.5f}",
            "Xbias vdd 0 icp ivco icml ic2c vmid bias",
            "Xvco vdd 0 vctrl ivco b4 b3 b2 b1 b0 op on vco",
            "Xpre vdd 0 op on 0 icml prep pren prescaler",
            "Xbuf vdd 0 op on clk_out outbuf",
            "Cout clk_out 0 100f",
            ring_kick("xvco"),
            ".option method=trap",
            f".tran 20p {VCO_SETTLE + VCO_COUNT:.3e} 0 20p",
            *run_and_write(f"{tag}.txt", ["v(op)"])]
    runner.run(f"vco_{tag}", "\n".join(deck) + "\n")
    data = measure.read_wrdata(runner.folder / f"{tag}.txt", ["v(op)"])
    edges = measure.crossings(data["time"], data["v(op)"], runner.vdd / 2, "rise")
    try:
        return measure.frequency(edges, VCO_SETTLE)
    except measure.MeasureError:
        raise BenchError(f"band {band} at {vctrl:.3f} V did not oscillate") from None


def preset(runner, case):
    """Band by successive approximation at mid-window, then vctrl for the target by the secant method."""
    target = case.target_hz
    vmid = runner.vdd / 2
    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        frequency = vco_frequency(runner, trial, vmid, f"band{trial}")
        log(f"band {trial} at {vmid:.3f} V: {frequency / 1e6:.2f} MHz")
        if frequency <= target:
            band = trial
    points = []
    for step, vctrl in enumerate((vmid - 0.1, vmid + 0.1)):
        points.append((vctrl, vco_frequency(runner, band, vctrl, f"secant{step}")))
    for step in range(2, 2 + SECANT_STEPS):
        (v1, f1), (v2, f2) = points[-2:]
        kvco = (f2 - f1) / (v2 - v1)
        if kvco <= 0:
            raise BenchError(f"band {band} tunes the wrong way ({kvco / 1e6:.1f} MHz/V)")
        vctrl = v2 + (target - f2) / kvco
        if not 0.5 <= vctrl <= runner.vdd - 0.5:
            raise BenchError(f"the target needs vctrl {vctrl:.3f} V in band {band}, outside the control window")
        points.append((vctrl, vco_frequency(runner, band, vctrl, f"secant{step}")))
    for vctrl, frequency in points:
        log(f"band {band} at {vctrl:.4f} V: {frequency / 1e6:.3f} MHz")
    return band, points[-1][0], kvco


def reference_pwl(first_edge, stop):
    """Reference edges every REF_PERIOD from first_edge, none before it."""
    if first_edge is None:
        return "0"
    points = ["0 0"]
    edge_time = first_edge
    while edge_time < stop:
        fall = edge_time + REF_PERIOD / 2
        points += [f"{edge_time:.6e} 0", f"{edge_time + REF_EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + REF_EDGE:.6e} 0"]
        edge_time += REF_PERIOD
    return "PWL(" + " ".join(points) + ")"


def loop_deck(runner, case, band, vctrl, top_path, first_edge, stop, output):
    controls = [0, 0, 1] + bits(case.pump_code, 3) + bits(band, 5) + bits(case.n, 4)
    lines = [f"* {case} closed loop, band {band}, preset vctrl {vctrl:.4f}", *runner.includes(),
             f".include {top_path}",
             f".param vdd={runner.vdd}",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_source 0 {reference_pwl(first_edge, stop)}",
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
    lines += [
        "Xq vdd 0 ref_clk " + " ".join(level(x) for x in controls) + f" {ovf} clk_out div wide vctrl quefrac",
        "Cout clk_out 0 100f",
        f".ic v(vctrl)={vctrl:.5f} v(xq.xlpf.x)={vctrl:.5f}",
        ".ic v(xq.xvco.phase)=0" if "vco" in runner.behavioural else ring_kick("xq.xvco"),
        ".option method=trap klu",
        f".tran {1 / (STEPS_PER_CYCLE * case.target_hz):.4e} {stop:.4e} 0 "
        f"{1 / (STEPS_PER_CYCLE * case.target_hz):.4e}",
        *run_and_write(output, probes(case)),
    ]
    return "\n".join(lines) + "\n"


def first_reference_edge(runner, case, band, vctrl, top_path):
    """Place the first reference edge a phase step ahead of the first feedback edge.

    A short run with the reference held low shows when the divider first fires; until the first reference edge the
    main run is the same circuit from the same state, so its first feedback edge comes at the same time.
    """
    runner.run("start", loop_deck(runner, case, band, vctrl, top_path, None, START_RUN, "start.txt"))
    data = measure.read_wrdata(runner.folder / "start.txt", ["v(div)"])
    edges = measure.crossings(data["time"], data["v(div)"], runner.vdd / 2, "rise")
    edges = edges[edges > EARLIEST_EDGE]
    if not len(edges):
        raise BenchError(f"the divider gave no edge within {START_RUN * 1e9:.0f} ns of power-up")
    return edges[0] - PHASE_STEP


def probes(case):
    names = ["v(ref_clk)", "v(div)", "v(vctrl)", "i(vdd)"]
    return names + ["v(ovf)"] if case.f else names


def check_fraction(case, data, ref_edges, half):
    """The accumulator must act: F overflows in every M reference cycles over the lock window."""
    ovf_edges = measure.crossings(data["time"], data["v(ovf)"], half, "rise")
    cycles = ref_edges[ref_edges >= STOP - WINDOW]
    overflows = ovf_edges[(ovf_edges >= cycles[0]) & (ovf_edges < cycles[-1])]
    expected = (len(cycles) - 1) * case.f / case.m
    if abs(len(overflows) - expected) > 1:
        raise BenchError(f"{len(overflows)} overflows in {len(cycles) - 1} reference cycles, expected {expected:.1f}")
    return len(overflows), len(cycles) - 1


def judge(runner, case, vco_note):
    data = measure.read_wrdata(runner.folder / "loop.txt", probes(case))
    half = runner.vdd / 2
    ref_edges = measure.crossings(data["time"], data["v(ref_clk)"], half, "rise")
    div_edges = measure.crossings(data["time"], data["v(div)"], half, "rise")
    decision = measure.lock_decision(ref_edges, div_edges, WINDOW, case.lock_limit(), STOP)
    if case.f:
        overflows, cycles = check_fraction(case, data, ref_edges, half)
        log(f"accumulator: {overflows} overflows in {cycles} reference cycles of the lock window")
    times, errors = measure.phase_errors(ref_edges, div_edges)
    spe = measure.static_phase_error(times, errors, STOP - WINDOW)
    power = measure.average_power(data["time"], -data["i(vdd)"], runner.vdd, STOP - WINDOW, STOP)
    log(vco_note)
    log(f"lock window peak to peak {decision.peak_to_peak * 1e12:.1f} ps, {decision.slips} slips")
    for time_s, error in zip(times, errors):
        log(f"phase error at {time_s * 1e9:8.2f} ns: {error * 1e12:9.1f} ps")
    return decision, spe, power


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by their stand-ins (development only)")
    parser.add_argument("--band", type=int, help="skip the preset search: band")
    parser.add_argument("--vctrl", type=float, help="skip the preset search: vctrl")
    args = parser.parse_args()

    case = CASES[args.case]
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
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None

    runner = Runner(header, netlist, folder, vdd, behavioural)
    try:
        if "vco" in behavioural:
            band, vctrl, kvco = 0, vdd / 2, 200e6
        elif args.band is not None and args.vctrl is not None:
            band, vctrl, kvco = args.band, args.vctrl, float("nan")
        else:
            band, vctrl, kvco = preset(runner, case)
        vco_note = f"preset band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V"
        top_path = ROOT / "top/quefrac.spice"
        if behavioural:
            top_path = runner.folder / "quefrac.dev.spice"
            top_path.write_text(runner.top(case, f"f0={case.target_hz:.6e} kvco=200e6 v0={vctrl:.4f}"))
        first_edge = first_reference_edge(runner, case, band, vctrl, top_path)
        transient_cpu = runner.run("loop", loop_deck(runner, case, band, vctrl, top_path, first_edge, STOP,
                                                     "loop.txt"))
        decision, spe, power = judge(runner, case, vco_note)
    except (BenchError, measure.MeasureError) as failure:
        log(f"{args.case} failed: {failure}")
        return 1
    log(f"transient CPU time {transient_cpu:.0f} s, bench total {runner.cpu_s:.0f} s")
    print(f"locked = {1 if decision.locked else 0}")
    if case.f == 0:
        print(f"static_phase_error_ps = {abs(spe) * 1e12:.2f}")
        print(f"power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
