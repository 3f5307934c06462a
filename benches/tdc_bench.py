"""Detector bench: cpbias and bias settled at this corner, then the conversions of benches/tdc.sp."""

import re
import sys

from namsan import detector, reference
from namsan.harness import (DETECTOR_CHGTOL, DETECTOR_TMAX, DETECTOR_TRTOL, ROOT, BenchError,
                            Harness)
from namsan.measure import MeasureError

KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
TDC = ROOT / "blocks" / "tdc.spice"


def stop_ns(sample):
    """End of the run: the last conversion's code read, and 0.5 ns more."""
    count = detector.SAMPLE_CONVERSIONS if sample else len(detector.OFFSETS_NS)
    return (detector.FIRST_EDGE_NS + count * detector.PERIOD_NS + detector.READ_DELAY_NS
            + 0.5)


def mismatch_sample(header):
    """True where the corner's header switches the kit's mismatch on (a sample run)."""
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.M | re.I)
    if not found:
        raise BenchError("the corner's header sets no MC_MM_SWITCH")
    return float(found.group(1)) != 0


def cpu_seconds(log):
    found = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    return float(found.group(1)) if found else float("nan")


def main():
    try:
        bench = Harness(ROOT / "benches", KIT_CELLS, "tdc_cells.spice")
        sample = mismatch_sample(open(bench.header).read())
        state = reference.settle(bench, checked=reference.CURRENT_PATH)
        job = bench.deck("tdc", "tdc.sp", tdc=str(TDC), ic=state.ic(output=None),
                         stop=f"{stop_ns(sample):g}n", step=f"{DETECTOR_TMAX:.3e}",
                         trtol=f"{DETECTOR_TRTOL:g}", chgtol=f"{DETECTOR_CHGTOL:g}")
        bench.run_all([job], parallel=1)
    except (BenchError, MeasureError, OSError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# settled corner: {state.key}")
    print(f"# settled reference: {state.how}")
    print("# settled start: " + state.terms())
    print("# ngspice CPU seconds: " + ", ".join(
        f"{name} {seconds:.1f}" for name, seconds in bench.cpu.items()))
    print("# ngspice analysis seconds (wall): " + ", ".join(
        f"{name} {cpu_seconds(log):.1f}" for name, log in bench.logs.items()))
    return detector.main(["tdc", str(bench.folder)])


if __name__ == "__main__":
    sys.exit(main())
