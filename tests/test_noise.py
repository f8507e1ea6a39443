import math

import numpy as np
import pytest

from quefrac import phasenoise
from quefrac.measure import MeasureError

F0 = 1e9
T = 1 / F0
LOW, HIGH = 10e3, 50e6


# Integral over offset frequency

def grid(points=401):
    return np.logspace(math.log10(LOW), math.log10(HIGH), points)


def test_white_phase_noise_integral():
    # flat L of -100 dBc/Hz: sigma_phi^2 = 2 L (high - low)
    f = grid()
    level = 1e-10
    jitter = phasenoise.rms_jitter(f, np.full(f.size, level), LOW, HIGH, F0)
    assert jitter == pytest.approx(math.sqrt(2 * level * (HIGH - LOW)) / (2 * math.pi * F0), rel=1e-9)
    assert jitter == pytest.approx(15.92e-12, rel=1e-3)


def test_one_over_f_squared_integral():
    # L = L0 (1 MHz / f)^2 from 10 kHz to 50 MHz: 2 L0 (1 MHz)^2 (1/low - 1/high)
    f = grid(41)
    l0 = 10 ** (-105 / 10)
    l = l0 * (1e6 / f) ** 2
    expected = math.sqrt(2 * l0 * 1e12 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    assert phasenoise.rms_jitter(f, l, LOW, HIGH, F0) == pytest.approx(expected, rel=1e-9)
    # about 12.7 ps; a factor of 2 in the level would move it by 41%
    assert expected == pytest.approx(12.65e-12, rel=1e-3)


def test_integral_between_grid_points_and_one_over_f():
    f = np.array([1e3, 1e5, 1e8])
    s = 1e-8 / f
    # 1/f between points: s f ln(ratio)
    assert phasenoise.integrate(f, s, LOW, HIGH) == pytest.approx(1e-8 * math.log(HIGH / LOW), rel=1e-9)


def test_integral_refuses_bad_input():
    f = grid(11)
    with pytest.raises(MeasureError):
        phasenoise.integrate(f, np.zeros(f.size), LOW, HIGH)
    with pytest.raises(MeasureError):
        phasenoise.integrate(f, np.ones(f.size), 1e3, HIGH)
    with pytest.raises(MeasureError):
        phasenoise.integrate(f[::-1], np.ones(f.size), LOW, HIGH)
    with pytest.raises(MeasureError):
        phasenoise.rms_jitter(f, np.ones(f.size), LOW, HIGH, 0)


# Phase noise of a phase rate

def test_white_and_slow_rates():
    # a constant ISF h on a white current S: L = h^2 S / (2 (2 pi f)^2)
    h, s, f = 3e13, 1e-22, 1e6
    assert phasenoise.white_l(h ** 2 * s, f) == pytest.approx(h * h * s / (2 * (2 * math.pi * f) ** 2))
    assert phasenoise.slow_l(h * math.sqrt(s), f) == pytest.approx(phasenoise.white_l(h ** 2 * s, f))
    assert phasenoise.dbc(1e-10) == pytest.approx(-100)


# Impulse sensitivity from kicks

NODES = ("a1", "c1", "a2", "c2", "a3", "c3")
CHARGE = 1e-15
SCALE = 5e13
# the a1 rising crossings, phase 0
ORIGIN = 0.123e-9


def synthetic_runs(isf, kicks, cycles=80, settle=None):
    """Crossings of a reference ring and a kicked one whose phase moves by isf(phase) * charge at each kick."""
    rng = np.random.default_rng(7)
    reference, kicked = {}, {}
    for n, node in enumerate(NODES):
        for e, edge in enumerate(("rise", "fall")):
            offset = (n / 6 + e / 2) * T + ORIGIN
            ref = offset + np.arange(cycles) * T
            shift = np.zeros(ref.size)
            for kick in kicks:
                phase = ((kick - ORIGIN) / T) % 1.0
                step = -isf(phase) * CHARGE * T / (2 * math.pi)
                after = ref > kick
                shift[after] += step
                if settle is not None:
                    shift[after] += settle * step * np.exp(-(ref[after] - kick) / 2e-9)
            # numerical noise of a fraction of a femtosecond
            reference[f"{node} {edge}"] = ref
            kicked[f"{node} {edge}"] = ref + shift + rng.normal(0, 0.1e-15, ref.size)
    return reference, kicked


def kick_plan(count=24):
    spacing = (2 + 13 / count) * T
    return [10e-9 + k * spacing for k in range(count)], spacing


def windows(times, spacing):
    return [(times[0] - T - 20e-12, times[0] - 20e-12)] + [(t + spacing - T, t + spacing - 20e-12) for t in times]


def measured_isf(isf, settle=None):
    times, spacing = kick_plan()
    reference, kicked = synthetic_runs(isf, times, settle=settle)
    crossings, shifts = phasenoise.paired_shifts(reference, kicked)
    steps = phasenoise.kick_increments(crossings, shifts, windows(times, spacing),
                                       lambda x: 0.03 * max(abs(x), 0.3 * CHARGE * SCALE * T / (2 * math.pi)))
    rises = ORIGIN + np.arange(80) * T
    phases = phasenoise.kick_phases(np.array(times), rises, T)
    return phases, phasenoise.isf(steps, CHARGE, T)


def test_sinusoidal_isf():
    phases, values = measured_isf(lambda p: SCALE * math.cos(2 * math.pi * p))
    assert phases.size == 24 and np.ptp(np.sort(phases)[1:] - np.sort(phases)[:-1]) < 1e-9
    dc, rms = phasenoise.isf_stats(phases, values)
    assert abs(dc) < 1e-3 * SCALE
    assert rms == pytest.approx(SCALE / math.sqrt(2), rel=1e-3)
    # sign: a positive ISF is a phase lead, so the crossings come earlier
    k = int(np.argmin(np.minimum(phases, 1 - phases)))
    assert values[k] == pytest.approx(SCALE, rel=1e-3)


def test_shifted_isf_dc():
    phases, values = measured_isf(lambda p: SCALE * (0.3 + math.cos(2 * math.pi * p)))
    dc, rms = phasenoise.isf_stats(phases, values)
    assert dc == pytest.approx(0.3 * SCALE, rel=2e-3)
    assert rms == pytest.approx(SCALE * math.sqrt(0.09 + 0.5), rel=1e-3)


def test_unsettled_kick_fails():
    # a tail as large as the kick, decaying with 2 ns, is still moving in the window
    with pytest.raises(MeasureError, match="not settled"):
        measured_isf(lambda p: SCALE * math.cos(2 * math.pi * p), settle=1.0)


def test_kick_pairing_refuses_mismatched_runs():
    reference, kicked = synthetic_runs(lambda p: 0.0, [])
    del kicked["a1 rise"]
    with pytest.raises(MeasureError):
        phasenoise.paired_shifts(reference, kicked)
    reference, kicked = synthetic_runs(lambda p: 0.0, [])
    kicked["c2 fall"] = kicked["c2 fall"] + 0.6 * T
    with pytest.raises(MeasureError):
        phasenoise.paired_shifts(reference, kicked)


def test_runs_that_differ_before_the_first_kick_fail():
    times, spacing = kick_plan()
    reference, kicked = synthetic_runs(lambda p: 0.0, times)
    kicked = {name: value + 5e-15 for name, value in kicked.items()}
    crossings, shifts = phasenoise.paired_shifts(reference, kicked)
    with pytest.raises(MeasureError, match="before the first kick"):
        phasenoise.kick_increments(crossings, shifts, windows(times, spacing), lambda x: 1e-15)
    # without a baseline the first window only sets the level
    steps = phasenoise.kick_increments(crossings, shifts, windows(times, spacing), lambda x: 1e-15, baseline=False)
    assert np.max(np.abs(steps)) < 1e-15


def test_periodic_interp_wraps():
    values = phasenoise.periodic_interp([0.1, 0.5, 0.9], [1.0, 5.0, 9.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([5.0, 7.0, 3.0])
    with pytest.raises(MeasureError):
        phasenoise.periodic_interp([0.2, 0.2], [1.0, 2.0], [0.1])


# ngspice's noise plot

def noise_file(tmp_path, rows, extra=None):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xa.m1", "onoise.m.xa.m1.1overf",
             "onoise.m.xa.m1.id", "onoise_r.xb.r0", "onoise_r.xb.r0_thermal", "onoise_spectrum"]
    lines = [" ".join(names)]
    for f, m1, m1f, r0 in rows:
        total = math.sqrt(m1 ** 2 + r0 ** 2)
        values = [f, f, 0.0, m1, m1f, math.sqrt(m1 ** 2 - m1f ** 2), r0, r0, total]
        if extra:
            values = extra(values)
        lines.append(" ".join(f"{v:.10e}" for v in values))
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_noise_splits_white_and_flicker(tmp_path):
    path = noise_file(tmp_path, [(1e4, 5e-12, 4e-12, 1e-12), (1e6, 3.1e-12, 0.4e-12, 1e-12)])
    record = phasenoise.read_noise(path)
    assert sorted(record.devices) == ["onoise.m.xa.m1", "onoise_r.xb.r0"]
    assert record.white("onoise.m.xa.m1") == pytest.approx([3e-12, math.sqrt(3.1e-12 ** 2 - 0.4e-12 ** 2)])
    assert record.flicker("onoise.m.xa.m1") == pytest.approx([4e-12, 0.4e-12])
    assert record.flicker("onoise_r.xb.r0") == pytest.approx([0.0, 0.0])


def test_read_noise_refuses_bad_records(tmp_path):
    def broken_sum(values):
        values[-1] *= 1.1
        return values

    with pytest.raises(MeasureError, match="add up"):
        phasenoise.read_noise(noise_file(tmp_path, [(1e4, 5e-12, 4e-12, 1e-12)], broken_sum))

    def nan(values):
        values[3] = float("nan")
        return values

    with pytest.raises(MeasureError, match="non-finite"):
        phasenoise.read_noise(noise_file(tmp_path, [(1e4, 5e-12, 4e-12, 1e-12)], nan))

    def negative(values):
        values[6] = -values[6]
        return values

    with pytest.raises(MeasureError, match="negative"):
        phasenoise.read_noise(noise_file(tmp_path, [(1e4, 5e-12, 4e-12, 1e-12)], negative))
    with pytest.raises(MeasureError):
        phasenoise.read_noise(tmp_path / "missing.txt")
    path = tmp_path / "short.txt"
    path.write_text("frequency onoise_spectrum\n1e4\n")
    with pytest.raises(MeasureError):
        phasenoise.read_noise(path)


def test_pair_sign_from_the_strongest_instant():
    a = np.array([1.0, 0.5, 0.0])
    c = np.array([0.0, 0.5, 2.0])
    # one source: |a + c| at the shared instant is |0.5 - 0.5| for opposite signs
    sign, rho = phasenoise.pair_sign(a, c, np.array([1.0, 0.0, 2.0]))
    assert sign == -1 and rho == pytest.approx(-1.0)
    sign, rho = phasenoise.pair_sign(a[::-1], c[::-1], np.array([2.0, 1.0, 1.0]))
    assert sign == 1 and rho == pytest.approx(1.0)
    # no shared instant: no sign to find
    assert phasenoise.pair_sign(np.array([1.0, 0.0]), np.array([0.0, 1.0]), np.array([1.0, 1.0])) == (1, 0.0)


# Edges

def test_edge_timing_psd():
    # 2 pA/rtHz white over a 50 ps window, 100 uA: sigma^2 = S w / (2 I^2) an edge, 2 sigma^2 / fref
    psd = phasenoise.edge_timing_psd(np.array([2e-12]), np.array([0.0]), 50e-12, 100e-6, 1e8)
    sigma2 = (2e-12) ** 2 * 50e-12 / (2 * (100e-6) ** 2)
    assert psd[0] == pytest.approx(2 * sigma2 / 1e8)
    slow = phasenoise.edge_timing_psd(np.array([0.0]), np.array([3e-12]), 50e-12, -100e-6, 1e8)
    assert slow[0] == pytest.approx((3e-12 * 50e-12 / 100e-6) ** 2)
    with pytest.raises(MeasureError):
        phasenoise.edge_timing_psd(np.array([1e-12]), np.array([0.0]), 50e-12, 0.0, 1e8)


def test_switching_instants_of_a_chain():
    time = np.arange(0, 2e-9, 1e-12)
    # stage 1 rises from 0.2 to 0.4 ns, stage 2 falls from 0.5 to 0.8 ns, each a ramp on flat levels
    first = np.clip((time - 0.2e-9) / 0.2e-9, 0, 1) * 1.8
    second = 1.8 - np.clip((time - 0.5e-9) / 0.3e-9, 0, 1) * 1.8
    found = phasenoise.switching_instants(time, [first, second], 1.5e-9)
    (c1, w1, s1), (c2, w2, s2) = found
    assert c1 == pytest.approx(0.3e-9, abs=1e-13) and w1 == pytest.approx(0.1e-9, abs=2e-12)
    assert c2 == pytest.approx(0.65e-9, abs=1e-13) and w2 == pytest.approx(0.15e-9, abs=2e-12)
    assert s1 == pytest.approx(9e9, rel=1e-6) and s2 == pytest.approx(-6e9, rel=1e-6)
    # the second stage must cross before the final time
    with pytest.raises(MeasureError):
        phasenoise.switching_instants(time, [first, second], 0.6e-9)


# The bench's kick plan

def test_kick_plan_phases_and_windows():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise

    plan = noise.KickPlan(T)
    phases = np.sort(np.mod(np.array(plan.ring) / T, 1.0))
    # the kicks fall on KICKS even phases
    assert np.allclose(np.diff(phases), 1 / noise.KICKS)
    windows = plan.windows(plan.ring, plan.spacing)
    assert windows[0][1] < plan.ring[0]
    for kick, following, (start, stop) in zip(plan.ring, list(plan.ring[1:]) + [plan.stop], windows[1:]):
        assert kick + noise.KICK_WIDTH < start < stop < following
    assert plan.linear == plan.ring[:noise.LINEAR_KICKS]


def test_line_phase_noise_from_frequency_noise():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise

    # one device's frequency noise of 3 and 5 Hz/rtHz at two instants: a power mean of 17 Hz^2/Hz, so
    # L(f) = 17 / (2 f^2); a second device twice as strong in power at one instant only
    sweep = np.array([1e4, 1e6, 1e8])
    records = [phasenoise.NoiseRecord(sweep, sweep * 0, {"d1": (np.full(3, 3.0), np.zeros(3)),
                                                         "d2": (np.full(3, 0.0), np.zeros(3))}),
               phasenoise.NoiseRecord(sweep, sweep * 0, {"d1": (np.full(3, 5.0), np.zeros(3)),
                                                         "d2": (np.full(3, 6.0), np.zeros(3))})]
    at = np.array([1e5, 1e6])
    l, densities = noise.line_phase_noise(records, at)
    assert np.allclose(densities["d1"], 17.0) and np.allclose(densities["d2"], 18.0)
    assert np.allclose(l, 35.0 / (2 * at ** 2), rtol=1e-9)
