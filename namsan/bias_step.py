"""EN step on a settled supply: BIAS_OK, the sequence it releases, and IB_DAC and VREF after it."""

import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "sequencer.sv"

T_REF = 20e-9
EDGE = 100e-12
TIMING_NAMES = ("BIAS_HOLD_CYCLES", "BIAS_TIMEOUT_CYCLES", "SOFT_START_CYCLES", "SS_STEP_CYCLES")


class StepError(RuntimeError):
    pass


def rtl_timing(path=SEQUENCER):
    """The sequencer's bias and soft-start parameters, read from its RTL defaults."""
    text = Path(path).read_text()
    timing = {}
    for name in TIMING_NAMES:
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise StepError(f"{name} not found in {path}")
        timing[name] = int(found.group(1))
    return timing


def sequence(t_en, t_ok, timing, t_ref=T_REF):
    """REF-edge times of FAST falling and of each SS value, as the sequencer makes them.

    EN rises on a REF edge at t_en and BIAS_OK at t_ok. BIAS_OK passes two flops, so the
    sequencer counts its hold from the second edge after the first edge that sees it, and
    FAST falls on the edge after the hold. Returns (fast_fall, [(time, ss), ...]) with SS 7 last,
    or None where BIAS_OK comes after the timeout.
    """
    hold = timing["BIAS_HOLD_CYCLES"]
    timeout = timing["BIAS_TIMEOUT_CYCLES"]
    soft_start = timing["SOFT_START_CYCLES"]
    step = timing["SS_STEP_CYCLES"]
    first = math.floor((t_ok - t_en) / t_ref) + 1
    if first + 2 > timeout:
        return None
    release = first + hold + 1
    steps = []
    value = 0
    for k in range(1, soft_start + 1):
        if k == soft_start:
            new = 7
        elif k % step == 0:
            new = value + 1
        else:
            continue
        steps.append((k, new))
        value = new
        if value == 7:
            break
    edge = lambda k: t_en + k * t_ref
    return edge(release), [(edge(release + k), ss) for k, ss in steps]


def pwl(points, vdd, start_level=0):
    """PWL text for a logic level that moves at the given (time, level) points."""
    level = start_level
    parts = [f"0 {vdd * level:g}"]
    for t, new in points:
        if new == level:
            continue
        parts.append(f"{t:.6e} {vdd * level:g} {t + EDGE:.6e} {vdd * new:g}")
        level = new
    parts.append(f"1 {vdd * level:g}")
    return " ".join(parts)


def bit_points(ss_points, bit):
    return [(t, (value >> bit) & 1) for t, value in ss_points]


def read_columns(path, count):
    """Time and count values from an ngspice wrdata file of count vectors."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 10:
        raise StepError(f"{path} holds no run of {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def rising_time(t, v, level, after=0.0):
    """First time v rises through level after the given time, or None."""
    above = v >= level
    index = np.nonzero(above[1:] & ~above[:-1] & (t[1:] > after))[0]
    if len(index) == 0:
        return None
    k = index[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def falls_after(t, v, level, after):
    """True where v falls back below level at any time after the given time."""
    return bool(np.any((t > after) & (v < level)))


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise StepError(f"{when * 1e6:.3f} us lies outside the run")
    return float(np.interp(when, t, v))


def average(t, v, start, stop):
    """Time average of v from start to stop."""
    if stop <= start or start < t[0] or stop > t[-1]:
        raise StepError(f"no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, v)))


def error_pct(t, i, when, final):
    """IB_DAC at when against its final value, in percent."""
    return 100 * (value_at(t, i, when) / final - 1)


def drift_codes(t, v, start, span, lsb):
    """Largest excursion of v from its value at start over the span, in LSB."""
    if lsb <= 0:
        raise StepError(f"LSB of {lsb * 1e3:.4f} mV")
    if start + span > t[-1]:
        raise StepError("the run ends inside the drift window")
    base = value_at(t, v, start)
    inside = (t >= start) & (t <= start + span)
    return float(np.max(np.abs(v[inside] - base)) / lsb)
