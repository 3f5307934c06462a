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

# operating points at these FINE codes
OP_CODES = (0, 64, 65, 127)
FINE_BITS = 7

# IB_DAC follows the bias's resistor corner, while a bias that the op leaves off carries almost
# nothing, so the window that shows the running state is wide.
IB_DAC_NOMINAL = 20e-6
IB_DAC_TOLERANCE = 0.5

# instants after SS 7 of the settling table that the model takes (s)
SETTLING_INSTANTS = (0.0, 20e-9, 50e-9, 100e-9, 200e-9, 300e-9, 500e-9, 750e-9, 1e-6, 1.5e-6,
                     2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 12e-6, 16e-6, 24e-6, 32e-6, 48e-6, 64e-6,
                     80e-6, 100e-6, 120e-6, 150e-6)

# Each table value is the mean over a window centred on its instant, 10 % of the lag wide and at
# most 2 us, so a single noisy point cannot set it.
WINDOW_SHARE = 0.1
WINDOW_MAX = 2e-6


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
    FAST falls on the edge after the hold. SS then steps up every SS_STEP_CYCLES up to 6 and
    goes to 7 at the end of soft start. Returns (fast_fall, [(time, ss), ...]) with SS 7 last, or
    None where BIAS_OK comes after the timeout.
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
        elif k % step == 0 and value < 6:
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
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise StepError(f"{path}: {error}") from error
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
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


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


def op_commands(codes, vdd, run):
    """ngspice commands for one operating point at each FINE code, each written to its own file."""
    lines = []
    for code in codes:
        if not 0 <= code < 2 ** FINE_BITS:
            raise StepError(f"FINE {code} out of range")
        lines += [f"alter vfine{bit} dc = {vdd * ((code >> bit) & 1):g}"
                  for bit in reversed(range(FINE_BITS))]
        lines += ["op", f"wrdata {run}.fine{code}.dat v(VREF) i(vmdac)"]
    return "\n".join(lines)


def read_operating_points(folder, run, codes=OP_CODES):
    """{FINE: (VREF, IB_DAC)} from the operating-point files, each checked for a running bias."""
    points = {}
    for code in codes:
        path = Path(folder) / f"{run}.fine{code}.dat"
        try:
            row = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise StepError(f"operating point at FINE {code}: {error}") from error
        if row.shape != (1, 4) or not np.all(np.isfinite(row)):
            raise StepError(f"{path} holds no single operating point of VREF and IB_DAC")
        vref, current = float(row[0, 1]), float(row[0, 3])
        if abs(current / IB_DAC_NOMINAL - 1) > IB_DAC_TOLERANCE:
            raise StepError(f"IB_DAC {current * 1e6:.3f} uA at FINE {code}: the operating point "
                            "is not the running bias")
        points[code] = (vref, current)
    ordered = [points[code][0] for code in sorted(points)]
    if np.any(np.diff(ordered) <= 0):
        raise StepError("VREF does not rise with FINE over the operating points")
    return points


def string_lsb(points):
    """The string's own step (V): VREF from FINE 0 to 127 over 127 codes."""
    if 0 not in points or 127 not in points:
        raise StepError("the LSB needs the operating points at FINE 0 and 127")
    lsb = (points[127][0] - points[0][0]) / 127
    if lsb <= 0:
        raise StepError(f"LSB of {lsb * 1e3:.4f} mV")
    return lsb


def value_near(t, v, when, start=0.0):
    """v at `when`, as the mean over a window centred on it; lags are taken from start."""
    half = min(WINDOW_SHARE * (when - start), WINDOW_MAX) / 2
    if half <= 0:
        return value_at(t, v, when)
    return average(t, v, when - half, min(when + half, t[-1]))


def shortfall(t, v, start, lags, settled):
    """How far v lies below its settled value at each lag after start (V)."""
    return [settled - value_near(t, v, start + lag, start) for lag in lags]


def settling_table(t, v, start, settled, instants=SETTLING_INSTANTS):
    """[lag (s), shortfall as a share of the settled value] at each instant after start.

    Whatever the string's top node still owes to the last SS step is in the table too, since the
    model's soft-start shares have no lag of their own.
    """
    if settled <= 0:
        raise StepError(f"settled value of {settled:g} V")
    if start + instants[-1] > t[-1]:
        raise StepError(f"the run ends {(t[-1] - start) * 1e6:.3f} us after SS 7, before the "
                        f"table's last instant of {instants[-1] * 1e6:g} us")
    return [[float(lag), float(gap / settled)]
            for lag, gap in zip(instants, shortfall(t, v, start, instants, settled))]
