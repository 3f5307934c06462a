import numpy as np
import pytest

from namsan import bias_step

TIMING = dict(BIAS_HOLD_CYCLES=50, BIAS_TIMEOUT_CYCLES=500, SOFT_START_CYCLES=100,
              SS_STEP_CYCLES=14)
T = bias_step.T_REF


def test_rtl_timing_reads_the_sequencer():
    assert bias_step.rtl_timing() == TIMING


def test_rtl_timing_missing_parameter(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer #(parameter int BIAS_HOLD_CYCLES = 50) ();\nendmodule\n")
    with pytest.raises(bias_step.StepError):
        bias_step.rtl_timing(path)


def test_sequence_from_bias_ok():
    # BIAS_OK just after EN's edge: the first edge to see it is 1, the hold counts from 3
    fast, steps = bias_step.sequence(0.0, 1e-9, TIMING)
    assert fast == pytest.approx(52 * T)
    assert [value for _, value in steps] == [1, 2, 3, 4, 5, 6, 7]
    assert steps[0][0] == pytest.approx(66 * T)
    assert steps[-1][0] == pytest.approx(150 * T)


def test_sequence_later_bias_ok_moves_everything():
    fast, steps = bias_step.sequence(1e-6, 1e-6 + 3.001e-6, TIMING)
    assert fast == pytest.approx(1e-6 + (151 + 51) * T)
    assert steps[-1][0] - fast == pytest.approx(98 * T)


def test_sequence_soft_start_end_sets_seven():
    timing = dict(TIMING, SS_STEP_CYCLES=20)
    _, steps = bias_step.sequence(0.0, 1e-9, timing)
    assert [value for _, value in steps] == [1, 2, 3, 4, 7]
    assert steps[-1][0] == pytest.approx((52 + 100) * T)


def test_sequence_after_timeout():
    assert bias_step.sequence(0.0, 497.5 * T, TIMING) is not None
    assert bias_step.sequence(0.0, 498.5 * T, TIMING) is None


def test_pwl_and_bits():
    text = bias_step.pwl([(1e-6, 1), (2e-6, 1), (3e-6, 0)], 1.8)
    assert text.split()[:2] == ["0", "0"]
    assert "1.000000e-06 0 1.000100e-06 1.8" in text
    assert "2.000000e-06" not in text
    assert text.endswith("1 0")
    assert bias_step.pwl([], 1.8, 1) == "0 1.8 1 1.8"
    assert bias_step.bit_points([(1, 5), (2, 6)], 0) == [(1, 1), (2, 0)]


def test_rising_time_and_fall():
    t = np.linspace(0, 10, 101)
    v = np.clip(t - 4, 0, 1.8)
    assert bias_step.rising_time(t, v, 0.9, 0) == pytest.approx(4.9)
    assert bias_step.rising_time(t, v, 0.9, 6) is None
    assert not bias_step.falls_after(t, v, 0.9, 5)
    assert bias_step.falls_after(t, 1.8 - v, 0.9, 5)


def test_error_and_drift():
    t = np.linspace(0, 100e-6, 1001)
    current = 20e-6 * (1 - 0.01 * np.exp(-t / 10e-6))
    assert bias_step.error_pct(t, current, 0.0, 20e-6) == pytest.approx(-1.0)
    vref = 1.3 + 1e-3 * (t / 100e-6)
    assert bias_step.drift_codes(t, vref, 0.0, 50e-6, 0.5e-3) == pytest.approx(1.0)
    with pytest.raises(bias_step.StepError):
        bias_step.drift_codes(t, vref, 60e-6, 50e-6, 0.5e-3)
    with pytest.raises(bias_step.StepError):
        bias_step.drift_codes(t, vref, 0.0, 50e-6, 0.0)
    assert bias_step.average(t, vref, 0.0, 100e-6) == pytest.approx(1.3005, abs=1e-6)
    with pytest.raises(bias_step.StepError):
        bias_step.value_at(t, vref, 200e-6)


def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    rows = [f"{k} {k} {k} {2 * k} {k} {3 * k}" for k in range(12)]
    path.write_text("\n".join(rows) + "\n")
    t, (a, b, c) = bias_step.read_columns(path, 3)
    assert list(c[:3]) == [0, 3, 6]
    with pytest.raises(bias_step.StepError):
        bias_step.read_columns(path, 2)
