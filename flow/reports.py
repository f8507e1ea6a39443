"""Readers of the flow's logs and of the OpenROAD and Icarus reports that flow/run.py asks for."""
import re


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def worst_slack(text, min_max):
    """report_worst_slack -max or -min, in ns."""
    if min_max not in ("max", "min"):
        raise ValueError(min_max)
    return float(_one(rf"^worst slack {min_max} ({NUMBER})\s*$", text, f"worst {min_max} slack"))


def other_setup_slack(text):
    """Worst setup slack of the checks other than the enable latch's, in ns."""
    return float(_one(rf"^setup slack apart from the latch ({NUMBER}) ns$", text, "setup slack apart from the latch"))


def latch_borrow(text):
    """The enable latch's max borrow and the largest borrow that a path to its D takes, in ns, from report_checks
    -format full between the run's markers."""
    match = re.search(r"^quefrac latch begin$(.*?)^quefrac latch end$", text, re.M | re.S)
    if not match:
        raise ReportError("latch borrow: markers missing")
    section = match.group(1)
    paths = len(re.findall(r"^Startpoint: ", section, re.M))
    limits = [float(x) for x in re.findall(rf"^user max time borrow\s+({NUMBER})\s*$", section, re.M)]
    taken = [float(x) for x in re.findall(rf"^actual time borrow\s+({NUMBER})\s*$", section, re.M)]
    if paths == 0 or re.search(r"^No paths found", section, re.M):
        raise ReportError("latch borrow: no path to the latch, rising or falling")
    if len(re.findall(r"^\s+\(\S+ level-sensitive latch clocked by ", section, re.M)) != paths:
        raise ReportError("latch borrow: a path that ends at no latch")
    if len(limits) != paths or len(taken) != paths:
        raise ReportError(f"latch borrow: {paths} paths, {len(limits)} max borrows, {len(taken)} borrows taken")
    if len(set(limits)) != 1:
        raise ReportError(f"latch borrow: max borrows differ: {sorted(set(limits))}")
    return limits[0], max(taken)


def check_setup_warnings(text):
    """Lines that check_setup -verbose printed between the run's markers; none means clean."""
    match = re.search(r"^quefrac check_setup begin$(.*?)^quefrac check_setup end$", text, re.M | re.S)
    if not match:
        raise ReportError("check_setup: markers missing")
    return [line for line in match.group(1).splitlines() if line.strip()]


def derate_pct(text):
    """The smaller of the late and early factors, from the same path with and without the SDC's derate."""
    late_with, late_without = (float(x) for x in _one(
        rf"^quefrac derate late ({NUMBER}) ({NUMBER})$", text, "late derate"))
    early_with, early_without = (float(x) for x in _one(
        rf"^quefrac derate early ({NUMBER}) ({NUMBER})$", text, "early derate"))
    if min(late_without, early_without) <= 0:
        raise ReportError("derate: a path segment without delay")
    late = late_with / late_without - 1
    early = 1 - early_with / early_without
    return 100 * min(late, early)


def route_drc_count(log_text, report_text):
    """Violations after the detailed router's last iteration: its log and its report must agree."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("detailed route log: no violation count")
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if int(counts[-1]) != listed:
        raise ReportError(f"detailed route: log ends at {counts[-1]} violations, report lists {listed}")
    return listed


def antenna_violations(text):
    """Net and pin antenna violations from check_antennas."""
    nets = int(_one(r"Found (\d+) net violations\.", text, "antenna nets"))
    pins = int(_one(r"Found (\d+) pin violations\.", text, "antenna pins"))
    return nets, pins


def total_power_w(text):
    """Total of report_power, in W."""
    fields = _one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text,
                  "power total")
    internal, switching, leakage, total = (float(x) for x in fields)
    if abs(internal + switching + leakage - total) > 0.02 * max(abs(total), 1e-12):
        raise ReportError("power total: groups do not add up")
    return total


def activity_annotation(text):
    """Pins annotated from the VCD, and the pins left without activity, from report_activity_annotation
    -report_unannotated."""
    vcd = int(_one(r"^vcd\s+(\d+)\s*$", text, "annotated pins"))
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(missing) > 1:
        raise ReportError("unannotated pins: more than one count")
    count = int(missing[0]) if missing else 0
    listed = []
    if count:
        match = re.search(r"^Unannotated pins:\n((?: \S+\n?)*)", text, re.M)
        listed = match.group(1).split() if match else []
    if len(listed) != count:
        raise ReportError(f"unannotated pins: {count} counted, {len(listed)} listed")
    return vcd, listed


def cell_area(text):
    """Standard-cell count and area from the run's own line."""
    cells, area = _one(rf"^quefrac cells (\d+) area ({NUMBER})$", text, "cell area")
    return int(cells), float(area)


def lock_trace(text):
    """Lock time of the testbench, in us, and the traced time in lock."""
    lock_us = float(_one(rf"^locked at ({NUMBER}) us on band \d+$", text, "lock"))
    traced_us = float(_one(rf"^traced ({NUMBER}) us in lock$", text, "trace"))
    return lock_us, traced_us
