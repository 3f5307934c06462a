"""Logic bench: its PFD model and measurements on known inputs, its results, and planted slips."""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from namsan import logic_bench, logic_run
from namsan.logic_bench import BenchError, PhaseDetector

ROOT = Path(__file__).resolve().parents[1]
T_REF = 20e-9


# PFD

def test_pfd_pairs_ref_then_div():
    pfd = PhaseDetector(clear=False)
    assert pfd.ref_edge(10e-9) is None and pfd.state == "up"
    assert pfd.div_edge(10.3e-9) == (10e-9, 10.3e-9)
    assert pfd.state == "idle"


def test_pfd_pairs_div_then_ref():
    pfd = PhaseDetector(clear=False)
    assert pfd.div_edge(9.5e-9) is None and pfd.state == "down"
    assert pfd.ref_edge(10e-9) == (10e-9, 9.5e-9)


def test_pfd_keeps_the_first_edge_while_waiting():
    pfd = PhaseDetector(clear=False)
    pfd.ref_edge(10e-9)
    pfd.ref_edge(30e-9)
    assert pfd.div_edge(31e-9) == (10e-9, 31e-9)


def test_pfd_ignores_edges_while_cleared():
    pfd = PhaseDetector(clear=True)
    assert pfd.ref_edge(10e-9) is None and pfd.div_edge(11e-9) is None
    assert pfd.state == "idle"
    pfd.set_clear(False)
    pfd.ref_edge(30e-9)
    assert pfd.div_edge(30.2e-9) == (30e-9, 30.2e-9)


def test_clear_returns_the_pfd_to_idle():
    pfd = PhaseDetector(clear=False)
    pfd.ref_edge(10e-9)
    pfd.set_clear(True)
    pfd.set_clear(False)
    assert pfd.state == "idle"
    assert pfd.div_edge(52e-9) is None


@pytest.mark.parametrize("state, stale", [("up", (10e-9, 52e-9)), ("down", (70e-9, 10e-9))])
def test_forced_state_survives_only_without_clear(state, stale):
    held = PhaseDetector(clear=True)
    held.force(state, 10e-9)
    assert held.state == "idle"

    running = PhaseDetector(clear=False)
    running.force(state, 10e-9)
    assert running.state == state
    pair = running.div_edge(52e-9) if state == "up" else running.ref_edge(70e-9)
    assert pair == stale


# measurements

def test_lol_delay_is_rise_minus_stop():
    assert logic_bench.lol_delay(3e-6, 3.2e-6) == pytest.approx(0.2e-6)


@pytest.mark.parametrize("stop, rise", [(3e-6, None), (3e-6, 2.9e-6), (math.nan, 3e-6),
                                        (3e-6, math.inf)])
def test_lol_delay_refuses_missing_or_early_rise(stop, rise):
    with pytest.raises(BenchError):
        logic_bench.lol_delay(stop, rise)


def test_locked_frequency_is_the_mean():
    assert logic_bench.locked_frequency([1.0e9, 1.002e9]) == pytest.approx(1.001e9)


@pytest.mark.parametrize("samples", [[], [1e9, 0.0], [1e9, math.nan]])
def test_locked_frequency_refuses_bad_samples(samples):
    with pytest.raises(BenchError):
        logic_bench.locked_frequency(samples)


@pytest.mark.parametrize("samples", [[1.0e9, 1.01e9, 0.995e9], [0.995e9, 1.01e9, 1.0e9]])
def test_holdover_drift_takes_the_largest_error(samples):
    assert logic_bench.holdover_drift(samples, 1.0e9) == pytest.approx(1.0)


def test_holdover_drift_counts_a_fall_as_much_as_a_rise():
    assert logic_bench.holdover_drift([0.98e9], 1.0e9) == pytest.approx(2.0)


@pytest.mark.parametrize("samples, locked", [([], 1e9), ([1e9, math.nan], 1e9), ([1e9], 0.0)])
def test_holdover_drift_refuses_bad_input(samples, locked):
    with pytest.raises(BenchError):
        logic_bench.holdover_drift(samples, locked)


def decay(peak, standing, step=10e-6, tau=1e-6, sign=1.0):
    """Conversions at each REF cycle: a standing error, then a decaying excursion."""
    samples = [(step - k * T_REF, standing) for k in range(100, 0, -1)]
    samples += [(step + k * T_REF, standing + sign * peak * math.exp(-k * T_REF / tau))
                for k in range(300)]
    return samples


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_response_against_a_known_decay(sign):
    # 20 LSB decaying with 1 us falls to 4 LSB after ln 5 us
    excursion, recovery, standing = logic_bench.step_response(decay(20, 3.0, sign=sign), 10e-6,
                                                              16e-6)
    assert excursion == pytest.approx(20, abs=0.01)
    assert standing == pytest.approx(3.0)
    assert recovery == pytest.approx(math.log(5) * 1e-6, abs=T_REF)


def test_step_response_is_taken_from_the_standing_level():
    _, plain, _ = logic_bench.step_response(decay(20, 0.0), 10e-6, 16e-6)
    _, offset, _ = logic_bench.step_response(decay(20, -3.5), 10e-6, 16e-6)
    assert offset == pytest.approx(plain)


def test_step_response_without_excursion_recovers_at_once():
    assert logic_bench.step_response(decay(3, 1.0), 10e-6, 16e-6)[1] == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_error_is_the_largest_magnitude(sign):
    # 20 LSB on a standing 3 LSB peaks at 23 on the standing side and 17 on the other
    assert logic_bench.peak_error(decay(20, 3.0, sign=sign), 10e-6, 16e-6) == \
        pytest.approx(23 if sign > 0 else 17, abs=0.01)


def test_peak_error_keeps_to_its_span():
    samples = decay(20, 0.0) + [(17e-6, -60.0)]
    assert logic_bench.peak_error(samples, 10e-6, 16e-6) == pytest.approx(20, abs=0.01)
    assert logic_bench.peak_error(samples, 10e-6, 18e-6) == pytest.approx(60)


def test_peak_error_refuses_an_empty_span_or_a_bad_sample():
    with pytest.raises(BenchError):
        logic_bench.peak_error(decay(20, 0.0), 40e-6, 50e-6)
    with pytest.raises(BenchError):
        logic_bench.peak_error(decay(20, 0.0) + [(11e-6, math.nan)], 10e-6, 16e-6)


def test_step_response_needs_samples_on_both_sides():
    samples = decay(20, 0.0)
    with pytest.raises(BenchError):
        logic_bench.step_response([s for s in samples if s[0] >= 10e-6], 10e-6, 16e-6)
    with pytest.raises(BenchError):
        logic_bench.step_response(samples, 20e-6, 26e-6)


def test_transition_margin():
    assert logic_bench.transition_margin(20e-9, [10e-9, 30.5e-9, 17e-9]) == pytest.approx(3e-9)
    assert logic_bench.transition_margin(20e-9, []) == math.inf


# results

def good_results(names=("ref_stop",)):
    return dict(complete=True, cases=[dict(name=name, checks=3, failed=["a miss"], figure="x",
                                           values={"lol_detect_us": 0.2}, error=None)
                                      for name in names])


def write(tmp_path, data):
    path = tmp_path / "results.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_results_are_read(tmp_path):
    cases = logic_bench.read_results(write(tmp_path, good_results()), ["ref_stop"])
    assert cases[0]["failed"] == ["a miss"]
    assert logic_bench.case_line(cases[0]).split()[:2] == ["ref_stop", "FAIL"]


def garbled(change):
    data = good_results()
    change(data)
    return data


@pytest.mark.parametrize("data", [
    "", "{", "[]",
    garbled(lambda d: d.update(complete=False)),
    garbled(lambda d: d.update(cases={})),
    garbled(lambda d: d["cases"][0].update(name="cal_fail")),
    garbled(lambda d: d["cases"][0].update(checks=0)),
    garbled(lambda d: d["cases"][0].update(checks="3")),
    garbled(lambda d: d["cases"][0].update(failed=["a", "b", "c", "d"])),
    garbled(lambda d: d["cases"][0].update(figure=None)),
    garbled(lambda d: d["cases"][0].update(error="Traceback")),
    garbled(lambda d: d["cases"].append(d["cases"][0])),
])
def test_garbled_results_fail(tmp_path, data):
    with pytest.raises(BenchError):
        logic_bench.read_results(write(tmp_path, data), ["ref_stop"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.read_results(tmp_path / "none.json", ["ref_stop"])


def test_run_figures_need_every_value():
    results = [dict(name="model_ref_stop", checks=2, failed=[], figure="",
                    values={"lol_detect_us": 0.19, "holdover_drift_pct": 0.002})]
    assert logic_run.figures(results, ["ref_stop"]) == ["lol_detect_us = 0.19",
                                                        "holdover_drift_pct = 0.002"]
    del results[0]["values"]["holdover_drift_pct"]
    with pytest.raises(BenchError):
        logic_run.figures(results, ["ref_stop"])


# simulations

def bench(tmp_path, cases, rtl=None):
    command = [sys.executable, "-m", "namsan.logic_bench", "--cases", cases,
               "--folder", str(tmp_path / "run")]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)


def figure(output, name):
    found = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(found) == 1, output
    return int(found[0].split("=")[1])


def planted(tmp_path, name, old, new, note):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(f"// Deliberate test bug: {note}\n" + text.replace(old, new))
    return rtl


def test_ref_stop_and_cal_fail_pass_on_the_logic(tmp_path):
    result = bench(tmp_path, "ref_stop,cal_fail")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "listed_misses") == 0
    assert figure(result.stdout, "reset_unknowns") == 0
    assert any(line.split()[:2] == ["ref_stop", "PASS"] for line in result.stdout.splitlines())


def test_bias_cases_pass_on_the_logic(tmp_path):
    result = bench(tmp_path, "bias_slow,bias_never")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    lines = [line.split()[:2] for line in result.stdout.splitlines()]
    assert ["bias_slow", "PASS"] in lines and ["bias_never", "PASS"] in lines


def test_sequencer_that_ignores_bias_ok_fails_bias_never(tmp_path):
    rtl = planted(tmp_path, "namsan_logic.sv",
                  "        .bias_ok         (bias_ready),\n        .ref_lost",
                  "        .bias_ok         (1'b1),\n        .ref_lost",
                  "the sequencer takes the bias as settled at once")
    result = bench(tmp_path, "bias_never", rtl)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= 1
    assert "no CAL_FAIL within 20 us" in result.stdout


def test_slow_watchdog_fails_ref_stop(tmp_path):
    rtl = planted(tmp_path, "watchdog.sv", "    parameter int QUIET = 8,",
                  "    parameter int QUIET = 80,", "the watchdog waits 80 DIV cycles")
    result = bench(tmp_path, "ref_stop", rtl)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= 2
    assert "over 12 DIV cycles" in result.stdout


def test_lol_from_a_ref_flop_fails_ref_stop(tmp_path):
    rtl = planted(tmp_path, "namsan_logic.sv", "        .lol              (lol),\n",
                  "        .lol              (lol_div),\n", "LOL retimed on REF")
    path = rtl / "namsan_logic.sv"
    text = path.read_text().replace(
        "    logic ref_rst_n, div_rst_n;\n", "    logic ref_rst_n, div_rst_n, lol_div;\n").replace(
        "    // pins\n",
        "    always_ff @(posedge clk_ref or negedge ref_rst_n)\n"
        "        if (!ref_rst_n) lol <= 1'b0; else lol <= lol_div;\n\n    // pins\n")
    path.write_text(text)
    result = bench(tmp_path, "ref_stop", rtl)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= 2
    assert "LOL did not rise" in result.stdout


def test_fault_patch_fails_ref_stop(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_watchdog_ref_clock.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = bench(tmp_path, "ref_stop", tmp_path / "rtl")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= 2
    assert "LOL did not rise" in result.stdout


def test_rtl_that_does_not_build_gives_no_figure(tmp_path):
    rtl = planted(tmp_path, "regs.sv", "module regs (", "module regs (;",
                  "a syntax error")
    result = bench(tmp_path, "cal_fail", rtl)
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "reset_unknowns" not in result.stdout


def test_logic_run_on_nominal_parameters(tmp_path):
    from namsan.model import Parameters
    params = tmp_path / "tt.json"
    Parameters.nominal("tt").save(params)
    result = subprocess.run([sys.executable, "-m", "namsan.logic_run", "--params", str(params),
                             "--out", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(values) == {"cold_start_us", "lol_detect_us", "holdover_drift_pct"}
    # lock about 16 us after enable, LOL 8 DIV cycles and synchronisers after REF stops, and a
    # held FINE dithering by a fraction of a code
    assert 12 < float(values["cold_start_us"]) < 20
    assert 0.15 < float(values["lol_detect_us"]) < 0.3
    assert 0 < float(values["holdover_drift_pct"]) < 0.05


def test_logic_run_cold_start_waits_for_bias_ok(tmp_path):
    from namsan.model import Parameters
    params = tmp_path / "tt.json"
    Parameters.nominal("tt").save(params)
    starts = []
    for bias_ok in ("0.5", "3.5"):
        result = subprocess.run([sys.executable, "-m", "namsan.logic_run", "--params", str(params),
                                 "--cases", "cold_start", "--bias-ok-us", bias_ok,
                                 "--out", str(tmp_path / f"run{bias_ok}")],
                                cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, result.stderr
        values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        starts.append(float(values["cold_start_us"]))
    assert starts[1] - starts[0] == pytest.approx(3.0, abs=0.3)


def test_logic_run_cold_start_takes_the_settling_table(tmp_path):
    # VREF 3 % short at SS 7 and creeping up over 150 us moves FINE's lock point by about 60
    # codes while the loop acquires, and no lock comes; settled, the same plant locks (above)
    from namsan.model import Parameters
    params = tmp_path / "tt.json"
    nominal = Parameters.nominal("tt")
    nominal.vref_settling = [[0.0, 0.03], [150e-6, 0.0]]
    nominal.save(params)
    result = subprocess.run([sys.executable, "-m", "namsan.logic_run", "--params", str(params),
                             "--cases", "cold_start", "--out", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode != 0
    assert "miss: no lock" in result.stdout
    assert " = " not in result.stdout


@pytest.mark.parametrize("content", [None, "{}", "not json"])
def test_logic_run_refuses_missing_or_garbled_parameters(tmp_path, content):
    params = tmp_path / "p.json"
    if content is not None:
        params.write_text(content)
    result = subprocess.run([sys.executable, "-m", "namsan.logic_run", "--params", str(params),
                             "--out", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert " = " not in result.stdout


def _ramp(worst, steps, peak=30.0):
    return dict(origin="f" * 40, steps=steps, worst=worst, slowest=1.2e-6, standing=3.0,
                peak=peak, ms=3.67, rate=0.9e-3)


def test_join_ramps_adds_the_other_corner():
    from namsan.logic_bench import join_ramps
    ss = dict(name="temperature_ramp", checks=10, failed=[], figure="ss only",
              values=dict(corners={"ss": _ramp(33.1, 4)}))
    ff = dict(name="temperature_ramp", checks=12, failed=["ff miss"], figure="ff only",
              values=dict(corners={"ff": _ramp(35.5, 10, peak=38.8)}))
    join_ramps(ss, ff)
    assert ss["checks"] == 22 and ss["failed"] == ["ff miss"]
    assert "33.1 LSB at ss (4 steps) and 35.5 LSB at ff (10 steps)" in ss["figure"]
    assert ss["values"]["worst_excursion_lsb"] == 35.5
    assert ss["values"]["peak_error_lsb"] == 38.8
    assert "0.0009 K a REF cycle" in ss["figure"]


def test_join_ramps_in_either_order_keeps_ss_first():
    from namsan.logic_bench import join_ramps
    ff = dict(name="temperature_ramp_fast", checks=12, failed=[], figure="ff only",
              values=dict(corners={"ff": _ramp(35.5, 10)}))
    ss = dict(name="temperature_ramp_fast", checks=10, failed=["ss miss"], figure="ss only",
              values=dict(corners={"ss": _ramp(33.1, 4)}))
    join_ramps(ff, ss)
    assert ff["figure"].startswith("worst excursion at a band step 33.1 LSB at ss")
    assert ff["failed"] == ["ss miss"] and ff["values"]["worst_excursion_lsb"] == 35.5


def test_join_ramps_without_a_corner_says_so():
    from namsan.logic_bench import join_ramps
    ss = dict(name="temperature_ramp", checks=1, failed=["no lock"], figure="x", values={})
    ff = dict(name="temperature_ramp", checks=12, failed=[], figure="y",
              values=dict(corners={"ff": _ramp(35.5, 10)}))
    join_ramps(ss, ff)
    assert ss["figure"] == "not measured at every corner"
    assert ss["checks"] == 13


# listed misses

KNOWN = "ff N 18: standing phase error 4.2 LSB in the ramp"


def test_listed_miss_counts_apart_from_failures():
    cases = [dict(name="temperature_ramp", checks=40, failed=[KNOWN], figure="x", values={}),
             dict(name="temperature_ramp_fast", checks=40, failed=[KNOWN], figure="y",
                  values={}),
             dict(name="ref_stop", checks=9, failed=[], figure="z", values={})]
    assert logic_bench.tally(cases) == (1, 1)
    assert logic_bench.tally(cases[::-1]) == (1, 1)
    assert logic_bench.case_line(cases[1]).split()[:2] == ["temperature_ramp_fast", "MISS"]
    assert logic_bench.case_line(cases[0]).split()[:2] == ["temperature_ramp", "FAIL"]
    assert logic_bench.case_line(cases[2]).split()[:2] == ["ref_stop", "PASS"]


def test_other_checks_of_a_listed_case_still_fail():
    case = dict(name="temperature_ramp_fast", checks=40, figure="y", values={},
                failed=[KNOWN, "ss N 22: LOL at 1.20 us in the ramp",
                        "ss N 22: standing phase error 4.5 LSB in the ramp"])
    assert logic_bench.tally([case]) == (2, 1)
    assert logic_bench.case_line(case).split()[:2] == ["temperature_ramp_fast", "FAIL"]


def test_both_ramp_rates_run():
    assert set(logic_bench.RAMP_RATES) <= set(logic_bench.CASES)
    assert logic_bench.RAMP_RATES["temperature_ramp_fast"] > logic_bench.RAMP_RATES[
        "temperature_ramp"]
    assert set(logic_bench.LISTED) <= set(logic_bench.CASES)


def test_plan_runs_every_ramp_corner_once():
    jobs = logic_bench.plan(list(logic_bench.CASES), {})
    pieces = [(name, corner) for cases, settings in jobs for name in cases
              if name in logic_bench.RAMP_RATES for corner in settings["ramp_corners"]]
    assert sorted(pieces) == sorted((name, corner) for name in logic_bench.RAMP_RATES
                                    for corner in logic_bench.RAMP_CORNERS)
    others = [name for name in logic_bench.CASES if name not in logic_bench.RAMP_RATES]
    assert [name for name in jobs[0][0] if name in others] == others
    assert sum(name in cases for cases, _ in jobs for name in others) == len(others)


def test_plan_keeps_a_lone_case_in_one_simulation():
    assert logic_bench.plan(["temperature_ramp_fast"], {}) == [(["temperature_ramp_fast"], {})]
    assert logic_bench.plan(["ref_stop", "cal_fail"], {"n": 22}) == [
        (["ref_stop", "cal_fail"], {"n": 22})]


# parameter files of the ramps

def parameter_file(folder, corner="ss", origin=True, **changes):
    from namsan.model import Parameters
    data = Parameters.nominal(corner).to_dict()
    if origin:
        data["notes"]["generator"] = dict(command="make case-parameters", bench="model",
                                          corner=corner, commit="f" * 40)
    data.update(changes)
    path = Path(folder) / f"parameters_{corner}.json"
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_and_its_origin_are_read(tmp_path):
    parameter_file(tmp_path, "ff")
    params, origin = logic_bench.case_parameters("ff", tmp_path)
    assert params.corner == "ff" and origin["commit"] == "f" * 40
    line = logic_bench.origin_line("ff", tmp_path)
    assert "parameters_ff.json" in line and "model bench at ff" in line and "N 18" in line


@pytest.mark.parametrize("content", ["", "{", "[]", '{"corner": "ss"}'])
def test_garbled_parameter_file_fails(tmp_path, content):
    (tmp_path / "parameters_ss.json").write_text(content)
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.case_parameters("ss", tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    parameter_file(tmp_path, "ff")
    with pytest.raises(BenchError, match="no parameter file"):
        logic_bench.case_parameters("ss", tmp_path)


@pytest.mark.parametrize("notes", [{}, {"generator": "model bench, by hand"},
                                   {"generator": {"command": "make case-parameters",
                                                  "bench": "model", "corner": "ss"}},
                                   {"generator": {"command": "make case-parameters",
                                                  "bench": "model", "corner": "ss",
                                                  "commit": ""}}])
def test_parameter_file_without_origin_fails(tmp_path, notes):
    parameter_file(tmp_path, "ss", origin=False, notes=notes)
    with pytest.raises(BenchError, match="names no generator run"):
        logic_bench.case_parameters("ss", tmp_path)


def test_parameter_file_of_another_corner_fails(tmp_path):
    path = parameter_file(tmp_path, "ff")
    path.rename(tmp_path / "parameters_ss.json")
    with pytest.raises(BenchError, match="not ss"):
        logic_bench.case_parameters("ss", tmp_path)


def test_committed_parameter_files_name_their_run():
    for corner in logic_bench.RAMP_CORNERS:
        params, origin = logic_bench.case_parameters(corner)
        assert params.corner == corner
        assert origin["bench"] == "model" and origin["corner"] == corner
        assert len(origin["commit"].removesuffix("-dirty")) == 40


def test_parameter_lines_name_every_case():
    lines = logic_bench.parameter_lines(list(logic_bench.CASES))
    assert len(lines) == len(logic_bench.CASES) + len(logic_bench.RAMP_RATES) * (
        len(logic_bench.RAMP_CORNERS) - 1)
    for name in logic_bench.CASES:
        assert any(line.split()[0] == name for line in lines)
    assert all(" = " not in line for line in lines)


@pytest.mark.parametrize("content", [None, "not json"])
def test_bench_fails_without_its_parameter_files(tmp_path, content):
    folder = tmp_path / "cases"
    folder.mkdir()
    parameter_file(folder, "ff")
    if content is not None:
        (folder / "parameters_ss.json").write_text(content)
    result = subprocess.run([sys.executable, "-m", "namsan.logic_bench", "--cases",
                             "ref_stop,temperature_ramp", "--folder", str(tmp_path / "run"),
                             "--parameters", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "parameters_ss.json" in result.stderr
    assert " = " not in result.stdout


# writer of the parameter files

def test_writer_names_the_run(tmp_path):
    from namsan import case_parameters
    from namsan.model import Parameters
    run = tmp_path / "run" / "spec" / "model" / "ss"
    run.mkdir(parents=True)
    Parameters.nominal("ss").save(run / "model_parameters.json")
    status = case_parameters.main(["--corner", "ss", "--run", str(tmp_path / "run"),
                                   "--commit", "a" * 40, "--out", str(tmp_path / "cases")])
    assert status == 0
    _, origin = logic_bench.case_parameters("ss", tmp_path / "cases")
    assert origin["commit"] == "a" * 40 and origin["command"] == "make case-parameters"


@pytest.mark.parametrize("fits, corner", [(0, "ss"), (2, "ss"), (1, "ff")])
def test_writer_refuses_a_run_without_one_fit_of_its_corner(tmp_path, fits, corner):
    from namsan import case_parameters
    from namsan.model import Parameters
    for index in range(fits):
        run = tmp_path / "run" / str(index)
        run.mkdir(parents=True)
        Parameters.nominal("ss").save(run / "model_parameters.json")
    (tmp_path / "run").mkdir(exist_ok=True)
    status = case_parameters.main(["--corner", corner, "--run", str(tmp_path / "run"),
                                   "--commit", "a" * 40, "--out", str(tmp_path / "cases")])
    assert status != 0
    assert not (tmp_path / "cases" / f"parameters_{corner}.json").exists()
