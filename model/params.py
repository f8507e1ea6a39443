"""Block figures of one corner, as the model reads them."""

import bisect
import json
import math
import operator
from dataclasses import dataclass
from pathlib import Path

# The preset driver's settling time is taken from the farther supply rail to within 10 mV of the level.
PRESET_TOLERANCE_V = 0.01
PSEL_LEVELS = ("mid", "lo", "hi", "mid")


class ParamsError(ValueError):
    """A parameter file that is missing or does not hold the model's figures."""


@dataclass
class Params:
    source: str
    corner: str
    vdd: float
    temp_c: float
    fref_hz: float
    window_v: list
    vctrl_v: list
    band_hz: list
    drift_per_k: float
    pump_a: list
    r1_ohm: float
    c1_f: float
    c2_f: float
    reset_delay_s: list
    preset_v: dict
    preset_settle_s: dict
    divider_fmax_hz: float
    line_tau_s: list
    line_share: float

    def __post_init__(self):
        self._check()

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParamsError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: top level is {type(data).__name__}, not an object")
        names = set(cls.__dataclass_fields__)
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing:
            raise ParamsError(f"{path}: missing {', '.join(missing)}")
        if unknown:
            raise ParamsError(f"{path}: unknown {', '.join(unknown)}")
        try:
            return cls(**data)
        except ParamsError as error:
            raise ParamsError(f"{path}: {error}") from None

    @classmethod
    def one_band(cls, source, corner, vdd, temp_c, fref_hz, window_v, vctrl_v, curve, pump_a, r1_ohm, c1_f, c2_f,
                 reset_delay_s):
        """Figures for a step response or the open loop alone: one band curve, as band 0, no drift, no preset
        figures, a divider that never drops a pulse and the fixed-current line settled."""
        return cls(source=source, corner=corner, vdd=vdd, temp_c=temp_c, fref_hz=fref_hz, window_v=list(window_v),
                   vctrl_v=list(vctrl_v), band_hz=[list(curve)], drift_per_k=0.0, pump_a=list(pump_a), r1_ohm=r1_ohm,
                   c1_f=c1_f, c2_f=c2_f, reset_delay_s=list(reset_delay_s), preset_v={}, preset_settle_s={},
                   divider_fmax_hz=math.inf, line_tau_s=[], line_share=0.0)

    def to_json(self, path):
        lines = []
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            if name == "band_hz":
                rows = ",\n  ".join(json.dumps(row) for row in value)
                lines.append(f' "{name}": [\n  {rows}]')
            else:
                lines.append(f" {json.dumps(name)}: {json.dumps(value)}")
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @property
    def bands(self):
        return len(self.band_hz)

    def frequency(self, band, vctrl):
        """Ring frequency of a band at vctrl, linear between grid points and beyond the grid's ends."""
        f, _ = self._curve(band, vctrl)
        return f

    def kvco(self, band, vctrl):
        """Local slope of the band curve at vctrl (the grid segment holding it)."""
        _, slope = self._curve(band, vctrl)
        return slope

    def vctrl_for(self, band, frequency_hz):
        """vctrl where a band runs at frequency_hz, by the band curve, or None outside the control window."""
        low, high = self.window_v
        grid = [v for v in self.vctrl_v if low < v < high]
        points = [low, *grid, high]
        values = [self.frequency(band, v) for v in points]
        for k in range(len(points) - 1):
            f0, f1 = values[k], values[k + 1]
            if min(f0, f1) <= frequency_hz <= max(f0, f1) and f1 != f0:
                return points[k] + (frequency_hz - f0) * (points[k + 1] - points[k]) / (f1 - f0)
        return None

    def pump_current(self, code):
        return self.pump_a[_index(code, len(self.pump_a), "pump code")]

    def reset_delay(self, delay):
        return self.reset_delay_s[_index(delay, len(self.reset_delay_s), "delay")]

    @property
    def vmid(self):
        return self.preset_v["mid"] if self.preset_v else self.vdd / 2

    def preset_level(self, psel):
        name = PSEL_LEVELS[_index(psel, 4, "psel")]
        if not self.preset_v:
            raise ParamsError(f"{self.source}: no preset figures, so the preset driver cannot run")
        return self.preset_v[name]

    def preset_tau(self, psel):
        """Time constant of a first-order settling that meets the measured time to 10 mV from the farther rail."""
        name = PSEL_LEVELS[_index(psel, 4, "psel")]
        level = self.preset_level(psel)
        start = max(level, self.vdd - level)
        return self.preset_settle_s[name] / math.log(start / PRESET_TOLERANCE_V)

    def line_tau(self, fast):
        """Time constant of the ring's fixed-current line, its filter bypassed while fast is high."""
        if not self.line_tau_s:
            raise ParamsError(f"{self.source}: no line figures, so the fixed path's settling cannot run")
        return self.line_tau_s[0 if fast else 1]

    def _curve(self, band, vctrl):
        curve = self.band_hz[_index(band, self.bands, "band")]
        grid = self.vctrl_v
        k = min(max(bisect.bisect_right(grid, vctrl) - 1, 0), len(grid) - 2)
        slope = (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k])
        return curve[k] + slope * (vctrl - grid[k]), slope

    def _check(self):
        if not isinstance(self.source, str) or not self.source.strip():
            raise ParamsError("source must name what made these figures")
        if not isinstance(self.corner, str):
            raise ParamsError("corner must be a string")
        for name in ("vdd", "temp_c", "fref_hz", "drift_per_k", "r1_ohm", "c1_f", "c2_f"):
            _number(getattr(self, name), name)
        # An infinite fmax is a divider that never drops a pulse
        if self.divider_fmax_hz != math.inf:
            _number(self.divider_fmax_hz, "divider_fmax_hz")
        for name in ("vdd", "fref_hz", "r1_ohm", "c1_f", "c2_f", "divider_fmax_hz"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be positive, not {getattr(self, name)}")

        self.window_v = _numbers(self.window_v, "window_v", 2)
        if not self.window_v[0] < self.window_v[1]:
            raise ParamsError(f"window_v {self.window_v} must ascend")
        self.vctrl_v = _numbers(self.vctrl_v, "vctrl_v")
        if len(self.vctrl_v) < 2 or any(b <= a for a, b in zip(self.vctrl_v, self.vctrl_v[1:])):
            raise ParamsError("vctrl_v must ascend over at least two points")
        # Rounding of a grid built from the window's edges
        if self.vctrl_v[0] > self.window_v[0] + 1e-9 or self.vctrl_v[-1] < self.window_v[1] - 1e-9:
            raise ParamsError(f"vctrl_v {self.vctrl_v[0]} to {self.vctrl_v[-1]} V does not span window_v")

        if not isinstance(self.band_hz, list) or not self.band_hz:
            raise ParamsError("band_hz must list the band curves")
        if len(self.band_hz) & (len(self.band_hz) - 1):
            raise ParamsError(f"band_hz holds {len(self.band_hz)} bands, not a power of two")
        self.band_hz = [_numbers(curve, f"band_hz[{band}]", len(self.vctrl_v))
                        for band, curve in enumerate(self.band_hz)]
        for band, curve in enumerate(self.band_hz):
            if min(curve) <= 0:
                raise ParamsError(f"band_hz[{band}] holds a frequency that is not positive")

        self.pump_a = _numbers(self.pump_a, "pump_a", 8)
        self.reset_delay_s = _numbers(self.reset_delay_s, "reset_delay_s", 4)
        if min(self.pump_a) <= 0:
            raise ParamsError("pump_a must be positive")
        if min(self.reset_delay_s) < 0:
            raise ParamsError("reset_delay_s must not be negative")

        # Both preset tables empty: a file for runs without the preset driver
        for name in ("preset_v", "preset_settle_s"):
            table = getattr(self, name)
            if not isinstance(table, dict) or (set(table) != {"lo", "mid", "hi"} and (table or self.preset_v
                                                                                      or self.preset_settle_s)):
                raise ParamsError(f"{name} must hold exactly lo, mid and hi, or both preset tables be empty")
            for level, value in table.items():
                _number(value, f"{name}.{level}")
        for level, value in self.preset_v.items():
            if not PRESET_TOLERANCE_V < value < self.vdd - PRESET_TOLERANCE_V:
                raise ParamsError(f"preset_v.{level} = {value} V is not inside the supply")
        for level, value in self.preset_settle_s.items():
            if value <= 0:
                raise ParamsError(f"preset_settle_s.{level} must be positive")

        # An empty line_tau_s with no share: a file for runs whose fixed-current line is settled throughout
        self.line_share = _number(self.line_share, "line_share")
        if self.line_tau_s or self.line_share:
            self.line_tau_s = _numbers(self.line_tau_s, "line_tau_s", 2)
            if not 0 < self.line_tau_s[0] < self.line_tau_s[1]:
                raise ParamsError(f"line_tau_s {self.line_tau_s} must be bypassed then filtered, both positive and "
                                  "the bypassed one shorter")
            if not 0 < self.line_share < 1:
                raise ParamsError(f"line_share {self.line_share} must lie between 0 and 1")
        elif self.line_tau_s != []:
            raise ParamsError("line_tau_s must be a list")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, list):
        raise ParamsError(f"{name} must be a list, not {values!r}")
    if length is not None and len(values) != length:
        raise ParamsError(f"{name} holds {len(values)} values, not {length}")
    return [_number(value, f"{name}[{k}]") for k, value in enumerate(values)]


def _index(value, count, name):
    try:
        index = operator.index(value)
    except TypeError:
        index = None
    if isinstance(value, bool) or index is None or not 0 <= index < count:
        raise ValueError(f"{name} {value!r} is not in 0 to {count - 1}")
    return index
