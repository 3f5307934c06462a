"""EN-step bench: BIAS_OK from a settled supply, then IB_DAC and VREF(64) settling after SS 7."""

import sys
import time
from dataclasses import dataclass

import numpy as np

from namsan import bias_step
from namsan.harness import ROOT, BenchError, Harness

KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]
TEMPLATES = ROOT / "benches" / "bias_step"

# EN rises on a REF edge after the disabled operating point has had time to print
EN_TIME = 1e-6
DRIFT_SPAN = 100e-6

# The string's top node follows SS with about 0.3 us, so the drift is taken from 3 us after SS 7,
# and the shortfall before that is printed on its own.
DRIFT_START = 3e-6
FINAL_SPAN = 1e-6

# The sequence run covers the settling table, whose last window is centred on 150 us after SS 7.
SEQUENCE_SPAN = bias_step.SETTLING_INSTANTS[-1] + bias_step.WINDOW_MAX / 2
SHORTFALL_LAGS = (0.2e-6, 1e-6, 3e-6, 4e-6, 12e-6, 30e-6, 100e-6)

# The start run ends half a microsecond after the sequencer's timeout.
START_MARGIN = 0.5e-6

STEP = "5n"
TMAX = "20n"


class StepBench(Harness):
    def __init__(self):
        super().__init__(TEMPLATES, KIT_CELLS, "bias_step_cells.spice")
        self.half = self.vdd / 2

    def step_deck(self, name, stop, fast, ss_points):
        vdd = self.vdd
        en = bias_step.pwl([(EN_TIME, 1)], vdd)
        return self.deck(name, "step.sp", en=en, fast=bias_step.pwl(fast, vdd, 1),
                         ss2=bias_step.pwl(bias_step.bit_points(ss_points, 2), vdd),
                         ss1=bias_step.pwl(bias_step.bit_points(ss_points, 1), vdd),
                         ss0=bias_step.pwl(bias_step.bit_points(ss_points, 0), vdd),
                         stop=f"{stop:.6e}", step=STEP, tmax=TMAX, run=name)

    def op_deck(self, name):
        # stale points of an earlier run must not stand in for a failed op
        for path in self.folder.glob(f"{name}.fine*.dat"):
            path.unlink()
        commands = bias_step.op_commands(bias_step.OP_CODES, self.vdd, name)
        return self.deck(name, "op.sp", points=commands)

    def read(self, name):
        return bias_step.read_columns(self.folder / f"{name}.dat", 3)

    def cpu_seconds(self, name):
        found = [line for line in self.logs.get(name, "").splitlines()
                 if "Total analysis time" in line or "Total elapsed time" in line]
        return "; ".join(line.strip() for line in found)


@dataclass
class StepRun:
    """The operating points and the EN-step sequence of one corner."""
    timing: dict
    points: dict
    lsb: float
    rise: float
    fast_fall: float
    ss7: float
    t: np.ndarray
    vref: np.ndarray
    current: np.ndarray
    names: tuple

    @property
    def vref_settled(self):
        return self.points[64][0]

    def settling_table(self):
        return bias_step.settling_table(self.t, self.vref, self.ss7, self.vref_settled)

    def shortfall_codes(self, lags):
        gaps = bias_step.shortfall(self.t, self.vref, self.ss7, lags, self.vref_settled)
        return [gap / self.lsb for gap in gaps]


def start_stop(timing):
    return EN_TIME + timing["BIAS_TIMEOUT_CYCLES"] * bias_step.T_REF + START_MARGIN


def bias_ok_rise(bench, t, ok, timing):
    """BIAS_OK's time (s) in the start run, where FAST stays high; EN rises at EN_TIME."""
    rise = bias_step.rising_time(t, ok, bench.half, EN_TIME)
    if rise is None:
        raise BenchError(f"no BIAS_OK within {(start_stop(timing) - EN_TIME) * 1e6:.1f} us of EN")
    if bias_step.falls_after(t, ok, bench.half, rise + 5e-9):
        raise BenchError("BIAS_OK fell again with FAST high")
    return rise


def measure(bench, prefix=""):
    """Operating points, BIAS_OK and the sequence it releases, run at the bench's corner.

    The runs are named with the prefix, so that another bench can make them in its own folder.
    """
    timing = bias_step.rtl_timing()
    names = tuple(prefix + name for name in ("op", "start", "sequence"))
    op_name, start_name, sequence_name = names

    # operating points and the start run side by side
    bench.run_all([bench.op_deck(op_name),
                   bench.step_deck(start_name, start_stop(timing), [], [])], parallel=2)
    points = bias_step.read_operating_points(bench.folder, op_name)
    lsb = bias_step.string_lsb(points)
    t, (ok, _, _) = bench.read(start_name)
    rise = bias_ok_rise(bench, t, ok, timing)

    planned = bias_step.sequence(EN_TIME, rise, timing)
    if planned is None:
        raise BenchError(f"BIAS_OK {(rise - EN_TIME) * 1e6:.3f} us after EN, after the "
                         "sequencer's timeout")
    fast_fall, ss_points = planned
    ss7 = ss_points[-1][0]
    bench.run_all([bench.step_deck(sequence_name, ss7 + SEQUENCE_SPAN, [(fast_fall, 0)],
                                   ss_points)], parallel=1)
    t, (ok, vref, current) = bench.read(sequence_name)

    # the same BIAS_OK as in the start run, since FAST was high until then in both
    again = bias_step.rising_time(t, ok, bench.half, EN_TIME)
    if again is None or abs(again - rise) > 10e-9:
        raise BenchError("BIAS_OK in the sequence run differs from the start run")
    return StepRun(timing, points, lsb, rise, fast_fall, ss7, t, vref, current, names)


def main():
    started = time.time()
    try:
        bench = StepBench()
        run = measure(bench)
        t, vref, current, ss7 = run.t, run.vref, run.current, run.ss7
        final = bias_step.average(t, current, ss7 + DRIFT_SPAN - FINAL_SPAN, ss7 + DRIFT_SPAN)
        if final < 1e-6:
            raise BenchError(f"IB_DAC of {final * 1e6:.3f} uA at the end")
        error = bias_step.error_pct(t, current, ss7, final)
        error_fast = bias_step.error_pct(t, current, run.fast_fall, final)
        drift = bias_step.drift_codes(t, vref, ss7 + DRIFT_START, DRIFT_SPAN - DRIFT_START,
                                      run.lsb)
        shortfall = run.shortfall_codes(SHORTFALL_LAGS)
    except (BenchError, bias_step.StepError, OSError, ValueError) as problem:
        print(f"bias_step bench failed: {problem}", file=sys.stderr)
        return 1

    points = run.points
    print(f"# EN at {EN_TIME * 1e6:g} us; BIAS_OK {(run.rise - EN_TIME) * 1e6:.3f} us after EN, "
          f"FAST falls {(run.fast_fall - EN_TIME) * 1e6:.3f} us and SS reaches 7 "
          f"{(ss7 - EN_TIME) * 1e6:.3f} us after it (REF edges, sequencer timing {run.timing})")
    print("# operating points at SS 7, FAST low: VREF " +
          ", ".join(f"{points[code][0]:.6f}" for code in bias_step.OP_CODES) +
          " V at FINE " + ", ".join(str(code) for code in bias_step.OP_CODES) +
          f"; IB_DAC {points[64][1] * 1e6:.4f} uA")
    print(f"# LSB {run.lsb * 1e3:.4f} mV, the string's own step from FINE 0 to 127; step from "
          f"64 to 65 {(points[65][0] - points[64][0]) * 1e3:.4f} mV")
    print(f"# IB_DAC {final * 1e6:.4f} uA final, {error_fast:+.4f} % as FAST falls, "
          f"{error:+.4f} % at SS 7; VREF(64) {bias_step.value_at(t, vref, ss7):.5f} V at SS 7")
    print("# VREF(64) below its operating point by " +
          ", ".join(f"{codes:.1f}" for codes in shortfall) + " LSB at " +
          ", ".join(f"{lag * 1e6:g}" for lag in SHORTFALL_LAGS) + " us after SS 7")
    for name in run.names:
        print(f"# {name} run: {bench.cpu_seconds(name)}, {bench.minutes[name] * 60:.1f} s")
    print(f"# whole bench {time.time() - started:.1f} s")
    print(f"bias_ok_us = {(run.rise - EN_TIME) * 1e6:.4g}")
    print(f"ib_dac_error_pct = {abs(error):.4g}")
    print(f"vref_drift_codes = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
