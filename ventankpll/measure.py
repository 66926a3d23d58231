"""Measurements on ngspice results for the ventankpll benches.

Times are in seconds and frequencies in hertz unless a name says otherwise.
Every function raises MeasureError on input it cannot measure.
"""

import io
import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that cannot be measured (empty, too short, non-finite, unsorted or garbled)."""


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains nan or inf")
    return array


def _ascending(array, name):
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name} is not sorted ascending")
    return array


def _waveform(t, v, t_name="t", v_name="v"):
    t = _ascending(_vector(t, t_name, minimum=2), t_name)
    v = _vector(v, v_name, minimum=2)
    if t.size != v.size:
        raise MeasureError(f"{t_name} has {t.size} samples but {v_name} has {v.size}")
    if t[-1] <= t[0]:
        raise MeasureError(f"{t_name} spans no time")
    return t, v


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


# ngspice files

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of vector name to array, the scale (usually "time") first.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # ngspice ends every row with a newline, and a row cut inside its last
    # number still has the full count of columns, so only the newline tells
    if text.strip() and not text.endswith("\n"):
        raise MeasureError(f"{path} ends inside a row (truncated?)")

    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasureError(f"{path} is empty")
    names = lines[first].split()
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")

    # ngspice repeats the scale without wr_singlescale and writes two columns
    # per complex vector, so a repeated name would silently lose a column
    if len(set(names)) != len(names):
        raise MeasureError(
            f"{path} repeats a vector name in {names} "
            "(set wr_singlescale, and write real vectors only)"
        )

    body = io.StringIO("\n".join(lines[first + 1:]))
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(body, dtype=float, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled data row: {error}") from None
    if table.shape[0] == 0:
        raise MeasureError(f"{path} has a header but no data")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns for {len(names)} names")
    bad = ~np.all(np.isfinite(table), axis=1)
    if np.any(bad):
        row = int(np.argmax(bad)) + 1
        raise MeasureError(f"{path} has nan or inf in data row {row}")
    if names[0] == "time":
        _ascending(table[:, 0], f"time in {path}")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


# edges and timing

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample exactly at level counts as high, so rises and falls alternate.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _after(edges, start):
    if start is None:
        return edges
    return edges[edges >= _scalar(start, "start")]


def frequency(t, v, level, start=None):
    """Mean frequency over the rising crossings at or after start."""
    rises = _after(crossings(t, v, level, "rise"), start)
    if rises.size < 2:
        raise MeasureError(f"frequency needs two rising crossings, found {rises.size}")
    if rises[-1] <= rises[0]:
        raise MeasureError("rising crossings span no time")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_cycle(t, v, level, start=None):
    """High time in percent of the period, over whole periods from rise to rise."""
    rises = _after(crossings(t, v, level, "rise"), start)
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError(
            f"duty cycle needs two whole periods, found {max(rises.size - 1, 0)}"
        )

    # rises and falls alternate, so exactly one fall lies inside every period
    first = np.searchsorted(falls, rises[:-1], side="left")
    high = falls[first] - rises[:-1]
    period = rises[-1] - rises[0]
    if period <= 0:
        raise MeasureError("rising crossings span no time")
    return float(100.0 * high.sum() / period)


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, positive when feedback lags."""
    ref = _ascending(_vector(ref_edges, "ref_edges"), "ref_edges")
    fb = _ascending(_vector(fb_edges, "fb_edges"), "fb_edges")

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


# oscillator bank

def band_table(f_low, f_high):
    """Range, overlap, step and span of the bank, codes in order from 0.

    f_low[k] and f_high[k] are code k's frequencies at the low and high ends
    of the control-voltage window. An overlap below zero is a gap.
    """
    f_low = _vector(f_low, "f_low", minimum=2)
    f_high = _vector(f_high, "f_high", minimum=2)
    if f_low.size != f_high.size:
        raise MeasureError(f"f_low has {f_low.size} codes but f_high has {f_high.size}")
    if np.any(f_low <= 0) or np.any(f_high <= 0):
        raise MeasureError("band frequencies must be positive")

    narrow = np.flatnonzero(f_high < f_low)
    if narrow.size:
        raise MeasureError(f"code {narrow[0]} has f_high below f_low (swapped window ends?)")
    for name, band in (("f_low", f_low), ("f_high", f_high)):
        falling = np.flatnonzero(np.diff(band) < 0)
        if falling.size:
            code = falling[0]
            raise MeasureError(f"{name} falls from code {code} to code {code + 1}")

    centre = 0.5 * (f_low + f_high)
    return {
        "f_low_ghz": float(f_low.min() / 1e9),
        "f_high_ghz": float(f_high.max() / 1e9),
        "overlap_min_mhz": float((f_high[:-1] - f_low[1:]).min() / 1e6),
        "step_max_mhz": float(np.diff(centre).max() / 1e6),
        "span_min_mhz": float((f_high - f_low).min() / 1e6),
    }


# sweeps and averages

def zero_crossing(x, y):
    """The x of the first zero of y, linearly interpolated."""
    x, y = _waveform(x, y, "x", "y")

    zeros = np.flatnonzero(y == 0)
    changes = np.flatnonzero(y[:-1] * y[1:] < 0)
    if zeros.size == 0 and changes.size == 0:
        raise MeasureError("y never changes sign")
    if zeros.size and (changes.size == 0 or zeros[0] <= changes[0]):
        return float(x[zeros[0]])

    index = changes[0]
    x0, x1 = x[index], x[index + 1]
    y0, y1 = y[index], y[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def mean_power(t, power):
    """Time average of power over the whole span, trapezoidal."""
    t, power = _waveform(t, power, "t", "power")
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t))
    return float(energy / (t[-1] - t[0]))


def worst(values):
    """The value of largest magnitude, sign kept (the first one on a tie)."""
    values = _vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


def read_kind(path, full, short):
    """True when the file at path names the full run, False for the short one; anything else is an error."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    kind = path.read_text().strip()
    if kind not in (full, short):
        raise MeasureError(f"{path} says {kind!r}, not {full} or {short}")
    return kind == full
