"""Datasheet generator: reading a run folder, worst figures, absent benches, markers, release and device areas."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import SheetError  # noqa: E402

CASE = ROOT / "tests/cases/datasheet"


@pytest.fixture
def case(tmp_path):
    """A copy of the case, so each test may change it."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def load(case):
    return datasheet.load_run(case / "run/signoff/quefrac", "abc1234", case / "signoff/quefrac.toml",
                              case / "signoff/pending")


def line_of(rows, run, name):
    return datasheet.judge(next(row for row in rows if row.name == name), run)


def build(case):
    datasheet.build(case / "run/signoff/quefrac", "abc1234", case / "signoff/quefrac.toml", case / "signoff/pending",
                    case / "power_blocks.csv", ROOT / "cells", case / "plots", case / "datasheet.md",
                    case / "README.md")
    return (case / "datasheet.md").read_text(), (case / "README.md").read_text()


# reading

def test_rows_from_limits_and_configuration(case):
    rows, _ = load(case)
    assert [row.name for row in rows] == ["range_high", "static_phase_error", "duty", "power", "frac_spur",
                                          "logic_power", "total_power_mw", "band_margin"]
    assert rows[-1].project and not rows[0].project
    assert rows[-2].goal == "spec.power + spec.logic_power"


def test_garbled_value_fails(case):
    values = case / "run/signoff/quefrac/spec/values.csv"
    values.write_text(values.read_text().replace("36.56", "36.5x"))
    with pytest.raises(SheetError, match="not a number"):
        load(case)


def test_wrong_unit_fails(case):
    values = case / "run/signoff/quefrac/spec/values.csv"
    values.write_text(values.read_text().replace("5.569,mW", "5569,uW"))
    with pytest.raises(SheetError, match="unit"):
        load(case)


def test_unknown_corner_fails(case):
    values = case / "run/signoff/quefrac/spec/values.csv"
    values.write_text(values.read_text().replace("static_phase_error,slow", "static_phase_error,ss"))
    with pytest.raises(SheetError, match="corner"):
        load(case)


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_file_fails(case, name):
    (case / "run/signoff/quefrac" / name).unlink()
    with pytest.raises(SheetError, match="no such file"):
        load(case)


def test_report_without_a_row_fails(case):
    path = case / "run/signoff/quefrac/report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    path.write_text(json.dumps(report))
    rows, run = load(case)
    with pytest.raises(SheetError, match="no spec item range_high"):
        line_of(rows, run, "range_high")


def test_garbled_figure_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# comment = 3\nrj_ps = 4.2\nsetup_slack_ns = nan\n")
    with pytest.raises(SheetError, match="not a finite number"):
        datasheet.read_figures(log)


def test_figure_lines_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# comment = 3\nbw_n5_mhz = 0.61\nbw_n5_mhz = 2.95\nprinted text\n")
    assert datasheet.read_figures(log) == {"bw_n5_mhz": [0.61, 2.95]}


# figures

def test_worst_of_a_lower_limit_in_both_orders(case):
    rows, run = load(case)
    # slow lists 1.89 V before 1.71 V, tt the other way round
    line = line_of(rows, run, "range_high")
    assert line.cells == {"tt": "1408 (1.71 V)", "slow": "1191 (1.71 V)", "fast": "not run"}
    assert line.margin == "191 MHz"
    assert line.status == "met"


def test_two_sided_row_gives_the_range_and_the_nearer_margin(case):
    rows, run = load(case)
    line = line_of(rows, run, "duty")
    assert line.cells["tt"] == "49.2 to 50.9"
    assert line.cells["slow"] == "48.1 to 51.7"
    # 48.1 - 47 is nearer than 53 - 51.7
    assert line.margin == "1.1 %"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    entries = [("tt", "sample 1", 12.0), ("tt", "sample 2", 45.5), ("tt", "sample 3", 7.0)][::order]
    upper = datasheet.Row("pump_offset", "pump.offset_ps", "ps", None, 80, ("tt",))
    lower = datasheet.Row("overlap", "tuning.overlap_pct", "%", 5, None, ("tt",))
    assert datasheet.worst(upper, entries)[2] == 45.5
    assert datasheet.worst(lower, entries)[2] == 7.0


def test_upper_limit_margin_and_corner_not_held(case):
    rows, run = load(case)
    line = line_of(rows, run, "power")
    assert line.cells == {"tt": "5.569", "slow": "–", "fast": "–"}
    assert line.margin == "0.431 mW"


def test_missed_project_row_is_open_with_negative_margin(case):
    rows, run = load(case)
    line = line_of(rows, run, "band_margin")
    assert line.cells["slow"] == "-187.8 (1.71 V)"
    assert line.margin == "-187.8 mV"
    assert line.status == "open"


def test_missed_row_off_the_pending_list(case):
    (case / "signoff/pending").write_text("quefrac:spec:logic_power  the flow is not built\n")
    rows, run = load(case)
    assert line_of(rows, run, "band_margin").status == "missed"


def test_stretch_row_from_the_note(case):
    rows, run = load(case)
    line = line_of(rows, run, "frac_spur")
    assert line.status == "missed (stretch)"
    assert line.cells["slow"] == "-24.5"


def test_absent_bench_is_not_run_never_zero(case):
    rows, run = load(case)
    line = line_of(rows, run, "logic_power")
    assert line.cells == {"tt": "not run", "slow": "–", "fast": "–"}
    assert line.status == "not run, open"
    assert line.run == "not run"
    goal = line_of(rows, run, "total_power_mw")
    assert goal.cells["tt"] == "not run"


def test_flow_rows_when_the_flow_ran(case):
    values = case / "run/signoff/quefrac/spec/values.csv"
    values.write_text(values.read_text() + "logic_power,tt,0.21,mW,configured\n")
    rows, run = load(case)
    assert line_of(rows, run, "logic_power").cells["tt"] == "0.21"
    goal = line_of(rows, run, "total_power_mw")
    assert goal.cells["tt"] == "5.779"
    assert goal.run == "CI run of abc1234"


def test_tuning_figures_per_corner(case):
    _, run = load(case)
    lines = {figure: cells for figure, cells, _, _ in datasheet.extra_lines(run)}
    assert lines["local Kvco over the window, serving bands (MHz/V)"] == {"tt": "86.2 to 431", "slow": "64.2 to 320.5"}
    assert lines["drift of a serving band, -40 to 125 C (%)"] == {"tt": "3.22", "slow": "6"}


def test_tuning_log_without_a_figure_fails(case):
    log = case / "run/signoff/quefrac/spec/tuning/slow_vdd_1.89/post.log"
    log.write_text(log.read_text().replace("drift_pct", "drift"))
    _, run = load(case)
    with pytest.raises(SheetError, match="printed no drift_pct"):
        datasheet.extra_lines(run)


def test_pattern_jitter_from_the_model_parameters(case, monkeypatch):
    folder = case / "run/signoff/quefrac/spec/model/tt"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/model_plan.json", folder / "params.json")
    monkeypatch.setattr(datasheet, "BINS", (("1000", 5, 0, 1), ("1066", 5, 1, 3)))
    monkeypatch.setattr(datasheet, "STEPS", ((5, 1, 63),))
    _, run = load(case)
    lines = datasheet.pattern_table(run)[2:]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    assert cells[0][3:] == ["0.0 ps", "not run", "not run", "0.000"]
    third, sixty_third = (float(row[3].split()[0]) for row in cells[1:])
    # the 33 MHz tone is filtered far more than the 1.6 MHz one inside the loop bandwidth
    assert 0 < third < sixty_third < 1e12 / 501.59e6
    assert cells[1][:3] == ["1066 MT/s", "533.33 MHz", "5 + 1/3"]


def test_pump_measures_read_from_the_deck_log(case):
    folder = case / "run/signoff/quefrac/spec/pump"
    for name, worst in (("tt_sample_1", 0.31), ("tt_sample_2", 0.29)):
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(f"qa = 1e-16 from= 6e-08 to= 7e-08\nunused = failed\n"
                                               f"preset_lo_us = {worst}\npreset_mid_us = 0.2\npreset_hi_us = 0.25\n")
    _, run = load(case)
    lines = {figure: cells for figure, cells, _, _ in datasheet.extra_lines(run)}
    assert lines["preset settling to 10 mV from the worst start (us)"] == {"tt": "0.31"}
    (folder / "tt_sample_2/run.log").write_text("preset_lo_us = 0.3\npreset_hi_us = 0.25\n")
    with pytest.raises(SheetError, match="printed no preset_mid_us"):
        datasheet.extra_lines(run)


def test_noise_and_flow_figures_when_they_ran(case):
    noise = case / "run/signoff/quefrac/spec/noise/tt"
    noise.mkdir(parents=True)
    (noise / "command.log").write_text("# sources\nrj_ps = 9.1\nrj_vco_ps = 8.0\nrj_r1_ps = 1.2\n")
    flow = case / "run/signoff/quefrac/spec/flow/tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("setup_slack_ns = 2.5\narea_um2 = 14210.5\ncells = 1012\npower_mw = 0.21\n")
    _, run = load(case)
    table = "\n".join(datasheet.noise_table(run))
    assert "| rj_vco_ps | 8 |" in table and "| rj_r1_ps | 1.2 |" in table
    area = "\n".join(datasheet.area_table(run, ROOT / "cells")[0])
    assert "| logic | | | | | | 14210, 1012 cells |" in area
    power = "\n".join(datasheet.power_table(run, case / "power_blocks.csv")[0])
    assert "| logic, routed, 100 MHz | 0.210 | 0.47 |" in power
    assert "| total | 5.780 | 5.74 |" in power


# power and area

def test_power_file_needs_every_block(case):
    path = case / "power_blocks.csv"
    path.write_text(path.read_text().replace("vco,3.0\n", ""))
    with pytest.raises(SheetError, match="no vco"):
        datasheet.read_power(path)


def test_garbled_power_fails(case):
    path = case / "power_blocks.csv"
    path.write_text(path.read_text().replace("vco,3.0", "vco,3.O"))
    with pytest.raises(SheetError, match="not a number"):
        datasheet.read_power(path)


def test_device_areas_through_the_hierarchy():
    totals = datasheet.netlist_area(CASE / "cells.spice", "block")
    # inverter of wn 1, wp 2 at l 0.5 with w x 0.29 of diffusion a side: 1.08 + 2.16 um2;
    # three more at wn 2: 3 x (2.16 + 2.16)
    assert totals["mos"] == pytest.approx(3.24 + 12.96)
    assert totals["resistor"] == pytest.approx(0.69 * 10)
    assert totals["mim"] == pytest.approx(100)
    assert totals["pnp"] == pytest.approx(3.4 * 3.4)


def test_resistors_by_width_parameter(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\nXR1 a 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=10\n"
                       "XR2 a 0 0 sky130_fd_pr__res_high_po w=2 l=5\n.ends cell\n")
    assert datasheet.netlist_area(netlist, "cell")["resistor"] == pytest.approx(4.2 + 10)


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\nX1 a 0 mystery_device w=1\n.ends cell\n")
    with pytest.raises(SheetError, match="neither a subcircuit"):
        datasheet.netlist_area(netlist, "cell")


# writing

def test_marker_missing_fails():
    with pytest.raises(SheetError, match="exactly one"):
        datasheet.replace_block("text\n<!-- end rows -->\n", "rows", ["x"], "sheet")


def test_build_writes_between_markers_and_keeps_the_rest(case):
    sheet, readme = build(case)
    assert "kept above" in sheet and "kept below" in sheet and "old rows" not in sheet
    assert "| range_high | at least 1000 MHz | 1408 (1.71 V) | 1191 (1.71 V) | not run |" in sheet
    assert "| band_margin (project row) |" in sheet
    assert "The noise bench has not run in this run" in sheet
    assert "| logic, routed, 100 MHz | flow not run |" in sheet
    # no model bench in the case, so no pattern jitter
    assert "| 1066 MT/s | 533.33 MHz | 5 + 1/3 | not run | not run | not run | not run |" in sheet
    assert "## Use\n\nkept" in readme and "old table" not in readme
    assert "| highest frequency over the bands | 1408 (1.71 V) |" in readme
    assert "CI run of abc1234" in readme


def test_release_not_cut_names_what_is_open(case):
    sheet, _ = build(case)
    assert "The first release is not cut" in sheet
    assert "- `quefrac:spec:band_margin`: the ring misses at slow" in sheet


def test_release_cut_only_on_pass_with_nothing_pending(case):
    path = case / "run/signoff/quefrac/report.json"
    report = json.loads(path.read_text())
    report["verdict"], report["release"] = "PASS", True
    path.write_text(json.dumps(report))
    (case / "signoff/pending").write_text("")
    _, run = load(case)
    assert datasheet.release_lines(run)[0].startswith("The release is cut")
    (case / "signoff/pending").write_text("datasheet  not written\n")
    _, run = load(case)
    assert datasheet.release_lines(run)[0].startswith("The first release is not cut")
