"""Loop bench measurements on signals with known answers."""

import numpy as np
import pytest

from namsan import measure

T_REF = 20e-9
VDD = 1.8


def clock(edges, stop, step=5e-12, rise=50e-12):
    """Square wave of 10 ns pulses with linear edges, starting at each rising edge given."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        start = edge - rise / 2
        value += np.clip((time - start) / rise, 0, 1) - np.clip((time - start - 10e-9) / rise, 0, 1)
    return time, VDD * value


def test_rising_edges_land_on_the_midpoint():
    edges = np.array([3.0e-9, 23.0173e-9, 43.5e-9])
    time, value = clock(edges, 60e-9)
    found = measure.rising_edges(time, value, VDD / 2)
    assert found == pytest.approx(edges, abs=0.1e-12)


@pytest.mark.parametrize("time, value", [([0.0], [0.0]), ([0.0, 1e-9, 2e-9], [0.0, 1.8])])
def test_rising_edges_reject_a_short_or_unequal_waveform(time, value):
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, value, VDD / 2)


@pytest.mark.parametrize("error", [+137e-12, -137e-12])
def test_time_error_has_the_sign_of_div_minus_ref(error):
    ref = 5e-9 + T_REF * np.arange(12)
    div = ref + error
    found = measure.time_errors(ref, div, T_REF)
    assert found == pytest.approx(np.full(12, error), abs=1e-15)


def test_time_error_from_waveforms():
    ref = 5e-9 + T_REF * np.arange(8)
    drift = np.linspace(-60e-12, 90e-12, 8)
    time, ref_wave = clock(ref, 170e-9)
    _, div_wave = clock(ref + drift, 170e-9)
    errors = measure.time_errors(measure.rising_edges(time, ref_wave, VDD / 2),
                                 measure.rising_edges(time, div_wave, VDD / 2), T_REF)
    assert errors == pytest.approx(drift, abs=0.2e-12)
    assert measure.peak_to_peak(errors) == pytest.approx(150e-12, abs=0.5e-12)


def test_peak_to_peak_uses_only_the_last_cycles():
    values = np.array([500, -400, 3, 7, -2, 10, 1, 0, 4, 5, 6, 2]) * 1e-12
    assert measure.peak_to_peak(values, last=10) == pytest.approx(12e-12)
    assert measure.peak_to_peak(values[::-1], last=10) == pytest.approx(900e-12)


def test_missing_div_edge_fails():
    ref = 5e-9 + T_REF * np.arange(10)
    div = np.delete(ref + 30e-12, 4)
    with pytest.raises(measure.MeasureError):
        measure.time_errors(ref, div, T_REF)


def test_extra_div_edge_fails():
    ref = 5e-9 + T_REF * np.arange(10)
    div = np.sort(np.append(ref + 30e-12, ref[3] + 2e-9))
    with pytest.raises(measure.MeasureError):
        measure.time_errors(ref, div, T_REF)


@pytest.mark.parametrize("ref, div", [([], [1e-9]), ([1e-9], [])])
def test_no_edges_fail(ref, div):
    with pytest.raises(measure.MeasureError):
        measure.time_errors(ref, div, T_REF)


@pytest.mark.parametrize("values, last", [([1e-12, 2e-12], 10), ([], None)])
def test_peak_to_peak_rejects_too_few_values(values, last):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(values, last)


def test_edges_between_counts_div_periods():
    ckv = np.arange(0, 100e-9, 1 / 1.1e9)
    div = ckv[[3, 25, 47, 69]] + 10e-12
    assert list(measure.edges_between(ckv, div)) == [22, 22, 22]
    assert list(measure.edges_between(ckv, div[[0, 1, 3]])) == [22, 44]


def test_edges_between_needs_two_marks():
    with pytest.raises(measure.MeasureError):
        measure.edges_between([1e-9, 2e-9, 3e-9], [1.5e-9])


def test_bus_value_is_msb_first():
    high, low = np.array([VDD]), np.array([0.0])
    assert measure.bus_value([high, low, low, low, low, low, high], VDD)[0] == 65
    assert measure.bus_value([low, low, low, low, low, high, high], VDD)[0] == 3
    with pytest.raises(measure.MeasureError):
        measure.bus_value([np.array([VDD / 2])], VDD)


def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "run.dat"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    t, waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["b"] == pytest.approx(time * 3)


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-9 nonsense 1e-9 3\n",
    "0 1 0\n1e-9 1 1e-9\n",
    "0 1 0 2\n",
    "0 1 0 2\n1e-9 nan 1e-9 3\n",
    "0 1 0 2\n2e-9 1 2e-9 3\n1e-9 1 1e-9 3\n",
], ids=["unparsed", "columns", "one_row", "nan", "backwards"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_sample_at_reads_just_before_the_instant():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([10.0, 11.0, 12.0, 13.0, 14.0])
    found = measure.sample_at(time, value, [1.5e-9, 3e-9, 4.5e-9])
    assert list(found) == [11.0, 12.0, 14.0]


@pytest.mark.parametrize("instant", [0.0, -1e-9])
def test_sample_at_rejects_an_instant_before_the_waveform(instant):
    with pytest.raises(measure.MeasureError):
        measure.sample_at([0.0, 1e-9, 2e-9], [1.0, 2.0, 3.0], [1.5e-9, instant])


def test_frequency_of_a_ring():
    time = np.arange(0, 30e-9, 2e-12)
    wave = VDD / 2 * (1 + np.sin(2 * np.pi * 1.1e9 * time))
    found = measure.frequency(measure.rising_edges(time, wave, VDD / 2))
    assert found == pytest.approx(1.1e9, rel=1e-5)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9]])
def test_frequency_rejects_too_few_or_unordered_edges(edges):
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges)


@pytest.mark.parametrize("ring", [1101.2e6, 1099.6e6])
def test_frequency_offset_of_a_ring_against_a_reference(ring):
    edges = np.arange(0, 60e-9, 1 / ring)
    found = measure.frequency_offset_pct(edges, 3e-9, 43e-9, 1100.38e6)
    assert found == pytest.approx(100 * (ring / 1100.38e6 - 1), abs=1e-5)
    assert np.sign(found) == np.sign(ring - 1100.38e6)


def test_frequency_offset_counts_only_the_window():
    slow = np.arange(0, 20e-9, 1 / 1.0e9)
    fast = slow[-1] + np.arange(1, 60) / 2.0e9
    edges = np.concatenate([slow, fast])
    assert measure.frequency_offset_pct(edges, 0.0, 19.5e-9, 1.0e9) == pytest.approx(0, abs=1e-9)
    assert measure.frequency_offset_pct(edges, 19.5e-9, 60e-9, 1.0e9) == pytest.approx(100)
    assert measure.frequency_offset_pct(slow, 0.0, 19.5e-9, 2.0e9) == pytest.approx(-50)


@pytest.mark.parametrize("start, stop, reference", [(3e-9, 4e-9, 1.1e9), (5e-9, 5e-9, 1.1e9),
                                                    (3e-9, 43e-9, 0.0), (3e-9, 43e-9, np.nan)])
def test_frequency_offset_rejects_a_short_window_or_no_reference(start, stop, reference):
    edges = np.arange(0, 60e-9, 1 / 1.1e9)
    with pytest.raises(measure.MeasureError):
        measure.frequency_offset_pct(edges, start, stop, reference)


@pytest.mark.parametrize("error, code, step", [(-402e-12, 31, 12.18e-12), (402e-12, 97, 12.18e-12),
                                               (201e-12, 80, 12.5625e-12),
                                               (-402e-12, 97, -12.18e-12)])
def test_code_step_of_a_known_error(error, code, step):
    assert measure.code_step(error, code) == pytest.approx(step, abs=0.01e-12)


@pytest.mark.parametrize("error, code", [(400e-12, 64), (np.nan, 97), (400e-12, np.nan)])
def test_code_step_rejects_the_centre_code_or_a_missing_value(error, code):
    with pytest.raises(measure.MeasureError):
        measure.code_step(error, code)


@pytest.mark.parametrize("slope", [+2e6, -2e6])
def test_mean_between_of_a_ramp(slope):
    time = np.linspace(0, 40e-9, 4001)
    value = 1.3 + slope * time
    found = measure.mean_between(time, value, 10e-9, 30e-9)
    assert found == pytest.approx(1.3 + slope * 20e-9, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (20e-9, 30e-9)])
def test_mean_between_rejects_an_empty_window(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, time, start, stop)


def settling(step, cycles=40):
    """A damped time-error trace from a phase step, one value a reference cycle."""
    k = np.arange(cycles)
    return step * np.exp(-k / 8) * np.cos(k / 6)


@pytest.mark.parametrize("step", [+200e-12, -200e-12])
def test_trace_mismatch_of_a_known_offset(step):
    model = settling(step)
    measured = model.copy()
    measured[17] += 0.3 * step
    measured[25] -= 0.1 * step
    assert measure.trace_mismatch_pct(measured, model, 40) == pytest.approx(30, abs=1e-9)


@pytest.mark.parametrize("step", [+200e-12, -200e-12])
def test_trace_mismatch_catches_a_loop_twice_as_slow(step):
    model = settling(step)
    slow = step * np.exp(-np.arange(40) / 16) * np.cos(np.arange(40) / 12)
    assert measure.trace_mismatch_pct(slow, model, 40) > 20
    assert measure.trace_mismatch_pct(model, model, 40) == 0


def test_trace_mismatch_catches_a_doubled_or_inverted_trace():
    model = settling(200e-12)
    assert measure.trace_mismatch_pct(2 * model, model, 40) == pytest.approx(100)
    assert measure.trace_mismatch_pct(-model, model, 40) == pytest.approx(200)


def test_trace_mismatch_looks_only_at_the_cycles_asked():
    model = settling(200e-12, 50)
    measured = model.copy()
    measured[45] += 100e-12
    assert measure.trace_mismatch_pct(measured, model, 40) == 0
    assert measure.trace_mismatch_pct(measured, model, 50) == pytest.approx(50)


@pytest.mark.parametrize("measured, model, cycles", [
    (settling(200e-12, 30), settling(200e-12), 40),
    (settling(200e-12), settling(200e-12, 30), 40),
    ([], settling(200e-12), 40),
    (settling(200e-12), settling(200e-12), 1),
    (np.append(settling(200e-12, 39), np.nan), settling(200e-12), 40),
    (settling(200e-12), np.zeros(40), 40),
])
def test_trace_mismatch_rejects_a_short_missing_or_garbled_trace(measured, model, cycles):
    with pytest.raises(measure.MeasureError):
        measure.trace_mismatch_pct(measured, model, cycles)


def test_falling_edges_land_on_the_midpoint():
    edges = np.array([3.0e-9, 23.0173e-9])
    time, value = clock(edges, 40e-9)
    found = measure.falling_edges(time, value, VDD / 2)
    assert found == pytest.approx(edges + 10e-9, abs=0.1e-12)
    assert measure.rising_edges(time, value, VDD / 2) == pytest.approx(edges, abs=0.1e-12)


def write_raw(path, names, rows, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    blob = ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes()
    path.write_bytes(blob)


def test_read_raw_returns_vectors_by_name(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "V(ref)", "v(eoc)"], [[0.0, 0.1, 1.8], [1e-9, 0.9, 0.0], [2e-9, 1.7, 0.4]])
    wave = measure.read_raw(str(path))
    assert sorted(wave) == ["time", "v(eoc)", "v(ref)"]
    assert wave["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(ref)"] == pytest.approx([0.1, 0.9, 1.7])
    assert wave["v(eoc)"] == pytest.approx([1.8, 0.0, 0.4])


@pytest.mark.parametrize("rows, points, flags", [
    ([[0.0, 1.0], [1e-9, 2.0]], 3, "real"),
    ([[0.0, 1.0], [1e-9, np.nan]], None, "real"),
    ([[1e-9, 1.0], [0.0, 2.0]], None, "real"),
    ([[0.0, 1.0], [1e-9, 2.0]], None, "complex"),
])
def test_read_raw_rejects_short_garbled_or_complex_data(tmp_path, rows, points, flags):
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(a)"], rows, points, flags)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_read_raw_rejects_text_and_missing_files(tmp_path):
    path = tmp_path / "c.raw"
    path.write_text("Title: test\nNo. Variables: 2\nValues:\n0 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))
