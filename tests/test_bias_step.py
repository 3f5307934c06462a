import numpy as np
import pytest

from benches import bias_step_bench, model_bench
from namsan import bias_step
from namsan.model import Parameters

TIMING = dict(BIAS_HOLD_CYCLES=100, BIAS_TIMEOUT_CYCLES=500, SOFT_START_CYCLES=200,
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
    assert fast == pytest.approx(102 * T)
    assert [value for _, value in steps] == [1, 2, 3, 4, 5, 6, 7]
    assert steps[0][0] == pytest.approx(116 * T)
    assert steps[-1][0] == pytest.approx(302 * T)


def test_sequence_ramp_stops_at_six():
    _, steps = bias_step.sequence(0.0, 1e-9, TIMING)
    assert steps[-2] == (pytest.approx((102 + 84) * T), 6)
    assert steps[-1][0] - steps[-2][0] == pytest.approx(116 * T)


def test_sequence_later_bias_ok_moves_everything():
    fast, steps = bias_step.sequence(1e-6, 1e-6 + 3.001e-6, TIMING)
    assert fast == pytest.approx(1e-6 + (151 + 101) * T)
    assert steps[-1][0] - fast == pytest.approx(200 * T)


def test_sequence_soft_start_end_sets_seven():
    timing = dict(TIMING, SS_STEP_CYCLES=40)
    _, steps = bias_step.sequence(0.0, 1e-9, timing)
    assert [value for _, value in steps] == [1, 2, 3, 4, 7]
    assert steps[-1][0] == pytest.approx((102 + 200) * T)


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


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 x\n" * 12)
    with pytest.raises(bias_step.StepError):
        bias_step.read_columns(path, 2)
    with pytest.raises(bias_step.StepError):
        bias_step.read_columns(tmp_path / "none.dat", 2)


def test_drift_takes_the_larger_excursion_either_way():
    t = np.linspace(0, 10e-6, 1001)
    up = 1.3 + np.where(t < 5e-6, 3e-3, -1e-3) * (t > 1e-6)
    down = 1.3 + np.where(t < 5e-6, -1e-3, 3e-3) * (t > 1e-6)
    assert bias_step.drift_codes(t, up, 0.0, 9e-6, 1e-3) == pytest.approx(3.0)
    assert bias_step.drift_codes(t, down, 0.0, 9e-6, 1e-3) == pytest.approx(3.0)
    assert bias_step.drift_codes(t, 2.6 - up, 0.0, 9e-6, 1e-3) == pytest.approx(3.0)


# operating points

def test_op_commands_set_every_bit_before_each_op():
    lines = bias_step.op_commands([0, 65], 1.8, "op").splitlines()
    assert lines[:7] == [f"alter vfine{bit} dc = 0" for bit in range(6, -1, -1)]
    assert lines[7:9] == ["op", "wrdata op.fine0.dat v(VREF) i(vmdac)"]
    assert lines[9:16] == ["alter vfine6 dc = 1.8"] + [f"alter vfine{bit} dc = 0"
                                                        for bit in range(5, 0, -1)] + \
        ["alter vfine0 dc = 1.8"]
    assert lines[-1] == "wrdata op.fine65.dat v(VREF) i(vmdac)"
    with pytest.raises(bias_step.StepError):
        bias_step.op_commands([128], 1.8, "op")


def write_points(folder, values, run="op"):
    for code, (vref, current) in values.items():
        (folder / f"{run}.fine{code}.dat").write_text(
            f" 1.80000000e+00  {vref:.8e}  1.80000000e+00  {current:.8e} \n")


STRING = {0: (1.27760, 20e-6), 64: (1.31816, 20.1e-6), 65: (1.31879, 20.1e-6),
          127: (1.35810, 19.9e-6)}


def test_operating_points_and_the_string_step(tmp_path):
    write_points(tmp_path, STRING)
    points = bias_step.read_operating_points(tmp_path, "op")
    assert points[64] == pytest.approx((1.31816, 20.1e-6))
    assert bias_step.string_lsb(points) == pytest.approx(0.0805 / 127)
    assert bias_step.string_lsb({127: (1.3, 0), 0: (1.1, 0)}) == pytest.approx(0.2 / 127)


@pytest.mark.parametrize("how", ["missing", "garbled", "two_rows", "off", "high", "order"])
def test_operating_points_refuse_a_bad_file(tmp_path, how):
    values = dict(STRING)
    if how == "off":
        values[64] = (0.02, 3e-9)
    elif how == "high":
        values[64] = (1.31816, 31e-6)
    elif how == "order":
        values[65] = (1.31700, 20e-6)
    write_points(tmp_path, values)
    path = tmp_path / "op.fine64.dat"
    if how == "missing":
        path.unlink()
    elif how == "garbled":
        path.write_text(" 1.8 1.318 1.8 nan \n")
    elif how == "two_rows":
        path.write_text(path.read_text() * 2)
    with pytest.raises(bias_step.StepError):
        bias_step.read_operating_points(tmp_path, "op")


def test_string_step_needs_both_ends():
    with pytest.raises(bias_step.StepError):
        bias_step.string_lsb({0: (1.3, 20e-6), 64: (1.32, 20e-6)})
    with pytest.raises(bias_step.StepError):
        bias_step.string_lsb({0: (1.3, 20e-6), 127: (1.3, 20e-6)})


# settling after SS 7

SETTLED = 1.32
START = 5e-6
TAU = 20e-6


def settling_run(ripple=0.0, span=160e-6):
    """An exponential from 3 % short, with an alternating ripple from 5 us after the start."""
    t = np.arange(0, START + span, 5e-9)
    lag = np.clip(t - START, 0, None)
    v = SETTLED * (1 - 0.03 * np.exp(-lag / TAU))
    v[t < START] = 0.9
    v += ripple * (-1) ** np.arange(len(t)) * (lag > 5e-6)
    return t, v


def test_shortfall_below_the_settled_value():
    t, v = settling_run()
    gaps = bias_step.shortfall(t, v, START, [1e-6, 20e-6, 100e-6], SETTLED)
    expected = [0.03 * SETTLED * np.exp(-lag / TAU) for lag in (1e-6, 20e-6, 100e-6)]
    assert gaps == pytest.approx(expected, rel=2e-3)
    assert bias_step.shortfall(t, v, START, [1e-6], SETTLED - 0.1)[0] < 0


def test_value_near_averages_out_a_ripple():
    t, v = settling_run(ripple=1e-3)
    assert bias_step.value_near(t, v, START + 40e-6, START) == pytest.approx(
        SETTLED * (1 - 0.03 * np.exp(-2)), abs=5e-6)
    assert bias_step.value_near(t, v, START, START) == pytest.approx(SETTLED * 0.97, abs=1e-9)


def test_average_is_the_time_average_of_the_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert bias_step.average(t, v, 0.0, 4.0) == pytest.approx(6.0 / 4)
    assert bias_step.average(t, v, 0.5, 3.5) == pytest.approx((1.5 * 0.5 + 4 + 1.5 * 0.5) / 3)


def test_settling_table_shares_at_its_instants():
    t, v = settling_run(ripple=0.5e-3)
    table = bias_step.settling_table(t, v, START, SETTLED)
    assert [lag for lag, _ in table] == list(bias_step.SETTLING_INSTANTS)
    for lag, share in table[1:]:
        assert share == pytest.approx(0.03 * np.exp(-lag / TAU), rel=2e-3, abs=2e-6)
    assert table[0][1] == pytest.approx(0.03, abs=1e-3)


def test_settling_table_needs_the_whole_span():
    t, v = settling_run(span=140e-6)
    with pytest.raises(bias_step.StepError):
        bias_step.settling_table(t, v, START, SETTLED)
    t, v = settling_run()
    with pytest.raises(bias_step.StepError):
        bias_step.settling_table(t, v, START, 0.0)


# the bench's run and the model bench's note on it

def step_run():
    t, v = settling_run()
    points = {0: (1.2776, 20e-6), 64: (SETTLED, 20e-6), 65: (SETTLED + 0.6e-3, 20e-6),
              127: (1.2776 + 127 * 0.6e-3, 20e-6)}
    return bias_step_bench.StepRun({}, points, 0.6e-3, 2e-6, 3e-6, START, t, v, v, ())


def test_step_run_shortfall_in_lsb():
    run = step_run()
    codes = run.shortfall_codes([3e-6, 100e-6])
    expected = [0.03 * SETTLED * np.exp(-lag / TAU) / 0.6e-3 for lag in (3e-6, 100e-6)]
    assert codes == pytest.approx(expected, rel=2e-3)
    assert run.settling_table()[-1][1] == pytest.approx(0.03 * np.exp(-150e-6 / TAU), rel=2e-3)


def test_model_bench_note_gives_the_shortfall_in_lsb():
    run = step_run()
    params = Parameters.nominal("tt")
    params.vref_settling = run.settling_table()
    note = model_bench.settling_notes(run, params)
    numbers = note.split(" by ")[1].split(" LSB")[0].split(", ")
    expected = [0.03 * SETTLED * np.exp(-lag / TAU) / 0.6e-3
                for lag in model_bench.SETTLING_NOTE_LAGS]
    assert [float(number) for number in numbers] == pytest.approx(expected, abs=0.06)
