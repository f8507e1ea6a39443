#!/usr/bin/env python3
"""Generated tables of doc/datasheet.md and the README's Results table, from one sign-off run folder.

    python3 doc/datasheet.py build/signoff/quefrac COMMIT
"""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CORNERS = ("tt", "slow", "fast")
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "prescaler", "cml2cmos", "counter", "outbuf", "vcmon")
NOT_RUN = "not run"
NOT_HELD = "–"

# where each bench's figures come from
SOURCES = {
    "tuning": "schematic, ring with 14 fF stand-ins",
    "divider": "schematic, extracted prescaler",
    "loop": "schematic, extracted prescaler",
    "fracloop": "schematic, extracted prescaler",
    "model": "model",
    "spur": "schematic, pump at its worst mismatch sample",
    "pump": "schematic",
    "buffer": "schematic",
    "bias": "schematic",
    "logic": "RTL against the model",
    "flow": "routed logic",
    "noise": "estimate, schematic",
    "vcmon": "schematic",
    "wide": "schematic",
}

SOURCE_NOTES = {
    "tuning": "ring and bias as transistors; op and on carry 14 fF a side for the prescaler, its CML-to-CMOS "
              "stage and the buffer",
    "divider": "prescaler extracted from its layout, CML-to-CMOS stage and counter as schematics",
    "loop": "settling run: transistor PFD, pump, filter and bias with the ring and divider fitted to their decks "
            "(ring decks with the 14 fF stand-ins); two 300 ns runs of the whole transistor loop with the extracted "
            "prescaler, with and without the 0.3 ns step, from one start",
    "fracloop": "as `loop`, at 533.33 MHz with the accumulator in `d_cosim`",
    "model": "sampled loop model, its parameters from block decks at the corner (ring with the 14 fF stand-ins, "
             "divider reach on the extracted prescaler)",
    "spur": "bias, PFD, pump and filter at the pump bench's worst sample (by seed) at the lock point, worst local "
            "Kvco near it, and the ring's supply pushing times 1 mV of 100 MHz on vdd added",
    "pump": "PFD and pump into the filter cell, 20 mismatch samples; pump_gain on nominal devices",
    "buffer": "bias, ring and its output stage drive the buffer into 100 fF at 1 GHz, 20 mismatch samples",
    "bias": "bias cell and a nominal copy in one deck, 16 mismatch samples, two supply ramps",
    "logic": "RTL in Icarus with the loop model as the plant, and the reset test",
    "flow": "the logic through the kit's OpenROAD flow, routed",
    "noise": ".noise at the cycle's bias points and simulated sensitivities, not a noisy transient",
    "vcmon": "bias cell, filter and monitor, vctrl a slow triangle over both levels, 16 mismatch samples",
    "wide": "bias, PFD, pump, filter and monitor as the top joins them, vctrl held at vdd/2, ref from the kit's "
            "clkbuf_4; at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V at each corner, and 16 mismatch samples at "
            "ss, -40 C, 1.71 V",
}

# short names for the README
TITLES = {
    "range_low": "lowest frequency over the bands",
    "range_high": "highest frequency over the bands",
    "band_overlap": "smallest overlap of serving bands",
    "divider_fmax": "divider fmax, every modulus 5 to 11",
    "divider_fmin": "divider fmin, every modulus 5 to 11",
    "lock_typical": "lock, integer mode at 1 GHz (tt)",
    "lock": "lock, integer mode at 1 GHz",
    "lock_fractional": "lock at 533.33 MHz (5 + 1/3)",
    "static_phase_error": "static phase error",
    "power": "power at 1 GHz, analog blocks",
    "model_agreement": "model against transistors, 0.3 ns step",
    "bandwidth_n5": "closed-loop bandwidth, N = 5",
    "bandwidth_n10": "closed-loop bandwidth, N = 10",
    "peaking_n5": "peaking, N = 5",
    "peaking_n10": "peaking, N = 10",
    "search_margin": "search margin",
    "cold_start": "cold start to lock",
    "frac_spur": "fractional spur at F/M = 1/2",
    "jitter": "random jitter, 10 kHz to 50 MHz",
    "ref_spur": "reference spur, integer mode",
    "duty": "duty cycle under mismatch",
    "pump_offset": "PFD and pump static offset",
    "logic_bench": "logic bench failures",
    "logic_cases": "logic bench cases",
    "logic_reset": "unknown outputs after reset",
    "slack_setup": "setup slack, routed logic",
    "slack_hold": "hold slack, routed logic",
    "route_violations": "route and antenna violations",
    "derate": "timing derate",
    "logic_power": "logic power at 100 MHz",
    "band_margin": "band margin",
    "vcmon_trip": "vctrl monitor, assert trip from its level",
    "vcmon_hysteresis": "vctrl monitor hysteresis",
    "pump_gain": "pump charge per ps at code 7 (Icp)",
    "vref_spread": "bias Vref from its nominal copy, under mismatch",
    "bias_startup": "bias start-up on both ramps, under mismatch",
    "wide_flag": "PFD `wide` set with ref 6 ns ahead, cleared at zero error",
    "wide_margin": "PFD delayed reference, full swing before ref falls",
    "wide_flag_mismatch": "PFD `wide` set and cleared, under mismatch",
    "total_power_mw": "total power, analog and logic",
}

# speed bins: data rate in MT/s, N, F, M
BINS = (
    ("1000", 5, 0, 1),
    ("1066", 5, 1, 3),
    ("1333", 6, 2, 3),
    ("1500", 7, 1, 2),
    ("1600", 8, 0, 1),
    ("1866", 9, 1, 3),
    ("2000", 10, 0, 1),
)
# fractions whose tone falls inside the loop bandwidth, for comparison
STEPS = ((5, 1, 63), (5, 31, 63), (9, 62, 63))

# architecture's power budget at tt, 1 GHz, mW
POWER_PLAN = {"bias": 0.2, "pfd": 0.05, "cp": 0.3, "vco": 2.3, "prescaler": 1.0, "cml2cmos": 0.3, "counter": 0.3,
              "outbuf": 0.8, "vcmon": 0.02}
LOGIC_PLAN = 0.47

FIGURE_LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (\S+)\s*$")


class SheetError(Exception):
    """A run folder or input that can't give the datasheet's figures."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    stretch: bool = False
    about: str = ""
    goal: str = ""
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Run:
    folder: Path
    commit: str
    values: dict
    report: dict
    pending: dict


# readers

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SheetError(f"{where}: not a finite number: {text!r}")
    return value


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def spec_rows(data, path, project):
    rows = []
    for spec in data.get("spec", []):
        try:
            row = Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                      tuple(spec.get("corners", CORNERS)), bool(spec.get("stretch", False)), spec.get("about", ""),
                      project=project)
        except KeyError as error:
            raise SheetError(f"{path}: a [[spec]] row without {error}") from None
        if row.low is None and row.high is None:
            raise SheetError(f"{path}: row {row.name} has no limit")
        rows.append(row)
    return rows


def read_limits(config):
    """[[spec]] rows and goals of the locked limits the configuration includes, then the configuration's own rows."""
    config = Path(config)
    data = read_toml(config)
    if "include" not in data:
        raise SheetError(f"{config}: no include of the limits")
    limits_path = config.parent.parent / data["include"]
    limits = read_toml(limits_path)
    rows = spec_rows(limits, limits_path, False)
    for goal in limits.get("goal", []):
        if "figure" not in goal or "value" not in goal:
            raise SheetError(f"{limits_path}: a [[goal]] without figure or value")
        rows.append(Row(goal["figure"], goal["value"], "mW" if goal["figure"].endswith("_mw") else "",
                        goal.get("min"), goal.get("max"), ("tt",), goal=goal["value"]))
    rows += spec_rows(data, config, True)
    if not rows:
        raise SheetError(f"{limits_path}: no [[spec]] rows")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise SheetError(f"{config}: a row name twice")
    return rows


def read_values(path, rows):
    """values.csv of a run: row name -> [(corner, detail, value)]; the unit must be the row's."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    units = {row.name: row.unit for row in rows if not row.goal}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: header {header}, not row,where,value,unit,netlist")
        for line, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise SheetError(f"{path}:{line}: {len(fields)} fields, not 5")
            name, where, text, unit, _ = fields
            if name not in units:
                raise SheetError(f"{path}:{line}: row {name!r} is not in the limits")
            if unit != units[name]:
                raise SheetError(f"{path}:{line}: unit {unit!r}, the row's is {units[name]!r}")
            corner, _, detail = where.partition(" ")
            if corner not in CORNERS:
                raise SheetError(f"{path}:{line}: corner {corner!r} is not one of {', '.join(CORNERS)}")
            values.setdefault(name, []).append((corner, detail, number(text, f"{path}:{line}")))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SheetError(f"{path}: not JSON ({error})") from None
    items = {}
    try:
        verdict = report["verdict"]
        for group in ("spec", "goals", "faults"):
            for item in report["checks"][group]["items"]:
                items[(group, item["name"])] = item
        # stretch rows gate nothing, so signoff prints them as notes
        for note in report["checks"]["spec"]["notes"]:
            found = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if found:
                items[("spec", found.group(1))] = {"name": found.group(1),
                                                   "status": "pass" if found.group(2) == "met" else "fail",
                                                   "text": note}
    except (KeyError, TypeError) as error:
        raise SheetError(f"{path}: no {error} in the report") from None
    return {"verdict": verdict, "release": bool(report.get("release")), "items": items,
            "figures": report.get("figures", {})}


def read_pending(path):
    """signoff/pending: key -> reason; a key without a reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    pending = {}
    for line, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        key, _, reason = text.strip().partition(" ")
        if not reason.strip():
            raise SheetError(f"{path}:{line}: {key} has no reason")
        pending[key] = reason.strip()
    return pending


def read_figures(path, names=None):
    """`name = number` lines of a bench log: name -> [values]; only `names` when given."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    figures = {}
    for line, text in enumerate(path.read_text().splitlines(), 1):
        found = FIGURE_LINE.match(text)
        if found and (names is None or found.group(1) in names):
            figures.setdefault(found.group(1), []).append(number(found.group(2), f"{path}:{line}"))
    return figures


def bench_figures(folder, bench, names=None):
    """Figures each run folder of a bench printed: folder name -> {name: [values]}; {} when the bench is absent.

    Command benches print to command.log and deck benches' post scripts to post.log; a deck bench without a post
    script prints its measures in ngspice's run.log, which is read only for `names`.
    """
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return {}
    found = {}
    for run in sorted(path for path in base.iterdir() if path.is_dir()):
        logs = [run / name for name in ("command.log", "post.log") if (run / name).is_file()]
        if not logs and names and (run / "run.log").is_file():
            logs = [run / "run.log"]
        if not logs:
            raise SheetError(f"{run}: no command.log or post.log")
        figures = {}
        for log in logs:
            for name, values in read_figures(log, names).items():
                figures.setdefault(name, []).extend(values)
        found[run.name] = figures
    return found


def read_power(path):
    """Block powers of doc/power_blocks.csv: ({block: mW}, the run line)."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or lines[1] != "block,power_mw":
        raise SheetError(f"{path}: not a block power file (a comment line, then block,power_mw)")
    powers = {}
    for line, text in enumerate(lines[2:], 3):
        name, comma, value = text.partition(",")
        if not comma:
            raise SheetError(f"{path}:{line}: not block,power_mw: {text!r}")
        powers[name] = number(value, f"{path}:{line}")
    missing = [name for name in (*POWER_PLAN, "total") if name not in powers]
    if missing:
        raise SheetError(f"{path}: no {', '.join(missing)}")
    return powers, lines[0][2:]


def load_run(folder, commit, config, pending):
    folder = Path(folder)
    if not folder.is_dir():
        raise SheetError(f"{folder}: no such run folder")
    rows = read_limits(config)
    run = Run(folder, commit, read_values(folder / "spec/values.csv", rows), read_report(folder / "report.json"),
              read_pending(pending))
    return rows, run


# numbers

def fmt(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def worst(row, entries):
    """The entry furthest towards (or past) the row's limit."""
    if row.low is not None and row.high is not None:
        return min(entries, key=lambda entry: min(entry[2] - row.low, row.high - entry[2]))
    if row.high is not None:
        return max(entries, key=lambda entry: entry[2])
    return min(entries, key=lambda entry: entry[2])


def margin(row, values):
    """Distance to the limit of the worst value, in the row's unit; negative when it misses."""
    margins = []
    if row.low is not None:
        margins.append(min(values) - row.low)
    if row.high is not None:
        margins.append(row.high - max(values))
    return min(margins)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{fmt(row.low)} to {fmt(row.high)}{unit}"
    if row.high is not None:
        return f"at most {fmt(row.high)}{unit}"
    return f"at least {fmt(row.low)}{unit}"


def is_flag(row):
    return row.figure.endswith(".locked")


def corner_text(row, entries):
    if is_flag(row):
        return "locked" if min(value for _, _, value in entries) >= 1 else "not locked"
    values = [value for _, _, value in entries]
    if row.low is not None and row.high is not None and len(values) > 1:
        low, high = min(values), max(values)
        return fmt(low) if low == high else f"{fmt(low)} to {fmt(high)}"
    _, detail, value = worst(row, entries)
    supply = re.match(r"vdd=([0-9.]+)$", detail)
    return f"{fmt(value)} ({supply.group(1)} V)" if supply else fmt(value)


def goal_value(row, run):
    """A goal's value at tt from its expression of spec rows, or None when a term has no figure."""
    total = 0.0
    for term in row.goal.split("+"):
        name = term.strip()
        if not name.startswith("spec."):
            raise SheetError(f"goal {row.name}: term {name!r} is not a spec row")
        entries = [entry for entry in run.values.get(name[5:], []) if entry[0] == "tt"]
        if not entries:
            return None
        total += max(value for _, _, value in entries)
    return total


# rows

@dataclass
class Line:
    row: Row
    cells: dict
    margin: str
    status: str
    run: str


def judge(row, run):
    group = "goals" if row.goal else "spec"
    item = run.report["items"].get((group, row.name))
    if item is None:
        raise SheetError(f"the report has no {group} item {row.name}")
    key = f"quefrac:{group}:{row.name}"
    if row.goal:
        value = goal_value(row, run)
        entries = [("tt", "", value)] if value is not None else []
    else:
        entries = run.values.get(row.name, [])

    cells = {}
    for corner in CORNERS:
        here = [entry for entry in entries if entry[0] == corner]
        if corner not in row.corners:
            cells[corner] = NOT_HELD
        elif not here:
            cells[corner] = NOT_RUN
        else:
            cells[corner] = corner_text(row, here)

    if not entries:
        margin_text = NOT_HELD
    elif is_flag(row):
        margin_text = NOT_HELD
    else:
        unit = f" {row.unit}" if row.unit else ""
        margin_text = f"{fmt(margin(row, [value for _, _, value in entries]))}{unit}"

    status = item["status"]
    if status == "pass":
        text = "met"
    elif key in run.pending:
        text = "open"
    else:
        text = "missed"
    if not entries and text != "met":
        text = f"{NOT_RUN}, {text}"
    if row.stretch:
        text += " (stretch)"
    if status == "pass" and key in run.pending:
        text += ", on the pending list"
    return Line(row, cells, margin_text, text, f"CI run of {run.commit}" if entries else NOT_RUN)


# rows whose one figure is the worse of the flow's own slow and fast timing, printed in the tt column
FLOW_CORNER_ROWS = ("slack_setup", "slack_hold")


def source_of(row):
    if row.goal:
        return "schematic and routed logic"
    if row.name in FLOW_CORNER_ROWS:
        return SOURCES[row.bench] + ", worse of its slow and fast timing (under tt)"
    return SOURCES.get(row.bench, "")


def rows_table(rows, run):
    lines = ["| row | limit | tt | slow | fast | margin | status | from | bench | run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        line = judge(row, run)
        bench = "goal" if row.goal else f"`{row.bench}`"
        name = f"{row.name} (project row)" if row.project else row.name
        lines.append(f"| {name} | {limit_text(row)} | {line.cells['tt']} | {line.cells['slow']} | "
                     f"{line.cells['fast']} | {line.margin} | {line.status} | {source_of(row)} | {bench} | "
                     f"{line.run} |")
    return lines


def sources_table(rows):
    benches = []
    for row in rows:
        if not row.goal and row.bench not in benches:
            benches.append(row.bench)
    lines = ["| bench | from | what runs |", "|---|---|---|"]
    for bench in benches:
        lines.append(f"| `{bench}` | {SOURCES.get(bench, '')} | {SOURCE_NOTES.get(bench, '')} |")
    return lines


def per_corner(runs, name, pick, text):
    """{corner: text} from the run folders of a bench (tt, slow_vdd_1.71, ...), picking over each corner's folders."""
    cells = {}
    for corner in CORNERS:
        values = []
        for folder, figures in runs.items():
            if folder.split("_", 1)[0] != corner:
                continue
            if name not in figures:
                raise SheetError(f"run folder {folder} printed no {name}")
            values += figures[name]
        if values:
            cells[corner] = text(pick(values))
    return cells


def extra_lines(run):
    """Design figures outside the specification's rows: (figure, {corner: text}, limit or plan, from)."""
    lines = []
    tuning = bench_figures(run.folder, "tuning")
    if tuning:
        low = per_corner(tuning, "kvco_min_mhz_per_v", min, fmt)
        high = per_corner(tuning, "kvco_max_mhz_per_v", max, fmt)
        lines.append(("local Kvco over the window, serving bands (MHz/V)",
                      {corner: f"{low[corner]} to {high[corner]}" for corner in low},
                      "225 to 450 MHz/V (plan)", "`tuning`, " + SOURCES["tuning"]))
        lines.append(("drift of a serving band, -40 to 125 C (%)",
                      per_corner(tuning, "drift_pct", lambda values: max(abs(value) for value in values), fmt),
                      "2% (plan)", "`tuning`, " + SOURCES["tuning"]))
    divider = bench_figures(run.folder, "divider")
    if divider:
        setup = per_corner(divider, "mc_setup_ps_1400", min, fmt)
        hold = per_corner(divider, "mc_hold_ps_1400", min, fmt)
        lines.append(("`mc` setup and hold at 1400 MHz (ps)",
                      {corner: f"{setup[corner]} and {hold[corner]}" for corner in setup},
                      "", "`divider`, " + SOURCES["divider"]))
    preset = ("preset_lo_us", "preset_mid_us", "preset_hi_us")
    pump = bench_figures(run.folder, "pump", preset)
    if pump:
        for folder, figures in pump.items():
            missing = [name for name in preset if name not in figures]
            if missing:
                raise SheetError(f"pump run {folder} printed no {', '.join(missing)}")
            figures["preset_us"] = [value for name in preset for value in figures[name]]
        lines.append(("preset settling to 10 mV from the worst start (us)", per_corner(pump, "preset_us", max, fmt),
                      "1 us (plan)", "`pump`, " + SOURCES["pump"] + ", worst of the samples and levels"))
    prescaler = run.folder.parent / "prescaler"
    if (prescaler / "spec/values.csv").is_file():
        fmax = {}
        with open(prescaler / "spec/values.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry.get("row") == "prescaler_fmax":
                    fmax[entry["where"]] = fmt(number(entry["value"], prescaler / "spec/values.csv"))
        if not fmax:
            raise SheetError(f"{prescaler / 'spec/values.csv'}: no prescaler_fmax")
        lines.append(("prescaler alone, /2 and /3 alternating, fmax (MHz)", fmax, "at least 1100 MHz",
                      "`divide` of `signoff/prescaler.toml`, extracted"))
    return lines


def extra_table(run):
    lines = ["| figure | tt | slow | fast | limit or plan | from |", "|---|---|---|---|---|---|"]
    for figure, cells, plan, source in extra_lines(run):
        shown = " | ".join(cells.get(corner, NOT_RUN) for corner in CORNERS)
        lines.append(f"| {figure} | {shown} | {plan or 'no limit'} | {source} |")
    return lines


def readme_table(rows, run):
    lines = ["| figure | tt | slow | fast | limit | status | bench, from |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        line = judge(row, run)
        bench = "goal" if row.goal else f"`{row.bench}`"
        lines.append(f"| {TITLES.get(row.name, row.name)} | {line.cells['tt']} | {line.cells['slow']} | "
                     f"{line.cells['fast']} | {limit_text(row)} | {line.status} | {bench}, {source_of(row)} |")
    for figure, cells, plan, source in extra_lines(run):
        shown = " | ".join(cells.get(corner, NOT_RUN) for corner in CORNERS)
        lines.append(f"| {figure} | {shown} | {plan or 'no limit'} | outside the specification | {source} |")
    return lines


# pattern jitter

def pattern_table(run):
    from model import ModelError, Params, ParamsError, pattern_jitter_s
    from model.__main__ import serving_band

    params = {}
    for corner in CORNERS:
        path = run.folder / "spec/model" / corner / "params.json"
        if path.is_file():
            try:
                params[corner] = Params.from_json(path)
            except ParamsError as error:
                raise SheetError(str(error)) from None
    lines = ["| data rate | clock | N + F/M | tt | slow | fast | worst, output periods |",
             "|---|---|---|---|---|---|---|"]
    for rate, n, f, m in (*BINS, *((None, *step) for step in STEPS)):
        ratio = n + f / m
        cells = []
        periods = []
        for corner in CORNERS:
            if corner not in params:
                cells.append(NOT_RUN)
                continue
            p = params[corner]
            try:
                band = serving_band(p, ratio * p.fref_hz)
                jitter = pattern_jitter_s(p, band, n, f, m, round(ratio) - 3)
            except (ModelError, ValueError) as error:
                raise SheetError(f"model at {corner}, {n} + {f}/{m}: {error}") from None
            cells.append(f"{jitter * 1e12:.1f} ps")
            periods.append(jitter * ratio * p.fref_hz)
        fraction = f"{n} + {f}/{m}" if f else f"{n}"
        label = f"{rate} MT/s" if rate else "(fine step)"
        worst_periods = f"{max(periods):.3f}" if periods else NOT_RUN
        lines.append(f"| {label} | {ratio * 100:.2f} MHz | {fraction} | {' | '.join(cells)} | {worst_periods} |")
    return lines


# power and area

def power_table(run, power_path):
    powers, source = read_power(power_path)
    loop = [value for corner, _, value in run.values.get("power", []) if corner == "tt"]
    lines = ["| block | power (mW) | plan (mW) |", "|---|---|---|"]
    for block in POWER_PLAN:
        lines.append(f"| {block} | {powers[block]:.3f} | {POWER_PLAN[block]:g} |")
    if "other" in powers:
        lines.append(f"| inputs tied to vdd | {powers['other']:.3f} | |")
    analog_plan = sum(POWER_PLAN.values())
    lines.append(f"| analog, all blocks | {powers['total']:.3f} | {analog_plan:.2f} |")
    flow = bench_figures(run.folder, "flow")
    logic = [value for figures in flow.values() for value in figures.get("power_mw", [])]
    if logic:
        lines.append(f"| logic, routed, 100 MHz | {max(logic):.3f} | {LOGIC_PLAN:g} |")
        lines.append(f"| total | {powers['total'] + max(logic):.3f} | {analog_plan + LOGIC_PLAN:.2f} |")
    else:
        lines.append(f"| logic, routed, 100 MHz | flow {NOT_RUN} | {LOGIC_PLAN:g} |")
        lines.append(f"| total | open: no logic figure | {analog_plan + LOGIC_PLAN:.2f} |")
    notes = [f"Block powers: `doc/power_blocks.csv`, {source}. Each block's figure is the current its own vdd pin draws, so the bias "
             "block carries the reference currents its PMOS outputs deliver to the pump, ring, prescaler and "
             "CML-to-CMOS mirrors."]
    if loop:
        notes.append(f"The sign-off run's power row gives {loop[0]:.3f} mW for the analog blocks at tt "
                     f"(`loop`, CI run of {run.commit}).")
    else:
        notes.append(f"The sign-off run has no power row ({NOT_RUN}).")
    return lines, notes


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, scope, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))  # noqa: S307
        except Exception as error:  # noqa: BLE001
            raise SheetError(f"{where}: can't evaluate {text}: {error}") from None
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if found:
        return float(found.group(1)) * SPICE_SCALE.get(found.group(2) or "", 1.0)
    if text in scope:
        return scope[text]
    raise SheetError(f"{where}: not a value: {text!r}")


def read_subckts(path):
    """Subcircuits of a netlist: name -> (default parameters as text, body lines)."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    joined = []
    for text in path.read_text().splitlines():
        text = text.split("$", 1)[0].rstrip()
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            joined.append(text)
    subckts = {}
    current = None
    for text in joined:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts.setdefault(words[1], (defaults, []))
        elif head == ".ends":
            current = None
        elif current is not None:
            current[1].append(text)
    return subckts


def device_area(model, params, where):
    """Drawn-device estimate in um2: MOS gate and diffusion, resistor body, MIM plate, PNP emitter."""
    name = model.lower()
    count = params.get("m", 1.0)
    if "fet" in name:
        w, length = params["w"], params["l"]
        diffusion = params.get("ad", w * 0.29) + params.get("as", w * 0.29)
        return "mos", count * (w * length + diffusion)
    if "res_high_po" in name or "res_xhigh_po" in name:
        width = re.search(r"_(\d+)p(\d+)$", name)
        if width:
            return "resistor", count * float(f"{width.group(1)}.{width.group(2)}") * params["l"]
        if "w" not in params:
            raise SheetError(f"{where}: no width in {model}")
        return "resistor", count * params["w"] * params["l"]
    if "res_generic" in name:
        if "w" not in params:
            raise SheetError(f"{where}: no width in {model}")
        return "resistor", count * params["w"] * params["l"]
    if "cap_mim" in name:
        return "mim", count * params["w"] * params["l"]
    if "pnp" in name:
        size = re.search(r"w(\d+)p(\d+)l(\d+)p(\d+)", name)
        if not size:
            raise SheetError(f"{where}: no emitter size in {model}")
        return "pnp", count * float(f"{size.group(1)}.{size.group(2)}") * float(f"{size.group(3)}.{size.group(4)}")
    raise SheetError(f"{where}: unknown device {model}")


def netlist_area(path, top):
    """Device areas of a cell by kind, through its subcircuit hierarchy."""
    subckts = read_subckts(path)
    if top not in subckts:
        raise SheetError(f"{path}: no subcircuit {top}")
    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0, "pnp": 0.0}

    def walk(name, scope, multiplier, depth):
        if depth > 20:
            raise SheetError(f"{path}: subcircuits nest deeper than 20 at {name}")
        for text in subckts[name][1]:
            words = text.split()
            if not words[0].lower().startswith("x"):
                continue
            positional = [word for word in words if "=" not in word]
            model = positional[-1]
            where = f"{path}: {name}.{words[0]}"
            given = {key: spice_value(value, scope, where)
                     for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if model in subckts:
                inner = {key: spice_value(value, {}, where) for key, value in subckts[model][0].items()}
                inner.update(given)
                walk(model, inner, multiplier * given.get("m", 1.0), depth + 1)
            elif model.lower().startswith("sky130_fd_pr__"):
                kind, area = device_area(model, given, where)
                totals[kind] += multiplier * area
            else:
                raise SheetError(f"{where}: {model} is neither a subcircuit of the file nor a kit device")

    walk(top, {key: spice_value(value, {}, path) for key, value in subckts[top][0].items()}, 1.0, 0)
    return totals


def area_table(run, cells_folder):
    prescaler = run.folder.parent / "prescaler" / "report.json"
    drawn = {}
    if prescaler.is_file():
        figures = read_report_figures(prescaler)
        if "prescaler.area_um2" not in figures:
            raise SheetError(f"{prescaler}: no figure prescaler.area_um2")
        drawn["prescaler"] = number(figures["prescaler.area_um2"], prescaler)

    lines = ["| block | MOS | resistors | MIM | PNP | device sum | drawn |", "|---|---|---|---|---|---|---|"]
    sums = {}
    for block in BLOCKS:
        totals = netlist_area(Path(cells_folder) / f"{block}.spice", block)
        sums[block] = sum(totals.values())
        shown = f"{drawn[block]:.0f}" if block in drawn else ""
        lines.append(f"| {block} | {totals['mos']:.0f} | {totals['resistor']:.0f} | {totals['mim']:.0f} | "
                     f"{totals['pnp']:.0f} | {sums[block]:.0f} | {shown} |")
    lines.append(f"| analog, sum | | | | | {sum(sums.values()):.0f} | |")

    flow = bench_figures(run.folder, "flow")
    area = [value for figures in flow.values() for value in figures.get("area_um2", [])]
    cells = [value for figures in flow.values() for value in figures.get("cells", [])]
    if area:
        count = f", {cells[0]:.0f} cells" if cells else ""
        lines.append(f"| logic | | | | | | {area[0]:.0f}{count} |")
    else:
        lines.append(f"| logic | | | | | | flow {NOT_RUN} |")
    return lines, drawn.get("prescaler"), sums


def read_report_figures(path):
    try:
        return json.loads(Path(path).read_text())["figures"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SheetError(f"{path}: no figures ({error})") from None


# noise, plots and release

def noise_table(run):
    noise = bench_figures(run.folder, "noise")
    if not noise:
        return [f"The noise bench has {NOT_RUN} in this run: no random jitter and no figures by source."]
    names = []
    for figures in noise.values():
        names += [name for name in figures if name not in names]
    folders = sorted(noise, key=lambda folder: (CORNERS.index(folder.split("_", 1)[0])
                                                if folder.split("_", 1)[0] in CORNERS else 9, folder))
    lines = ["| figure | " + " | ".join(folders) + " |", "|---" * (len(folders) + 1) + "|"]
    for name in names:
        cells = [", ".join(fmt(value) for value in noise[folder].get(name, [])) or NOT_RUN for folder in folders]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


PLOTS = (
    ("tuning_curves.png", "band curves at each corner, from the tuning bench", "doc/plots/tuning_curves.py"),
    ("lock_transient_tt.png", "settling run at tt, 1 GHz", "doc/plots/lock_transient.py"),
    ("phase_noise_slow.png", "phase noise by source at slow, the worst corner", "doc/plots/phase_noise.py"),
    ("prescaler_layout.png", "drawn prescaler", "doc/plots/layout.py"),
    ("flow_layout.png", "routed logic beside the drawn prescaler, one scale", "doc/plots/layout.py, make flow-plot"),
)


def plots_list(plots_folder):
    lines = []
    for png, what, script in PLOTS:
        if (Path(plots_folder) / png).is_file():
            lines.append(f"- {what}: ![{what}](plots/{png})")
        else:
            lines.append(f"- {what}: not made yet (`{script}`)")
    return lines


def release_lines(run):
    if run.report["verdict"] == "PASS" and run.report["release"] and not run.pending:
        return [f"The release is cut from the CI run of {run.commit}: SIGNOFF PASS with no pending row."]
    lines = [f"The first release is not cut. The CI run of {run.commit} ends SIGNOFF {run.report['verdict']}, "
             f"and these rows stand in `signoff/pending`:", ""]
    for key, reason in run.pending.items():
        lines.append(f"- `{key}`: {reason}")
    return lines


# writing

def replace_block(text, name, lines, origin):
    """Text between <!-- begin NAME --> and <!-- end NAME --> replaced by lines."""
    begin = f"<!-- begin {name}: generated by doc/datasheet.py, do not edit -->"
    end = f"<!-- end {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SheetError(f"{origin}: needs exactly one {begin!r} and one {end!r}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def build(folder, commit, config, pending, power, cells, plots, datasheet, readme):
    rows, run = load_run(folder, commit, config, pending)
    origin = f"Generated by `doc/datasheet.py` from the CI run of {commit}."
    power_lines, power_notes = power_table(run, power)
    area_lines, drawn, sums = area_table(run, cells)
    area_note = ("Device sums are an estimate from the schematics in `cells/` (MOS gate and diffusion, resistor "
                 "body, MIM plate, PNP emitter), not a layout. The plan budgets 22,000 um2 for C1's MIM array, "
                 "6,000 um2 for the other analog blocks and 15,000 um2 for the logic.")
    if drawn:
        area_note += (f" The drawn prescaler takes {drawn / sums['prescaler']:.1f} times its device sum, "
                      f"from `signoff/prescaler.toml` (Magic).")

    blocks = {
        "rows": [origin, "", *rows_table(rows, run), "", *sources_table(rows), "",
                 "Figures outside the specification's rows:", "", *extra_table(run)],
        "pattern": [origin + " Model, with the parameters the model bench measured at each corner of that run.",
                    "", *pattern_table(run)],
        "power": [origin + " At tt, 1.8 V, 27 C, 1 GHz output, in lock.", "", *power_lines, "",
                  *power_notes, "", *area_lines, "", area_note],
        "noise": [origin, "", *noise_table(run)],
        "plots": plots_list(plots),
        "release": [origin, "", *release_lines(run)],
    }
    text = Path(datasheet).read_text()
    for name, lines in blocks.items():
        text = replace_block(text, name, lines, datasheet)
    readme_text = replace_block(Path(readme).read_text(), "results",
                                [origin + " Worst figure at each corner (of both supplies and every mismatch "
                                          "sample), as `signoff` judged it; the datasheet gives margins and "
                                          "sources.", "", *readme_table(rows, run)], readme)
    Path(datasheet).write_text(text)
    Path(readme).write_text(readme_text)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="sign-off run folder, build/signoff/quefrac")
    parser.add_argument("commit", help="commit the run was made from")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/quefrac.toml",
                        help="sign-off configuration; its include gives the limits")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--power", type=Path, default=ROOT / "doc/power_blocks.csv")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args()
    try:
        build(args.run, args.commit, args.config, args.pending, args.power, args.cells, args.plots, args.datasheet,
              args.readme)
    except (SheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.datasheet} and {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
