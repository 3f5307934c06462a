"""Fitted parameters of a model bench run, written with their origin for the logic bench's ramps."""

import argparse
import json
import sys
from pathlib import Path

from namsan.logic_bench import ORIGIN_KEYS, ROOT, BenchError, case_parameters
from namsan.model import ParameterError, Parameters

COMMAND = "make case-parameters"
RUN = "signoff sim signoff/namsan_tick.toml model --corner {corner} -j 1"


def fitted_file(run):
    """The one model_parameters.json that the model bench left in a run folder."""
    found = sorted(Path(run).rglob("model_parameters.json"))
    if len(found) != 1:
        raise BenchError(f"{len(found)} model_parameters.json files in {run}, one expected")
    return found[0]


def with_origin(params, corner, commit):
    """params as a dict whose notes name the generator, bench, corner and commit of the run."""
    if params.corner != corner:
        raise BenchError(f"the run fitted corner {params.corner}, not {corner}")
    if not commit:
        raise BenchError("no commit given for the run")
    data = params.to_dict()
    data["notes"].pop("generator", None)
    data["notes"]["generator"] = dict(
        command=COMMAND, bench="model", corner=corner, commit=commit,
        run=RUN.format(corner=corner), source="schematic",
        writer="python3 -m namsan.case_parameters",
        use="the logic bench's temperature ramps")
    missing = [key for key in ORIGIN_KEYS if not data["notes"]["generator"].get(key)]
    if missing:
        raise BenchError(f"origin without {', '.join(missing)}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=("ss", "ff"))
    parser.add_argument("--run", type=Path, required=True, help="signoff sim --out folder")
    parser.add_argument("--commit", required=True, help="commit the run was made from")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    options = parser.parse_args(argv)

    try:
        source = fitted_file(options.run)
        data = with_origin(Parameters.load(source), options.corner, options.commit)
        options.out.mkdir(parents=True, exist_ok=True)
        path = options.out / f"parameters_{options.corner}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        try:
            case_parameters(options.corner, options.out)
        except BenchError:
            path.unlink()
            raise
    except (BenchError, ParameterError, OSError) as error:
        print(f"case parameters not written: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {options.corner} fit of commit {options.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
