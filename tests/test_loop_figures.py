"""Loop bench figures on inputs with known answers."""

import numpy as np
import pytest

from loop import loop_bench
from namsan.measure import MeasureError
from namsan.model import Loop, Parameters


# band search

def window(step=0.06, bands=range(6, 12)):
    f = 0.65e9 * (1 + step) ** np.arange(16)
    return {band: f[band] * 1.1e9 / f[9] for band in bands}


@pytest.mark.parametrize("shift", [+1, -1])
def test_band_search_takes_the_nearest_count(shift):
    f = window()
    f[9] = 1.1e9 * (1 - shift * 5 / 704)
    f[9 + shift] = 1.1e9 * (1 + shift * 3 / 704)
    assert loop_bench.nearest_count_band(f) == 9 + shift


def test_band_search_takes_the_lower_band_on_a_tie():
    f = window()
    # counts 700 and 708 against 704
    f[9] = 700.5 * 50e6 / 32
    f[10] = 708.5 * 50e6 / 32
    assert loop_bench.nearest_count_band(f) == 9


def test_band_search_takes_the_end_band_below_the_target():
    f = {band: value * 0.5 for band, value in window(bands=range(12, 16)).items()}
    assert loop_bench.nearest_count_band(f) == 15


@pytest.mark.parametrize("f", [{}, {8: 1.0e9, 9: np.nan}, {8: 1.0e9, 9: 0.0},
                               {8: 1.1e9, 9: 1.05e9}])
def test_band_search_rejects_a_missing_garbled_or_falling_band(f):
    with pytest.raises(MeasureError):
        loop_bench.nearest_count_band(f)


# model trace from the same start

def trimmed_loop():
    return Loop.trimmed(Parameters.nominal("tt"), 22)


def test_model_trace_without_drift_is_the_phase_trace():
    loop = trimmed_loop()
    trace = loop_bench.model_trace(loop, 200e-12, 0.0, 60)
    assert trace == pytest.approx(loop.phase_trace(200e-12, 60), abs=1e-18)


@pytest.mark.parametrize("drift", [+6e-12, -6e-12])
def test_model_trace_drifts_until_the_loop_acts_and_then_returns(drift):
    loop = trimmed_loop()
    trace = loop_bench.model_trace(loop, 200e-12, drift, 400)
    # three values before the latency and the DCO's sample let FINE act
    assert trace[:3] == pytest.approx(200e-12 + drift * np.arange(3), abs=1e-18)
    step = loop.phase_trace(200e-12, 400)
    assert np.sign(trace[20] - step[20]) == np.sign(drift)
    # a type-2 loop tracks a frequency offset with no lasting phase error
    assert abs(trace[-1]) < 1e-12


# settling run length

def test_settle_cycles_counts_from_the_first_settled_window():
    trace = np.concatenate([np.linspace(200e-12, 0, 21), np.zeros(40)])
    # the first window of ten within 10 ps starts at the ramp's 10 ps value, index 19
    assert loop_bench.settle_cycles(trace, window=10, settled=10e-12, margin=10) == 29 + 10


def test_settle_cycles_refuses_a_trace_that_never_settles():
    trace = 100e-12 * np.cos(np.arange(80) * np.pi)
    with pytest.raises(MeasureError):
        loop_bench.settle_cycles(trace)


@pytest.mark.parametrize("trace", [np.zeros(5), np.append(np.zeros(30), np.nan)])
def test_settle_cycles_rejects_a_short_or_garbled_trace(trace):
    with pytest.raises(MeasureError):
        loop_bench.settle_cycles(trace)


def test_settle_cycles_of_the_nominal_loop_is_well_under_the_old_eighty():
    trace = loop_bench.model_trace(trimmed_loop(), 200e-12, 0.0, 150)
    cycles = loop_bench.settle_cycles(trace)
    assert 30 <= cycles <= 60


# transistor cycles

def test_count_ok_needs_every_cycle_at_n():
    assert loop_bench.count_ok([22] * 10) == 1
    assert loop_bench.count_ok([22] * 9 + [23]) == 0
    assert loop_bench.count_ok([21] + [22] * 9) == 0


@pytest.mark.parametrize("counts", [[22] * 9, [22] * 11, []])
def test_count_ok_needs_exactly_ten_cycles(counts):
    assert loop_bench.count_ok(counts) == 0


def correction(side, preset=60):
    codes = np.full(10, 64 + side * 12)
    fine = np.array([preset, preset] + [preset + side] * 8)
    return codes, fine


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_for_a_correction_of_the_right_sign(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 150e-12, codes, fine, 60) == 1


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_a_detector_of_the_wrong_sign(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 150e-12, 128 - codes, fine, 60) == 0


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_fine_moving_the_wrong_way(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 150e-12, codes, 120 - fine, 60) == 0
    # a single step the wrong way is enough
    fine[4] = 60 - side
    assert loop_bench.correction_sign_ok(side * 150e-12, codes, fine, 60) == 0


def test_correction_sign_ok_needs_fine_to_move():
    codes, _ = correction(+1)
    assert loop_bench.correction_sign_ok(150e-12, codes, np.full(10, 60), 60) == 0


def test_correction_sign_ok_needs_the_first_conversions_on_the_side():
    codes, fine = correction(+1)
    codes[1] = 64
    assert loop_bench.correction_sign_ok(150e-12, codes, fine, 60) == 0


@pytest.mark.parametrize("first_error, size", [(0.0, 10), (150e-12, 2)])
def test_correction_sign_ok_refuses_no_error_or_too_few_cycles(first_error, size):
    codes, fine = correction(+1)
    assert loop_bench.correction_sign_ok(first_error, codes[:size], fine[:size], 60) == 0



def _chain(first_divc, frequency):
    return dict(first_div=first_divc - 90e-12, first_divc=first_divc, div_receiver=90e-12,
                divider_delay=170e-12, frequency=frequency, ref_path=310e-12,
                ref_buffer=230e-12)


def _placed(preset, chains):
    bench = object.__new__(loop_bench.Bench)
    bench.preset = preset
    bench.place(chains)
    return bench


def test_place_takes_the_chain_run_at_the_preset():
    chains = {"a": (64, _chain(35.000e-9, 1.090e9)), "b": (75, _chain(34.900e-9, 1.100e9))}
    bench = _placed(75, chains)
    assert bench.chain_frequency == pytest.approx(1.100e9)
    assert bench.snapshot is chains["b"][1]
    assert bench.snapshot_fine == 75


def test_place_interpolates_in_fine_and_starts_from_the_nearest_run():
    chains = {"a": (64, _chain(35.000e-9, 1.090e9)), "b": (74, _chain(34.900e-9, 1.100e9))}
    bench = _placed(66, chains)
    assert bench.chain_frequency == pytest.approx(1.092e9)
    assert bench.snapshot_fine == 64
    bench = _placed(76, chains)
    assert bench.chain_frequency == pytest.approx(1.102e9)
    assert bench.snapshot_fine == 74


def test_reference_start_leads_the_next_div_edge_at_the_receivers():
    source, early, clear = loop_bench.reference_start(4.0e-9, 20e-9, 90e-12, 310e-12,
                                                      ahead=150e-12)
    assert source == pytest.approx(4.0e-9 + 90e-12 - 150e-12 - 310e-12)
    assert early == pytest.approx(source - 25e-12)
    assert clear == pytest.approx(loop_bench.PFD_CLR_FALL)


def test_reference_start_keeps_the_period_before_a_late_edge():
    source, early, clear = loop_bench.reference_start(24.0e-9, 20e-9, 90e-12, 310e-12,
                                                      ahead=150e-12)
    assert early == pytest.approx(source - 25e-12 - 20e-9)
    assert clear == pytest.approx(source - 10e-9)
    assert early < clear < source


def test_reference_start_takes_the_next_div_edge_when_one_comes_too_early():
    source, _, clear = loop_bench.reference_start(1.0e-9, 20.01e-9, 90e-12, 310e-12,
                                                  ahead=150e-12)
    assert source == pytest.approx(1.0e-9 + 20.01e-9 + 90e-12 - 150e-12 - 310e-12)
    assert source >= clear + loop_bench.MIN_RUN_UP


def test_reference_start_refuses_a_period_that_is_not_a_time():
    with pytest.raises(loop_bench.MeasureError):
        loop_bench.reference_start(1.0e-9, 0.0, 90e-12, 310e-12, -400e-12)
