"""Model bench: block fits at this corner, the trimmed loop, and the logic run around the model."""

import argparse
import re
import subprocess
import sys
import time

from benches.bias_step_bench import EN_TIME, StepBench, bias_ok_time
from namsan import bias_step
from namsan.fit import BlockFit
from namsan.harness import ROOT, BenchError
from namsan.measure import MeasureError
from namsan.model import GAIN_BITS, Loop, ModelError
from namsan.tuning import farthest

DIVIDERS = (22, 18)
BANDWIDTH_CENTRE_MHZ = 1.0
LOGIC_FIGURES = ("cold_start_us", "lol_detect_us", "holdover_drift_pct")
LOGIC_CASES = "cold_start,ref_stop"


def parameter_notes(params, fit):
    fitted = [band for band, entry in enumerate(params.bands) if entry.fitted]
    lines = [f"# fit at {params.corner}, {params.temperature:g} C (second temperature "
             f"{fit.other_temperature:g} C): DAC {params.vref(0):.4f} to {params.vref(127):.4f} V, "
             f"DAC pole {params.dac_pole / 1e6:.1f} MHz, LDO pole {params.ldo_pole / 1e6:.2f} MHz "
             f"at {fit.ldo_load * 1e3:.3f} mA (band {fit.load_band})"]
    lines.append(f"# detector: t_res {params.t_res * 1e12:.2f} ps, gain mismatch "
                 f"{params.gain_mismatch * 100:+.1f} %, offset {params.offset:+.2f} LSB, codes " +
                 ", ".join(f"{code} at {error * 1e9:+.3f} ns"
                           for error, code in zip(fit.detector_errors, fit.detector_codes)))
    for band in fitted:
        entry = params.bands[band]
        k_dco = float(params.k_dco(band, 64))
        lines.append(f"# band {band}: {entry.frequency / 1e9:.4f} GHz at FINE 64, K_dco "
                     f"{k_dco / 1e6:.3f} MHz a code, {entry.temperature_coefficient * 100:+.3f} % "
                     f"a kelvin")
    lines.append("# bands at FINE 64 (GHz): " + " ".join(f"{entry.frequency / 1e9:.3f}"
                                                        for entry in params.bands))
    lines.append(f"# ring threshold {params.ring_threshold:.3f} V; divider delay and soft-start "
                 "shares are design values, not measured here")
    return lines


def loop_notes(loop):
    return (f"# N {loop.n}: band {loop.band}, FINE {loop.fine:.1f}, counts {loop.counts[0]} and "
            f"{loop.counts[1]}, kp {loop.kp_code}/2^{GAIN_BITS} ki {loop.ki_code}/2^{GAIN_BITS}, "
            f"K_dco {loop.k_dco / 1e6:.3f} MHz a code, G {loop.gain:.4f}, crossover "
            f"{loop.crossover_hz() / 1e6:.3f} MHz, phase margin {loop.phase_margin_deg():.1f} deg "
            f"(equation (9): {loop.equation9_phase_margin_deg():.1f} deg), -3 dB "
            f"{loop.bandwidth_hz() / 1e6:.3f} MHz, peaking {loop.peaking_db():.2f} dB")


def logic_figures(folder, bias_ok_us):
    """Figures of the logic closed around the model, or None where the runner is not built."""
    if not (ROOT / "namsan" / "logic_run.py").exists():
        return None
    command = [sys.executable, "-m", "namsan.logic_run", "--params",
               str(folder / "model_parameters.json"), "--cases", LOGIC_CASES,
               "--out", str(folder / "logic"), "--bias-ok-us", f"{bias_ok_us:.4f}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "logic_run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for name in LOGIC_FIGURES:
        found = re.search(rf"^{name} = (\S+)\s*$", result.stdout, re.M)
        if found:
            figures[name] = float(found.group(1))
    if result.returncode != 0:
        raise BenchError(f"logic run exited with {result.returncode} (see logic_run.log)",
                         figures)
    missing = [name for name in LOGIC_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"logic run gave no {', '.join(missing)} (see logic_run.log)", figures)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parallel", type=int, default=3,
                        help="ngspice runs at a time (each one thread)")
    parser.add_argument("--tdc", default=str(ROOT / "blocks" / "tdc.spice"),
                        help="detector netlist that the detector deck includes")
    args = parser.parse_args()
    started = time.time()

    fit = None
    try:
        fit = BlockFit(args.parallel, args.tdc)
        fit.measure_all()
        params = fit.parameters()
        params.save(fit.folder / "model_parameters.json")
        loops = [Loop.trimmed(params, n) for n in DIVIDERS]
        notes = parameter_notes(params, fit) + [loop_notes(loop) for loop in loops]
        if fit.tdc != (ROOT / "blocks" / "tdc.spice").resolve():
            notes.append(f"# detector netlist {fit.tdc}, not blocks/tdc.spice")
        figures = {
            "bandwidth_mhz": farthest([loop.bandwidth_hz() / 1e6 for loop in loops],
                                      BANDWIDTH_CENTRE_MHZ),
            "peaking_db": max(loop.peaking_db() for loop in loops),
        }

        # the cold start waits for this corner's own BIAS_OK
        bias_ok_us = (bias_ok_time(StepBench(), bias_step.rtl_timing(), "bias_start")
                      - EN_TIME) * 1e6
        notes.append(f"# BIAS_OK {bias_ok_us:.3f} us after EN (EN step, FAST high), which the "
                     "logic's cold start takes")
    except (BenchError, MeasureError, ModelError, bias_step.StepError, OSError) as error:
        if fit is not None:
            print("\n".join(fit.measured_notes()))
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    failed = False
    try:
        logic = logic_figures(fit.folder, bias_ok_us)
        if logic is None:
            notes.append("# namsan.logic_run is not built yet, so cold_start_us, lol_detect_us "
                         "and holdover_drift_pct are not measured")
        else:
            figures.update(logic)
    except BenchError as error:
        figures.update(error.args[1] if len(error.args) > 1 else {})
        print(f"model bench: {error.args[0]}", file=sys.stderr)
        failed = True

    notes.append("# run minutes: " + ", ".join(f"{name} {minutes:.1f}"
                                               for name, minutes in fit.minutes.items()) +
                 f"; whole bench {(time.time() - started) / 60:.1f}")
    print("\n".join(notes))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
