"""Icarus reset test of the logic: prints reset_unknowns = N."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"
TOP = "reset_bench"
SEED = 1
TIME_LIMIT = 120
RESULT = re.compile(r"^reset_unknowns (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def sources(rtl):
    """Every synthesisable source in rtl; cosim_top is the loop decks' own wrapper."""
    files = sorted(p for p in Path(rtl).glob("*.sv") if p.name != "cosim_top.sv")
    if not any(p.name == "namsan_logic.sv" for p in files):
        raise ResetTestError(f"no namsan_logic.sv in {rtl}")
    return files


def parse(output):
    """The count from the bench's output; a missing or repeated line is an error."""
    found = RESULT.findall(output)
    if len(found) != 1:
        raise ResetTestError(f"expected one 'reset_unknowns N' line, found {len(found)}")
    return int(found[0])


def run(rtl=ROOT / "rtl", folder=None, seed=SEED):
    if folder is None:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "reset"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")

    image = folder / "reset_bench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(BENCH)]
        + [str(p) for p in sources(rtl)],
        capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetTestError("iverilog failed:\n" + compiled.stderr)

    simulated = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}"], cwd=folder,
                               capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "simulation.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError("vvp failed:\n" + simulated.stderr)
    return parse(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)
    try:
        unknowns = run(options.rtl, options.folder, options.seed)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
