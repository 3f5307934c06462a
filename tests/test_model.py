"""Loop model and plant against closed forms and hand-worked cases."""

import json
import math
import re

import numpy as np
import pytest

from namsan import fit, model, reference
from namsan.measure import MeasureError
from namsan.model import (SOFT_START_SHARES, Band, Loop, ModelError, ParameterError, Parameters,
                          Plant)

F_REF = 50e6
T_REF = 1 / F_REF
NO_POLE = 1e11


def params(**changes):
    values = Parameters.nominal("tt").to_dict()
    values.update(changes)
    return Parameters.from_dict(values)


def without_poles():
    return params(dac_pole=NO_POLE, ldo_pole=NO_POLE)


def kp_for(loop_gain, p, n=22, band=None):
    probe = Loop(p, 1.0, 0.0, n, band=band)
    return loop_gain / probe.gain


# loop against closed forms

@pytest.mark.parametrize("loop_gain", [0.05, 0.2])
def test_proportional_loop_without_latency_decays_geometrically(loop_gain):
    p = without_poles()
    loop = Loop(p, kp_for(loop_gain, p), 0.0, 22, latency=0)
    trace = loop.phase_trace(100e-12, 8)
    expected = 100e-12 * (1 - loop_gain) ** np.arange(8)
    assert trace == pytest.approx(expected, rel=1e-6)


def test_proportional_loop_keeps_no_cancelled_pole_at_one():
    p = without_poles()
    loop = Loop(p, kp_for(0.2, p), 0.0, 22, latency=0)
    roots = np.roots(np.trim_zeros(loop.den + loop.num, "b"))
    assert np.all(np.abs(roots - 1) > 0.1)


@pytest.mark.parametrize("loop_gain, stable", [(1.98, True), (2.02, False)])
def test_proportional_loop_without_latency_is_stable_below_a_gain_of_two(loop_gain, stable):
    p = without_poles()
    assert Loop(p, kp_for(loop_gain, p), 0.0, 22, latency=0).stable is stable


def test_proportional_loop_without_latency_matches_closed_form_bandwidth_and_margin():
    p = without_poles()
    loop_gain = 0.1
    loop = Loop(p, kp_for(loop_gain, p), 0.0, 22, latency=0)
    # |G z^-1 / (1 - (1 - G) z^-1)|^2 = 1/2
    rest = 1 - loop_gain
    cosine = (1 + rest ** 2 - 2 * loop_gain ** 2) / (2 * rest)
    assert loop.bandwidth_hz() == pytest.approx(math.acos(cosine) / (2 * math.pi) * F_REF,
                                                rel=1e-4)
    # |G / (2 sin(w/2))| = 1 and the phase is -90 deg - w/2
    crossing = 2 * math.asin(loop_gain / 2)
    assert loop.crossover_hz() == pytest.approx(crossing / (2 * math.pi) * F_REF, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(90 - math.degrees(crossing) / 2, abs=0.01)
    assert loop.peaking_db() == pytest.approx(0, abs=1e-6)


def test_latency_delays_the_first_correction():
    p = without_poles()
    loop = Loop(p, kp_for(0.08, p), kp_for(0.08, p) / 64, 22)
    trace = loop.phase_trace(200e-12, 5)
    assert trace[:3] == pytest.approx([200e-12] * 3)
    # first correction: kp e and ki e together, then the DCO's own sample
    assert trace[3] == pytest.approx(200e-12 * (1 - 0.08 * (1 + 1 / 64)), rel=1e-9)
    assert trace[3] < trace[2]


def test_bandwidth_scales_with_loop_gain():
    p = without_poles()
    narrow = Loop(p, kp_for(0.08, p), kp_for(0.08, p) / 64, 22, latency=0)
    wide = Loop(p, kp_for(0.16, p), kp_for(0.16, p) / 64, 22, latency=0)
    assert wide.bandwidth_hz() / narrow.bandwidth_hz() == pytest.approx(2, rel=0.06)


def test_peaking_rises_with_latency():
    p = params()
    kp = kp_for(0.08, p)
    peaks = [Loop(p, kp, kp / 64, 22, latency=cycles).peaking_db() for cycles in range(5)]
    assert np.all(np.diff(peaks) > 0.05)


def test_design_point_without_poles_and_equation_9():
    p = without_poles()
    kp = kp_for(0.08, p)
    loop = Loop(p, kp, kp / 64, 22)
    assert loop.crossover_hz() == pytest.approx(0.653e6, rel=0.02)
    assert loop.phase_margin_deg() == pytest.approx(67.5, abs=1)
    assert loop.equation9_phase_margin_deg() == pytest.approx(loop.phase_margin_deg(), abs=0.5)
    assert loop.bandwidth_hz() == pytest.approx(0.97e6, rel=0.03)
    assert loop.peaking_db() == pytest.approx(1.18, abs=0.05)


def test_design_point_with_the_plan_poles():
    # LDO at 10 MHz and DAC at 20 MHz take about 5.5 deg at the crossover
    p = params()
    kp = kp_for(0.08, p)
    loop = Loop(p, kp, kp / 64, 22)
    assert loop.crossover_hz() == pytest.approx(0.65e6, rel=0.03)
    assert loop.phase_margin_deg() == pytest.approx(62.0, abs=1)
    assert 3 < loop.equation9_phase_margin_deg() - loop.phase_margin_deg() < 8
    assert loop.bandwidth_hz() == pytest.approx(1.1e6, rel=0.05)
    assert loop.peaking_db() == pytest.approx(1.3, abs=0.1)


def test_equation_9_by_hand():
    # f_bw 1 MHz, kp/ki 64: atan(2 pi 0.02 64) - 5 atan(pi 0.02)
    p = without_poles()
    loop = Loop(p, 0.06, 0.06 / 64, 22)
    expected = math.degrees(math.atan(2 * math.pi * 0.02 * 64) - 5 * math.atan(math.pi * 0.02))
    assert loop.equation9_phase_margin_deg(crossover=1e6) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(64.94, abs=0.01)


def test_poles_slow_the_response():
    fast, slow = without_poles(), params(ldo_pole=2e6)
    kp = kp_for(0.08, fast)
    assert Loop(slow, kp, kp / 64, 22).phase_margin_deg() < \
        Loop(fast, kp, kp / 64, 22).phase_margin_deg() - 10


def test_unstable_loop_is_refused():
    p = params()
    loop = Loop(p, kp_for(1.5, p), 0.0, 22)
    assert not loop.stable
    with pytest.raises(ModelError):
        loop.bandwidth_hz()


# gain trim and band search

def test_gain_trim_by_hand():
    # kp = 0.08 22 32 80 / (1600 45) = 0.062578: (8389 22 + 22) // 45 = 4101, ki (4101 + 32) >> 6
    assert model.KP_SCALE == 8389
    assert model.gain_trim(695, 740, 22) == (4101, 64)
    # twice the counted gain, half the kp: 184603 // 90 = 2051 (rounded up)
    assert model.gain_trim(695, 785, 22) == (2051, 32)
    # N = 18 at the same gain: 151024 // 45 = 3356
    assert model.gain_trim(695, 740, 18) == (3356, 52)


@pytest.mark.parametrize("low, high", [(740, 695), (700, 700), (700, 707)])
def test_gain_trim_refuses_a_falling_count(low, high):
    with pytest.raises(ModelError):
        model.gain_trim(low, high, 22)


def test_gain_trim_refuses_a_fractional_count():
    with pytest.raises(ModelError):
        model.gain_trim(695.5, 740, 22)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("n", [18, 22])
def test_trimmed_loop_gain_and_rows_at_nominal(corner, n):
    loop = Loop.trimmed(Parameters.nominal(corner), n)
    assert loop.gain == pytest.approx(0.08, rel=0.04)
    assert loop.ki_code == (loop.kp_code + 32) >> 6
    assert 0.7e6 <= loop.bandwidth_hz() <= 1.3e6
    assert loop.peaking_db() <= 2


def band_pair(low_offset, high_offset):
    """Bands 5 and 6 at FINE 64 placed around the N = 22 count target (704)."""
    p = params()
    bands = [Band(**vars(band)) for band in p.bands]
    for index, offset in ((5, low_offset), (6, high_offset)):
        bands[index].frequency = (704 + offset + 0.5) * F_REF / 32
        bands[index].gain = bands[index].frequency * 1.2
    for index in range(7, 16):
        bands[index].frequency = 1.3e9 + 0.05e9 * index
        bands[index].gain = bands[index].frequency * 1.2
    for index in range(5):
        bands[index].frequency = 0.7e9 + 0.02e9 * index
        bands[index].gain = bands[index].frequency * 1.2
    return params(bands=[vars(band) for band in bands])


@pytest.mark.parametrize("low_offset, high_offset, chosen", [
    (-3, 10, 5), (-10, 3, 6), (-20, 1, 6), (-1, 20, 5)])
def test_band_search_takes_the_nearest_count(low_offset, high_offset, chosen):
    assert model.band_search(band_pair(low_offset, high_offset), 22) == chosen


# plant

def running_plant(p, band=None, fine=None, n=22):
    plant = Plant(p)
    if band is None:
        band = model.band_search(p, n)
    if fine is None:
        fine = round(p.fine_for(band, n * F_REF))
    plant.set_controls(0.0, band=band, fine=fine, n=n, soft_start=7, dco_enable=True)
    plant.settle()
    plant.sync(0.0)
    return plant


@pytest.mark.parametrize("n", [18, 22])
def test_div_edges_every_n_cycles(n):
    p = params()
    plant = running_plant(p, n=n)
    f = plant.frequency()
    edges, cycles = plant.advance(400e-9)
    assert cycles == math.floor(f * 400e-9)
    assert np.diff(edges) * f == pytest.approx(np.full(len(edges) - 1, float(n)), rel=1e-12)
    # first DIV edge: the N-th rising CKV edge after the sync, plus the divider delay
    assert edges[0] == pytest.approx(n / f + p.divider_delay, abs=1e-15)


def test_sync_restarts_the_count():
    p = params()
    plant = running_plant(p)
    f = plant.frequency()
    plant.advance(30e-9)
    plant.sync(30e-9)
    edges, _ = plant.advance(60e-9)
    after = [edge for edge in edges if edge > 30e-9]
    first_rise = math.ceil(30e-9 * f) / f
    assert after[0] == pytest.approx(first_rise + 21 / f + p.divider_delay, abs=1e-15)


def test_counts_split_across_calls_add_up():
    p = params()
    whole, split = running_plant(p), running_plant(p)
    total = whole.advance(640e-9)[1]
    parts = sum(split.advance(t)[1] for t in np.linspace(20e-9, 640e-9, 31))
    assert parts == total


def test_fine_step_reaches_the_ring_through_one_pole():
    p = params(dac_pole=NO_POLE, ldo_pole=10e6)
    plant = running_plant(p, band=10, fine=40)
    before = plant.frequency()
    after = float(p.frequency(10, 60))
    plant.advance(100e-9)
    plant.set_controls(100e-9, fine=60)
    tau = 1 / (2 * math.pi * 10e6)
    moved = (plant.frequency(100e-9 + tau) - before) / (after - before)
    assert moved == pytest.approx(1 - math.exp(-1), abs=0.003)


def test_fine_step_through_both_poles():
    p = params(dac_pole=20e6, ldo_pole=10e6)
    plant = running_plant(p, band=10, fine=40)
    before, after = plant.frequency(), float(p.frequency(10, 60))
    plant.set_controls(0.0, fine=60)
    fast, slow = (1 / (2 * math.pi * pole) for pole in (20e6, 10e6))
    for t in (5e-9, 16e-9, 40e-9):
        share = 1 - (slow * math.exp(-t / slow) - fast * math.exp(-t / fast)) / (slow - fast)
        assert (plant.frequency(t) - before) / (after - before) == pytest.approx(share, abs=0.003)


def test_fine_step_through_equal_poles():
    p = params(dac_pole=10e6, ldo_pole=10e6)
    plant = running_plant(p, band=10, fine=40)
    before, after = plant.frequency(), float(p.frequency(10, 60))
    plant.set_controls(0.0, fine=60)
    tau = 1 / (2 * math.pi * 10e6)
    for t in (5e-9, 16e-9, 40e-9):
        share = 1 - (1 + t / tau) * math.exp(-t / tau)
        assert (plant.frequency(t) - before) / (after - before) == pytest.approx(share, abs=1e-3)


def test_phase_follows_the_frequency_integral():
    # after a FINE step the ring's phase matches a numerical integral of f(t); the poles take
    # about one cycle off a plain step
    p = params()
    plant = running_plant(p, band=10, fine=40)
    plant.set_controls(0.0, fine=90)
    probe = running_plant(p, band=10, fine=40)
    probe.set_controls(0.0, fine=90)
    times = np.linspace(0, 400e-9, 40001)
    rate = np.array([probe.frequency(t) for t in times])
    plant.advance(400e-9)
    assert plant.phase == pytest.approx(np.trapezoid(rate, times), abs=1e-3)
    assert rate[-1] * 400e-9 - plant.phase > 0.5


def test_ring_stops_below_its_threshold_and_when_disabled():
    p = params()
    plant = Plant(p)
    plant.set_controls(0.0, band=10, fine=64, soft_start=0, dco_enable=True)
    assert plant.advance(1e-6) == ([], 0)
    plant.set_controls(1e-6, soft_start=7)
    assert plant.advance(2e-6)[1] > 1000
    plant.set_controls(2e-6, dco_enable=False)
    assert plant.advance(3e-6)[1] == 0
    assert plant.frequency() == 0


def test_soft_start_scales_the_window():
    p = params()
    plant = Plant(p)
    plant.set_controls(0.0, band=10, fine=64, soft_start=5, dco_enable=True)
    plant.settle()
    assert plant.target == pytest.approx(p.vref(64) * 5 / 7)


def test_temperature_moves_every_band_by_its_own_coefficient():
    bands = params().to_dict()["bands"]
    bands[4]["temperature_coefficient"] = -1.0e-3
    bands[10]["temperature_coefficient"] = -2.0e-3
    p = params(bands=bands)
    for band, coefficient in ((4, -1.0e-3), (10, -2.0e-3)):
        plant = running_plant(p, band=band, fine=64)
        before = plant.frequency()
        plant.set_controls(10e-9, temperature=p.temperature + 100)
        assert plant.frequency() == pytest.approx(before * (1 + 100 * coefficient), rel=1e-12)


def test_plant_refuses_time_going_back():
    plant = running_plant(params())
    plant.advance(50e-9)
    with pytest.raises(ModelError):
        plant.advance(40e-9)
    with pytest.raises(ModelError):
        plant.set_controls(30e-9, fine=3)


# VREF settling after soft start

SETTLING = [[0.0, 0.04], [1e-6, 0.02], [4e-6, 0.0]]


def settling_plant(table, poles=NO_POLE, band=10, fine=64):
    """A plant running at SS 6 from its operating point, SS raised to 7 at 1 us."""
    p = params(dac_pole=poles, ldo_pole=poles, vref_settling=table)
    plant = Plant(p)
    plant.set_controls(0.0, band=band, fine=fine, soft_start=6, dco_enable=True)
    plant.settle()
    plant.set_controls(1e-6, soft_start=7)
    return p, plant


def short_frequency(p, shortfall, band=10, fine=64):
    return float(p.band_frequency(band, p.vref(fine) * (1 - shortfall)))


@pytest.mark.parametrize("elapsed, shortfall", [
    (-1e-6, 0.04), (0.0, 0.04), (0.25e-6, 0.035), (1e-6, 0.02), (2.5e-6, 0.01), (4e-6, 0.0),
    (9e-6, 0.0)])
def test_shortfall_is_linear_in_the_table_and_held_after_it(elapsed, shortfall):
    assert params(vref_settling=SETTLING).vref_shortfall(elapsed) == pytest.approx(shortfall)


def test_shortfall_holds_a_table_that_ends_short():
    p = params(vref_settling=[[0.0, 0.03], [2e-6, -0.01]])
    assert p.vref_shortfall(1.5e-6) == pytest.approx(0.0)
    assert p.vref_shortfall(50e-6) == pytest.approx(-0.01)
    assert p.settling_end == 2e-6
    assert params().vref_shortfall(0.0) == 0.0 and params().settling_end == 0.0


def test_ring_runs_slow_just_after_soft_start_and_settles_at_the_table_end():
    p, plant = settling_plant(SETTLING)
    settled = float(p.frequency(10, 64))

    # 0.5 us after SS 7 the target is 3 % short, taken at the middle of the last 20 ns piece
    plant.advance(1.5e-6)
    expected = short_frequency(p, p.vref_shortfall(0.5e-6 - 10e-9))
    assert plant.frequency() == pytest.approx(expected, rel=2e-5)
    assert (settled - plant.frequency()) / settled == pytest.approx(
        (settled - short_frequency(p, 0.03)) / settled, rel=0.02)
    assert plant.frequency() < short_frequency(p, 0.025)

    # cycles over a microsecond against the integral of the shortfall
    probe = np.linspace(1.5e-6, 2.5e-6, 2001)
    cycles = np.trapezoid([short_frequency(p, p.vref_shortfall(t - 1e-6)) for t in probe], probe)
    counted = plant.advance(2.5e-6)[1]
    assert abs(counted - cycles) <= 2

    plant.advance(5e-6 + 1e-9)
    assert plant.frequency() == pytest.approx(settled, rel=1e-12)


def test_settling_through_the_poles_lags_the_table():
    p, plant = settling_plant(SETTLING, poles=10e6)
    plant.advance(1.3e-6)
    ahead = short_frequency(p, p.vref_shortfall(0.3e-6))
    behind = short_frequency(p, p.vref_shortfall(0.2e-6))
    assert behind < plant.frequency() < ahead


def test_settle_and_operating_point_starts_take_no_settling():
    p = params(vref_settling=SETTLING, dac_pole=NO_POLE, ldo_pole=NO_POLE)
    settled = float(p.frequency(10, 64))
    plant = running_plant(p, band=10, fine=64)
    plant.advance(200e-9)
    assert plant.frequency() == pytest.approx(settled, rel=1e-12)

    _, plant = settling_plant(SETTLING)
    plant.advance(1.2e-6)
    plant.settle()
    plant.advance(1.4e-6)
    assert plant.frequency() == pytest.approx(settled, rel=1e-12)


def test_soft_start_lowered_ends_the_settling_and_a_new_rise_restarts_it():
    p, plant = settling_plant(SETTLING)
    plant.advance(3e-6)
    plant.set_controls(3e-6, soft_start=6)
    plant.advance(3.5e-6)
    assert plant.frequency() == pytest.approx(float(p.band_frequency(10, p.vref(64, 6))),
                                              rel=1e-9)
    plant.set_controls(3.5e-6, soft_start=7)
    plant.advance(3.5e-6 + 0.5e-6)
    assert plant.frequency() == pytest.approx(
        short_frequency(p, p.vref_shortfall(0.5e-6 - 10e-9)), rel=2e-5)


def test_fine_moves_the_short_target_by_the_same_share():
    p, plant = settling_plant([[0.0, 0.02], [1e-3, 0.02]])
    plant.set_controls(2e-6, fine=90)
    plant.advance(2.2e-6)
    assert plant.frequency() == pytest.approx(short_frequency(p, 0.02, fine=90), rel=1e-9)


def test_default_parameters_keep_the_settled_plant():
    assert params().vref_settling == []
    p = params(dac_pole=NO_POLE, ldo_pole=NO_POLE)
    plant = Plant(p)
    plant.set_controls(0.0, band=10, fine=64, soft_start=6, dco_enable=True)
    plant.settle()
    plant.set_controls(1e-6, soft_start=7)
    plant.advance(1.1e-6)
    assert plant.frequency() == pytest.approx(float(p.frequency(10, 64)), rel=1e-12)


# detector

@pytest.mark.parametrize("error, code", [
    (250e-12, 64 + 21),     # 20 LSB at gain 2.2/2.1: 20.95
    (-250e-12, 64 - 19),    # -20 LSB at gain 2/2.1: -19.05
    (12e-12, 65),
    (-12e-12, 63),
    (0.0, 64),
])
def test_detector_codes_with_mismatch(error, code):
    plant = Plant(params(gain_mismatch=0.1))
    assert plant.detector(100e-9, 100e-9 + error) == code


def test_detector_offset_and_resolution():
    plant = Plant(params(offset=1.5, t_res=10e-12))
    assert plant.detector(0.0, 100e-12) == 64 + 12
    assert plant.detector(0.0, -100e-12) == 64 - 9


@pytest.mark.parametrize("error, code", [
    (2e-9, 127), (-2e-9, 0), (63.4 * 12.5e-12, 127), (-64.4 * 12.5e-12, 0),
    (62.4 * 12.5e-12, 126), (-63.4 * 12.5e-12, 1)])
def test_detector_clips_at_its_span(error, code):
    assert Plant(params()).detector(0.0, error) == code


# TDC noise, equation (7)

def test_tdc_noise_quantization_alone():
    sigma = model.tdc_noise(1.6e-9, 7, 1.0, 10, 1.8, 0.2e-9)
    assert sigma == pytest.approx(1.6e-9 / 128 / math.sqrt(12), rel=1e-6)


def test_tdc_noise_by_hand():
    # 1 pF, gm/ID 10, 1.8 V, T_d 0.2 ns, 300 K: 5.0863e-6 + 9.2043e-8 + 1.0227e-8
    sigma = model.tdc_noise(1.6e-9, 7, 1e-12, 10, 1.8, 0.2e-9)
    assert sigma == pytest.approx(3.6445e-12, rel=1e-3)


def test_tdc_noise_refuses_nonsense():
    with pytest.raises(ModelError):
        model.tdc_noise(1.6e-9, 7, 0.0, 10, 1.8, 0.2e-9)


# parameters

def test_parameters_round_trip(tmp_path):
    p = params(gain_mismatch=0.03, offset=-0.7, notes={"source": "nominal"})
    path = tmp_path / "p.json"
    p.save(path)
    back = Parameters.load(path)
    assert back == p
    assert Loop.trimmed(back, 22).bandwidth_hz() == Loop.trimmed(p, 22).bandwidth_hz()


def garble(data, how):
    if how == "missing":
        del data["t_res"]
    elif how == "unknown":
        data["t_resolution"] = 1e-11
    elif how == "nan":
        data["ldo_pole"] = float("nan")
    elif how == "string":
        data["t_res"] = "12.5p"
    elif how == "bands":
        data["bands"] = data["bands"][:15]
    elif how == "band_key":
        data["bands"][3]["slope"] = 1.0
    elif how == "falling":
        data["bands"][3]["gain"] = -1e9
    elif how == "dac":
        data["dac"] = [1.36, -0.08 / 127, 0.0]
    elif how == "soft_start":
        data["soft_start"] = [0, 0.5, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0]
    elif how == "soft_start_level":
        data["soft_start"] = [0, 0.2, 0.2, 0.4, 0.6, 0.8, 1.0, 1.0]
    elif how == "soft_start_last":
        data["soft_start"] = [0, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 0.9]
    elif how == "settling_table":
        data["vref_settling"] = {"0": 0.03}
    elif how == "settling_pair":
        data["vref_settling"] = [[0.0, 0.03, 1.0]]
    elif how == "settling_start":
        data["vref_settling"] = [[1e-6, 0.03], [2e-6, 0.01]]
    elif how == "settling_order":
        data["vref_settling"] = [[0.0, 0.03], [2e-6, 0.02], [1e-6, 0.01]]
    elif how == "settling_repeat":
        data["vref_settling"] = [[0.0, 0.03], [1e-6, 0.02], [1e-6, 0.01]]
    elif how == "settling_nan":
        data["vref_settling"] = [[0.0, 0.03], [1e-6, float("nan")]]
    elif how == "settling_string":
        data["vref_settling"] = [[0.0, "3 %"]]
    elif how == "settling_large":
        data["vref_settling"] = [[0.0, 0.6]]
    elif how == "settling_negative":
        data["vref_settling"] = [[0.0, -0.6]]
    return data


@pytest.mark.parametrize("how", ["missing", "unknown", "nan", "string", "bands", "band_key",
                                 "falling", "dac", "soft_start", "soft_start_level",
                                 "soft_start_last", "settling_table",
                                 "settling_pair", "settling_start", "settling_order",
                                 "settling_repeat", "settling_nan", "settling_string",
                                 "settling_large", "settling_negative"])
def test_garbled_parameters_fail(tmp_path, how):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(garble(params().to_dict(), how)))
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_settling_table_round_trip(tmp_path):
    p = params(vref_settling=SETTLING)
    path = tmp_path / "p.json"
    p.save(path)
    back = Parameters.load(path)
    assert back.vref_settling == SETTLING
    assert back.vref_shortfall(0.5e-6) == pytest.approx(0.03)


def test_parameters_without_a_settling_table_load(tmp_path):
    data = params().to_dict()
    del data["vref_settling"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    assert Parameters.load(path).vref_settling == []


def test_truncated_or_missing_file_fails(tmp_path):
    path = tmp_path / "p.json"
    params().save(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ParameterError):
        Parameters.load(path)
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")


def test_nominal_corner_must_exist():
    with pytest.raises(ParameterError):
        Parameters.nominal("nokit")


# plant closed around a PI filter written like the logic, against the sampled model

def closed_loop_trace(p, loop, initial_error, cycles, n=22):
    band = loop.band
    preset = round(loop.fine)
    plant = running_plant(p, band=band, fine=preset, n=n)
    # REF edges placed so that DIV lags the first one by initial_error
    first_div = n / plant.frequency() + p.divider_delay
    ref = first_div - initial_error + T_REF * np.arange(cycles)
    kp, ki = round(loop.kp * 65536), round(loop.ki * 65536)
    integral = residue = 0
    codes, errors, fine = [], [], preset
    for k in range(cycles):
        if k >= 2:
            e = codes[k - 2] - 64
            integral += ki * e
            target = (preset << 16) + kp * e + integral + residue
            fine = min(max(target >> 16, 0), 127)
            residue = target & 0xFFFF
            plant.set_controls(ref[k], fine=fine)
        edges, _ = plant.advance(ref[k] + T_REF / 2)
        assert len(edges) == 1
        errors.append(edges[0] - ref[k])
        codes.append(plant.detector(ref[k], edges[0]))
    return np.array(errors)


def test_plant_and_filter_follow_the_sampled_model():
    p = params()
    # band 10 retuned so that FINE 39 gives exactly 1.1 GHz, so no code offset remains
    bands = p.to_dict()["bands"]
    v = float(p.vref(39)) - p.v_mid
    bands[10]["frequency"] = 1.1e9 - bands[10]["gain"] * v
    p = params(bands=bands)
    loop = Loop.trimmed(p, 22)
    assert round(loop.fine) == 39 and abs(loop.fine - 39) < 1e-6
    start = 500e-12
    measured = closed_loop_trace(p, loop, start, 200)
    predicted = loop.phase_trace(start, 200)
    assert measured[:3] == pytest.approx([start] * 3, abs=1e-15)
    # FINE's own quantization (about 1.3 LSB of phase a code and cycle) is all that is left
    assert np.max(np.abs(measured - predicted)) < 15e-12
    assert np.max(np.abs(measured[-50:])) < 25e-12


# block fit: figures from the decks' results

DAC_CODES = np.array([0, 24, 64, 104, 127])


def test_dac_fit_recovers_a_quadratic_in_any_order():
    vref = 1.28 + 0.63e-3 * DAC_CODES + 2e-7 * DAC_CODES ** 2
    order = [3, 0, 4, 1, 2]
    coefficients = fit.dac_fit(DAC_CODES[order], vref[order])
    assert coefficients == pytest.approx([1.28, 0.63e-3, 2e-7], rel=1e-6)


@pytest.mark.parametrize("vref", [
    1.36 - 0.63e-3 * DAC_CODES,                    # falling
    1.28 + 0.08e-3 * DAC_CODES,                    # 10 mV window
    1.28 + 0.63e-3 * DAC_CODES + 5e-6 * DAC_CODES ** 2 - 5e-6 * 127 * DAC_CODES,  # bowed
    np.append(1.28 + 0.63e-3 * DAC_CODES[:4], np.nan),
])
def test_dac_fit_refuses_an_implausible_dac(vref):
    with pytest.raises(MeasureError):
        fit.dac_fit(DAC_CODES, vref)


def test_band_candidates_near_each_target():
    centres = 0.646e9 * (1.478 / 0.646) ** (np.arange(16) / 15)
    chosen = fit.band_candidates(centres)
    for target in fit.TARGETS:
        near = [band for band in range(16) if abs(centres[band] / target - 1) <= 0.05]
        assert set(near) <= set(chosen)
        assert int(np.argmin(np.abs(centres - target))) in chosen
    assert all(min(abs(centres[band] / target - 1) for target in fit.TARGETS) <= 0.05
               for band in chosen)


@pytest.mark.parametrize("below, above, nearest", [(1.06e9, 1.15e9, 0), (1.04e9, 1.13e9, 1)])
def test_band_candidates_keep_the_nearest_even_when_far(below, above, nearest):
    centres = [below, above]
    assert fit.band_candidates(centres, targets=(1.1e9,), share=0) == [nearest]


def test_ring_fit_through_two_and_three_points():
    assert fit.ring_fit([1.30, 1.34], [1.10e9, 1.15e9], 1.32) == \
        pytest.approx((1.125e9, 1.25e9, 0.0))
    v = np.array([1.29, 1.32, 1.35])
    f = 1.1e9 + 1.2e9 * (v - 1.32) - 2e9 * (v - 1.32) ** 2
    assert fit.ring_fit(v, f, 1.32) == pytest.approx((1.1e9, 1.2e9, -2e9))


def test_ring_fit_refuses_a_falling_band():
    with pytest.raises(MeasureError):
        fit.ring_fit([1.30, 1.34], [1.15e9, 1.10e9], 1.32)


def test_temperature_coefficient_by_hand():
    assert fit.temperature_coefficient(1.0e9, 0.936e9, 27, 67) == pytest.approx(-1.6e-3)
    assert fit.temperature_coefficient(1.0e9, 1.064e9, 27, -13) == pytest.approx(-1.6e-3)


def test_ring_threshold_takes_the_band_that_fails_first():
    # relative gains 1.225/V and 2/V: 20 % of the centre at 0.653 V and 0.4 V below v_mid
    flat = Band(1.0e9, 1.225e9)
    steep = Band(1.1e9, 2.2e9)
    for bands in ([flat, steep], [steep, flat]):
        assert fit.ring_threshold(bands, 1.32) == pytest.approx(1.32 - 0.8 / 2.0)


def detector_codes(offsets, t_res, mismatch, offset):
    gains = (2 * (1 + mismatch) / (2 + mismatch), 2 / (2 + mismatch))
    return [64 + offset + dt / t_res * (gains[0] if dt > 0 else gains[1]) for dt in offsets]


def test_detector_fit_recovers_step_mismatch_and_offset():
    offsets = [0.05e-9, -0.4e-9, 0.4e-9, -0.05e-9]
    codes = detector_codes(offsets, 12.5e-12, 0.08, -1.5)
    t_res, mismatch, offset = fit.detector_fit(offsets, codes)
    assert t_res == pytest.approx(12.5e-12, rel=1e-9)
    assert mismatch == pytest.approx(0.08, abs=1e-9)
    assert offset == pytest.approx(-1.5, abs=1e-9)
    # the other sign of mismatch
    codes = detector_codes(offsets, 12.5e-12, -0.08, 0.0)
    assert fit.detector_fit(offsets, codes)[1] == pytest.approx(-0.08, abs=1e-9)


def test_detector_fit_with_real_codes_and_clipping():
    offsets = [0.05e-9, -0.4e-9, 0.4e-9, -0.05e-9, 1.2e-9]
    codes = [68, 32, 96, 60, 127]
    t_res, mismatch, offset = fit.detector_fit(offsets, codes)
    assert t_res == pytest.approx(12.5e-12, rel=0.03)
    assert abs(mismatch) < 0.05


@pytest.mark.parametrize("offsets, codes", [
    ([0.05e-9, 0.4e-9, -0.4e-9], [68, 96, 32]),         # one point below zero
    ([0.05e-9, -0.4e-9, 0.4e-9, -0.05e-9], [60, 96, 32, 68]),   # code falls with lag
    ([0.05e-9, -0.4e-9, 0.4e-9, -0.9e-9], [68, 32, 96, 0]),     # clipped point dropped
    ([0.05e-9, -0.4e-9], [68]),
])
def test_detector_fit_refuses_bad_sets(offsets, codes):
    with pytest.raises(MeasureError):
        fit.detector_fit(offsets, codes)


def test_response_pole_of_first_and_second_order():
    f = np.geomspace(1e4, 1e9, 251)
    assert fit.response_pole(f, 1 / (1 + 1j * f / 12e6)) == pytest.approx(12e6, rel=0.01)
    # two poles at 30 MHz: -3 dB at 30 MHz sqrt(sqrt(2) - 1)
    response = 1 / (1 + 1j * f / 30e6) ** 2
    assert fit.response_pole(f, response) == pytest.approx(30e6 * math.sqrt(math.sqrt(2) - 1),
                                                           rel=0.01)
    # peaking first, then the fall
    w0, q = 20e6, 1.5
    s = 1j * f / w0
    assert fit.response_pole(f, 1 / (1 + s / q + s * s)) > w0


@pytest.mark.parametrize("response", [np.ones(251), np.full(251, np.nan)])
def test_response_pole_refuses_flat_or_garbled(response):
    with pytest.raises(MeasureError):
        fit.response_pole(np.geomspace(1e4, 1e9, 251), response)


def test_read_table_and_ac(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1e4 0.99 1e4 -0.01\n 1e5 0.9 1e5 -0.3\n")
    f, h = fit.read_ac(path)
    assert f == pytest.approx([1e4, 1e5])
    assert h == pytest.approx([0.99 - 0.01j, 0.9 - 0.3j])
    path.write_text(" 1e4 0.99 1e4\n")
    with pytest.raises(MeasureError):
        fit.read_ac(path)
    path.write_text(" 1e4 0.99 1e4 nan\n")
    with pytest.raises(MeasureError):
        fit.read_ac(path)
    with pytest.raises(MeasureError):
        fit.read_ac(tmp_path / "none.dat")


# block fit: decks as written for ngspice

@pytest.fixture
def block_fit(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A\n.ends\n" for cell in fit.KIT_CELLS))
    tdc = tmp_path / "tdc.spice"
    tdc.write_text(f".subckt tdc {fit.TDC_PORTS}\n.ends tdc\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    bench = fit.BlockFit(2, tdc)
    bench.dac_points = {125.0: np.array([1.28, 1.295, 1.32, 1.345, 1.36]),
                        85.0: np.array([1.27, 1.285, 1.31, 1.335, 1.35])}
    bench.dac = fit.dac_fit(DAC_CODES, bench.dac_points[125.0])
    bench.reference = reference.Reference({node: 0.6 + 0.01 * k
                                           for k, node in enumerate(reference.NODES)})
    return bench


def deck_lines(path):
    return [line.strip() for line in path.read_text().splitlines()]


def test_second_temperature_stays_in_range(block_fit):
    assert block_fit.other_temperature == 85.0


def test_chain_deck_sets_band_bits_vref_and_temperature(block_fit):
    _, path = block_fit.chain_deck("x", [(9, 24, 85.0), (6, 104, 125.0)], [1.0e9, 1.1e9], 45e-9)
    lines = deck_lines(path)
    first = lines[lines.index("* band 9, FINE 24, 85 C"):lines.index("* band 6, FINE 104, 125 C")]
    assert "option temp=85" in first
    assert "alter vref dc=1.285000" in first
    assert [line for line in first if line.startswith("alter vband")] == [
        "alter vband3 dc=1.8", "alter vband2 dc=0", "alter vband1 dc=0", "alter vband0 dc=1.8"]
    second = lines[lines.index("* band 6, FINE 104, 125 C"):]
    assert "alter vref dc=1.345000" in second
    assert [line for line in second if line.startswith("alter vband")] == [
        "alter vband3 dc=0", "alter vband2 dc=1.8", "alter vband1 dc=1.8", "alter vband0 dc=0"]


def test_dac_deck_sets_fine_bits(block_fit):
    _, path = block_fit.dac_deck()
    lines = deck_lines(path)
    start = lines.index("option temp=125")
    code24 = lines[start + 1 + 10:start + 1 + 20]
    assert [line for line in code24 if line.startswith("alter")] == [
        "alter vfine6 dc=0", "alter vfine5 dc=0", "alter vfine4 dc=1.8", "alter vfine3 dc=1.8",
        "alter vfine2 dc=0", "alter vfine1 dc=0", "alter vfine0 dc=0"]
    assert "option temp=85" in lines


@pytest.mark.parametrize("offsets", [fit.DETECTOR_OFFSETS, (0.3e-9, -0.7e-9)])
def test_detector_deck_places_div_at_each_offset(block_fit, offsets):
    _, path = block_fit.detector_deck("d", offsets)
    text = path.read_text()
    pwl = re.search(r"vdiv divs 0 pwl\((.*)\)", text).group(1).split()
    times = np.array(pwl[::2], float)
    levels = np.array(pwl[1::2], float)
    falls = times[1:][(levels[:-1] > 0.9) & (levels[1:] < 0.9)] - 0.05e-9
    ref_falls = fit.DETECTOR_FIRST_EDGE + fit.T_REF * np.arange(falls.size) + 0.05e-9
    expected = [0.0] * fit.DETECTOR_LEAD + list(offsets)
    assert falls - ref_falls == pytest.approx(expected, abs=1e-15)
    assert "wrdata d.dat" in text
    assert ".ic v(xcpbias.gf)=0.60000 v(xcpbias.g)=0.61000" in text
    assert "v(icp)" not in text


def test_detector_deck_refuses_the_old_port_list(block_fit, tmp_path):
    old = tmp_path / "old.spice"
    old.write_text(".subckt tdc VDD VSS REF_IN DIV IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 "
                   "CODE0 EOC\n.ends tdc\n")
    block_fit.tdc = old
    with pytest.raises(fit.BenchError):
        block_fit.detector_deck("d", (0.05e-9, -0.05e-9))


def test_band_centres_between_measured_bands():
    measured = {0: 0.65e9, 3: 0.65e9 * 1.06 ** 3, 15: 0.65e9 * 1.06 ** 15}
    centres = fit.band_centres(measured)
    assert centres == pytest.approx(0.65e9 * 1.06 ** np.arange(16), rel=1e-9)
    with pytest.raises(MeasureError):
        fit.band_centres({0: 1.0e9, 15: 0.9e9})
    with pytest.raises(MeasureError):
        fit.band_centres({3: 1.0e9})


def test_response_pole_against_a_plateau():
    # a 4:1 step at 0.5 MHz, then flat to a pole at 120 MHz
    f = np.geomspace(1e4, 1e9, 251)
    step = (1 + 1j * f / 2e6) / (1 + 1j * f / 0.5e6)
    response = 4000 * step / (1 + 1j * f / 120e6)
    assert fit.response_pole(f, response, 10e6) == pytest.approx(120e6, rel=0.03)
    assert fit.response_pole(f, response) < 2e6
    with pytest.raises(MeasureError):
        fit.response_pole(f, response, 2e9)


def test_ldo_deck_loads_the_chosen_band(block_fit):
    _, path = block_fit.ldo_deck(0.98e-3, 9)
    lines = deck_lines(path)
    assert [line for line in lines if line.startswith("vband")] == [
        "vband3 BAND3s 0 1.8", "vband2 BAND2s 0 0", "vband1 BAND1s 0 0", "vband0 BAND0s 0 1.8"]
    assert "let target = 9.80000e-04" in lines
    with pytest.raises(fit.BenchError):
        block_fit.ldo_deck(30e-3, 9)


def test_measured_notes_of_a_fit_that_stopped(block_fit):
    block_fit.detector_errors = np.array([0.04e-9, -0.41e-9])
    block_fit.detector_codes = np.array([66, 31])
    notes = block_fit.measured_notes()
    assert "# DAC at 125 C, FINE 0 24 64 104 127: 1.2800 1.2950 1.3200 1.3450 1.3600 V" in notes
    assert "# detector codes: 66 at +0.040 ns, 31 at -0.410 ns" in notes
    assert all(line.startswith("# ") for line in notes)


def test_bands_between_fitted_ones_blend_their_temperature_coefficients(block_fit):
    # bands 12 and 15 fitted with unequal coefficients; 13 and 14 must lie a third and two
    # thirds of the way between them, not copy the nearer one
    ratio = 1.06
    centre = {band: 0.6e9 * ratio ** band for band in range(16)}
    block_fit.passed = {band: centre[band] for band in (0, 3, 6, 9, 12, 15)}
    block_fit.fitted_bands = [12, 15]
    block_fit.points = {}
    for band, coefficient in ((12, -0.0009), (15, -0.0012)):
        for code in fit.RING_CODES:
            f = centre[band] * (1 + 0.1 * (code - 64) / 127)
            block_fit.points[(band, code, 125.0)] = dict(f=f, current=1e-3, vreg=1.3)
        hot = block_fit.points[(band, fit.RING_CODES[-1], 125.0)]["f"]
        block_fit.points[(band, fit.RING_CODES[-1], 85.0)] = dict(
            f=hot * (1 + coefficient * (85.0 - 125.0)), current=1e-3, vreg=1.3)
    block_fit.dac_pole, block_fit.ldo_pole, block_fit.t_res = 1.3e8, 2.5e7, 12.5e-12
    block_fit.gain_mismatch, block_fit.offset = 0.0, 0.0
    block_fit.detector_errors, block_fit.detector_codes = [], []
    block_fit.ldo_load, block_fit.load_band = 1e-3, 15
    bands = block_fit.parameters().bands
    low, high = bands[12].temperature_coefficient, bands[15].temperature_coefficient
    assert low != pytest.approx(high)
    assert bands[13].temperature_coefficient == pytest.approx(low + (high - low) / 3, rel=1e-6)
    assert bands[14].temperature_coefficient == pytest.approx(low + 2 * (high - low) / 3, rel=1e-6)
    assert bands[16 - 1].fitted and not bands[13].fitted


def test_design_soft_start_shares_hold_the_window_from_ss_6():
    p = params(soft_start=list(SOFT_START_SHARES))
    assert p.vref(64, 6) == pytest.approx(p.vref(64, 7))
    assert p.vref(64, 5) == pytest.approx(p.vref(64, 7) * 15 / 21)
