import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from quefrac.blockmeasure import (
    drift_per_kelvin,
    filter_values,
    level_frequencies,
    local_slopes,
    pulse_widths,
    pump_unit,
    response_error,
    settling_time,
)
from quefrac.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402
import loop  # noqa: E402

NS = 1e-9
PS = 1e-12


# Band curve levels

def test_level_frequencies():
    edges = np.concatenate((np.arange(0, 20 * NS, 1 / 1e9), 20 * NS + np.arange(0, 20 * NS, 1 / 1.25e9)))
    found = level_frequencies(edges, [(2 * NS, 18 * NS), (22 * NS, 39 * NS)])
    assert found == pytest.approx([1e9, 1.25e9], rel=1e-9)


def test_level_frequencies_settling():
    # the period shrinks 1% over the window: still settling
    periods = np.linspace(1.01, 1.0, 30) * NS
    edges = np.cumsum(periods)
    with pytest.raises(MeasureError, match="not settled"):
        level_frequencies(edges, [(0, edges[-1])])


@pytest.mark.parametrize("edges, windows", [
    (np.arange(0, 3 * NS, NS), [(0, 3 * NS)]),              # too few periods
    (np.array([1.0, 0.5, 2.0]) * NS, [(0, 3 * NS)]),       # not increasing
    (np.arange(0, 20 * NS, NS), [(5 * NS, 5 * NS)]),       # empty window
    (np.array([1.0, math.nan, 3.0]) * NS, [(0, 3 * NS)]),  # garbled
])
def test_level_frequencies_bad(edges, windows):
    with pytest.raises(MeasureError):
        level_frequencies(edges, windows)


# Pump

def test_pump_unit():
    currents = [(code + 3) * 3.3e-6 for code in range(8)]
    unit, deviation = pump_unit(range(8), currents)
    assert unit == pytest.approx(3.3e-6)
    assert deviation == pytest.approx(0, abs=1e-12)


def test_pump_unit_deviation():
    currents = [(code + 3) * 3.3e-6 for code in range(8)]
    currents[7] *= 1.1
    unit, deviation = pump_unit(range(8), currents)
    assert 3.3e-6 < unit < 3.5e-6
    assert 0.05 < deviation < 0.1


@pytest.mark.parametrize("codes, currents", [([0], [9.9e-6]), ([0, 1], [9.9e-6, -1e-6]), ([0, 1], [1e-6])])
def test_pump_unit_bad(codes, currents):
    with pytest.raises(MeasureError):
        pump_unit(codes, currents)


# Reset delay

def test_pulse_widths():
    time = np.arange(0, 10 * NS, 1 * PS)
    value = ((time > 2 * NS) & (time < 2.25 * NS)) * 1.8
    assert pulse_widths(time, value, 0.9) == pytest.approx([0.25 * NS], abs=2 * PS)


def test_pulse_widths_partial_only():
    time = np.arange(0, 10 * NS, 1 * PS)
    value = (time > 9.9 * NS) * 1.8
    with pytest.raises(MeasureError):
        pulse_widths(time, value, 0.9)


# Preset settling

def test_settling_time():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.5 + 1.3 * np.exp(-time / (50 * NS))
    expected = 50 * NS * math.log(1.3 / 0.01)
    assert settling_time(time, value, 0.5, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_time_from_below():
    time = np.linspace(0, 2e-6, 2001)
    value = 1.3 - 1.3 * np.exp(-time / (80 * NS))
    assert settling_time(time, value, 1.3, 0.01) == pytest.approx(80 * NS * math.log(130), rel=1e-3)


def test_settling_time_never():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="by the end"):
        settling_time(time, 0.5 + time * 1e5, 0.5, 0.01)


# Filter

def admittance(frequencies, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies)
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def test_filter_values():
    frequencies = np.logspace(5, 9, 9)
    r1, c1, c2, misfit = filter_values(frequencies, admittance(frequencies, 14e3, 40e-12, 1e-12))
    assert (r1, c1, c2) == pytest.approx((14e3, 40e-12, 1e-12), rel=1e-3)
    assert misfit < 1e-3


def test_filter_values_swapped_capacitors():
    # C2 larger than C1 must come out as such, not swapped
    frequencies = np.logspace(5, 9, 9)
    r1, c1, c2, _ = filter_values(frequencies, admittance(frequencies, 14e3, 2e-12, 10e-12))
    assert (c1, c2) == pytest.approx((2e-12, 10e-12), rel=1e-2)


def test_filter_values_bad():
    with pytest.raises(MeasureError):
        filter_values([1e6], [1j])
    with pytest.raises(MeasureError):
        filter_values([1e6, 1e5], [1j, 1j])
    with pytest.raises(MeasureError):
        filter_values([1e5, 1e6], [1j, math.nan])


# Drift

def test_drift_per_kelvin():
    assert drift_per_kelvin(1e9, 1.004e9, 40) == pytest.approx(1e-4)
    assert drift_per_kelvin(1e9, 0.996e9, -40) == pytest.approx(1e-4)
    assert drift_per_kelvin(1e9, 1.004e9, -40) == pytest.approx(-1e-4)
    with pytest.raises(MeasureError):
        drift_per_kelvin(1e9, 1e9, 0)
    with pytest.raises(MeasureError):
        drift_per_kelvin(0, 1e9, 40)


# Local Kvco

def test_local_slopes_parabola():
    x = [0.5, 0.9, 1.3]
    y = [1e9 + 400e6 * (v - 0.5) - 100e6 * (v - 0.5) ** 2 for v in x]
    assert local_slopes(x, y) == pytest.approx([400e6 - 200e6 * (v - 0.5) for v in x], rel=1e-9)


def test_local_slopes_uneven():
    x = [0.0, 0.1, 0.4, 1.0]
    y = [3 * v * v - v for v in x]
    assert local_slopes(x, y) == pytest.approx([6 * v - 1 for v in x], abs=1e-9)


def test_local_slopes_bad():
    with pytest.raises(MeasureError):
        local_slopes([0.5, 1.3], [1e9, 1.2e9])
    with pytest.raises(MeasureError):
        local_slopes([0.5, 1.3, 0.9], [1e9, 1.2e9, 1.1e9])


# Model agreement

STEP = 0.3 * NS


def response(tau, final, times):
    return final + STEP * np.exp(-times / tau)


def test_response_error_same():
    times = np.arange(300) * 10 * NS
    share, _ = response_error(times, response(300 * NS, 5 * PS, times), 5 * PS,
                              times, response(300 * NS, -3 * PS, times), -3 * PS, 1.5e-6, STEP)
    assert share == pytest.approx(0, abs=1e-9)


def test_response_error_known():
    times = np.arange(300) * 10 * NS
    a = response(200 * NS, 0, times)
    b = response(400 * NS, 0, times)
    expected = np.max(np.abs(a - b)) / STEP
    share, when = response_error(times, a, 0, times, b, 0, 1.5e-6, STEP)
    assert share == pytest.approx(expected, rel=1e-6)
    assert 200 * NS < when < 400 * NS
    assert response_error(times, b, 0, times, a, 0, 1.5e-6, STEP)[0] == pytest.approx(share, rel=1e-6)


def test_response_error_offset_times():
    # the second response sampled half a period later is interpolated onto the first's times
    times = np.arange(300) * 10 * NS
    a = response(300 * NS, 0, times)
    later = times + 5 * NS
    b = response(300 * NS, 0, later)
    share, _ = response_error(times, a, 0, np.concatenate(([0.0], later)), np.concatenate(([STEP], b)), 0,
                              1.5e-6, STEP)
    assert share < 0.01


def test_response_error_short():
    times = np.arange(100) * 10 * NS
    with pytest.raises(MeasureError, match="covers"):
        response_error(times, response(300 * NS, 0, times), 0, times, response(300 * NS, 0, times), 0,
                       1.5e-6, STEP)


def test_response_error_garbled():
    times = np.arange(300) * 10 * NS
    a = response(300 * NS, 0, times)
    with pytest.raises(MeasureError):
        response_error(times, a, 0, times[::-1], a, 0, 1.5e-6, STEP)
    with pytest.raises(MeasureError):
        response_error(times, a[:-1], 0, times, a, 0, 1.5e-6, STEP)
    with pytest.raises(MeasureError):
        response_error(times, a, 0, times, a, 0, 1.5e-6, 0)


# Ports by name

NETLIST = """* cells
.subckt vco vdd vss vctrl ivco b2 b1
+ b0 op on
.ends
.subckt quefrac vdd vss ref_clk b2 b1 b0 clk_out
.ends
.subckt odd a b0 b2
.ends
"""


def test_subckt_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports = benchlib.subckt_ports(path)
    assert ports["vco"] == ["vdd", "vss", "vctrl", "ivco", "b2", "b1", "b0", "op", "on"]
    assert benchlib.band_ports(ports["vco"]) == ["b2", "b1", "b0"]


def test_band_ports_gap():
    with pytest.raises(benchlib.BenchError):
        benchlib.band_ports(["a", "b0", "b2"])


def test_instance_by_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cells = benchlib.Cells.__new__(benchlib.Cells)
    cells.ports = benchlib.subckt_ports(path)
    nets = {"vdd": "vdd", "vss": "0", "ref_clk": "ref", "clk_out": "out", "b2": "vdd", "b1": "0", "b0": "vdd"}
    assert cells.instance("Xq", "quefrac", nets) == "Xq vdd 0 ref vdd 0 vdd out quefrac"
    del nets["b1"]
    with pytest.raises(benchlib.BenchError, match="b1"):
        cells.instance("Xq", "quefrac", nets)


# Reference stimulus

def pwl_times(text):
    values = text[len("PWL("):-1].split()
    return [float(t) for t in values[0::2]], values[1::2]


def test_reference_pulses():
    times, levels = pwl_times(benchlib.reference_pulses(12e-9, 40e-9))
    assert all(b > a for a, b in zip(times, times[1:]))
    rises = [t for t, a, b in zip(times, levels, levels[1:]) if a == "0" and b == "{vdd}"]
    assert rises == pytest.approx([12e-9, 22e-9, 32e-9])


def test_reference_pulses_held():
    assert benchlib.reference_pulses(None, 40e-9) == "PWL(0 0)"


def test_reference_source_follows_div_until_switch():
    lines = loop.reference_source(30e-9, 35e-9, 60e-9)
    assert "time < 3.000000e-08 ? V(div) : V(ref_source)" in lines[1]
    held = loop.reference_source(None, None, 60e-9)
    assert "time < 6.100000e-08" in held[1]


# Divider reach

def test_divider_trials_from_the_budget():
    mhz = [round(f / 1e6, 1) for f in benchlib.divider_trials(1.12e9)]
    assert mhz[:3] == [1400.0, 1142.4, 1100.0]
    assert mhz[-1] == 200.0 and mhz == sorted(mhz, reverse=True)
    assert all(a - b <= 100.0 + 1e-9 for a, b in zip(mhz[2:], mhz[3:]))


def test_divider_trials_above_the_budget():
    mhz = [round(f / 1e6, 1) for f in benchlib.divider_trials(1.5e9)]
    assert mhz[:3] == [1530.0, 1500.0, 1400.0] and mhz[-1] == 200.0


@pytest.mark.parametrize("counts, wrong", [
    ({5: [5, 5], 6: [6, 6, 6]}, []),
    ({5: [5, 4], 6: [6, 6]}, ["5: [5, 4]"]),
    ({5: [5], 6: [6, 6]}, ["5: [5]"]),
    ({5: [], 6: [6, 6]}, ["5: []"]),
])
def test_miscounts(counts, wrong):
    assert benchlib.miscounts(counts) == wrong


@pytest.mark.parametrize("reach_hz, expected_mhz, runs", [
    (2e9, 1400.0, 1),
    (1.2e9, 1142.4, 2),
    (650e6, 600.0, 9),
    (150e6, None, 3),
])
def test_measure_divider_reach(monkeypatch, reach_hz, expected_mhz, runs):
    tried = []

    def right(runner, cells, frequency):
        tried.append(frequency)
        return frequency <= reach_hz

    monkeypatch.setattr(benchlib, "counts_right", right)
    reach = benchlib.measure_divider(None, None, 1.12e9)
    assert (None if reach is None else round(reach / 1e6, 1)) == expected_mhz
    assert len(tried) == runs and len(set(tried)) == runs


# Two-run form

@pytest.mark.parametrize("n, f, m, expected", [
    (10, 0, 1, [0, 10]),
    (5, 1, 3, [0, 5, 10, 16]),
    (7, 2, 5, [0, 7, 14, 22, 29, 37]),
])
def test_pattern_thresholds(n, f, m, expected):
    case = benchlib.Case(n=n, f=f, m=m, target_hz=100e6 * (n + f / m))
    assert loop.pattern_thresholds(case) == expected
    # each modulus N or N + 1, F of them N + 1
    steps = np.diff(expected)
    assert set(steps) <= {n, n + 1} and int(np.sum(steps == n + 1)) == f


def curve_points(volts):
    return [(v, 1e9 + 300e6 * (v - 0.9) - 150e6 * (v - 0.9) ** 2) for v in volts]


def test_fit_ring_recovers_quadratic():
    points = curve_points([0.5, 0.9, 1.3, 0.8, 1.0, 0.95])
    fit = loop.fit_ring(points, 1.02e9, 0.95)
    assert fit.frequency(fit.vctrl) == pytest.approx(1.02e9, rel=1e-9)
    assert fit.slope(0.9) == pytest.approx(300e6, rel=1e-6)
    assert 0.9 < fit.vctrl < 1.0


def test_fit_ring_misfit():
    points = curve_points([0.8, 0.9, 1.0, 1.1])
    points[1] = (0.9, 1.05e9)
    with pytest.raises(benchlib.BenchError, match="misses a point"):
        loop.fit_ring(points, 1e9, 0.9)


def test_fit_ring_two_levels():
    with pytest.raises(benchlib.BenchError):
        loop.fit_ring(curve_points([0.8, 0.9, 0.9]), 1e9, 0.9)


def test_model_grid_holds_the_preset():
    fit = loop.fit_ring(curve_points([0.5, 0.9, 1.3, 0.85, 0.95]), 1e9, 0.9)
    grid, frequencies = loop.model_grid([0.5, 0.9, 1.3], [f for _, f in curve_points([0.5, 0.9, 1.3])], fit)
    assert grid[0] == 0.5 and grid[-1] == 1.3
    assert all(b > a for a, b in zip(grid, grid[1:]))
    assert frequencies[grid.index(fit.vctrl)] == pytest.approx(1e9, rel=1e-9)


def test_ring_edges_from_phase():
    time = np.linspace(0, 10e-9, 101)
    data = {"time": time, "v(xq.xfit.excess)": 0.25 + 0.0 * time}
    edges = loop.ring_edges(data, 1e9)
    assert edges[0] == pytest.approx(0.75e-9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1e-9))


def test_settle_stop():
    times = np.arange(0, 3e-6, 10e-9)
    errors = 20e-12 * np.exp(-times / 0.5e-6)
    stop = loop.settle_stop(times, errors)
    assert loop.STOP <= stop <= loop.SETTLE_LONGEST
    assert stop >= 2 * 0.5e-6 * np.log(20 / 2.5) + loop.WINDOW - 0.1e-6


def test_fitted_top_replaces_ring_and_divider(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    cells = benchlib.Cells.__new__(benchlib.Cells)
    cells.top_path = benchlib.ROOT / "top/quefrac.spice"
    runner = type("Runner", (), {"folder": tmp_path, "vdd": 1.8})()
    case = benchlib.CASES["fracloop"]
    fit = loop.fit_ring(curve_points([0.5, 0.9, 1.3]), case.target_hz, 0.9)
    divider = loop.DividerFit(0.8e-9, 90e-12, loop.pattern_thresholds(case))
    text = loop.fitted_top(runner, cells, case, 32, fit, divider).read_text()
    instances = [line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")]
    for block in loop.FITTED_BLOCKS:
        assert block not in instances
    assert "ring_divider_fit" in instances and "pfd" in instances and "cp" in instances
    assert "pwl(" in text and "0,0, 5,1, 10,2, 16,3" in text
    assert not any(line.split()[1] in loop.FITTED_NETS for line in text.splitlines() if line.startswith("Cw_"))


# Bands measured over the window

def test_band_runs_top_down_and_split():
    assert benchlib.band_runs([0, 1, 2, 5, 6, 30, 31]) == [[31, 30], [6, 5], [2, 1, 0]]
    runs = benchlib.band_runs(range(20))
    assert [len(run) for run in runs] == [benchlib.BAND_CHUNK, benchlib.BAND_CHUNK, 20 - 2 * benchlib.BAND_CHUNK]
    assert runs[0][0] == 19 and runs[-1][-1] == 0
    assert benchlib.spans([0, 1, 2, 5, 9, 10]) == ["0 to 2", "5", "9 to 10"]


def test_serving_bands_skip_bands_at_vmid_alone():
    curves = [[400e6, 450e6, 490e6], None, [480e6, 520e6, 560e6], [950e6, 1000e6, 1050e6], [1010e6, 1100e6, 1200e6]]
    assert benchlib.serving_bands(curves, 500e6, 1000e6) == [2, 3]
    assert benchlib.serving_bands(curves, 1000e6, 1000e6) == [3]


def test_filled_curves_take_the_nearest_band_shape():
    levels = [0.5, 0.9, 1.3]
    curves = [None, [800e6, 1000e6, 1100e6], None, None]
    mids = [500e6, 1000e6, 1500e6, 2000e6]
    filled = benchlib.filled_curves(levels, curves, mids)
    assert filled[1] == curves[1]
    assert filled[0] == pytest.approx([400e6, 500e6, 550e6])
    assert filled[3] == pytest.approx([1600e6, 2000e6, 2200e6])


# Transistor step and no-step runs

def _run(first, errors):
    """A transient whose div edges follow the reference edges from first by errors."""
    ref = first + np.arange(len(errors) + 1) * 10 * NS
    return loop.Transient({}, ref, ref[:-1] + np.asarray(errors), np.array([]), ref[-1])


def test_step_difference_cancels_the_start():
    count = round(loop.STEP_SPAN / benchlib.REF_PERIOD) + 1
    start = 40 * PS * np.exp(-np.arange(count) / 5.0)
    step = 300 * PS * np.exp(-np.arange(count) / 8.0)
    times, difference = loop.step_difference(_run(100 * NS - 300 * PS, start + step), _run(100 * NS, start))
    assert times[0] == 0 and times[-1] == pytest.approx(loop.STEP_SPAN)
    assert difference == pytest.approx(step, abs=1e-18)


def test_step_difference_missing_cycle_fails():
    count = round(loop.STEP_SPAN / benchlib.REF_PERIOD)
    with pytest.raises(benchlib.BenchError, match="no phase error"):
        loop.step_difference(_run(0.0, np.zeros(count)), _run(0.0, np.zeros(count)))


def test_gain_fit_finds_the_scale(capsys):
    model = benchlib.model_api()
    params = model.Params.from_json(ROOT / "tests/cases/model_plan.json")
    band = 26
    hz = params.frequency(band, 0.9)
    # band 26 alone, as band 0, the way the bench writes its document
    single = dataclasses.replace(params, band_hz=[params.band_hz[band]], preset_v={}, preset_settle_s={},
                                      divider_fmax_hz=math.inf, line_tau_s=[], line_share=0.0, drift_per_k=0.0)
    ring = loop.RingFit(0.9, (0.0, 0.0, hz), 0.9, hz)
    case = benchlib.CASES["loop"]
    _, times, errors = loop.scaled_response(model, single, case, 0.9, 1.3)
    keep = times - times[0] <= loop.STEP_SPAN + 1 * NS
    difference = (times[keep] - times[0], errors[keep] - errors[-1])
    loop.fitted_bandwidth(case, ring, difference, single)
    text = capsys.readouterr().err
    assert "(scale 1.300)" in text
    assert loop.transistor_model_error(difference, times, errors)[0] < 1e-9
    _, times, errors = loop.scaled_response(model, single, case, 0.9, 1.0)
    assert loop.transistor_model_error(difference, times, errors)[0] > 0.01


# Bias and divider chain in the block decks

def test_bias_block_loads_imon():
    cells = benchlib.Cells.__new__(benchlib.Cells)
    cells.ports = {"bias": ["vdd", "vss", "icp", "ivco", "icml", "ic2c", "imon", "vlo", "vmid", "vhi"]}
    lines = benchlib.bias_block(cells)
    assert lines[0].split()[-1] == "bias" and lines[0].split()[7] == "imon"
    assert lines[1].split()[1:5] == ["imon", "imon", "0", "0"]


def test_divider_chain_shared():
    ports = {"prescaler": ["vdd", "vss", "ckp", "ckn", "mc", "icml", "outp", "outn"],
             "cml2cmos": ["vdd", "vss", "inp", "inn", "ic2c", "out"],
             "counter": ["vdd", "vss", "clk", "n3", "n2", "n1", "n0", "ovf", "mc", "div"]}
    cells = benchlib.Cells.__new__(benchlib.Cells)
    cells.ports = ports
    nets = {"vdd": "vdd", "vss": "0", "clk": "preclk", "ovf": "0", "mc": "mc", "div": "div",
            **{f"n{k}": "0" for k in range(4)}}
    lines = benchlib.divider_chain(cells, 1e-9, nets)
    assert lines[0].startswith("Vck ckr 0 pulse(0 {vdd} 0 6.000e-11 6.000e-11 4.4000e-10 1.0000e-09)")
    assert [line.split()[-1] for line in lines[-3:]] == ["prescaler", "cml2cmos", "counter"]


# Mismatch sample of the loop decks

def test_mismatch_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 method=trap\n.temp 125\n")
    runner = benchlib.Runner(header, tmp_path / "cells.spice", tmp_path / "run", 1.71, 125.0)
    cells = benchlib.Cells.__new__(benchlib.Cells)
    cells.top_path = benchlib.ROOT / "top/quefrac.spice"
    monkeypatch.delenv(loop.MISMATCH_SEED, raising=False)
    assert loop.loop_includes(runner, cells)[0] == f".include {header}"
    monkeypatch.setenv(loop.MISMATCH_SEED, "12")
    first = loop.loop_includes(runner, cells)[0].split()[1]
    text = Path(first).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=12 method=trap\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    moved = tmp_path / "top.spice"
    lines = cells.top_path.read_text().splitlines()
    pfd = next(k for k, line in enumerate(lines) if line.startswith("Xpfd"))
    bias = next(k for k, line in enumerate(lines) if line.startswith("Xbias"))
    lines.insert(bias, lines.pop(pfd))
    moved.write_text("\n".join(lines) + "\n")
    cells.top_path = moved
    with pytest.raises(benchlib.BenchError, match="would not be the pump bench's"):
        loop.loop_includes(runner, cells)


def test_sampled_header_takes_only_a_nominal_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 method=trap\n.temp 27\n")
    text = benchlib.sampled_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7 method=trap\n" in text
    for bad in ("* tt\n.param MC_MM_SWITCH=1\n.option seed=1\n",
                "* tt\n.param MC_MM_SWITCH=0\n.PARAM mc_mm_switch=0\n.option seed=1\n",
                "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.option seed=2\n",
                "* tt\n.param MC_MM_SWITCH=0\n.option method=trap\n",
                "* tt\n.param MC_MM_SWITCH=0\n.option seed=x1\n"):
        header.write_text(bad)
        with pytest.raises(benchlib.BenchError):
            benchlib.sampled_header(header, 7)


def test_charge_balance_finds_the_zero():
    c1, c2, icp, zero = 40e-12, 0.8e-12, 33e-6, 36 * PS
    count = 30
    errors = 300 * PS * np.exp(-np.arange(count) / 6.0) - 50 * PS
    first = 100 * NS
    ref = first + np.arange(count + 1) * 10 * NS
    time = np.arange(first - 5 * NS, ref[-1] + 2 * NS, 10 * PS)
    charge = np.zeros_like(time)
    for r, e in zip(ref, errors):
        charge += np.where(time > r + 0.2 * NS, icp * (e - zero), 0.0)
    # a constant leak of 0.1 fC a period between the pulses shifts the zero by 0.1 fC / Icp
    charge += 0.1e-15 * (time - first) / (10 * NS)
    volts = 0.9 + charge / (c1 + c2 + loop.RING_GATE_F)
    data = {"time": time, "v(vctrl)": volts, "v(c1)": volts}
    run = loop.Transient(data, ref, ref[:-1] + errors, np.array([]), ref[-1])
    balanced, slope, leak = loop.charge_balance([run], c1, c2, "v(c1)")
    assert slope == pytest.approx(icp, rel=0.01)
    assert balanced == pytest.approx(zero - 0.1e-15 / icp, abs=0.2 * PS)
    assert leak == pytest.approx(0.1e-15, rel=0.3)


def test_loop_deck_holds_vctrl_until_the_switch(tmp_path, monkeypatch):
    monkeypatch.delenv(loop.MISMATCH_SEED, raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((benchlib.ROOT / "cells").glob("*.spice"))))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 method=trap\n")
    runner = benchlib.Runner(header, netlist, tmp_path / "run", 1.8, 27.0)
    cells = benchlib.Cells(netlist)
    case = benchlib.CASES["loop"]
    form = loop.transistor_form(case)
    held = loop.loop_deck(runner, cells, case, 45, 0.937, form, (None, None), 130e-9, "start.txt", ["v(div)"])
    released = loop.loop_deck(runner, cells, case, 45, 0.937, form, (101e-9, 108e-9), 400e-9, "run.txt", ["v(div)"])
    assert "Vhold_level hold_level 0 0.93700" in held
    assert "Shold vctrl hold_level hold 0 swhold" in held
    # the start run never opens the hold; a main run opens it at the switch
    assert "Vhold hold 0 PWL(0 1 1.310000e-07 1 1.311000e-07 0)" in held
    assert "Vhold hold 0 PWL(0 1 1.010000e-07 1 1.011000e-07 0)" in released
    # vctrl and C1 start on the preset itself
    assert f".ic v(vctrl)=0.93700 v({loop.top_c1(cells)})=0.93700" in released
