"""EN-step bench: BIAS_OK from a settled supply, then IB_DAC at SS 7 and VREF(64)'s drift after it."""

import sys
import time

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
LSB_SETTLE = 10e-6
FINAL_SPAN = 1e-6

# The start run ends half a microsecond after the sequencer's timeout.
START_MARGIN = 0.5e-6

STEP = "5n"
TMAX = "20n"


class StepBench(Harness):
    def __init__(self):
        super().__init__(TEMPLATES, KIT_CELLS, "bias_step_cells.spice")
        self.half = self.vdd / 2

    def step_deck(self, name, stop, fast, ss_points, fine_step=None):
        vdd = self.vdd
        en = bias_step.pwl([(EN_TIME, 1)], vdd)
        fine0 = bias_step.pwl([] if fine_step is None else [(fine_step, 1)], vdd)
        return self.deck(name, "step.sp", en=en, fast=bias_step.pwl(fast, vdd, 1),
                         ss2=bias_step.pwl(bias_step.bit_points(ss_points, 2), vdd),
                         ss1=bias_step.pwl(bias_step.bit_points(ss_points, 1), vdd),
                         ss0=bias_step.pwl(bias_step.bit_points(ss_points, 0), vdd),
                         fine0=fine0, stop=f"{stop:.6e}", step=STEP, tmax=TMAX, run=name)

    def read(self, name):
        return bias_step.read_columns(self.folder / f"{name}.dat", 3)

    def cpu_seconds(self, name):
        found = [line for line in self.logs.get(name, "").splitlines()
                 if "Total analysis time" in line or "Total elapsed time" in line]
        return "; ".join(line.strip() for line in found)


def bias_ok_time(bench, timing, name="start"):
    """BIAS_OK's time (s) with FAST held high, from its own short run; EN rises at EN_TIME."""
    stop = EN_TIME + timing["BIAS_TIMEOUT_CYCLES"] * bias_step.T_REF + START_MARGIN
    bench.run_all([bench.step_deck(name, stop, [], [])], parallel=1)
    t, (ok, _, _) = bench.read(name)
    rise = bias_step.rising_time(t, ok, bench.half, EN_TIME)
    if rise is None:
        raise BenchError(f"no BIAS_OK within {(stop - EN_TIME) * 1e6:.1f} us of EN")
    if bias_step.falls_after(t, ok, bench.half, rise + 5e-9):
        raise BenchError("BIAS_OK fell again with FAST high")
    return rise


def main():
    started = time.time()
    try:
        bench = StepBench()
        timing = bias_step.rtl_timing()
        rise = bias_ok_time(bench, timing)
        planned = bias_step.sequence(EN_TIME, rise, timing)
        if planned is None:
            raise BenchError(f"BIAS_OK {(rise - EN_TIME) * 1e6:.3f} us after EN, after the "
                             "sequencer's timeout")
        fast_fall, ss_points = planned
        ss7 = ss_points[-1][0]
        fine_step = ss7 + DRIFT_SPAN
        stop = fine_step + LSB_SETTLE
        bench.run_all([bench.step_deck("sequence", stop, [(fast_fall, 0)], ss_points,
                                       fine_step)], parallel=1)
        t, (ok, vref, current) = bench.read("sequence")

        # the same BIAS_OK as in the start run, since FAST was high until then in both
        again = bias_step.rising_time(t, ok, bench.half, EN_TIME)
        if again is None or abs(again - rise) > 10e-9:
            raise BenchError("BIAS_OK in the sequence run differs from the start run")

        final = bias_step.average(t, current, fine_step - FINAL_SPAN, fine_step)
        if final < 1e-6:
            raise BenchError(f"IB_DAC of {final * 1e6:.3f} uA at the end")
        error = bias_step.error_pct(t, current, ss7, final)
        error_fast = bias_step.error_pct(t, current, fast_fall, final)
        lsb = (bias_step.average(t, vref, t[-1] - FINAL_SPAN, t[-1])
               - bias_step.average(t, vref, fine_step - FINAL_SPAN, fine_step))
        drift = bias_step.drift_codes(t, vref, ss7 + DRIFT_START, DRIFT_SPAN - DRIFT_START, lsb)
        vref_end = bias_step.value_at(t, vref, fine_step)
        shortfall = [(vref_end - bias_step.value_at(t, vref, ss7 + lag)) / lsb
                     for lag in (0.0, 1e-6, DRIFT_START)]
    except (BenchError, bias_step.StepError, OSError, ValueError) as problem:
        print(f"bias_step bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"# EN at {EN_TIME * 1e6:g} us; BIAS_OK {(rise - EN_TIME) * 1e6:.3f} us after EN, FAST "
          f"falls {(fast_fall - EN_TIME) * 1e6:.3f} us and SS reaches 7 "
          f"{(ss7 - EN_TIME) * 1e6:.3f} us after it (REF edges, sequencer timing {timing})")
    print(f"# IB_DAC {final * 1e6:.4f} uA final, {error_fast:+.4f} % as FAST falls, "
          f"{error:+.4f} % at SS 7; VREF(64) {bias_step.value_at(t, vref, ss7):.5f} V at SS 7, "
          f"LSB {lsb * 1e3:.4f} mV from FINE 64 to 65")
    print(f"# VREF(64) below its value 100 us after SS 7 by {shortfall[0]:.1f}, {shortfall[1]:.1f} "
          f"and {shortfall[2]:.1f} codes at SS 7 and 1 and 3 us after it")
    for name in ("start", "sequence"):
        print(f"# {name} run: {bench.cpu_seconds(name)}, {bench.minutes[name] * 60:.1f} s")
    print(f"# whole bench {time.time() - started:.1f} s")
    print(f"bias_ok_us = {(rise - EN_TIME) * 1e6:.4g}")
    print(f"ib_dac_error_pct = {abs(error):.4g}")
    print(f"vref_drift_codes = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
