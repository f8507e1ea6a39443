import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402
import run  # noqa: E402
from reports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# Timing session

def test_worst_slack():
    text = case("flow_timing.log")
    assert reports.worst_slack(text, "max") == 0.0
    assert reports.worst_slack(text, "min") == pytest.approx(0.6645)


def test_worst_slack_negative():
    assert reports.worst_slack(case("flow_timing_unclean.log"), "max") == pytest.approx(-0.83)


def test_worst_slack_missing_or_twice():
    with pytest.raises(ReportError):
        reports.worst_slack("worst slack min 0.5\n", "max")
    with pytest.raises(ReportError):
        reports.worst_slack("worst slack max 0.5\nworst slack max 0.4\n", "max")
    with pytest.raises(ReportError):
        reports.worst_slack("worst slack max INF\n", "max")


def test_other_setup_slack():
    assert reports.other_setup_slack(case("flow_timing.log")) == pytest.approx(0.0812)
    with pytest.raises(ReportError):
        reports.other_setup_slack(case("flow_timing_unclean.log"))


def test_check_setup():
    assert reports.check_setup_warnings(case("flow_timing.log")) == []
    warnings = reports.check_setup_warnings(case("flow_timing_unclean.log"))
    assert len(warnings) == 4
    assert warnings[0].startswith("Warning: There is 1 input port missing")
    with pytest.raises(ReportError, match="markers"):
        reports.check_setup_warnings("worst slack max 0.1\n")


def test_latch_borrow():
    # rising 2.0992 ns listed first, falling 2.5470 ns second: the larger counts
    assert reports.latch_borrow(case("flow_latch.log")) == (pytest.approx(3.0), pytest.approx(2.547))


def test_latch_borrow_none():
    assert reports.latch_borrow(case("flow_latch_fast.log")) == (pytest.approx(3.0), 0.0)


def test_latch_borrow_missing():
    text = case("flow_latch.log")
    with pytest.raises(ReportError, match="markers"):
        reports.latch_borrow(text.replace("quefrac latch end", ""))
    with pytest.raises(ReportError, match="no path"):
        reports.latch_borrow("quefrac latch begin\nquefrac latch end\n")
    # one transition without a path
    falling = text.index("Startpoint: sequencer.wide_history")
    with pytest.raises(ReportError, match="no path"):
        reports.latch_borrow(text[:falling] + "No paths found.\nquefrac latch end\n")


def test_latch_borrow_garbled():
    text = case("flow_latch.log")
    with pytest.raises(ReportError, match="2 paths, 2 max borrows, 1 borrows taken"):
        reports.latch_borrow(text.replace("actual time borrow                      2.0992", "actual time borrow"))
    with pytest.raises(ReportError, match="2 paths, 1 max borrows"):
        reports.latch_borrow(text.replace("user max time borrow                    3.0000", "max time borrow", 1))
    with pytest.raises(ReportError, match="differ"):
        reports.latch_borrow(text.replace("user max time borrow                    3.0000",
                                          "user max time borrow                    2.5000", 1))
    with pytest.raises(ReportError, match="no latch"):
        reports.latch_borrow(text.replace("(negative level-sensitive latch", "(rising edge-triggered flip-flop", 1))


def test_derate_five_percent():
    assert reports.derate_pct(case("flow_timing.log")) == pytest.approx(5.0, abs=1e-3)


def test_derate_takes_smaller_side():
    # late 5%, early 3%, then late 2%, early 5%
    text = "quefrac derate late 1.050e-09 1.000e-09\nquefrac derate early 0.970e-09 1.000e-09\n"
    assert reports.derate_pct(text) == pytest.approx(3.0)
    text = "quefrac derate late 1.020e-09 1.000e-09\nquefrac derate early 0.950e-09 1.000e-09\n"
    assert reports.derate_pct(text) == pytest.approx(2.0)


def test_derate_none_or_wrong_way():
    assert reports.derate_pct("quefrac derate late 1e-09 1e-09\nquefrac derate early 1e-09 1e-09\n") == 0.0
    # an early factor above one counts against the derate
    text = "quefrac derate late 1.05e-09 1e-09\nquefrac derate early 1.05e-09 1e-09\n"
    assert reports.derate_pct(text) == pytest.approx(-5.0)


def test_derate_garbled():
    with pytest.raises(ReportError):
        reports.derate_pct("quefrac derate late 1.05e-09 1e-09\n")
    with pytest.raises(ReportError, match="without delay"):
        reports.derate_pct("quefrac derate late 0 0\nquefrac derate early 0 0\n")


# Routing

def test_route_count_last_iteration():
    assert reports.route_drc_count(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 19.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert reports.route_drc_count(log, "") == 0


def test_route_log_and_report_disagree():
    with pytest.raises(ReportError, match="report lists 2"):
        reports.route_drc_count("Number of violations = 0.\n", case("flow_route_drc.rpt"))
    with pytest.raises(ReportError, match="no violation count"):
        reports.route_drc_count("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antennas():
    assert reports.antenna_violations(case("flow_power.log")) == (2, 3)
    with pytest.raises(ReportError):
        reports.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# Power session

def test_power_total():
    assert reports.total_power_w(case("flow_power.log")) == pytest.approx(7.765e-4)


def test_power_garbled():
    text = case("flow_power.log")
    with pytest.raises(ReportError, match="add up"):
        reports.total_power_w(text.replace("6.432e-04  1.333e-04", "6.432e-05  1.333e-04"))
    with pytest.raises(ReportError):
        reports.total_power_w(text.replace("Total ", "Sum "))


def test_activity_annotation():
    assert reports.activity_annotation(case("flow_power.log")) == (3793, [])
    text = "vcd   3769\nunannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n _0712_/A\nGroup\n"
    assert reports.activity_annotation(text) == (3769, ["ANTENNA_1/DIODE", "_0712_/A"])


def test_activity_annotation_garbled():
    with pytest.raises(ReportError):
        reports.activity_annotation("unannotated 7\n")
    with pytest.raises(ReportError, match="2 counted, 1 listed"):
        reports.activity_annotation("vcd 12\nunannotated 2\nUnannotated pins:\n ANTENNA_1/DIODE\n")


def test_cell_area():
    assert reports.cell_area(case("flow_power.log")) == (1046, pytest.approx(9133.51))
    with pytest.raises(ReportError):
        reports.cell_area("quefrac cells 10\n")


def test_lock_trace():
    assert reports.lock_trace(case("flow_trace.log")) == (pytest.approx(13.72), pytest.approx(5.0))
    with pytest.raises(ReportError):
        reports.lock_trace("no lock within 40.0 us, band 63, cal_fail 0, word_err 0\n")


# Figures

def timed(setup, hold, derate, borrow_left=1.0, corner="slow"):
    return {"corner": corner, "setup": setup, "hold": hold, "derate": derate, "others": setup, "max_borrow": 3.0,
            "borrow_left": borrow_left}


def powered(watts, nets=0):
    return {"power_w": watts, "annotated": 10, "cells": 1046, "area": 9133.51, "antenna_nets": nets,
            "antenna_pins": 0}


def test_figures_pick_worse_corner_both_orders():
    first = run.figures({"slow": timed(0.1, 0.7, 5.0), "fast": timed(0.4, 0.2, 4.9)},
                        {"a": powered(4e-4), "b": powered(5e-4)}, 0)
    second = run.figures({"slow": timed(0.4, 0.2, 4.9), "fast": timed(0.1, 0.7, 5.0)},
                         {"a": powered(5e-4), "b": powered(4e-4)}, 0)
    for figures in (first, second):
        assert figures["setup_slack_ns"] == "0.1000"
        assert figures["hold_slack_ns"] == "0.2000"
        assert figures["derate_pct"] == "4.90"
        assert figures["power_mw"] == "0.5000"


def test_figures_worst_of_three_files():
    files = {"ss_n40C_1v60": timed(0.2, 0.5, 5.0, borrow_left=0.4),
             "ss_100C_1v60": timed(-0.1, 0.4, 5.0, borrow_left=1.1),
             "ff_n40C_1v95": timed(1.9, 0.1, 5.0, borrow_left=3.0, corner="fast")}
    figures = run.figures(files, {"a": powered(4e-4)}, 0)
    assert figures["setup_slack_ns"] == "-0.1000"
    assert figures["hold_slack_ns"] == "0.1000"
    assert figures["latch_borrow_left_ns"] == "0.4000"
    lines = run.corner_lines(files)
    assert len(lines) == 5
    assert lines[0].startswith("ss_n40C_1v60, max RC: worst setup slack 0.200 ns, enable latches' borrow left 0.400 ns")
    assert lines[2].startswith("ff_n40C_1v95, min RC:")
    assert lines[3] == ("slow: setup -0.100 ns (ss_100C_1v60), apart from the enable latches -0.100 ns (ss_100C_1v60), "
                        "borrow left 0.400 ns (ss_n40C_1v60), hold 0.400 ns (ss_100C_1v60)")
    assert lines[4].startswith("fast: setup 1.900 ns (ff_n40C_1v95)")


def test_figures_names_carry_units():
    figures = run.figures({"ss_n40C_1v60": timed(0.1, 0.2, 5.0)}, {"a": powered(4e-4)}, 0)
    for name, value in figures.items():
        float(value)
        assert name in ("route_violations", "cells") or name.endswith(("_ns", "_pct", "_mw", "_um2"))


def test_liberty_name():
    assert run.liberty_name("/pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib") == "ss_n40C_1v60"


def test_figures_route_and_area():
    figures = run.figures({"slow": timed(0.1, 0.2, 5.0)}, {"a": powered(4e-4, nets=3)}, 2)
    assert figures["route_violations"] == "5"
    assert figures["area_um2"] == "9133.5"
    assert figures["cells"] == "1046"
