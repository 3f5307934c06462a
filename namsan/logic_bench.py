"""Self-checking bench of the logic around the Plant, then the reset test."""

import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from namsan import logic_reset
from namsan.model import ParameterError, Parameters

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "tests" / "logic" / "logic_harness.sv"
CASES_MODULE = "tests.logic.logic_cases"
TOP = "logic_harness"
DEFAULT_FOLDER = ROOT / "build" / "logicbench"

F_REF = 50e6
T_REF = 1 / F_REF

# bench cases in the order they run and print
CASES = ("reset_to_lock", "cal_fail", "gain_trim", "ref_stop", "soft_start", "sync_pfd",
         "code_hold", "temperature_ramp", "temperature_ramp_fast", "disable_reset", "bias_slow",
         "bias_never")

# Known misses of cases that stay in: the case and the start of the one failed check that is
# listed. Only that check prints as a listed miss and counts apart from failures; any other check
# of the case that fails is a failure. Each has a row of its own in the pending list.
LISTED = {"temperature_ramp_fast": ("ff N 18: standing phase error",)}

# parameters of the cases on the nominal tt set
NOMINAL_USE = {
    "reset_to_lock": "nominal tt, bands scaled to five places across a band step",
    "cal_fail": "nominal tt, bands x0.5 and x2.2, ring gain x0.1",
    "gain_trim": "nominal tt, bands scaled, ring gain x0.85, x1 and x1.2",
    "ref_stop": "nominal tt",
    "soft_start": "nominal tt with band 8 at 0.55 GHz and a slow soft start",
    "sync_pfd": "nominal tt, bands scaled",
    "code_hold": "nominal tt, bands scaled",
    "disable_reset": "nominal tt, bands scaled",
    "bias_slow": "nominal tt, BIAS_OK as late as at the slowest crossing",
    "bias_never": "nominal tt, no BIAS_OK",
}

# detector timing after the later edge of a pair: EOC falls as the SAR starts and rises with
# CODE a few ns later. The early setting is the PFD's shortest reset pulse with the conversion
# taken as instantaneous, earlier than any real SAR can be.
START_DELAY = 0.4e-9
CONVERSION_TIME = 6e-9
EARLY_START = 0.2e-9
EARLY_CONVERSION = 0.4e-9

LOCK_LIMIT_LSB = 4

# BIAS_OK after EN: the cases' own time, and one a little later than the slowest corner or
# crossing in the bias_step bench (1.77 us at ff_rc_high)
BIAS_OK_TIME = 0.5e-6
BIAS_SLOW_TIME = 2.0e-6

# temperature ramps: rate in K a REF cycle, and the divider ratio at each corner
RAMP_LOW, RAMP_HIGH = -40.0, 125.0
RAMP_RATES = {"temperature_ramp": 0.9e-3, "temperature_ramp_fast": 1.2e-3}
RAMP_CORNERS = {"ss": 22, "ff": 18}
PARAMETER_FOLDER = ROOT / "tests" / "cases"
ORIGIN_KEYS = ("command", "bench", "corner", "commit")
SETTLE_LIMIT = 2e-6
STANDING_SPAN = 1e-6


class BenchError(RuntimeError):
    pass


# phase detector

class PhaseDetector:
    """PFD with CLR in front of the TDC.

    Each flop is set by the first edge of its input and both reset once both are set, so the
    detector pairs edges by its own state, as the circuit does. CLR high holds both flops clear.
    """

    def __init__(self, clear=True):
        self.clear = clear
        self.up = None
        self.down = None

    @property
    def state(self):
        if self.up is not None and self.down is None:
            return "up"
        if self.down is not None and self.up is None:
            return "down"
        return "idle"

    def set_clear(self, level):
        self.clear = bool(level)
        if self.clear:
            self.up = self.down = None

    def force(self, state, t):
        """Put the flops in a state as a stray edge at t would, then apply CLR as it stands."""
        if state == "up":
            self.up, self.down = t, None
        elif state == "down":
            self.up, self.down = None, t
        else:
            raise BenchError(f"no PFD state {state!r}")
        self.set_clear(self.clear)

    def ref_edge(self, t):
        if not self.clear and self.up is None:
            self.up = t
        return self._pair()

    def div_edge(self, t):
        if not self.clear and self.down is None:
            self.down = t
        return self._pair()

    def _pair(self):
        if self.up is None or self.down is None:
            return None
        pair = (self.up, self.down)
        self.up = self.down = None
        return pair


# measurements

def lol_delay(stop_time, rise_time):
    """Time from REF's last transition to LOL rising (s); a missing or early rise is an error."""
    if rise_time is None:
        raise BenchError("LOL did not rise")
    if not (math.isfinite(stop_time) and math.isfinite(rise_time)):
        raise BenchError("LOL delay from a time that is not a number")
    if rise_time < stop_time:
        raise BenchError(f"LOL rose {(stop_time - rise_time) * 1e9:.1f} ns before REF stopped")
    return rise_time - stop_time


def locked_frequency(frequencies):
    """Mean of the ring frequency over the samples before REF stops (FINE dithers)."""
    values = [float(f) for f in frequencies]
    if not values or any(not math.isfinite(f) or f <= 0 for f in values):
        raise BenchError("no locked frequency to hold over")
    return sum(values) / len(values)


def holdover_drift(frequencies, locked):
    """Largest output frequency error in holdover, as a percentage of the locked frequency."""
    values = [float(f) for f in frequencies]
    if not values:
        raise BenchError("no holdover samples")
    if not (math.isfinite(locked) and locked > 0):
        raise BenchError(f"locked frequency {locked!r} is not usable")
    if any(not math.isfinite(f) for f in values):
        raise BenchError("holdover sample that is not a number")
    return 100 * max(abs(f - locked) for f in values) / locked


def step_response(samples, step_time, end_time, limit=LOCK_LIMIT_LSB, before=STANDING_SPAN):
    """Phase excursion and recovery time after a band step.

    samples are (time, error in LSB) of the conversions. The error is taken against its mean
    over `before` ahead of the step, which is the standing error that a compressed temperature
    ramp leaves. The recovery time runs from the step to the last sample more than `limit` from
    that mean before end_time, and the excursion is the largest distance in that span. Returns
    (excursion, recovery, standing); a step without samples on both sides is an error.
    """
    ahead = [e for t, e in samples if step_time - before <= t < step_time]
    after = [(t, e) for t, e in samples if step_time <= t < end_time]
    if not ahead or not after:
        raise BenchError(f"no detector samples around the band step at {step_time * 1e6:.3f} us")
    standing = sum(ahead) / len(ahead)
    excursion = max(abs(e - standing) for _, e in after)
    outside = [t for t, e in after if abs(e - standing) > limit]
    recovery = (outside[-1] - step_time) if outside else 0.0
    return excursion, recovery, standing


def peak_error(samples, start, end):
    """Largest phase error (LSB, either sign) among the conversions from start to before end."""
    span = [e for t, e in samples if start <= t < end]
    if not span:
        raise BenchError(f"no detector samples from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    if any(not math.isfinite(e) for e in span):
        raise BenchError("phase error that is not a number")
    return max(abs(e) for e in span)


def ramp_summary(found, low, high):
    """Figure line and values of a temperature ramp from its {corner: result} runs."""
    parts = [f"{found[c]['worst']:.1f} LSB at {c} ({found[c]['steps']} steps)" for c in found]
    first = next(iter(found.values()))
    figure = (f"worst excursion at a band step {' and '.join(parts)}, peak error "
              f"{max(f['peak'] for f in found.values()):.1f} LSB, back within 4 LSB in "
              f"{max(f['slowest'] for f in found.values()) * 1e6:.2f} us at worst, standing "
              f"{max(f['standing'] for f in found.values()):.1f} LSB; "
              f"{low:g} to {high:g} C in {first['ms']:.2f} ms each way "
              f"({first['rate']:g} K a REF cycle)")
    values = dict(worst_excursion_lsb=max(f["worst"] for f in found.values()),
                  peak_error_lsb=max(f["peak"] for f in found.values()),
                  standing_error_lsb=max(f["standing"] for f in found.values()),
                  ramp_ms=first["ms"])
    return figure, values


def transition_margin(t, edges):
    """Distance from t to the nearest edge (s); infinite with no edges."""
    return min((abs(t - edge) for edge in edges), default=math.inf)


# parameter files

def case_parameters(corner, folder=PARAMETER_FOLDER):
    """Fitted parameters of a corner and the run they came from.

    A missing or garbled file, or one that names no generator run, is an error, and the ramps
    never fall back to the nominal set.
    """
    path = Path(folder) / f"parameters_{corner}.json"
    if not path.is_file():
        raise BenchError(f"no parameter file {path} for the {corner} ramp "
                         "(make case-parameters writes it)")
    try:
        params = Parameters.load(path)
    except ParameterError as error:
        raise BenchError(f"garbled parameter file {path}: {error}") from error
    origin = params.notes.get("generator")
    if not isinstance(origin, dict) or not all(isinstance(origin.get(key), str) and origin[key]
                                               for key in ORIGIN_KEYS):
        raise BenchError(f"parameter file {path} names no generator run "
                         f"({', '.join(ORIGIN_KEYS)})")
    if params.corner != corner or origin["corner"] != corner:
        raise BenchError(f"parameter file {path} holds corner {params.corner} from a run at "
                         f"{origin['corner']}, not {corner}")
    return params, origin


def origin_line(corner, folder=PARAMETER_FOLDER):
    params, origin = case_parameters(corner, folder)
    path = Path(folder) / f"parameters_{corner}.json"
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    return (f"{corner} at N {RAMP_CORNERS[corner]}: {shown}, {params.temperature:g} C, "
            f"{origin['bench']} bench at {origin['corner']} of commit {origin['commit'][:12]} "
            f"({origin['command']})")


def parameter_lines(names, folder=PARAMETER_FOLDER):
    """What each case runs on, one line a case and corner; a ramp's file must load."""
    lines = []
    for name in names:
        if name in RAMP_RATES:
            for corner in RAMP_CORNERS:
                lines.append(f"  {name:<22} {origin_line(corner, folder)}")
        else:
            lines.append(f"  {name:<22} {NOMINAL_USE[name]}")
    return lines


# results

def read_results(path, names):
    """Case results written by the simulation; a missing, partial or garbled file is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from error
    if not isinstance(data, dict) or data.get("complete") is not True:
        raise BenchError(f"results in {path} are incomplete")
    cases = data.get("cases")
    if not isinstance(cases, list):
        raise BenchError(f"results in {path} hold no case list")
    found = [case.get("name") if isinstance(case, dict) else None for case in cases]
    if found != list(names):
        raise BenchError(f"results list cases {found}, expected {list(names)}")
    for case in cases:
        checks, failed = case.get("checks"), case.get("failed")
        if not isinstance(checks, int) or isinstance(checks, bool) or checks < 1:
            raise BenchError(f"case {case['name']} made no checks")
        if not isinstance(failed, list) or len(failed) > checks:
            raise BenchError(f"case {case['name']} has a garbled failure list")
        if not isinstance(case.get("figure"), str) or not isinstance(case.get("values"), dict):
            raise BenchError(f"case {case['name']} has no figure")
        if case.get("error") is not None:
            raise BenchError(f"case {case['name']} did not run: {case['error']}")
    return cases


def is_listed(case, message):
    """True where a failed check is the case's known, listed miss."""
    return message.startswith(LISTED.get(case["name"], ()))


def case_line(case):
    verdict = "PASS"
    if case["failed"]:
        known = all(is_listed(case, message) for message in case["failed"])
        verdict = "MISS" if known else "FAIL"
    return f"{case['name']:<22} {verdict}  {case['figure']}"


def tally(cases):
    """Failed checks that count as failures, and the listed misses."""
    misses = [is_listed(case, message) for case in cases for message in case["failed"]]
    return misses.count(False), misses.count(True)


# simulation

def rtl_sources(rtl):
    return logic_reset.sources(rtl)


def plan(names, settings):
    """Simulations of a run as (cases, settings) pairs.

    The temperature ramps take most of the bench's time, so where they run beside other cases
    each ramp corner gets a simulation of its own, except the first, which runs with the other
    cases. The parts are joined again afterwards.
    """
    ramps = [name for name in names if name in RAMP_RATES]
    if not ramps or len(names) == 1 or "ramp_corners" in settings:
        return [(list(names), settings)]
    pieces = [(name, corner) for name in ramps for corner in RAMP_CORNERS]
    others = [name for name in names if name not in RAMP_RATES]
    first, corner = pieces[0]
    jobs = [([name for name in names if name in others or name == first],
             dict(settings, ramp_corners=[corner]))]
    jobs += [([name], dict(settings, ramp_corners=[corner])) for name, corner in pieces[1:]]
    return jobs


def simulate(names, folder, rtl=ROOT / "rtl", settings=None, log=None, parallel=2):
    """Build the harness with rtl and run the named cases; returns their results."""
    folder = Path(folder).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    jobs = plan(names, dict(settings or {}))
    if len(jobs) == 1:
        return run_cases(list(names), folder, rtl, jobs[0][1], log)

    def one(index):
        cases, own = jobs[index]
        if index == 0:
            return run_cases(cases, folder, rtl, own, log)
        where = folder / f"{cases[0]}_{own['ramp_corners'][0]}"
        return run_cases(cases, where, rtl, own)

    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        parts = list(pool.map(one, range(len(jobs))))
    joined = {}
    for part in parts:
        for case in part:
            if case["name"] in joined:
                join_ramps(joined[case["name"]], case)
            else:
                joined[case["name"]] = case
    return [joined[name] for name in names]


def run_cases(names, folder, rtl, settings, log=None):
    """Build the harness in folder and run the named cases there; returns their results."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    log = folder / "simulation.log" if log is None else Path(log)
    build = folder / "sim_build"
    environment = {"NAMSAN_LOGIC_CASES": ",".join(names),
                   "NAMSAN_LOGIC_RESULTS": str(results),
                   "NAMSAN_LOGIC_SETTINGS": json.dumps(settings)}
    runner = get_runner("icarus")
    try:
        runner.build(sources=[HARNESS] + rtl_sources(rtl), hdl_toplevel=TOP, build_dir=build,
                     always=True, timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the harness did not build (see {folder / 'build.log'}): {error}")
    except logic_reset.ResetTestError as error:
        raise BenchError(str(error)) from error
    try:
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=build,
                    test_dir=folder, extra_env=environment, log_file=log,
                    results_xml=str(folder / "cocotb.xml"))
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulation did not run (see {log}): {error}")
    return read_results(results, names)


def join_ramps(case, other):
    """Add the other corner's temperature ramp to case, in place."""
    case["checks"] += other["checks"]
    case["failed"] += other["failed"]
    corners = [part.get("values", {}).get("corners") for part in (case, other)]
    if not all(corners):
        case["figure"] = "not measured at every corner"
        return
    merged = {**corners[0], **corners[1]}
    found = {corner: merged[corner] for corner in RAMP_CORNERS if corner in merged}
    case["figure"], values = ramp_summary(found, RAMP_LOW, RAMP_HIGH)
    case["values"].update(values, corners=found)


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", DEFAULT_FOLDER))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=",".join(CASES),
                        help="comma-separated subset of " + ", ".join(CASES))
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--parameters", type=Path, default=PARAMETER_FOLDER,
                        help="folder of the ramps' parameter files")
    parser.add_argument("--parallel", type=int, default=2, help="simulations at a time")
    options = parser.parse_args(argv)
    names = [name for name in options.cases.split(",") if name]
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        parser.error(f"unknown cases {unknown}")
    folder = (options.folder or run_folder()).resolve()
    parameters = options.parameters.resolve()

    started = time.time()
    try:
        print("parameters of each case:\n" + "\n".join(parameter_lines(names, parameters)),
              flush=True)
        cases = simulate(names, folder / "cases", options.rtl,
                         settings={"parameter_folder": str(parameters)},
                         parallel=options.parallel)
        unknowns = logic_reset.run(options.rtl, folder / "reset")
    except (BenchError, logic_reset.ResetTestError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for case in cases:
        print(case_line(case))
        for message in case["failed"]:
            label = "listed miss" if is_listed(case, message) else "miss"
            print(f"    {label}: {message}")
    failures, listed = tally(cases)
    checks = sum(case["checks"] for case in cases)
    print(f"{checks} checks in {len(cases)} cases, {(time.time() - started) / 60:.1f} minutes")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
