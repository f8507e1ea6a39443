import importlib.util
from pathlib import Path

import numpy as np
import pytest

from quefrac.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("periods", ROOT / "benches/divide/periods.py")
periods = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(periods)

VDD = 1.8
MHZ = 1000
T = 1e-6 / MHZ
STEPS = 50
TOTAL = 52              # input periods, as the deck runs


def trapezoid(time, edges, width):
    """Rail-to-rail pulses of width rising at edges, 20 ps ramps."""
    ramp = 20e-12
    value = np.zeros_like(time)
    for t0 in edges:
        up = np.clip((time - t0) / ramp, 0, 1)
        down = np.clip((time - t0 - width) / ramp, 0, 1)
        value += up - down
    return VDD * value


def waveforms(lengths, start=1, period=T):
    """Clock; an output rising 0.55 period after input edge start and then every lengths input periods; and mc,
    high for each 3, switched 1.3 periods after the output rise before its period, as the toggle flop does."""
    time = np.arange(TOTAL * STEPS + 1) * period / STEPS
    clock = trapezoid(time, np.arange(TOTAL) * period, period / 2)
    marks = start + np.concatenate(([0], np.cumsum(lengths)))
    out = trapezoid(time, (marks[marks < TOTAL - 1] + 0.55) * period, period)
    mc = np.full_like(time, VDD * (lengths[0] == 3))
    for mark, length in zip(marks, lengths[1:]):
        mc = np.where(time >= (mark + 1.3) * period, VDD * (length == 3), mc)
    return time, clock, out, mc


def alternating(count):
    return [2 + k % 2 for k in range(count)]


def write(folder, mhz, time, clock, out, mc):
    rows = [" time v(ckp) v(out) v(mc)"]
    rows += [f" {t:.8e} {c:.6e} {o:.6e} {m:.6e}" for t, c, o, m in zip(time, clock, out, mc)]
    (folder / f"divide_{mhz}").write_text("\n".join(rows) + "\n")


# Edge counting

def test_right_sequence():
    counts = periods.judge(*waveforms(alternating(30)), VDD / 2, MHZ)
    assert len(counts) == periods.CHECKED
    assert set(counts[0::2]) | set(counts[1::2]) == {2, 3}
    assert all(a != b for a, b in zip(counts, counts[1:]))


def test_slipped_cycle():
    # one output cycle divides by 3 where 2 was due: ... 2 3 3 3 2 ...
    lengths = alternating(30)
    lengths[8] = 3
    with pytest.raises(MeasureError, match="not alternating"):
        periods.judge(*waveforms(lengths), VDD / 2, MHZ)


def test_slip_before_settling_is_not_judged():
    lengths = alternating(30)
    lengths[0] = 3      # 3 3 from input period 1 to 7, before the settling count
    periods.judge(*waveforms(lengths), VDD / 2, MHZ)


def test_divide_by_two_only():
    with pytest.raises(MeasureError, match="not alternating"):
        periods.judge(*waveforms([2] * 30), VDD / 2, MHZ)


def test_stuck_output():
    time, clock, _, mc = waveforms(alternating(30))
    for level in (0.0, VDD, 0.6 * VDD):
        with pytest.raises(MeasureError, match="0 output edges"):
            periods.judge(time, clock, np.full_like(time, level), mc, VDD / 2, MHZ)


def test_output_stops():
    # the output stops after ten cycles: too few edges to judge twelve periods
    with pytest.raises(MeasureError, match="output edges"):
        periods.judge(*waveforms(alternating(10)), VDD / 2, MHZ)


def test_period_between_whole_counts():
    time, clock, out, mc = waveforms(alternating(30))
    # move one output edge after the settling count by 0.4 of an input period
    edges = periods.measure.crossings(time, out, VDD / 2, "rise")
    late = edges[edges > 20 * T][0]
    shifted = np.interp(time - 0.4 * T, time, out)
    window = (time > late - 0.2 * T) & (time < late + 0.8 * T)
    out = np.where(window, shifted, out)
    with pytest.raises(MeasureError, match="not whole input periods"):
        periods.judge(time, clock, out, mc, VDD / 2, MHZ)


def test_mc_polarity():
    # 2 and 3 alternate, but 3 comes while mc is low: the prescaler's mc is inverted
    time, clock, out, mc = waveforms(alternating(30))
    with pytest.raises(MeasureError, match="not 3 while mc is high"):
        periods.judge(time, clock, out, VDD - mc, VDD / 2, MHZ)


def test_wrong_clock_frequency():
    with pytest.raises(MeasureError, match="clock period"):
        periods.judge(*waveforms(alternating(30)), VDD / 2, 1100)


# Passing range

def test_passing_range():
    results = {200: True, 300: False, 450: True, 1000: True, 1400: True, 2000: False, 3000: True}
    assert periods.passing_range(results) == (450, 1400)


def test_passing_range_anchor_fails():
    assert periods.passing_range({450: True, 1000: False, 1400: True}) is None


def test_passing_range_no_anchor():
    with pytest.raises(ValueError):
        periods.passing_range({450: True, 1400: True})


# The whole script on a folder

def run_main(tmp_path, monkeypatch, capsys, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = periods.main()
    return status, capsys.readouterr().out


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_main(tmp_path, monkeypatch, capsys):
    for mhz in (500, 1000, 1500):
        write(tmp_path, mhz, *waveforms(alternating(30), period=1e-6 / mhz))
    # 2000 MHz: the run left no waveform, so it counts as not dividing
    status, out = run_main(tmp_path, monkeypatch, capsys, "divide list: 500 1000 1500 2000\n")
    assert status == 0
    assert figures(out) == {"fmin_mhz": "500", "fmax_mhz": "1500"}
    assert "divide 2000 MHz: fails" in out
    assert "true fmin lies below 500 MHz" in out
    assert "true fmax" not in out


def test_main_fails_at_anchor(tmp_path, monkeypatch, capsys):
    status, out = run_main(tmp_path, monkeypatch, capsys, "divide list: 500 1000\n")
    assert status == 0
    assert figures(out) == {"fmax_mhz": "0"}


def test_main_no_list(tmp_path, monkeypatch, capsys):
    status, out = run_main(tmp_path, monkeypatch, capsys, "ngspice stopped\n")
    assert status == 1
    assert figures(out) == {}
