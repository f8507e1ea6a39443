import math

import numpy as np
import pytest

from quefrac.measure import (
    MeasureError,
    average_power,
    crossings,
    cycle_slips,
    frequency,
    lock_decision,
    peak_to_peak,
    phase_errors,
    read_wrdata,
    static_phase_error,
)

PS = 1e-12
T = 10e-9
REF = np.arange(200) * T + 1e-9


# Waveform files

HEADER = " time            v(ref)          i(vdd)         \n"


def wrdata(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = wrdata(tmp_path, HEADER
                  + " 0.00000000e+00  0.00000000e+00 -1.00000000e-03 \n"
                  + " 1.00000000e-10  1.80000000e+00 -2.50000000e-03 \n")
    data = read_wrdata(path, ["V(REF)", "i(vdd)"])
    assert list(data["time"]) == [0.0, 1e-10]
    assert list(data["V(REF)"]) == [0.0, 1.8]
    assert list(data["i(vdd)"]) == [-1e-3, -2.5e-3]


@pytest.mark.parametrize("body", [
    "",                                     # empty
    HEADER,                                 # no rows
    HEADER + " 0.0 1.8\n",                  # truncated row
    HEADER + " 0.0 1.8 -1e-3 7\n",          # extra field
    HEADER + " 0.0 1.8x -1e-3\n",           # text in a number
    HEADER + " 0.0 nan -1e-3\n",            # NaN
    HEADER + " 1e-10 0 0\n 1e-10 0 0\n",    # time repeats
    HEADER + " 2e-10 0 0\n 1e-10 0 0\n",    # time decreases
    " v(ref) time i(vdd)\n 0 0 0\n",        # time not first
])
def test_read_wrdata_garbled(tmp_path, body):
    with pytest.raises(MeasureError):
        read_wrdata(wrdata(tmp_path, body), ["v(ref)", "i(vdd)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(ref)"])
    path = wrdata(tmp_path, HEADER + " 0 0 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(div)"])


# Crossings

def test_crossings_sine():
    t = np.linspace(0, 30e-9, 3001)
    v = np.sin(2 * np.pi * t / T)
    # sin = 0.5 at T/12 rising, 5T/12 falling
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx(np.arange(3) * T + T / 12, abs=5 * PS)
    assert fall == pytest.approx(np.arange(3) * T + 5 * T / 12, abs=5 * PS)


def test_crossings_square():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 0, 1, 1, 0, 0]
    assert list(crossings(t, v, 0.25, "rise")) == [1.25]
    assert list(crossings(t, v, 0.25, "fall")) == [3.75]


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1], [0, 1], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1], [0, 1, 2], "rise"),
    ([], [], "rise"),
])
def test_crossings_bad(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


# Phase error

@pytest.mark.parametrize("offset", [40 * PS, -40 * PS])
def test_phase_error_offset(offset):
    times, errors = phase_errors(REF, REF + offset)
    assert list(times) == list(REF)
    assert errors == pytest.approx(np.full(REF.size, offset), abs=1e-3 * PS)
    assert static_phase_error(times, errors, 0) == pytest.approx(offset, abs=1e-3 * PS)


def test_phase_error_alternating():
    swing = np.where(np.arange(REF.size) % 2, 100 * PS, -100 * PS)
    times, errors = phase_errors(REF, REF + swing)
    assert peak_to_peak(times, errors, 0) == pytest.approx(200 * PS)
    assert static_phase_error(times, errors, 0) == pytest.approx(0, abs=1e-3 * PS)


def test_phase_error_nearest():
    # div edge beyond half a period is dropped
    div = np.array([0.5e-9, 11.2e-9, 17e-9, 21.1e-9])
    times, errors = phase_errors([1e-9, 11e-9, 21e-9], div)
    assert times == pytest.approx([1e-9, 11e-9, 21e-9])
    assert errors == pytest.approx([-0.5e-9, 0.2e-9, 0.1e-9])
    times, errors = phase_errors([1e-9, 11e-9, 21e-9], [1.2e-9, 27e-9])
    assert times == pytest.approx([1e-9])


@pytest.mark.parametrize("ref, div", [([1e-9], REF), (REF, [1e-9]), (REF[::-1], REF)])
def test_phase_error_bad(ref, div):
    with pytest.raises(MeasureError):
        phase_errors(ref, div)


@pytest.mark.parametrize("errors", [[900, 30, -50, 10], [900, 10, -50, 30], [-900, -50, 30, 10]])
def test_peak_to_peak_orders(errors):
    assert peak_to_peak([0, 1, 2, 3], errors, 1) == pytest.approx(80)


def test_no_sample():
    with pytest.raises(MeasureError):
        peak_to_peak([0, 1], [0, 0], 2)
    with pytest.raises(MeasureError):
        static_phase_error([], [], 0)


# Slips and lock

STOP = REF[-1]


def test_slips_locked():
    for offset in (-40 * PS, 40 * PS, 4.9e-9, -4.9e-9):
        assert cycle_slips(REF, REF + offset, 0, STOP) == 0


def test_slips_missing_and_extra():
    div = REF + 40 * PS
    assert cycle_slips(REF, np.delete(div, 100), 0, STOP) == 1
    assert cycle_slips(REF, np.sort(np.append(div, REF[100] + 3e-9)), 0, STOP) == 1
    assert cycle_slips(REF, [], 0, STOP) == REF.size - 1


def test_slips_window_not_covered():
    with pytest.raises(MeasureError):
        cycle_slips(REF, REF, 0, STOP + 100 * T)
    with pytest.raises(MeasureError):
        cycle_slips(REF, REF, STOP + T, STOP + 3 * T)


def test_lock():
    swing = np.where(np.arange(REF.size) % 2, 30 * PS, -30 * PS)
    lock = lock_decision(REF, REF + swing, 0.5e-6, 100 * PS, STOP)
    assert lock.locked and lock.slips == 0
    assert lock.peak_to_peak == pytest.approx(60 * PS)


def test_lock_over_limit():
    swing = np.where(np.arange(REF.size) % 2, 60 * PS, -60 * PS)
    lock = lock_decision(REF, REF + swing, 0.5e-6, 100 * PS, STOP)
    assert not lock.locked and lock.slips == 0
    assert lock.peak_to_peak == pytest.approx(120 * PS)


def test_lock_slip():
    div = np.delete(REF + 20 * PS, REF.size - 10)
    lock = lock_decision(REF, div, 0.5e-6, 100 * PS, STOP)
    assert not lock.locked and lock.slips == 1


def test_lock_window_only():
    # early wander outside the window
    div = REF + np.where(REF < STOP - 0.6e-6, 2e-9, 10 * PS)
    lock = lock_decision(REF, div, 0.5e-6, 100 * PS, STOP)
    assert lock.locked and lock.peak_to_peak == pytest.approx(0, abs=1e-3 * PS)


# Power and frequency

GRID = np.array([0, 0.1, 0.15, 0.7, 1.3, 1.31, 2.0]) * 1e-6


def test_power_constant():
    current = np.full(GRID.size, 2e-3)
    assert average_power(GRID, current, 1.8, 0.2e-6, 1.9e-6) == pytest.approx(3.6e-3)


def test_power_ramp():
    # 1 mA/us ramp, mean over [0.2, 1.9] us is 1.05 mA
    current = GRID * 1e3
    assert average_power(GRID, current, 1.8, 0.2e-6, 1.9e-6) == pytest.approx(1.8 * 1.05e-3)


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-6), (0.5e-6, 2.5e-6), (1e-6, 0.5e-6), (0.2e-6, 0.6e-6)])
def test_power_bad_window(start, stop):
    with pytest.raises(MeasureError):
        average_power(GRID, np.ones(GRID.size), 1.8, start, stop)


def test_frequency():
    edges = np.concatenate(([0.1e-9, 0.3e-9], 5e-9 + np.arange(101) * 1e-9))
    assert frequency(edges, 1e-9) == pytest.approx(1e9)
    assert math.isclose(frequency(REF, 0), 100e6)
    with pytest.raises(MeasureError):
        frequency(edges, 200e-9)
