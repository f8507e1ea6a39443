import math
import sys
from pathlib import Path

import numpy as np
import pytest

from quefrac.blockmeasure import fm_spur_dbc, tone_amplitude
from quefrac.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spur  # noqa: E402

F = 100e6
T = 1 / F
NS = 1e-9


def uneven_time(cycles, step=20e-12, seed=3):
    """Steps of 2 to 20 ps, as a transient's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 1.0, size=int(2 * cycles * T / step)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles * T + 1e-12]


# Tone amplitude

def test_tone_amplitude_sine():
    time = uneven_time(12)
    value = 0.9 + 1e-3 * np.sin(2 * np.pi * F * time + 0.3)
    amplitude, drift = tone_amplitude(time, value, F, 2 * T, 8)
    assert amplitude == pytest.approx(1e-3, rel=1e-4)
    # V/s: under 0.1 nV a cycle
    assert abs(drift) < 1e-2


def test_tone_amplitude_ramp_and_harmonics():
    # a ramp of 10 uV a cycle and the second and tenth harmonics leave the fundamental alone
    time = uneven_time(12)
    value = (0.9 + 1e3 * time + 1e-3 * np.cos(2 * np.pi * F * time)
             + 5e-4 * np.sin(4 * np.pi * F * time) + 2e-4 * np.sin(20 * np.pi * F * time))
    amplitude, drift = tone_amplitude(time, value, F, 3 * T, 6)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert drift == pytest.approx(1e3, rel=1e-3)


def test_tone_amplitude_pulse_train():
    # a pulse of height h and width w a period: fundamental 2 h / pi sin(pi w / T)
    height, width = 2e-3, 300e-12
    edge = 1e-12
    points = []
    for k in range(10):
        start = k * T + 5 * NS
        points += [(start, 0.0), (start + edge, height), (start + width, height), (start + width + edge, 0.0)]
    time = np.array([0.0] + [p[0] for p in points] + [10 * T])
    value = np.array([0.0] + [p[1] for p in points] + [0.0])
    amplitude, _ = tone_amplitude(time, value, F, T, 8, points=1 << 16)
    assert amplitude == pytest.approx(2 * height / math.pi * math.sin(math.pi * width / T), rel=1e-4)


def test_tone_amplitude_short_record():
    time = uneven_time(5)
    with pytest.raises(MeasureError, match="does not hold"):
        tone_amplitude(time, np.sin(2 * np.pi * F * time), F, T, 8)


def test_tone_amplitude_one_cycle():
    time = uneven_time(5)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(2 * np.pi * F * time), F, T, 1)


# Spur from the tone

def test_fm_spur_known_values():
    # 300 MHz/V and 1 mV at 100 MHz: beta 1.5e-3, -56.48 dBc
    assert fm_spur_dbc(300e6, 1e-3, F) == pytest.approx(20 * math.log10(1.5e-3), abs=1e-9)
    assert fm_spur_dbc(300e6, 1e-3, F) == pytest.approx(-56.478, abs=1e-3)
    # 20 dB a decade of amplitude
    assert fm_spur_dbc(300e6, 1e-2, F) - fm_spur_dbc(300e6, 1e-3, F) == pytest.approx(20, abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude, frequency", [(0, 1e-3, F), (3e8, 0, F), (3e8, 1e-3, 0), (-3e8, 1e-3, F)])
def test_fm_spur_rejects(kvco, amplitude, frequency):
    with pytest.raises(MeasureError):
        fm_spur_dbc(kvco, amplitude, frequency)


# Charge a cycle

def test_cycle_charges():
    # 1 uA for 1 ns in each cycle and 1 nA throughout: 1 fC + 10 aC a cycle
    time = np.arange(0, 60 * NS, 5e-12)
    inside = ((time - spur.FIRST_EDGE) % T) < 1 * NS
    current = 1e-9 + 1e-6 * (inside & (time >= spur.FIRST_EDGE))
    charges = spur.cycle_charges(time, current, 1, 4)
    assert charges == pytest.approx([1.01e-15] * 4, rel=1e-3)
