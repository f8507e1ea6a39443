import math

import numpy as np
import pytest

from quefrac.measure import (
    MeasureError,
    TailNotSettled,
    average_power,
    crossings,
    cycle_slips,
    frequency,
    gated_edges,
    lock_decision,
    peak_to_peak,
    phase_errors,
    read_wrdata,
    settled_phase_error,
    setup_hold,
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
    assert settled_phase_error(times, errors, 0) == pytest.approx(offset, abs=1e-3 * PS)


def test_phase_error_alternating():
    swing = np.where(np.arange(REF.size) % 2, 100 * PS, -100 * PS)
    times, errors = phase_errors(REF, REF + swing)
    assert peak_to_peak(times, errors, 0) == pytest.approx(200 * PS)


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
        settled_phase_error([], [], 0)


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


def outputs(ratio, stop=STOP, start=0.0, phase=0.3e-9):
    """Output edges at ratio times the reference frequency."""
    return start + phase + np.arange(int((stop - start) / T * ratio) + 2) * T / ratio


def test_lock():
    swing = np.where(np.arange(REF.size) % 2, 30 * PS, -30 * PS)
    lock = lock_decision(REF, REF + swing, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert lock.locked and lock.slips == 0 and lock.reasons == []
    assert lock.peak_to_peak == pytest.approx(60 * PS)
    assert lock.out_count == 500 and lock.expected_count == pytest.approx(500)
    assert abs(lock.drift) < 1 * PS


def test_lock_over_limit():
    swing = np.where(np.arange(REF.size) % 2, 60 * PS, -60 * PS)
    lock = lock_decision(REF, REF + swing, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert not lock.locked and lock.slips == 0
    assert lock.peak_to_peak == pytest.approx(120 * PS)


@pytest.mark.parametrize("late", [True, False])
def test_lock_peak_to_peak_orders(late):
    # one 90 ps excursion from a 10 ps offset, at the window's start or end
    error = np.full(REF.size, 10 * PS)
    error[-3 if late else -48] = 100 * PS
    lock = lock_decision(REF, REF + error, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert lock.peak_to_peak == pytest.approx(90 * PS)
    assert lock.locked
    error[-3 if late else -48] = -95 * PS
    lock = lock_decision(REF, REF + error, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert lock.peak_to_peak == pytest.approx(105 * PS)
    assert not lock.locked


def test_lock_slip():
    div = np.delete(REF + 20 * PS, REF.size - 10)
    lock = lock_decision(REF, div, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert not lock.locked and lock.slips == 1


def test_lock_window_only():
    # early wander outside the window
    div = REF + np.where(REF < STOP - 0.6e-6, 2e-9, 10 * PS)
    lock = lock_decision(REF, div, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert lock.locked and lock.peak_to_peak == pytest.approx(0, abs=1e-3 * PS)


def test_lock_wrong_ratio():
    # a counter dividing by 11 in a loop set for 10: the feedback locks, the output runs at 1.1 GHz
    div = REF + 20 * PS
    lock = lock_decision(REF, div, outputs(11), 10, 0.5e-6, 100 * PS, STOP)
    assert not lock.locked
    assert lock.out_count == 550 and lock.expected_count == pytest.approx(500)
    assert lock.slips == 0 and lock.peak_to_peak < 1 * PS
    assert lock_decision(REF, div, outputs(11), 11, 0.5e-6, 100 * PS, STOP).locked
    # one edge short of 10 is within one, two is not
    short = outputs(10)
    assert lock_decision(REF, div, np.delete(short, [1600]), 10, 0.5e-6, 100 * PS, STOP).locked
    assert not lock_decision(REF, div, np.delete(short, [1600, 1800]), 10, 0.5e-6, 100 * PS, STOP).locked


FRAC_PERIOD = T / (5 + 1 / 3)
FRAC_LIMIT = 1.2 * FRAC_PERIOD


def fractional_errors(drift_per_cycle):
    # first-order pattern of F/M = 1/3: 0, 1/3, 2/3 of an output period, then 10 ps a cycle of drift
    k = np.arange(REF.size)
    return (k % 3) / 3 * FRAC_PERIOD - 0.3e-9 + drift_per_cycle * (k - REF.size / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_fractional_drift(sign):
    error = fractional_errors(sign * 10 * PS)
    out = outputs(5 + 1 / 3, phase=0.1e-9)
    lock = lock_decision(REF, REF + error, out, 5 + 1 / 3, 0.5e-6, FRAC_LIMIT, STOP)
    # within 1.2 output periods peak to peak and the right count, but the phase walks 500 ps
    assert lock.peak_to_peak < FRAC_LIMIT
    assert abs(lock.out_count - lock.expected_count) <= 1
    assert lock.drift == pytest.approx(sign * 500 * PS, abs=60 * PS)
    assert not lock.locked


def test_lock_fractional_steady():
    out = outputs(5 + 1 / 3, phase=0.1e-9)
    lock = lock_decision(REF, REF + fractional_errors(0), out, 5 + 1 / 3, 0.5e-6, FRAC_LIMIT, STOP)
    assert lock.locked
    assert abs(lock.drift) < FRAC_LIMIT / 10


def test_lock_integer_drift():
    # 0.3 ps a cycle: 15 ps over 0.5 us, over a tenth of the 100 ps limit, inside it peak to peak
    div = REF + 20 * PS + 0.3 * PS * np.arange(REF.size)
    lock = lock_decision(REF, div, outputs(10), 10, 0.5e-6, 100 * PS, STOP)
    assert lock.peak_to_peak < 100 * PS
    assert lock.drift == pytest.approx(15 * PS, rel=0.05)
    assert not lock.locked


@pytest.mark.parametrize("args", [
    (REF, REF, [], 10),                   # no output edges
    (REF, REF, [1e-9], 10),               # one output edge
    (REF, [], outputs(10), 10),           # no feedback edges
    ([], REF, outputs(10), 10),           # no reference edges
    (REF, REF, outputs(10)[::-1], 10),    # output edges out of order
    (REF, REF, outputs(10), 0),           # no ratio
    (REF, REF, outputs(10), float("nan")),
    (REF, REF + np.nan, outputs(10), 10),
])
def test_lock_bad_input(args):
    with pytest.raises(MeasureError):
        lock_decision(*args, 0.5e-6, 100 * PS, STOP)


def test_lock_window_past_data():
    with pytest.raises(MeasureError):
        lock_decision(REF, REF, outputs(10), 10, 0.5e-6, 100 * PS, STOP + 1e-6)


# Settled phase error

TAU = 0.3e-6
TIMES = np.arange(200) * T          # 2 us of reference edges


def tail_errors(final, tail, start_of_tail=0.0):
    return final + tail * np.exp(-(TIMES - start_of_tail) / TAU)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_tail_not_averaged(sign):
    # 110 ps settling from 32 ps: over 0.5 us from 0.3 us the mean would be 72 ps
    errors = sign * tail_errors(110 * PS, -78 * PS, 0.3e-6)
    assert np.mean(errors[TIMES >= 0.3e-6][:50]) * sign == pytest.approx(72 * PS, abs=2 * PS)
    with pytest.raises(TailNotSettled):
        settled_phase_error(TIMES[:80], errors[:80], 0.3e-6)
    # later the tail is under 5 ps: the settled value, not the average
    value = settled_phase_error(TIMES, errors, 1.2e-6)
    assert value == pytest.approx(sign * 110 * PS, abs=5 * PS)


def test_settled_tail_is_an_error():
    assert issubclass(TailNotSettled, MeasureError)


def test_settled_clean():
    ripple = np.where(np.arange(TIMES.size) % 2, 3 * PS, -3 * PS)
    assert settled_phase_error(TIMES, -40 * PS + ripple, 1.5e-6) == pytest.approx(-40 * PS, abs=0.2 * PS)
    assert settled_phase_error(TIMES, tail_errors(25 * PS, 1 * PS), 1.5e-6) == pytest.approx(25 * PS, abs=1 * PS)


@pytest.mark.parametrize("tail", [8 * PS, -8 * PS])
def test_settled_small_tail(tail):
    # 8 ps left at the start of the window, over the 5 ps limit; with a 10 ps limit it passes
    errors = tail_errors(60 * PS, tail / np.exp(-1.5e-6 / TAU))
    with pytest.raises(TailNotSettled):
        settled_phase_error(TIMES, errors, 1.5e-6)
    assert settled_phase_error(TIMES, errors, 1.5e-6, tail_limit=10e-12) == pytest.approx(60 * PS, abs=5 * PS)


def test_settled_slow_drift():
    # a tail much slower than the window looks like a line
    errors = 30 * PS + 0.05 * PS * np.arange(TIMES.size)
    with pytest.raises(TailNotSettled):
        settled_phase_error(TIMES, errors, 1.5e-6)


@pytest.mark.parametrize("times, errors, start", [
    (TIMES, np.zeros(TIMES.size), 2.1e-6),                 # nothing after start
    (TIMES[:5], np.zeros(5), 0),                           # too few samples
    (TIMES, np.zeros(TIMES.size - 1), 0),                  # unequal lengths
    (TIMES[::-1], np.zeros(TIMES.size), 0),                # times out of order
    (TIMES, np.full(TIMES.size, np.nan), 0),               # garbled
])
def test_settled_bad_input(times, errors, start):
    with pytest.raises(MeasureError):
        settled_phase_error(times, errors, start)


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


# Setup and hold

def test_gated_edges():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    state = np.array([0, 1, 1, 0, 0, 1, 1])
    edges = np.array([0.9, 1.9, 2.9, 3.9, 4.9, 5.9]) * 1e-9
    assert gated_edges(edges, time, state, 0.5) == pytest.approx(np.array([0.9, 1.9, 4.9, 5.9]) * 1e-9)
    assert gated_edges(edges, time, -state, 0.5).size == 0
    with pytest.raises(MeasureError):
        gated_edges(edges + 2e-9, time, state, 0.5)
    with pytest.raises(MeasureError):
        gated_edges(edges, time[::-1], state, 0.5)


@pytest.mark.parametrize("first", [True, False])
def test_setup_hold_orders(first):
    # edges every 2 ns; one change 300 ps before an edge, one 500 ps after, the rest mid-way
    edges = np.arange(10) * 2e-9
    changes = edges[1:-1] + 1e-9
    tight = 0 if first else -1
    changes[tight] = edges[1 if first else -2] - 300e-12
    changes[-1 - tight if first else 0] = edges[-2 if first else 1] + 500e-12
    changes = np.sort(changes)
    setup, hold = setup_hold(edges, changes)
    assert setup == pytest.approx(300e-12)
    assert hold == pytest.approx(500e-12)


def test_setup_hold_sides():
    # a change before the first edge has no hold; one after the last has no setup
    setup, hold = setup_hold([1e-9, 3e-9], [0.2e-9, 1.4e-9, 3.9e-9])
    assert setup == pytest.approx(0.8e-9)
    assert hold == pytest.approx(0.4e-9)
    # a change exactly on an edge has no hold
    assert setup_hold([1e-9, 3e-9], [1e-9, 2e-9])[1] == 0


@pytest.mark.parametrize("edges, changes", [
    ([], [1e-9]),
    ([1e-9], []),
    ([2e-9, 1e-9], [1.5e-9]),
    ([1e-9, 2e-9], [3e-9, 4e-9]),          # no setup side at all
    ([1e-9, 2e-9], [np.nan]),
])
def test_setup_hold_bad(edges, changes):
    with pytest.raises(MeasureError):
        setup_hold(edges, changes)
