"""Front-end bench: plate difference per ps for leads and lags on the extracted front end."""

import re
import sys

from namsan import frontend
from namsan.harness import ROOT, BenchError, Harness
from namsan.measure import MeasureError


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.4g}" for time, value in points)


def main():
    try:
        bench = Harness(ROOT / "benches", (), "kit_cells.spice")
        ref, div = frontend.stimulus(bench.vdd)
        measures = []
        for index in range(len(frontend.OFFSETS_PS)):
            at = (index + 1) * frontend.PERIOD_NS + frontend.READ_NS
            for plate in ("topp", "topn"):
                measures.append(f".meas tran {plate}{index} find v({plate}) at={at:g}n")
        stop = (len(frontend.OFFSETS_PS) + 1) * frontend.PERIOD_NS
        job = bench.deck("frontend", "frontend.sp", ref=pwl(ref), div=pwl(div),
                         stop=f"{stop:g}n", measures="\n".join(measures),
                         icp=f"{frontend.reference_current(bench.vdd):.4e}")
        bench.run_all([job], parallel=1)
        log = bench.logs["frontend"]
        vdiff = frontend.read_measures(log, len(frontend.OFFSETS_PS))
        lead, lag = frontend.gains(frontend.OFFSETS_PS, vdiff)
    except (BenchError, MeasureError, OSError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        return 1
    found = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    print("# offsets ps: " + ", ".join(f"{t:+g}" for t in frontend.OFFSETS_PS))
    print("# plate difference mV: " + ", ".join(f"{v * 1e3:.2f}" for v in vdiff))
    print(f"# ngspice analysis seconds: {found.group(1) if found else 'unknown'}")
    print(f"lead_gain_mv_per_ps = {lead * 1e3:.5g}")
    print(f"lag_gain_mv_per_ps = {lag * 1e3:.5g}")
    print(f"gain_mismatch_pct = {100.0 * (lead / lag - 1.0):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
