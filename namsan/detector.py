"""Detector transfer from the waveforms of the tdc bench: step, span and gain mismatch."""

import os

import numpy as np

from namsan.measure import MeasureError, falling_edges, read_raw, rising_edges

# stimulus, as written in benches/tdc.sp: a mismatch sample runs the first four offsets
PERIOD_NS = 20.0
FIRST_EDGE_NS = 20.0
OFFSETS_NS = (0.30, -0.60, 0.60, -0.30, 0.72, -0.95, 0.78, -0.72, 0.95, -0.78)
SAMPLE_CONVERSIONS = 4
OFFSET_TOLERANCE_NS = 0.05
READ_DELAY_NS = 0.5      # the logic's REF edge may come this late
UNITS_MSB = 32           # units switched after the sign decision
SATURATED = (0, 127)
INNER_NS = (0.2, 0.75)   # the slopes come from points in this band of |DIV - REF|
NEAR_LSB = 2.0           # a point of the span lies within this of the line
DESIGN_SPAN_NS = 0.8
SETTLED_S = 5e-12        # plates are read just ahead of a comparator clock, before its kick
IDLE_LEAD_S = 0.3e-9     # reset level read this long before the earlier of REF and DIV
DRIFT_LIMIT_MV = 1.0     # on the pump's reference diode over the run


def sample(time, value, instant):
    """Waveform value at an instant, interpolated; the instant must lie inside the run."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"sample at {instant * 1e9:.3f} ns lies outside the run")
    return float(np.interp(instant, time, value))


def first_after(times, start, stop):
    hits = times[(times > start) & (times < stop)]
    return float(hits[0]) if hits.size else None


def conversions(wave, vdd, count):
    """One record for each of the count REF edges from FIRST_EDGE_NS on."""
    time = wave["time"]
    half = vdd / 2
    ref = rising_edges(time, wave["v(ref)"], half)
    div = rising_edges(time, wave["v(div)"], half)
    eoc = rising_edges(time, wave["v(eoc)"], half)
    free = falling_edges(time, wave["v(xtdc.rst)"], half)
    clock = rising_edges(time, wave["v(xtdc.clkc)"], half)
    diff = wave["v(xtdc.topp)"] - wave["v(xtdc.topn)"]
    records = []
    for k in range(count):
        nominal = (FIRST_EDGE_NS + k * PERIOD_NS) * 1e-9
        t_ref = first_after(ref, nominal - 1e-9, nominal + 1e-9)
        t_div = first_after(div, nominal - 2e-9, nominal + 2e-9)
        if t_ref is None or t_div is None:
            raise MeasureError(f"REF or DIV edge {k} not found near {nominal * 1e9:.0f} ns")
        t_next = t_ref + PERIOD_NS * 1e-9
        t_eoc = first_after(eoc, t_ref, t_next)
        if t_eoc is None:
            raise MeasureError(f"conversion {k}: no EOC before the next REF edge")
        t_free = first_after(free, t_eoc, t_next + 5e-9)
        if t_free is None or t_free > t_next:
            raise MeasureError(f"conversion {k}: plates still in reset at the next REF edge")
        clocks = clock[(clock > max(t_ref, t_div)) & (clock < t_eoc)]
        if clocks.size != 7:
            raise MeasureError(f"conversion {k}: {clocks.size} comparator clocks, not 7")
        t_read = t_next + READ_DELAY_NS * 1e-9
        code = 0
        for bit in range(7):
            if sample(time, wave[f"v(c{bit})"], t_read) > half:
                code |= 1 << bit
        t_idle = min(t_ref, t_div) - IDLE_LEAD_S
        records.append({
            "dt_ns": (t_div - t_ref) * 1e9,
            "reset_v": (sample(time, wave["v(xtdc.topp)"], t_idle),
                        sample(time, wave["v(xtdc.topn)"], t_idle)),
            "code": code,
            "residue_v": sample(time, diff, clocks[6] - SETTLED_S),
            "msb_step_v": (sample(time, diff, clocks[1] - SETTLED_S)
                           - sample(time, diff, clocks[0] - SETTLED_S)),
            "conv_ns": (t_eoc - t_ref) * 1e9,
            "release_ns": (t_free - t_ref) * 1e9,
        })
    return records


def lsb_volts(records):
    """Plate LSB from the sign decision's 32-unit step, averaged over the conversions."""
    steps = [abs(r["msb_step_v"]) for r in records]
    if min(steps) <= 0:
        raise MeasureError("a conversion shows no MSB step")
    return float(np.mean(steps)) / UNITS_MSB


def refined(record, lsb):
    """Plate difference in LSB from the code and the residue before the last decision.

    The decisions are CODE's bits, and the first six each switched 2^(j-1) units off the higher
    plate. So the difference before conversion is CODE - d0 - 63 + residue/LSB (d0 is CODE's
    last bit), which lies in [CODE - 64, CODE - 63).
    """
    code = record["code"]
    return code - (code & 1) - 63 + record["residue_v"] / lsb


def line(x, y):
    """Least-squares slope and intercept."""
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("too few distinct points for a line")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linear_span(dt, value, slope, intercept, linear):
    """Width of the run of points around zero that all stay within NEAR_LSB of the line."""
    order = np.argsort(dt)
    dt = np.asarray(dt)[order]
    near = np.asarray(linear)[order] & (np.abs(np.asarray(value)[order] - intercept - slope * dt)
                                        < NEAR_LSB)
    centre = int(np.argmin(np.abs(dt)))
    if not near[centre]:
        return 0.0
    low = high = centre
    while low > 0 and near[low - 1]:
        low -= 1
    while high < len(dt) - 1 and near[high + 1]:
        high += 1
    return float(dt[high] - dt[low])


def check_saturation(records):
    """Codes beyond the linear points must not fall back towards the middle."""
    positive = [r["code"] for r in records if r["dt_ns"] > 0]
    negative = [r["code"] for r in records if r["dt_ns"] < 0]
    for r in records:
        if abs(r["dt_ns"]) <= DESIGN_SPAN_NS:
            continue
        if r["dt_ns"] > 0 and r["code"] < max(positive):
            raise MeasureError(f"code {r['code']} at {r['dt_ns']:+.3f} ns folds back")
        if r["dt_ns"] < 0 and r["code"] > min(negative):
            raise MeasureError(f"code {r['code']} at {r['dt_ns']:+.3f} ns folds back")


def figures(records):
    """Step, gain mismatch and times; the span where the run reaches past the inner points.

    The line and each side's slope come from the unsaturated points with |DIV - REF| inside
    INNER_NS, so no slope rests on a point near zero, where one LSB moves it by a few percent.
    """
    check_saturation(records)
    lsb = lsb_volts(records)
    dt = np.array([r["dt_ns"] for r in records])
    code = np.array([r["code"] for r in records])
    value = np.array([refined(r, lsb) for r in records])
    linear = ~np.isin(code, SATURATED)
    inner = linear & (np.abs(dt) >= INNER_NS[0]) & (np.abs(dt) <= INNER_NS[1])
    positive = inner & (dt > 0)
    negative = inner & (dt < 0)
    if positive.sum() < 2 or negative.sum() < 2:
        raise MeasureError("fewer than two inner points on one side of zero")
    gain_pos, _ = line(dt[positive], value[positive])
    gain_neg, _ = line(dt[negative], value[negative])
    gain, intercept = line(dt[inner], value[inner])
    if gain <= 0 or gain_pos <= 0 or gain_neg <= 0:
        raise MeasureError("the detector gain is not positive")
    result = {
        "step_ps": 1000.0 / gain,
        "gain_mismatch_pct": 100.0 * (gain_pos / gain_neg - 1.0),
    }
    if np.abs(dt).max() > INNER_NS[1]:
        result["span_ns"] = linear_span(dt, value, gain, intercept, linear)
    result.update({
        "conv_ns": max(r["conv_ns"] for r in records),
        "release_ns": max(r["release_ns"] for r in records),
        "lsb_mv": 1000.0 * lsb,
        "reset_spread_mv": 1000.0 * float(np.ptp([v for r in records for v in r["reset_v"]])),
    })
    return result


def drift_mv(wave):
    """Change of the pump reference diode between the first and the last measured cycle."""
    time = wave["time"]
    icp = wave["v(icp)"]
    start = (FIRST_EDGE_NS - 10.0) * 1e-9
    stop = time[-1]
    first = (time >= start) & (time < start + PERIOD_NS * 1e-9)
    last = time >= stop - PERIOD_NS * 1e-9
    if first.sum() < 3 or last.sum() < 3:
        raise MeasureError("run too short for the drift check")
    return 1000.0 * abs(np.trapezoid(icp[last], time[last]) / np.ptp(time[last])
                        - np.trapezoid(icp[first], time[first]) / np.ptp(time[first]))


def conversion_count(wave):
    """Conversions that the run holds, each read before it ends: a sample's or the nominal's."""
    end_ns = float(wave["time"][-1]) * 1e9
    count = int((end_ns - FIRST_EDGE_NS - READ_DELAY_NS) // PERIOD_NS)
    if count not in (SAMPLE_CONVERSIONS, len(OFFSETS_NS)):
        raise MeasureError(f"a run of {end_ns:.1f} ns holds {count} conversions, not "
                           f"{SAMPLE_CONVERSIONS} or {len(OFFSETS_NS)}")
    return count


def check_offsets(records):
    """Each measured DIV - REF must be the one the stimulus places there."""
    for k, r in enumerate(records):
        if abs(r["dt_ns"] - OFFSETS_NS[k]) > OFFSET_TOLERANCE_NS:
            raise MeasureError(f"conversion {k}: DIV - REF {r['dt_ns']:+.3f} ns, "
                               f"{OFFSETS_NS[k]:+.2f} ns expected")


def main(argv):
    """Read tdc.raw in the run folder, print each conversion and the figures; 1 on any fault."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_raw(os.path.join(folder, "tdc.raw"))
        vdd = float(np.mean(wave["v(vdet)"]))
        records = conversions(wave, vdd, conversion_count(wave))
        check_offsets(records)
        drift = drift_mv(wave)
        for r in records:
            print(f"conversion: dt {r['dt_ns']:+.3f} ns, code {r['code']}, residue "
                  f"{1000 * r['residue_v']:+.2f} mV, EOC {r['conv_ns']:.2f} ns")
        print(f"reference diode drift over the run: {drift:.3f} mV")
        if drift > DRIFT_LIMIT_MV:
            raise MeasureError("cpbias still settling")
        result = figures(records)
    except (MeasureError, KeyError) as error:
        print(f"error: {error}")
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4g}")
    return 0
