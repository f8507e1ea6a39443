"""Loop figures from the model: phase-step response, closed-loop transfer and the fractional spur."""

import math

import numpy as np

from .loop import Accumulator, Controls, Loop, ModelError

# Cycles run before a fractional step, so the accumulator pattern has settled
FRACTIONAL_SETTLE_CYCLES = 400
SPUR_SETTLE_CYCLES = 3000
SPUR_RECORD_CYCLES = 2048
SPUR_SAMPLES_PER_CYCLE = 16
MINUS_3_DB = 20 * math.log10(math.sqrt(0.5))


def locked_controls(band, n, code, delay):
    return Controls(band=band, code=code, delay=delay, preset=False, psel=0, n=n, ovf=0, pump=True)


def step_response(p, band, vctrl, n, f, m, code, delay, phase_step_s, cycles):
    """Phase error t_div - t_ref at each reference edge after the reference moves phase_step_s earlier.

    The ring is scaled to run on target at vctrl in that band, and the loop starts in lock there. Time zero is the
    first reference edge after the move, so the first error is +phase_step_s, and the reference edges come every
    1/fref from there. A fractional ratio runs whole accumulator patterns, at least FRACTIONAL_SETTLE_CYCLES,
    before the move.
    """
    accumulator = Accumulator(f, m)
    ratio = n + f / m
    period = 1.0 / p.fref_hz
    loop = Loop(p, vctrl)
    loop.ring_scale = ratio * p.fref_hz / p.frequency(band, vctrl)
    controls = locked_controls(band, n, code, delay)

    # Whole accumulator patterns before the move, so the residue is zero there, as after a reset
    before = m * math.ceil(FRACTIONAL_SETTLE_CYCLES / m) if f else 1
    references = [k * period + phase_step_s for k in range(-before, 0)]
    references += [k * period for k in range(cycles)]
    loop.start_in_lock(references[0], controls)
    # The period ending at the move is short, so each step runs to the next reference edge
    dividers = []
    for k, t_ref in enumerate(references):
        controls.ovf = accumulator.step()
        loop._reference_edge(t_ref, controls)
        following = references[k + 1] if k + 1 < len(references) else t_ref + period
        dividers += loop._advance(following, controls)

    times = np.array(references[before:])
    dividers = np.array(dividers)
    if dividers.size == 0:
        raise ModelError("the divider gave no edge")
    j = np.clip(np.searchsorted(dividers, times), 1, max(dividers.size - 1, 1))
    before_edge = dividers[np.minimum(j - 1, dividers.size - 1)]
    after_edge = dividers[np.minimum(j, dividers.size - 1)]
    nearest = np.where(np.abs(before_edge - times) <= np.abs(after_edge - times), before_edge, after_edge)
    return times, nearest - times


def open_loop(p, ratio, code, kvco_hz_per_v, frequency_hz):
    """Sampled open-loop gain L(z) on the unit circle at frequency_hz.

    The pump's net charge Icp e_k is an impulse at each reference edge. The filter's vctrl response to a unit charge
    is (1 + (tz - tp)/tp exp(-t/tp)) / (C1 + C2), with tz = R1 C1 and tp = R1 C1 C2 / (C1 + C2); the ring integrates
    it and the divider turns ring cycles into time at the output, so a charge moves the later divider edges by
    Kvco / (N fref (C1 + C2)) (t + (tz - tp)(1 - exp(-t/tp))). L(z) is that response sampled at the reference
    edges (impulse invariance, exact for an impulse of charge).
    """
    period = 1.0 / p.fref_hz
    gain, tz, tp = _loop_constants(p, ratio, code, kvco_hz_per_v)
    a = math.exp(-period / tp)
    u = np.exp(-2j * np.pi * np.asarray(frequency_hz) * period)
    ramp = period * u / (1 - u) ** 2
    step = (tz - tp) * (1 - a) * u / ((1 - u) * (1 - a * u))
    return gain * (ramp + step)


def closed_loop(p, ratio, code, kvco_hz_per_v, delay=1):
    """Bandwidth (-3 dB) and peaking of the sampled loop's closed-loop phase transfer L / (1 + L), up to fref/2.

    The reset delay turns both pump currents on together, so it cancels in the net charge and does not enter.
    """
    p.reset_delay(delay)
    period = 1.0 / p.fref_hz
    gain, tz, tp = _loop_constants(p, ratio, code, kvco_hz_per_v)
    a = math.exp(-period / tp)
    slow = (tz - tp) * (1 - a)

    # (z - 1)^2 (z - a) + gain z ((T + slow) z - (T a + slow)) = 0
    characteristic = np.polyadd(np.polymul([1, -2, 1], [1, -a]),
                                gain * np.array([period + slow, -(period * a + slow), 0.0]))
    radius = max(abs(np.roots(characteristic)))
    if radius >= 1:
        raise ModelError(f"closed loop unstable at ratio {ratio:.4f}, Kvco {kvco_hz_per_v / 1e6:.0f} MHz/V "
                         f"(pole radius {radius:.3f})")

    return _bandwidth_and_peaking(p, lambda hz: open_loop(p, ratio, code, kvco_hz_per_v, hz))


def continuous_loop(p, ratio, code, kvco_hz_per_v):
    """Bandwidth and peaking of the continuous-time loop Icp Kvco Z(s) / (ratio s), for comparison."""
    gain, tz, tp = _loop_constants(p, ratio, code, kvco_hz_per_v)

    def gain_s(frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz)
        return gain * p.fref_hz * (1 + s * tz) / (s * s * (1 + s * tp))

    return _bandwidth_and_peaking(p, gain_s)


def _bandwidth_and_peaking(p, loop_gain):
    def magnitude_db(frequency_hz):
        gain = loop_gain(frequency_hz)
        return 20 * np.log10(np.abs(gain / (1 + gain)))

    frequencies = np.logspace(math.log10(p.fref_hz * 1e-5), math.log10(p.fref_hz / 2), 4000)
    response = magnitude_db(frequencies)
    peaking = float(max(response.max(), 0.0))
    below = np.flatnonzero(response < MINUS_3_DB)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB point between {frequencies[0]:.3g} Hz and fref/2")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if magnitude_db(middle) < MINUS_3_DB:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking


def _loop_constants(p, ratio, code, kvco_hz_per_v):
    if ratio <= 0 or kvco_hz_per_v <= 0:
        raise ValueError("ratio and Kvco must be positive")
    total = p.c1_f + p.c2_f
    gain = p.pump_current(code) * kvco_hz_per_v / (ratio * p.fref_hz * total)
    return gain, p.r1_ohm * p.c1_f, p.r1_ohm * p.c1_f * p.c2_f / total


def frac_spur_dbc(p, band, n, f, m, code, delay=1):
    """Largest fractional spur on the output, in dBc, from a settled time-domain run.

    At each offset k fref/M that is not a multiple of fref, the output phase's tone of peak deviation beta (rad)
    gives a sideband of 20 log10(beta / 2) dBc, the small-modulation value. The largest is returned.
    """
    if f == 0:
        raise ValueError("F = 0 has no fractional spur")
    phase, patterns = settled_output_phase(p, band, n, f, m, code, delay)
    amplitude = 2 * np.abs(np.fft.rfft(phase)) / phase.size
    bins = np.arange(amplitude.size)
    fractional = (bins % patterns == 0) & (bins % (patterns * m) != 0)
    beta = 2 * math.pi * amplitude[fractional].max()
    return 20 * math.log10(beta / 2)


def pattern_jitter_s(p, band, n, f, m, code, delay=1):
    """Peak-to-peak deviation of the output phase, in seconds at the output, from a settled time-domain run."""
    phase, _ = settled_output_phase(p, band, n, f, m, code, delay)
    return float(np.ptp(phase)) / ((n + f / m) * p.fref_hz)


def settled_output_phase(p, band, n, f, m, code, delay):
    """Output phase in ring cycles over a whole number of accumulator patterns, and that number.

    The loop starts in lock at the vctrl where the band curve gives the target, with the first-order accumulator,
    and runs SPUR_SETTLE_CYCLES. The output phase (ring cycles less target x time) is then sampled
    SPUR_SAMPLES_PER_CYCLE times a reference period over whole accumulator patterns, at least SPUR_RECORD_CYCLES
    periods, and its mean and straight-line trend are removed.
    """
    accumulator = Accumulator(f, m)
    ratio = n + f / m
    target = ratio * p.fref_hz
    vctrl = p.vctrl_for(band, target)
    if vctrl is None:
        raise ModelError(f"band {band} does not reach {target / 1e6:.2f} MHz inside the control window")
    period = 1.0 / p.fref_hz
    loop = Loop(p, vctrl)
    controls = locked_controls(band, n, code, delay)
    loop.start_in_lock(0.0, controls)

    for k in range(SPUR_SETTLE_CYCLES):
        controls.ovf = accumulator.step()
        loop.step(k * period, controls)

    patterns = math.ceil(SPUR_RECORD_CYCLES / m)
    samples = SPUR_SAMPLES_PER_CYCLE
    phase = np.empty(patterns * m * samples)
    times = np.empty_like(phase)
    for k in range(patterns * m):
        t_ref = (SPUR_SETTLE_CYCLES + k) * period
        controls.ovf = accumulator.step()
        loop._reference_edge(t_ref, controls)
        for j in range(samples):
            t = t_ref + (j + 1) * period / samples
            loop._advance(t, controls)
            times[k * samples + j] = t
            phase[k * samples + j] = loop.ring_cycles - target * t

    phase -= np.polyval(np.polyfit(times - times[0], phase, 1), times - times[0])
    return phase, patterns
