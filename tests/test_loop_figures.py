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
    """A 33 LSB start: FINE two codes over at the second edge, back to one code at the end."""
    codes = np.array([64 + side * k for k in (33, 35, 36, 37, 36, 34, 33, 31, 29, 27)])
    fine = np.array([preset] + [preset + side * 2] * 6 + [preset + side] * 3)
    return codes, fine


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_for_a_correction_of_the_right_sign(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 1


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_takes_fine_that_moves_at_the_third_edge(side):
    codes, fine = correction(side)
    fine[1] = 60
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 1


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_a_detector_of_the_wrong_sign(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 400e-12, 128 - codes, fine, 60) == 0


@pytest.mark.parametrize("side, first", [(+1, 64), (+1, 40), (-1, 64), (-1, 88)])
def test_correction_sign_ok_catches_a_wrong_first_code(side, first):
    codes, fine = correction(side)
    codes[0] = first
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 0


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_needs_the_first_three_conversions_on_the_side(side):
    codes, fine = correction(side)
    codes[2] = 64
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 0


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_fine_that_moves_late(side):
    codes, fine = correction(side)
    fine[1:3] = 60
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 0


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_fine_on_the_wrong_side(side):
    codes, fine = correction(side)
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, 120 - fine, 60) == 0
    # a single code on the other side is enough
    fine[5] = 60 - side
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 0


@pytest.mark.parametrize("side", [+1, -1])
def test_correction_sign_ok_catches_fine_back_on_the_preset_at_the_end(side):
    codes, fine = correction(side)
    fine[-1] = 60
    assert loop_bench.correction_sign_ok(side * 400e-12, codes, fine, 60) == 0


def test_correction_sign_ok_needs_fine_to_move():
    codes, _ = correction(+1)
    assert loop_bench.correction_sign_ok(400e-12, codes, np.full(10, 60), 60) == 0


@pytest.mark.parametrize("first_error, size, fine_size", [(0.0, 10, 10), (400e-12, 3, 3),
                                                          (400e-12, 10, 9)])
def test_correction_sign_ok_refuses_no_error_too_few_cycles_or_unequal_reads(first_error, size,
                                                                             fine_size):
    codes, fine = correction(+1)
    assert loop_bench.correction_sign_ok(first_error, codes[:size], fine[:fine_size], 60) == 0


# start of the transistor cycles

def test_transistor_lead_opposes_the_ring_offset_of_each_corner():
    assert loop_bench.transistor_lead("tt") == pytest.approx(-400e-12)
    assert loop_bench.transistor_lead("ff") == pytest.approx(-400e-12)
    assert loop_bench.transistor_lead("ss") == pytest.approx(+400e-12)


def test_transistor_lead_refuses_a_corner_without_a_measured_offset():
    with pytest.raises(MeasureError):
        loop_bench.transistor_lead("nokit_cold")


# transistor cycles against the model

def transistor_bench(preset=44, chain=1100.38e6):
    bench = object.__new__(loop_bench.Bench)
    bench.loop, bench.preset, bench.chain_frequency = trimmed_loop(), preset, chain
    return bench


def ring_cycles(ring, start=-400e-12):
    """CKV edges of a ring at `ring`, REF edges, and the model's trace from the same start."""
    ckv = np.arange(0, 230e-9, 1 / ring)
    ref = 3e-9 + np.arange(11) * 20e-9
    trace = loop_bench.model_trace(trimmed_loop(), start, 22 / ring - 20e-9, 11)
    fine = np.array([44, 41, 41, 41, 42, 42, 42, 42, 42, 42])
    return ckv, ref, trace, fine


@pytest.mark.parametrize("ring", [1101.2e6, 1099.6e6])
def test_transistor_model_reads_the_ring_offset_and_follows_the_model(ring):
    bench = transistor_bench()
    ckv, ref, trace, fine = ring_cycles(ring)
    found = bench.transistor_model(ckv, ref, trace, fine)
    assert found["ring_offset_pct"] == pytest.approx(100 * (ring / 1100.38e6 - 1), abs=2e-4)
    assert found["ring_drift"] == pytest.approx(22 / ring - 20e-9, abs=0.05e-12)
    assert found["transistor_model_pct"] == pytest.approx(0, abs=0.1)


def test_transistor_model_leaves_out_the_first_cycle():
    bench = transistor_bench()
    ckv, ref, trace, fine = ring_cycles(1101.2e6)
    # a ring 0.2 % faster until the second REF edge, as VREG settles from another code
    early = np.arange(0, ref[1], 1 / 1103.4e6)
    ckv = np.concatenate([early, early[-1] + np.arange(1, 200) / 1101.2e6])
    found = bench.transistor_model(ckv, ref, trace, fine)
    assert found["ring_offset_pct"] == pytest.approx(100 * (1101.2 / 1100.38 - 1), abs=2e-3)


def test_transistor_model_catches_a_trace_off_the_model():
    bench = transistor_bench()
    ckv, ref, trace, fine = ring_cycles(1101.2e6)
    measured = trace.copy()
    measured[6:] += 60e-12
    found = bench.transistor_model(ckv, ref, measured, fine)
    assert found["transistor_model_pct"] == pytest.approx(15, abs=0.1)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_transistor_model_catches_a_loop_gain_off_by_two(gain):
    bench = transistor_bench()
    ring = 1101.2e6
    ckv, ref, trace, fine = ring_cycles(ring)
    loop = trimmed_loop()
    other = Loop(loop.params, gain * loop.kp, gain * loop.ki, 22, band=loop.band, fine=loop.fine)
    measured = loop_bench.model_trace(other, trace[0], 22 / ring - 20e-9, 11)
    assert bench.transistor_model(ckv, ref, measured, fine)["transistor_model_pct"] > 25


def test_transistor_model_needs_fine_at_the_preset_and_a_ring():
    bench = transistor_bench()
    ckv, ref, trace, fine = ring_cycles(1101.2e6)
    fine[0] = 45
    with pytest.raises(MeasureError):
        bench.transistor_model(ckv, ref, trace, fine)
    fine[0] = 44
    with pytest.raises(MeasureError):
        bench.transistor_model(ckv[ckv > 60e-9], ref, trace, fine)
    with pytest.raises(MeasureError):
        bench.transistor_model(ckv, ref[:2], trace, fine)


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


def test_reference_start_lags_and_keeps_the_early_div_edge_after_the_clear():
    source, _, clear = loop_bench.reference_start(1.7e-9, 20e-9, 90e-12, 310e-12,
                                                  ahead=-400e-12)
    # REF at 1.88 ns would leave DIV's edge 1.48 ns in, too close to PFD_CLR's fall
    assert source == pytest.approx(1.7e-9 + 20e-9 + 90e-12 + 400e-12 - 310e-12)
    source, _, _ = loop_bench.reference_start(4.0e-9, 20e-9, 90e-12, 310e-12, ahead=-400e-12)
    assert source == pytest.approx(4.0e-9 + 90e-12 + 400e-12 - 310e-12)


def test_reference_start_refuses_a_period_that_is_not_a_time():
    with pytest.raises(loop_bench.MeasureError):
        loop_bench.reference_start(1.0e-9, 0.0, 90e-12, 310e-12, -400e-12)
