"""DCO bench measurements on tuning tables with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_bench  # noqa: E402
from dco_bench import BenchError  # noqa: E402

CODES = 128


def dac(lsb=0.6e-3, start=1.28):
    return start + lsb * np.arange(CODES)


def band_curve(vref, points):
    codes = sorted(points)
    return dco_bench.interpolate(vref[codes], [points[code] for code in codes], vref)


# interpolation

def test_interpolation_is_linear_between_points():
    vref = dac()
    curve = band_curve(vref, {0: 1.00e9, 64: 1.04e9, 127: 1.05e9})
    assert curve[0] == pytest.approx(1.00e9)
    assert curve[32] == pytest.approx(1.02e9)
    assert curve[64] == pytest.approx(1.04e9)
    assert curve[127] == pytest.approx(1.05e9)


def test_interpolation_follows_uneven_dac_steps():
    vref = dac()
    vref[10:] += 1.2e-3
    curve = band_curve(vref, {0: 1.0e9, 127: 1.1e9})
    steps = np.diff(curve)
    assert steps[9] == pytest.approx(3 * steps[0])
    assert steps[8] == pytest.approx(steps[0])


def test_interpolation_takes_points_in_either_order():
    vref = dac()
    forward = dco_bench.interpolate(vref[[0, 127]], [1.0e9, 1.1e9], vref)
    backward = dco_bench.interpolate(vref[[127, 0]], [1.1e9, 1.0e9], vref)
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("points, values", [
    ([1.28], [1.0e9]),
    ([1.28, 1.36], [1.0e9]),
    ([1.28, 1.28], [1.0e9, 1.1e9]),
    ([1.28, float("nan")], [1.0e9, 1.1e9]),
    ([1.30, 1.36], [1.0e9, 1.1e9]),
])
def test_interpolation_refuses_bad_points(points, values):
    with pytest.raises(BenchError):
        dco_bench.interpolate(points, values, dac())


# overlap, steps and preset

def linear(low, high):
    return np.linspace(low, high, CODES)


def test_overlap_takes_the_wider_span():
    curves = [linear(0.60e9, 0.70e9), linear(0.68e9, 0.80e9), linear(0.77e9, 0.87e9)]
    assert dco_bench.overlap_min(curves) == pytest.approx(100 * 0.02 / 0.12)
    assert dco_bench.overlap_min(curves[1:]) == pytest.approx(100 * 0.03 / 0.12)


def test_overlap_is_negative_for_a_gap():
    curves = [linear(0.60e9, 0.70e9), linear(0.71e9, 0.81e9)]
    assert dco_bench.overlap_min(curves) == pytest.approx(-10)


def test_overlap_refuses_a_falling_band():
    with pytest.raises(BenchError):
        dco_bench.overlap_min([linear(0.70e9, 0.60e9), linear(0.65e9, 0.75e9)])


def test_steps_cover_the_bands_given_only():
    low = linear(0.60e9, 0.70e9)
    mid = linear(0.95e9, 1.05e9)
    mid[50] -= 1e6
    high = linear(1.00e9, 1.30e9)
    step_max, step_min = dco_bench.fine_steps([low, mid, high], [1])
    assert step_max == pytest.approx(0.1e9 / 127 + 1e6)
    assert step_min == pytest.approx(0.1e9 / 127 - 1e6)
    assert step_min < 0 < step_max


def test_steps_refuse_no_band():
    with pytest.raises(BenchError):
        dco_bench.fine_steps([linear(0.6e9, 0.7e9)], [])


def test_reach_and_preset():
    curves = [linear(0.80e9, 0.92e9), linear(1.02e9, 1.12e9), linear(1.06e9, 1.16e9),
              linear(1.15e9, 1.25e9)]
    assert [dco_bench.reaches(curve) for curve in curves] == [True, True, True, False]
    band, code = dco_bench.preset(curves)
    assert band == 2
    assert curves[2][code] == pytest.approx(1.1e9, abs=0.1e9 / 254)


def test_preset_refuses_a_missing_target():
    with pytest.raises(BenchError):
        dco_bench.preset([linear(0.6e9, 0.7e9)])


# DAC levels and run results

def test_dac_levels_sample_each_code():
    start, code_time = 1e-6, 300e-9
    time = np.linspace(0, start + CODES * code_time, 200001)
    codes = np.clip(np.floor((time - start) / code_time), 0, CODES - 1)
    levels, drift = dco_bench.dac_levels(time, 1.28 + 0.6e-3 * codes, start, code_time)
    assert levels == pytest.approx(dac())
    assert np.abs(drift).max() == pytest.approx(0, abs=1e-12)


def test_dac_levels_refuse_a_short_run():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(BenchError):
        dco_bench.dac_levels(time, np.ones_like(time))


def test_read_points(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("1 5.1e-08 6.1e-08 7.1e-08 5.15e-08 0.004 1.3\n"
                    "0 5.2e-08 6.2e-08 7.2e-08 5.25e-08 0.004 1.3\n")
    rows = dco_bench.read_points(path, 2)
    assert rows[0][0] == pytest.approx(5.2e-8)
    figures = dco_bench.point_figures(rows[0])
    assert figures["f"] == pytest.approx(1e9)
    assert figures["duty"] == pytest.approx(50)
    assert figures["drift"] == pytest.approx(0)


@pytest.mark.parametrize("text", [
    "0 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
    "0 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004\n1 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
    "0 3.1e-08 rise11 5.1e-08 3.6e-08 0.004 1.3\n1 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
])
def test_read_points_refuses_missing_or_garbled_rows(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        dco_bench.read_points(path, 2)


def test_failed_measurement_gives_no_point():
    assert dco_bench.point_figures([-1, 6.1e-8, 7.1e-8, 5.15e-8, 0.004, 1.3]) is None
    assert dco_bench.point_figures([5.1e-8, 6.1e-8, -1, 5.15e-8, 0.004, 1.3]) is None
    assert dco_bench.point_figures([2.1e-8, 3.1e-8, 4.1e-8, 2.15e-8, 0.004, 1.3]) is None
