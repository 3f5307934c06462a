"""Tuning-curve measurements on tables with known answers."""

import numpy as np
import pytest

from namsan import tuning
from namsan.measure import MeasureError

CODES = 128


def dac(lsb=0.6e-3, start=1.28):
    return start + lsb * np.arange(CODES)


def band_curve(vref, points):
    codes = sorted(points)
    return tuning.interpolate(vref[codes], [points[code] for code in codes], vref)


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
    forward = tuning.interpolate(vref[[0, 127]], [1.0e9, 1.1e9], vref)
    backward = tuning.interpolate(vref[[127, 0]], [1.1e9, 1.0e9], vref)
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("points, values, codes", [
    ([1.28], [1.0e9], [1.28]),
    ([1.28, 1.36], [1.0e9], [1.30]),
    ([1.28, 1.30, 1.30, 1.36], [1.0e9, 1.03e9, 1.04e9, 1.1e9], [1.29, 1.33]),
    ([1.28, float("nan")], [1.0e9, 1.1e9], [1.30]),
    ([1.28, 1.36], [1.0e9, float("inf")], [1.30]),
    ([1.30, 1.36], [1.0e9, 1.1e9], [1.28, 1.32]),
])
def test_interpolation_refuses_bad_points(points, values, codes):
    with pytest.raises(MeasureError):
        tuning.interpolate(points, values, codes)


# overlap, steps and preset

def linear(low, high):
    return np.linspace(low, high, CODES)


def test_overlap_takes_the_wider_span():
    curves = [linear(0.60e9, 0.70e9), linear(0.68e9, 0.80e9), linear(0.77e9, 0.87e9)]
    assert tuning.overlap_min(curves) == pytest.approx(100 * 0.02 / 0.12)
    assert tuning.overlap_min(curves[1:]) == pytest.approx(100 * 0.03 / 0.12)


def test_overlap_is_negative_for_a_gap():
    curves = [linear(0.60e9, 0.70e9), linear(0.71e9, 0.81e9)]
    assert tuning.overlap_min(curves) == pytest.approx(-10)


def test_overlap_refuses_a_falling_band():
    with pytest.raises(MeasureError):
        tuning.overlap_min([linear(0.70e9, 0.60e9), linear(0.65e9, 0.75e9)])


@pytest.mark.parametrize("starts", [(0.60, 0.69, 0.75), (0.60, 0.66, 0.75)])
def test_overlap_finds_the_worst_pair_anywhere(starts):
    curves = [linear(start * 1e9, start * 1e9 + 0.1e9) for start in starts]
    assert tuning.overlap_min(curves) == pytest.approx(10)


def test_span_takes_every_band_and_code():
    curves = [linear(0.70e9, 0.80e9), linear(0.65e9, 0.90e9), linear(0.85e9, 0.95e9)]
    curves[2][60] = 1.02e9
    assert tuning.frequency_span(curves) == pytest.approx((0.65e9, 1.02e9))
    assert tuning.frequency_span([curve[::-1] for curve in curves[::-1]]) == pytest.approx(
        (0.65e9, 1.02e9))


@pytest.mark.parametrize("curves", [[], [linear(0.6e9, 0.7e9), np.full(CODES, np.nan)]])
def test_span_refuses_an_empty_or_garbled_table(curves):
    with pytest.raises(MeasureError):
        tuning.frequency_span(curves)


@pytest.mark.parametrize("values, centre, worst", [
    ([48.0, 53.5, 51.0], 50, 53.5),
    ([52.0, 45.5, 49.0], 50, 45.5),
    ([0.002, -0.004, 0.003], 0, -0.004),
    ([-0.002, 0.004, -0.003], 0, 0.004),
])
def test_farthest_keeps_the_worst_and_its_sign(values, centre, worst):
    assert tuning.farthest(values, centre) == pytest.approx(worst)
    assert tuning.farthest(values[::-1], centre) == pytest.approx(worst)


@pytest.mark.parametrize("values", [[], [50.0, float("nan")]])
def test_farthest_refuses_no_values_or_garbage(values):
    with pytest.raises(MeasureError):
        tuning.farthest(values, 50)


def test_steps_cover_the_bands_given_only():
    low = linear(0.60e9, 0.70e9)
    mid = linear(0.95e9, 1.05e9)
    mid[50] -= 1e6
    high = linear(1.00e9, 1.30e9)
    step_max, step_min = tuning.fine_steps([low, mid, high], [1])
    assert step_max == pytest.approx(0.1e9 / 127 + 1e6)
    assert step_min == pytest.approx(0.1e9 / 127 - 1e6)
    assert step_min < 0 < step_max


def test_steps_take_the_worst_of_every_band():
    smooth = linear(0.95e9, 1.05e9)
    rough = linear(1.00e9, 1.10e9)
    rough[70] += 0.3e6
    rough[20] -= 0.2e6
    lsb = 0.1e9 / 127
    for curves in ([smooth, rough], [rough, smooth]):
        step_max, step_min = tuning.fine_steps(curves, [0, 1])
        assert step_max == pytest.approx(lsb + 0.3e6)
        assert step_min == pytest.approx(lsb - 0.3e6)


def test_steps_refuse_no_band():
    with pytest.raises(MeasureError):
        tuning.fine_steps([linear(0.6e9, 0.7e9)], [])


def test_reach_and_preset():
    curves = [linear(0.80e9, 0.92e9), linear(1.02e9, 1.12e9), linear(1.06e9, 1.16e9),
              linear(1.15e9, 1.25e9)]
    assert [tuning.reaches(curve) for curve in curves] == [True, True, True, False]
    band, code = tuning.preset(curves)
    assert band == 2
    assert curves[2][code] == pytest.approx(1.1e9, abs=0.1e9 / 254)


@pytest.mark.parametrize("order", [1, -1])
def test_preset_takes_the_band_nearest_its_middle(order):
    curves = [linear(1.04e9, 1.14e9), linear(1.08e9, 1.18e9), linear(1.01e9, 1.11e9)][::order]
    band, code = tuning.preset(curves)
    assert curves[band][0] == pytest.approx(1.04e9)
    assert curves[band][code] == pytest.approx(1.1e9, abs=0.1e9 / 254)


def test_preset_refuses_a_missing_target():
    with pytest.raises(MeasureError):
        tuning.preset([linear(0.6e9, 0.7e9)])


# DAC levels and run results

def level_lines(levels):
    return "".join(f"code = {code:.12e}\nv(vref) = {level:.12e}\n"
                   for code, level in enumerate(levels))


def test_levels_come_in_code_order(tmp_path):
    path = tmp_path / "dac.txt"
    lines = level_lines(dac()).splitlines(keepends=True)
    pairs = ["".join(lines[index:index + 2]) for index in range(0, len(lines), 2)]
    path.write_text("".join(reversed(pairs)) + "\n")
    levels = tuning.read_levels(path)
    assert levels == pytest.approx(dac(), abs=1e-12)
    assert np.diff(levels) == pytest.approx(np.full(CODES - 1, 0.6e-3), abs=1e-12)


CODE_5 = "code = 5.000000000000e+00\nv(vref) = 1.300000000000e+00\n"


@pytest.mark.parametrize("old, new", [
    (CODE_5, "code = 5\nv(vref) = volts\n"),
    (CODE_5, "code = 5\nv(vref) 1.3\n"),
    (CODE_5, "code = 5\nv(vref) = nan\n"),
    (CODE_5, "code = 5.5\nv(vref) = 1.3\n"),
    (CODE_5, CODE_5 + "code = 128\nv(vref) = 1.3\n"),
    (CODE_5, CODE_5 + "code = -1\nv(vref) = 1.3\n"),
    (CODE_5, CODE_5 + "code = 4\nv(vref) = 1.31\n"),
    (CODE_5, "code = 5\ncode = 5\nv(vref) = 1.3\n"),
    (CODE_5, ""),
], ids=["unparsed", "no_equals", "nan", "fraction", "too_high", "negative", "repeated",
        "code_twice", "missing"])
def test_levels_refuse_a_garbled_file(tmp_path, old, new):
    text = level_lines(np.full(CODES, 1.3))
    assert text.count(old) == 1
    path = tmp_path / "dac.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        tuning.read_levels(path)


def test_levels_refuse_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        tuning.read_levels(tmp_path / "absent.txt")


def test_read_points(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("1 5.1e-08 6.1e-08 7.1e-08 5.15e-08 0.004 1.3\n"
                    "0 5.2e-08 6.2e-08 7.2e-08 5.25e-08 0.004 1.3\n")
    rows = tuning.read_points(path, 2)
    assert rows[0][0] == pytest.approx(5.2e-8)
    figures = tuning.point_figures(rows[0])
    assert figures["f"] == pytest.approx(1e9)
    assert figures["duty"] == pytest.approx(50)
    assert figures["drift"] == pytest.approx(0)


def test_read_points_with_an_extra_value(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 5.2e-08 6.2e-08 7.2e-08 5.25e-08 0.004 1.3 0.002\n")
    assert tuning.read_points(path, 1, extra=1)[0][6] == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        tuning.read_points(path, 1)
    path.write_text("0 5.2e-08 6.2e-08 7.2e-08 5.25e-08 0.004 1.3\n")
    with pytest.raises(MeasureError):
        tuning.read_points(path, 1, extra=1)


@pytest.mark.parametrize("text", [
    "0 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
    "0 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004\n1 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
    "0 3.1e-08 rise11 5.1e-08 3.6e-08 0.004 1.3\n1 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
    "0 3.1e-08 nan 5.1e-08 3.6e-08 0.004 1.3\n1 3.1e-08 4.1e-08 5.1e-08 3.6e-08 0.004 1.3\n",
], ids=["missing", "short", "unparsed", "nan"])
def test_read_points_refuses_missing_or_garbled_rows(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tuning.read_points(path, 2)


def test_point_figures_of_a_slowing_ring():
    figures = tuning.point_figures([50e-9, 60.1e-9, 70.1e-9, 50.4e-9, 0.004, 1.3])
    assert figures["f"] == pytest.approx(20 / 20.1e-9)
    assert figures["duty"] == pytest.approx(100 * 0.4 / 20.1 * 20)
    assert figures["drift"] == pytest.approx(0.01)
    assert tuning.point_figures([50e-9, 60e-9, 70.1e-9, 50.4e-9, 0.004, 1.3])["drift"] == \
        pytest.approx(10 / 10.1 - 1)


def test_point_figures_over_ten_periods():
    figures = tuning.point_figures([20e-9, 25.1e-9, 30e-9, 20.4e-9, 0.004, 1.3], 20e-9, 10)
    assert figures["f"] == pytest.approx(1e9)
    assert figures["duty"] == pytest.approx(40)
    assert figures["drift"] == pytest.approx(5.1 / 4.9 - 1)
    assert tuning.point_figures([20e-9, 24.9e-9, 30e-9, 20.4e-9, 0.004, 1.3], 20e-9, 10)[
        "drift"] == pytest.approx(4.9 / 5.1 - 1)
    assert tuning.point_figures([20e-9, 25e-9, 30e-9, 20.4e-9, 0.004, 1.3], 25e-9, 10) is None


@pytest.mark.parametrize("row", [
    [-1, 6.1e-8, 7.1e-8, 5.15e-8, 0.004, 1.3],
    [2.1e-8, 3.1e-8, 4.1e-8, 2.15e-8, 0.004, 1.3],
    [5.1e-8, 6.1e-8, 7.1e-8, 5.0e-8, 0.004, 1.3],
    [5.1e-8, 6.1e-8, 7.1e-8, 6.2e-8, 0.004, 1.3],
    [5.1e-8, 6.1e-8, -1, 5.15e-8, 0.004, 1.3],
    [5.1e-8, 6.1e-8, 7.1e-8, 5.15e-8, -1, 1.3],
    [5.1e-8, 6.1e-8, 7.1e-8, 5.15e-8, 0.004, -1],
])
def test_failed_measurement_gives_no_point(row):
    assert tuning.point_figures(row) is None
