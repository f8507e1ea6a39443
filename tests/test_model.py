import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import (
    Accumulator,
    Controls,
    Loop,
    ModelError,
    Params,
    ParamsError,
    closed_loop,
    continuous_loop,
    frac_spur_dbc,
    pattern_jitter_s,
    step_response,
)

CASE = Path(__file__).parent / "cases" / "model_plan.json"
T = 10e-9
PS = 1e-12


@pytest.fixture
def plan():
    return Params.from_json(CASE)


def run(loop, controls, cycles, start=0.0):
    edges = []
    for k in range(cycles):
        edges += loop.step(start + k * T, controls)
    return np.array(edges)


# Parameter file

def test_round_trip(plan, tmp_path):
    path = tmp_path / "params.json"
    plan.to_json(path)
    assert Params.from_json(path) == plan


def test_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="no such parameter file"):
        Params.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("edit, message", [
    (lambda text, data: text[: len(text) // 2], "not JSON"),
    (lambda text, data: "[1, 2]", "not an object"),
    (lambda text, data: {k: v for k, v in data.items() if k != "c2_f"}, "missing c2_f"),
    (lambda text, data: {**data, "kvco": 3e8}, "unknown kvco"),
    (lambda text, data: {**data, "r1_ohm": "14k"}, "r1_ohm must be a finite number"),
    (lambda text, data: {**data, "pump_a": data["pump_a"][:7]}, "pump_a holds 7 values, not 8"),
    (lambda text, data: {**data, "band_hz": [data["band_hz"][0][:-1]] + data["band_hz"][1:]},
     r"band_hz\[0\] holds 6 values, not 7"),
    (lambda text, data: {**data, "band_hz": data["band_hz"][:3]}, "not a power of two"),
    (lambda text, data: {**data, "vctrl_v": [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]}, "does not span window_v"),
    (lambda text, data: {**data, "preset_v": {"lo": 0.5, "mid": 0.9}}, "exactly lo, mid and hi"),
    (lambda text, data: {**data, "source": ""}, "source must name"),
    (lambda text, data: {**data, "line_tau_s": [1.6e-6, 1e-8]}, "bypassed then filtered"),
    (lambda text, data: {**data, "line_tau_s": [1e-8]}, "line_tau_s holds 1 values, not 2"),
    (lambda text, data: {**data, "line_share": 1.2}, "between 0 and 1"),
    (lambda text, data: {k: v for k, v in data.items() if k != "line_share"}, "missing line_share"),
])
def test_garbled_file(tmp_path, edit, message):
    text = CASE.read_text()
    changed = edit(text, json.loads(text))
    path = tmp_path / "params.json"
    path.write_text(changed if isinstance(changed, str) else json.dumps(changed))
    with pytest.raises(ParamsError, match=message):
        Params.from_json(path)


def test_single_band_without_preset(tmp_path):
    # One band, no preset figures and a divider that never drops a pulse, for a step response alone
    data = json.loads(CASE.read_text())
    data.update(band_hz=[data["band_hz"][22]], preset_v={}, preset_settle_s={}, divider_fmax_hz=math.inf)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    p = Params.from_json(path)
    assert Loop(p).vctrl == pytest.approx(0.9)
    times, errors = step_response(p, 0, 0.9, 10, 0, 1, 7, 1, 300 * PS, 20)
    assert errors[0] == pytest.approx(300 * PS, rel=0.01)
    with pytest.raises(ParamsError, match="no preset figures"):
        Loop(p).step(0.0, Controls(band=0, preset=True))
    data["preset_settle_s"] = {"lo": 1e-6, "mid": 1e-6, "hi": 1e-6}
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="both preset tables be empty"):
        Params.from_json(path)


def test_band_curve(plan):
    plan.band_hz[1] = [400e6, 500e6, 700e6, 800e6, 850e6, 900e6, 950e6]
    assert plan.frequency(22, 0.9) == pytest.approx(1000e6)
    assert plan.kvco(22, 0.9) == pytest.approx(300e6)
    assert plan.frequency(1, 0.6) == pytest.approx(600e6)
    assert plan.kvco(1, 0.6) == pytest.approx(1000e6)
    assert plan.kvco(1, 0.8) == pytest.approx(500e6)
    assert plan.vctrl_for(1, 775e6) == pytest.approx(0.85)
    assert plan.vctrl_for(1, 1200e6) is None
    with pytest.raises(ValueError, match="band 32"):
        plan.frequency(32, 0.9)


# Accumulator

def test_accumulator_sequence():
    accumulator = Accumulator(2, 5)
    assert [accumulator.step() for _ in range(10)] == [0, 0, 1, 0, 1] * 2


@pytest.mark.parametrize("m", [1, 2, 3, 7, 63])
def test_accumulator_count(m):
    for f in range(m):
        accumulator = Accumulator(f, m)
        assert sum(accumulator.step() for _ in range(4 * m)) == 4 * f


# Divider

def held(plan, vctrl, n, band=22):
    """Preset holding vctrl at its own level, so the ring runs at one frequency."""
    plan.preset_v["mid"] = vctrl
    return Loop(plan, vctrl), Controls(band=band, preset=True, psel=0, n=n)


def test_divider_counts_n(plan):
    loop, controls = held(plan, 0.9, 7)
    edges = run(loop, controls, 40)
    assert loop.frequency == pytest.approx(1e9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 7e-9), abs=1e-15)


@pytest.mark.parametrize("fmax, spacing", [(1.05e9, 10e-9), (0.95e9, 20e-9), (0.45e9, 30e-9)])
def test_divider_drops_pulses_above_fmax(plan, fmax, spacing):
    plan.divider_fmax_hz = fmax
    loop, controls = held(plan, 0.9, 10)
    edges = run(loop, controls, 60)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, spacing), abs=1e-15)


def test_fractional_lock_ratio(plan):
    band, target = 6, 550e6
    loop = Loop(plan, plan.vctrl_for(band, target))
    controls = Controls(band=band, code=3, preset=False, n=5)
    accumulator = Accumulator(1, 2)
    edges = []
    for k in range(1500):
        controls.ovf = accumulator.step()
        edges += loop.step(k * T, controls)
        if k == 499:
            start, first = loop.ring_cycles, len(edges)
    assert len(edges) - first == 1000
    assert (loop.ring_cycles - start) / (1000 * T) == pytest.approx(target, rel=1e-6)

    # Divider edges alternate a quarter ring period late and early
    error = np.array(edges[-100:]) - np.round(np.array(edges[-100:]) / T) * T
    assert np.abs(error) == pytest.approx(np.full(100, 0.25 / target), rel=0.05)
    assert np.all(error[1:] * error[:-1] < 0)


# Ring controls

def test_ring_scale_and_temperature(plan):
    loop = Loop(plan, 0.9)
    loop._controls.band = 22
    loop.ring_scale = 1.1
    loop.temperature_k = 10
    assert loop.frequency == pytest.approx(1e9 * 1.1 * (1 - 1.2e-3))


# The fixed path's filtered line

@pytest.mark.parametrize("fast", [False, True])
def test_line_from_power_up(plan, fast):
    # cycles = f (T - share tau (1 - exp(-T / tau))) with vctrl held at vmid by the preset driver
    loop = Loop(plan, 0.9, line=0.0)
    controls = Controls(band=22, preset=True, psel=0, n=10, fast=fast)
    tau = plan.line_tau_s[0 if fast else 1]
    periods = 400
    run(loop, controls, periods)
    span = periods * T
    expected = 1e9 * (span - plan.line_share * tau * -math.expm1(-span / tau))
    assert loop.ring_cycles == pytest.approx(expected, rel=1e-4)
    assert loop.line == pytest.approx(-math.expm1(-span / tau), rel=1e-9)
    if fast:
        assert loop.frequency == pytest.approx(1e9, rel=1e-9)
    else:
        assert loop.frequency == pytest.approx(1e9 * (1 - plan.line_share * math.exp(-span / tau)), rel=1e-9)


def test_line_settled_without_figures(plan, tmp_path):
    data = json.loads(CASE.read_text())
    data.update(line_tau_s=[], line_share=0.0)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    settled = Params.from_json(path)
    loop = Loop(settled, 0.9)
    run(loop, Controls(band=22, preset=True, psel=0, n=10, fast=False), 10)
    assert loop.frequency == pytest.approx(1e9)
    with pytest.raises(ParamsError, match="no line figures"):
        Loop(settled, 0.9, line=0.0)


# Preset driver

@pytest.mark.parametrize("psel, start, level", [(0, 0.0, 0.9), (1, 1.8, 0.5), (2, 0.0, 1.3), (3, 1.8, 0.9)])
def test_preset_settling(plan, psel, start, level):
    # The farthest start settles to 10 mV in exactly the measured time
    loop = Loop(plan, start)
    controls = Controls(band=10, preset=True, psel=psel, n=10)
    run(loop, controls, 50)
    assert abs(loop.vctrl - level) > 0.05
    run(loop, controls, 50, start=50 * T)
    assert abs(loop.vctrl - level) == pytest.approx(0.010, abs=0.3e-3)
    assert loop.vc1 == pytest.approx(loop.vctrl)
    assert loop.max_ring_hz == pytest.approx(max(plan.frequency(10, start), plan.frequency(10, loop.vctrl)))


def test_pump_off(plan):
    for controls in (Controls(band=10, preset=True, psel=0, n=10), Controls(band=10, preset=False, pump=False, n=10)):
        loop = Loop(plan, 0.9)
        edges = run(loop, controls, 100)
        assert len(edges) > 50
        assert loop.vctrl == pytest.approx(0.9, abs=1e-12) and loop.vc1 == pytest.approx(0.9, abs=1e-12)


def test_acquisition(plan):
    # Band 22 holds 1 GHz at 0.9 V; the loop starts 0.15 V low
    loop = Loop(plan, 0.75)
    edges = run(loop, Controls(band=22, code=7, preset=False, n=10), 800)
    assert loop.vctrl == pytest.approx(0.9, abs=2e-3)
    error = edges[-20:] - np.round(edges[-20:] / T) * T
    assert np.abs(error).max() < 1 * PS


def test_time_runs_forward(plan):
    loop = Loop(plan)
    loop.step(0.0, Controls())
    with pytest.raises(ValueError, match="before the loop's time"):
        loop.step(5e-9, Controls())


# Phase-step response

def linear_step(plan, kvco, ratio, code, step, cycles):
    """Sampled loop built in the textbook way: an impulse of charge Icp e at each reference edge."""
    c1, c2, r1 = plan.c1_f, plan.c2_f, plan.r1_ohm
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    decay = math.exp(-T / tau)
    icp = plan.pump_a[code]
    output = ratio / T
    charge, difference, error = 0.0, 0.0, step
    errors = []
    for _ in range(cycles):
        errors.append(error)
        charge += icp * error
        difference += icp * error / c2
        cycles_gained = kvco * (charge / total * T + c1 / total * difference * tau * (1 - decay))
        difference *= decay
        error -= cycles_gained / output
    return np.array(errors)


@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_step_response_matches_linear_loop(plan, step):
    times, errors = step_response(plan, 22, 0.9, 10, 0, 1, 7, 1, step, 150)
    assert times[0] == 0.0 and times[1] == pytest.approx(T)
    expected = linear_step(plan, 300e6, 10, 7, step, 150)
    assert np.abs(errors - expected).max() < 0.02 * abs(step)


def fine_step(plan, step, cycles, dt):
    """The same loop by forward Euler on a fine time grid, for the first cycles after the move (band 22 at 0.9 V)."""
    c1, c2, r1 = plan.c1_f, plan.c2_f, plan.r1_ohm
    icp, delay, target, kvco = plan.pump_a[7], plan.reset_delay_s[1], 1e9, 300e6
    vctrl = vc1 = 0.9
    phase = (T - step) * target
    up, dn, reset_at, edges = True, False, None, []
    t = 0.0
    for k in range(round(cycles * T / dt)):
        if k and k % round(T / dt) == 0:
            up = True
            if dn and reset_at is None:
                reset_at = t + delay
        current = icp * (up - dn)
        frequency = target + kvco * (vctrl - 0.9)
        vctrl, vc1 = (vctrl + (current - (vctrl - vc1) / r1) / c2 * dt, vc1 + (vctrl - vc1) / (r1 * c1) * dt)
        if phase + frequency * dt >= 10 * (len(edges) + 1):
            edges.append(t + (10 * (len(edges) + 1) - phase) / frequency)
            dn = True
            if up and reset_at is None:
                reset_at = edges[-1] + delay
        phase += frequency * dt
        t += dt
        if reset_at is not None and t >= reset_at:
            up = dn = False
            reset_at = None
    return np.array(edges) - np.arange(len(edges)) * T


def test_step_response_matches_fine_steps(plan):
    times, errors = step_response(plan, 22, 0.9, 10, 0, 1, 7, 1, 300 * PS, 12)
    expected = fine_step(plan, 300 * PS, 12, 0.25 * PS)
    assert len(expected) >= 11
    assert errors[:11] == pytest.approx(expected[:11], abs=0.3 * PS)


def test_step_response_sign_and_final(plan):
    times, errors = step_response(plan, 22, 0.9, 10, 0, 1, 7, 1, 300 * PS, 400)
    assert errors[0] == pytest.approx(300 * PS, rel=0.01)
    assert np.all(np.diff(errors[:10]) < 0)
    assert errors.min() < -5 * PS
    assert abs(errors[-1]) < 1 * PS


# Closed loop

def second_order(plan, icp_over_n, kvco):
    """Bandwidth (Hz) and peaking (dB) of 1 + s/wz over 1 + s/wz + s^2/wn^2, from the textbook forms."""
    wn = math.sqrt(icp_over_n * kvco / plan.c1_f)
    zeta = plan.r1_ohm / 2 * math.sqrt(icp_over_n * kvco * plan.c1_f)
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return bandwidth / (2 * math.pi), 10 * math.log10(peak)


@pytest.mark.parametrize("code, ratio, kvco", [(0, 10, 100e6), (7, 10, 300e6), (2, 5, 40e6)])
def test_closed_loop_second_order(plan, code, ratio, kvco):
    plan.c2_f = 1e-17
    plan.fref_hz = 1e9
    bandwidth, peaking = second_order(plan, plan.pump_a[code] / ratio, kvco)
    assert bandwidth < plan.fref_hz / 100
    got_bandwidth, got_peaking = closed_loop(plan, ratio, code, kvco)
    assert got_bandwidth == pytest.approx(bandwidth, rel=0.03)
    assert got_peaking == pytest.approx(peaking, abs=0.1)


def test_continuous_loop_second_order(plan):
    plan.c2_f = 1e-17
    bandwidth, peaking = second_order(plan, plan.pump_a[0] / 10, 100e6)
    got_bandwidth, got_peaking = continuous_loop(plan, 10, 0, 100e6)
    assert got_bandwidth == pytest.approx(bandwidth, rel=1e-3)
    assert got_peaking == pytest.approx(peaking, abs=1e-3)


def test_closed_loop_plan(plan):
    # The plan's continuous-time loop: 2.9 MHz and 0.84 dB with Kvco 300 MHz/V
    for ratio, code in ((5, 2), (10, 7)):
        bandwidth, peaking = closed_loop(plan, ratio, code, 300e6)
        assert bandwidth == pytest.approx(2.9e6, rel=0.05)
        assert peaking == pytest.approx(0.84, abs=0.05)
        continuous = continuous_loop(plan, ratio, code, 300e6)
        assert continuous[0] == pytest.approx(2.9e6, rel=0.01)
        assert continuous[1] == pytest.approx(0.84, abs=0.005)
        assert bandwidth == pytest.approx(continuous[0], rel=0.03)
    low, _ = closed_loop(plan, 5 + 31 / 63, 2, 300e6)
    high, _ = closed_loop(plan, 5 + 32 / 63, 3, 300e6)
    assert high / low == pytest.approx(19.8 / 16.5 * (5 + 31 / 63) / (5 + 32 / 63), rel=0.05)


def test_closed_loop_unstable(plan):
    with pytest.raises(ModelError, match="unstable"):
        closed_loop(plan, 5, 7, 1e12)


# Fractional spur

def half_ripple(plan, ratio, code):
    """F/M = 1/2: the divider edge alternates a quarter ring period late and early, so the pump's charge alternates.

    Returns the times and the vctrl ripple over the reference period after a positive charge; the next period holds
    the same ripple negated.
    """
    c1, c2, r1 = plan.c1_f, plan.c2_f, plan.r1_ohm
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    charge = plan.pump_a[code] * T / (4 * ratio)
    kick = charge / c2 / (1 + math.exp(-T / tau))
    t = np.linspace(0, T, 20001)
    return t, charge / (2 * total) + c1 / total * kick * np.exp(-t / tau)


def spur_estimate(plan, kvco, ratio, code):
    t, half = half_ripple(plan, ratio, code)
    # Frequency deviation is +half then -half, so its fundamental at fref/2 has amplitude 4/(2T) * |integral|
    fundamental = kvco * 4 / (2 * T) * abs(np.trapezoid(half * np.exp(-1j * math.pi * t / T), t))
    beta = fundamental / (1 / (2 * T))
    return 20 * math.log10(beta / 2)


def test_frac_spur(plan):
    estimate = spur_estimate(plan, 300e6, 5.5, 3)
    assert -40 < estimate < -30
    assert frac_spur_dbc(plan, 6, 5, 1, 2, 3) == pytest.approx(estimate, abs=0.5)


def test_frac_spur_needs_a_fraction(plan):
    with pytest.raises(ValueError, match="no fractional spur"):
        frac_spur_dbc(plan, 6, 5, 0, 2, 3)
    with pytest.raises(ModelError, match="does not reach"):
        frac_spur_dbc(plan, 31, 5, 1, 2, 3)


def test_pattern_jitter(plan):
    # The phase climbs over one reference period and falls back over the next
    t, half = half_ripple(plan, 5.5, 3)
    estimate = 300e6 * np.trapezoid(half, t) / 550e6
    assert pattern_jitter_s(plan, 6, 5, 1, 2, 3) == pytest.approx(estimate, rel=0.05)
    assert pattern_jitter_s(plan, 6, 5, 0, 1, 2) < 1e-15
    assert 0.5 / 501.6e6 < pattern_jitter_s(plan, 6, 5, 1, 63, 2) < 1 / 501.6e6


def test_monitor_hysteresis():
    p = Params.from_json(Path(__file__).parent / "cases" / "logic_tt.json")
    assert (p.preset_v["lo"], p.preset_v["hi"]) == (0.5, 1.3)
    loop = Loop(p)
    flags = []
    for vctrl in (0.9, 0.51, 0.499, 0.51, 0.519, 0.521, 1.29, 1.301, 1.29, 1.281, 1.279):
        loop.vctrl = vctrl
        flags.append(loop.monitor())
    assert flags == [(False, False), (False, False), (True, False), (True, False), (True, False), (False, False),
                     (False, False), (False, True), (False, True), (False, True), (False, False)]


def test_one_band_round_trip(plan, tmp_path):
    single = Params.one_band("test", "tt", 1.8, 27.0, 1e8, [0.5, 1.3], plan.vctrl_v, plan.band_hz[3], plan.pump_a,
                             plan.r1_ohm, plan.c1_f, plan.c2_f, plan.reset_delay_s)
    assert single.bands == 1 and single.frequency(0, 0.9) == plan.frequency(3, 0.9)
    path = tmp_path / "one.json"
    single.to_json(path)
    assert Params.from_json(path) == single
    with pytest.raises(ParamsError, match="no preset figures"):
        single.preset_level(0)
