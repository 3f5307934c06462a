"""Model bench: block fits at this corner, the trimmed loop, and the logic run around the model."""

import argparse
import re
import subprocess
import sys
import time

from benches import bias_step_bench
from benches.bias_step_bench import EN_TIME, StepBench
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
SETTLING_NOTE_LAGS = (0.0, 1e-6, 3e-6, 12e-6, 32e-6, 100e-6, 150e-6)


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


def settling_notes(run, params):
    """The settling table as a '#' line, its shortfall in LSB of the corner's string."""
    scale = run.vref_settled / run.lsb
    return (f"# VREF(64) after SS 7, from the bias_step sequence at this corner (schematic), in "
            f"the cold start and holdover: below its operating point of {run.vref_settled:.5f} V "
            "by " + ", ".join(f"{params.vref_shortfall(lag) * scale:.1f}"
                              for lag in SETTLING_NOTE_LAGS) +
            " LSB at " + ", ".join(f"{lag * 1e6:g}" for lag in SETTLING_NOTE_LAGS) +
            f" us (LSB {run.lsb * 1e3:.4f} mV)")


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
        loops = [Loop.trimmed(params, n) for n in DIVIDERS]
        notes = parameter_notes(params, fit) + [loop_notes(loop) for loop in loops]
        if fit.tdc != (ROOT / "blocks" / "tdc.spice").resolve():
            notes.append(f"# detector netlist {fit.tdc}, not blocks/tdc.spice")
        figures = {
            "bandwidth_mhz": farthest([loop.bandwidth_hz() / 1e6 for loop in loops],
                                      BANDWIDTH_CENTRE_MHZ),
            "peaking_db": max(loop.peaking_db() for loop in loops),
        }

        # the cold start waits for this corner's own BIAS_OK and sees its VREF settling
        steps = StepBench()
        run = bias_step_bench.measure(steps, "bias_")
        bias_ok_us = (run.rise - EN_TIME) * 1e6
        params.vref_settling = run.settling_table()
        params.notes["vref_settling"] = ("VREF(64)'s shortfall below its operating point after "
                                         "SS reaches 7, from the bias_step sequence run of the "
                                         "model bench at this corner (schematic)")
        params.validate()
        params.save(fit.folder / "model_parameters.json")
        notes.append(f"# BIAS_OK {bias_ok_us:.3f} us after EN (EN step, FAST high), which the "
                     "logic's cold start takes")
        notes.append(settling_notes(run, params))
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

    run_minutes = dict(fit.minutes, **steps.minutes)
    notes.append("# run minutes: " + ", ".join(f"{name} {minutes:.1f}"
                                               for name, minutes in run_minutes.items()) +
                 f"; whole bench {(time.time() - started) / 60:.1f}")
    print("\n".join(notes))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
