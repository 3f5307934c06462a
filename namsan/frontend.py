"""Gain mismatch of the drawn front end from its plate voltages after one pump pulse each."""

import re

from namsan.measure import MeasureError

# DIV - REF of each conversion in benches/frontend.sp, after one unjudged warm-up at zero.
# Each side's gain is the slope between an inner and an outer point, so the pump's overlap
# pulse and any offset of the plates drop out.
OFFSETS_PS = (100.0, 400.0, -100.0, -400.0)
PERIOD_NS = 15.0
EDGE_NS = 4.0            # REF's rising edge in each period
READ_NS = 9.0            # plates read well after the PFD's reset pulse, before the next reset
RESET_NS = 2.0           # RST and CLR high from the start of each period


def reference_current(vdd):
    """I_cp/10 as cpbias sets it: 320 CDAC units charged to VDD/2 at 50 MHz."""
    return 320 * 3.49e-15 * vdd / 2 * 50e6


def gains(offsets_ps, vdiff):
    """Differential plate volts per ps on each side: (lead, lag).

    A lead (DIV after REF, positive offset) runs UP longer and raises TOPP over TOPN.
    """
    leads = sorted((t, v) for t, v in zip(offsets_ps, vdiff) if t > 0)
    lags = sorted((t, v) for t, v in zip(offsets_ps, vdiff) if t < 0)
    if len(leads) != 2 or len(lags) != 2:
        raise MeasureError("two offsets on each side are needed")
    lead = (leads[1][1] - leads[0][1]) / (leads[1][0] - leads[0][0])
    lag = (lags[1][1] - lags[0][1]) / (lags[1][0] - lags[0][0])
    if lead <= 0 or lag <= 0:
        raise MeasureError(f"plate difference does not follow the phase error ({lead:.3g}, "
                           f"{lag:.3g} V/ps)")
    return lead, lag


def gain_mismatch_pct(offsets_ps, vdiff):
    lead, lag = gains(offsets_ps, vdiff)
    return 100.0 * (lead / lag - 1.0)


def read_measures(log, count):
    """TOPP - TOPN of each conversion from ngspice's .meas lines topp0, topn0, ..."""
    values = []
    for index in range(count):
        plates = []
        for plate in ("topp", "topn"):
            found = re.search(rf"^{plate}{index}\s*=\s*(\S+)", log, re.M | re.I)
            if not found:
                raise MeasureError(f"measure {plate}{index} is missing from the log")
            plates.append(float(found.group(1)))
        values.append(plates[0] - plates[1])
    return values


def stimulus(vdd):
    """PWL points of REF_IN and DIV: a warm-up at zero offset, then OFFSETS_PS."""
    edge = 0.1
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, offset in enumerate((0.0,) + OFFSETS_PS):
        start = index * PERIOD_NS
        for points, shift in ((ref, 0.0), (div, offset / 1000.0)):
            rise = start + EDGE_NS + shift
            fall = start + EDGE_NS + 5.0
            points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return ref, div
