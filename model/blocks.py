"""Block figures of one corner, as the loop model reads them."""

from __future__ import annotations

import json
import math
import numbers
from bisect import bisect_right
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8
CODES = 32
MIN_BAND_POINTS = 4
MIN_FREQ_HZ = 1e6


# checks

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _not_negative(value, name):
    value = _number(value, name)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def _text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{name} must be a non-empty string")
    return value


def _numbers(values, name, length=None, min_length=1):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{name} must be a list of numbers")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} has {len(values)} entries, {length} needed")
    if len(values) < min_length:
        raise ValueError(f"{name} has {len(values)} entries, at least {min_length} needed")
    return tuple(_number(value, f"{name}[{i}]") for i, value in enumerate(values))


def _rising(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name} must increase from point to point")
    return values


def _fields(d, name, required, optional=()):
    if not isinstance(d, dict):
        raise ValueError(f"{name} must be an object")
    missing = [key for key in required if key not in d]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    unknown = [key for key in d if key not in required and key not in optional]
    if unknown:
        raise ValueError(f"{name} has unknown keys {', '.join(map(str, unknown))}")


# parts

@dataclass(frozen=True)
class FilterValues:
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float

    @classmethod
    def from_dict(cls, d):
        keys = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
        _fields(d, "filter", keys)
        return cls(**{key: _positive(d[key], f"filter.{key}") for key in keys})

    def to_dict(self):
        return {"r1_ohm": self.r1_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f,
                "r3_ohm": self.r3_ohm, "c3_f": self.c3_f}


@dataclass(frozen=True)
class BandTable:
    vctrl_v: tuple
    freq_hz: tuple

    @classmethod
    def from_dict(cls, d, name="band"):
        _fields(d, name, ("vctrl_v", "freq_hz"))
        vctrl = _rising(_numbers(d["vctrl_v"], f"{name}.vctrl_v", min_length=MIN_BAND_POINTS),
                        f"{name}.vctrl_v")
        freq = _numbers(d["freq_hz"], f"{name}.freq_hz", length=len(vctrl))
        for i, f in enumerate(freq):
            if f <= 0:
                raise ValueError(f"{name}.freq_hz[{i}] must be positive, got {f}")
        return cls(vctrl, freq)

    def to_dict(self):
        return {"vctrl_v": list(self.vctrl_v), "freq_hz": list(self.freq_hz)}


@dataclass(frozen=True)
class PumpTable:
    vctrl_v: tuple
    up_a: tuple
    dn_a: tuple

    @classmethod
    def from_dict(cls, d):
        _fields(d, "pump", ("vctrl_v", "up_a", "dn_a"))
        vctrl = _rising(_numbers(d["vctrl_v"], "pump.vctrl_v", min_length=2), "pump.vctrl_v")
        tables = []
        for side in ("up_a", "dn_a"):
            rows = d[side]
            if isinstance(rows, (str, bytes)) or not hasattr(rows, "__len__"):
                raise ValueError(f"pump.{side} must be a list of {CODES} lists")
            if len(rows) != CODES:
                raise ValueError(f"pump.{side} has {len(rows)} codes, {CODES} needed")
            tables.append(tuple(_numbers(row, f"pump.{side}[{code}]", length=len(vctrl))
                                for code, row in enumerate(rows)))
        return cls(vctrl, tables[0], tables[1])

    def to_dict(self):
        return {"vctrl_v": list(self.vctrl_v),
                "up_a": [list(row) for row in self.up_a],
                "dn_a": [list(row) for row in self.dn_a]}


@dataclass(frozen=True)
class Preset:
    voltage_v: float
    resistance_ohm: float

    @classmethod
    def from_dict(cls, d):
        _fields(d, "preset", ("voltage_v", "resistance_ohm"))
        return cls(_number(d["voltage_v"], "preset.voltage_v"),
                   _positive(d["resistance_ohm"], "preset.resistance_ohm"))

    def to_dict(self):
        return {"voltage_v": self.voltage_v, "resistance_ohm": self.resistance_ohm}


@dataclass(frozen=True)
class Drift:
    low: float
    high: float

    @classmethod
    def from_dict(cls, d):
        _fields(d, "drift", ("low", "high"))
        low, high = _number(d["low"], "drift.low"), _number(d["high"], "drift.high")
        if low > high:
            raise ValueError(f"drift.low {low} lies above drift.high {high}")
        return cls(low, high)

    def to_dict(self):
        return {"low": self.low, "high": self.high}


class BandCurve:
    """Ring frequency of one band against vctrl.

    A monotone cubic runs through the measured points, and outside them the curve goes on
    in a straight line with the end slope. It never falls below 1 MHz.
    """

    def __init__(self, vctrl_v, freq_hz):
        self.vctrl_v = np.asarray(vctrl_v, dtype=float)
        self.freq_hz = np.asarray(freq_hz, dtype=float)
        self.spline = PchipInterpolator(self.vctrl_v, self.freq_hz, extrapolate=False)
        self._slope = slope = self.spline.derivative()
        self.low_v, self.high_v = float(self.vctrl_v[0]), float(self.vctrl_v[-1])
        self.low_hz, self.high_hz = float(self.freq_hz[0]), float(self.freq_hz[-1])
        self.low_slope = float(slope(self.low_v))
        self.high_slope = float(slope(self.high_v))

        # piece coefficients for the scalar path (cubic in v - knot, highest power first)
        self._knots = [float(v) for v in self.vctrl_v]
        self._pieces = [tuple(float(c) for c in column) for column in self.spline.c.T]

    def at(self, v):
        """Frequency at one voltage (plain float, fast path of the plant)."""
        if v <= self.low_v:
            f = self.low_hz + self.low_slope * (v - self.low_v)
        elif v >= self.high_v:
            f = self.high_hz + self.high_slope * (v - self.high_v)
        else:
            k = bisect_right(self._knots, v) - 1
            d = v - self._knots[k]
            a, b, c, e = self._pieces[k]
            f = ((a * d + b) * d + c) * d + e
        return f if f > MIN_FREQ_HZ else MIN_FREQ_HZ

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low_v, self.high_v)
        f = self.spline(inside)
        f = np.where(v < self.low_v, self.low_hz + self.low_slope * (v - self.low_v), f)
        f = np.where(v > self.high_v, self.high_hz + self.high_slope * (v - self.high_v), f)
        f = np.maximum(f, MIN_FREQ_HZ)
        return float(f) if f.ndim == 0 else f

    def slope(self, v):
        """df/dvctrl in Hz/V (zero where the 1 MHz floor holds)."""
        v = float(v)
        if self.at(v) <= MIN_FREQ_HZ:
            return 0.0
        if v < self.low_v:
            return self.low_slope
        if v > self.high_v:
            return self.high_slope
        return float(self._slope(v))

    def voltage(self, f_hz):
        """Lowest vctrl at which the curve reaches f_hz."""
        f_hz = _positive(f_hz, "frequency")
        knots = self._knots
        if f_hz <= self.at(knots[0]):
            if self.low_slope <= 0:
                raise ValueError(f"{f_hz:.6g} Hz lies below the band")
            return self.low_v + (f_hz - self.low_hz) / self.low_slope
        for a, b in zip(knots, knots[1:]):
            if (self.at(a) - f_hz) * (self.at(b) - f_hz) <= 0:
                return _root(lambda v: self.at(v) - f_hz, a, b)
        if self.high_slope <= 0:
            raise ValueError(f"{f_hz:.6g} Hz lies above the band")
        return self.high_v + (f_hz - self.high_hz) / self.high_slope


def _root(function, low, high):
    from scipy.optimize import brentq
    return float(brentq(function, low, high, xtol=1e-15, rtol=1e-15))


# block figures

TOP_KEYS = ("generator", "corner", "vdd_v", "temp_c", "rscale", "cscale", "fref_hz", "filter",
            "bands", "pump", "window_v", "reset_pulse_s", "sampler_offset_s", "sampler_code",
            "sampler_vctrl_v", "divider_latency_s", "preset")


@dataclass(frozen=True)
class Blocks:
    generator: str
    corner: str
    vdd_v: float
    temp_c: float
    rscale: float
    cscale: float
    fref_hz: float
    filter: FilterValues
    bands: tuple
    pump: PumpTable
    window_v: tuple
    reset_pulse_s: float
    sampler_offset_s: float
    sampler_code: int
    sampler_vctrl_v: float
    divider_latency_s: float
    preset: Preset
    drift: Drift | None = None

    @classmethod
    def from_dict(cls, d):
        _fields(d, "block figures", TOP_KEYS, ("drift",))

        bands = d["bands"]
        if isinstance(bands, (str, bytes, dict)) or not hasattr(bands, "__len__"):
            raise ValueError("bands must be a list")
        if len(bands) != BANDS:
            raise ValueError(f"bands has {len(bands)} entries, {BANDS} needed")
        bands = tuple(BandTable.from_dict(band, f"bands[{i}]") for i, band in enumerate(bands))

        window = _rising(_numbers(d["window_v"], "window_v", length=2), "window_v")
        for i, band in enumerate(bands):
            if band.vctrl_v[0] > window[0] or band.vctrl_v[-1] < window[1]:
                raise ValueError(f"bands[{i}] does not span the pump window {window}")

        blocks = cls(
            generator=_text(d["generator"], "generator"),
            corner=_text(d["corner"], "corner"),
            vdd_v=_positive(d["vdd_v"], "vdd_v"),
            temp_c=_number(d["temp_c"], "temp_c"),
            rscale=_positive(d["rscale"], "rscale"),
            cscale=_positive(d["cscale"], "cscale"),
            fref_hz=_positive(d["fref_hz"], "fref_hz"),
            filter=FilterValues.from_dict(d["filter"]),
            bands=bands,
            pump=PumpTable.from_dict(d["pump"]),
            window_v=window,
            reset_pulse_s=_not_negative(d["reset_pulse_s"], "reset_pulse_s"),
            sampler_offset_s=_number(d["sampler_offset_s"], "sampler_offset_s"),
            sampler_code=_integer(d["sampler_code"], "sampler_code", 0, CODES - 1),
            sampler_vctrl_v=_number(d["sampler_vctrl_v"], "sampler_vctrl_v"),
            divider_latency_s=_not_negative(d["divider_latency_s"], "divider_latency_s"),
            preset=Preset.from_dict(d["preset"]),
            drift=Drift.from_dict(d["drift"]) if "drift" in d else None,
        )
        return blocks

    @classmethod
    def from_run(cls, generator, corner, fref_hz, filter_values, band, pump, reset_pulse_s,
                 divider_latency_s, sampler_vctrl_v):
        """Figures of the one band and one trim code a loop run locks at.

        band is a dict (vctrl_v, freq_hz) and pump a dict (vctrl_v, up_a, dn_a) with one row
        of currents. Both are repeated over every band and code, so the plant gives the same
        ring and pump whatever band or code it is set to. A loop run measures no sampler and
        no preset, so the sampler is placed at the zero-charge phase of sampler_vctrl_v, the
        preset is left out and window_v is the span of the band.
        """
        table = BandTable.from_dict(band, "band")
        rows = {side: [list(pump[side])] * CODES for side in ("up_a", "dn_a")}
        # from_dict checks a preset too, so we give it a stand-in and then drop it.
        blocks = cls.from_dict({
            "generator": generator, "corner": corner["name"], "vdd_v": corner["vdd"],
            "temp_c": corner["temp"], "rscale": corner["rscale"], "cscale": corner["cscale"],
            "fref_hz": fref_hz, "filter": dict(filter_values),
            "bands": [table.to_dict()] * BANDS,
            "pump": {"vctrl_v": pump["vctrl_v"], **rows},
            "window_v": [table.vctrl_v[0], table.vctrl_v[-1]],
            "reset_pulse_s": reset_pulse_s, "sampler_offset_s": 0.0, "sampler_code": 0,
            "sampler_vctrl_v": sampler_vctrl_v, "divider_latency_s": divider_latency_s,
            "preset": {"voltage_v": sampler_vctrl_v, "resistance_ohm": 1.0},
        })
        return replace(blocks, preset=None)

    def to_dict(self):
        d = {
            "generator": self.generator, "corner": self.corner, "vdd_v": self.vdd_v,
            "temp_c": self.temp_c, "rscale": self.rscale, "cscale": self.cscale,
            "fref_hz": self.fref_hz, "filter": self.filter.to_dict(),
            "bands": [band.to_dict() for band in self.bands], "pump": self.pump.to_dict(),
            "window_v": list(self.window_v), "reset_pulse_s": self.reset_pulse_s,
            "sampler_offset_s": self.sampler_offset_s, "sampler_code": self.sampler_code,
            "sampler_vctrl_v": self.sampler_vctrl_v, "divider_latency_s": self.divider_latency_s,
            "preset": self.preset.to_dict(),
        }
        if self.drift is not None:
            d["drift"] = self.drift.to_dict()
        return d

    @classmethod
    def load(cls, path):
        try:
            d = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        try:
            return cls.from_dict(d)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def save(self, path):
        Path(path).write_text(dumps(self.to_dict()))

    # derived figures

    @property
    def tref_s(self):
        return 1.0 / self.fref_hz

    @cached_property
    def _curves(self):
        return tuple(BandCurve(band.vctrl_v, band.freq_hz) for band in self.bands)

    def band_curve(self, band):
        """Ring frequency of a band as a callable of vctrl."""
        return self._curves[_integer(band, "band", 0, BANDS - 1)]

    @cached_property
    def _pump_rows(self):
        grid = [float(v) for v in self.pump.vctrl_v]
        return grid, self.pump.up_a, self.pump.dn_a

    def up_current(self, code, v):
        """Current into the filter with up on, at a trim code and output voltage.

        Above the measured grid the source runs out of headroom, so its current falls
        linearly to zero at the supply.
        """
        grid, up, _ = self._pump_rows
        row = up[_integer(code, "trim code", 0, CODES - 1)]
        current = _interp(grid, row, v)
        return current * _headroom(v, grid[-1], self.vdd_v)

    def dn_current(self, code, v):
        """Current out of the filter with dn on, at a trim code and output voltage.

        Below the measured grid the sink's current falls linearly to zero at ground.
        """
        grid, _, dn = self._pump_rows
        row = dn[_integer(code, "trim code", 0, CODES - 1)]
        current = _interp(grid, row, v)
        return current * _headroom(v, grid[0], 0.0)


def _headroom(v, edge, rail):
    """1 inside the grid, falling linearly from its edge to 0 at the rail."""
    share = np.clip((np.asarray(v, dtype=float) - rail) / (edge - rail), 0.0, 1.0)
    return float(share) if share.ndim == 0 else share


def _interp(grid, values, v):
    if isinstance(v, float):
        if v <= grid[0]:
            return values[0]
        if v >= grid[-1]:
            return values[-1]
        k = bisect_right(grid, v) - 1
        w = (v - grid[k]) / (grid[k + 1] - grid[k])
        return values[k] + w * (values[k + 1] - values[k])
    result = np.interp(v, grid, values)
    return float(result) if np.ndim(result) == 0 else result


def dumps(d):
    """JSON text with one line a key and one line a pump row, so diffs stay readable."""
    lines = []
    for key, value in d.items():
        if key == "pump":
            rows = [f'  "vctrl_v": {json.dumps(value["vctrl_v"])}']
            for side in ("up_a", "dn_a"):
                table = ",\n   ".join(json.dumps(row) for row in value[side])
                rows.append(f'  "{side}": [\n   {table}]')
            lines.append('"pump": {\n' + ",\n".join(rows) + "}")
        elif key == "bands":
            table = ",\n  ".join(json.dumps(band) for band in value)
            lines.append(f'"bands": [\n  {table}]')
        else:
            lines.append(f"{json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"
