#!/usr/bin/env python3
"""Runs the logic bench: quefrac_logic on Icarus under cocotb, with the loop model as its plant."""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ["accumulator.sv", "clock_gate.sv", "synchroniser.sv", "serial_word.sv", "edge_counter.sv", "sequencer.sv",
       "quefrac_logic.sv"]
DEFAULT_CASES = ["cold_start_1000", "cold_start_533", "cold_start_667", "cold_start_598", "slow_corner_1000",
                 "fast_corner_1000", "fast_corner_500", "band0_above_500", "cal_fail_band0", "invalid_words",
                 "new_word", "frequency_jump", "temperature_ramp", "divider_fmax", "bringup_533", "bringup_1000",
                 "bringup_cal_fail", "bringup_word_err", "bringup_timeout", "bringup_relock", "drift_vc_edge",
                 "ring_step_wide_low", "wide_toggle_detect", "ring_counts_off", "double_le"]
BRINGUP_LIB = ROOT / "build" / "c" / "libquefrac.so"
BRINGUP_HEADER = ROOT / "c" / "quefrac.h"


def build_dir():
    (ROOT / "build" / "logic").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=time.strftime("%Y%m%d-%H%M%S-"), dir=ROOT / "build" / "logic"))


def run_cases(cases, params, results_path, where):
    from cocotb_tools.runner import get_runner

    if any(name.startswith("bringup_") for name in cases):
        subprocess.run(["make", "-s", "-C", str(ROOT), "c"], check=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="quefrac_logic",
                 build_dir=where / "sim", timescale=("1ns", "1ps"), always=True)
    raw = where / "results.json"
    path = os.pathsep.join(p for p in (str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")) if p)
    env = {
        "PYTHONPATH": path,
        "LOGIC_CASES": ",".join(cases),
        "LOGIC_PARAMS": str(Path(params).resolve()) if params else "",
        "LOGIC_CASES_DIR": str(ROOT / "tests" / "cases"),
        "LOGIC_RESULTS": str(raw),
        "COCOTB_RANDOM_SEED": "1",
        "LOGIC_BRINGUP_LIB": str(BRINGUP_LIB),
        "LOGIC_BRINGUP_HEADER": str(BRINGUP_HEADER),
    }
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(BENCH)]
    runner.test(test_module="test_logic", hdl_toplevel="quefrac_logic", build_dir=where / "sim",
                test_dir=where, extra_env=env, timescale=("1ns", "1ps"), results_xml=str(where / "results.xml"))
    if not raw.exists():
        raise RuntimeError("the bench wrote no results")
    with open(raw) as f:
        bench = json.load(f)
    missing = [name for name in cases if name not in bench["cases"]]
    if missing:
        raise RuntimeError(f"cases without a result: {missing}")
    if results_path:
        with open(results_path, "w") as f:
            json.dump({name: {k: bench["cases"][name][k]
                              for k in ("passed", "lock_us", "max_ring_hz", "final_vctrl", "cal_fail")}
                       for name in cases}, f, indent=1)
    return bench


def run_reset_test(where):
    vvp = where / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "logic_reset_tb"]
                   + [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tests" / "rtl" / "logic_reset_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith("reset_unknown"):
            print(line)
    found = re.findall(r"^reset_unknown = (\d+)$", result.stdout, re.M)
    if len(found) != 1:
        raise RuntimeError("the reset test printed no reset_unknown")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameters for every case, in place of each case's own")
    parser.add_argument("--cases", help="comma-separated case names", default=",".join(DEFAULT_CASES))
    parser.add_argument("--results", help="JSON of each case's result")
    parser.add_argument("--reset-test", action="store_true", help="also run the reset test")
    args = parser.parse_args()

    where = build_dir()
    cases = [name for name in args.cases.split(",") if name]
    cpu_start = time.process_time()
    children_start = os.times()
    bench = run_cases(cases, args.params, args.results, where)
    times = os.times()
    cpu = times.children_user + times.children_system - children_start.children_user - children_start.children_system
    cpu += time.process_time() - cpu_start

    for name in cases:
        result = bench["cases"][name]
        lock = f"{result['lock_us']:.2f} us" if result["lock_us"] is not None else "none"
        print(f"case {name}: {'pass' if result['passed'] else 'FAIL'}, lock {lock}, "
              f"final vctrl {result['final_vctrl']:.3f} V, highest ring {result['max_ring_hz'] / 1e6:.0f} MHz")
        for error in result["errors"]:
            print(f"  {error}")
    print(f"bench CPU time {cpu:.1f} s")
    print(f"failures = {bench['failures']}")
    print(f"cases = {len(cases)}")
    if args.reset_test:
        print(f"reset_unknown = {run_reset_test(where)}")


if __name__ == "__main__":
    sys.exit(main())
