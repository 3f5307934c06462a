"""Tuning-curve measurements: DAC levels, band curves, overlap, fine steps and the preset."""

import math
from pathlib import Path

import numpy as np

from namsan.measure import MeasureError

CODES = 128
F_LOW = 0.9e9
F_HIGH = 1.1e9

# chain runs: 20 periods timed from 45 ns, once the LDO has recovered from the ring's start
SETTLE = 45e-9
PERIODS = 20


def read_levels(path, codes=CODES):
    """VREF of every code from the DAC's operating points, printed as 'code = n', 'v(vref) = x'."""
    levels, code = {}, None
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, _, text = line.partition("=")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line '{line}'") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: garbled line '{line}'")
        name = name.strip().lower()
        if name == "code" and code is None:
            code = int(value)
            if code != value or not 0 <= code < codes or code in levels:
                raise MeasureError(f"{path}: code {value:g} is out of range or repeated")
        elif name == "v(vref)" and code is not None:
            levels[code], code = value, None
        else:
            raise MeasureError(f"{path}: line out of order '{line}'")
    missing = [index for index in range(codes) if index not in levels]
    if missing:
        raise MeasureError(f"{path}: no VREF for codes {missing}")
    return np.array([levels[index] for index in range(codes)])


def interpolate(vref_points, f_points, vref_codes):
    """f at every code, piecewise linear in VREF through the measured points."""
    vref_points = np.asarray(vref_points, float)
    f_points = np.asarray(f_points, float)
    if vref_points.size < 2 or vref_points.size != f_points.size:
        raise MeasureError("a band needs two or more measured points")
    if not (np.all(np.isfinite(vref_points)) and np.all(np.isfinite(f_points))):
        raise MeasureError("a measured point is not a number")
    order = np.argsort(vref_points)
    if np.any(np.diff(vref_points[order]) <= 0):
        raise MeasureError("two measured points share a VREF")
    vref_codes = np.asarray(vref_codes, float)
    if vref_codes.min() < vref_points.min() - 1e-9 or vref_codes.max() > vref_points.max() + 1e-9:
        raise MeasureError("a code lies outside the measured VREF span")
    return np.interp(vref_codes, vref_points[order], f_points[order])


def overlap_min(curves):
    """Least overlap of adjacent bands in %, against the wider of the two spans."""
    if any(curve[-1] <= curve[0] for curve in curves):
        raise MeasureError("a band does not rise from FINE 0 to 127")
    worst = math.inf
    for low, high in zip(curves[:-1], curves[1:]):
        span = max(low[-1] - low[0], high[-1] - high[0])
        worst = min(worst, 100 * (low[-1] - high[0]) / span)
    return worst


def frequency_span(curves):
    """Lowest and highest frequency over every band and code."""
    values = np.asarray(curves, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("tuning table is empty or not a number")
    return float(values.min()), float(values.max())


def farthest(values, centre=0.0):
    """The value farthest from centre on either side, such as the worst duty cycle."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(values[np.argmax(np.abs(values - centre))])


def reaches(curve, f_low=F_LOW, f_high=F_HIGH):
    return min(curve[0], curve[-1]) <= f_high and max(curve[0], curve[-1]) >= f_low


def fine_steps(curves, used):
    if not used:
        raise MeasureError("no band reaches 0.9 to 1.1 GHz")
    steps = np.concatenate([np.diff(curves[band]) for band in used])
    return steps.max(), steps.min()


def preset(curves, target=F_HIGH):
    """Band that holds the target nearest its middle, and the code nearest the target."""
    best, pick = math.inf, None
    for band, curve in enumerate(curves):
        if curve[0] <= target <= curve[-1]:
            offset = abs(target - (curve[0] + curve[-1]) / 2) / (curve[-1] - curve[0])
            if offset < best:
                best, pick = offset, band
    if pick is None:
        raise MeasureError(f"no band holds {target / 1e9:g} GHz")
    return pick, int(np.argmin(np.abs(curves[pick] - target)))


def read_points(path, count, extra=0):
    """Rows of one chain run: index, first, middle and last timed CKV rise, first fall, ring
    current, VREG, then `extra` more values."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line '{line}'") from error
        if len(values) != 7 + extra or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: garbled line '{line}'")
        rows[int(values[0])] = values[1:]
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise MeasureError(f"{path}: no result for points {missing}")
    return [rows[index] for index in range(count)]


def point_figures(row, settle=SETTLE, periods=PERIODS):
    """Frequency, duty cycle, ring current, VREG and drift of one point, or None if it failed.

    The row holds the first CKV rise, the rise halfway through the timed periods, the last rise,
    the first fall, the ring current and VREG. Drift compares the two halves.
    """
    first, middle, last, fall, current, vreg = row
    if not (settle <= first < fall < middle < last) or current <= 0 or vreg <= 0:
        return None
    frequency = periods / (last - first)
    duty = 100 * (fall - first) * frequency
    drift = (middle - first) / (last - middle) - 1
    return dict(f=frequency, duty=duty, current=current, vreg=vreg, drift=drift)
