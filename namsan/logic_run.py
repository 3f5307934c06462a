"""The logic bench's cold start and REF-stop runs on one parameter file, for the model bench."""

import argparse
import sys
from pathlib import Path

from namsan import logic_bench
from namsan.model import ParameterError, Parameters

# bench case and the figures it gives
CASES = {"cold_start": ("model_cold_start", ("cold_start_us",)),
         "ref_stop": ("model_ref_stop", ("lol_detect_us", "holdover_drift_pct"))}


def figures(results, wanted):
    """Figure lines in the order asked; a figure the run did not measure is an error."""
    lines = []
    for name, case in zip(wanted, results):
        for key in CASES[name][1]:
            value = case["values"].get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise logic_bench.BenchError(
                    f"{name} measured no {key}: " + "; ".join(case["failed"] or ["no value"]))
            lines.append(f"{key} = {value:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="parameters JSON")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--n", type=int, default=22, choices=range(18, 23))
    parser.add_argument("--rtl", type=Path, default=logic_bench.ROOT / "rtl")
    parser.add_argument("--bias-ok-us", type=float, default=None,
                        help="BIAS_OK after EN, measured at the corner (us)")
    options = parser.parse_args(argv)
    wanted = [name for name in options.cases.split(",") if name]
    if not wanted or any(name not in CASES for name in wanted):
        parser.error(f"cases are a comma-separated subset of {', '.join(CASES)}")

    try:
        Parameters.load(options.params)
        settings = {"params": str(options.params.resolve()), "n": options.n}
        if options.bias_ok_us is not None:
            settings["bias_ok_us"] = options.bias_ok_us
        results = logic_bench.simulate([CASES[name][0] for name in wanted], options.out,
                                       options.rtl, settings=settings)
        for case in results:
            for message in case["failed"]:
                print(f"miss: {message}")
        lines = figures(results, wanted)
    except (ParameterError, logic_bench.BenchError, OSError) as error:
        print(f"logic run failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
