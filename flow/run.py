#!/usr/bin/env python3
"""The logic through the stock ORFS flow on sky130hd, then the routed design's timing, checks and power in lock.

    python3 flow/run.py [--skip-flow]
"""
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import reports

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
RUN = ROOT / "build" / "flow"
WORK = RUN / "orfs"
DESIGN = "quefrac_logic"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELL_MODELS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
RCX_RULES = PDK / "libs.tech" / "openlane"

# extraction at each corner: slow with max RC, fast with min, typical with nominal
EXTRACTION = {
    "slow": "rules.openrcx.sky130A.max.calibre",
    "fast": "rules.openrcx.sky130A.min.calibre",
    "typical": "rules.openrcx.sky130A.nom.calibre",
}

# Liberty files timed, by config.mk's variable, and their corner. The kit has no Liberty at the slow corner's
# 1.71 V and 125 C, so both of its 1.60 V files are timed and the slow corner takes the worse.
TIMED = {
    "SLOW_LIB_FILES": "slow",
    "SLOW_HOT_LIB_FILES": "slow",
    "FAST_LIB_FILES": "fast",
}
NO_LIBERTY = "the kit has no Liberty at 1.71 V and 125 C: the slow corner is the worse of its two files at 1.60 V"

# words for the power trace in lock: 1 GHz in integer mode, and 5 + 1/3 with the accumulator running
WORDS = {
    "1000 MHz": {"N": 10, "F": 0, "M": 1, "CP": 7, "DEL": 1},
    "533.33 MHz": {"N": 5, "F": 1, "M": 3, "CP": 2, "DEL": 1},
}


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    """Runs a tool with its output in log; a non-zero exit fails with the log's tail."""
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    text = Path(log).read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{command[0]} exited {status} (log {log}):\n{tail}")
    return text


def flow_make(targets, log):
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={WORK}"] + targets
    return run(command, log, env=env, cwd=RUN)


def flow_variables(names):
    """The flow's own value of each variable, so the Liberty files are named once, in config.mk."""
    text = flow_make([f"print-{name}" for name in names], RUN / "variables.log")
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if len(values.get(name, [])) != 1 or not Path(values[name][0]).is_file():
            raise FlowError(f"{name}: expected one Liberty file, got {values.get(name)}")
    return {name: values[name][0] for name in names}


def check_tools():
    missing = [tool for tool in ("make", "openroad", "yosys", "iverilog", "vvp") if shutil.which(tool) is None]
    if "FLOW_HOME" not in os.environ or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        missing.append("FLOW_HOME")
    for path in [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"] + \
            [RCX_RULES / rules for rules in EXTRACTION.values()]:
        if not path.is_file():
            missing.append(str(path))
    if missing:
        raise FlowError("missing: " + ", ".join(missing))


def openroad(mode, name, odb, lib, rcx, vcd=None):
    env = dict(os.environ, QF_MODE=mode, QF_ODB=str(odb), QF_LIB=lib, QF_SDC=str(FLOW_DIR / "quefrac_logic.sdc"),
               QF_RCX=str(RCX_RULES / rcx), QF_OUT=str(RUN / name), QF_VCD=str(vcd or ""))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "sta.tcl")]
    return run(command, RUN / f"{name}.log", env=env)


def liberty_name(lib):
    """ss_n40C_1v60 from the kit's file name."""
    return Path(lib).stem.removeprefix("sky130_fd_sc_hd__")


def timing(corner, odb, lib):
    name = liberty_name(lib)
    text = openroad("timing", f"timing_{name}", odb, lib, EXTRACTION[corner])
    warnings = reports.check_setup_warnings(text)
    if warnings:
        raise FlowError(f"{name}: check_setup is not clean:\n" + "\n".join(warnings))
    max_borrow, borrow = reports.latch_borrow(text)
    return {
        "corner": corner,
        "setup": reports.worst_slack(text, "max"),
        "hold": reports.worst_slack(text, "min"),
        "derate": reports.derate_pct(text),
        "others": reports.other_setup_slack(text),
        "max_borrow": max_borrow,
        "borrow_left": max_borrow - borrow,
    }


def trace(label, word, netlist):
    """Gate-level run of the routed netlist to lock, with a VCD of the logic in lock."""
    folder = RUN / "trace" / label.replace(" ", "_")
    folder.mkdir(parents=True)
    vcd = folder / "lock.vcd"
    parameters = [f"-Plock_tb.{key}={value}" for key, value in word.items()] + [f'-Plock_tb.VCD="{vcd}"']
    # The kit's functional models with 0.1 ns from clock to output in the registers and none in the gates, so
    # the zero-delay clock tree never races the data.
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(folder / "lock.vvp"), "-s", "lock_tb"]
        + parameters + [str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"), str(netlist),
                        str(FLOW_DIR / "lock_tb.sv")], folder / "compile.log")
    text = run(["vvp", "-n", str(folder / "lock.vvp")], folder / "sim.log")
    lock_us, traced_us = reports.lock_trace(text)
    if not vcd.is_file():
        raise FlowError(f"{label}: no trace written")
    return lock_us, traced_us, vcd


def power(label, odb, lib, vcd):
    name = "power_" + label.split()[0].replace(".", "_")
    text = openroad("power", name, odb, lib, EXTRACTION["typical"], vcd)
    annotated, missing = reports.activity_annotation(text)
    # Antenna diodes are left out of the simulated netlist; their one pin sits on a net that is traced.
    untraced = [pin for pin in missing if not pin.endswith("/DIODE")]
    if untraced:
        raise FlowError(f"{label}: pins without activity from the trace: {' '.join(untraced)}")
    cells, area = reports.cell_area(text)
    antenna_nets, antenna_pins = reports.antenna_violations(text)
    return {"power_w": reports.total_power_w(text), "annotated": annotated, "cells": cells, "area": area,
            "antenna_nets": antenna_nets, "antenna_pins": antenna_pins}


def figures(timed, powered, drc):
    """The bench's figures: slack, borrow left and derate at the worst Liberty file, power of the word that takes
    more."""
    first = powered[next(iter(powered))]
    return {
        "setup_slack_ns": f"{min(r['setup'] for r in timed.values()):.4f}",
        "hold_slack_ns": f"{min(r['hold'] for r in timed.values()):.4f}",
        "latch_borrow_left_ns": f"{min(r['borrow_left'] for r in timed.values()):.4f}",
        "route_violations": str(drc + first["antenna_nets"]),
        "derate_pct": f"{min(r['derate'] for r in timed.values()):.2f}",
        "power_mw": f"{1e3 * max(p['power_w'] for p in powered.values()):.4f}",
        "area_um2": f"{first['area']:.1f}",
        "cells": str(first["cells"]),
    }


def corner_lines(timed):
    """One line for each Liberty file, then each corner's worse file."""
    lines = []
    for name, r in timed.items():
        rc = "max" if r["corner"] == "slow" else "min"
        lines.append(f"{name}, {rc} RC: worst setup slack {r['setup']:.3f} ns, enable latches' borrow left "
                     f"{r['borrow_left']:.3f} ns of {r['max_borrow']:.3f}, hold {r['hold']:.3f} ns, setup apart "
                     f"from the enable latches {r['others']:.3f} ns, derate {r['derate']:.2f}%")
    for corner in dict.fromkeys(r["corner"] for r in timed.values()):
        files = {name: r for name, r in timed.items() if r["corner"] == corner}
        parts = []
        for key, label in (("setup", "setup"), ("others", "apart from the enable latches"),
                           ("borrow_left", "borrow left"), ("hold", "hold")):
            worst = min(files, key=lambda name: files[name][key])
            parts.append(f"{label} {files[worst][key]:.3f} ns ({worst})")
        lines.append(f"{corner}: " + ", ".join(parts))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--skip-flow", action="store_true", help="time, check and trace the last flow run again")
    args = parser.parse_args()

    check_tools()
    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    route_report = WORK / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt"
    if args.skip_flow:
        for stale in RUN.glob("*"):
            if stale != WORK:
                shutil.rmtree(stale) if stale.is_dir() else stale.unlink()
    else:
        shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True, exist_ok=True)

    libs = flow_variables(list(TIMED) + ["LIB_FILES"])
    if len({liberty_name(libs[variable]) for variable in TIMED}) != len(TIMED):
        raise FlowError("a Liberty file is named twice in " + ", ".join(TIMED))
    if not args.skip_flow:
        flow_make([], RUN / "flow.log")

    odb = results / "6_final.odb"
    netlist = results / "6_final.v"
    for path in (odb, netlist, results / "6_final.gds", logs / "5_2_route.log", route_report):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    drc = reports.route_drc_count((logs / "5_2_route.log").read_text(), route_report.read_text())

    with ThreadPoolExecutor(max_workers=2) as pool:
        timed = dict(zip((liberty_name(libs[variable]) for variable in TIMED), pool.map(
            lambda variable: timing(TIMED[variable], odb, libs[variable]), TIMED)))
        traced = dict(zip(WORDS, pool.map(lambda label: trace(label, WORDS[label], netlist), WORDS)))
        powered = dict(zip(WORDS, pool.map(
            lambda label: power(label, odb, libs["LIB_FILES"], traced[label][2]), WORDS)))

    print(NO_LIBERTY)
    for line in corner_lines(timed):
        print(line)
    for label, (lock_us, traced_us, _) in traced.items():
        print(f"{label}: the routed netlist locked at {lock_us:.2f} us, {traced_us:.1f} us traced in lock, "
              f"{powered[label]['annotated']} pins annotated, {1e3 * powered[label]['power_w']:.4f} mW at typical")
    final = powered[next(iter(WORDS))]
    print(f"route: {drc} violations after detailed routing; antenna violations on {final['antenna_nets']} nets "
          f"and {final['antenna_pins']} pins")

    for name, value in figures(timed, powered, drc).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
