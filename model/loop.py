"""Time-domain loop: PFD, pump and filter as charge difference to voltage, ring band curves, divider, preset driver,
vctrl monitor."""

import math
from dataclasses import dataclass

# Floor on the ring frequency, so an extrapolated band curve never stalls the phase integral
RING_FLOOR_HZ = 1e6
EDGE_TOLERANCE_S = 1e-15
# the vctrl monitor's hysteresis, the plan's figure
MONITOR_HYSTERESIS_V = 0.02


class ModelError(Exception):
    """A loop the model cannot evaluate."""


@dataclass
class Controls:
    band: int = 0
    code: int = 0
    delay: int = 1
    preset: bool = True
    psel: int = 0
    n: int = 10
    ovf: int = 0
    pump: bool = True
    fast: bool = True


class Accumulator:
    """First-order accumulator of modulus m, as in rtl/accumulator.sv: ovf when the residue reaches m - f."""

    def __init__(self, f, m):
        if m < 1 or not 0 <= f < m:
            raise ValueError(f"fraction {f}/{m} needs 0 <= F < M")
        self.f = f
        self.m = m
        self.residue = 0

    def step(self):
        overflow = self.f != 0 and self.residue >= self.m - self.f
        self.residue = self.residue - (self.m - self.f) if overflow else self.residue + self.f
        return int(overflow)


class Loop:
    """The loop's state between reference edges.

    The filter state moves exactly for each interval of constant pump current (Q = C1 vc1 + C2 vctrl grows with
    the current, vctrl - vc1 relaxes with R1 C1 C2 / (C1 + C2)). Within an interval the band curve is taken as the
    straight line through its values at the interval's two ends, so the ring's phase integral is closed form.

    The ring's fixed current follows its filtered line: `line` is the share of the settled current that the line
    gives, relaxing to 1 with the bypassed time constant while `fast` is high and the filtered one while it is low.
    The fixed path carries line_share of the ring's frequency, so the band curve is scaled by
    1 - line_share (1 - line). A loop made with line = 0 starts from power-up.
    """

    def __init__(self, p, vctrl=None, line=1.0):
        self.params = p
        start = p.vmid if vctrl is None else float(vctrl)
        self.vctrl = start
        self.vc1 = start
        self.line = float(line)
        if self.line != 1.0:
            p.line_tau(True)
        self.temperature_k = 0.0
        self.ring_scale = 1.0
        self.time = None
        self.ring_cycles = 0.0

        self._controls = Controls()
        self._count = 0.0
        self._opened = None
        self._ovf = 0
        self._up = False
        self._dn = False
        self._reset_at = None

        self._tau = p.r1_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        self._preset_tau = [p.preset_tau(psel) for psel in range(4)] if p.preset_v else None
        self.max_ring_hz = self.frequency
        self.vc_low = False
        self.vc_high = False

    @property
    def frequency(self):
        return self._ring(self.vctrl)[0]

    def step(self, t_ref, controls):
        """Advance one reference period from the rising reference edge at t_ref; returns the div edge times.

        Edges in a gap since the last step, if t_ref comes later than the last step's end, come first.
        """
        edges = self._reference_edge(t_ref, controls)
        return edges + self._advance(t_ref + 1.0 / self.params.fref_hz, controls)

    def monitor(self):
        """The vctrl monitor's vc_low and vc_high: vctrl past vlo or vhi, released the hysteresis back inside."""
        p = self.params
        low, high = p.preset_level(1), p.preset_level(2)  # vlo, vhi
        self.vc_low = self.vctrl < low + (MONITOR_HYSTERESIS_V if self.vc_low else 0.0)
        self.vc_high = self.vctrl > high - (MONITOR_HYSTERESIS_V if self.vc_high else 0.0)
        return self.vc_low, self.vc_high

    def start_in_lock(self, t_ref, controls):
        """Start at t_ref as if a divider edge had just come, so the reference edge there leaves no net charge."""
        self.time = t_ref
        self._controls = controls
        self._count = 0.0
        self._opened = t_ref
        self._up = False
        self._dn = True
        self._reset_at = None

    # Reference edge

    def _reference_edge(self, t_ref, controls):
        p = self.params
        p.pump_current(controls.code)
        if controls.preset:
            p.preset_level(controls.psel)
        p._curve(controls.band, self.vctrl)
        if controls.n + controls.ovf < 1:
            raise ValueError(f"divider modulus {controls.n} + {controls.ovf} is below 1")

        edges = []
        if self.time is None or abs(t_ref - self.time) <= EDGE_TOLERANCE_S:
            self.time = t_ref
        elif t_ref < self.time:
            raise ValueError(f"reference edge at {t_ref:.6e} s is before the loop's time {self.time:.6e} s")
        else:
            edges = self._advance(t_ref, self._controls)
        self._controls = controls

        # The accumulator moves ovf on the falling reference edge, so a divider period opened since then loads this ovf
        if self._opened is None or self._opened >= t_ref - 0.5 / p.fref_hz:
            self._ovf = controls.ovf

        self._up = True
        if self._dn and self._reset_at is None:
            self._reset_at = self.time + p.reset_delay(controls.delay)
        return edges

    # Intervals of constant pump current

    def _advance(self, t_stop, controls):
        p = self.params
        edges = []
        while True:
            modulus = controls.n + self._ovf
            if self._count >= modulus:
                self._divider_edge(controls, edges)
                continue
            if self.time >= t_stop:
                break

            end = t_stop if self._reset_at is None else max(min(t_stop, self._reset_at), self.time)
            # While the line settles, an interval is at most half its time constant, and the line is held at its
            # mean over the interval.
            if self.line != 1.0:
                end = min(end, self.time + 0.5 * p.line_tau(controls.fast))
            span = end - self.time
            path = self._path(controls)
            f0, slope, drop = self._rates(path, span, controls)
            need = (modulus - self._count) * drop
            total = _phase(path[0], f0, slope, span)
            if total > need:
                split = _solve(path[0], f0, slope, need, span)
                # once more with the line's mean over the part up to the edge
                if self.line != 1.0:
                    f0, slope, _ = self._rates(path, split, controls)
                    split = _solve(path[0], f0, slope, need, span)
                self._move(path, split, need, controls)
                self._count = float(modulus)
                continue

            self._move(path, span, total, controls)
            self.time = end
            self._count += total / drop
            if self._reset_at is not None and self._reset_at <= self.time:
                self._up = self._dn = False
                self._reset_at = None
        return edges

    def _rates(self, path, span, controls):
        """Ring frequency at the interval's start, its slope along vctrl's path and the divider's drop count."""
        p = self.params
        line = self._line_mean(controls, span)
        vctrl_end = _value(path[0], span)
        f0, slope0 = self._ring(self.vctrl, line)
        f1, _ = self._ring(vctrl_end, line)
        change = vctrl_end - self.vctrl
        slope = (f1 - f0) / change if abs(change) > 1e-12 else slope0
        self.max_ring_hz = max(self.max_ring_hz, f0, f1)
        # Above fmax the divider drops input pulses closer than 1/fmax, so it counts one in every `drop`
        drop = max(1, math.ceil(max(f0, f1) / p.divider_fmax_hz - 1e-12))
        return f0, slope, drop

    def _divider_edge(self, controls, edges):
        self._count = 0.0
        self._opened = self.time
        self._ovf = controls.ovf
        edges.append(self.time)
        self._dn = True
        if self._up and self._reset_at is None:
            self._reset_at = self.time + self.params.reset_delay(controls.delay)

    def _path(self, controls):
        """(a, b, c, tau) of v(t) = a + b t + c exp(-t / tau) for vctrl and for vc1 from the present state."""
        p = self.params
        if controls.preset:
            level = p.preset_level(controls.psel)
            tau = self._preset_tau[controls.psel]
            return (level, 0.0, self.vctrl - level, tau), (level, 0.0, self.vc1 - level, tau)

        current = 0.0
        if controls.pump:
            current = p.pump_current(controls.code) * (int(self._up) - int(self._dn))
        total = p.c1_f + p.c2_f
        charge = p.c1_f * self.vc1 + p.c2_f * self.vctrl
        difference = self.vctrl - self.vc1
        final = current * self._tau / p.c2_f
        slope = current / total
        vctrl = ((charge + p.c1_f * final) / total, slope, p.c1_f * (difference - final) / total, self._tau)
        vc1 = ((charge - p.c2_f * final) / total, slope, -p.c2_f * (difference - final) / total, self._tau)
        return vctrl, vc1

    def _move(self, path, span, cycles, controls):
        vdd = self.params.vdd
        self.vctrl = min(max(_value(path[0], span), 0.0), vdd)
        self.vc1 = min(max(_value(path[1], span), 0.0), vdd)
        self.line = self._line_after(controls, span)
        self.ring_cycles += cycles
        self.time += span

    def _line_after(self, controls, span):
        if self.line == 1.0:
            return 1.0
        line = 1.0 - (1.0 - self.line) * math.exp(-span / self.params.line_tau(controls.fast))
        return 1.0 if line > 1.0 - 1e-12 else line

    def _line_mean(self, controls, span):
        if self.line == 1.0 or span <= 0:
            return self.line
        tau = self.params.line_tau(controls.fast)
        return 1.0 - (1.0 - self.line) * tau / span * -math.expm1(-span / tau)

    def _ring(self, vctrl, line=None):
        p = self.params
        f, slope = p._curve(self._controls.band, vctrl)
        line = self.line if line is None else line
        factor = self.ring_scale * (1.0 + p.drift_per_k * self.temperature_k) * (1.0 - p.line_share * (1.0 - line))
        return max(f * factor, RING_FLOOR_HZ), slope * factor


def _value(path, t):
    a, b, c, tau = path
    return a + b * t + c * math.exp(-t / tau)


def _phase(path, f0, slope, t):
    """Ring cycles over [0, t] with f = f0 + slope (v(t) - v(0))."""
    _, b, c, tau = path
    return f0 * t + slope * (0.5 * b * t * t - c * (tau * math.expm1(-t / tau) + t))


def _solve(path, f0, slope, cycles, span):
    """Time within [0, span] at which the ring has run `cycles` cycles, by Newton's method."""
    _, b, c, tau = path
    t = min(cycles / f0, span)
    for _ in range(20):
        rate = max(f0 + slope * (b * t + c * math.expm1(-t / tau)), RING_FLOOR_HZ)
        step = (_phase(path, f0, slope, t) - cycles) / rate
        t = min(max(t - step, 0.0), span)
        if abs(step) < 1e-18:
            break
    return t
