#!/usr/bin/env python3
"""Writes namsan/reference_start.json: the settled state of bias and cpbias at each corner.

The detector, model and loop benches start their settling run of the detector's current
reference from this state where the corner is in the table (namsan.reference). The start changes
only their run time: each run is still judged by the same settling check, and a corner missing
from the table settles from zero. The states come from the detector bench's nominal runs
(`signoff sim CONFIG tdc --samples 0`), which print the corner and the settled state.

    python3 tools/reference_start.py                     run the corners, then write the table
    python3 tools/reference_start.py --read FOLDER ...   write it from earlier run folders
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "namsan" / "reference_start.json"
CONFIGS = {"signoff/namsan_tick.toml": "tt,ss,ff",
           "crossings/namsan_tick_crossings.toml": "ss_cold,ff_hot_low,ss_rc_low,ff_rc_high"}


def read_runs(folder):
    """{corner key: {node: volts}} from the detector bench's logs under a signoff output folder."""
    states = {}
    logs = sorted(Path(folder).glob("spec/tdc/*/command.log"))
    if not logs:
        raise SystemExit(f"{folder}: no detector bench log (spec/tdc/*/command.log)")
    for log in logs:
        text = log.read_text()
        key = re.search(r"^# settled corner: (.+)$", text, re.M)
        start = re.search(r"^# settled start: (.+)$", text, re.M)
        if not (key and start):
            raise SystemExit(f"{log}: no settled corner or start line")
        states[key.group(1).strip()] = {
            node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", start.group(1))}
    return states


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", nargs="+", metavar="FOLDER",
                        help="signoff output folders of earlier detector runs")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores for signoff")
    args = parser.parse_args()
    folders = args.read
    if not folders:
        folders = []
        for config, corners in CONFIGS.items():
            out = ROOT / "build" / "reference_start" / Path(config).stem
            subprocess.run(["signoff", "sim", config, "tdc", "--corner", corners, "--samples",
                            "0", "-j", str(args.jobs), "--out", str(out)], cwd=ROOT, check=True)
            folders.append(out)
    states = {}
    for folder in folders:
        states.update(read_runs(folder))
    TABLE.write_text(json.dumps({
        "generated": "by tools/reference_start.py from the detector bench's nominal runs; "
                     "do not edit",
        "states": dict(sorted(states.items()))}, indent=1) + "\n")
    print(f"{TABLE.relative_to(ROOT)}: {len(states)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
